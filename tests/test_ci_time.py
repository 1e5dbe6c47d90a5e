import os

import pytest

from scripts import ci_time


def run_folder(tmp_path, start, end, log="run.log"):
    folder = tmp_path / "run"
    folder.mkdir()
    for name, stamp in (("run.log.cmd", start), (log, end)):
        path = folder / name
        path.write_text("")
        os.utime(path, (stamp, stamp))
    return str(folder)


def test_seconds_from_the_command_file_to_the_last_log(tmp_path):
    folder = run_folder(tmp_path, 1000.0, 1093.5)
    (tmp_path / "run" / "post.log").write_text("")
    os.utime(tmp_path / "run" / "post.log", (1100.0, 1100.0))
    assert ci_time.run_seconds(folder) == pytest.approx(100.0)


def test_a_copy_with_equal_times_fails(tmp_path):
    with pytest.raises(ValueError, match="not newer"):
        ci_time.run_seconds(run_folder(tmp_path, 1000.0, 1000.0))


def test_a_run_without_a_log_fails(tmp_path):
    folder = run_folder(tmp_path, 1000.0, 1000.0, log="other.txt")
    with pytest.raises(ValueError):
        ci_time.run_seconds(folder)
