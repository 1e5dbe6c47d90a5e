#!/usr/bin/env python3
"""Clock-to-output delay of every comparator at 1 mV and 0.1 mV from its own trip point.

Each side is timed from a trip point searched with its own history. The trip point after a
previous decision lies up to a few millivolts from the one from the precharged state, and the two
histories differed by more than 0.1 mV at ff.
"""
import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.search import (BANK, bench_setting, clock_to_output, parse_sar, run_ngspice, sar_loop,  # noqa: E402
                         search_deck, trip_offset)
from meas.wave import MeasurementError  # noqa: E402

FIRST_STEP = 0.008
STEPS = 8
SECOND_FIRST_STEP = 0.001
SECOND_STEPS = 5
PRESET = 0.015
STOP = 61e-9
STEP = 50e-12
SECOND_EDGE_AFTER = 40e-9
OVERDRIVES = {"1mv": 1e-3, "100uv": 1e-4}
CLOCK = "vclk clk_src 0 pulse(0 {vdd} 1n 200p 200p 24.8n 50n)"
SIDES = {1: "up", -1: "down"}


def preset_input(sign):
    def lines(_comparator):
        return [
            f"let pp = vp - {sign * PRESET / 2!r}",
            f"let pn = vn + {sign * PRESET / 2!r}",
            "alter vsrcp pwl = [ 0 $&pp 27n $&pp 27.5n $&vp ]",
            "alter vsrcn pwl = [ 0 $&pn 27n $&pn 27.5n $&vn ]",
        ]
    return lines


def test_runs(comparator, threshold, vcm, sign, overdrives):
    lines = []
    for label in overdrives:
        overdrive = OVERDRIVES[label]
        lines += [
            "setplot const",
            f"let vp = {vcm!r} + ({threshold!r} + x + {sign * overdrive!r}) / 2",
            f"let vn = {vcm!r} - ({threshold!r} + x + {sign * overdrive!r}) / 2",
            *preset_input(sign)(comparator),
            "set tripx = $&x",
            f"tran {STEP!r} {STOP!r}",
            f"wrdata tcq_{comparator}_{SIDES[sign]}_{label}.txt xdut.clkc xdut.th{comparator}",
            f"echo \"trip {comparator} {sign} {label} $tripx\"",
            "destroy all",
        ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="clock-to-output delay of every comparator")
    parser.add_argument("--fixture", nargs="*", default=[],
                        help="netlists of the blocks around the bank where the sign-off netlist has the bank alone")
    parser.add_argument("--overdrives", nargs="+", choices=sorted(OVERDRIVES), default=list(OVERDRIVES))
    args = parser.parse_args()
    try:
        vdd, run_dir, includes = bench_setting(args.fixture + [BANK, "spice/iwf_dec.spice", "spice/iwf_adc.spice"])
        lsb = vdd / 16
        saved = ["xdut.clkc"] + [f"xdut.{node}{k}" for k in range(1, 8) for node in ("op", "on", "th")]
        early = (vdd, SECOND_EDGE_AFTER, saved)
        control = ["save " + " ".join(saved)]
        for comparator in range(1, 8):
            threshold = (comparator - 4) * lsb
            control += sar_loop(comparator, threshold, vdd / 2, FIRST_STEP, STEPS, STOP, preset_input(+1),
                                print_step=STEP, early=early)
            control += test_runs(comparator, threshold, vdd / 2, +1, args.overdrives)
            control += ["setplot const", "let rising = x"]
            control += sar_loop(comparator, threshold, vdd / 2, SECOND_FIRST_STEP, SECOND_STEPS, STOP,
                                preset_input(-1), print_step=STEP, tag="sardown", start="rising", early=early)
            control += test_runs(comparator, threshold, vdd / 2, -1, args.overdrives)
        deck = search_deck("delay: clock to latch output near every trip point", includes, vdd, CLOCK, control)
        log = run_ngspice(deck, run_dir, "delay")

        rows = parse_sar(log, range(1, 8), STEPS)
        falling_rows = parse_sar(log, range(1, 8), SECOND_STEPS, tag="sardown")
        delays = {label: [] for label in args.overdrives}
        history_gap = []
        for comparator in range(1, 8):
            rising = trip_offset(rows[comparator], FIRST_STEP, vdd, STOP, early=True)
            falling = trip_offset(falling_rows[comparator], SECOND_FIRST_STEP, vdd, STOP, start=rising,
                                   early=True)
            history_gap.append(abs(falling - rising))
            for sign in SIDES:
                for label in args.overdrives:
                    path = os.path.join(run_dir, f"tcq_{comparator}_{SIDES[sign]}_{label}.txt")
                    delay = clock_to_output(path, vdd, SECOND_EDGE_AFTER, sign, f"xdut.th{comparator}")
                    delays[label].append((delay, comparator, sign))
    except (MeasurementError, OSError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

    worst, comparator, sign = max(delays[args.overdrives[0]])
    print(f"tcq_ns = {worst * 1e9:.4f}")
    print(f"tcq_worst_comparator = {comparator}")
    if "100uv" in delays:
        print(f"tcq_100uv_ns = {max(delays['100uv'])[0] * 1e9:.4f}")
    print(f"history_gap_mv = {max(history_gap) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
