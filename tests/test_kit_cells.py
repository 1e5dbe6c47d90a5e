import os
import subprocess
import sys

import pytest

from scripts.kit_cells import CellError, assemble, blackboxes, read_library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "kit_cells.py")
NETLIST = os.path.join(CASES, "kit_cells_tiny.cir")
CELLS = os.path.join(CASES, "kit_cells_tiny_lib.spice")
PORTS = "vccd vssd a b y z"


def text(path):
    with open(path) as handle:
        return handle.read()


def library():
    return read_library(text(CELLS))


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


# known answers
def test_tiny_netlist_gives_known_spice():
    result = run("spice", CELLS, NETLIST, "--ports", PORTS, "--extra", "sky130_fd_sc_hd__buf_1")
    assert result.returncode == 0, result.stderr
    assert result.stdout == text(os.path.join(CASES, "kit_cells_tiny_expected.spice"))


def test_blackboxes_keep_spice_pin_order():
    verilog = blackboxes(library())
    assert "module sky130_fd_sc_hd__buf_1 (A, VGND, VNB, VPB, VPWR, X);" in verilog
    assert "module sky130_fd_sc_hd__conb_1 (VGND, VNB, VPB, VPWR, HI, LO);" in verilog
    assert verilog.count("(* blackbox *)") == 4


def test_ports_follow_given_order():
    lines = assemble(text(NETLIST), library(), "z y b a vssd vccd".split()).splitlines()
    assert ".subckt tiny z y b a vssd vccd" in lines


def test_only_used_cells_are_copied():
    result = assemble(text(NETLIST), library(), PORTS.split())
    assert ".subckt sky130_fd_sc_hd__buf_1" not in result
    assert ".subckt sky130_fd_sc_hd__conb_1" not in result


# failures
BROKEN = [
    ("jumper", "X2 b", "V0 b y DC 0\nX2 b", "element V0 is no cell instance"),
    ("open pin", "X1 1 vssd", "X1 _NC0 vssd", "pin A of X1 is not connected"),
    ("unknown cell", "y sky130_fd_sc_hd__inv_1", "y sky130_fd_sc_hd__inv_8", "unknown cell sky130_fd_sc_hd__inv_8"),
    ("missing node", "X1 1 vssd vssd", "X1 1 vssd", "X1 has 5 nodes"),
    ("tie cell", "X1 1 vssd vssd vccd vccd y sky130_fd_sc_hd__inv_1",
     "X1 vssd vssd vccd vccd y 1 sky130_fd_sc_hd__conb_1", "cannot be simulated"),
    ("missing port", ".SUBCKT tiny a y b z vccd vssd", ".SUBCKT tiny a y b vccd vssd", "missing z"),
    ("second subcircuit", ".ENDS tiny", ".ENDS tiny\n.SUBCKT other a\n.ENDS other", "second subcircuit"),
    ("truncated", ".ENDS tiny", "", "has no .ends"),
    ("element outside", "************************\n* end", "X9 a y sky130_fd_sc_hd__inv_1\n* end",
     "outside the subcircuit"),
]


@pytest.mark.parametrize("case, old, new, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_netlist_fails(case, old, new, message):
    netlist = text(NETLIST)
    assert old in netlist
    with pytest.raises(CellError, match=message):
        assemble(netlist.replace(old, new, 1), library(), PORTS.split())


def test_empty_netlist_fails():
    with pytest.raises(CellError, match="no subcircuit"):
        assemble("* nothing\n", library(), PORTS.split())


def test_unknown_extra_cell_fails():
    with pytest.raises(CellError, match="unknown extra cell"):
        assemble(text(NETLIST), library(), PORTS.split(), ["sky130_fd_sc_hd__buf_16"])


def test_library_without_ends_fails():
    with pytest.raises(CellError, match="has no .ends"):
        read_library(text(CELLS).replace(".ends", "", 1))


def test_missing_netlist_fails_with_no_output(tmp_path):
    result = run("spice", CELLS, str(tmp_path / "absent.cir"), "--ports", PORTS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
