import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

from subckt_from_xschem import convert  # noqa: E402

NETLIST = """** sch_path: /x/iwf_srl.sch
**.subckt iwf_srl vdda vssa s r q qb
*.iopin vdda
XM1 q r vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 W=1.3
**.ends
.end
"""


def test_restores_the_subcircuit_lines():
    text = convert(NETLIST, "iwf_srl")
    assert ".subckt iwf_srl vdda vssa s r q qb" in text.splitlines()
    assert text.rstrip().endswith(".ends")
    assert ".end\n" not in text


def test_wrong_cell_or_missing_ends_fails():
    with pytest.raises(ValueError):
        convert(NETLIST, "iwf_mux2")
    with pytest.raises(ValueError):
        convert(NETLIST.replace("**.ends\n", ""), "iwf_srl")
