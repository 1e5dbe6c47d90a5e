"""Taps, latch supplies and decisions before and after one held clock phase, from one transient."""
import numpy as np

from . import adc, steady
from .search import decision
from .wave import MeasurementError, crossings, logic_level, sample

COMPARATORS = range(1, 8)
WATCHED = 7


def held_phase(record, clock, vdd, longest_period):
    """The one clock phase longer than longest_period, as (start, end, high).

    Any other phase that long, or none, fails.
    """
    time, values = record["time"], steady.vector(record, clock)
    rises, falls = crossings(time, values, vdd / 2, +1), crossings(time, values, vdd / 2, -1)
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    if len(edges) < 2:
        raise MeasurementError(f"{clock} has {len(edges)} edges")
    starts = np.array([t for t, _ in edges])
    long = np.nonzero(np.diff(starts) > longest_period)[0]
    if len(long) != 1:
        raise MeasurementError(f"{clock} holds {len(long)} phases longer than {longest_period * 1e9:.1f} ns, one expected")
    index = int(long[0])
    return float(starts[index]), float(starts[index + 1]), edges[index][1]


def worst_common_mode(record, reads, vdd):
    """Worst tap pair's common-mode error at each read, in V."""
    errors = steady.common_mode_errors(record, reads, vdd)
    return np.max(np.vstack(list(errors.values())), axis=0)


def comparator_decisions(record, reads, ends, vdd, comparator=WATCHED):
    """1 where the comparator's outp won, from its outputs just before clkc falls.

    The latch output th must hold the same decision there; outputs that are not at opposite
    rails, or a latch that disagrees, fail.
    """
    time = record["time"]
    found = []
    for read, end in zip(reads, ends):
        at = end - steady.READ_AHEAD
        vop = sample(time, steady.vector(record, f"op{comparator}"), at)[0]
        von = sample(time, steady.vector(record, f"on{comparator}"), at)[0]
        try:
            won = decision(vop, von, vdd) > 0
        except MeasurementError as error:
            raise MeasurementError(f"comparator {comparator} at {read * 1e6:.4f} us: {error}") from None
        held = logic_level(sample(time, steady.vector(record, f"th{comparator}"), at), vdd, f"th{comparator}")[0]
        if held != won:
            raise MeasurementError(f"latch {comparator} holds {held} after a decision of {int(won)} "
                                   f"at {read * 1e6:.4f} us")
        found.append(int(won))
    return np.array(found, dtype=int)


def measure(record, vdd, period, high, hold, before=10, after=10, steady_after=1.5e-6):
    """Figures of one held phase: taps, comparator 7 and the code after it, taps and lt before it.

    The record holds clkc, en, t13..t19, op7, on7, th7, d2..d0, srcp, srcn and lt1..lt7 under
    those names. The last `before` decisions ahead of the held phase must come steady_after or
    more after en, and the first `after` decisions follow it.
    """
    time = record["time"]
    enables = crossings(time, steady.vector(record, "en"), vdd / 2, +1)
    if len(enables) != 1:
        raise MeasurementError(f"en rises {len(enables)} times, once expected")
    en = float(enables[0])

    start, end, held_high = held_phase(record, "clkc", vdd, 4 * period)
    if held_high != high:
        raise MeasurementError(f"clkc was held {'high' if held_high else 'low'}, {'high' if high else 'low'} expected")
    if abs(end - start - hold) > 2e-9:
        raise MeasurementError(f"clkc was held for {(end - start) * 1e6:.4f} us, {hold * 1e6:.4f} us expected")

    reads = steady.decision_reads(record, "clkc", vdd, en)
    ahead = reads[(reads < start) & (reads > en + steady_after)][-before:]
    behind = reads[reads > start][:after]
    if len(ahead) < before or len(behind) < after:
        raise MeasurementError(f"{len(ahead)} steady decisions before the held phase and {len(behind)} after it, "
                               f"{before} and {after} needed")
    steady.check_period(ahead, period)
    steady.check_period(behind, period)

    figures = {"hold_us": (end - start) * 1e6, "held_high": int(held_high)}
    lsb = adc.lsb(vdd)
    levels = (sample(time, steady.vector(record, "srcp"), behind) - sample(time, steady.vector(record, "srcn"), behind)) / lsb
    figures["level_lsb"] = float(levels[0])

    figures["cm_before_mv"] = float(np.max(worst_common_mode(record, ahead, vdd))) * 1e3
    common = worst_common_mode(record, behind, vdd) * 1e3
    figures["cm_after_mv"] = float(np.max(common))
    figures["cm_worst_decision"] = int(np.argmax(common)) + 1

    ends = steady.evaluation_ends(record, "clkc", vdd, behind)
    decided = comparator_decisions(record, behind, ends, vdd)
    codes = steady.codes_at(record, ends, vdd)
    expected = adc.ideal_code(levels * lsb, vdd)
    figures["wrong_codes"] = int(np.count_nonzero(codes != expected))
    figures["cmp7_wrong"] = int(np.count_nonzero(decided != (levels > WATCHED - 4)))

    lt = {k: sample(time, steady.vector(record, f"lt{k}"), [ahead[-1], behind[0]]) for k in COMPARATORS}
    figures["lt7_before_v"] = float(lt[WATCHED][0])
    figures["lt7_first_v"] = float(lt[WATCHED][1])
    figures["lt_lowest_first_v"] = float(min(values[1] for values in lt.values()))

    for number in range(after):
        figures[f"cm{number + 1}_mv"] = float(common[number])
        figures[f"cmp7_{number + 1}"] = int(decided[number])
        figures[f"code{number + 1}"] = int(codes[number])
        figures[f"expected{number + 1}"] = int(expected[number])
    return figures
