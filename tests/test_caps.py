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
