import numpy as np
import pytest

from meas import trip
from meas.wave import MeasurementError
from scripts import gen_stimuli as stimuli

VDD = 1.8
PERIOD = 50e-9
DELAY = 0.45e-9
EDGE = 0.1e-9


# one ramp

def ramp(trip_lsb, count=32, step=1 / 32):
    levels = -count / 2 * step + (np.arange(count) + 0.5) * step
    return levels, (levels > trip_lsb).astype(int)


@pytest.mark.parametrize("true_trip", [0.15625, -0.15625, 0.0, 0.46875, -0.46875])
def test_clean_ramp_gives_its_transition(true_trip):
    levels, decisions = ramp(true_trip)
    assert trip.trip_point(levels, decisions) == (pytest.approx(true_trip), 0.0)


@pytest.mark.parametrize("true_trip", [0.2, -0.2])
def test_trip_point_between_steps_is_found_within_half_a_step(true_trip):
    levels, decisions = ramp(true_trip)
    found, _ = trip.trip_point(levels, decisions)
    assert abs(found - true_trip) <= 1 / 64 + 1e-12


def test_ramp_in_millivolts():
    levels = 300 + np.arange(8) * 3.5
    decisions = [0, 0, 0, 1, 1, 1, 1, 1]
    assert trip.trip_point(levels, decisions) == (pytest.approx(300 - 1.75 + 3 * 3.5), 0.0)


def test_scattered_ramp_gives_the_mean_and_its_width():
    levels, _ = ramp(0.0, count=8, step=0.125)
    decisions = [0, 0, 0, 1, 0, 1, 1, 1]
    found, width = trip.trip_point(levels, decisions)
    assert found == pytest.approx(0.0)
    assert width == pytest.approx(0.25)


@pytest.mark.parametrize("decisions, side", [([0] * 32, 1), ([1] * 32, -1)])
def test_ramp_that_never_changes_lies_outside(decisions, side):
    levels, _ = ramp(0.0)
    with pytest.raises(trip.OutsideSpan) as caught:
        trip.trip_point(levels, decisions)
    assert caught.value.side == side
    assert "above" in str(caught.value) if side > 0 else "below" in str(caught.value)


@pytest.mark.parametrize("levels, decisions", [
    ([0.1, 0.2, 0.3], [0, 1]),
    ([0.3, 0.2, 0.1], [0, 1, 1]),
    ([0.1, 0.2, 0.4], [0, 1, 1]),
    ([0.1, 0.2, 0.3], [0, 2, 1]),
    ([0.1], [1]),
])
def test_garbled_ramp_fails(levels, decisions):
    with pytest.raises(MeasurementError):
        trip.trip_point(levels, decisions)


# stimuli

def test_fine_offsets_are_symmetric_midpoints():
    offsets = stimuli.fine_offsets()
    assert len(offsets) == 32
    assert offsets[0] == pytest.approx(-0.5 + 1 / 64)
    assert offsets[-1] == pytest.approx(0.5 - 1 / 64)
    assert np.allclose(np.diff(offsets), 1 / 32)
    assert np.allclose(offsets, [-value for value in reversed(offsets)])
    with pytest.raises(ValueError):
        stimuli.fine_offsets(0.51)


def plan(ramps, offsets, fillers=1, together=False):
    release, _ = stimuli.converting(PERIOD)
    return stimuli.fine_ramps(PERIOD, release, ramps, offsets, fillers, together)


def test_ramps_follow_steady_conversion_with_a_scrambled_level_before_each_step():
    offsets = stimuli.fine_offsets(0.125)
    start, levels, steps, stop = plan([(7, 3), (1, -3)], offsets)
    release, _ = stimuli.converting(PERIOD)
    steady_edge, _ = stimuli.steady_start(PERIOD, release)

    first = steps[0][0]
    assert start + first * PERIOD >= steady_edge
    assert levels[:first - 1] == stimuli.full_scale_levels(first - 1)
    assert [level for _, _, level in steps] == [3 + value for value in offsets] + [-3 + value for value in offsets]
    fillers = [level for index, level in enumerate(levels[first - 1:], first - 1)
               if index not in {step[0] for step in steps}]
    assert len(fillers) == len(steps) + 1
    assert all(level in stimuli.SCRAMBLED_CENTRES for level in fillers)
    assert [steps[n + 1][0] - steps[n][0] for n in range(len(steps) - 1)] == [2] * (len(steps) - 1)
    assert stop == pytest.approx(start + len(levels) * PERIOD)


def test_ramps_together_take_a_step_of_each_in_turn():
    offsets = stimuli.fine_offsets(0.0625)
    _, levels, steps, _ = plan([(1, -3), (6, 2)], offsets, fillers=0, together=True)
    assert [comparator for _, comparator, _ in steps] == [1, 6, 1, 6, 1, 6, 1, 6]
    assert [steps[n + 1][0] - steps[n][0] for n in range(len(steps) - 1)] == [1] * 7
    assert levels[steps[-1][0] + 1] in stimuli.SCRAMBLED_CENTRES


@pytest.mark.parametrize("ramps, fillers, together", [([(7, 3)], 0, True), ([(7, 3), (1, -3)], 0, False)])
def test_fine_steps_without_a_move_between_them_are_refused(ramps, fillers, together):
    with pytest.raises(ValueError):
        plan(ramps, stimuli.fine_offsets(), fillers, together)


def test_common_mode_moves_both_sources():
    lines = stimuli.staircase("trip", PERIOD, 100e-9, [1.5, -0.5], 1, -0.025)
    assert "{vdd/2+(-0.025000)+(1.500000)*vdd/32}" in lines[0]
    assert "{vdd/2+(-0.025000)-(1.500000)*vdd/32}" in lines[1]
    assert stimuli.staircase("trip", PERIOD, 100e-9, [1.5], 1) == stimuli.staircase("trip", PERIOD, 100e-9, [1.5], 1, 0.0)
    assert "{vdd/2+(1.500000)*vdd/32}" in stimuli.staircase("trip", PERIOD, 100e-9, [1.5], 1)[0]


# reading a record

def pulses(time, edges, width, rise=EDGE):
    """Logic waveform high from each edge for width, with linear edges."""
    values = np.zeros_like(time)
    for edge in edges:
        values = np.maximum(values, np.clip((time - edge) / rise, 0, 1) * np.clip((edge + width - time) / rise, 0, 1))
    return values * VDD


def record_of(the_plan, trips, en_at=None, undecided=None, wrong_latch=None):
    """A record of an ideal bank: comparator k decides high above (k - 4) + trips[k] LSB."""
    start, levels, steps, stop = the_plan
    release, _ = stimuli.converting(PERIOD)
    rises = np.array([stimuli.FIRST_RISE + DELAY + n * PERIOD for n in range(int(stop / PERIOD) + 2)])
    rises = rises[rises < stop]
    time = np.unique(np.concatenate([np.linspace(0, stop, int(stop / 0.5e-9) + 1)]
                                    + [edge + np.array([-0.2e-9, 0, EDGE, 3e-9, 3e-9 + EDGE]) for edge in rises]
                                    + [edge + PERIOD / 2 + np.array([-0.2e-9, 0, EDGE]) for edge in rises]))
    time = time[(time >= 0) & (time <= stop)]
    record = {"time": time, "xdut.clkc": pulses(time, rises, PERIOD / 2)}
    record["xdut.en"] = VDD * np.clip((time - (en_at if en_at is not None else release + 0.6e-9)) / EDGE, 0, 1)
    for k in trips:
        high, low, held = [], [], []
        for number, edge in enumerate(rises):
            index = int(np.floor((edge - start) / PERIOD))
            level = levels[min(max(index, 0), len(levels) - 1)]
            won = level > (k - 4) + trips[k]
            if undecided is not None and undecided == (k, index):
                continue
            (high if won else low).append(edge + 1e-9)
            if wrong_latch is not None and wrong_latch == (k, index):
                won = not won
            if won:
                held.append(edge + 2e-9)
        record[f"xdut.op{k}"] = pulses(time, high, PERIOD / 2)
        record[f"xdut.on{k}"] = pulses(time, low, PERIOD / 2)
        record[f"xdut.th{k}"] = pulses(time, held, PERIOD + EDGE)
    return record


def test_trip_points_from_an_ideal_bank():
    the_plan = plan([(7, 3), (1, -3), (4, 0)], stimuli.fine_offsets(0.25), fillers=1, together=True)
    trips = {7: 0.15625, 1: -0.09375, 4: 0.0}
    found = trip.trip_points(record_of(the_plan, trips), VDD, the_plan, PERIOD)
    assert set(found) == set(trips)
    for k, value in trips.items():
        assert found[k] == (pytest.approx(value), 0.0)


def test_ramps_about_a_shifted_centre_give_the_trip_against_the_threshold():
    the_plan = plan([(6, 2 + 0.25)], stimuli.fine_offsets(0.25))
    found = trip.trip_points(record_of(the_plan, {6: 0.3125}), VDD, the_plan, PERIOD)
    assert found[6] == (pytest.approx(0.3125), 0.0)


def test_trip_beyond_the_ramp():
    the_plan = plan([(7, 3), (1, -3)], stimuli.fine_offsets(0.125), together=True)
    record = record_of(the_plan, {7: 0.2, 1: -0.2})
    with pytest.raises(trip.OutsideSpan, match=r"comparator 7 trips above \+0\.12500 LSB"):
        trip.trip_points(record, VDD, the_plan, PERIOD)
    found = trip.trip_points(record, VDD, the_plan, PERIOD, beyond=True)
    assert found[7][0] == np.inf and found[1][0] == -np.inf


def test_no_decision_fails():
    the_plan = plan([(7, 3)], stimuli.fine_offsets(0.125))
    index = the_plan[2][3][0]
    with pytest.raises(MeasurementError, match="no decision"):
        trip.trip_points(record_of(the_plan, {7: 0.0}, undecided=(7, index)), VDD, the_plan, PERIOD)


def test_latch_that_disagrees_with_its_comparator_fails():
    the_plan = plan([(7, 3)], stimuli.fine_offsets(0.125))
    index = the_plan[2][2][0]
    with pytest.raises(MeasurementError, match="latch 7"):
        trip.trip_points(record_of(the_plan, {7: 0.0}, wrong_latch=(7, index)), VDD, the_plan, PERIOD)


def test_fine_step_before_steady_conversion_fails():
    the_plan = plan([(7, 3)], stimuli.fine_offsets(0.125))
    with pytest.raises(MeasurementError, match="before steady conversion"):
        trip.trip_points(record_of(the_plan, {7: 0.0}, en_at=0.3e-6), VDD, the_plan, PERIOD)


def test_missing_vector_fails():
    the_plan = plan([(7, 3)], stimuli.fine_offsets(0.125))
    record = record_of(the_plan, {7: 0.0})
    del record["xdut.th7"]
    with pytest.raises(MeasurementError, match="th7"):
        trip.trip_points(record, VDD, the_plan, PERIOD)


def test_record_cut_short_fails():
    the_plan = plan([(7, 3)], stimuli.fine_offsets(0.125))
    record = record_of(the_plan, {7: 0.0})
    keep = record["time"] < the_plan[3] - 3 * PERIOD
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        trip.trip_points(record, VDD, the_plan, PERIOD)


# further windows

def window_measurer(trips, width=1.0):
    """A stand-in for one transient: each ramp reaches half a window either side of its centre."""
    calls = []

    def measure_windows(name, ramps):
        calls.append((name, ramps))
        found = {}
        for k, centre in ramps:
            offset = trips[k] - (centre - (k - 4))
            inside = abs(offset) < width / 2
            found[k] = (trips[k], 0.0) if inside else (np.copysign(np.inf, offset), None)
        return found
    return measure_windows, calls


def test_every_trip_point_in_the_first_window():
    trips = {1: -0.15, 4: 0.0, 7: 0.15}
    measure_windows, calls = window_measurer(trips)
    found = trip.bracket(measure_windows, [(1, -3), (4, 0), (7, 3)], 1.0, 3)
    assert {k: value for k, (value, _) in found.items()} == trips
    assert [name for name, _ in calls] == ["trip"]


@pytest.mark.parametrize("far", [0.7, -0.7, 2.2, -2.2])
def test_trip_point_beyond_the_first_window_gets_further_ones(far):
    trips = {3: far, 5: 0.05}
    measure_windows, calls = window_measurer(trips)
    found = trip.bracket(measure_windows, [(3, -1), (5, 1)], 1.0, 3)
    assert found[3][0] == far and found[5][0] == 0.05
    count = round(abs(far))
    assert [name for name, _ in calls] == ["trip"] + [f"trip_extension{n}" for n in range(1, count + 1)]
    assert calls[-1][1] == [(3, -1 + np.sign(far) * count)]


def test_trip_point_beyond_every_window_fails():
    measure_windows, _ = window_measurer({7: 3.8})
    with pytest.raises(MeasurementError, match=r"comparators \[7\]"):
        trip.bracket(measure_windows, [(7, 3)], 1.0, 3)


@pytest.mark.parametrize("side", [1, -1])
def test_trip_point_on_the_edge_between_windows(side):
    # cm at ss put comparator 1 exactly 0.25 LSB under its nominal trip point, on a window's edge
    def measure_windows(name, ramps):
        sign = side if name == "trip" else -side
        return {k: (sign * np.inf, None) for k, _ in ramps}
    found = trip.bracket(measure_windows, [(2, -2 + 0.125)], 1.0, 3)
    assert found[2] == (pytest.approx(0.125 + side * 0.5), 0.0)


def test_windows_about_a_shifted_centre():
    trips = {7: 0.9}
    measure_windows, calls = window_measurer(trips, width=0.75)
    found = trip.bracket(measure_windows, [(7, 3 + 0.15625)], 0.75, 2, name="cm_low")
    assert found[7][0] == 0.9
    assert calls[1] == ("cm_low_extension1", [(7, 3 + 0.15625 + 0.75)])
