#!/usr/bin/env python3
"""Tabulate a sweep of the input common mode by the cm bench, as reStructuredText, with each corner's range."""
import argparse
import os
import re
import sys
import tomllib
from fractions import Fraction

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts.collect_crossings import bench_error, read_figures, run_stamp  # noqa: E402

COMPARATORS = range(1, 8)
FOLDER = re.compile(r"^(?P<corner>.+)_input_cm_(?P<volts>[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
WITHIN = 0.5


class SweepError(Exception):
    pass


def corner_supplies(config):
    """vdd of every corner of a configuration and of the files that it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    supplies = {}
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        supplies.update(corner_supplies(name))
    supplies.update({corner["name"]: corner["vdd"] for corner in data.get("corner", [])})
    return supplies



def point(folder):
    """One step of the sweep: its trip points (None where a ramp did not reach), whether it is in range,
    and why not when it failed."""
    figures = {name: values[-1] for name, values in read_figures(folder).items()}
    if "within" not in figures:
        return {"trips": {}, "within": False, "failed": bench_error(folder, "cm"), "ramp": None}
    try:
        ramp = (figures["ramp_span_lsb"], figures["ramp_step_lsb"])
    except KeyError:
        raise SweepError(f"{folder}: the ramp's span or step is missing") from None
    trips = {}
    for k in COMPARATORS:
        if f"trip{k}_lsb" in figures:
            trips[k] = figures[f"trip{k}_lsb"]
        elif f"beyond{k}" in figures and figures[f"beyond{k}"] in (1, -1):
            trips[k] = figures[f"beyond{k}"] * float("inf")
        else:
            raise SweepError(f"{folder}: neither a trip point nor a side for comparator {k}")
    within = all(abs(value) <= WITHIN for value in trips.values())
    if within != bool(figures["within"]):
        raise SweepError(f"{folder}: the bench's verdict does not follow from its trip points")
    return {"trips": trips, "within": within, "failed": None, "ramp": ramp}


def collect(spec, corners):
    """Steps of the sweep by corner, keyed by the common mode less vdd/2 in volts."""
    sweep = {corner: {} for corner in corners}
    if not os.path.isdir(spec):
        raise SweepError(f"no sweep folder {spec}")
    for name in sorted(os.listdir(spec)):
        match = FOLDER.match(name)
        if not match or match.group("corner") not in sweep:
            continue
        sweep[match.group("corner")][float(match.group("volts"))] = point(os.path.join(spec, name))
    for corner, steps in sweep.items():
        if not steps:
            raise SweepError(f"no step of the sweep at {corner}")
    ramps = {step["ramp"] for steps in sweep.values() for step in steps.values() if step["ramp"]}
    if len(ramps) > 1:
        raise SweepError(f"the steps of the sweep used different ramps: {sorted(ramps)}")
    if not ramps:
        raise SweepError("no step of the sweep printed trip points")
    return sweep, ramps.pop()


def in_range(steps):
    """The widest run of steps in range that holds vdd/2, as (lowest, highest) in volts, or None."""
    shifts = sorted(steps)
    if 0.0 not in steps or not steps[0.0]["within"]:
        return None
    middle = shifts.index(0.0)
    low = high = middle
    while low > 0 and steps[shifts[low - 1]]["within"]:
        low -= 1
    while high < len(shifts) - 1 and steps[shifts[high + 1]]["within"]:
        high += 1
    return shifts[low], shifts[high]


def millivolts(volts):
    return f"{volts * 1e3:+.0f}" if volts else "0"


def offset_text(volts):
    """vdda/2 with an offset, as written in a sentence."""
    if not volts:
        return "vdda/2"
    return f"vdda/2 {'+' if volts > 0 else '-'} {abs(volts) * 1e3:.0f} mV"


def lsb_text(value):
    """A fraction of an LSB as a ratio where it is one, as ramp steps are."""
    ratio = Fraction(value).limit_denominator(1024)
    if abs(float(ratio) - value) > 1e-12 or ratio.denominator == 1:
        return f"{value:g}"
    return f"{ratio.numerator}/{ratio.denominator}"


def range_text(steps):
    found = in_range(steps)
    if found is None:
        return "none"
    low, high = found
    shifts = sorted(steps)
    edges = []
    edges.append("the sweep's lower end" if low == shifts[0] else f"{millivolts(low)} mV")
    edges.append("the sweep's upper end" if high == shifts[-1] else f"{millivolts(high)} mV")
    return f"{edges[0]} to {edges[1]}"


def trip_cell(value):
    if abs(value) == float("inf"):
        return "above" if value > 0 else "below"
    return f"{value:+.3f}"


def render(sweep, ramp, supplies, command, tree, date):
    out = ["Input common-mode range", "=======================", ""]
    first = sweep[next(iter(sweep))]
    shifts = sorted(first)
    step = min((b - a for a, b in zip(shifts, shifts[1:])), default=0.0)
    span, fine = ramp
    out.append(
        f"Generated by scripts/cm_range.py from `{command}`, run on {tree} on {date}. The input common "
        f"mode was stepped from {offset_text(shifts[0])} to {offset_text(shifts[-1])} in {step * 1e3:.0f} mV "
        "steps at each corner, on the extracted bank and the schematic netlists of the other blocks. "
        "Each step is one transient of the cm bench in its sweep mode: 1.5 us of full-scale conversion "
        f"at that common mode, then fine ramps of {lsb_text(fine)} LSB over {lsb_text(span)} LSB either "
        "side of every threshold, each step after a scrambled full-scale level. A trip point is given "
        "less its ideal threshold, in LSB. One marked above or below lies more than "
        f"{lsb_text(span - fine / 2)} LSB from it on that side, beyond its ramp.")
    out.append("")
    out.append(
        "The range is the common mode, as an offset from vdda/2, over which every trip point of the "
        "seven comparators lies within 0.5 LSB of its threshold, read on the sweep's steps. The true "
        "edges lie within one step outside the range given.")
    out.append("")

    out += [".. list-table::", "   :header-rows: 1", ""]
    out += ["   * - Corner", "     - Range (mV from vdda/2)", "     - Range (V)"]
    for corner, steps in sweep.items():
        found = in_range(steps)
        volts = "none"
        if found is not None:
            vdd = supplies[corner]
            volts = f"{vdd / 2 + found[0]:.3f} to {vdd / 2 + found[1]:.3f}"
        out += [f"   * - {corner}", f"     - {range_text(steps)}", f"     - {volts}"]
    out.append("")

    for corner, steps in sweep.items():
        title = f"Trip points at {corner}"
        out += [title, "-" * len(title), ""]
        out += [".. list-table::", "   :header-rows: 1", ""]
        out += ["   * - Common mode (mV)"] + [f"     - {k}" for k in COMPARATORS] + ["     - In range"]
        failures = []
        for shift in sorted(steps):
            found = steps[shift]
            if found["failed"]:
                failures.append((shift, found["failed"]))
                cells = ["failed"] * len(COMPARATORS)
            else:
                cells = [trip_cell(found["trips"][k]) for k in COMPARATORS]
            out += [f"   * - {millivolts(shift)}"] + [f"     - {cell}" for cell in cells]
            out.append(f"     - {'yes' if found['within'] else 'no'}")
        out.append("")
        if failures:
            out.append("Runs that printed no trip points:")
            out.append("")
            out += [f"- {millivolts(shift)} mV: {reason}" for shift, reason in failures]
            out.append("")
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("command")
    parser.add_argument("--corner", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        supplies = corner_supplies(args.config)
        missing = [corner for corner in args.corner if corner not in supplies]
        if missing:
            raise SweepError(f"corners {missing} are not in {args.config}")
        sweep, ramp = collect(os.path.join(args.out, "spec", "cm_sweep"), args.corner)
        tree, date = run_stamp(args.out)
        sys.stdout.write(render(sweep, ramp, supplies, args.command, tree, date))
    except (SweepError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"cm_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
