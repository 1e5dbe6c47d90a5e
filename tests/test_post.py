import numpy as np
import pytest

from meas import post
from meas.wave import MeasurementError

VDD = 1.8
PERIOD = 50e-9


PD_RISE = 0.5e-6


def pd_record(current_a, current_b, middle_node=None, rise=PD_RISE):
    """Both copies' vdda currents (constants or functions of time) with pd rising at rise."""
    time = np.linspace(0, 3e-6, 3001)
    record = {"time": time}
    for copy, current in (("a", current_a), ("b", current_b)):
        values = current(time) if callable(current) else np.full(time.size, current)
        record[f"vvdda{copy}#branch"] = -values
        record[f"pd{copy}"] = np.where(time < rise, 0.0, VDD)
        for node in post.held_nodes(copy):
            record[node] = np.zeros(time.size)
    if middle_node:
        record[middle_node][2500] = 0.9
    return record


TIMING = {"window": [2e-6, 2.5e-6], "settle": 1.4e-6}


@pytest.mark.parametrize("a, b", [(80e-9, 30e-9), (30e-9, 80e-9)])
def test_power_down_takes_the_worse_copy(a, b):
    figures = post.power_down(pd_record(a, b), VDD, TIMING)
    assert figures["ipd_na"] == pytest.approx(80.0)
    assert figures["ipd_a_na"] == pytest.approx(a * 1e9)
    assert figures["ipd_fall_a_na"] == pytest.approx(0.0, abs=1e-9)


def test_power_down_fails_on_a_metastable_node():
    record = pd_record(10e-9, 10e-9, middle_node="xb.th4")
    with pytest.raises(MeasurementError, match="th4"):
        post.power_down(record, VDD, TIMING)


def falling(start, slope):
    return lambda time: start - slope * (time - 2e-6)


def test_fall_across_the_window_is_the_difference_of_its_halves():
    # 0.4 nA/us over a 0.5 us window: the halves' means lie 0.1 nA apart, within a quarter of 1 nA
    record = pd_record(falling(0.5e-9, 0.4e-3), 0.3e-9)
    figures = post.power_down(record, VDD, TIMING)
    assert figures["ipd_fall_a_na"] == pytest.approx(0.1, rel=1e-3)
    assert figures["ipd_a_na"] == pytest.approx(0.4, rel=1e-3)
    assert figures["ipd_na"] == pytest.approx(0.4, rel=1e-3)


def test_a_quarter_of_the_reading_is_the_largest_fall_allowed():
    # 20 nA falling by 4.8 nA between the halves passes, by 5.2 nA fails
    post.power_down(pd_record(falling(24.8e-9, 19.2e-3), 0.0), VDD, TIMING)
    with pytest.raises(MeasurementError, match="copy a: the current still falls by 5.200 nA"):
        post.power_down(pd_record(falling(25.2e-9, 20.8e-3), 0.0), VDD, TIMING)


def test_tap_discharge_in_the_window_fails():
    # the finding's tail: 0.34 us, 34 nA at the window's start
    record = pd_record(0.0, lambda time: 1e-9 + 33e-9 * np.exp(-(time - 2e-6) / 0.34e-6))
    with pytest.raises(MeasurementError, match="copy b: the current still falls"):
        post.power_down(record, VDD, TIMING)


def test_a_rising_current_is_read():
    figures = post.power_down(pd_record(falling(0.2e-9, -2e-3), 0.0), VDD, TIMING)
    assert figures["ipd_fall_a_na"] == pytest.approx(-0.5, rel=1e-3)


def test_window_too_soon_after_pd_rises_fails():
    with pytest.raises(MeasurementError, match="1.300 us after pd rises, 1.400 us needed"):
        post.power_down(pd_record(1e-9, 1e-9, rise=0.7e-6), VDD, TIMING)


def test_stopped_clock_bench_reads_its_one_copy():
    record = pd_record(617e-9, 0.0)
    for name in [name for name in record if name.endswith("b") or name.startswith("xb.") or name == "vvddab#branch"]:
        del record[name]
    figures = post.power_down_stopped(record, VDD, TIMING)
    assert figures["ipd_na"] == pytest.approx(617.0)
    assert "ipd_b_na" not in figures


def test_stopped_clock_bench_fails_on_a_metastable_node():
    with pytest.raises(MeasurementError, match="xa.thb6 sits at 0.900 V"):
        post.power_down_stopped(pd_record(1e-9, 1e-9, middle_node="xa.thb6"), VDD, TIMING)


def test_pd_that_never_rises_fails():
    record = pd_record(1e-9, 1e-9)
    record["pdb"] = np.zeros(record["time"].size)
    with pytest.raises(MeasurementError, match="pdb rises 0 times"):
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


SHARES = {"ladder": 40e-6, "bank": 25e-6, "latches": 4e-6, "clock": 8e-6}


def supply_record(shares, unassigned=0.0):
    """Each ammeter's constant current, and vvdda carrying their sum and anything else."""
    time = np.linspace(0, 1e-6, 101)
    record = {"time": time}
    for block, current in shares.items():
        record[f"v{block}#branch"] = np.full(time.size, -current)
    record["vvdda#branch"] = np.full(time.size, -(sum(shares.values()) + unassigned))
    record["vvccd#branch"] = np.full(time.size, -2e-6)
    return record


def totals(record):
    analog = post.adc.average_power(record, "vvdda#branch", VDD, 0, 1e-6) * 1e6
    logic = post.adc.average_power(record, "vvccd#branch", VDD, 0, 1e-6) * 1e6
    return {"power_uw": analog + logic, "power_vdda_uw": analog, "power_vccd_uw": logic}


def test_block_shares_of_a_known_record():
    record = supply_record(SHARES)
    figures = post.block_shares(record, VDD, 0, 1e-6, totals(record))
    assert figures["power_ladder_uw"] == pytest.approx(72.0)
    assert figures["power_clock_uw"] == pytest.approx(14.4)
    assert figures["power_sequencer_uw"] == pytest.approx(3.6)
    assert figures["power_unassigned_uw"] == pytest.approx(0.0, abs=1e-9)


def test_vdda_current_outside_the_groups_fails():
    # 0.5 uA of 79 uA on vdda reaches no ammeter, 0.6% of the total
    record = supply_record(SHARES, unassigned=0.5e-6)
    with pytest.raises(MeasurementError, match=r"\+0.900 uW from the total"):
        post.block_shares(record, VDD, 0, 1e-6, totals(record))


def test_missing_ammeter_fails():
    record = supply_record({block: current for block, current in SHARES.items() if block != "bank"})
    with pytest.raises(KeyError):
        post.block_shares(record, VDD, 0, 1e-6, totals(record))


def test_shares_within_a_thousandth_of_the_total_pass():
    record = supply_record(SHARES, unassigned=0.05e-6)
    figures = post.block_shares(record, VDD, 0, 1e-6, totals(record))
    assert figures["power_unassigned_uw"] == pytest.approx(0.09)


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


def alternating_record(wrong_at=None):
    """The input steps between +3.5 and -3.5 LSB just after every falling edge, the code that
    each falling edge registers is the ideal code at the rising edge before it, and the supplies
    carry SHARES."""
    time = np.arange(0, 1.2e-6, 0.1e-9)
    phase = ((time - 10e-9) / PERIOD) % 1.0
    clk = np.where((time >= 10e-9) & (phase < 0.5), VDD, 0.0)
    step = np.floor((time - 36e-9) / PERIOD).astype(int)
    vdiff = np.where(step % 2 == 0, 3.5, -3.5) * VDD / 16
    registered = np.floor((time - 35e-9) / PERIOD).astype(int)
    code = np.where(registered % 2 == 1, 7, 0)
    if wrong_at is not None:
        code = np.where(registered == wrong_at, 3, code)
    record = {"time": time, "clk": clk, "srcp": VDD / 2 + vdiff / 2, "srcn": VDD / 2 - vdiff / 2,
              "ready": np.full(time.size, VDD)}
    for bit, weight in (("code2", 4), ("code1", 2), ("code0", 1)):
        record[bit] = np.where(code & weight, VDD, 0.0)
    for block, current in SHARES.items():
        record[f"v{block}#branch"] = np.full(time.size, -current)
    record["vvdda#branch"] = np.full(time.size, -sum(SHARES.values()))
    record["vvccd#branch"] = np.full(time.size, -2e-6)
    return record


ALTERNATING = {"period": PERIOD, "start": 100e-9, "count": 16}


def test_alternating_power_and_its_shares():
    figures = post.alternating_power(alternating_record(), VDD, ALTERNATING)
    assert figures["code_errors"] == 0
    assert figures["power_vdda_uw"] == pytest.approx(77e-6 * VDD * 1e6)
    assert figures["power_vccd_uw"] == pytest.approx(3.6)
    assert figures["power_uw"] == pytest.approx(77e-6 * VDD * 1e6 + 3.6)
    assert figures["power_bank_uw"] == pytest.approx(45.0)


def test_alternating_power_counts_a_wrong_code():
    assert post.alternating_power(alternating_record(wrong_at=6), VDD, ALTERNATING)["code_errors"] == 1


def test_alternating_power_of_a_short_record_fails():
    with pytest.raises(MeasurementError, match="conversions in the window"):
        post.alternating_power(alternating_record(), VDD, {**ALTERNATING, "count": 40})


def test_sndr_and_its_block_shares_read_the_same_window():
    # the wrong code puts content in every bin, so that bin 1 holds a signal
    timing = {**ALTERNATING, "bin": 1}
    whole = post.sndr(alternating_record(wrong_at=6), VDD, timing)
    by_block = post.sndr_by_block(alternating_record(wrong_at=6), VDD, timing)
    assert by_block["sndr_db"] == pytest.approx(whole["sndr_db"])
    assert by_block["power_uw"] == pytest.approx(whole["power_uw"])
    assert by_block["power_bank_uw"] == pytest.approx(45.0)
