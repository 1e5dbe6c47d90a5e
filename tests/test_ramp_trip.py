import json
import re

import numpy as np
import pytest

from meas import adc, post
from meas.wave import MeasurementError
from scripts import gen_stimuli

VDD = 1.8
PERIOD = 50e-9
STEPS = 256
LEVELS = -4 + 8 * (np.arange(STEPS) + 0.5) / STEPS

# trip errors on the 1/32 LSB grid, so that the midpoint between two steps is exact
WIDE = np.array([-7, -3, -1, 0, 2, 3, 6]) / 32
NARROW = np.array([5, 2, 1, 0, -1, -2, -4]) / 32


def ramp_codes(errors, levels=LEVELS):
    thresholds = np.arange(1, 8) - 4 + np.asarray(errors)
    return np.sum(levels[:, None] >= thresholds[None, :], axis=1)


# trip points from codes

@pytest.mark.parametrize("errors", [WIDE, NARROW])
def test_trip_points_known_answer(errors):
    trips = adc.trip_points(LEVELS, ramp_codes(errors))
    assert trips == pytest.approx(errors, abs=1e-12)


def test_ideal_ramp_trips_at_the_thresholds():
    assert adc.trip_points(LEVELS, ramp_codes(np.zeros(7))) == pytest.approx(np.zeros(7), abs=1e-12)


@pytest.mark.parametrize("errors, expected", [(WIDE, 13 / 32 / 6 * 100), (NARROW, -9 / 32 / 6 * 100)])
def test_gain_error_of_both_signs(errors, expected):
    assert adc.gain_error_pct(adc.trip_points(LEVELS, ramp_codes(errors))) == pytest.approx(expected)


def test_gain_error_needs_seven_trip_points():
    with pytest.raises(MeasurementError, match="6 trip points"):
        adc.gain_error_pct(np.zeros(6))


def test_a_comparator_that_flips_back_fails():
    codes = ramp_codes(np.zeros(7))
    index = int(np.argmax(codes == 5))
    codes[index + 2] = 4
    with pytest.raises(MeasurementError, match="comparator 5 is not monotone"):
        adc.trip_points(LEVELS, codes)


def test_a_falling_transition_fails():
    codes = ramp_codes(np.zeros(7))
    codes[0] = 1
    with pytest.raises(MeasurementError, match="comparator 1 is not monotone"):
        adc.trip_points(LEVELS, codes)


@pytest.mark.parametrize("shift, comparator, side", [(-1.0, 1, "above"), (1.0, 7, "below")])
def test_a_trip_point_off_the_ramp_fails(shift, comparator, side):
    with pytest.raises(MeasurementError, match=f"comparator {comparator} stays {side}"):
        adc.trip_points(LEVELS, ramp_codes(np.full(7, shift)))


def test_a_falling_or_short_input_fails():
    codes = ramp_codes(np.zeros(7))
    with pytest.raises(MeasurementError, match="does not rise"):
        adc.trip_points(LEVELS[::-1], codes[::-1])
    with pytest.raises(MeasurementError, match="levels for"):
        adc.trip_points(LEVELS[:-1], codes)
    with pytest.raises(MeasurementError):
        adc.trip_points([], [])


# the ramp bench's figures from a record

def ramp_record(errors, en_at, steps=STEPS, step=0.5e-9):
    """Clock from 10 ns, one ramp level a period from START, decisions held from each rising edge."""
    start = 10e-9 + 2 * PERIOD + PERIOD / 2 + 1e-9
    time = np.arange(0, start + (steps + 2) * PERIOD, step)
    phase = ((time - 10e-9) / PERIOD) % 1.0
    clk = np.where((time >= 10e-9) & (phase < 0.5), VDD, 0.0)
    levels = -4 + 8 * (np.arange(steps) + 0.5) / steps
    index = np.clip(np.floor((time - start) / PERIOD).astype(int), 0, steps - 1)
    vdiff = levels[index] * VDD / 16
    rising = 10e-9 + PERIOD * np.floor((time - 10e-9) / PERIOD)
    decided = np.clip(np.floor((rising - start) / PERIOD).astype(int), 0, steps - 1)
    codes = ramp_codes(errors, levels)[decided]
    record = {"time": time, "clk": clk, "srcp": VDD / 2 + vdiff / 2, "srcn": VDD / 2 - vdiff / 2,
              post.ENABLE: np.where(time >= en_at, VDD, 0.0)}
    for bit, weight in (("d2", 4), ("d1", 2), ("d0", 1)):
        record[bit] = np.where(codes & weight, VDD, 0.0)
    timing = {"period": PERIOD, "start": start, "count": steps, "steady_after_en": 100e-9}
    return record, timing


def test_ramp_figures_known_answer():
    record, timing = ramp_record(WIDE, en_at=20e-9)
    figures = post.ramp(record, VDD, timing)
    for k in range(1, 8):
        assert figures[f"trip{k}_lsb"] == pytest.approx(WIDE[k - 1], abs=1e-9)
    assert figures["trip_worst_lsb"] == pytest.approx(7 / 32, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(13 / 32 / 6 * 100, abs=1e-6)
    assert figures["missing_codes"] == 0


def test_gain_error_figure_is_its_magnitude():
    record, timing = ramp_record(NARROW, en_at=20e-9)
    figures = post.ramp(record, VDD, timing)
    assert figures["gain_error_pct"] == pytest.approx(9 / 32 / 6 * 100, abs=1e-6)
    assert figures["trip_worst_lsb"] == pytest.approx(5 / 32, abs=1e-9)


def test_ramp_before_steady_conversion_fails():
    record, timing = ramp_record(WIDE, en_at=100e-9)
    with pytest.raises(MeasurementError, match="after en"):
        post.ramp(record, VDD, timing)


def test_ramp_without_en_rising_fails():
    record, timing = ramp_record(WIDE, en_at=1.0)
    with pytest.raises(MeasurementError, match="en rises 0 times"):
        post.ramp(record, VDD, timing)


def write_wave(folder, record):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (folder / "wave.txt").write_text(text + "\n")


def test_ramp_run_reads_its_files(tmp_path):
    record, timing = ramp_record(WIDE, en_at=20e-9, steps=64, step=1e-9)
    stim = tmp_path / "stim"
    stim.mkdir()
    (stim / "ramp.json").write_text(json.dumps(timing))
    write_wave(tmp_path, record)
    figures = post.run("ramp", str(tmp_path), VDD, str(stim))
    assert figures["trip1_lsb"] == pytest.approx(-0.25, abs=1e-9)

    del record[post.ENABLE]
    write_wave(tmp_path, record)
    with pytest.raises(MeasurementError, match="xdut.en is missing"):
        post.run("ramp", str(tmp_path), VDD, str(stim))


def test_ramp_timing_without_its_steady_time_fails(tmp_path):
    record, timing = ramp_record(WIDE, en_at=20e-9, steps=64, step=1e-9)
    del timing["steady_after_en"]
    with pytest.raises(KeyError):
        post.ramp(record, VDD, timing)


# the stimulus

LEVEL = re.compile(r"^\+ ([0-9.]+)n? \{vdd/2\+\((-?[0-9.]+)\)\*vdd/32\}\)?$")


def ramp_source():
    """Times at which srcp takes each new level, and the levels in LSB."""
    lines, timing = gen_stimuli.ramp_bench()
    source = next(line for line in lines if line.startswith("vsrcp"))
    points = [LEVEL.match(line) for line in source.splitlines()[1:]]
    assert all(points)
    times = np.array([float(match.group(1)) * 1e-9 for match in points])
    levels = np.array([float(match.group(2)) for match in points])
    # each change is a pair of points, the old level at its start and the new one an edge later
    assert np.array_equal(levels[1:-1:2], levels[:-1:2])
    return times[::2], levels[::2], timing


def test_ramp_starts_in_steady_conversion():
    times, levels, timing = ramp_source()
    assert timing["start"] - timing["release"] >= gen_stimuli.STEADY_AFTER_EN
    assert timing["count"] == STEPS
    steady = times < timing["start"]
    assert set(levels[steady]) == set(gen_stimuli.SCRAMBLED_CENTRES)
    assert np.all(np.abs(np.diff(levels[steady])) >= 1)

    first = gen_stimuli.falling_edge(PERIOD, gen_stimuli.first_after(PERIOD, timing["release"]))
    changes = times[1:]
    assert changes[0] == pytest.approx(first + 1e-9 + PERIOD + gen_stimuli.STEP_EDGE, abs=1e-13)
    assert np.diff(changes) == pytest.approx(np.full(len(changes) - 1, PERIOD), abs=1e-13)

    ramp = levels[~steady]
    assert times[~steady][0] == pytest.approx(timing["start"] + gen_stimuli.STEP_EDGE, abs=1e-13)
    assert ramp == pytest.approx(LEVELS, abs=1e-6)
