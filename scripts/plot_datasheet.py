#!/usr/bin/env python3
"""Datasheet plots drawn from the run folders of a sign-off run (SPEC/BENCH/CORNER/...)."""
import argparse
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import fft  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import adc, post  # noqa: E402
from meas.wave import MeasurementError, read_wrdata, sample  # noqa: E402
from scripts import offset_record  # noqa: E402

VDD_PARAMETER = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
DECKS = ("run.sp", "header.spice")
WAKE_TAPS = ("xa.xadc.t13", "xa.xadc.t19")
WAKE_LIMIT = 500e-9
FLOOR_DB = -70
DPI = 80


class PlotError(Exception):
    pass


def run_vdd(run_dir):
    """The corner's supply, from the deck or header that signoff wrote into the run folder."""
    for name in DECKS:
        path = os.path.join(run_dir, name)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            values = {match[1] for match in map(VDD_PARAMETER.match, handle) if match}
        if len(values) != 1:
            raise PlotError(f"{path}: {len(values)} different values of vdd")
        try:
            return float(values.pop())
        except ValueError:
            raise PlotError(f"{path}: vdd is not a number") from None
    raise PlotError(f"{run_dir}: no deck or header to read vdd from")


def read_timing(stim_dir, bench):
    path = os.path.join(stim_dir, f"{bench}.json")
    try:
        with open(path) as handle:
            timing = json.load(handle)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if timing.get("bench") != bench:
        raise PlotError(f"{path} is not the timing of bench {bench}")
    return timing


def read_codes(path, count):
    """A model's record, one "index code" line a conversion, indices 0 to count - 1 in order."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if len(lines) != count:
        raise PlotError(f"{path}: {len(lines)} conversions, {count} expected")
    codes = []
    for expected, fields in enumerate(lines):
        try:
            if len(fields) != 2:
                raise ValueError
            index, code = int(fields[0]), int(fields[1])
        except ValueError:
            raise PlotError(f"{path}: garbled line {' '.join(fields)!r}") from None
        if index != expected:
            raise PlotError(f"{path}: index {index} where {expected} was expected")
        if not 0 <= code < adc.LEVELS:
            raise PlotError(f"{path}: code {code} outside 0 to {adc.LEVELS - 1}")
        codes.append(code)
    return np.array(codes)


def transistor_codes(run_dir, timing, bench):
    """Codes of a whole-IP deck's run, and the differential source voltage at each decision."""
    vdd = run_vdd(run_dir)
    record = read_wrdata(os.path.join(run_dir, "wave.txt"), post.BENCHES[bench][1])
    read = adc.decided_codes if bench == "ramp" else adc.registered_codes
    _, decisions, codes = post.conversions(record, vdd, timing, read)
    vdiff = sample(record["time"], record["srcp"], decisions) - sample(record["time"], record["srcn"], decisions)
    return vdd, vdiff, codes


def relative_spectrum(codes, signal_bin):
    spectrum = np.abs(fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:-1] *= 2
    return 10 * np.log10(np.maximum(spectrum / spectrum[signal_bin], 1e-12))


def offset_samples(offset_dir, corners, count):
    """Every comparator's offset at each corner; a failed or missing sample fails the plot."""
    try:
        found, failed = offset_record.collect(offset_dir)
    except offset_record.RecordError as error:
        raise PlotError(str(error)) from None
    wanted = [name for name in failed if any(name.startswith(f"{corner}_sample_") for corner in corners)]
    if wanted:
        raise PlotError(f"samples without a complete set of offsets: {', '.join(wanted)}")
    for corner in corners:
        if corner not in found or len(found[corner]) != count:
            have = len(found.get(corner, []))
            raise PlotError(f"{corner}: {have} offset samples, {count} expected")
    return {corner: found[corner] for corner in corners}


def wake_traces(run_dir):
    vdd = run_vdd(run_dir)
    names = ["clk", "pda", "readya", "readyb", "code2a", "code1a", "code0a", *WAKE_TAPS]
    record = read_wrdata(os.path.join(run_dir, "wave.txt"), names)
    bits = [record[f"code{bit}a"] > vdd / 2 for bit in (2, 1, 0)]
    record["codea"] = 4 * bits[0] + 2 * bits[1] + bits[2]
    return vdd, record


def plot_transfer(args):
    timing = read_timing(args.stim, "ramp")
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    ideal = np.linspace(-4.5, 4.5, 2001)
    axis.plot(ideal, adc.ideal_code(ideal, 16.0), color="0.6", lw=2.5, label="ideal")
    for corner in args.corner:
        vdd, vdiff, codes = transistor_codes(os.path.join(args.spec, "ramp", corner), timing, "ramp")
        axis.step(vdiff / adc.lsb(vdd), codes, where="mid", lw=1, label=corner)
    axis.set_xlabel("inp - inn at the decision (LSB = vdda/16)")
    axis.set_ylabel("code")
    axis.set_xlim(-4.5, 4.5)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"Code transfer, {timing['count']}-step ramp", fontsize=10)
    return figure


def spectrum_panel(axis, codes, signal_bin, title):
    relative = relative_spectrum(codes, signal_bin)
    markers, _, _ = axis.stem(np.arange(1, len(relative)), relative[1:], basefmt=" ", bottom=FLOOR_DB)
    markers.set_markersize(3)
    axis.set_ylim(FLOOR_DB, 5)
    axis.set_xlabel("bin")
    axis.set_title(f"{title}, SNDR {adc.sndr_db(codes, signal_bin):.2f} dB", fontsize=10)


def plot_spectra(args):
    timing = read_timing(args.stim, "sndr")
    corner = args.corner[0]
    _, _, transistors = transistor_codes(os.path.join(args.spec, "sndr", corner), timing, "sndr")
    model = read_codes(os.path.join(args.spec, "model", corner, "codes128.txt"), timing["count"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    spectrum_panel(left, transistors, timing["bin"], "transistors")
    spectrum_panel(right, model, timing["bin"], "model")
    left.set_ylabel("dB relative to the signal")
    figure.suptitle(f"{timing['count']} points, bin {timing['bin']}, {corner}", fontsize=10)
    return figure


def plot_wake(args):
    timing = read_timing(args.stim, "wake")
    corner = args.corner[0]
    vdd, record = wake_traces(os.path.join(args.spec, "wake", corner))
    release = timing["release_a"]
    time = (record["time"] - release) * 1e9
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.0), sharex=True,
                                gridspec_kw={"height_ratios": [1, 1.4, 0.8, 1]})
    axes[0].plot(time, record["clk"] / vdd + 1.2, lw=0.6, label="clk")
    axes[0].plot(time, record["pda"] / vdd, lw=1.2, label="pd")
    axes[0].set_yticks([])
    axes[0].legend(loc="right", fontsize=8)
    for name, tap in zip(WAKE_TAPS, (13, 19)):
        axes[1].plot(time, record[name], label=f"t{tap}")
        axes[1].axhline(vdd * tap / 32, color="0.6", lw=0.6, ls="--")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="right", fontsize=8)
    axes[2].plot(time, record["readya"] / vdd, label="ready")
    axes[2].plot((record["time"] - timing["release_b"]) * 1e9, record["readyb"] / vdd, ls="--",
                 label="ready, released after the edge")
    axes[2].axvline(WAKE_LIMIT * 1e9, color="C3", lw=0.8)
    axes[2].text(WAKE_LIMIT * 1e9, 0.5, " limit", color="C3", fontsize=8, va="center")
    axes[2].set_yticks([])
    axes[2].legend(loc="center left", fontsize=8)
    axes[3].step(time, record["codea"], where="post")
    axes[3].set_ylabel("code")
    axes[3].set_ylim(-0.5, 7.5)
    axes[3].set_xlabel("time from the release of pd (ns)")
    axes[3].set_xlim(-50, (WAKE_LIMIT + 2 * timing["period"]) * 1e9)
    axes[0].set_title(f"Wake-up from power-down, input at +3.5 LSB, {corner}", fontsize=10)
    figure.tight_layout()
    return figure


def plot_offset(args):
    corners = offset_samples(os.path.join(args.spec, "offset"), args.corner, args.samples)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    width = 0.25
    for index, (corner, samples) in enumerate(corners.items()):
        shift = (index - (len(corners) - 1) / 2) * width
        means, sigmas = offset_record.summary(samples)
        for comparator in offset_record.COMPARATORS:
            column = samples[:, comparator - 1]
            spread = np.linspace(-0.06, 0.06, len(column))
            axis.plot(comparator + shift + spread, column, ".", ms=3, color=f"C{index}", alpha=0.6)
        positions = np.array(list(offset_record.COMPARATORS)) + shift
        axis.errorbar(positions, means, yerr=sigmas, fmt="_", ms=10, capsize=3, color=f"C{index}",
                      label=f"{corner}, mean and sigma")
    axis.set_xticks(list(offset_record.COMPARATORS))
    axis.set_xlabel("comparator")
    axis.set_ylabel("trip point less ideal threshold (mV)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"Offset, {args.samples} fixed-seed samples a corner", fontsize=10)
    return figure


PLOTS = {"transfer": plot_transfer, "spectra": plot_spectra, "wake": plot_wake, "offset": plot_offset}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("spec", help="the run's spec folder, such as build/signoff/iwf/spec")
    parser.add_argument("stim", help="the stimulus folder, such as build/stim")
    parser.add_argument("out", help="the PNG to write")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        figure = PLOTS[args.plot](args)
    except (PlotError, MeasurementError, KeyError) as error:
        print(f"plot_datasheet {args.plot}: {error}", file=sys.stderr)
        return 1
    figure.tight_layout()
    figure.savefig(args.out, dpi=DPI)
    return 0


if __name__ == "__main__":
    sys.exit(main())
