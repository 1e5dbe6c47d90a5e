#!/usr/bin/env python3
"""Real-number model of iwf_adc, with its parameters from nominal block simulations at the corner.

The taps' common mode keeps drifting for some hundred nanoseconds after their difference has
settled, to over 10 mV at ff, so the wake-up ends at the first decision within tolerance rather
than at the last one outside it.

For code_differences the transistors convert the sndr record in iwf_adc alone, with kit buffers
in place of the sequencer's flops, and the codes are read just before each falling clk edge. At tt
this gave the same 128 codes as the sndr bench on the whole IP.
"""
import json
import math
import os
import resource
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from meas import adc  # noqa: E402
from meas import model  # noqa: E402
from meas import post  # noqa: E402
from meas import trip  # noqa: E402
from meas.search import BANK, bench_setting, run_ngspice  # noqa: E402
from meas.wave import MeasurementError, crossings, read_wrdata  # noqa: E402
from scripts import gen_stimuli as stimuli  # noqa: E402

RAMP_ORDER = [1, 5, 3, 7, 2, 4, 6]
RAMP_SPAN = 0.125
EXTENSIONS = 3
COMPARED_CORNER = "tt_1v80_27C"
SNDR_VECTORS = ["clk", "d2", "d1", "d0"]
PERIOD = 50e-9
WAKE_SPAN = 400e-9
SINE_BIN = 51
SINE_POINTS = 2048
RAMP_STEPS = 4096
NOISE = 0.0
SOURCES = ["rtl/iwf_adc_model.sv", "benches/model_tb.sv"]
TAPS = [f"xdut.t{k}" for k in range(13, 20)]
WAKE_VECTORS = ["clk", "pd", "xdut.clkc"] + TAPS + ["d2", "d1", "d0"]


def wake_deck(includes, release, stop):
    start = stimuli.falling_edge(PERIOD, 0) + 1e-9
    levels = [0.5 if index % 2 else -0.5 for index in range(int(stop / PERIOD) + 2)]
    lines = ["model: ladder wake-up and clock to code of iwf_adc"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        "vvdda vdda 0 {vdd}",
        "vvbuf vbuf 0 {vdd}",
        stimuli.clock(PERIOD),
        stimuli.power_down(release),
        "xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1",
        "xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1",
        *stimuli.staircase("wake", PERIOD, start, levels, 1),
        "rsrcp srcp inp 1k",
        "rsrcn srcn inn 1k",
        "xdut vdda 0 inp inn clk pd d2 d1 d0 iwf_adc",
        "xload2 d2 0 0 vbuf vbuf load2 sky130_fd_sc_hd__buf_1",
        "xload1 d1 0 0 vbuf vbuf load1 sky130_fd_sc_hd__buf_1",
        "xload0 d0 0 0 vbuf vbuf load0 sky130_fd_sc_hd__buf_1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(WAKE_VECTORS),
        f"tran 0.5n {stop!r}",
        "wrdata wake.txt " + " ".join(WAKE_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wake_and_delay(vdd, run_dir, includes):
    """twake from pd falling to settled taps, and tcq from clk to the last code bit, in s."""
    release, _ = stimuli.converting(PERIOD)
    run_ngspice(wake_deck(includes, release, release + WAKE_SPAN), run_dir, "wake")
    record = read_wrdata(os.path.join(run_dir, "wake.txt"), WAKE_VECTORS)
    time = record["time"]

    released = crossings(time, record["pd"], vdd / 2, -1)
    if len(released) != 1:
        raise MeasurementError(f"pd falls {len(released)} times in the wake-up run, once expected")
    decisions = crossings(time, record["xdut.clkc"], vdd / 2, +1)
    decisions = decisions[decisions > released[0]]
    errors = model.tap_errors(record, vdd, decisions)
    twake = model.wake_time(released[0], decisions, errors)

    rising, falling = adc.clock_edges(record, vdd)
    edges = [edge for edge in rising if edge >= released[0] + twake and len(falling[falling > edge])]
    falls = [falling[falling > edge][0] for edge in edges]
    tcq = model.clock_to_code(record, vdd, edges, falls)
    return twake, tcq


def edges_through(timing):
    """Rising clk edges at the stimuli's 50% points, up to the last conversion of the record."""
    first = stimuli.FIRST_RISE + stimuli.EDGE / 2
    period = timing["period"]
    before = math.floor((timing["start"] - first) / period) + 1
    return [first + index * period for index in range(before + timing["count"] + 1)]


def sine_input(timing, vdd):
    edges = edges_through(timing)
    vdiff = [vdd / 4 * math.sin(2 * math.pi * timing["frequency"] * edge) for edge in edges]
    return edges, vdiff


def ramp_input(timing, vdd):
    edges = edges_through(timing)
    steps = timing["count"]
    levels = [(-4 + 8 * (index + 0.5) / steps) * adc.lsb(vdd) for index in range(steps)]
    inside = [index for index, edge in enumerate(edges) if edge > timing["start"]]
    vdiff = [levels[0]] * len(edges)
    for step, index in enumerate(inside[:steps]):
        vdiff[index] = levels[step]
    return edges, vdiff, levels


def convert(run_dir, name, edges, vdiff, vdd, timing):
    """Run the model on one record in Icarus and return its codes by edge."""
    stimulus = os.path.join(run_dir, f"{name}_input.txt")
    codes = os.path.join(run_dir, f"{name}_raw.txt")
    with open(stimulus, "w") as handle:
        for edge, value in zip(edges, vdiff):
            handle.write(f"{edge * 1e9:.6f} {value:.9g}\n")
    release = timing["release"] + stimuli.EDGE / 2
    command = ["vvp", "-n", os.path.join(run_dir, "model.vvp"),
               f"+iwf_params={os.path.join(run_dir, 'model_params.txt')}", f"+stimulus={stimulus}",
               f"+codes={codes}", f"+vdda={vdd!r}", f"+period_ns={timing['period'] * 1e9!r}",
               f"+release_ns={release * 1e9!r}"]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(run_dir, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"vvp exited with {result.returncode} on {name}; see {name}.log")
    found = model.read_codes(codes)
    if len(found) != len(edges):
        raise MeasurementError(f"{name}: {len(found)} codes for {len(edges)} edges")
    return model.record(found, edges, timing["start"], timing["count"])


def compile_model(run_dir):
    target = os.path.join(run_dir, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + SOURCES, capture_output=True, text=True)
    with open(os.path.join(run_dir, "iverilog.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited with {result.returncode}; see iverilog.log")


def trip_offsets(vdd, run_dir, includes):
    """Trip point less ideal threshold of every comparator, in V, from fine ramps in steady conversion.

    A comparator whose ramp does not reach its trip point gets the next window on that side in a
    transient of its own, so that a trip point far from its threshold is still measured and shows
    in DNL.
    """
    offsets = stimuli.fine_offsets(RAMP_SPAN)

    def windows(name, ramps):
        fillers = 0 if len(ramps) > 1 else 1
        return trip.measure(includes, run_dir, name, vdd, PERIOD, ramps, offsets, fillers=fillers, together=True,
                            beyond=True)

    found = trip.bracket(windows, [(k, k - 4) for k in RAMP_ORDER], 2 * RAMP_SPAN, EXTENSIONS)
    for k, (value, scatter) in sorted(found.items()):
        print(f"model: comparator {k} trips at {value:+.5f} LSB, scatter {scatter:.4f} LSB", file=sys.stderr)
    return {k: value * adc.lsb(vdd) for k, (value, _) in found.items()}


def transistor_codes(run_dir, includes, vdd, timing):
    """The analog macro's codes on the sndr row's record, read where the sequencer registers them."""
    lines = ["model: the sndr row's record on the analog macro"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        f".include {os.path.abspath('build/stim/sndr.inc')}",
        f".include {os.path.abspath('benches/include/adc_rig.inc')}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(SNDR_VECTORS),
        f"tran 0.5n {timing['stop']!r} 0 2n",
        "wrdata sndr.txt " + " ".join(SNDR_VECTORS),
        ".endc",
        ".end",
    ]
    run_ngspice("\n".join(lines) + "\n", run_dir, "sndr")
    record = read_wrdata(os.path.join(run_dir, "sndr.txt"), SNDR_VECTORS)
    _, _, codes = post.conversions(record, vdd, timing, adc.decided_codes)
    return codes


def write_lines(path, rows):
    with open(path, "w") as handle:
        handle.write("".join(f"{first} {second}\n" for first, second in rows))


def main():
    try:
        vdd, run_dir, macro = bench_setting([BANK, "spice/iwf_dec.spice", "spice/iwf_adc.spice"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        offsets = trip_offsets(vdd, run_dir, macro)
        twake, tcq = wake_and_delay(vdd, run_dir, macro)
        params = {f"offset{k}": offsets[k] for k in range(1, 8)}
        params.update({"tcq": tcq, "twake": twake, "noise": NOISE, "seed": seed})
        model.write_params(os.path.join(run_dir, "model_params.txt"), params)
        compile_model(run_dir)

        with open("build/stim/sndr.json") as handle:
            sine128 = json.load(handle)
        _, sine2048 = stimuli.sine_bench(PERIOD, SINE_BIN, SINE_POINTS)
        _, ramp = stimuli.ramp_bench(PERIOD, RAMP_STEPS)

        codes128 = convert(run_dir, "sine128", *sine_input(sine128, vdd), vdd, sine128)
        codes2048 = convert(run_dir, "sine2048", *sine_input(sine2048, vdd), vdd, sine2048)
        edges, vdiff, levels = ramp_input(ramp, vdd)
        ramp_codes = convert(run_dir, "ramp", edges, vdiff, vdd, ramp)

        figures = {
            "sndr_db": adc.sndr_db(codes128, sine128["bin"]),
            "sndr2048_db": adc.sndr_db(codes2048, sine2048["bin"]),
            "dnl_lsb": adc.ramp_linearity(ramp_codes)[0],
            "inl_lsb": adc.ramp_inl(ramp_codes)[0],
            "missing_codes": adc.ramp_linearity(ramp_codes)[1],
        }
        if os.environ.get("SIGNOFF_CORNER") == COMPARED_CORNER:
            transistors = transistor_codes(run_dir, macro, vdd, sine128)
            differ = [index for index in range(len(codes128)) if codes128[index] != transistors[index]]
            figures["code_differences"] = len(differ)
            for index in differ:
                print(f"model: conversion {index} of the 128: model {codes128[index]}, transistors "
                      f"{transistors[index]}", file=sys.stderr)
        else:
            print(f"model: the codes are compared with the transistors' at {COMPARED_CORNER} only", file=sys.stderr)
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    write_lines(os.path.join(run_dir, "codes128.txt"), enumerate(codes128))
    write_lines(os.path.join(run_dir, "codes2048.txt"), enumerate(codes2048))
    write_lines(os.path.join(run_dir, "ramp.txt"), zip((f"{level:.9g}" for level in levels), ramp_codes))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    keys = ("period", "release", "start", "count", "bin", "frequency")
    timings = {"sine128": sine128, "sine2048": sine2048, "ramp": ramp}
    records = {name: {key: timing[key] for key in keys if key in timing} for name, timing in timings.items()}
    summary = {"corner": os.environ.get("SIGNOFF_CORNER"), "vdda": vdd, "parameters": params,
               "figures": figures, "records": records, "child_cpu_s": usage.ru_utime + usage.ru_stime}
    with open(os.path.join(run_dir, "model.json"), "w") as handle:
        json.dump(summary, handle, indent=1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for k in range(1, 8):
        print(f"trip{k}_lsb = {offsets[k] / adc.lsb(vdd):.5f}")
    for k in range(1, 8):
        print(f"os{k}_mv = {offsets[k] * 1e3:.4f}")
    print(f"tcq_ns = {tcq * 1e9:.4f}")
    print(f"twake_ns = {twake * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
