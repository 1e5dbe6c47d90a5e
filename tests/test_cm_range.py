import pytest

from scripts import cm_range

CONFIG = """
[[corner]]
name = "tt_1v80_27C"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_0C"
process = "ss"
vdd = 1.62
temp = 0
"""



def figures(trips, span=0.5625):
    lines = ["input_cm_mv = 0", f"ramp_span_lsb = {span}", "ramp_step_lsb = 0.03125"]
    for k, value in trips.items():
        lines.append(f"beyond{k} = {1 if value > 0 else -1}" if abs(value) == float("inf") else f"trip{k}_lsb = {value}")
    inside = all(abs(value) <= 0.5 for value in trips.values())
    lines.append(f"within = {int(inside)}")
    return "\n".join(lines) + "\n"


def trips(outer):
    return {1: -outer, 2: -outer / 2, 3: 0.01, 4: 0.0, 5: -0.01, 6: outer / 2, 7: outer}


def write_step(out, corner, volts, text):
    folder = out / "spec" / "cm_sweep" / f"{corner}_input_cm_{volts:g}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.fixture
def sweep(tmp_path, monkeypatch, capsys):
    (tmp_path / "iwf.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)

    def run(corners=("tt_1v80_27C",)):
        arguments = ["iwf.toml", "out", "make cm-sweep"]
        for corner in corners:
            arguments += ["--corner", corner]
        code = cm_range.main(arguments)
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return run


def range_row(text, corner):
    lines = text.splitlines()
    start = lines.index(f"   * - {corner}")
    return [line.removeprefix("     -").strip() for line in lines[start + 1:start + 3]]


def test_range_around_the_middle(tmp_path, sweep):
    out = tmp_path / "out"
    for volts, outer in ((-0.1, float("inf")), (-0.05, 0.6), (0.0, 0.2), (0.05, 0.4), (0.1, 0.5), (0.15, 0.7)):
        write_step(out, "tt_1v80_27C", volts, figures(trips(outer)))
    code, text, _ = sweep()
    assert code == 0
    assert range_row(text, "tt_1v80_27C") == ["0 mV to +100 mV", "0.900 to 1.000"]
    assert "from vdda/2 - 100 mV to vdda/2 + 150 mV in 50 mV steps" in text
    assert "fine ramps of 1/32 LSB over 9/16 LSB" in text and "more than 35/64 LSB" in text
    assert "     - above" in text and "     - below" in text


def test_both_signs_and_the_sweep_ends(tmp_path, sweep):
    out = tmp_path / "out"
    for volts in (-0.1, -0.05, 0.0, 0.05):
        write_step(out, "ss_1v62_0C", volts, figures(trips(-0.3)))
    code, text, _ = sweep(["ss_1v62_0C"])
    assert code == 0
    assert range_row(text, "ss_1v62_0C") == ["the sweep's lower end to the sweep's upper end", "0.710 to 0.860"]


def test_failed_middle_step_gives_no_range_and_is_listed(tmp_path, sweep):
    out = tmp_path / "out"
    write_step(out, "tt_1v80_27C", -0.05, figures(trips(0.1)))
    write_step(out, "tt_1v80_27C", 0.0, "cm: comparator 7 at +3.1 LSB: no decision\n")
    write_step(out, "tt_1v80_27C", 0.05, figures(trips(0.1)))
    code, text, _ = sweep()
    assert code == 0
    assert range_row(text, "tt_1v80_27C")[0] == "none"
    assert "- 0 mV: cm: comparator 7 at +3.1 LSB: no decision" in text


def test_missing_corner_fails(tmp_path, sweep):
    write_step(tmp_path / "out", "tt_1v80_27C", 0.0, figures(trips(0.1)))
    code, _, error = sweep(["tt_1v80_27C", "ss_1v62_0C"])
    assert code == 1
    assert "ss_1v62_0C" in error


def test_corner_not_in_the_configuration_fails(tmp_path, sweep):
    write_step(tmp_path / "out", "tt_1v80_27C", 0.0, figures(trips(0.1)))
    code, _, error = sweep(["ff_1v98_70C"])
    assert code == 1
    assert "ff_1v98_70C" in error


@pytest.mark.parametrize("text", [
    figures(trips(0.1)).replace("trip3_lsb = 0.01\n", ""),
    figures(trips(0.1)).replace("within = 1", "within = 0"),
    figures(trips(0.1)).replace("ramp_span_lsb = 0.5625\n", ""),
    figures(trips(0.1)) + "worst_lsb = oops\n",
])
def test_garbled_step_fails(tmp_path, sweep, text):
    write_step(tmp_path / "out", "tt_1v80_27C", 0.0, text)
    code, _, error = sweep()
    assert code == 1
    assert error.startswith("cm_range:")


def test_steps_with_different_ramps_fail(tmp_path, sweep):
    write_step(tmp_path / "out", "tt_1v80_27C", 0.0, figures(trips(0.1)))
    write_step(tmp_path / "out", "tt_1v80_27C", 0.05, figures(trips(0.1), span=0.5))
    code, _, error = sweep()
    assert code == 1
    assert "different ramps" in error


def test_side_of_a_trip_point_beyond_its_ramp_must_be_given(tmp_path, sweep):
    write_step(tmp_path / "out", "tt_1v80_27C", 0.0, figures(trips(float("inf"))).replace("beyond7 = 1", "beyond7 = 0"))
    code, _, error = sweep()
    assert code == 1
    assert "comparator 7" in error
