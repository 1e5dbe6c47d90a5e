import pytest

from scripts import steady_trips
from scripts.offset_record import RecordError


def write_run(root, ramp_text=None, model_text=None):
    for sample, shift in ((1, -1.0), (2, 1.0)):
        folder = root / "offset" / f"tt_1v80_27C_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"os{k}_mv = {11.25 * (k - 4) + shift}\n" for k in range(1, 8)))
    trips = "".join(f"trip{k}_lsb = {0.03125 * (k - 4)}\n" for k in range(1, 8))
    for bench, name, text in (("ramp", "post.log", ramp_text), ("model", "command.log", model_text)):
        folder = root / bench / "tt_1v80_27C"
        folder.mkdir(parents=True)
        (folder / name).write_text(trips if text is None else text)


def test_means_in_lsb_beside_the_trip_points(tmp_path):
    write_run(tmp_path)
    rows, failed = steady_trips.gather(str(tmp_path))
    samples, means, ramp, model = rows["tt_1v80_27C"]
    assert samples == 2 and not failed
    assert means[0] == pytest.approx(-0.3)
    assert means[6] == pytest.approx(0.3)
    assert ramp[6] == pytest.approx(0.09375)
    assert "+0.094" in steady_trips.table(rows, failed, "run")


@pytest.mark.parametrize("bench", ["ramp", "model"])
def test_missing_or_garbled_trip_point_fails(tmp_path, bench):
    text = "trip1_lsb = nan-ish\n"
    write_run(tmp_path, **{f"{bench}_text": text})
    with pytest.raises(RecordError):
        steady_trips.gather(str(tmp_path))


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ramp" / "tt_1v80_27C" / "post.log").unlink()
    with pytest.raises(RecordError):
        steady_trips.gather(str(tmp_path))
