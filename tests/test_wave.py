import os

import numpy as np
import pytest

from meas.wave import MeasurementError, crossings, logic_level, read_wrdata, sample, spice_value, window_average

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_read_names_and_values():
    record = read_wrdata(os.path.join(CASES, "wave_good.txt"), ["clk", "vvdda#branch"])
    assert record["clk"].tolist() == [0.0, 1.8, 0.0]
    assert record["vvdda#branch"][0] == pytest.approx(-1e-6)


@pytest.mark.parametrize("case", ["wave_garbled.txt", "wave_short_row.txt", "no_such_file.txt"])
def test_bad_files_fail(case):
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, case), ["clk"])


def test_missing_vector_fails():
    with pytest.raises(MeasurementError, match="ready"):
        read_wrdata(os.path.join(CASES, "wave_good.txt"), ["ready"])


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-6, 10001)
    wave = np.sin(2 * np.pi * 2e6 * time)
    rising = crossings(time, wave, 0.5, +1)
    falling = crossings(time, wave, 0.5, -1)
    first_rise = np.arcsin(0.5) / (2 * np.pi * 2e6)
    assert rising[0] == pytest.approx(first_rise, abs=1e-11)
    assert falling[0] == pytest.approx(0.25e-6 - first_rise, abs=1e-11)
    assert len(rising) == 2 and len(falling) == 2


def test_logic_level_rejects_middle():
    assert logic_level(np.array([0.05, 1.75]), 1.8).tolist() == [0, 1]
    with pytest.raises(MeasurementError):
        logic_level(np.array([0.9]), 1.8)


def test_window_average_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert window_average(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        window_average(time, time, -1, 5)


def test_sample_outside_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasurementError):
        sample(time, time, 2.0)


@pytest.mark.parametrize("text, value", [("10k", 1e4), ("100p", 1e-10), ("0.0", 0.0), ("2.2Meg", 2.2e6), ("1e3", 1e3)])
def test_spice_values(text, value):
    assert spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "10 k", "k10", "10x", "-1k"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(MeasurementError):
        spice_value(text, "rsrc")
