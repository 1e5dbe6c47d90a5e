import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import adc, model
from meas.wave import MeasurementError

VDD = 1.8
LSB = VDD / 16
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ramp counts of codes 0 to 7 with a wide code 3 and a narrow code 6
COUNTS = [10, 20, 20, 30, 20, 20, 10, 10]


def ramp(counts):
    return np.repeat(np.arange(8), counts)


def test_inl_of_a_known_ramp():
    worst, inl = adc.ramp_inl(ramp(COUNTS))
    assert worst == pytest.approx(0.5)
    assert inl == pytest.approx([0, 0, 0.25, 0.5, 0.5, 0.25])


def test_inl_in_reverse_order():
    worst, inl = adc.ramp_inl(ramp(COUNTS[::-1]))
    assert worst == pytest.approx(0.5)
    assert inl == pytest.approx([-0.25, -0.5, -0.5, -0.25, 0, 0])


def test_inl_of_an_ideal_ramp_is_zero():
    assert adc.ramp_inl(ramp([5] + [40] * 6 + [5]))[0] == pytest.approx(0)


def test_inl_with_a_missing_code():
    worst, inl = adc.ramp_inl(ramp([10, 20, 0, 30, 20, 20, 10, 10]))
    assert worst == pytest.approx(0.4)
    assert inl == pytest.approx([0.1, -0.3, -0.4, 0.1, 0.3, 0.2])


@pytest.mark.parametrize("counts", [[0, 20, 20, 30, 20, 20, 10, 10], [10, 20, 20, 30, 20, 20, 10, 0],
                                    [10, 0, 0, 0, 0, 0, 0, 10]])
def test_inl_needs_both_ends_and_an_inner_code(counts):
    with pytest.raises(MeasurementError):
        adc.ramp_inl(ramp(counts))


def test_inl_rejects_a_code_out_of_range():
    with pytest.raises(MeasurementError):
        adc.ramp_inl(np.append(ramp(COUNTS), 9))


def parameters(**changes):
    params = {f"offset{k}": 0.0 for k in range(1, 8)}
    params.update({"tcq": 2.5e-9, "twake": 70e-9, "noise": 0.0, "seed": 1})
    params.update(changes)
    return params


def test_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, parameters(offset3=-3.2e-3))
    lines = path.read_text().split("\n")
    assert lines[2] == "offset3 -0.0032"
    assert lines[7:11] == ["tcq 2.5e-09", "twake 7e-08", "noise 0", "seed 1"]


@pytest.mark.parametrize("params", [
    {key: value for key, value in parameters().items() if key != "twake"},
    parameters(delay=1e-9),
    parameters(seed=1.5),
    parameters(tcq=float("nan")),
])
def test_parameter_file_rejects_bad_sets(tmp_path, params):
    with pytest.raises(MeasurementError):
        model.write_params(tmp_path / "params.txt", params)


def tap_record(excess):
    """Ideal taps at two decisions, 10 and 60 ns, with excess volts on each tap at the first."""
    time = np.array([0, 20e-9, 30e-9, 70e-9])
    record = {"time": time}
    for k in range(13, 20):
        ideal = k / 32 * VDD
        first = ideal + excess.get(k, 0.0)
        record[f"xdut.t{k}"] = np.array([first, first, ideal, ideal])
    return record


def test_tap_difference_error():
    record = tap_record({19: 2 * LSB / 16})
    errors = model.tap_errors(record, VDD, [10e-9, 60e-9])
    assert errors == pytest.approx([2.0, 0.0])


def test_tap_common_mode_error():
    record = tap_record({13: -0.015, 19: -0.015})
    assert model.tap_errors(record, VDD, [10e-9, 60e-9]) == pytest.approx([1.5, 0.0])
    record = tap_record({16: 0.025})
    assert model.tap_errors(record, VDD, [10e-9, 60e-9]) == pytest.approx([2.5, 0.0])


def test_tap_errors_need_two_decisions():
    with pytest.raises(MeasurementError):
        model.tap_errors(tap_record({}), VDD, [60e-9])


def test_wake_time_on_a_log_scale():
    decisions = np.array([26e-9, 76e-9, 126e-9]) + 100e-9
    errors = [32.0, 0.5, 0.01]
    share = math.log(32) / (math.log(32) - math.log(0.5))
    expected = 26e-9 + share * 50e-9
    assert model.wake_time(100e-9, decisions, errors) == pytest.approx(expected)
    assert model.wake_time(100e-9, decisions, [0.8, 0.5, 0.1]) == pytest.approx(26e-9)


def test_wake_time_takes_the_first_settled_decision():
    decisions = [20e-9, 70e-9, 120e-9, 170e-9]
    assert model.wake_time(0, decisions, [8.0, 4.0, 0.5, 2.0]) == pytest.approx(
        70e-9 + 50e-9 * math.log(4) / (math.log(4) - math.log(0.5)))


@pytest.mark.parametrize("release, decisions, errors", [
    (0, [20e-9, 70e-9], [5.0, 2.0]),
    (0, [20e-9, 70e-9], [5.0]),
    (30e-9, [20e-9, 70e-9], [5.0, 0.5]),
])
def test_wake_time_rejects(release, decisions, errors):
    with pytest.raises(MeasurementError):
        model.wake_time(release, decisions, errors)


def code_record(delays, toggles=(True, True, True)):
    """Bits that change at the given delays after rising edges at 10 and 60 ns."""
    time = np.arange(0, 100e-9, 0.05e-9)
    record = {"time": time}
    for bit, delay, toggle in zip(("d2", "d1", "d0"), delays, toggles):
        level = np.zeros_like(time)
        if toggle:
            level[time >= 10e-9 + delay] = VDD
            level[time >= 60e-9 + delay] = 0
        record[bit] = level
    return record


def test_clock_to_code_is_the_latest_bit():
    record = code_record((2e-9, 3e-9, 2.5e-9))
    delay = model.clock_to_code(record, VDD, [10e-9, 60e-9], [35e-9, 85e-9])
    assert delay == pytest.approx(3e-9, abs=0.06e-9)


def test_clock_to_code_needs_every_bit_to_change():
    record = code_record((2e-9, 3e-9, 2.5e-9), toggles=(True, False, True))
    with pytest.raises(MeasurementError):
        model.clock_to_code(record, VDD, [10e-9, 60e-9], [35e-9, 85e-9])


def test_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 xxx\n1 011\n2 100\n3 1x0\n")
    assert model.read_codes(path) == {0: None, 1: 3, 2: 4, 3: None}


@pytest.mark.parametrize("text", ["0 011\n1 01\n", "0 011\n0 100\n", "0 011\n2 100\n", "0 012\n"])
def test_codes_file_rejects(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_codes(path)


def test_record_after_start():
    codes = {0: None, 1: None, 2: 5, 3: 6, 4: 7, 5: 1}
    edges = [10e-9, 60e-9, 110e-9, 160e-9, 210e-9, 260e-9]
    assert model.record(codes, edges, 100e-9, 3).tolist() == [5, 6, 7]
    with pytest.raises(MeasurementError):
        model.record(codes, edges, 50e-9, 3)
    with pytest.raises(MeasurementError):
        model.record(codes, edges, 100e-9, 5)


# the model itself in Icarus, through the model bench's own testbench

def run_model(tmp_path, params, vdiff, release_ns=100.0, lines=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    params_path = tmp_path / "params.txt"
    if lines is None:
        model.write_params(params_path, params)
    else:
        params_path.write_text(lines)
    stimulus = tmp_path / "input.txt"
    stimulus.write_text("".join(f"{10.1 + 50 * index:.3f} {value!r}\n" for index, value in enumerate(vdiff)))
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "rtl/iwf_adc_model.sv"),
                    os.path.join(ROOT, "benches/model_tb.sv")], check=True)
    codes = tmp_path / "codes.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+iwf_params={params_path}", f"+stimulus={stimulus}",
                             f"+codes={codes}", f"+vdda={VDD!r}", "+period_ns=50", f"+release_ns={release_ns!r}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasurementError(result.stdout + result.stderr)
    return model.read_codes(codes)


def test_model_converts_code_centres(tmp_path):
    centres = [(code - 3.5) * LSB for code in range(8)]
    codes = run_model(tmp_path, parameters(), [0.0] * 4 + centres)
    assert [codes[index] for index in range(4, 12)] == list(range(8))


def test_model_offset_moves_one_threshold(tmp_path):
    # comparator 5 trips at 1 LSB + 30 mV, so 1 LSB + 20 mV stays in code 4
    vdiff = [0.0] * 4 + [LSB + 0.020, LSB + 0.040, -2 * LSB - 0.020]
    codes = run_model(tmp_path, parameters(offset5=0.030, offset2=-0.030), vdiff)
    assert [codes[4], codes[5], codes[6]] == [4, 5, 2]


def test_model_is_unknown_before_the_wake_up(tmp_path):
    # release at 100 ns; edges at 110.1 and 160.1 ns lie 10.1 and 60.1 ns after it
    codes = run_model(tmp_path, parameters(twake=60e-9), [0.4] * 4)
    assert [codes[index] for index in range(4)] == [None, None, None, 7]


def test_model_stops_on_a_bad_parameter_file(tmp_path):
    good = "".join(f"{name} 0\n" for name in model.PARAMETERS)
    with pytest.raises(MeasurementError, match="missing"):
        run_model(tmp_path, None, [0.0], lines=good.replace("twake 0\n", ""))
    with pytest.raises(MeasurementError, match="unknown"):
        run_model(tmp_path, None, [0.0], lines=good + "gain 1\n")
    with pytest.raises(MeasurementError, match="twice"):
        run_model(tmp_path, None, [0.0], lines=good + "tcq 1e-9\n")
