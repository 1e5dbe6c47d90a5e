import shutil

import pytest

from meas.icarus import SimulationError, count, simulate


# the count a bench prints
def test_count_reads_known_answer():
    assert count("fail at 3.000 ns: late\nfailures = 2\n", "failures") == 2


@pytest.mark.parametrize("text, message", [
    ("done\n", "0 times"),
    ("failures = 1\nfailures = 0\n", "2 times"),
    ("failures = two\n", "not a count"),
    ("failures = -1\n", "not a count"),
    ("failures = 1.5\n", "not a count"),
], ids=["missing", "repeated", "word", "negative", "fraction"])
def test_count_rejects_bad_output(text, message):
    with pytest.raises(SimulationError, match=message):
        count(text, "failures")


def test_count_ignores_other_names():
    assert count("unknown_outputs = 3\nfailures = 0\n", "unknown_outputs") == 3


# runs in Icarus
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def source(tmp_path, body):
    path = tmp_path / "top.sv"
    path.write_text(f"module top;\n    initial begin\n{body}\n    end\nendmodule\n")
    return [str(path)]


@needs_icarus
def test_simulate_returns_output(tmp_path):
    output = simulate(source(tmp_path, '        $display("failures = 0");'), "top", str(tmp_path))
    assert count(output, "failures") == 0


@needs_icarus
@pytest.mark.parametrize("body, message", [
    ('        $fatal(1, "stopped");', "run of top exited"),
    ('        $display("VVP ERROR: forged");', "reported an error"),
    ("        undeclared = 1;", "compile of top exited"),
], ids=["fatal", "vvp error", "compile error"])
def test_simulate_fails_when_the_run_fails(tmp_path, body, message):
    with pytest.raises(SimulationError, match=message):
        simulate(source(tmp_path, body), "top", str(tmp_path))


def test_simulate_fails_on_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="cannot start iverilog"):
        simulate(["top.sv"], "top", str(tmp_path))
