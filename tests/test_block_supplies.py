import os
import subprocess
import sys

import pytest

from scripts import block_supplies

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "block_supplies.py")


def source(name):
    with open(os.path.join(ROOT, "spice", name)) as handle:
        return handle.read()


ADC = source("iwf_adc.spice")
TOP = source("iwf_top.spice")


def lines_of(netlist, name):
    ports, body = block_supplies.subckt(netlist, name)
    return ports, {line.split()[0]: line.split() for line in body}


def test_every_block_on_its_own_supply():
    ports, body = lines_of(block_supplies.blocks_netlist(ADC, TOP), "iwf_adc_blocks")
    assert ports[:5] == ["vdda", "vdda_ladder", "vdda_bank", "vdda_latches", "vdda_clock"]
    assert body["xladder"][1] == "vdda_ladder"
    assert body["xbank"][1] == "vdda_bank"
    assert body["xclkdrv"][1] == "vdda_clock"
    assert body["xdec"][1] == "vdda_latches"
    assert all(body[f"xsrl{k}"][1] == "vdda_latches" for k in range(1, 8))
    assert not any("vdda" in words for words in body.values())


def test_nothing_but_the_supplies_changes():
    _, split = lines_of(block_supplies.blocks_netlist(ADC, TOP), "iwf_adc_blocks")
    _, plain = lines_of(ADC, "iwf_adc")
    assert split.keys() == plain.keys()
    for name, words in plain.items():
        assert [word for word in split[name] if not word.startswith("vdda_")] == \
            [word for word in words if word != "vdda"]


def test_top_passes_the_supplies_to_the_macro():
    ports, body = lines_of(block_supplies.blocks_netlist(ADC, TOP), "iwf_top_blocks")
    _, plain = lines_of(TOP, "iwf_top")
    assert ports == ["vdda", *block_supplies.SUPPLIES] + block_supplies.subckt(TOP, "iwf_top")[0][1:]
    assert body["xadc"][1:6] == ["vdda", *block_supplies.SUPPLIES]
    assert body["xadc"][-1] == "iwf_adc_blocks"
    assert body["xseq"] == plain["xseq"]


def test_a_block_of_no_group_stays_on_vdda():
    adc = ADC.replace("* input capacitors", "xextra vdda vssa en iwf_extra\n* input capacitors")
    _, body = lines_of(block_supplies.blocks_netlist(adc, TOP), "iwf_adc_blocks")
    assert body["xextra"] == ["xextra", "vdda", "vssa", "en", "iwf_extra"]


def test_continuation_lines_are_joined():
    _, body = lines_of(block_supplies.blocks_netlist(ADC, TOP), "iwf_adc_blocks")
    assert body["xbank"][-1] == "iwf_bank"
    assert body["xbank"][-2] == "on7"


@pytest.mark.parametrize("adc, top, match", [
    (ADC.replace("iwf_ladder\n", "iwf_ladder_old\n"), TOP, "no instance of \\['iwf_ladder'\\]"),
    (ADC.replace("xclkdrv vdda", "xclkdrv vccd"), TOP, "xclkdrv \\(iwf_clkdrv\\) is not on vdda"),
    (ADC.replace(".subckt iwf_adc ", ".subckt iwf_adc_old "), TOP, "no .subckt iwf_adc"),
    (ADC, TOP.replace("xadc vdda", "xadc vccd"), "takes vccd on its vdda port"),
    (ADC, TOP.replace(".ends", ""), "iwf_top: no .ends"),
    (ADC.replace("xladder vdda", "xladder m=1 vdda"), TOP, "unexpected instance line"),
])
def test_unexpected_netlists_fail(adc, top, match):
    with pytest.raises(block_supplies.NetlistError, match=match):
        block_supplies.blocks_netlist(adc, top)


def test_missing_file_fails_the_script(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), os.path.join(ROOT, "spice",
                            "iwf_top.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "block_supplies" in result.stderr
    assert result.stdout == ""
