import pytest

from scripts import collect_crossings

CONFIG = """
[[corner]]
name = "ss_1v62_70C"
process = "ss"
vdd = 1.62
temp = 70

[[corner]]
name = "ff_1v62_0C"
process = "ff"
vdd = 1.62
temp = 0

[[spec]]
name = "delay"
about = "Clock to code delay"
figure = "delay.tcq_ns"
max = 10

[[spec]]
name = "dnl"
about = "Largest |DNL| of codes 1 to 6"
figure = "ramp.dnl_lsb"
max = 0.5
"""

TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(out, corner, text, bench="delay", log="post.log", status="met"):
    folder = out / corner / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    row = f"| Clock to code delay | at most 10 | 1 | ns | {corner} | 1 | 1 | {status} |\n"
    (out / corner / "spec" / "table.md").write_text(TABLE + row)


@pytest.fixture
def collect(tmp_path, monkeypatch, capsys):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)

    def run():
        code = collect_crossings.main(["crossings.toml", "out", "make crossings"])
        return code, capsys.readouterr().out
    return run


def cells(text, key):
    lines = text.splitlines()
    start = lines.index(f"   * - {key}")
    return [line.removeprefix("     -").strip() for line in lines[start + 1:start + 4]]


def test_known_figures_in_corner_order(tmp_path, collect):
    write_run(tmp_path / "out", "ss_1v62_70C", "tcq_ns = 4.5\n")
    write_run(tmp_path / "out", "ff_1v62_0C", "tcq_ns = 12\n")
    code, text = collect()
    assert code == 1
    assert cells(text, "delay.tcq_ns") == ["at most 10", "4.5", "12 FAIL"]
    assert "- delay.tcq_ns at ff_1v62_0C: 12, outside its limit." in text


def test_every_limit_met(tmp_path, collect):
    write_run(tmp_path / "out", "ss_1v62_70C", "tcq_ns = 4.5\n")
    write_run(tmp_path / "out", "ff_1v62_0C", "tcq_ns = 0.25\n")
    code, text = collect()
    assert code == 0
    assert cells(text, "delay.tcq_ns") == ["at most 10", "4.5", "0.25"]
    assert "Every figure with a limit met it at every corner." in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_repeated_values_in_either_order(order):
    assert collect_crossings.worst([3.0, 7.0][::order], [{"max": 10}]) == 7
    assert collect_crossings.worst([18.0, 20.0][::order], [{"min": 17}]) == 18
    assert collect_crossings.worst([3.0, 7.0][::order], []) == [3.0, 7.0][::order][-1]


def test_bench_without_figures_is_a_gap(tmp_path, collect):
    write_run(tmp_path / "out", "ss_1v62_70C", "tcq_ns = 4.5\n")
    write_run(tmp_path / "out", "ff_1v62_0C", "Error: vector d2 not found\n", log="run.log")
    code, text = collect()
    assert code == 1
    assert "- delay at ff_1v62_0C printed no figure (run.log: Error: vector d2 not found)." in text


def test_missed_row_with_escaped_pipe_fails(tmp_path, collect):
    write_run(tmp_path / "out", "ss_1v62_70C", "tcq_ns = 4.5\n")
    write_run(tmp_path / "out", "ff_1v62_0C", "tcq_ns = 4.5\n")
    row = "| Largest \\|DNL\\| of codes 1 to 6 | at most 0.5 | 0.7 | LSB | ff_1v62_0C | 0.7 | 0.7 | missed |\n"
    with open(tmp_path / "out" / "ff_1v62_0C" / "spec" / "table.md", "a") as handle:
        handle.write(row)
    code, text = collect()
    assert code == 1
    assert "- The row dnl at ff_1v62_0C: missed." in text


def test_garbled_or_missing_run_fails(tmp_path, collect):
    with pytest.raises(SystemExit):
        collect()
    write_run(tmp_path / "out", "ss_1v62_70C", "tcq_ns = 4.5\n")
    (tmp_path / "out" / "ss_1v62_70C" / "spec" / "table.md").unlink()
    code, text = collect()
    assert code == 1 and "left no table of rows at ss_1v62_70C" in text
    write_run(tmp_path / "out", "ff_1v62_0C", "tcq_ns = 1.2.3\n")
    with pytest.raises(ValueError, match="unparsed"):
        collect()
