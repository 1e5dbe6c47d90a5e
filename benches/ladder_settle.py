#!/usr/bin/env python3
"""Wake-up of the drawn ladder: from en rising until every tap stays within LSB/16 of its final value.

The ladder's taps carry the bank's gates, and the clock driver runs the bank from the release of pd
as in iwf_adc, with the inputs held at mid-scale. The bank kicks the taps at every clkc edge, so a
tap's final value depends on the clock phase. It is read from the last period of the record, and
each earlier point is compared with the point of that period at the same phase.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from meas.search import report, run_ngspice  # noqa: E402
from meas.wave import MeasurementError, crossings, read_wrdata  # noqa: E402
from scripts import gen_stimuli as stimuli  # noqa: E402

FIXTURE = ["build/layout/iwf_bank.spice", "build/xschem/iwf_clkdrv.spice"]
PERIOD = 50e-9
RECORD_AFTER_RELEASE = 1.6e-6
TAPS = [f"t{k}" for k in range(13, 20)]
VECTORS = ["en", "clkc"] + TAPS
TOLERANCE_LSB = 1 / 16

# the record counts as periodic when the 300 ns before its last period already lie within a quarter
# of the tolerance of that period
CHECK_SPAN = 300e-9
CHECK_SHARE = 0.25


def deck(includes, release, stop):
    lines = ["ladder_settle: the extracted ladder waking up under the bank and the clock driver"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        "vvdda vdda 0 {vdd}",
        stimuli.clock(PERIOD),
        stimuli.power_down(release),
        "vinp inp 0 {vdd/2}",
        "vinn inn 0 {vdd/2}",
        "xclkdrv vdda 0 clk_src pd_src clkc clkcb en iwf_clkdrv",
        "xladder vdda 0 en t13 t14 t15 t16 t17 t18 t19 iwf_ladder",
        "xbank vdda 0 clkc clkcb inp inn t13 t14 t15 t16 t17 t18 t19",
        "+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7 iwf_bank",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(VECTORS),
        f"tran 0.5n {stop!r}",
        "wrdata settle.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phase_errors(time, values, stop):
    """Each point less the point of the last period at the same phase; points in that period are zero."""
    last = stop - PERIOD
    periods = np.ceil((last - time) / PERIOD - 1e-9)
    periods = np.maximum(periods, 0)
    return values - np.interp(time + periods * PERIOD, time, values)


def settle_time(record, vdd, stop):
    time = record["time"]
    rises = crossings(time, record["en"], vdd / 2, +1)
    if len(rises) != 1:
        raise MeasurementError(f"en rises {len(rises)} times, once expected")
    en = float(rises[0])
    clocks = crossings(time, record["clkc"], vdd / 2, +1)
    expected = int((stop - en) / PERIOD)
    if np.count_nonzero(clocks > en) < expected:
        raise MeasurementError(f"clkc rises {np.count_nonzero(clocks > en)} times after en, "
                               f"{expected} expected at {PERIOD * 1e9:.0f} ns")
    tolerance = TOLERANCE_LSB * vdd / 16
    after = time >= en
    worst = (0.0, None)
    for tap in TAPS:
        errors = np.abs(phase_errors(time, record[tap], stop))
        late = (time >= stop - PERIOD - CHECK_SPAN) & (time < stop - PERIOD)
        if errors[late].max() > CHECK_SHARE * tolerance:
            raise MeasurementError(f"{tap} still moves by {errors[late].max() * 1e3:.3f} mV a period "
                                   f"at the end of the record, so its final value is not reached")
        outside = np.nonzero(after & (errors > tolerance))[0]
        if not len(outside):
            continue
        index = outside[-1]
        # the crossing back into the band, between the last point outside and the next one
        t0, t1 = time[index], time[index + 1]
        e0, e1 = errors[index], errors[index + 1]
        settled = t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0) if e0 > e1 else t1
        if settled - en > worst[0]:
            worst = (settled - en, tap)
    return worst


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        run_dir = os.environ["SIGNOFF_DIR"]
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]] + FIXTURE
    except (KeyError, ValueError) as error:
        print(f"ladder_settle: sign-off setting missing or garbled: {error}", file=sys.stderr)
        return 1
    release, _ = stimuli.converting(PERIOD)
    stop = release + RECORD_AFTER_RELEASE
    try:
        run_ngspice(deck(includes, release, stop), run_dir, "settle")
        record = read_wrdata(os.path.join(run_dir, "settle.txt"), VECTORS)
        if abs(record["time"][-1] - stop) > 1e-12:
            raise MeasurementError(f"the record ends at {record['time'][-1]:.4g} s, not {stop:.4g} s")
        settle, tap = settle_time(record, vdd, stop)
    except (MeasurementError, OSError) as error:
        print(f"ladder_settle: {error}", file=sys.stderr)
        return 1
    report("ladder_settle", {"settle_ns": settle * 1e9, "settle_tap": int(tap[1:]) if tap else 0})
    return 0


if __name__ == "__main__":
    sys.exit(main())
