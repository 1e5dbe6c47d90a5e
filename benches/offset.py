#!/usr/bin/env python3
"""Offset of every comparator of iwf_adc by successive approximation, in one ngspice run.

The largest time step is 60 ps, because a 100 ps step once left a comparator with both outputs low
for 10 ns where a 10 ps run decided in 4 ns.
"""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas.search import (BANK, FRONT, bench_setting, parse_sar, run_ngspice, sar_loop,  # noqa: E402
                         search_deck, trip_offset)
from meas.wave import MeasurementError  # noqa: E402

FIRST_STEP = 0.032
STEPS = 5
STOP = 20e-9
PRINT_STEP = 60e-12
CLOCK = "vclk clk_src 0 pulse(0 {vdd} 0.3n 200p 200p 24.8n 50n)"


def dc_input(_comparator):
    return ["alter vsrcp dc = $&vp", "alter vsrcn dc = $&vn"]


def search_offsets(vdd, run_dir, includes, first_step=FIRST_STEP, steps=STEPS):
    """Trip point less ideal threshold of comparators 1 to 7, in V, from one ngspice process."""
    lsb = vdd / 16
    saved = [f"{side}{k}" for k in range(1, 8) for side in ("op", "on")]
    control = ["save " + " ".join(saved)]
    for comparator in range(1, 8):
        control += sar_loop(comparator, (comparator - 4) * lsb, vdd / 2, first_step, steps, STOP, dc_input,
                            PRINT_STEP, prefix="", early=(vdd, 0.0, saved))
    deck = search_deck("offset: successive-approximation search of every comparator", includes, vdd,
                       CLOCK, control, FRONT)
    log = run_ngspice(deck, run_dir, "offset")
    rows = parse_sar(log, range(1, 8), steps)
    return {k: trip_offset(rows[k], first_step, vdd, STOP, early=True) for k in range(1, 8)}


def main():
    try:
        vdd, run_dir, includes = bench_setting([BANK, "spice/iwf_adc.spice"])
        lsb = vdd / 16
        offsets = search_offsets(vdd, run_dir, includes)
    except (MeasurementError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for comparator, offset in offsets.items():
        print(f"os{comparator}_mv = {offset * 1e3:.4f}")
    print(f"os_mean_mv = {sum(offsets.values()) / 7 * 1e3:.4f}")
    span = (6 * lsb + offsets[7] - offsets[1]) / lsb
    print(f"trip_span_lsb = {span:.5f}")
    print(f"gain_error_pct = {(span / 6 - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
