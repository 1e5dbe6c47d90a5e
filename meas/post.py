"""Figures of the whole-IP decks, read from the wrdata file that each deck leaves."""
import argparse
import json
import os
import sys

import numpy as np

from . import adc
from .wave import MeasurementError, crossings, read_wrdata, sample, window_average

CODE_BITS = ["clk", "srcp", "srcn", "code2", "code1", "code0", "ready"]
DECISION_BITS = ["clk", "srcp", "srcn", "d2", "d1", "d0"]
ENABLE = "xdut.en"


def conversions(record, vdd, timing, read=adc.registered_codes):
    """Codes whose decisions fall inside the stimulus window, with their decision times."""
    falls, decisions, codes = read(record, vdd)
    inside = decisions > timing["start"]
    falls, decisions, codes = falls[inside], decisions[inside], codes[inside]
    if len(codes) < timing["count"]:
        raise MeasurementError(f"{len(codes)} conversions in the window, {timing['count']} expected")
    count = timing["count"]
    return falls[:count], decisions[:count], codes[:count]


def ready_at(record, vdd, times):
    return np.interp(times, record["time"], record["ready"]) > vdd / 2


def staircase_conversions(record, vdd, timing):
    """Registered codes of the staircase, their ideal codes, and whether ready stood high."""
    falls, decisions, codes = conversions(record, vdd, timing)
    expected = adc.expected_codes(record, vdd, decisions)
    ready = ready_at(record, vdd, falls + timing["period"] / 4)
    return codes, expected, ready


def staircase_errors(record, vdd, timing):
    codes, expected, ready = staircase_conversions(record, vdd, timing)
    return int(np.count_nonzero((codes != expected) | ~ready)), codes


def codes(record, vdd, timing):
    errors, _ = staircase_errors(record, vdd, timing)
    return {"code_errors": errors}


def codes_listed(record, vdd, timing):
    """code_errors, and the clock of the staircase (from 1), code and ideal code of each error."""
    codes, expected, ready = staircase_conversions(record, vdd, timing)
    figures = {"code_errors": int(np.count_nonzero((codes != expected) | ~ready)), "conversions": len(codes)}
    wrong = np.nonzero((codes != expected) | ~ready)[0]
    for number, index in enumerate(wrong, 1):
        figures[f"wrong{number}_clock"] = int(index) + 1
        figures[f"wrong{number}_code"] = int(codes[index])
        figures[f"wrong{number}_expected"] = int(expected[index])
        figures[f"wrong{number}_ready"] = int(ready[index])
    return figures


def steady_from(record, vdd, timing, decisions):
    """Fails unless the first decision comes steady_after_en or more after en rises."""
    rises = crossings(record["time"], record[ENABLE], vdd / 2, +1)
    if len(rises) != 1:
        raise MeasurementError(f"en rises {len(rises)} times, once expected")
    after = decisions[0] - rises[0]
    if after < timing["steady_after_en"]:
        raise MeasurementError(f"the first decision comes {after * 1e6:.4f} us after en, "
                               f"{timing['steady_after_en'] * 1e6:.4f} us needed")


def ramp(record, vdd, timing):
    _, decisions, codes = conversions(record, vdd, timing, adc.decided_codes)
    steady_from(record, vdd, timing, decisions)
    dnl, missing, _ = adc.ramp_linearity(codes)
    time = record["time"]
    vdiff = sample(time, record["srcp"], decisions) - sample(time, record["srcn"], decisions)
    trips = adc.trip_points(vdiff / adc.lsb(vdd), codes)
    figures = {"dnl_lsb": dnl, "missing_codes": missing}
    figures.update({f"trip{k}_lsb": float(trip) for k, trip in enumerate(trips, 1)})
    figures["trip_worst_lsb"] = float(np.max(np.abs(trips)))
    figures["gain_error_pct"] = abs(adc.gain_error_pct(trips))
    return figures


def power_window(record, vdd, timing):
    """The registered codes, and whole periods around the record's conversions."""
    falls, _, codes = conversions(record, vdd, timing)
    begin = falls[0] - timing["period"] / 2
    return codes, begin, begin + timing["count"] * timing["period"]


def supply_power(record, vdd, begin, end):
    analog = adc.average_power(record, "vvdda#branch", vdd, begin, end) * 1e6
    logic = adc.average_power(record, "vvccd#branch", vdd, begin, end) * 1e6
    return {"power_uw": analog + logic, "power_vdda_uw": analog, "power_vccd_uw": logic}


def sndr(record, vdd, timing):
    codes, begin, end = power_window(record, vdd, timing)
    return {"sndr_db": adc.sndr_db(codes, timing["bin"]), **supply_power(record, vdd, begin, end)}


# the analog blocks' ammeters of the sndr bench, in the groups of scripts/block_supplies.py
BLOCK_SUPPLIES = ["ladder", "bank", "latches", "clock"]
SHARE_TOLERANCE = 1e-3


def block_shares(record, vdd, begin, end, figures):
    """Power of each block group, the sequencer being vccd, and what reaches no group.

    The shares must add up to power_uw within SHARE_TOLERANCE of it, or vdda current that reaches
    no group's ammeter fails the bench.
    """
    shares = {f"power_{block}_uw": adc.average_power(record, f"v{block}#branch", vdd, begin, end) * 1e6
              for block in BLOCK_SUPPLIES}
    shares["power_sequencer_uw"] = figures["power_vccd_uw"]
    left = figures["power_uw"] - sum(shares.values())
    if abs(left) > SHARE_TOLERANCE * figures["power_uw"]:
        raise MeasurementError(f"the block shares add up to {sum(shares.values()):.3f} uW, "
                               f"{left:+.3f} uW from the total of {figures['power_uw']:.3f} uW")
    return {**shares, "power_unassigned_uw": left}


def block_power(record, vdd, begin, end):
    """Supply power and the block groups' shares of it."""
    figures = supply_power(record, vdd, begin, end)
    return {**figures, **block_shares(record, vdd, begin, end, figures)}


def sndr_by_block(record, vdd, timing):
    codes, begin, end = power_window(record, vdd, timing)
    return {"sndr_db": adc.sndr_db(codes, timing["bin"]), **block_power(record, vdd, begin, end)}


def alternating_power(record, vdd, timing):
    """Power and block shares over the alternating input's conversions, and its wrong codes."""
    _, begin, end = power_window(record, vdd, timing)
    errors, _ = staircase_errors(record, vdd, timing)
    return {**block_power(record, vdd, begin, end), "code_errors": errors}


def wake_copy(record, vdd, timing):
    time = record["time"]
    released = crossings(time, record["pd"], vdd / 2, -1)
    if len(released) != 1:
        raise MeasurementError(f"pd falls {len(released)} times, once expected")
    raised = crossings(time, record["ready"], vdd / 2, +1)
    raised = raised[raised > released[0]]
    if not len(raised):
        raise MeasurementError("ready never rises after the release")
    falls, _, codes = adc.registered_codes(record, vdd)
    after = np.nonzero(falls >= raised[0] - timing["period"] / 4)[0][: timing["count"]]
    if len(after) < timing["count"]:
        raise MeasurementError(f"{len(after)} codes after ready, {timing['count']} expected")
    wrong = codes[after] != 7
    lost = ~ready_at(record, vdd, falls[after] + timing["period"] / 4)
    return (raised[0] - released[0]) * 1e9, int(np.count_nonzero(wrong | lost))


WAKE_COPIES = ("a", "b")
WAKE_BITS = ["pd", "code2", "code1", "code0", "ready"]


def wake(record, vdd, timing):
    """Both release phases: a just before a falling clk edge, b just after one.

    The later ready time and the sum of the wrong codes are the figures.
    """
    figures = {}
    for copy in WAKE_COPIES:
        own = {name: record[name] for name in ("time", "clk", "srcp", "srcn")}
        own.update({name: record[f"{name}{copy}"] for name in WAKE_BITS})
        try:
            figures[f"t_ready_{copy}_ns"], figures[f"code_errors_{copy}"] = wake_copy(own, vdd, timing)
        except MeasurementError as error:
            raise MeasurementError(f"copy {copy}: {error}") from None
    return {
        "t_ready_ns": max(figures[f"t_ready_{copy}_ns"] for copy in WAKE_COPIES),
        "code_errors": sum(figures[f"code_errors_{copy}"] for copy in WAKE_COPIES),
        **figures,
    }


LATCH_NODES = [f"{kind}{index}" for kind in ("th", "thb") for index in range(1, 8)]


def held_nodes(copy):
    """Latch outputs inside the macro, and the decoder outputs on the bench's nets."""
    return [f"x{copy}.{node}" for node in LATCH_NODES] + [f"d{bit}{copy}" for bit in (2, 1, 0)]


# a current that still falls across the window is not read: the second half may lie at most this
# fraction of the reading below the first, the reading counted as at least the bench's resolution
FALL_FRACTION = 0.25
RESOLUTION = 1e-9


def settled_current(record, current, begin, end):
    """Mean of a supply current over whole periods, and its fall from the window's first half to its second."""
    middle = (begin + end) / 2
    mean = -window_average(record["time"], record[current], begin, end)
    first = -window_average(record["time"], record[current], begin, middle)
    second = -window_average(record["time"], record[current], middle, end)
    return mean, first - second


def power_down(record, vdd, timing, copies=("a", "b")):
    """Mean vdda current of each copy over whole periods, once the taps have discharged.

    The window must begin timing["settle"] or more after pd rises in each copy. A current that still
    falls across the window, or a latch or decoder node between 10% and 90% of vdd anywhere in it,
    fails the bench.
    """
    begin, end = timing["window"]
    time = record["time"]
    inside = (time >= begin) & (time <= end)
    figures, falls = {}, {}
    for copy in copies:
        rises = crossings(time, record[f"pd{copy}"], vdd / 2, +1)
        if len(rises) != 1:
            raise MeasurementError(f"pd{copy} rises {len(rises)} times, once expected")
        if begin - rises[0] < timing["settle"]:
            raise MeasurementError(f"copy {copy}: the window begins {(begin - rises[0]) * 1e6:.3f} us after pd "
                                   f"rises, {timing['settle'] * 1e6:.3f} us needed")
        for node in held_nodes(copy):
            values = record[node][inside]
            middle = (values > 0.1 * vdd) & (values < 0.9 * vdd)
            if np.any(middle):
                raise MeasurementError(f"{node} sits at {values[middle][0]:.3f} V in power-down")
        current, fall = settled_current(record, f"vvdda{copy}#branch", begin, end)
        if fall > FALL_FRACTION * max(current, RESOLUTION):
            raise MeasurementError(f"copy {copy}: the current still falls by {fall * 1e9:.3f} nA across the window "
                                   f"and reads {current * 1e9:.3f} nA")
        figures[f"ipd_{copy}_na"] = current * 1e9
        falls[f"ipd_fall_{copy}_na"] = fall * 1e9
    figures = {"ipd_na": max(figures.values()), **figures, **falls}
    return figures


def power_down_stopped(record, vdd, timing):
    """The power-down current of the one copy of the pd_stop bench, read as in power_down."""
    return power_down(record, vdd, timing, copies=("a",))


BENCHES = {
    "pd": (power_down, ["pda", "pdb", "vvddaa#branch", "vvddab#branch"]
           + held_nodes("a") + held_nodes("b")),
    "pd_stop": (power_down_stopped, ["pda", "vvddaa#branch"] + held_nodes("a")),
    "codes": (codes, CODE_BITS),
    "ramp": (ramp, DECISION_BITS + [ENABLE]),
    "sndr": (sndr_by_block, CODE_BITS + ["vvdda#branch", "vvccd#branch"]
             + [f"v{block}#branch" for block in BLOCK_SUPPLIES]),
    "sndr40": (sndr, CODE_BITS + ["vvdda#branch", "vvccd#branch"]),
    "power_alt": (alternating_power, CODE_BITS + ["vvdda#branch", "vvccd#branch"]
                  + [f"v{block}#branch" for block in BLOCK_SUPPLIES]),
    "wake": (wake, ["clk", "srcp", "srcn"] + [f"{name}{copy}" for copy in WAKE_COPIES for name in WAKE_BITS]),
}

LISTED = {"codes": codes_listed}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def run(bench, run_dir, vdd, stim_dir, listed=False):
    function, vectors = BENCHES[bench]
    if listed:
        function = LISTED[bench]
    with open(os.path.join(stim_dir, f"{bench}.json")) as handle:
        timing = json.load(handle)
    record = read_wrdata(os.path.join(run_dir, "wave.txt"), vectors)
    return function(record, vdd, timing)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a whole-IP deck")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--stim", default="build/stim")
    parser.add_argument("--list", action="store_true", help="print every wrong code as well")
    args = parser.parse_args(argv)
    try:
        if args.list and args.bench not in LISTED:
            raise MeasurementError(f"the {args.bench} bench has no listing")
        figures = run(args.bench, environment("SIGNOFF_DIR"), float(environment("SIGNOFF_VDD")), args.stim,
                      args.list)
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
