#!/usr/bin/env python3
"""Plot the registered codes and their spectrum from an sndr run folder into a PNG."""
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import fft  # noqa: E402

sys.path.insert(0, ".")
from meas import adc, post  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_sndr.py RUN_DIR STIM_JSON VDD OUT.png")
    run_dir, stim, vdd, out = sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4]
    with open(stim) as handle:
        timing = json.load(handle)
    record = read_wrdata(f"{run_dir}/wave.txt", post.BENCHES["sndr"][1])
    _, decisions, codes = post.conversions(record, vdd, timing)
    sndr = adc.sndr_db(codes, timing["bin"])

    spectrum = np.abs(fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:-1] *= 2
    relative = 10 * np.log10(np.maximum(spectrum / spectrum[timing["bin"]], 1e-12))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    vin = adc.sample(record["time"], record["srcp"], decisions) - adc.sample(record["time"], record["srcn"], decisions)
    top.step(np.arange(len(codes)), codes, where="mid", label="code")
    top.plot(np.arange(len(codes)), vin / (vdd / 16) + 3.5, lw=0.8, label="input (LSB + 3.5)")
    top.set_xlabel("conversion")
    top.set_ylabel("code")
    top.legend(loc="upper right", fontsize=8)
    # stems rise from the floor of the axis, since stem() draws them from 0 dB by default
    floor = -70
    bottom.stem(np.arange(1, len(relative)), relative[1:], basefmt=" ", bottom=floor)
    bottom.set_xlabel("bin")
    bottom.set_ylabel("dB relative to the signal")
    bottom.set_ylim(floor, 5)
    bottom.set_title(f"SNDR {sndr:.2f} dB, 128 points, bin {timing['bin']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
