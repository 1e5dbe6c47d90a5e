#!/usr/bin/env python3
"""Trip points of the outer comparators against the input common mode, in steady conversion.

Every common mode gets its own 1.5 us of conversion before its ramps, because the taps' state
follows the common mode. With the argument "sweep" all seven comparators are measured at
vdd/2 + $SIGNOFF_INPUT_CM, for the sweep outside CI.
"""
import os
import sys

sys.path.insert(0, os.getcwd())

from meas import trip  # noqa: E402
from meas.search import BANK, bench_setting, report  # noqa: E402
from meas.wave import MeasurementError  # noqa: E402
from scripts import gen_stimuli as stimuli  # noqa: E402

PERIOD = 50e-9
SHIFT = 0.025
OUTER = [1, 6, 2, 7]
SHIFTS = {"high": SHIFT, "low": -SHIFT}
NOMINAL_SPAN = 0.125
SHIFTED_SPAN = 0.3125
EXTENSIONS = 2

# the model bench's ramps, with a span that reaches past 0.5 LSB so that the sweep can tell
# which trip points lie within it
SWEEP_ORDER = [1, 5, 3, 7, 2, 4, 6]
SWEEP_SPAN = 0.5625
WITHIN = 0.5


def log(message):
    print(f"cm: {message}", file=sys.stderr)


def windows_at(includes, run_dir, vdd, offsets, common_mode):
    """Fine ramps at one common mode, as trip.bracket wants them.

    A further window holds only the comparators beyond the first, which no longer move the input
    across the scale between steps, so it puts a scrambled level before each step.
    """
    def windows(window, ramps):
        fillers = 0 if len(ramps) == len(OUTER) else 1
        return trip.measure(includes, run_dir, window, vdd, PERIOD, ramps, offsets, fillers=fillers,
                            together=True, common_mode=common_mode, beyond=True)
    return windows


def shifts(vdd, run_dir, includes):
    nominal = trip.bracket(windows_at(includes, run_dir, vdd, stimuli.fine_offsets(NOMINAL_SPAN), 0.0),
                           [(k, k - 4) for k in OUTER], 2 * NOMINAL_SPAN, EXTENSIONS, name="cm_nominal")
    figures = {}
    for k in sorted(OUTER):
        figures[f"trip{k}_lsb"] = nominal[k][0]
        log(f"comparator {k} trips at {nominal[k][0]:+.5f} LSB at vdd/2, scatter {nominal[k][1]:.4f} LSB")

    worst = 0.0
    offsets = stimuli.fine_offsets(SHIFTED_SPAN)
    for name, common_mode in SHIFTS.items():
        centres = [(k, k - 4 + nominal[k][0]) for k in OUTER]
        found = trip.bracket(windows_at(includes, run_dir, vdd, offsets, common_mode), centres, 2 * SHIFTED_SPAN,
                             EXTENSIONS, name=f"cm_{name}")
        for k in sorted(OUTER):
            shift = found[k][0] - nominal[k][0]
            figures[f"shift{k}_{name}_lsb"] = shift
            worst = max(worst, abs(shift))
            log(f"comparator {k} trips at {found[k][0]:+.5f} LSB at {common_mode * 1e3:+.0f} mV, "
                f"a shift of {shift:+.5f} LSB, scatter {found[k][1]:.4f} LSB")
    return {"cm_shift_lsb": worst, **figures}


def sweep(vdd, run_dir, includes):
    """Trip points of every comparator at one common mode, and whether all lie within WITHIN."""
    try:
        common_mode = float(os.environ["SIGNOFF_INPUT_CM"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"the sweep needs SIGNOFF_INPUT_CM in volts: {error}") from None
    offsets = stimuli.fine_offsets(SWEEP_SPAN)
    found = trip.measure(includes, run_dir, "cm_sweep", vdd, PERIOD, [(k, k - 4) for k in SWEEP_ORDER], offsets,
                         fillers=1, together=True, common_mode=common_mode, beyond=True)
    figures = {"input_cm_mv": common_mode * 1e3, "ramp_span_lsb": SWEEP_SPAN, "ramp_step_lsb": stimuli.FINE_STEP}
    for k in sorted(found):
        value = found[k][0]
        if abs(value) == float("inf"):
            figures[f"beyond{k}"] = 1 if value > 0 else -1
            log(f"comparator {k} trips beyond the ramp, {'above' if value > 0 else 'below'} it")
        else:
            figures[f"trip{k}_lsb"] = value
    worst = max(abs(value) for value, _ in found.values())
    figures["within"] = int(worst <= WITHIN)
    if worst < float("inf"):
        figures["worst_lsb"] = worst
    return figures


def main(argv):
    if argv not in ([], ["sweep"]):
        print("usage: cm.py [sweep]", file=sys.stderr)
        return 2
    try:
        vdd, run_dir, includes = bench_setting([BANK, "spice/iwf_dec.spice", "spice/iwf_adc.spice"])
        figures = sweep(vdd, run_dir, includes) if argv else shifts(vdd, run_dir, includes)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"cm: {error}", file=sys.stderr)
        return 1

    report("cm", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
