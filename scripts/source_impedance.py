#!/usr/bin/env python3
"""Tabulate the codes bench behind each source impedance, the pins' capacitance and the kick behind a slow
source, as reStructuredText."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.wave import MeasurementError, spice_value  # noqa: E402
from scripts.collect_crossings import last_error, list_table, read_figures, run_stamp  # noqa: E402

SOURCE_FOLDER = re.compile(r"^(?P<corner>.+)_rsrc_(?P<value>[^_]+)$")
SENSOR_FOLDER = re.compile(r"^(?P<corner>.+)_cext_(?P<outside>[^_]+)_rsrc_(?P<value>[^_]+)$")
PIN_FIGURES = ["cin_mim_pf", "cin_precharge_pf", "cin_evaluation_pf", "gates_precharge_ff", "gates_evaluation_ff"]
SENSOR_FIGURES = ["source_kohm", "outside_pf", "level_lsb", "kick_lsb", "kick_before_lsb", "wrong_codes"]


class RecordError(Exception):
    pass


def figures_in(folder):
    return {name: values[-1] for name, values in read_figures(folder).items()}


def failure(folder):
    """The last line that a post or command script wrote, else ngspice's last error."""
    for log in ("post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                lines = [line.strip() for line in handle if line.strip() and "CPU seconds" not in line]
            if lines:
                return f"{log}: {lines[-1][:160]}"
    return last_error(folder).replace(folder + os.sep, "")


def runs(folder, pattern, corners):
    """Run folders of one bench by corner and by what the folder name holds beyond the corner."""
    if not os.path.isdir(folder):
        raise RecordError(f"no run folder {folder}")
    found = {corner: {} for corner in corners}
    for name in sorted(os.listdir(folder)):
        match = pattern.match(name)
        if match and match.group("corner") in found:
            found[match.group("corner")][name] = (match, os.path.join(folder, name))
    return found


def source_codes(out, corners):
    """Wrong codes by corner and source resistance in ohms, or the reason that a run has none."""
    table = {}
    for corner, folders in runs(os.path.join(out, "codes", "spec", "source_codes"), SOURCE_FOLDER, corners).items():
        steps = table.setdefault(corner, {})
        for match, folder in folders.values():
            ohms = spice_value(match.group("value"), "rsrc")
            figures = figures_in(folder)
            if "code_errors" not in figures:
                steps[ohms] = {"failed": failure(folder)}
                continue
            count = int(figures["code_errors"])
            wrong = []
            for number in range(1, count + 1):
                try:
                    wrong.append(tuple(int(figures[f"wrong{number}_{part}"])
                                       for part in ("clock", "code", "expected", "ready")))
                except KeyError:
                    raise RecordError(f"{folder}: wrong code {number} of {count} is not listed") from None
            if f"wrong{count + 1}_clock" in figures:
                raise RecordError(f"{folder}: more wrong codes listed than the {count} counted")
            steps[ohms] = {"count": count, "conversions": int(figures.get("conversions", 0)), "wrong": wrong}
    return table


def pin_capacitance(out, corners):
    found = {}
    for corner in corners:
        folder = os.path.join(out, "pin_cap", "spec", "pin_cap", corner)
        if not os.path.isdir(folder):
            found[corner] = {"failed": "not run"}
            continue
        figures = figures_in(folder)
        missing = [name for name in PIN_FIGURES if name not in figures]
        found[corner] = {"failed": failure(folder)} if missing else figures
    return found


def sensor_kicks(out, corners):
    table = {}
    for corner, folders in runs(os.path.join(out, "sensor", "spec", "sensor_kick"), SENSOR_FOLDER, corners).items():
        table[corner] = {}
        for match, folder in folders.values():
            key = (spice_value(match.group("value"), "rsrc"), spice_value(match.group("outside"), "cext"))
            figures = figures_in(folder)
            if any(name not in figures for name in SENSOR_FIGURES):
                table.setdefault(corner, {})[key] = {"failed": failure(folder)}
                continue
            if abs(figures["source_kohm"] * 1e3 - key[0]) > 1e-6 * key[0] or abs(figures["outside_pf"] - key[1] * 1e12) > 1e-6:
                raise RecordError(f"{folder}: the bench printed a source or capacitor other than its folder's")
            table.setdefault(corner, {})[key] = figures
    return table


def ohms_text(ohms):
    return f"{ohms / 1e3:g} kOhm"


def largest_right(codes):
    """The largest source resistance of the sweep up to which every run read every code right."""
    values = sorted({ohms for steps in codes.values() for ohms in steps})
    best = None
    for ohms in values:
        if any(ohms not in steps or steps[ohms].get("count") != 0 for steps in codes.values()):
            break
        best = ohms
    return best



def render(codes, pins, kicks, command, tree, date):
    out = ["Source impedance", "================", ""]
    out.append(
        f"Generated by scripts/source_impedance.py from `{command}`, run on {tree} on {date}, on the "
        "extracted bank and the schematic netlists, with junction areas and estimated wire loads, of "
        "the other blocks.")
    out.append("")
    failures = []

    out += ["Codes", "-----", ""]
    out.append(
        "The codes bench (benches/codes.sp, whole IP) runs the code-centre staircase from code 0 to 7 "
        "and back, two clocks a code, with its source resistance rsrc in series with each pin "
        "(`signoff sim crossings/iwf_source.toml source_codes --at rsrc=...`). Each step comes 1 ns "
        "after a falling clk edge, 24 ns before the decision that reads it, so clocks 3, 5 and so on are "
        "the first after a step. A code is wrong when it differs from the ideal code of the source at the "
        "decision, or when ready is low. Each cell is the count of wrong codes.")
    out.append("")
    values = sorted({ohms for steps in codes.values() for ohms in steps})
    rows, listed = [], []
    for corner, steps in codes.items():
        if not steps:
            failures.append(f"source_codes at {corner}: no run")
        row = [corner]
        for ohms in values:
            step = steps.get(ohms, {"failed": "not run"})
            if "failed" in step:
                failures.append(f"source_codes at {corner}, {ohms_text(ohms)}: {step['failed']}")
                row.append("failed")
                continue
            row.append(f"{step['count']} of {step['conversions']}")
            for clock, code, expected, ready in step["wrong"]:
                text = f"clock {clock} read {code} for {expected}" + ("" if ready else " with ready low")
                listed.append(f"- {corner}, {ohms_text(ohms)}: {text}.")
        rows.append(row)
    out += list_table(["Corner"] + [ohms_text(ohms) for ohms in values], rows)
    if listed:
        out += ["The wrong codes:", ""] + listed + [""]
    best = largest_right(codes)
    if best is None:
        out += ["No source resistance of the sweep kept every code right at every corner.", ""]
    else:
        higher = [ohms for ohms in values if ohms > best]
        edge = f", and the limit lies below {ohms_text(higher[0])}" if higher else ""
        out += [f"On these steps of 1 LSB every code is right at every corner up to {ohms_text(best)}{edge}.", ""]

    out += ["Pin capacitance", "---------------", ""]
    out.append(
        "The capacitance of inp to ground at 1 MHz, small-signal, with pd low and clk held low "
        "(precharge) or high (evaluation) in two copies of iwf_adc, and of iwf_cin alone, which holds "
        "the MIM capacitors of both pins (benches/pin_cap.py, inn held at vdda/2). The difference is the "
        "bank's gates and the wiring.")
    out.append("")
    rows = []
    for corner, figures in pins.items():
        if "failed" in figures:
            failures.append(f"pin_cap at {corner}: {figures['failed']}")
            rows.append([corner, "failed", "", "", ""])
            continue
        rows.append([corner, f"{figures['cin_mim_pf']:.3f}", f"{figures['cin_precharge_pf']:.3f}",
                     f"{figures['cin_evaluation_pf']:.3f}",
                     f"{figures['gates_precharge_ff']:.0f} / {figures['gates_evaluation_ff']:.0f}"])
    out += list_table(["Corner", "MIM alone (pF)", "Pin in precharge (pF)", "Pin in evaluation (pF)",
                  "Gates and wiring, precharge / evaluation (fF)"], rows)

    out += ["Slow source with an outside capacitor", "-------------------------------------", ""]
    out.append(
        "iwf_adc converts a held input 0.06 LSB below comparator 7's threshold, behind rsrc on each "
        "pin and with an outside capacitor cext from each pin to ground (benches/sensor_kick.py, "
        "`--at rsrc=... --at cext=...`). The kick is the pins' differential error against the source at "
        "the decision instant, the steady bench's measure. The error before the decision, read 1 ns "
        "before clkc rises, is what earlier kicks left. Both are the worst of the ten decisions from "
        "1.5 us after en, in LSB. Every code should be 6.")
    out.append("")
    rows = []
    for corner, found in kicks.items():
        if not found:
            failures.append(f"sensor_kick at {corner}: no run")
        for (ohms, farads), figures in sorted(found.items()):
            label = [corner, ohms_text(ohms), f"{farads * 1e12:g}"]
            if "failed" in figures:
                failures.append(f"sensor_kick at {corner}, {ohms_text(ohms)}, {farads * 1e12:g} pF: {figures['failed']}")
                rows.append(label + ["failed", "", ""])
                continue
            rows.append(label + [f"{figures['kick_lsb']:.4f}", f"{figures['kick_before_lsb']:.4f}",
                                 f"{int(figures['wrong_codes'])} of 10"])
    out += list_table(["Corner", "rsrc", "cext (pF)", "Kick at the decision (LSB)", "Error before the decision (LSB)",
                  "Wrong codes"], rows)

    out += ["Failures", "--------", ""]
    out += [f"- {text}" for text in failures] if failures else ["Every run printed its figures."]
    return "\n".join(out).rstrip("\n") + "\n", bool(failures)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("command")
    parser.add_argument("--corner", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        codes = source_codes(args.out, args.corner)
        pins = pin_capacitance(args.out, args.corner)
        kicks = sensor_kicks(args.out, args.corner)
        tree, date = run_stamp(args.out)
        text, failed = render(codes, pins, kicks, args.command, tree, date)
    except (RecordError, MeasurementError, OSError, ValueError) as error:
        print(f"source_impedance: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
