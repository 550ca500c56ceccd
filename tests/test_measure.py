import math

import pytest

from onarampstretch import channel_post
from onarampstretch.measure import (CALIBRATION_DELAYS_NS, CALIBRATION_OFFSETS_NS, INTERVALS_NS, MeasurementError,
                                    calibrate, calibrated_errors, code_step_ps, parse_log, rising_valid_codes,
                                    stop_edge_ns, worst_magnitude)


def ideal_code(interval_ns, gain=8.0, phase=0.0, offset=30):
    return offset + math.floor(gain * interval_ns + phase)


# code step

def test_code_step_of_a_32_times_stretch_is_125_ps():
    intervals = [4.2, 5.1, 6.0, 6.9, 7.8]
    rundowns = [32 * t + 17.0 for t in intervals]
    assert code_step_ps(intervals, rundowns) == pytest.approx(125.0, abs=1e-9)


def test_code_step_of_a_16_times_stretch_is_250_ps():
    intervals = [4.0, 8.0]
    assert code_step_ps(intervals, [64.0, 128.0]) == pytest.approx(250.0)


def test_code_step_refuses_a_falling_rundown():
    with pytest.raises(MeasurementError):
        code_step_ps([4.0, 8.0], [128.0, 64.0])


def test_code_step_needs_two_points():
    with pytest.raises(MeasurementError):
        code_step_ps([4.0], [128.0])


# stop edge and interval

def test_stop_edge_is_the_last_clock_edge_before_run():
    assert stop_edge_ns(1.1, 53.4) == pytest.approx(53.1)
    assert stop_edge_ns(1.1, 53.0) == pytest.approx(49.1)


def test_stop_edge_refuses_run_before_the_clock():
    with pytest.raises(MeasurementError):
        stop_edge_ns(10.0, 5.0)


# calibration

def test_calibration_recovers_gain_and_offset():
    gain, offset = calibrate([44, 44, 44, 44], [68, 68, 68, 68], 4.5, 7.5)
    assert gain == pytest.approx(8.0)
    assert offset == pytest.approx(8.0)


def test_calibration_refuses_swapped_delays():
    with pytest.raises(MeasurementError):
        calibrate([44] * 4, [68] * 4, 7.5, 4.5)


def test_calibration_refuses_falling_codes():
    with pytest.raises(MeasurementError):
        calibrate([68] * 4, [44] * 4, 4.5, 7.5)


def test_calibration_refuses_an_empty_delay():
    with pytest.raises(MeasurementError):
        calibrate([], [68], 4.5, 7.5)


def test_calibrated_error_sign_follows_the_code():
    errors = calibrated_errors([45, 43], [4.5, 4.5], 8.0, 8.0)
    assert errors == pytest.approx([1.0, -1.0])


# Listed miss: at a gain of 1.08 and a phase of 0.66 the 4.2 ns interval lands
# 0.675 LSB off the calibrated line, so the 0.66 LSB share of the design review
# is 0.015 LSB short. It stays as a strict expected failure and in signoff/pending.
@pytest.mark.xfail(strict=True, reason="worst case 0.675 LSB at gain 1.08, phase 0.66; listed in signoff/pending")
def test_ideal_quantiser_of_every_gain_and_phase_is_within_0_66_lsb():
    """Design review case: gain within 10 % and every phase leave an ideal quantiser within 0.66 LSB."""
    worst = 0.0
    for gain_step in range(201):
        gain = 8.0 * (0.9 + 0.2 * gain_step / 200)
        for phase_step in range(200):
            phase = phase_step / 200
            low = [ideal_code(CALIBRATION_DELAYS_NS[0] + o, gain, phase) for o in CALIBRATION_OFFSETS_NS]
            high = [ideal_code(CALIBRATION_DELAYS_NS[1] + o, gain, phase) for o in CALIBRATION_OFFSETS_NS]
            fitted_gain, offset = calibrate(low, high, *CALIBRATION_DELAYS_NS)
            codes = [ideal_code(t, gain, phase) for t in INTERVALS_NS]
            worst = max(worst, worst_magnitude(calibrated_errors(codes, INTERVALS_NS, fitted_gain, offset)))
    assert worst <= 0.66, f"worst calibrated error of an ideal quantiser {worst:.3f} LSB"


def test_ideal_quantiser_at_nominal_gain_is_within_half_an_lsb_and_a_bit():
    for phase_step in range(100):
        phase = phase_step / 100
        low = [ideal_code(4.5 + o, 8.0, phase) for o in CALIBRATION_OFFSETS_NS]
        high = [ideal_code(7.5 + o, 8.0, phase) for o in CALIBRATION_OFFSETS_NS]
        gain, offset = calibrate(low, high, 4.5, 7.5)
        codes = [ideal_code(t, 8.0, phase) for t in INTERVALS_NS]
        assert worst_magnitude(calibrated_errors(codes, INTERVALS_NS, gain, offset)) <= 0.66


# worst and valid codes

def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([0.2, -0.7]) == pytest.approx(0.7)
    assert worst_magnitude([-0.7, 0.2]) == pytest.approx(0.7)
    assert worst_magnitude([0.9, -0.1]) == pytest.approx(0.9)
    assert worst_magnitude([-0.1, 0.9]) == pytest.approx(0.9)


def test_worst_magnitude_refuses_nothing():
    with pytest.raises(MeasurementError):
        worst_magnitude([])


def test_valid_codes_count_rising_codes_only():
    assert rising_valid_codes([37, 44, 51, 58, 65], [False] * 5) == 5
    assert rising_valid_codes([37, 44, 44, 58, 65], [False] * 5) == 4
    assert rising_valid_codes([65, 58, 51, 44, 37], [False] * 5) == 1
    assert rising_valid_codes([37, None, 51, 127, 65], [False, False, False, True, False]) == 3


# log records

def conversion_line(slot, start, photon, run, trip, valid, code, overflow=0):
    return f"conversion {slot} start {start} photon {photon} run {run} trip {trip} valid {valid} code {code} overflow {overflow}"


def test_log_is_read_into_absolute_times():
    text = "\n".join(["clock 1.1", conversion_line(0, 40, 8.5, 13.4, 160.0, 175.0, 44),
                      conversion_line(1, 400, 5.5, 13.4, 230.0, 245.0, 68, 1)])
    clock, records = parse_log(text, 2)
    assert clock == pytest.approx(1.1)
    assert records[0]["photon"] == pytest.approx(48.5)
    assert records[1]["run"] == pytest.approx(413.4)
    assert records[0]["code"] == 44 and not records[0]["overflow"]
    assert records[1]["overflow"]


def test_log_with_a_missing_slot_fails():
    with pytest.raises(MeasurementError):
        parse_log("clock 1.1\n" + conversion_line(0, 40, 8.5, 13.4, 160.0, 175.0, 44), 2)


def test_log_without_clock_fails():
    with pytest.raises(MeasurementError):
        parse_log(conversion_line(0, 40, 8.5, 13.4, 160.0, 175.0, 44), 1)


def test_garbled_log_line_fails():
    with pytest.raises(MeasurementError):
        parse_log("clock 1.1\nconversion 0 start 40 photon x8.5 run", 1)
    with pytest.raises(MeasurementError):
        parse_log("clock 1.1\n" + conversion_line(0, 40, "nan", 13.4, 160.0, 175.0, 44), 1)
    with pytest.raises(MeasurementError):
        parse_log("clock 1.1\nconversion 0 unread\n" + conversion_line(0, 40, 8.5, 13.4, 160.0, 175.0, 44), 1)


def test_measure_that_found_nothing_fails():
    # A failed measure leaves -1 s, which lands far before the slot's start.
    with pytest.raises(MeasurementError):
        parse_log("clock 1.1\n" + conversion_line(0, 40, -1e9, 13.4, 160.0, 175.0, 44), 1)


# whole post script on a synthetic ideal channel

def synthetic_log(gain=8.0, phase=0.3, stretch=32.0, skip=None, extra_rundown=None, pin_offset=0.0,
                  slot_offset=None):
    lines = ["clock 1.025"]
    for slot, interval in enumerate(channel_post.SCHEDULE):
        start = 40.0 + 360.0 * slot
        edge = start + 13.025
        if slot == skip:
            lines.append(f"conversion {slot} no_valid")
            continue
        run = edge + 0.4
        trip = run + stretch * interval + 12.0 + (extra_rundown or {}).get(slot, 0.0)
        lines.append(conversion_line(slot, start, edge - interval - pin_offset - (slot_offset or {}).get(slot, 0.0) - start, run - start, trip - start,
                                     trip + 10.0 - start, ideal_code(interval, gain, phase)))
    return "\n".join(lines)


def test_post_script_on_an_ideal_channel():
    values = channel_post.figures(synthetic_log())
    assert values["valid_codes"] == 5
    assert values["code_step_ps"] == pytest.approx(125.0, rel=1e-3)
    assert values["cal_error_lsb"] <= 0.66
    assert values["repeat_rundown_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["repeat_code_change"] == 0
    assert [values[f"code_{n}"] for n in range(1, 6)] == [ideal_code(t, 8.0, 0.3) for t in INTERVALS_NS]


def test_post_script_takes_out_a_common_pin_offset():
    values = channel_post.figures(synthetic_log(pin_offset=0.1))
    assert values["valid_codes"] == 5
    assert values["pin_offset_ps"] == pytest.approx(100.0, abs=0.5)


def test_post_script_refuses_one_slot_off_at_the_pins():
    with pytest.raises(MeasurementError):
        channel_post.figures(synthetic_log(slot_offset={9: 0.05}))
    with pytest.raises(MeasurementError):
        channel_post.figures(synthetic_log(slot_offset={9: -0.05}))


def test_post_script_code_step_follows_the_stretch():
    assert channel_post.figures(synthetic_log(stretch=16.0))["code_step_ps"] == pytest.approx(250.0, rel=1e-3)


def test_post_script_counts_a_missing_interval_as_invalid():
    with pytest.raises(MeasurementError):
        channel_post.figures(synthetic_log(skip=10))


# second photon, judged on the rundown

@pytest.mark.parametrize("moves", [{13: 0.2, 14: -1.0}, {13: -1.0, 14: 0.2}])
def test_second_photon_takes_the_worst_rundown_move_in_lsb(moves):
    # 1 ns of rundown is a quarter of a clock period, so a quarter LSB
    values = channel_post.figures(synthetic_log(extra_rundown=moves))
    assert values["repeat_rundown_lsb"] == pytest.approx(0.25, rel=1e-6)


def test_second_photon_move_of_the_reference_counts_against_both():
    values = channel_post.figures(synthetic_log(extra_rundown={10: 0.8}))
    assert values["repeat_rundown_lsb"] == pytest.approx(0.2, rel=1e-6)


def test_second_photon_without_a_record_gives_no_figure():
    values = channel_post.figures(synthetic_log(skip=14))
    assert "repeat_rundown_lsb" not in values
    assert "repeat_code_change" not in values
