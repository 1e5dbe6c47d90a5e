#!/usr/bin/env python3
"""iwf_adc in steady conversion: node extremes, taps, pin kickback and the bank's energy.

The nodes of the bank, the latches and the clock driver are read from the netlists rather than
listed, because the extracted comparator's inner nets change names.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from meas import steady  # noqa: E402
from meas.search import BANK, bench_setting, report, run_ngspice  # noqa: E402
from meas.wave import MeasurementError, crossings, sample  # noqa: E402
from scripts import gen_stimuli as stimuli  # noqa: E402

PERIOD = 50e-9
TAPS_AFTER_EN = 200e-9
STEADY_AFTER_EN = 1.5e-6
# the kick and the energy depend on the input level, so the steady window holds a decision at
# each of the eight levels and eight whole periods
STEADY_DECISIONS = 9
STOP_MARGIN = 5e-9
COMPARATORS = 7
TAPS = [f"t{k}" for k in range(13, 20)]
RAW = "steady.raw"


def blocks(netlist_text):
    """Each probed block as its cell and the deck's nets in the port order of its definition."""
    bank = {"vdda": "vddb", "vssa": "0", "clkc": "clkc", "clkcb": "clkcb", "inp": "inp", "inn": "inn"}
    bank.update({tap: tap for tap in TAPS})
    bank.update({f"op{k}": f"op{k}" for k in range(1, 8)})
    bank.update({f"on{k}": f"on{k}" for k in range(1, 8)})
    named = {
        "xclkdrv": ("iwf_clkdrv", {"vdda": "vdda", "vssa": "0", "clk": "clk", "pd": "pd", "clkc": "clkc",
                                   "clkcb": "clkcb", "en": "en"}),
        "xbank": ("iwf_bank", bank),
    }
    for k in range(1, 8):
        named[f"xsrl{k}"] = ("iwf_srl", {"vdda": "vdda", "vssa": "0", "s": f"op{k}", "r": f"on{k}",
                                         "q": f"th{k}", "qb": f"thb{k}"})

    ordered = {}
    for instance, (cell, connections) in named.items():
        ports = steady.subckt_header(netlist_text, cell)
        missing = [port for port in ports if port not in connections]
        extra = [port for port in connections if port not in ports]
        if missing or extra:
            raise MeasurementError(f"{cell}: ports {missing} are not connected, {extra} do not exist")
        ordered[instance] = (cell, [connections[port] for port in ports])
    return ordered


def timing():
    release, _ = stimuli.converting(PERIOD)
    first = stimuli.first_after(PERIOD, release)
    start = stimuli.falling_edge(PERIOD, first) + 1e-9
    steady_edge, _ = stimuli.steady_start(PERIOD, release)
    stop = steady_edge + STEADY_DECISIONS * PERIOD + STOP_MARGIN
    count = int((stop - start) / PERIOD) + 1
    return release, start, count, stop


def deck(includes, probed, saved):
    release, start, count, stop = timing()
    lines = ["steady: iwf_adc's blocks in steady conversion, the bank on its own supply"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        "vvdda vdda 0 {vdd}",
        "vvddb vddb 0 {vdd}",
        "vvbuf vbuf 0 {vdd}",
        stimuli.clock(PERIOD),
        stimuli.power_down(release),
        "xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1",
        "xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1",
        *stimuli.staircase("steady", PERIOD, start, stimuli.full_scale_levels(count), 1),
        "rsrcp srcp inp 1k",
        "rsrcn srcn inn 1k",
        *[f"{instance} {' '.join(nets)} {cell}" for instance, (cell, nets) in probed.items()],
        "xladder vdda 0 en t13 t14 t15 t16 t17 t18 t19 iwf_ladder",
        "xdec vdda 0 th1 th2 th3 th4 th5 th6 th7 d2 d1 d0 iwf_dec",
        "xcin 0 inp inn iwf_cin",
        "xwires 0 inp inn clkc clkcb en t13 t14 t15 t16 t17 t18 t19",
        "+ op1 op2 op3 op4 op5 op6 op7 on1 on2 on3 on4 on5 on6 on7",
        "+ th1 th2 th3 th4 th5 th6 th7 d2 d1 d0 iwf_wires",
        "xload2 d2 0 0 vbuf vbuf load2 sky130_fd_sc_hd__buf_1",
        "xload1 d1 0 0 vbuf vbuf load1 sky130_fd_sc_hd__buf_1",
        "xload0 d0 0 0 vbuf vbuf load0 sky130_fd_sc_hd__buf_1",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
    ]
    lines += wrapped("save", saved)
    # the largest step of 0.5 ns is enough: at ff, 0.05 ns moved no figure by more than 2 mV or 0.3%,
    # at four times the CPU time
    lines += [
        f"tran 0.5n {stop!r}",
        f"write {RAW}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wrapped(command, words, width=100):
    lines, line = [], command
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = command
        line += " " + word
    lines.append(line)
    return lines


def node_name(nodes, node):
    return node if nodes[node] == node else f"{node} ({nodes[node]})"


def log(message):
    print(f"steady: {message}", file=sys.stderr)


def measure(record, nodes, vdd):
    time = record["time"]
    rises = crossings(time, steady.vector(record, "en"), vdd / 2, +1)
    if len(rises) != 1:
        raise MeasurementError(f"en rises {len(rises)} times, once expected")
    en = float(rises[0])
    figures = {}

    over, under = steady.extremes(record, nodes, en, vdd)
    figures["over_mv"] = over[0] * 1e3
    figures["under_mv"] = under[0] * 1e3
    log(f"highest: {node_name(nodes, over[1])} {over[0] * 1e3:.1f} mV over vdda at {over[2] * 1e6:.4f} us")
    log(f"lowest: {node_name(nodes, under[1])} {under[0] * 1e3:.1f} mV under vssa at {under[2] * 1e6:.4f} us")
    over, under = steady.extremes(record, nodes, en + STEADY_AFTER_EN, vdd)
    log(f"from {STEADY_AFTER_EN * 1e6:.1f} us after en, highest: {node_name(nodes, over[1])} {over[0] * 1e3:.1f} mV, "
        f"lowest: {node_name(nodes, under[1])} {under[0] * 1e3:.1f} mV")

    reads = steady.decision_reads(record, "clkc", vdd, en + TAPS_AFTER_EN)
    steady.check_period(reads, PERIOD)
    common, difference = steady.tap_errors(record, reads, vdd)
    figures["cm_error_mv"] = common[0] * 1e3
    figures["diff_error_lsb"] = difference[0]
    figures["cm_worst_tap"] = common[1][0]
    figures["cm_worst_us"] = (common[2] - en) * 1e6
    figures["diff_worst_tap"] = difference[1][0]
    figures["diff_worst_us"] = (difference[2] - en) * 1e6
    log(f"taps read at {len(reads)} decisions from {(reads[0] - en) * 1e9:.1f} to {(reads[-1] - en) * 1e9:.1f} ns "
        f"after en, which rose at {en * 1e9:.3f} ns")
    log(f"common mode: t{common[1][0]}/t{common[1][1]} {common[0] * 1e3:.2f} mV at {common[2] * 1e6:.4f} us, "
        f"{(common[2] - en) * 1e6:.4f} us after en")
    log(f"difference: t{difference[1][0]}/t{difference[1][1]} {difference[0]:.5f} LSB at {difference[2] * 1e6:.4f} us, "
        f"{(difference[2] - en) * 1e6:.4f} us after en")

    late = reads[reads > en + STEADY_AFTER_EN]
    if len(late) < STEADY_DECISIONS:
        raise MeasurementError(f"{len(late)} decisions from {STEADY_AFTER_EN * 1e6:.1f} us after en, "
                               f"{STEADY_DECISIONS} needed")
    ends = steady.evaluation_ends(record, "clkc", vdd, late)
    instants = steady.decision_instants(record, late, ends, vdd, COMPARATORS)
    kick, kick_time = steady.kick_at(record, instants)
    figures["kick_mv"] = kick * 1e3
    figures["kick_lsb"] = kick / (vdd / 16)
    log(f"kickback at the decision instants: {kick * 1e3:.3f} mV at {kick_time * 1e6:.4f} us, "
        f"{(kick_time - late[np.argmax(instants == kick_time)]) * 1e9:.2f} ns after the read, over {len(late)} decisions")
    peak, peak_time = steady.kickback(record, late, ends)
    figures["kick_peak_mv"] = peak * 1e3
    log(f"kickback over the whole evaluations: {peak * 1e3:.3f} mV at {peak_time * 1e6:.4f} us")
    before = np.max(np.abs(sample(time, steady.pin_error(record), late)))
    log(f"kickback just before the decisions: {before * 1e3:.3f} mV at most")

    energy = steady.energy_per_comparison(record, "i(vvddb)", vdd, late, COMPARATORS)
    figures["energy_fj"] = energy * 1e15
    log(f"energy: {energy * 1e15:.1f} fJ a comparison over {len(late) - 1} periods")
    return figures


def main():
    try:
        vdd, run_dir, includes = bench_setting([BANK, "spice/iwf_dec.spice", "spice/iwf_adc.spice"])
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist_text = handle.read()
        probed = blocks(netlist_text)
        nodes = steady.probe_nodes(netlist_text, probed, {"vdda", "vddb", "0"})
        saved = sorted(set(nodes) | set(TAPS) | {"en", "clkc", "inp", "inn", "srcp", "srcn", "i(vvddb)"})
        log(f"{len(nodes)} nodes of the bank, the latches and the clock driver")

        run_ngspice(deck(includes, probed, saved), run_dir, "steady")
        record = steady.read_raw(os.path.join(run_dir, RAW))
        figures = measure(record, nodes, vdd)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1

    report("steady", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
