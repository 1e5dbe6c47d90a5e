import numpy as np
import pytest

from meas import clock_stop
from meas.wave import MeasurementError
from scripts import gen_stimuli as stimuli

VDD = 1.8
PERIOD = 50e-9
HOLD = 0.5e-6
STEADY = 0.3e-6
EN = 20e-9
STEP = 0.05e-9
LSB = VDD / 16


def edges(high, held_index=18, stop=2.0e-6):
    held = stimuli.FIRST_RISE + held_index * PERIOD + (0 if high else PERIOD / 2)
    _, found = stimuli.held_clock(PERIOD, held, high, HOLD, stop)
    return held, found


def square(time, found):
    values = np.zeros(time.size)
    for start, rising in found:
        values[time >= start] = VDD if rising else 0.0
    return values


def common_mode(time, start):
    """4 mV before the held phase, then 20 mV falling by 1 mV a period."""
    return np.where(time < start, 4e-3, 20e-3 - 1e-3 * np.maximum(time - start - HOLD, 0) / PERIOD)


def record(high=True, first_high=True, undecided=False, stop=2.0e-6, clock_high=None):
    time = np.arange(0, stop, STEP)
    held, found = edges(high if clock_high is None else clock_high, stop=stop)
    clkc = square(time, found)
    clkc[time < EN] = 0.0
    result = {"time": time, "clkc": clkc, "en": np.where(time > EN, VDD, 0.0)}

    # taps at their ideal voltages, with the common mode of t14/t18 moved by lifting t14 alone
    for k in range(13, 20):
        result[f"t{k}"] = np.full(time.size, VDD * k / 32)
    result["t14"] = result["t14"] + 2 * common_mode(time, held)

    level = np.where(time > held, 3 - 0.06, 0.5) * LSB
    result["srcp"], result["srcn"] = VDD / 2 + level / 2, VDD / 2 - level / 2

    # comparator 7 and the code: high and 7 in the first evaluation after the held phase when first_high
    rises = np.array([t for t, rising in found if rising and t > held])
    first = (time > rises[0]) & (time < rises[0] + PERIOD / 2 + 1e-9)
    evaluating = clkc > VDD / 2
    won = first if first_high else np.zeros(time.size, dtype=bool)
    result["op7"] = np.where(evaluating & won, VDD, 0.0)
    result["on7"] = np.where(evaluating & ~won, VDD, 0.0)
    if undecided:
        result["op7"] = np.where(first, 0.8, result["op7"])
        result["on7"] = np.where(first, 0.8, result["on7"])
    result["th7"] = np.where(won, VDD, 0.0)
    code = np.where(won, 7, 6)
    for bit, weight in (("d2", 4), ("d1", 2), ("d0", 1)):
        result[bit] = np.where(code & weight, VDD, 0.0)
    for k in range(1, 8):
        result[f"lt{k}"] = np.where(time < held + HOLD / 2, 0.35, 0.14 - 0.001 * k)
    return result, held, rises


def measure(data, high=True):
    return clock_stop.measure(data, VDD, PERIOD, high, HOLD, steady_after=STEADY)


@pytest.mark.parametrize("high", [True, False])
def test_known_figures_after_either_held_phase(high):
    data, held, rises = record(high)
    figures = measure(data, high)
    assert figures["held_high"] == int(high)
    assert figures["hold_us"] == pytest.approx(HOLD * 1e6, abs=1e-3)
    assert figures["level_lsb"] == pytest.approx(2.94)
    assert figures["cm_before_mv"] == pytest.approx(4.0)
    read = rises[0] - clock_stop.steady.READ_AHEAD
    expected = 1e3 * common_mode(np.array([read]), held)[0]
    assert figures["cm1_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["cm2_mv"] == pytest.approx(expected - 1.0, abs=0.01)
    assert figures["cm_after_mv"] == figures["cm1_mv"]
    assert figures["cm_worst_decision"] == 1
    assert (figures["cmp7_1"], figures["code1"], figures["expected1"]) == (1, 7, 6)
    assert (figures["cmp7_2"], figures["code2"]) == (0, 6)
    assert figures["wrong_codes"] == 1 and figures["cmp7_wrong"] == 1
    assert figures["lt7_before_v"] == pytest.approx(0.35)
    assert figures["lt7_first_v"] == pytest.approx(0.133)
    assert figures["lt_lowest_first_v"] == pytest.approx(0.133)


def test_right_decisions_count_no_error():
    figures = measure(record(first_high=False)[0])
    assert figures["wrong_codes"] == 0 and figures["cmp7_wrong"] == 0
    assert figures["code1"] == 6


def test_clock_held_the_other_way_fails():
    data, _, _ = record(high=False)
    with pytest.raises(MeasurementError, match="held low"):
        measure(data, high=True)


def test_running_clock_fails():
    data, _, _ = record()
    time = data["time"]
    data["clkc"] = np.where(((time - stimuli.FIRST_RISE) % PERIOD) < PERIOD / 2, VDD, 0.0)
    with pytest.raises(MeasurementError, match="0 phases"):
        measure(data)


def test_undecided_comparator_fails():
    with pytest.raises(MeasurementError, match="no decision"):
        measure(record(undecided=True)[0])


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="after it"):
        measure(record(stop=1.7e-6)[0])


def test_missing_vector_fails():
    data, _, _ = record()
    del data["lt3"]
    with pytest.raises(MeasurementError, match="lt3"):
        measure(data)


# stimuli

@pytest.mark.parametrize("high", [True, False])
def test_held_clock_shifts_every_later_edge(high):
    held, found = edges(high, held_index=3, stop=2.2e-6)
    times = np.array([t for t, _ in found])
    index = int(np.argmin(np.abs(times - held)))
    assert found[index][1] is high
    assert times[index + 1] - times[index] == pytest.approx(HOLD)
    assert np.diff(times[:index + 1]) == pytest.approx(PERIOD / 2)
    assert np.diff(times[index + 1:]) == pytest.approx(PERIOD / 2)
    assert [rising for _, rising in found] == [k % 2 == 0 for k in range(len(found))]


def test_held_clock_draws_each_edge_over_200_ps():
    line, found = stimuli.held_clock(PERIOD, stimuli.FIRST_RISE + PERIOD, True, HOLD, 0.7e-6)
    points = line.split("(", 1)[1].rstrip(")").replace("+", "").split()
    assert points[:2] == ["0", "0"]
    assert points[2:6] == ["10.0000n", "0", "10.2000n", "{vdd}"]
    assert len(points) == 2 + 4 * len(found)


@pytest.mark.parametrize("held, high", [(stimuli.FIRST_RISE + PERIOD, False), (stimuli.FIRST_RISE + 7e-9, True)])
def test_held_clock_needs_an_edge_of_its_kind(held, high):
    with pytest.raises(ValueError):
        stimuli.held_clock(PERIOD, held, high, HOLD, 1e-6)


def test_pd_stop_holds_clk_high_from_the_phase_in_which_pd_rises():
    lines, timing = stimuli.pd_stop_bench()
    points = lines[0].split("(", 1)[1].rstrip(")").replace("+", "").split()
    last_time, last_level = points[-2:]
    assert last_level == "{vdd}"
    assert float(last_time.rstrip("n")) * 1e-9 == pytest.approx(timing["clk_stop"] + stimuli.EDGE)
    assert timing["enter_high"] - timing["clk_stop"] == pytest.approx(PERIOD / 4)
    assert timing["window"][0] - timing["enter_high"] >= timing["settle"]
    assert timing["stop"] > timing["window"][1]


def test_steps_at_their_own_times():
    lines = stimuli.steps([0.0, 30e-9, 100e-9], [1.0, -1.0, 2.0])
    assert "30.0000n {vdd/2+(1.000000)*vdd/32}" in lines[0]
    assert "30.5000n {vdd/2+(-1.000000)*vdd/32}" in lines[0]
    assert "100.5000n {vdd/2-(2.000000)*vdd/32}" in lines[1]
    with pytest.raises(ValueError):
        stimuli.steps([0.0, 30e-9, 20e-9], [1.0, 2.0, 3.0])
