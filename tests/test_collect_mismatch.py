import json

import numpy as np
import pytest

from scripts import collect_mismatch

VDD = 1.62
PERIOD = 10e-9
EVEN = [2, 4, 4, 4, 4, 4, 4, 2]
CLEAN = "dnl_lsb = 0\nmissing_codes = 0\n"

CONFIG = """
[[corner]]
name = "ss_1v62_0C"
process = "ss"
vdd = 1.62
temp = 0

[[spec]]
name = "dnl_mismatch"
about = "Largest |DNL| of codes 1 to 6, each fixed-seed mismatch sample"
figure = "ramp.dnl_lsb"
max = 0.5
samples = 8
"""


def ramp_wave(widths):
    # a spare pulse at the end, because the last falling edge is never read
    codes = list(np.repeat(np.arange(8), widths)) + [0]
    lines = ["time clk srcp srcn d2 d1 d0"]
    for index, code in enumerate(codes):
        bits = [VDD * ((code >> shift) & 1) for shift in (2, 1, 0)]
        start = index * PERIOD
        for offset, clock in ((0, 0), (0.1e-9, VDD), (PERIOD / 2, VDD), (PERIOD / 2 + 0.1e-9, 0)):
            lines.append(" ".join(f"{value:.6e}" for value in [start + offset, clock, 0, 0] + bits))
    return "\n".join(lines) + "\n", len(codes) - 1


def write_sample(out, name, widths, figures):
    folder = out / "spec" / "ramp" / name
    folder.mkdir(parents=True)
    wave, count = ramp_wave(widths)
    (folder / "wave.txt").write_text(wave)
    (folder / "post.log").write_text(figures)
    return count


@pytest.fixture
def collect(tmp_path, monkeypatch, capsys):
    (tmp_path / "mismatch.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)

    def run(count):
        (tmp_path / "stim").mkdir(exist_ok=True)
        timing = {"start": 0, "count": count, "period": PERIOD}
        (tmp_path / "stim" / "ramp.json").write_text(json.dumps(timing))
        code = collect_mismatch.main(["mismatch.toml", "out", "ss_1v62_0C", "make mismatch", "--stim", "stim"])
        return code, capsys.readouterr().out
    return run


def rows(text):
    lines = text.splitlines()
    start = lines.index("     - Widths of codes 0 to 7") + 1
    cells = [line.split("-", 1)[1].strip() for line in lines[start:] if line.strip()]
    return [cells[index:index + 4] for index in range(0, len(cells), 4)]


def test_known_widths_in_sample_order(tmp_path, collect):
    count = write_sample(tmp_path / "out", "ss_1v62_0C", EVEN, CLEAN)
    write_sample(tmp_path / "out", "ss_1v62_0C_sample_10", EVEN, CLEAN)
    write_sample(tmp_path / "out", "ss_1v62_0C_sample_2", [2, 4, 6, 2, 4, 4, 4, 2], "dnl_lsb = 0.5\nmissing_codes = 0\n")
    write_sample(tmp_path / "out", "ss_1v62_0C_sample_1", [1, 3, 4, 5, 4, 4, 4, 3], "dnl_lsb = 0.25\nmissing_codes = 0\n")
    code, text = collect(count)
    assert code == 0
    assert rows(text) == [
        ["none (nominal)", "0.000", "none", "2 4 4 4 4 4 4 2"],
        ["1", "0.250", "none", "1 3 4 5 4 4 4 3"],
        ["2", "0.500", "none", "2 4 6 2 4 4 4 2"],
        ["10", "0.000", "none", "2 4 4 4 4 4 4 2"],
    ]
    assert "with 3 fixed-seed mismatch samples" in text and "The limit is 0.5 LSB" in text


def test_dnl_over_limit_or_missing_code_fails(tmp_path, collect):
    count = write_sample(tmp_path / "out", "ss_1v62_0C_sample_1", EVEN, "dnl_lsb = 0.51\nmissing_codes = 0\n")
    code, text = collect(count)
    assert code == 1 and rows(text)[0][1] == "0.510 FAIL"
    write_sample(tmp_path / "out", "ss_1v62_0C_sample_2", [2, 4, 0, 8, 4, 4, 4, 2], "dnl_lsb = 0.4\nmissing_codes = 1\n")
    code, text = collect(count)
    assert code == 1 and rows(text)[1][:3] == ["2", "0.400", "2"]


def test_unreadable_wave_or_absent_figure_fails(tmp_path, collect):
    count = write_sample(tmp_path / "out", "ss_1v62_0C_sample_1", EVEN, CLEAN)
    code, text = collect(count + 1)
    assert code == 1 and rows(text)[0][2] == "wave not readable"
    code, text = collect(count)
    assert code == 0
    log = tmp_path / "out" / "spec" / "ramp" / "ss_1v62_0C_sample_1" / "post.log"
    log.write_text("missing_codes = 0\n")
    code, text = collect(count)
    assert code == 1 and rows(text)[0][1] == "no figure"
    log.write_text("dnl_lsb = 0\n")
    assert collect(count)[0] == 1


def test_garbled_figure_or_no_sample_fails(tmp_path, collect):
    count = write_sample(tmp_path / "out", "ss_1v62_0C", EVEN, CLEAN)
    assert collect(count)[0] == 1
    write_sample(tmp_path / "out", "ss_1v62_0C_sample_1", EVEN, "dnl_lsb = nan\nmissing_codes = 0\n")
    with pytest.raises(ValueError, match="unparsed"):
        collect(count)
