import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import steady
from meas.wave import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 50e-9


def cells_text():
    with open(os.path.join(CASES, "steady_cells.spice")) as handle:
        return handle.read()


def instances():
    return {
        "xbank": ("iwf_bank", ["vddb", "0", "clkc", "inp", "inn", "op1", "on1"]),
        "xsrl1": ("iwf_srl", ["vdda", "0", "op1", "on1", "th1", "thb1"]),
        "xclkdrv": ("iwf_clkdrv", ["vdda", "0", "clk", "pd", "clkc", "clkcb", "en"]),
    }


# netlists

def test_every_net_of_the_blocks():
    nodes = steady.probe_nodes(cells_text(), instances(), {"vdda", "vddb", "0"})
    expected = {"clkc", "inp", "inn", "op1", "on1", "th1", "thb1", "clk", "pd", "clkcb", "en",
                "xbank.x1_xa", "xbank.x1_xb", "xbank.x1_tails", "xbank.x1_tailr", "xbank.x1_lt",
                "xsrl1.net1", "xclkdrv.g"}
    expected |= {f"xclkdrv.xinv{k}.mid" for k in range(1, 5)}
    assert set(nodes) == expected
    assert nodes["op1"] == "xbank.op1"
    assert nodes["thb1"] == "xsrl1.qb"


def test_quoted_parameters_with_spaces():
    line = "XM1 net1 r vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 ad='int((nf+1)/2) * W/nf * 0.29' m=1"
    assert steady.element_nodes(line) == (["net1", "r", "vdda", "vdda"], "sky130_fd_pr__pfet_01v8")
    assert steady.element_nodes("Cw0 inp x1_tails 0.3f") == (["inp", "x1_tails"], None)


def test_port_count_mismatch_fails():
    wrong = dict(instances())
    wrong["xsrl1"] = ("iwf_srl", ["vdda", "0", "op1", "on1", "th1"])
    with pytest.raises(MeasurementError, match="xsrl1"):
        steady.probe_nodes(cells_text(), wrong, {"vdda", "0"})


@pytest.mark.parametrize("text", ["", ".subckt iwf_bank a b\n.ends\n.subckt iwf_bank a b\n.ends\n"])
def test_missing_or_repeated_cell_fails(text):
    with pytest.raises(MeasurementError, match="iwf_bank"):
        steady.subckt_header(text, "iwf_bank")


def test_unknown_element_fails():
    text = ".subckt iwf_srl vdda vssa s r q qb\nQ1 q s vssa npn\n.ends\n"
    with pytest.raises(MeasurementError, match="unexpected element"):
        steady.subckt_nets(text, "iwf_srl")


# rawfiles

def write_raw(path, names, rows, flags="real", points=None, cut=0):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = rows.tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii") + body[:len(body) - cut])


def test_raw_names_and_values(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(xbank.x1_xa)", "i(vvddb)"], [[0, 1.8, -1e-6], [1e-9, 2.0, -2e-6]])
    record = steady.read_raw(str(path))
    assert record["xbank.x1_xa"].tolist() == [1.8, 2.0]
    assert steady.vector(record, "i(vvddb)").tolist() == [-1e-6, -2e-6]


@pytest.mark.parametrize("change", [{"cut": 8}, {"points": 3}, {"flags": "complex"}])
def test_garbled_raw_fails(tmp_path, change):
    path = tmp_path / "bad.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], **change)
    with pytest.raises(MeasurementError):
        steady.read_raw(str(path))


def test_raw_without_binary_section_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nValues:\n")
    with pytest.raises(MeasurementError, match="binary"):
        steady.read_raw(str(path))
    with pytest.raises(MeasurementError):
        steady.read_raw(str(tmp_path / "none.raw"))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_ngspice_rawfile_and_supply_charge(tmp_path):
    # a 1 nF capacitor on a source ramping by 1 V over 1 us draws 1 nC, delivered by the source
    deck = "\n".join([
        "ramp into a capacitor",
        "v1 a 0 pwl(0 0 1u 1)",
        "c1 a 0 1n",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save a i(v1)",
        "tran 10n 1u",
        "write ramp.raw",
        ".endc",
        ".end",
    ])
    (tmp_path / "ramp.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    record = steady.read_raw(str(tmp_path / "ramp.raw"))
    assert np.interp(0.5e-6, record["time"], record["a"]) == pytest.approx(0.5, abs=1e-6)
    energy = steady.energy_per_comparison(record, "i(v1)", 2.0, [0.0, 0.5e-6, 1e-6], comparators=1)
    assert energy == pytest.approx(1e-9 * 2.0 / 2, rel=1e-3)


# figures

def square_clock(stop, rise_at=10e-9):
    """A 0-to-VDD clock with 200 ps edges, rising at rise_at + n PERIOD."""
    points = [(0.0, 0.0)]
    edge = rise_at
    while edge + PERIOD <= stop:
        points += [(edge, 0.0), (edge + 0.2e-9, VDD), (edge + PERIOD / 2, VDD), (edge + PERIOD / 2 + 0.2e-9, 0.0)]
        edge += PERIOD
    points.append((stop, 0.0))
    time, value = zip(*points)
    grid = np.union1d(np.linspace(0, stop, 20001), time)
    return grid, np.interp(grid, time, value)


def test_decision_reads_before_each_rise():
    time, clock = square_clock(500e-9)
    record = {"time": time, "clkc": clock}
    reads = steady.decision_reads(record, "clkc", VDD, 100e-9)
    assert reads[0] == pytest.approx(110.1e-9 - 0.1e-9, abs=1e-12)
    assert len(reads) == 7
    steady.check_period(reads, PERIOD)
    ends = steady.evaluation_ends(record, "clkc", VDD, reads)
    assert ends[0] == pytest.approx(110e-9 + PERIOD / 2 + 0.1e-9, abs=1e-12)


def test_lost_clock_pulse_fails():
    reads = np.array([0, 50, 150, 200]) * 1e-9
    with pytest.raises(MeasurementError, match="100.000 ns"):
        steady.check_period(reads, PERIOD)


@pytest.mark.parametrize("first, second", [(0.15, 0.10), (0.10, 0.15)])
def test_extremes_pick_the_worst_node(first, second):
    time = np.linspace(0, 10e-9, 11)
    record = {"time": time}
    for node, index, high, low in (("a", 4, first, second), ("b", 6, second, first)):
        record[node] = np.full(11, 1.0)
        record[node][index] = VDD + high
        record[node][index + 1] = -low
        record[node][1] = -0.5
    over, under = steady.extremes(record, ["a", "b"], 2e-9, VDD)
    assert over[0] == pytest.approx(0.15)
    assert over[1:] == (("a", pytest.approx(4e-9)) if first > second else ("b", pytest.approx(6e-9)))
    assert under[0] == pytest.approx(0.15)
    assert under[1:] == (("b", pytest.approx(7e-9)) if first > second else ("a", pytest.approx(5e-9)))


def test_extremes_inside_the_rails_are_negative():
    time = np.linspace(0, 1e-9, 5)
    record = {"time": time, "a": np.full(5, 1.7), "b": np.full(5, 0.2)}
    over, under = steady.extremes(record, ["a", "b"], 0, VDD)
    assert over[0] == pytest.approx(-0.1)
    assert under[0] == pytest.approx(-0.2)


def test_extremes_of_a_missing_node_fail():
    record = {"time": np.linspace(0, 1e-9, 5), "a": np.zeros(5)}
    with pytest.raises(MeasurementError, match="xbank.x1_xa"):
        steady.extremes(record, ["a", "xbank.x1_xa"], 0, VDD)


def tap_record(reads, common=None, difference=None):
    """Ideal taps, with an error added to one pair at one read."""
    time = np.linspace(0, reads[-1] + 1e-9, 4001)
    record = {"time": time}
    for k in range(13, 20):
        record[f"t{k}"] = np.full(len(time), VDD * k / 32)
    for errors, split in ((common, False), (difference, True)):
        for (high, low), at, size in errors or []:
            bump = size * (np.abs(time - at) < 0.5e-9)
            record[f"t{high}"] = record[f"t{high}"] + bump
            if high != low:
                record[f"t{low}"] = record[f"t{low}"] + (-bump if split else bump)
    return record


def test_taps_known_errors():
    reads = np.arange(12) * PERIOD + 100e-9
    record = tap_record(reads, common=[((14, 18), reads[2], 0.012)], difference=[((15, 17), reads[1], 0.0035)])
    common, difference = steady.tap_errors(record, reads, VDD)
    assert common[0] == pytest.approx(0.012)
    assert common[1] == (14, 18) and common[2] == pytest.approx(reads[2])
    assert difference[0] == pytest.approx(0.007 / (VDD / 16))
    assert difference[1] == (15, 17) and difference[2] == pytest.approx(reads[1])


@pytest.mark.parametrize("first, second", [(0.008, 0.006), (0.006, 0.008)])
def test_taps_worst_pair_in_either_order(first, second):
    reads = np.arange(12) * PERIOD + 100e-9
    record = tap_record(reads, common=[((16, 16), reads[1], first), ((13, 19), reads[3], second)])
    common, _ = steady.tap_errors(record, reads, VDD)
    assert common[0] == pytest.approx(max(first, second))
    assert common[1] == ((16, 16) if first > second else (13, 19))


def test_taps_difference_held_to_the_last_reads():
    reads = np.arange(12) * PERIOD + 100e-9
    record = tap_record(reads)
    record["t13"] = record["t13"] + 0.002 * (record["time"] > reads[1] + 1e-9)
    _, difference = steady.tap_errors(record, reads, VDD)
    assert difference[0] == pytest.approx(0.002 / (VDD / 16))
    assert difference[2] == pytest.approx(reads[0])


def test_taps_need_ten_reads():
    reads = np.arange(9) * PERIOD + 100e-9
    with pytest.raises(MeasurementError):
        steady.tap_errors(tap_record(reads), reads, VDD)


def pin_record(kicks):
    time = np.linspace(0, 200e-9, 20001)
    record = {"time": time, "srcp": np.full(len(time), 1.0), "srcn": np.full(len(time), 0.8)}
    record["inp"] = record["srcp"].copy()
    record["inn"] = record["srcn"].copy()
    for at, size in kicks:
        record["inn"] = record["inn"] + size * np.exp(-np.clip(time - at, 0, None) / 2e-9) * (time >= at)
    return record


@pytest.mark.parametrize("first, second", [(0.016, -0.010), (0.010, -0.016)])
def test_kickback_worst_in_either_order_and_sign(first, second):
    record = pin_record([(51e-9, first), (101e-9, second)])
    reads = np.array([49.9e-9, 99.9e-9])
    kick, at = steady.kickback(record, reads, reads + 25e-9)
    assert kick == pytest.approx(0.016, rel=1e-2)
    assert at == pytest.approx(51e-9 if abs(first) > abs(second) else 101e-9, abs=2e-11)


def test_kickback_outside_the_evaluation_is_not_read():
    record = pin_record([(80e-9, 0.05), (51e-9, 0.004)])
    reads = np.array([49.9e-9])
    kick, _ = steady.kickback(record, reads, np.array([75e-9]))
    assert kick == pytest.approx(0.004, rel=1e-2)


def test_kickback_needs_paired_windows():
    record = pin_record([])
    with pytest.raises(MeasurementError):
        steady.kickback(record, np.array([]), np.array([]))
    with pytest.raises(MeasurementError):
        steady.kickback(record, np.array([50e-9]), np.array([40e-9]))


def latch_record(decisions, comparators=7):
    """Every comparator parts its outputs at 1 ns, except the ones given as (comparator, time)."""
    time = np.linspace(0, 100e-9, 10001)
    record = {"time": time}
    late = dict(decisions)
    for k in range(1, comparators + 1):
        at = late.get(k, 51e-9)
        record[f"op{k}"] = VDD * np.clip((time - at) / 0.2e-9 + 0.5, 0, 1) * (time > 50e-9)
        record[f"on{k}"] = np.zeros(len(time))
    return record


@pytest.mark.parametrize("slow", [1, 7])
def test_decision_instant_is_the_slowest_comparator(slow):
    record = latch_record([(slow, 53e-9)])
    instants = steady.decision_instants(record, np.array([49.9e-9]), np.array([75e-9]), VDD)
    assert instants[0] == pytest.approx(53e-9, abs=2e-11)


def test_undecided_comparator_fails():
    record = latch_record([(4, 90e-9)])
    with pytest.raises(MeasurementError):
        steady.decision_instants(record, np.array([49.9e-9]), np.array([75e-9]), VDD)


def test_kick_read_at_the_instants_only():
    record = pin_record([(51e-9, 0.05)])
    kick, at = steady.kick_at(record, np.array([51e-9 + 4e-9]))
    assert kick == pytest.approx(0.05 * np.exp(-2), rel=1e-2)
    assert at == pytest.approx(55e-9)


def test_energy_known_answer_and_sign():
    # 1 mA drawn for 1 ns of every 50 ns period from 1.8 V is 1.8 pJ a period
    time = np.linspace(0, 200e-9, 200001)
    current = -1e-3 * ((time % PERIOD) < 1e-9)
    record = {"time": time, "vvddb#branch": current}
    bounds = np.array([40e-9, 90e-9, 140e-9, 190e-9])
    assert steady.energy_per_comparison(record, "i(vvddb)", VDD, bounds, 7) == pytest.approx(1.8e-12 / 7, rel=1e-3)
    record["vvddb#branch"] = -current
    with pytest.raises(MeasurementError, match="positive"):
        steady.energy_per_comparison(record, "i(vvddb)", VDD, bounds, 7)
    with pytest.raises(MeasurementError):
        steady.energy_per_comparison(record, "i(vvddb)", VDD, bounds[:1], 7)


def held_record(kick=0.007, residue=0.002, wrong=0, periods=16):
    """Clock from 10 ns, en at 5 ns; residue on the pins, and kick besides from 0.5 ns before clkc rises to 3 ns after.

    Comparators decide 2 ns after clkc rises, and the decisions of periods 14 - wrong on read code 7.
    """
    time = np.arange(0, periods * PERIOD, 0.05e-9)
    phase = (time - 10e-9) % PERIOD
    clkc = np.where((time >= 10e-9) & (phase < PERIOD / 2), VDD, 0.0)
    record = {"time": time, "clkc": clkc, "en": np.where(time > 5e-9, VDD, 0.0),
              "srcp": np.full(time.size, 1.0), "srcn": np.full(time.size, 0.8)}
    error = residue + kick * ((time >= 10e-9) & ((phase > PERIOD - 0.5e-9) | ((phase > 1e-9) & (phase < 3e-9))))
    record["inp"], record["inn"] = record["srcp"] - error, record["srcn"].copy()
    for k in range(1, 8):
        record[f"op{k}"] = VDD * ((time >= 10e-9) & (phase > 2e-9) & (phase < PERIOD / 2))
        record[f"on{k}"] = np.zeros(time.size)
    index = np.floor((time - 10e-9) / PERIOD)
    code = np.where(index >= 14 - wrong, 7, 6)
    for bit, weight in (("d2", 4), ("d1", 2), ("d0", 1)):
        record[bit] = np.where(code & weight, VDD, 0.0)
    return record


def test_held_input_kick_known_answer():
    figures = steady.held_input_kick(held_record(wrong=3), VDD, PERIOD, 10, 0.2e-6, 6)
    lsb = VDD / 16
    assert figures["kick_mv"] == pytest.approx(9.0, rel=1e-3)
    assert figures["kick_lsb"] == pytest.approx(0.009 / lsb, rel=1e-3)
    assert figures["kick_before_lsb"] == pytest.approx(0.002 / lsb, rel=1e-3)
    assert figures["wrong_codes"] == 3


def test_held_input_kick_needs_its_decisions():
    with pytest.raises(MeasurementError, match="decisions"):
        steady.held_input_kick(held_record(periods=12), VDD, PERIOD, 10, 0.2e-6, 6)
