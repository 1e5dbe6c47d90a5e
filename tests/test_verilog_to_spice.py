import os
import subprocess
import sys

import pytest

from scripts.verilog_to_spice import ConversionError, convert, read_library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "verilog_to_spice.py")
TINY = os.path.join(CASES, "v2s_tiny.v")
CELLS = os.path.join(CASES, "v2s_tiny_cells.spice")


def tiny_text():
    with open(TINY) as handle:
        return handle.read()


def run(netlist, *extra):
    return subprocess.run([sys.executable, SCRIPT, netlist, CELLS, *extra],
                          capture_output=True, text=True)


def converted(text, extras=()):
    return convert(text, read_library(CELLS), extras)


# known answer
def test_tiny_netlist_gives_known_spice():
    with open(os.path.join(CASES, "v2s_tiny_expected.spice")) as handle:
        expected = handle.read()
    result = run(TINY, "--extra", "sky130_fd_sc_hd__buf_1")
    assert result.returncode == 0, result.stderr
    assert result.stdout == expected


def test_pins_follow_kit_order_and_rails():
    lines = converted(tiny_text()).splitlines()
    assert "X_2_ a vccd vssd vssd vccd vccd n_0_ sky130_fd_sc_hd__nand2_1" in lines
    assert ".subckt tiny vccd vssd a b y z" in lines


def test_assign_renames_internal_net_to_port():
    lines = converted(tiny_text()).splitlines()
    assert "X_5_ b vssd vssd vccd vccd z sky130_fd_sc_hd__inv_1" in lines


def test_tie_cell_and_constant_go_to_rails():
    text = tiny_text().replace(".B(_0_)", ".B(1'b0)")
    lines = converted(text).splitlines()
    assert "X_2_ a vssd vssd vssd vccd vccd n_0_ sky130_fd_sc_hd__nand2_1" in lines
    assert not any("conb_1" in line for line in lines)


def test_only_used_cells_are_copied():
    text = converted(tiny_text())
    assert ".subckt sky130_fd_sc_hd__buf_1" not in text
    assert ".subckt sky130_fd_sc_hd__conb_1" not in text


# failures
def test_unknown_cell_fails(tmp_path):
    path = tmp_path / "unknown.v"
    path.write_text(tiny_text().replace("sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__inv_8 _3_"))
    result = run(str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unknown cell sky130_fd_sc_hd__inv_8" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text(tiny_text().replace("    .Y(y)\n", "    .Y(y) @@ 3\n"))
    result = run(str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 22" in result.stderr


def test_truncated_netlist_fails():
    text = tiny_text()
    with pytest.raises(ConversionError, match="end of file|endmodule"):
        converted(text[:text.index("assign")])


BROKEN = [
    ("missing port", "    .B(_0_),\n", "", "pin B of '_2_'"),
    ("unknown pin", ".Y(y)", ".Z(y)", "has no pin Z"),
    ("unmappable escaped name", "\\n[0] ", "\\n/0 ", "cannot map"),
    ("colliding names", ".A(b)", ".A(n_0_)", "both map to n_0_"),
    ("assign with expression", "assign z = _1_;", "assign z = _1_ & a;", "cannot parse|expression"),
    ("assign between ports", "assign z = _1_;", "assign z = a;", "port z and port a"),
    ("port tied to rail", "assign z = _1_;", "assign z = 1'b1;", "rail vccd"),
]


@pytest.mark.parametrize("case, old, new, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_netlist_fails(case, old, new, message):
    text = tiny_text()
    assert old in text
    text = text.replace(old, new)
    if case == "colliding names":
        text = text.replace("wire _0_;", "wire _0_;\n  wire n_0_;")
    with pytest.raises(ConversionError, match=message):
        converted(text)


def test_unknown_extra_cell_fails():
    with pytest.raises(ConversionError, match="unknown extra cell"):
        converted(tiny_text(), ["sky130_fd_sc_hd__buf_16"])


def test_undefined_constant_fails():
    text = tiny_text().replace(".B(_0_)", ".B(1'bx)")
    with pytest.raises(ConversionError, match="not a one-bit 0 or 1"):
        converted(text)
