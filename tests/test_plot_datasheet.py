import json

import numpy as np
import pytest

from meas import adc
from scripts import plot_datasheet

VDD = 1.8
PERIOD = 50e-9
COUNT = 128
SIGNAL_BIN = 5
START = 100e-9


def ideal_record_codes():
    index = np.arange(COUNT)
    vdiff = VDD / 4 * np.sin(2 * np.pi * SIGNAL_BIN * index / COUNT + 0.3)
    return adc.ideal_code(vdiff, VDD)


def write_codes(path, codes, index=None):
    index = range(len(codes)) if index is None else index
    path.write_text("".join(f"{i} {c}\n" for i, c in zip(index, codes)))


def test_model_codes_are_read_in_order(tmp_path):
    codes = ideal_record_codes()
    write_codes(tmp_path / "codes128.txt", codes)
    assert np.array_equal(plot_datasheet.read_codes(str(tmp_path / "codes128.txt"), COUNT), codes)


@pytest.mark.parametrize("change, match", [
    (lambda lines: lines[:-1], "127 conversions"),
    (lambda lines: lines[:5] + ["5 3 x"] + lines[6:], "garbled"),
    (lambda lines: lines[:5] + ["5 three"] + lines[6:], "garbled"),
    (lambda lines: lines[:5] + ["6 3"] + lines[6:], "index 6"),
    (lambda lines: lines[:5] + ["5 8"] + lines[6:], "outside"),
])
def test_short_or_garbled_model_codes_fail(tmp_path, change, match):
    lines = [f"{i} {c}" for i, c in enumerate(ideal_record_codes())]
    (tmp_path / "codes128.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(plot_datasheet.PlotError, match=match):
        plot_datasheet.read_codes(str(tmp_path / "codes128.txt"), COUNT)


def test_missing_model_codes_fail(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="cannot read"):
        plot_datasheet.read_codes(str(tmp_path / "codes128.txt"), COUNT)


def test_vdd_comes_from_the_run_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.62\n.include cells.spice\n.param vdd=1.62\n")
    assert plot_datasheet.run_vdd(str(tmp_path)) == pytest.approx(1.62)


def test_two_supplies_or_none_fail(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="no deck"):
        plot_datasheet.run_vdd(str(tmp_path))
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.param vdd=1.98\n")
    with pytest.raises(plot_datasheet.PlotError, match="2 different"):
        plot_datasheet.run_vdd(str(tmp_path))


def test_timing_of_another_bench_fails(tmp_path):
    (tmp_path / "sndr.json").write_text(json.dumps({"bench": "sndr40"}))
    with pytest.raises(plot_datasheet.PlotError, match="not the timing"):
        plot_datasheet.read_timing(str(tmp_path), "sndr")


def write_offsets(folder, corner, samples, broken=None):
    for sample in range(1, samples + 1):
        run = folder / "offset" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        comparators = range(1, 7) if sample == broken else range(1, 8)
        (run / "command.log").write_text("".join(f"os{k}_mv = {0.5 * k - sample:.4f}\n" for k in comparators))


def test_offsets_of_every_corner_are_collected(tmp_path):
    write_offsets(tmp_path, "tt_1v80_27C", 30)
    write_offsets(tmp_path, "ss_1v62_0C", 30)
    found = plot_datasheet.offset_samples(str(tmp_path / "offset"), ["tt_1v80_27C", "ss_1v62_0C"], 30)
    assert found["ss_1v62_0C"].shape == (30, 7)


def test_failed_or_missing_offset_samples_fail(tmp_path):
    write_offsets(tmp_path, "tt_1v80_27C", 30, broken=12)
    with pytest.raises(plot_datasheet.PlotError, match="sample_12"):
        plot_datasheet.offset_samples(str(tmp_path / "offset"), ["tt_1v80_27C"], 30)
    write_offsets(tmp_path, "ff_1v98_70C", 29)
    with pytest.raises(plot_datasheet.PlotError, match="29 offset samples"):
        plot_datasheet.offset_samples(str(tmp_path / "offset"), ["ff_1v98_70C"], 30)


def write_sndr_run(folder, codes):
    """A whole-IP wave file with a 10 ns first rise, codes registered on each falling edge."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* sndr\n.param vdd=1.8\n")
    time = np.arange(0, START + (COUNT + 2) * PERIOD, 0.5e-9)
    phase = ((time - 10e-9) / PERIOD) % 1.0
    clk = np.where((time >= 10e-9) & (phase < 0.5), VDD, 0.0)
    falls = 10e-9 + PERIOD / 2 + PERIOD * np.arange(COUNT + 4)
    held = np.zeros(time.size, dtype=int)
    first = np.searchsorted(falls, START + PERIOD / 2)
    for number, code in enumerate(codes):
        held[time >= falls[first + number]] = code
    columns = {"time": time, "clk": clk, "srcp": np.full(time.size, 0.9), "srcn": np.full(time.size, 0.9),
               "code2": (held >> 2 & 1) * VDD, "code1": (held >> 1 & 1) * VDD, "code0": (held & 1) * VDD,
               "ready": np.full(time.size, VDD), "vvdda#branch": np.full(time.size, -50e-6),
               "vvccd#branch": np.full(time.size, -2e-6)}
    for block, current in (("ladder", 20e-6), ("bank", 20e-6), ("latches", 2e-6), ("clock", 8e-6)):
        columns[f"v{block}#branch"] = np.full(time.size, -current)
    rows = np.column_stack(list(columns.values()))
    text = " " + " ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.7e}" for v in row) for row in rows)
    (folder / "wave.txt").write_text(text + "\n")


def test_spectra_of_generated_runs_are_drawn(tmp_path):
    codes = ideal_record_codes()
    spec = tmp_path / "spec"
    write_sndr_run(spec / "sndr" / "tt_1v80_27C", codes)
    (spec / "model" / "tt_1v80_27C").mkdir(parents=True)
    write_codes(spec / "model" / "tt_1v80_27C" / "codes128.txt", codes)
    stim = tmp_path / "stim"
    stim.mkdir()
    (stim / "sndr.json").write_text(json.dumps({"bench": "sndr", "period": PERIOD, "start": START,
                                                "count": COUNT, "bin": SIGNAL_BIN}))
    out = tmp_path / "spectra.png"
    assert plot_datasheet.main(["spectra", str(spec), str(stim), str(out), "--corner", "tt_1v80_27C"]) == 0
    assert out.stat().st_size > 1000
    _, _, read_back = plot_datasheet.transistor_codes(str(spec / "sndr" / "tt_1v80_27C"),
                                                     json.loads((stim / "sndr.json").read_text()), "sndr")
    assert np.array_equal(read_back, codes)


def test_spectra_without_the_model_run_fail(tmp_path):
    spec = tmp_path / "spec"
    write_sndr_run(spec / "sndr" / "tt_1v80_27C", ideal_record_codes())
    stim = tmp_path / "stim"
    stim.mkdir()
    (stim / "sndr.json").write_text(json.dumps({"bench": "sndr", "period": PERIOD, "start": START,
                                                "count": COUNT, "bin": SIGNAL_BIN}))
    out = tmp_path / "spectra.png"
    assert plot_datasheet.main(["spectra", str(spec), str(stim), str(out), "--corner", "tt_1v80_27C"]) == 1
    assert not out.exists()
