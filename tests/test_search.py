import os

import numpy as np
import pytest

from meas import search
from meas.wave import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.62
STOP = 29e-9


def read(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.read()


def emulate(trip, first_step, steps, swapped=False, start=0.0):
    """Step lines of an ideal comparator with the given trip point, as the control loop prints them."""
    rows, x, step = [], start, first_step
    for _ in range(steps):
        won = x > trip
        if swapped:
            won = not won
        vop, von = (VDD, 0.0) if won else (0.0, VDD)
        rows.append([x, vop, von, STOP])
        x += -step if won else step
        step /= 2
    return rows


def test_decision_needs_opposite_rails():
    assert search.decision(1.6, 0.01, VDD) == 1
    assert search.decision(0.01, 1.6, VDD) == -1
    for vop, von in ((1.6, 1.6), (0.8, 0.0), (0.0, 0.0)):
        with pytest.raises(MeasurementError):
            search.decision(vop, von, VDD)


@pytest.mark.parametrize("trip", [3.3e-3, -11.7e-3, 0.2e-3])
def test_search_finds_the_trip_point(trip):
    rows = emulate(trip, 0.064, 8)
    assert search.trip_offset(rows, 0.064, VDD, STOP) == pytest.approx(trip, abs=0.5e-3)


def test_search_from_an_earlier_result():
    rows = emulate(5.4e-3, 0.001, 5, start=4.8e-3)
    assert search.trip_offset(rows, 0.001, VDD, STOP, start=4.8e-3) == pytest.approx(5.4e-3, abs=0.07e-3)
    with pytest.raises(MeasurementError):
        search.trip_offset(rows, 0.001, VDD, STOP)
    with pytest.raises(MeasurementError, match="outside"):
        search.trip_offset(emulate(7.5e-3, 0.001, 5, start=4.8e-3), 0.001, VDD, STOP, start=4.8e-3)


def test_search_lines_are_read_by_their_tag():
    text = "sardown 3 0 0.001 1.62 0.0 2.9e-08\nsar 3 0 0.0 0.0 1.62 2.9e-08\n"
    assert search.parse_sar(text, [3], 1, tag="sardown")[3][0][0] == pytest.approx(0.001)
    assert search.parse_sar(text, [3], 1)[3][0][0] == 0.0
    with pytest.raises(MeasurementError):
        search.parse_sar(text, [3], 1, tag="sarup")


def test_swapped_outputs_do_not_pass():
    rows = emulate(3.3e-3, 0.064, 8, swapped=True)
    with pytest.raises(MeasurementError):
        search.trip_offset(rows, 0.064, VDD, STOP)


def test_trip_outside_range_fails():
    with pytest.raises(MeasurementError, match="outside"):
        search.trip_offset(emulate(0.3, 0.064, 8), 0.064, VDD, STOP)


def test_short_run_fails():
    rows = emulate(1e-3, 0.064, 8)
    rows[4][3] = 20e-9
    with pytest.raises(MeasurementError, match="ended"):
        search.trip_offset(rows, 0.064, VDD, STOP)


def test_input_that_strays_from_the_search_fails():
    rows = emulate(1e-3, 0.064, 8)
    rows[2][0] += 1e-3
    with pytest.raises(MeasurementError, match="expected"):
        search.trip_offset(rows, 0.064, VDD, STOP)


def test_reused_decision_fails():
    rows = emulate(1e-3, 0.064, 8)
    rows[5][1], rows[5][2] = 0.9, 0.9
    with pytest.raises(MeasurementError, match="no decision"):
        search.trip_offset(rows, 0.064, VDD, STOP)


def test_parse_good_missing_and_garbled_logs():
    rows = search.parse_sar(read("sar_log_good.txt"), [3], 3)
    assert rows[3][1] == [-0.064, 0.0, 1.62, 2.9e-08]
    with pytest.raises(MeasurementError, match="missing"):
        search.parse_sar(read("sar_log_missing.txt"), [3], 3)
    with pytest.raises(MeasurementError, match="garbled"):
        search.parse_sar(read("sar_log_garbled.txt"), [3], 3)
    with pytest.raises(MeasurementError, match="missing"):
        search.parse_sar(read("sar_log_good.txt"), [3, 4], 3)


def write_tcq_case(path, latch_start, latch_end, switch_at):
    time = np.linspace(0, 80e-9, 8001)
    clkc = np.where(((time > 5e-9) & (time < 30e-9)) | ((time > 55e-9) & (time < 80e-9)), VDD, 0.0)
    latch = np.where(time < switch_at, latch_start, latch_end)
    with open(path, "w") as handle:
        handle.write(" time xdut.clkc xdut.th3\n")
        for row in zip(time, clkc, latch):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def test_tcq_rising_and_falling(tmp_path):
    rising = write_tcq_case(tmp_path / "up.txt", 0.0, VDD, 58e-9)
    falling = write_tcq_case(tmp_path / "down.txt", VDD, 0.0, 61e-9)
    assert search.clock_to_output(rising, VDD, 50e-9, +1, "xdut.th3") == pytest.approx(3e-9, abs=0.05e-9)
    assert search.clock_to_output(falling, VDD, 50e-9, -1, "xdut.th3") == pytest.approx(6e-9, abs=0.05e-9)


def test_tcq_wrong_way_or_no_move_fails(tmp_path):
    falling = write_tcq_case(tmp_path / "down.txt", VDD, 0.0, 61e-9)
    with pytest.raises(MeasurementError):
        search.clock_to_output(falling, VDD, 50e-9, +1, "xdut.th3")
    still = write_tcq_case(tmp_path / "still.txt", VDD, VDD, 61e-9)
    with pytest.raises(MeasurementError):
        search.clock_to_output(still, VDD, 50e-9, +1, "xdut.th3")
    with pytest.raises(MeasurementError):
        search.clock_to_output(str(tmp_path / "none.txt"), VDD, 50e-9, +1, "xdut.th3")


def test_bench_setting_needs_the_sign_off_variables(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt iwf_cmp a b\n.ends\n")
    for name in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.setenv(name, "1.8" if name == "SIGNOFF_VDD" else "x")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert search.bench_setting([search.BANK])[0] == 1.8
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    with pytest.raises(MeasurementError):
        search.bench_setting([search.BANK])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        search.bench_setting([search.BANK])


def test_drawn_bank_replaces_the_hand_written_one(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt iwf_cmp a b\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* extracted\n.subckt iwf_bank vdda vssa\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic))
    assert search.BANK in search.bench_setting([search.BANK, "spice/iwf_adc.spice"])[2]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(drawn))
    includes = search.bench_setting([search.BANK, "spice/iwf_adc.spice"])[2]
    assert search.BANK not in includes and "spice/iwf_adc.spice" in includes
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(MeasurementError):
        search.bench_setting([search.BANK])



def test_a_step_may_end_at_its_decision():
    rows = emulate(1e-3, 0.032, 6)
    rows[5][3] = 6e-9
    assert search.trip_offset(rows, 0.032, VDD, STOP, early=True) == pytest.approx(1e-3, abs=1e-3)
    with pytest.raises(MeasurementError, match="ended"):
        search.trip_offset(rows, 0.032, VDD, STOP)
    rows[5][3] = STOP + 1e-9
    with pytest.raises(MeasurementError, match="ended"):
        search.trip_offset(rows, 0.032, VDD, STOP, early=True)


def test_a_step_stopped_on_its_threshold_still_reads_as_a_decision():
    # ngspice stopped one offset step exactly on the stop level and printed outp as 1.458 at 1.62 V
    stop_level = float(search.stop_lines(7, "", (1.62, 0.0, []))[0].split("> ")[1])
    shown = float(f"{stop_level:.6g}")
    assert search.decision(shown, 0.002, 1.62) == 1


def test_steps_stop_at_the_decision_and_the_saves_come_back():
    lines = search.sar_loop(3, 0.0, 0.9, 0.032, 6, 20e-9, lambda _k: [], prefix="", early=(1.8, 0.0, ["op3", "on3"]))
    stops = [line for line in lines if line.startswith("stop ")]
    assert stops == ["stop when v(op3) > 1.71", "stop when v(on3) > 1.71"]
    assert lines.index(stops[-1]) < lines.index("repeat 6")
    assert lines[-2:] == ["delete all", "save op3 on3"]
    assert sum(line.strip().startswith("tran ") for line in lines) == 1
    later = search.sar_loop(3, 0.0, 0.9, 0.032, 6, 61e-9, lambda _k: [], early=(1.8, 40e-9, ["xdut.op3"]))
    assert "stop when time > 4e-08 when v(xdut.on3) > 1.71" in later
    plain = search.sar_loop(3, 0.0, 0.9, 0.032, 6, 6.3e-9, lambda _k: [])
    assert not any(line.startswith(("stop", "delete")) for line in plain)
