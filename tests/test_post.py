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
    record = pd_record(10e-9, 10e-9, middle_node="xb.xadc.th4")
    with pytest.raises(MeasurementError, match="th4"):
        post.power_down(record, VDD, TIMING)


def wake_record(release, ready_at, code_after_ready=7, total=1.5e-6):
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


def test_wake_time_and_codes():
    release = 234e-9
    ready_at = 10e-9 + 25e-9 + 9 * PERIOD + 0.3e-9
    figures = post.wake(wake_record(release, ready_at), VDD, {"period": PERIOD, "count": 8})
    assert figures["t_ready_ns"] == pytest.approx((ready_at - release) * 1e9, abs=0.05)
    assert figures["code_errors"] == 0
    wrong = post.wake(wake_record(release, ready_at, 6), VDD, {"period": PERIOD, "count": 8})
    assert wrong["code_errors"] == 8


def test_wake_without_ready_fails():
    with pytest.raises(MeasurementError, match="ready"):
        post.wake(wake_record(234e-9, 5e-6), VDD, {"period": PERIOD, "count": 8})
