import pytest

from scripts import clock_stops

CORNERS = ["tt_1v80_27C", "ff_1v98_70C"]


def figures(first_cm=17.8, first_code=6):
    lines = ["hold_us = 1.5", "held_high = 1", "level_lsb = 2.94", "cm_before_mv = 9.4",
             f"cm_after_mv = {first_cm}", "lt7_before_v = 0.356", "lt7_first_v = 0.144",
             f"wrong_codes = {int(first_code != 6)}"]
    for k in range(1, 11):
        lines += [f"cm{k}_mv = {first_cm - k + 1}", f"cmp7_{k} = {int(k == 1 and first_code == 7)}",
                  f"code{k} = {first_code if k == 1 else 6}", f"expected{k} = 6"]
    return "\n".join(lines) + "\n"


def write(out, stop, corner, text):
    folder = out / "spec" / stop / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.fixture
def record(tmp_path, capsys):
    out = tmp_path / "out"
    (out / "spec").mkdir(parents=True)
    (out / "run_stamp").write_text("abc1234\n0\n2027-01-02\n")

    def run():
        code = clock_stops.main([str(out), "make clock-stops"] + [f"--corner={corner}" for corner in CORNERS])
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return out, run


def rows(text, corner):
    """Cells of every table row of a corner, in order."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line == f"   * - {corner}":
            cells = []
            for following in lines[index + 1:]:
                if not following.startswith("     -"):
                    break
                cells.append(following.removeprefix("     -").strip())
            found.append(cells)
    return found


def test_every_stop_and_corner_tabulated(record):
    out, run = record
    for corner in CORNERS:
        write(out, "stop_high", corner, figures())
        write(out, "stop_low", corner, figures(first_cm=8.3, first_code=7))
    code, text, _ = run()
    assert code == 0
    assert "commit abc1234 on 2027-01-02" in text
    high, steps_high, low, steps_low = rows(text, "tt_1v80_27C")
    assert high[:4] == ["9.4", "17.8", "17.8", "8"]
    assert low[5:] == ["1 0 0 0 0 0 0 0 0 0", "7 6 6 6 6 6 6 6 6 6", "1"]
    assert steps_high[:2] == ["17.8", "16.8"]
    assert "Every run printed its figures." in text


def test_failed_run_is_listed_with_its_reason(record):
    out, run = record
    write(out, "stop_high", "tt_1v80_27C", figures())
    write(out, "stop_high", "ff_1v98_70C", "clock_stop: ngspice exited with 1; see clock_stop.log\n")
    write(out, "stop_low", "tt_1v80_27C", figures())
    code, text, _ = run()
    assert code == 1
    assert rows(text, "ff_1v98_70C")[0][0] == "failed"
    assert "- stop_high at ff_1v98_70C: clock_stop: ngspice exited with 1" in text
    assert "- stop_low at ff_1v98_70C: not run" in text


def test_missing_figure_fails(record):
    out, run = record
    for stop in clock_stops.STOPS:
        for corner in CORNERS:
            write(out, stop, corner, figures().replace("lt7_first_v = 0.144\n", ""))
    code, text, error = run()
    assert code == 1 and not text
    assert "lt7_first_v" in error


def test_garbled_figure_fails(record):
    out, run = record
    for stop in clock_stops.STOPS:
        for corner in CORNERS:
            write(out, stop, corner, figures().replace("cm3_mv = 15.8", "cm3_mv = fifteen"))
    code, text, error = run()
    assert code == 1 and not text
    assert "unparsed" in error
