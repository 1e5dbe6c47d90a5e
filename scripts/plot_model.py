#!/usr/bin/env python3
"""Plot the model's 2048-point spectrum and its DNL and INL from a model bench's run folder."""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import fft  # noqa: E402

sys.path.insert(0, ".")
from meas import adc  # noqa: E402
from meas.wave import MeasurementError  # noqa: E402


def read_columns(path, count):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != count or not len(rows):
        raise MeasurementError(f"{path}: {count} columns expected")
    return rows


def spectrum_plot(run_dir, summary, out):
    record = summary["records"]["sine2048"]
    codes = read_columns(os.path.join(run_dir, "codes2048.txt"), 2)[:, 1]
    if len(codes) != record["count"]:
        raise MeasurementError(f"{len(codes)} codes in codes2048.txt, {record['count']} expected")
    sndr = adc.sndr_db(codes, record["bin"])
    power = np.abs(fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    relative = 10 * np.log10(np.maximum(power / power[record["bin"]], 1e-12))
    frequency = np.arange(len(power)) / (record["count"] * record["period"])

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    floor = -90
    axes.plot(frequency[1:] / 1e6, relative[1:], lw=0.7)
    axes.set_xlim(0, frequency[-1] / 1e6)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB relative to the signal")
    axes.set_title(f"Model at {summary['corner']}: SNDR {sndr:.2f} dB, {record['count']} points, "
                   f"{record['frequency'] / 1e3:.6g} kHz", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def linearity_plot(run_dir, summary, out):
    codes = read_columns(os.path.join(run_dir, "ramp.txt"), 2)[:, 1].astype(int)
    dnl_worst, _, dnl = adc.ramp_linearity(codes)
    inl_worst, inl = adc.ramp_inl(codes)
    inner = np.arange(1, 7)

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.bar(inner - 0.18, dnl, width=0.36, label=f"DNL, worst {dnl_worst:.3f} LSB")
    axes.bar(inner + 0.18, inl, width=0.36, label=f"INL, worst {inl_worst:.3f} LSB")
    axes.axhline(0, color="black", lw=0.6)
    limit = max(0.1, 1.2 * max(dnl_worst, inl_worst))
    axes.set_ylim(-limit, limit)
    axes.set_xticks(inner)
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"Model at {summary['corner']}: {len(codes)}-step full-scale ramp", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py RUN_DIR SPECTRUM.png LINEARITY.png")
    run_dir, spectrum_out, linearity_out = sys.argv[1:]
    try:
        with open(os.path.join(run_dir, "model.json")) as handle:
            summary = json.load(handle)
        spectrum_plot(run_dir, summary, spectrum_out)
        linearity_plot(run_dir, summary, linearity_out)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_model: {error}")


if __name__ == "__main__":
    main()
