import pathlib
import re
import subprocess

import pytest

from onarampstretch import tester
from onarampstretch.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
DECK = pathlib.Path(__file__).parent.parent / "benches" / "tester.sp"


def case(name):
    return (CASES / name).read_text()


def good_logs():
    return [case(f"tester_batch{batch}.log") for batch in range(6)]


# The cases hold codes of 36, 35, 35, 35 about 4.5 ns and 60, 59, 59, 59 about 7.5 ns,
# so the calibration is exactly 8 codes/ns and -0.75 codes. Density codes are
# round(8 T - 0.75), ATEST is CAP less 154.4 mV, CAP rises 64.5 mV/ns.

def test_calibration_known_answer():
    values, _ = tester.figures(good_logs())
    assert values["gain_codes_per_ns"] == pytest.approx(8.0, abs=1e-3)
    assert values["offset_codes"] == pytest.approx(-0.75, abs=1e-3)
    assert values["code_step_ps"] == pytest.approx(125.0, abs=0.02)


def test_calibration_takes_the_interval_at_the_pins():
    # TSTART 29 ps early at the pins lengthens every interval by 29 ps: the gain stays, the
    # offset moves by the gain times 29 ps, and the density errors stay as they were
    def early(text):
        return re.sub(r" tstart (\S+) ", lambda match: f" tstart {float(match[1]) - 0.029:.6g} ", text)

    values, _ = tester.figures(good_logs())
    shifted, _ = tester.figures([early(text) for text in good_logs()])
    assert shifted["gain_codes_per_ns"] == pytest.approx(8.0, abs=1e-3)
    assert shifted["offset_codes"] == pytest.approx(-0.75 - 8.0 * 0.029, abs=1e-3)
    assert shifted["density_error_lsb"] == pytest.approx(values["density_error_lsb"], abs=1e-5)


def test_tdo_matches_code_in_the_cases():
    values, records = tester.figures(good_logs())
    assert values["tdo_mismatches"] == 0
    assert [tester.serial_value(record["tdo"]) for record in records] == [record["code"] for record in records]


def test_density_known_answer():
    values, records = tester.figures(good_logs())
    density = [record for record in records if record["batch"] in tester.DENSITY_BATCHES]
    assert values["density_conversions"] == 16
    assert [record["code"] for record in density[:4]] == [37, 57, 55, 40]
    assert values["density_error_lsb"] <= 0.5
    assert values["overflows"] == 0
    assert values["hold_missing"] == 0


def test_atest_known_answer():
    values, _ = tester.figures(good_logs())
    assert values["atest_mv_per_ns"] == pytest.approx(64.5, abs=1e-3)
    assert values["follower_drop_mv"] == pytest.approx(154.4, abs=1e-3)
    assert values["atest_settling_mv"] == pytest.approx(0.31, abs=1e-3)
    assert values["atest_low_v"] == pytest.approx(0.5 + 0.0645 * 4.5 - 0.1544, abs=1e-5)


def test_serial_value_reads_the_first_bit_as_msb():
    assert tester.serial_value([1, 0, 0, 0, 0, 0, 0]) == 64
    assert tester.serial_value([0, 0, 0, 0, 0, 0, 1]) == 1
    assert tester.serial_value([0, 1, 0, 0, 0, 1, 1]) == 35


def test_lsb_first_bits_are_counted_as_mismatches():
    logs = good_logs()
    logs[2] = case("tester_lsb_first.log")
    values, _ = tester.figures(logs)
    # none of 37, 57, 55 and 40 reads the same both ways in seven bits
    assert values["tdo_mismatches"] == 4


def test_a_garbled_record_fails():
    logs = good_logs()
    logs[3] = case("tester_garbled.log")
    with pytest.raises(MeasurementError, match="garbled"):
        tester.figures(logs)


def test_a_missing_slot_fails():
    logs = good_logs()
    logs[4] = case("tester_missing_slot.log")
    with pytest.raises(MeasurementError, match="no record of slots"):
        tester.figures(logs)


def test_a_missing_log_fails():
    with pytest.raises(MeasurementError, match="no log of batches"):
        tester.figures(good_logs()[:5])


def test_a_batch_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        tester.figures(good_logs() + [case("tester_batch5.log")])


def test_an_empty_log_fails():
    with pytest.raises(MeasurementError, match="no batch record"):
        tester.parse_log("")


def test_an_interval_off_its_schedule_fails():
    logs = good_logs()
    logs[0] = logs[0].replace("tstart 8.58648 ", "tstart 8.78648 ")
    assert logs[0] != good_logs()[0]
    with pytest.raises(MeasurementError, match="scheduled"):
        tester.figures(logs)


def test_a_non_bit_on_tdo_fails():
    logs = good_logs()
    logs[2] = logs[2].replace("tdo 0 1 0 0 1 0 1", "tdo 0 1 0 0 1 0 0.5")
    with pytest.raises(MeasurementError, match="no bit"):
        tester.figures(logs)


def test_the_deck_holds_the_delay_table():
    deck = DECK.read_text()
    for line in tester.deck_parameters():
        assert line in deck


def test_density_delays_are_fixed_and_in_range():
    first, second = tester.density_delays(), tester.density_delays()
    assert first == second
    low, high = tester.DENSITY_RANGE_NS
    assert all(low <= delay <= high for delays in first for delay in delays)
    assert len({delay for delays in first for delay in delays}) == 16


def test_main_prints_the_figures(tmp_path, capsys):
    for batch, text in enumerate(good_logs()):
        folder = tmp_path / "spec" / "tester" / f"tt_batch_{batch}.0"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    assert tester.main([str(tmp_path), "--no-model"]) == 0
    printed = capsys.readouterr().out
    assert "tdo_mismatches = 0" in printed
    assert "gain_codes_per_ns = 8" in printed


def test_main_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(SystemExit, match="no run.log"):
        tester.main([str(tmp_path), "--no-model"])


def test_model_call(monkeypatch, capsys):
    seen = {}

    def fake_run(command, **options):
        seen["command"] = command
        return subprocess.CompletedProcess(command, 0, "inl_lsb = 0.2\n", "")

    monkeypatch.setattr(tester.subprocess, "run", fake_run)
    assert tester.run_model(8.0, -0.75, "params.json") == 0
    assert seen["command"][1:] == ["-m", "onarampstretch.model", "--corner", "tt", "--events", "100000",
                                   "--params", "params.json", "--calibration", "8,-0.75"]
    assert "inl_lsb = 0.2" in capsys.readouterr().out
