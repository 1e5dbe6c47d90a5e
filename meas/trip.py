"""Trip points of the bank in steady conversion, from fine ramps that follow full-scale preconditioning."""
import os

import numpy as np

from scripts import gen_stimuli as stimuli

from . import steady
from .search import decision, run_ngspice
from .wave import MeasurementError, crossings, logic_level, sample

READ_AHEAD = 0.1e-9


class OutsideSpan(MeasurementError):
    """A ramp whose decisions never change, so that its trip point lies beyond its span."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def trip_point(levels, decisions):
    """Trip point of one rising fine ramp, in the unit of its levels, and the width of its scatter.

    levels are evenly spaced and rising; decisions are 1 where the comparator found the input
    above its threshold. The trip point lies as many steps above the ramp's lower edge as there
    are low decisions, which is the transition itself on a clean ramp and the mean of a scattered
    one. The width runs from the lowest high decision to the highest low one, and is zero on a
    clean ramp.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if len(levels) < 2 or len(levels) != len(decisions):
        raise MeasurementError(f"{len(decisions)} decisions for a ramp of {len(levels)} steps")
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise MeasurementError("the ramp's levels are not evenly spaced and rising")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions other than 0 and 1")
    step = float(np.mean(steps))
    lower, upper = levels[0] - step / 2, levels[-1] + step / 2
    low = int(np.count_nonzero(decisions == 0))
    if low == 0:
        raise OutsideSpan(f"every step decided high, so the trip point lies below {lower:+.4f}", -1)
    if low == len(decisions):
        raise OutsideSpan(f"every step decided low, so the trip point lies above {upper:+.4f}", +1)
    width = max(0.0, float(levels[decisions == 0].max() - levels[decisions == 1].min() + step))
    return float(lower + low * step), round(width, 9)


def saved_vectors(comparators, prefix="xdut."):
    names = [f"{prefix}clkc", f"{prefix}en"]
    for k in sorted(comparators):
        names += [f"{prefix}th{k}", f"{prefix}op{k}", f"{prefix}on{k}"]
    return names


def ramp_deck(title, includes, period, release, plan, raw, common_mode=0.0):
    """iwf_adc in its rig converting the levels of gen_stimuli.fine_ramps about vdd/2 + common_mode."""
    start, levels, steps, stop = plan
    comparators = {comparator for _, comparator, _ in steps}
    inputs = stimuli.staircase("trip", period, start, levels, 1, common_mode)
    return adc_deck(title, includes, stimuli.clock(period), stimuli.power_down(release), inputs,
                    saved_vectors(comparators), stop, raw)


def adc_deck(title, includes, clock, power_down, inputs, saved, stop, raw, source="1k", outside=()):
    """iwf_adc in its rig into a binary rawfile, from the sources of clk_src, pd_src, srcp and srcn.

    source is the resistance in series with each pin, and outside holds further elements on the pins.
    """
    lines = [title]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        "vvdda vdda 0 {vdd}",
        "vvbuf vbuf 0 {vdd}",
        clock,
        power_down,
        "xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1",
        "xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1",
        *inputs,
        f"rsrcp srcp inp {source}",
        f"rsrcn srcn inn {source}",
        *outside,
        "xdut vdda 0 inp inn clk pd d2 d1 d0 iwf_adc",
        "xload2 d2 0 0 vbuf vbuf load2 sky130_fd_sc_hd__buf_1",
        "xload1 d1 0 0 vbuf vbuf load1 sky130_fd_sc_hd__buf_1",
        "xload0 d0 0 0 vbuf vbuf load0 sky130_fd_sc_hd__buf_1",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saved),
        f"tran 0.5n {stop!r}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fine_decisions(record, vdd, plan, period, prefix="xdut."):
    """Each comparator's fine-ramp levels and its decisions on them, in the order of the ramp.

    A level's decision is taken at the first rising clkc after the level is set. The comparator's
    outputs must stand at opposite rails just before clkc falls, and its latch must hold the same
    decision just before the next rising clkc, where it is read. The first fine step must come
    at least STEADY_AFTER_EN after en rises.
    """
    start, levels, steps, _ = plan
    time = record["time"]
    enables = crossings(time, steady.vector(record, f"{prefix}en"), vdd / 2, +1)
    if len(enables) != 1:
        raise MeasurementError(f"en rises {len(enables)} times, once expected")
    reads = steady.decision_reads(record, f"{prefix}clkc", vdd, start)
    steady.check_period(reads, period)
    if len(reads) != len(levels):
        raise MeasurementError(f"{len(reads)} decisions for {len(levels)} levels")
    set_at = start + np.arange(len(levels)) * period
    if np.any(reads <= set_at + stimuli.STEP_EDGE) or np.any(reads >= set_at + period):
        raise MeasurementError("a decision falls outside the clock period of its level")
    ends = steady.evaluation_ends(record, f"{prefix}clkc", vdd, reads)

    found = {}
    for index, comparator, value in steps:
        if not 0 <= index < len(levels) - 1 or levels[index] != value:
            raise MeasurementError(f"fine step {index} does not match the levels")
        decided = reads[index] + READ_AHEAD
        if decided < enables[0] + stimuli.STEADY_AFTER_EN:
            raise MeasurementError(f"a fine step is decided {(decided - enables[0]) * 1e6:.3f} us after en, "
                                   f"before steady conversion")
        before_end = ends[index] - READ_AHEAD
        vop = sample(time, steady.vector(record, f"{prefix}op{comparator}"), before_end)[0]
        von = sample(time, steady.vector(record, f"{prefix}on{comparator}"), before_end)[0]
        try:
            won = decision(vop, von, vdd)
        except MeasurementError as error:
            raise MeasurementError(f"comparator {comparator} at {value:+.5f} LSB: {error}") from None
        held = logic_level(sample(time, steady.vector(record, f"{prefix}th{comparator}"), reads[index + 1]),
                           vdd, f"th{comparator}")[0]
        if held != (won > 0):
            raise MeasurementError(f"latch {comparator} holds {held} after a decision of {won:+d} "
                                   f"at {value:+.5f} LSB")
        found.setdefault(comparator, ([], []))
        found[comparator][0].append(value)
        found[comparator][1].append(int(held))
    return found


def trip_points(record, vdd, plan, period, prefix="xdut.", beyond=False):
    """Trip point less ideal threshold of each ramped comparator, in LSB, with its scatter width.

    A ramp whose decisions never change raises OutsideSpan, or with beyond set gives an infinite
    trip point on its side and no width.
    """
    result = {}
    for comparator, (values, decisions) in fine_decisions(record, vdd, plan, period, prefix).items():
        try:
            trip, width = trip_point(values, decisions)
        except OutsideSpan as error:
            if not beyond:
                edge = (max(values) + 0.5 * np.ptp(values) / (len(values) - 1) if error.side > 0
                        else min(values) - 0.5 * np.ptp(values) / (len(values) - 1)) - (comparator - 4)
                raise OutsideSpan(f"comparator {comparator} trips {'above' if error.side > 0 else 'below'} "
                                  f"{edge:+.5f} LSB from its threshold, beyond its ramp", error.side) from None
            trip, width = error.side * np.inf, None
        except MeasurementError as error:
            raise MeasurementError(f"comparator {comparator}: {error}") from None
        result[comparator] = (trip - (comparator - 4), width)
    return result


def measure(includes, run_dir, name, vdd, period, ramps, offsets, fillers=1, together=False, common_mode=0.0,
            beyond=False):
    """Fine ramps about the given centres in one transient, and their trip_points.

    ramps are (comparator, centre in LSB) pairs, and the other arguments go to
    gen_stimuli.fine_ramps. A failed run or reading raises MeasurementError.
    """
    release, _ = stimuli.converting(period)
    plan = stimuli.fine_ramps(period, release, ramps, offsets, fillers, together)
    title = f"{name}: fine ramps in steady conversion, input common mode vdd/2 {common_mode * 1e3:+.1f} mV"
    raw = os.path.join(run_dir, f"{name}.raw")
    if os.path.exists(raw):
        os.remove(raw)
    run_ngspice(ramp_deck(title, includes, period, release, plan, f"{name}.raw", common_mode), run_dir, name)
    record = steady.read_raw(raw)
    return trip_points(record, vdd, plan, period, beyond=beyond)


def bracket(measure_windows, ramps, width, extensions, name="trip"):
    """Trip points of the given ramps, with further windows for those beyond the first.

    measure_windows(name, ramps) runs one transient of ramps given as (comparator, centre in LSB)
    and returns trip_points with beyond set. A comparator beyond its first window gets the next
    window of the same width on that side, in a transient of its own, up to extensions more.
    Returns (trip, scatter) by comparator, the trip point less the ideal threshold.
    """
    centres = dict(ramps)
    found = measure_windows(name, list(ramps))
    for extension in range(1, extensions + 1):
        sides = {k: (1 if value > 0 else -1) for k, (value, _) in found.items() if np.isinf(value)}
        if not sides:
            break
        more = measure_windows(f"{name}_extension{extension}",
                               [(k, centres[k] + side * extension * width) for k, side in sides.items()])
        for k, side in sides.items():
            if np.isinf(more[k][0]) and more[k][0] * side < 0:
                # every step of the nearer window went one way and every step of this one the other,
                # which puts the transition on the edge between them
                edge = centres[k] + side * (extension - 0.5) * width
                found[k] = (edge - (k - 4), 0.0)
            else:
                found[k] = more[k]
    beyond = [k for k, (value, _) in found.items() if np.isinf(value)]
    if beyond:
        raise MeasurementError(f"comparators {sorted(beyond)}: no trip point within {(extensions + 0.5) * width:g} "
                               f"LSB of the first ramp's centre")
    return found
