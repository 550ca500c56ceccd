import pytest

from onarampstretch import accuracy
from onarampstretch.accuracy import AccuracyError


def log(rundown, run=53.8, seconds=60.0, points=3000, end=None):
    trip = run + rundown
    end = trip + 20 if end is None else end
    return (f"conversion photon 47.1 run {run} trip {trip} rundown {rundown} end {end}\n"
            f"Total analysis time (seconds) = {seconds}\n\nAccepted timepoints = {points}\n")


def write_setting(folder, rundowns, corner="tt", **kind):
    for case, rundown in enumerate(rundowns):
        run = folder / "spec" / "conversion" / f"{corner}_case_{case}.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log(rundown, **kind))
    return folder


REFERENCE = [134.4, 192.0, 249.6, 192.1, 192.3]


def test_read_log_known_answer():
    found = accuracy.read_log(log(187.5, seconds=72.9, points=2945, end=290.0), "run")
    assert found == {"rundown": 187.5, "end": 290.0, "seconds": 72.9, "points": 2945}


@pytest.mark.parametrize("text", [
    "",
    "conversion photon 47.1 run 53.8 trip 241.2\nTotal analysis time (seconds) = 1\nAccepted timepoints = 1\n",
    log(187.5).replace("Accepted timepoints = 3000", ""),
    log(187.5).replace("rundown 187.5", "rundown 18.75"),
    log(187.5) + log(187.5),
    log(187.5).replace("trip 241.3", "trip nan"),
    "error: the conversion left no photon, RUN or trip\n",
])
def test_read_log_garbled_fails(text):
    with pytest.raises(AccuracyError):
        accuracy.read_log(text, "run")


def test_compare_finds_worst_of_either_sign(tmp_path):
    reference = accuracy.read_setting(write_setting(tmp_path / "reference", REFERENCE))
    # rundown moves +0.1, -0.4 (worst), +0.2; repeats keep their difference to case 1 but for case 4
    shifted = [134.5, 191.6, 249.8, 191.7, 192.05]
    setting = accuracy.read_setting(write_setting(tmp_path / "setting", shifted))
    (rundown, rundown_at), (difference, difference_at) = accuracy.compare(setting, reference)
    assert rundown == pytest.approx(-0.4) and rundown_at == "tt case 1"
    assert difference == pytest.approx(0.15) and difference_at == "tt case 4"

    # the same moves in the other order
    swapped = accuracy.read_setting(write_setting(tmp_path / "swapped", [134.8, 191.9, 249.5, 192.0, 191.95]))
    (rundown, rundown_at), (difference, difference_at) = accuracy.compare(swapped, reference)
    assert rundown == pytest.approx(0.4) and rundown_at == "tt case 0"
    assert difference == pytest.approx(-0.25) and difference_at == "tt case 4"


def test_cost_is_mean_seconds_and_points_a_nanosecond(tmp_path):
    setting = accuracy.read_setting(write_setting(tmp_path / "setting", REFERENCE, seconds=40.0, points=4000, end=400.0))
    seconds, points = accuracy.cost(setting)
    assert seconds == pytest.approx(40.0)
    assert points == pytest.approx(10.0)


def test_missing_case_corner_or_folder_fails(tmp_path):
    with pytest.raises(AccuracyError):
        accuracy.read_setting(tmp_path / "none")
    short = write_setting(tmp_path / "short", REFERENCE[:4])
    with pytest.raises(AccuracyError):
        accuracy.read_setting(short)
    reference = accuracy.read_setting(write_setting(tmp_path / "reference", REFERENCE))
    other = accuracy.read_setting(write_setting(tmp_path / "other", REFERENCE, corner="ss_cold"))
    with pytest.raises(AccuracyError):
        accuracy.compare(other, reference)


def test_row_says_whether_within(tmp_path):
    reference = accuracy.read_setting(write_setting(tmp_path / "reference", REFERENCE))
    near = accuracy.read_setting(write_setting(tmp_path / "near", [value + 0.05 for value in REFERENCE]))
    far = accuracy.read_setting(write_setting(tmp_path / "far", [value + 0.5 for value in REFERENCE]))
    assert accuracy.row("near", near, reference).endswith("| yes |")
    assert accuracy.row("far", far, reference).endswith("| no |")


def test_a_failed_setting_is_a_row_and_a_failed_reference_stops(tmp_path, capsys):
    reference = write_setting(tmp_path / "reference", REFERENCE)
    broken = write_setting(tmp_path / "broken", REFERENCE)
    (broken / "spec" / "conversion" / "tt_case_2.0" / "run.log").write_text("error: the conversion left no photon, RUN or trip\n")
    accuracy.main([str(reference), str(broken)])
    out = capsys.readouterr().out
    assert "| broken | - | - | - | failed: " in out and out.rstrip().endswith("| no |")
    with pytest.raises(SystemExit):
        accuracy.main([str(broken), str(reference)])
