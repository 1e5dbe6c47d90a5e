import numpy as np
import pytest

from scripts import offset_record


def write_sample(folder, name, values, extra=""):
    run = folder / name
    run.mkdir()
    lines = [f"os{k}_mv = {value:.4f}" for k, value in zip(range(1, 8), values)]
    (run / "command.log").write_text("\n".join(lines) + "\n" + extra)


def test_mean_and_sigma_of_known_samples(tmp_path):
    write_sample(tmp_path, "ss_1v62_0C_sample_1", [-9, 3, 0, 0, 0, 0, 1])
    write_sample(tmp_path, "ss_1v62_0C_sample_2", [3, 3, 0, 0, 0, 0, 3])
    write_sample(tmp_path, "tt_1v80_27C_sample_1", [1] * 7)
    write_sample(tmp_path, "tt_1v80_27C_sample_2", [2] * 7)
    corners, failed = offset_record.collect(str(tmp_path))
    assert failed == []
    means, sigmas = offset_record.summary(corners["ss_1v62_0C"])
    assert means[0] == pytest.approx(-3) and sigmas[0] == pytest.approx(np.sqrt(72))
    assert sigmas[1] == 0 and means[6] == pytest.approx(2)
    assert offset_record.summary(corners["tt_1v80_27C"])[0][3] == pytest.approx(1.5)


def test_incomplete_sample_is_a_failure(tmp_path):
    write_sample(tmp_path, "ss_1v62_0C_sample_1", [1] * 7)
    write_sample(tmp_path, "ss_1v62_0C_sample_2", [2] * 7)
    write_sample(tmp_path, "ss_1v62_0C_sample_3", [1] * 6)
    (tmp_path / "ss_1v62_0C_sample_4").mkdir()
    corners, failed = offset_record.collect(str(tmp_path))
    assert failed == ["ss_1v62_0C_sample_3", "ss_1v62_0C_sample_4"]
    assert len(corners["ss_1v62_0C"]) == 2
    assert "ss_1v62_0C_sample_3" in offset_record.table(corners, failed, "T", "run")


def test_garbled_figure_and_empty_folder_fail(tmp_path):
    with pytest.raises(offset_record.RecordError):
        offset_record.collect(str(tmp_path))
    write_sample(tmp_path, "ss_1v62_0C_sample_1", [1] * 7, extra="os3_mv = 1.2.3\n")
    with pytest.raises(offset_record.RecordError, match="unparsed"):
        offset_record.collect(str(tmp_path))
    with pytest.raises(offset_record.RecordError):
        offset_record.collect(str(tmp_path / "missing"))
