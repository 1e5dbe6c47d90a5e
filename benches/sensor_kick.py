#!/usr/bin/env python3
"""Kick on the pins of iwf_adc behind a source resistor and an outside capacitor (--at rsrc, cext).

The input is held still from the start, as a sensor's signal would be, so that the kick of earlier
decisions can pile up on the capacitors.
"""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas import steady, trip  # noqa: E402
from meas.search import BANK, bench_setting, report, run_ngspice  # noqa: E402
from meas.wave import MeasurementError, spice_value  # noqa: E402
from scripts import gen_stimuli as stimuli  # noqa: E402

PERIOD = 50e-9
DECISIONS = 10
LEVEL = 3 - 0.06
RAW = "sensor_kick.raw"


def setting(name):
    try:
        text = os.environ[f"SIGNOFF_{name.upper()}"]
    except KeyError:
        raise MeasurementError(f"{name} is not set; give it with --at {name}=...") from None
    return text, spice_value(text, name)


def main():
    try:
        (source_text, source), (outside_text, outside) = setting("rsrc"), setting("cext")
        vdd, run_dir, includes = bench_setting([BANK, "spice/iwf_dec.spice", "spice/iwf_adc.spice"])
        release, _ = stimuli.converting(PERIOD)
        _, steady_index = stimuli.steady_start(PERIOD, release)
        stop = stimuli.falling_edge(PERIOD, steady_index + DECISIONS) + 5e-9
        outside_lines = [f"cextp inp 0 {outside_text}", f"cextn inn 0 {outside_text}"] if outside > 0 else []
        saved = ["xdut.clkc", "xdut.en", "inp", "inn", "srcp", "srcn", "d2", "d1", "d0"]
        saved += [f"xdut.{side}{k}" for side in ("op", "on") for k in range(1, 8)]
        title = f"sensor_kick: iwf_adc behind {source_text} and {outside_text} on each pin, input at {LEVEL} LSB"
        deck = trip.adc_deck(title, includes, stimuli.clock(PERIOD), stimuli.power_down(release),
                             [f"v{node} {node} 0 dc {stimuli.level(LEVEL, sign)}" for node, sign in (("srcp", 1), ("srcn", -1))],
                             saved, stop, RAW, source=source_text,
                             outside=outside_lines)
        raw = os.path.join(run_dir, RAW)
        if os.path.exists(raw):
            os.remove(raw)
        run_ngspice(deck, run_dir, "sensor_kick")
        vectors = steady.read_raw(raw)
        record = {name.removeprefix("xdut."): steady.vector(vectors, name) for name in saved}
        record["time"] = vectors["time"]
        figures = {"source_kohm": source / 1e3, "outside_pf": outside * 1e12, "level_lsb": LEVEL}
        figures.update(steady.held_input_kick(record, vdd, PERIOD, DECISIONS, stimuli.STEADY_AFTER_EN, 6))
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"sensor_kick: {error}", file=sys.stderr)
        return 1

    report("sensor_kick", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
