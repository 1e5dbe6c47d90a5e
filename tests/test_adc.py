import numpy as np
import pytest

from meas import adc
from meas.wave import MeasurementError

VDD = 1.8
LSB = VDD / 16


def test_ideal_code_at_centres_and_beyond():
    centres = (np.arange(8) - 3.5) * LSB
    assert adc.ideal_code(centres, VDD).tolist() == list(range(8))
    assert adc.ideal_code([-1.0, 1.0], VDD).tolist() == [0, 7]
    assert adc.ideal_code([0.49 * LSB, -0.49 * LSB], VDD).tolist() == [4, 3]


def test_sndr_of_two_tones_is_their_ratio():
    count = 128
    n = np.arange(count)
    record = np.sin(2 * np.pi * 5 * n / count) + 0.1 * np.sin(2 * np.pi * 17 * n / count + 0.3)
    assert adc.sndr_db(record, 5) == pytest.approx(20.0, abs=1e-6)
    assert adc.sndr_db(record, 17) == pytest.approx(-20.0, abs=1e-6)


def test_sndr_of_an_ideal_three_bit_quantiser():
    count = 128
    n = np.arange(count)
    vdiff = VDD / 4 * np.sin(2 * np.pi * 5 * n / count + 0.1)
    codes = adc.ideal_code(vdiff, VDD)
    assert 18.5 < adc.sndr_db(codes, 5) < 20.5


def test_sndr_rejects_bad_records():
    with pytest.raises(MeasurementError):
        adc.sndr_db(np.ones(127), 5)
    with pytest.raises(MeasurementError):
        adc.sndr_db(np.sin(np.arange(128)), 64)
    with pytest.raises(MeasurementError):
        adc.sndr_db(np.sin(2 * np.pi * 5 * np.arange(128) / 128), 5)


def ramp_codes(widths):
    return np.repeat(np.arange(8), widths)


def test_ideal_ramp_has_no_dnl():
    dnl, missing, _ = adc.ramp_linearity(ramp_codes([32] * 8))
    assert dnl == pytest.approx(0.0)
    assert missing == 0


@pytest.mark.parametrize("widths, worst", [
    ([32, 48, 32, 32, 32, 24, 24, 32], 0.5),
    ([32, 24, 24, 32, 32, 32, 48, 32], 0.5),
    ([32, 16, 40, 40, 32, 32, 32, 32], 0.5),
    ([32, 32, 32, 32, 40, 40, 16, 32], 0.5),
])
def test_worst_dnl_in_both_orders(widths, worst):
    dnl, missing, _ = adc.ramp_linearity(ramp_codes(widths))
    assert dnl == pytest.approx(worst, abs=0.02)
    assert missing == 0


def test_missing_code_counts():
    dnl, missing, values = adc.ramp_linearity(ramp_codes([32, 32, 32, 0, 64, 32, 32, 32]))
    assert missing == 1
    assert values[2] == pytest.approx(-1.0)
    dnl, missing, _ = adc.ramp_linearity(ramp_codes([0, 32, 32, 32, 32, 32, 32, 0]))
    assert missing == 2


def test_out_of_range_codes_fail():
    with pytest.raises(MeasurementError):
        adc.ramp_linearity(np.array([0, 8]))
    with pytest.raises(MeasurementError):
        adc.ramp_linearity(np.array([], dtype=int))


def clocked_record(codes, period=50e-9, points=40):
    """A clock falling at (n + 0.5) T, and code bits that change just after each falling edge."""
    total = len(codes) + 2
    time = np.linspace(0, total * period, total * points + 1)
    phase = (time / period) % 1.0
    clk = np.where(phase < 0.5, VDD, 0.0)
    record = {"time": time, "clk": clk}
    index = np.clip(np.floor(time / period - 0.5 - 0.05).astype(int), -1, len(codes) - 1)
    value = np.where(index >= 0, np.array(codes)[np.maximum(index, 0)], 0)
    for bit, weight in (("code2", 4), ("code1", 2), ("code0", 1)):
        record[bit] = np.where(value & weight, VDD, 0.0)
    return record


def test_registered_codes_bit_order():
    codes = [0, 1, 2, 3, 4, 5, 6, 7, 6, 1]
    _, decisions, found = adc.registered_codes(clocked_record(codes), VDD)
    # the first falling edge has no decision before it
    assert found.tolist()[: len(codes) - 1] == codes[1:]
    assert np.all(np.diff(decisions) > 0)


def test_decided_codes_are_read_before_the_falling_edge():
    codes = [0, 1, 2, 3, 4, 5, 6, 7, 6, 1]
    record = clocked_record(codes)
    for bit in ("2", "1", "0"):
        record[f"d{bit}"] = record.pop(f"code{bit}")
    _, _, found = adc.decided_codes(record, VDD)
    # the bits change just after each falling edge, so each edge reads the code before it
    assert found.tolist()[: len(codes) - 2] == codes[:-2]
    with pytest.raises(KeyError):
        adc.decided_codes(record, VDD, bits=("code2", "code1", "code0"))


def test_average_power_sign():
    record = {"time": np.linspace(0, 1e-6, 11), "i": np.full(11, -2e-6)}
    assert adc.average_power(record, "i", 1.8, 0, 1e-6) == pytest.approx(3.6e-6)
