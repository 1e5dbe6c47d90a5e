import shutil
import subprocess

import numpy as np
import pytest

from meas import noise
from meas.wave import MeasurementError, read_wrdata

VDD = 1.8
GRID = np.logspace(3, 11, 161)


def test_white_density_through_an_integration():
    density = np.full(GRID.size, 50e-9)
    sigma = noise.window_sigma(GRID, density, 1.5e-9)
    assert sigma == pytest.approx(50e-9 / np.sqrt(2 * 1.5e-9), rel=0.01)


def test_grid_too_narrow_for_the_window_fails():
    with pytest.raises(MeasurementError, match="too narrow"):
        noise.window_sigma(np.logspace(3, 9, 121), np.full(121, 50e-9), 1.5e-9)


@pytest.mark.parametrize("bad", [np.nan, -1e-9])
def test_garbled_density_fails(bad):
    density = np.full(GRID.size, 50e-9)
    density[40] = bad
    with pytest.raises(MeasurementError, match="negative or non-finite"):
        noise.window_sigma(GRID, density, 1.5e-9)


def test_falling_frequency_fails():
    with pytest.raises(MeasurementError, match="rising"):
        noise.window_sigma(GRID[::-1], np.full(GRID.size, 50e-9), 1.5e-9)


def lowpass(frequency, resistance, capacitance, temperature=27.0):
    kelvin = temperature + noise.ZERO_CELSIUS
    power = 4 * noise.BOLTZMANN * kelvin * resistance / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)
    return np.sqrt(power)


def test_resistor_and_capacitor_integrate_to_kt_over_c():
    frequency = np.logspace(0, 12, 241)
    sigma = noise.total_sigma(frequency, lowpass(frequency, 20e3, 1e-12))
    assert sigma == pytest.approx(noise.kt_over_c(27.0, 1e-12), rel=0.005)
    assert noise.kt_over_c(27.0, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)


def test_spectrum_cut_short_fails():
    frequency = np.logspace(0, 7, 141)
    with pytest.raises(MeasurementError, match="died away"):
        noise.total_sigma(frequency, lowpass(frequency, 20e3, 1e-12))


def test_silent_spectrum_fails():
    with pytest.raises(MeasurementError, match="no noise"):
        noise.total_sigma(GRID, np.zeros(GRID.size))


def test_non_positive_capacitance_fails():
    with pytest.raises(MeasurementError):
        noise.kt_over_c(27.0, 0.0)


def stage_record(latch_at=2.3e-9):
    time = np.arange(0, 5e-9, 10e-12)
    clkc = np.clip((time - 0.6e-9) / 0.3e-9, 0, 1) * VDD
    rising = np.clip((time - latch_at) / 0.2e-9, 0, 1) * VDD
    return {"time": time, "clkc": clkc, "op4": rising, "on4": 0.5 * rising}


def test_window_from_clock_to_the_first_latch_output():
    start, end = noise.integration_window(stage_record(), VDD, ["op4", "on4"])
    assert start == pytest.approx(0.75e-9, abs=2e-12)
    assert end == pytest.approx(2.3e-9 + 0.02e-9, abs=2e-12)


def test_window_without_a_latch_output_fails():
    record = stage_record(latch_at=9e-9)
    with pytest.raises(MeasurementError, match="latch output"):
        noise.integration_window(record, VDD, ["op4", "on4"])


def test_window_without_a_clock_edge_fails():
    record = stage_record()
    record["clkc"] = np.zeros(record["time"].size)
    with pytest.raises(MeasurementError, match="never rises"):
        noise.integration_window(record, VDD, ["op4", "on4"])


def test_node_names_of_the_drawn_and_the_schematic_bank():
    assert noise.first_stage_nodes(3, True)["xa"] == "xbank.x3_xa"
    assert noise.first_stage_nodes(3, False)["tailn"] == "xbank.x3.tailn"


LOG = "Circuit: noise\noptail 1 0.0238\nNo. of Data Rows : 1\noptail 2 2.2e-02\ntapcap 13 9.8E-13\noptailn 1 0.5\n"


def test_echoed_values_are_read():
    assert noise.parse_echoes(LOG, "optail", [1, 2]) == {1: 0.0238, 2: 0.022}
    assert noise.parse_echoes(LOG, "tapcap", [13]) == {13: 9.8e-13}


@pytest.mark.parametrize("text, match", [
    (LOG, r"no optail line for \[3\]"),
    (LOG + "optail 2 0.03\n", "repeated"),
    (LOG + "optail 3 nan\n", "non-finite"),
    (LOG + "optail 3 0.02 V\n", "garbled"),
])
def test_missing_repeated_or_garbled_echo_fails(text, match):
    with pytest.raises(MeasurementError, match=match):
        noise.parse_echoes(text, "optail", [1, 2, 3])


def test_noise_file_is_read_by_its_frequency_scale(tmp_path):
    path = tmp_path / "noise_cmp_4.txt"
    rows = "\n".join(f" {f:.6e} {5e-8:.6e}" for f in GRID[:30])
    path.write_text(" frequency inoise_spectrum\n" + rows + "\n")
    record = read_wrdata(str(path), ["inoise_spectrum"], scale="frequency")
    assert record["frequency"][0] == pytest.approx(1e3)
    with pytest.raises(MeasurementError, match="starting with time"):
        read_wrdata(str(path), ["inoise_spectrum"])
    with pytest.raises(MeasurementError, match="onoise_spectrum is missing"):
        read_wrdata(str(path), ["onoise_spectrum"], scale="frequency")


@pytest.mark.parametrize("sigmas, worst", [({1: 1.2e-3, 4: 0.9e-3}, 1), ({1: 0.9e-3, 4: 1.2e-3}, 4)])
def test_noisiest_comparator_is_taken_in_either_order(sigmas, worst):
    windows = {1: 1.0e-9, 4: 2.0e-9}
    figures = noise.comparator_figures(sigmas, windows, 0.1125)
    assert figures["cmp_worst"] == worst
    assert figures["cmp_noise_mv"] == pytest.approx(1.2)
    assert figures["cmp_noise_lsb"] == pytest.approx(1.2e-3 / 0.1125)
    assert figures["cmp_tint_ns"] == pytest.approx(windows[worst] * 1e9)
    assert figures["cmp_density_nv"] == pytest.approx(1.2e-3 * np.sqrt(2 * windows[worst]) * 1e9)


@pytest.mark.parametrize("order", [(13, 16), (16, 13)])
def test_tap_furthest_from_kt_over_c_is_taken_in_either_order(order):
    measured = {13: 65e-6, 16: 60e-6}
    expected = {13: 64.9e-6, 16: 61.4e-6}
    capacitances = {13: 0.983e-12, 16: 1.10e-12}
    figures = noise.tap_figures({tap: measured[tap] for tap in order}, expected, capacitances)
    assert figures["tap_furthest"] == 16
    assert figures["tap_noise_ratio"] == pytest.approx(60 / 61.4)
    assert figures["tap_noise_uv"] == pytest.approx(65.0)
    assert figures["tap_kt_c_uv"] == pytest.approx(64.9)
    assert figures["tap_cap_pf"] == pytest.approx(0.983)


def test_a_ratio_above_one_counts_as_far_as_one_below():
    figures = noise.tap_figures({13: 1.2, 14: 0.9}, {13: 1.0, 14: 1.0}, {13: 1e-12, 14: 1e-12})
    assert figures["tap_furthest"] == 13


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_tail_injection_brings_both_tails_to_their_targets(tmp_path):
    # tailp: 30 uA into 1 kOhm, so 20 mV needs 10 uA drawn; tailn: 40 uA into 1 kOhm and
    # 0.01 A/V^2 times v^2, so 25 mV needs 40 - 25 - 6.25 = 8.75 uA drawn
    tails = {"tailp": "tp", "tailn": "tn"}
    targets = {"tailp": 0.020, "tailn": 0.025}
    deck = "\n".join([
        "two tails",
        "i1 0 tp dc 30u",
        "r1 tp 0 1k",
        "i2 0 tn dc 40u",
        "r2 tn 0 1k",
        "b2 tn 0 i = 0.01 * v(tn) * v(tn)",
        "ijp3 tp 0 dc 0",
        "ijn3 tn 0 dc 0",
        ".control",
        *noise.tail_injection_lines(3, tails, targets, 1e-6, 4),
        ".endc",
        ".end",
    ])
    (tmp_path / "tails.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "tails.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert noise.parse_echoes(log, "optailp", [3])[3] == pytest.approx(0.020, abs=1e-6)
    assert noise.parse_echoes(log, "optailn", [3])[3] == pytest.approx(0.025, abs=1e-6)
    assert noise.parse_echoes(log, "injp", [3])[3] == pytest.approx(10e-6, rel=1e-3)
    assert noise.parse_echoes(log, "injn", [3])[3] == pytest.approx(8.75e-6, rel=1e-3)


TRANSIENT = {(7, "tailp"): 0.0302, (7, "tailn"): -0.0012}


def test_held_tails_give_the_gap_and_the_largest_injection():
    found = {(7, "tailp"): 0.0303, (7, "tailn"): -0.0014}
    gap, injection = noise.held_tails(found, TRANSIENT, {(7, "tailp"): 9e-6, (7, "tailn"): 11e-6}, 0.01)
    assert gap == pytest.approx(0.0002)
    assert injection == pytest.approx(11e-6)


def test_tail_far_from_the_transient_fails():
    found = {(7, "tailp"): 0.0302, (7, "tailn"): 0.0091}
    with pytest.raises(MeasurementError, match="tailn sits at 0.0091 V"):
        noise.held_tails(found, TRANSIENT, {(7, "tailp"): 9e-6, (7, "tailn"): 0.0}, 0.01)


def test_current_pushed_into_a_tail_fails():
    with pytest.raises(MeasurementError, match="pushed into tailp"):
        noise.held_tails(dict(TRANSIENT), TRANSIENT, {(7, "tailp"): -2e-6, (7, "tailn"): 9e-6}, 0.01)


def test_missing_injection_fails():
    with pytest.raises(MeasurementError, match="no injection"):
        noise.held_tails(dict(TRANSIENT), TRANSIENT, {(7, "tailp"): 9e-6}, 0.01)
