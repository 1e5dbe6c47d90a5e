import numpy as np
import pytest

from meas import post
from meas.wave import MeasurementError

VDD = 1.8
PERIOD = 50e-9


def pd_record(current_a, current_b, middle_node=None):
    time = np.linspace(0, 3e-6, 3001)
    record = {"time": time}
    for copy, current in (("a", current_a), ("b", current_b)):
        record[f"vvdda{copy}#branch"] = np.full(time.size, -current)
        for node in post.held_nodes(copy):
            record[node] = np.zeros(time.size)
    if middle_node:
        record[middle_node][2500] = 0.9
    return record


TIMING = {"window": [2e-6, 2.5e-6]}


@pytest.mark.parametrize("a, b", [(80e-9, 30e-9), (30e-9, 80e-9)])
def test_power_down_takes_the_worse_copy(a, b):
    figures = post.power_down(pd_record(a, b), VDD, TIMING)
    assert figures["ipd_na"] == pytest.approx(80.0)
    assert figures["ipd_a_na"] == pytest.approx(a * 1e9)


def test_power_down_fails_on_a_metastable_node():
    record = pd_record(10e-9, 10e-9, middle_node="xb.th4")
    with pytest.raises(MeasurementError, match="th4"):
        post.power_down(record, VDD, TIMING)


def wake_copy(release, ready_at, code_after_ready=7, total=1.5e-6):
    time = np.arange(0, total, 0.1e-9)
    phase = ((time - 10e-9) / PERIOD) % 1.0
    clk = np.where(phase < 0.5, VDD, 0.0)
    pd = np.where(time < release, VDD, 0.0)
    ready = np.where(time < ready_at, 0.0, VDD)
    code = np.where(time < ready_at, 0, code_after_ready)
    record = {"time": time, "clk": clk, "pd": pd, "ready": ready,
              "srcp": np.full(time.size, 0.9), "srcn": np.full(time.size, 0.9)}
    for bit, weight in (("code2", 4), ("code1", 2), ("code0", 1)):
        record[bit] = np.where(code & weight, VDD, 0.0)
    return record


def wake_record(copy_a, copy_b):
    record = {name: copy_a[name] for name in ("time", "clk", "srcp", "srcn")}
    for copy, own in (("a", copy_a), ("b", copy_b)):
        for name in post.WAKE_BITS:
            record[f"{name}{copy}"] = own[name]
    return record


RELEASE = 234e-9
READY = 10e-9 + 25e-9 + 9 * PERIOD + 0.3e-9
LATE = READY + PERIOD
WAKE = {"period": PERIOD, "count": 8}


def test_wake_time_and_codes_of_one_copy():
    ready, errors = post.wake_copy(wake_copy(RELEASE, READY), VDD, WAKE)
    assert ready == pytest.approx((READY - RELEASE) * 1e9, abs=0.05)
    assert errors == 0
    assert post.wake_copy(wake_copy(RELEASE, READY, 6), VDD, WAKE)[1] == 8


@pytest.mark.parametrize("late", ["a", "b"])
def test_wake_takes_the_later_copy_and_adds_the_errors(late):
    early, slow = wake_copy(RELEASE, READY), wake_copy(RELEASE, LATE, 6)
    record = wake_record(slow, early) if late == "a" else wake_record(early, slow)
    figures = post.wake(record, VDD, WAKE)
    assert figures["t_ready_ns"] == pytest.approx((LATE - RELEASE) * 1e9, abs=0.05)
    assert figures["code_errors"] == 8
    assert figures[f"code_errors_{late}"] == 8


def test_wake_without_ready_fails():
    with pytest.raises(MeasurementError, match="ready"):
        post.wake_copy(wake_copy(RELEASE, 5e-6), VDD, WAKE)
    with pytest.raises(MeasurementError, match="copy b"):
        post.wake(wake_record(wake_copy(RELEASE, READY), wake_copy(RELEASE, 5e-6)), VDD, WAKE)


def staircase_record(levels, wrong=(), ready_from=0.0):
    """One level a period, changing 1 ns after each falling edge, its ideal code registered on that edge."""
    time = np.arange(0, (len(levels) + 2) * PERIOD, 0.1e-9)
    phase = ((time - 10e-9) / PERIOD) % 1.0
    clk = np.where((time >= 10e-9) & (phase < 0.5), VDD, 0.0)
    index = np.clip(((time - 36e-9) // PERIOD).astype(int), -1, len(levels) - 1)
    level = np.where(index >= 0, np.array(levels)[np.maximum(index, 0)], levels[0])
    lsb = VDD / 16
    record = {"time": time, "clk": clk, "srcp": VDD / 2 + level * lsb / 2, "srcn": VDD / 2 - level * lsb / 2,
              "ready": np.where(time >= ready_from, VDD, 0.0)}
    # the code decided at rise n is registered at the falling edge after it
    decided = np.floor(np.array(levels)) + 4
    decided[list(wrong)] -= 1
    registered = ((time - 35e-9) // PERIOD).astype(int) - 1
    code = np.where(registered >= 0, decided[np.clip(registered, 0, len(levels) - 1)], 0).astype(int)
    for bit, weight in (("code2", 4), ("code1", 2), ("code0", 1)):
        record[bit] = np.where(code & weight, VDD, 0.0)
    return record


STAIRCASE = {"start": 36e-9 + PERIOD, "count": 6, "period": PERIOD}
LEVELS = [-3.5, -3.5, -2.5, -2.5, -1.5, -1.5, -0.5, -0.5]


def test_codes_listed_names_each_wrong_clock():
    figures = post.codes_listed(staircase_record(LEVELS, wrong=(2, 4)), VDD, STAIRCASE)
    assert figures["code_errors"] == 2 and figures["conversions"] == 6
    assert (figures["wrong1_clock"], figures["wrong1_code"], figures["wrong1_expected"]) == (2, 0, 1)
    assert (figures["wrong2_clock"], figures["wrong2_code"], figures["wrong2_expected"]) == (4, 1, 2)
    assert "wrong3_clock" not in figures
    assert post.codes(staircase_record(LEVELS, wrong=(2, 4)), VDD, STAIRCASE) == {"code_errors": 2}


def test_codes_listed_counts_a_code_without_ready():
    figures = post.codes_listed(staircase_record(LEVELS, ready_from=0.2e-6), VDD, STAIRCASE)
    assert figures["code_errors"] >= 1
    assert figures["wrong1_ready"] == 0 and figures["wrong1_code"] == figures["wrong1_expected"]


def test_codes_listed_with_too_few_conversions_fails():
    with pytest.raises(MeasurementError, match="conversions"):
        post.codes_listed(staircase_record(LEVELS[:5]), VDD, STAIRCASE)
