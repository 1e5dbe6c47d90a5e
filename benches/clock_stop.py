#!/usr/bin/env python3
"""iwf_adc in steady conversion, then clk held high or low for 1.5 us with pd low.

The latch supply node lt is found in the netlist, because the extraction names it x<k>_lt where
the schematic has x<k>.lt.
"""
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from meas import clock_stop, steady, trip  # noqa: E402
from meas.search import BANK, bench_setting, report, run_ngspice  # noqa: E402
from meas.wave import MeasurementError  # noqa: E402
from scripts import gen_stimuli as stimuli  # noqa: E402

PERIOD = 50e-9
HOLD = 1.5e-6
BEFORE = 10
AFTER = 10
LEVEL = 3 - 0.06
RAW = "clock_stop.raw"
LATCH_SUPPLY = re.compile(r"^xbank\.x([1-7])[._]lt$")
TAPS = [f"t{k}" for k in range(13, 20)]


def log(message):
    print(f"clock_stop: {message}", file=sys.stderr)


def latch_supplies(netlist_text):
    ports = steady.subckt_header(netlist_text, "iwf_bank")
    nodes = steady.probe_nodes(netlist_text, {"xbank": ("iwf_bank", ports)}, {"vdda", "vssa"})
    found = {}
    for node in nodes:
        match = LATCH_SUPPLY.match(node)
        if match:
            found.setdefault(int(match.group(1)), []).append(node)
    if sorted(found) != list(clock_stop.COMPARATORS) or any(len(names) != 1 for names in found.values()):
        raise MeasurementError(f"latch supply nodes found: {found}, one for each of the seven comparators expected")
    return {k: f"xdut.{names[0]}" for k, names in found.items()}


def timing(high):
    """The held edge, the stop time and the inputs: scrambled levels, then LEVEL from the held phase on."""
    release, _ = stimuli.converting(PERIOD)
    first = stimuli.first_after(PERIOD, release)
    _, steady_index = stimuli.steady_start(PERIOD, release)
    last = steady_index + BEFORE
    held = stimuli.FIRST_RISE + last * PERIOD + (0 if high else PERIOD / 2)
    resumed = held + HOLD + (PERIOD / 2 if high else 0)
    stop = resumed + (AFTER - 1) * PERIOD + PERIOD / 2 + 5e-9
    levels = stimuli.full_scale_levels(last - first) + [LEVEL]
    inputs = stimuli.staircase("clock_stop", PERIOD, stimuli.falling_edge(PERIOD, first) + 1e-9, levels, 1)
    return release, held, stop, inputs


def main(argv):
    if argv not in (["high"], ["low"]):
        print("usage: clock_stop.py high|low", file=sys.stderr)
        return 2
    high = argv == ["high"]
    try:
        vdd, run_dir, includes = bench_setting([BANK, "spice/iwf_dec.spice", "spice/iwf_adc.spice"])
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            supplies = latch_supplies(handle.read())

        release, held, stop, inputs = timing(high)
        clock, _ = stimuli.held_clock(PERIOD, held, high, HOLD, stop)
        names = {"clkc": "xdut.clkc", "en": "xdut.en", "op7": "xdut.op7", "on7": "xdut.on7", "th7": "xdut.th7",
                 "d2": "d2", "d1": "d1", "d0": "d0", "srcp": "srcp", "srcn": "srcn", "clk": "clk"}
        names.update({tap: f"xdut.{tap}" for tap in TAPS})
        names.update({f"lt{k}": node for k, node in supplies.items()})
        title = f"clock_stop: clk held {'high' if high else 'low'} for {HOLD * 1e6:.1f} us with pd low"
        deck = trip.adc_deck(title, includes, clock, stimuli.power_down(release), inputs, sorted(set(names.values())),
                             stop, RAW)
        raw = os.path.join(run_dir, RAW)
        if os.path.exists(raw):
            os.remove(raw)
        run_ngspice(deck, run_dir, "clock_stop")
        vectors = steady.read_raw(raw)
        record = {"time": vectors["time"]}
        record.update({name: steady.vector(vectors, node) for name, node in names.items()})
        figures = clock_stop.measure(record, vdd, PERIOD, high, HOLD, BEFORE, AFTER)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"clock_stop: {error}", file=sys.stderr)
        return 1

    log(f"lt of comparator 7 at the last decision before the held phase {figures['lt7_before_v']:.3f} V, "
        f"at the first after it {figures['lt7_first_v']:.3f} V")
    report("clock_stop", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
