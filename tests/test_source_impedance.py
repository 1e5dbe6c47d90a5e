import pytest

from scripts import source_impedance

CORNERS = ["tt_1v80_27C", "ss_1v62_0C"]
PINS = "cin_mim_pf = 2.53\ncin_precharge_pf = 2.80\ncin_evaluation_pf = 2.86\ngates_precharge_ff = 265\ngates_evaluation_ff = 325\n"


def codes_text(wrong=()):
    lines = [f"code_errors = {len(wrong)}", "conversions = 30"]
    for number, (clock, code, expected) in enumerate(wrong, 1):
        lines += [f"wrong{number}_clock = {clock}", f"wrong{number}_code = {code}",
                  f"wrong{number}_expected = {expected}", f"wrong{number}_ready = 1"]
    return "\n".join(lines) + "\n"


def sensor_text(kohm, picofarads, wrong=0):
    return (f"source_kohm = {kohm}\noutside_pf = {picofarads}\nlevel_lsb = 2.94\nkick_lsb = 0.05\n"
            f"kick_before_lsb = 0.02\nwrong_codes = {wrong}\n")


def write(folder, name, text):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


@pytest.fixture
def record(tmp_path, capsys):
    out = tmp_path / "out"
    (out / "codes" / "spec" / "source_codes").mkdir(parents=True)
    (out / "sensor" / "spec" / "sensor_kick").mkdir(parents=True)
    (out / "run_stamp").write_text("abc1234 0 2027-01-03\n")

    def add_codes(corner, value, text):
        write(out / "codes" / "spec" / "source_codes" / f"{corner}_rsrc_{value}", "post.log", text)

    def add_pins(corner, text=PINS):
        write(out / "pin_cap" / "spec" / "pin_cap" / corner, "command.log", text)

    def add_sensor(corner, value, outside, text):
        write(out / "sensor" / "spec" / "sensor_kick" / f"{corner}_cext_{outside}_rsrc_{value}", "command.log", text)

    def run():
        code = source_impedance.main([str(out), "make source-impedance"] + [f"--corner={c}" for c in CORNERS])
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return add_codes, add_pins, add_sensor, run


def complete(add_codes, add_pins, add_sensor, wrong_at_10k=((3, 0, 1),)):
    for corner in CORNERS:
        for value in ("1k", "2k", "5k"):
            add_codes(corner, value, codes_text())
        add_codes(corner, "10k", codes_text(wrong_at_10k if corner == "ss_1v62_0C" else ()))
        add_pins(corner)
        add_sensor(corner, "10k", "0.0", sensor_text(10, 0, wrong=10))
        add_sensor(corner, "10k", "100p", sensor_text(10, 100))


def test_wrong_codes_and_the_largest_source(record):
    add_codes, add_pins, add_sensor, run = record
    complete(add_codes, add_pins, add_sensor)
    code, text, _ = run()
    assert code == 0
    assert "- ss_1v62_0C, 10 kOhm: clock 3 read 0 for 1." in text
    assert "On these steps of 1 LSB every code is right at every corner up to 5 kOhm, and the limit lies below 10 kOhm." in text
    assert "     - 1 of 30" in text and "     - 10 of 10" in text
    assert "Every run printed its figures." in text


def test_resistances_sort_by_value_not_by_name(record):
    add_codes, add_pins, add_sensor, run = record
    complete(add_codes, add_pins, add_sensor, wrong_at_10k=())
    code, text, _ = run()
    header = text.split("   * - Corner\n", 1)[1].split("   * -", 1)[0]
    assert [line.strip("- ").strip() for line in header.splitlines() if line.strip()] == \
        ["1 kOhm", "2 kOhm", "5 kOhm", "10 kOhm"]
    assert "up to 10 kOhm." in text


def test_failed_runs_are_listed(record):
    add_codes, add_pins, add_sensor, run = record
    complete(add_codes, add_pins, add_sensor)
    add_codes("ss_1v62_0C", "20k", "post codes: vector code2 is missing\n")
    code, text, _ = run()
    assert code == 1
    assert "source_codes at ss_1v62_0C, 20 kOhm: post.log: post codes: vector code2 is missing" in text
    assert "source_codes at tt_1v80_27C, 20 kOhm: not run" in text


def test_unlisted_wrong_code_fails(record):
    add_codes, add_pins, add_sensor, run = record
    complete(add_codes, add_pins, add_sensor)
    add_codes("tt_1v80_27C", "20k", "code_errors = 1\nconversions = 30\n")
    code, text, error = run()
    assert code == 1 and not text
    assert "not listed" in error


def test_sensor_folder_and_figures_must_agree(record):
    add_codes, add_pins, add_sensor, run = record
    complete(add_codes, add_pins, add_sensor)
    add_sensor("tt_1v80_27C", "1k", "0.0", sensor_text(10, 0))
    code, text, error = run()
    assert code == 1 and not text
    assert "other than its folder's" in error
