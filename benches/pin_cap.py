#!/usr/bin/env python3
"""Capacitance of the inp pin of iwf_adc at 1 MHz, in precharge and in evaluation.

The operating point starts the clock driver's enable latch where a release of pd leaves it, since
otherwise it can rest at its metastable point.
"""
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from meas.search import BANK, bench_setting, report, run_ngspice  # noqa: E402
from meas.wave import MeasurementError  # noqa: E402

FREQUENCY = 1e6
COPIES = {"precharge": 0, "evaluation": 1}
RESULT = re.compile(r"^pin_cap (\w+) ([-+0-9.eE]+)\s*$")


def deck(includes, vdd):
    lines = ["pin_cap: inp of iwf_adc in precharge and in evaluation, and iwf_cin alone"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        "vvdda vdda 0 {vdd}",
        "vvbuf vbuf 0 {vdd}",
        "vpd pd_src 0 0",
        "xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1",
    ]
    for copy, high in COPIES.items():
        lines += [
            f"vclk{copy} clk_src_{copy} 0 dc {vdd * high!r}",
            f"xbufclk{copy} clk_src_{copy} 0 0 vbuf vbuf clk_{copy} sky130_fd_sc_hd__buf_1",
            f"vinp{copy} inp_{copy} 0 dc {vdd / 2!r} ac 1",
            f"vinn{copy} inn_{copy} 0 dc {vdd / 2!r}",
            f"x{copy} vdda 0 inp_{copy} inn_{copy} clk_{copy} pd d2_{copy} d1_{copy} d0_{copy} iwf_adc",
            *[f"xload{bit}{copy} d{bit}_{copy} 0 0 vbuf vbuf load{bit}_{copy} sky130_fd_sc_hd__buf_1"
              for bit in (2, 1, 0)],
            f".nodeset v(x{copy}.xclkdrv.g)={vdd!r} v(x{copy}.xclkdrv.gb)=0",
        ]
    lines += [
        f"vinpcin inp_cin 0 dc {vdd / 2!r} ac 1",
        f"vinncin inn_cin 0 dc {vdd / 2!r}",
        "xcinalone 0 inp_cin inn_cin iwf_cin",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for copy in COPIES:
        lines += [f"echo \"pin_cap clkc_{copy} $&v(x{copy}.clkc)\"", f"echo \"pin_cap en_{copy} $&v(x{copy}.en)\""]
    lines.append(f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}")
    for copy in list(COPIES) + ["cin"]:
        lines += [f"let c{copy} = -imag(i(vinp{copy})) / (2 * pi * {FREQUENCY!r})",
                  f"echo \"pin_cap c_{copy} $&c{copy}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def results(text):
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            if match.group(1) in found:
                raise MeasurementError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    return found


def figures_of(found, vdd):
    names = [f"{kind}_{copy}" for copy in COPIES for kind in ("clkc", "en")] + [f"c_{copy}" for copy in COPIES]
    missing = [name for name in names + ["c_cin"] if name not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    for copy, high in COPIES.items():
        clkc = found[f"clkc_{copy}"]
        if (clkc > 0.9 * vdd) != bool(high) or 0.1 * vdd < clkc < 0.9 * vdd:
            raise MeasurementError(f"clkc of the {copy} copy sits at {clkc:.3f} V")
        if found[f"en_{copy}"] < 0.9 * vdd:
            raise MeasurementError(f"en of the {copy} copy sits at {found[f'en_{copy}']:.3f} V")
    capacitances = {name: found[f"c_{name}"] for name in list(COPIES) + ["cin"]}
    if min(capacitances.values()) <= 0:
        raise MeasurementError(f"a pin reads no positive capacitance: {capacitances}")
    figures = {"cin_mim_pf": capacitances["cin"] * 1e12}
    for copy in COPIES:
        figures[f"cin_{copy}_pf"] = capacitances[copy] * 1e12
        figures[f"gates_{copy}_ff"] = (capacitances[copy] - capacitances["cin"]) * 1e15
    return figures


def main():
    try:
        vdd, run_dir, includes = bench_setting([BANK, "spice/iwf_dec.spice", "spice/iwf_adc.spice"])
        figures = figures_of(results(run_ngspice(deck(includes, vdd), run_dir, "pin_cap")), vdd)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"pin_cap: {error}", file=sys.stderr)
        return 1

    report("pin_cap", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
