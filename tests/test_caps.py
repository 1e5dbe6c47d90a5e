import os

import pytest

from meas import caps
from meas.wave import MeasurementError


def bank_netlist(xa=9.0, xb=9.0, outp=6.5, outn=6.5, skip=None, extra=""):
    lines = ["* iwf_bank", ".subckt iwf_bank vdda vssa op1 on1"]
    count = 0
    for k in caps.SLICES:
        for role, value in (("xa", xa), ("xb", xb), ("outp", outp), ("outn", outn)):
            net = caps.slice_nets(k)[role]
            if net == skip:
                continue
            lines.append(f"Cw{count} {net} vssa {value}f")
            count += 1
    lines += [extra, ".ends iwf_bank"]
    return "\n".join(lines)


def test_known_totals():
    text = "\n".join([
        ".subckt iwf_bank a b c",
        "C0 a b 1e-15",
        "C1 a c 2f",
        "Cw2 b vssa 0.5e-15",
        "X0 a b c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        ".ends",
    ])
    totals = caps.net_totals(text)
    assert totals["a"] == pytest.approx(3e-15)
    assert totals["b"] == pytest.approx(1.5e-15)
    assert totals["vssa"] == pytest.approx(0.5e-15)


def test_only_the_bank_subcircuit_counts():
    text = ".subckt other a b\nC0 a b 5f\n.ends\n" + bank_netlist()
    assert caps.net_totals(text)["vssa"] == pytest.approx(28 * 9e-15 / 2 + 28 * 6.5e-15 / 2)


def test_matched_bank():
    figures = caps.bank_matching(caps.net_totals(bank_netlist()))
    assert figures["c4_xa_ff"] == pytest.approx(9.0)
    assert figures["xab_mismatch_pct"] == pytest.approx(0.0)
    assert figures["out_mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("xa, xb", [(10.0, 9.0), (9.0, 10.0)])
def test_unequal_xa_xb_in_either_order(xa, xb):
    figures = caps.bank_matching(caps.net_totals(bank_netlist(xa=xa, xb=xb)))
    assert figures["xab_mismatch_pct"] == pytest.approx(100.0 / 9.5)
    assert figures["out_mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("outp, outn", [(7.0, 6.3), (6.3, 7.0)])
def test_unequal_outputs_in_either_order(outp, outn):
    figures = caps.bank_matching(caps.net_totals(bank_netlist(outp=outp, outn=outn)))
    assert figures["out_mismatch_pct"] == pytest.approx(100.0 * 0.7 / 6.65)


def test_missing_net_fails():
    with pytest.raises(MeasurementError, match="x5_xb"):
        caps.bank_matching(caps.net_totals(bank_netlist(skip="x5_xb")))


@pytest.mark.parametrize("line", ["Cw99 x1_xa vssa 1.2q", "Cw99 x1_xa", "C1 x1_xa vssa ?"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError):
        caps.net_totals(bank_netlist(extra=line))


def test_open_subcircuit_fails():
    with pytest.raises(MeasurementError, match="no .ends"):
        caps.net_totals(".subckt iwf_bank a b\nC0 a b 1f\n")


def tail_netlist(inp=0.5, inn=0.5, tails=("tail",), bare=None, extra=""):
    """Every slice's pins coupled onto its tail nets, shared evenly; slice bare has tails and no coupling."""
    lines = [".subckt iwf_bank vdda vssa inp inn"]
    count = 0
    for k in caps.SLICES:
        for tail in tails:
            lines.append(f"Cw{count} x{k}_{tail} vssa 2f")
            count += 1
            if k == bare:
                continue
            lines.append(f"Cw{count} inp x{k}_{tail} {inp / len(tails)}f")
            lines.append(f"Cw{count + 1} x{k}_{tail} inn {inn / len(tails)}f")
            count += 2
    lines += ["Cw900 inp x1_xa 5f", "Cw901 inn vssa 9f", extra, ".ends"]
    return "\n".join(lines)


def test_matched_tail_coupling():
    figures = caps.tail_coupling(caps.pair_totals(tail_netlist()))
    assert figures["c3_inp_tail_ff"] == pytest.approx(0.5)
    assert figures["c3_inn_tail_ff"] == pytest.approx(0.5)
    assert figures["tail_mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("inp, inn", [(0.335, 0.647), (0.647, 0.335)])
def test_unequal_tail_coupling_in_either_order(inp, inn):
    figures = caps.tail_coupling(caps.pair_totals(tail_netlist(inp, inn)))
    assert figures["c7_inp_tail_ff"] == pytest.approx(inp)
    assert figures["tail_mismatch_pct"] == pytest.approx(100 * 0.312 / 0.491)


def test_split_tail_sums_every_part():
    text = tail_netlist(0.4, 0.6, tails=("tails", "tailr"))
    figures = caps.tail_coupling(caps.pair_totals(text))
    assert figures["c1_inp_tail_ff"] == pytest.approx(0.4)
    assert figures["c1_inn_tail_ff"] == pytest.approx(0.6)
    assert figures["tail_mismatch_pct"] == pytest.approx(40.0)


def test_one_worse_slice_sets_the_worst():
    text = tail_netlist(extra="Cw950 inn x4_tail 0.1f")
    figures = caps.tail_coupling(caps.pair_totals(text))
    assert figures["c4_inn_tail_ff"] == pytest.approx(0.6)
    assert figures["tail_mismatch_pct"] == pytest.approx(100 * 0.1 / 0.55)


def test_slice_without_tail_fails():
    with pytest.raises(MeasurementError, match="comparator 1"):
        caps.tail_coupling(caps.pair_totals(tail_netlist(tails=("foot",))))


def test_slice_without_coupling_fails():
    with pytest.raises(MeasurementError, match="comparator 5"):
        caps.tail_coupling(caps.pair_totals(tail_netlist(bare=5)))


def test_split_tail_in_an_extracted_slice():
    with open(os.path.join(os.path.dirname(__file__), "cases", "steady_cells.spice")) as handle:
        figures = caps.tail_coupling(caps.pair_totals(handle.read()), slices=[1])
    assert figures["c1_inp_tail_ff"] == pytest.approx(0.3)
    assert figures["c1_inn_tail_ff"] == pytest.approx(0.3)
