import dataclasses
import json
import math
import pathlib
import re

import numpy as np
import pytest

from onarampstretch import model, model_bench
from onarampstretch.model import ModelError
from onarampstretch.model_bench import BenchError

CASES = pathlib.Path(__file__).parent / "cases"

# Intervals away from every code boundary of the ideal converter (125 ps steps)
INTERVALS = 4.0 + 0.125 * np.arange(32) + 0.06


def ideal(**changes):
    """100 uA into 1.5 pF, I/32 out, nothing else: 32 times stretch and 125 ps codes."""
    values = dict(corner="tt", clock_period_ns=4.0, capture_offset_ns=0.05, cap_pf=1.5, charge_slope_ua=100.0,
                  charge_offset_fc=0.0, residual_intervals_ns=(4.0, 8.0), residual_fc=(0.0, 0.0),
                  rundown_levels_mv=(0.0, 600.0), rundown_current_ua=(3.125, 3.125), rundown_start_ns=0.0,
                  trip_mv=0.0, comparator_delay_ns=0.0, timing_noise_ps=0.0)
    values.update(changes)
    return model.Parameters(**values)


def ideal_codes(intervals, stretch=32.0, shift=0.0):
    return np.floor(np.asarray(intervals) * stretch / 4.0 + shift).astype(int) + model.LATENCY_CYCLES


# equations on an ideal converter

def test_latency_of_the_controller_is_one_cycle():
    assert model.LATENCY_CYCLES == 1


def test_ideal_parameters_give_the_ideal_quantiser():
    assert np.array_equal(model.codes(ideal(), INTERVALS), ideal_codes(INTERVALS))


def test_ideal_peak_is_charge_over_capacitance():
    assert model.peak_mv(ideal(), 6.0) == pytest.approx(400.0)


def test_ideal_rundown_is_32_times_the_interval():
    assert model.trip_ns(ideal(), 6.0) == pytest.approx(192.0, abs=1e-6)


def test_twice_the_rundown_current_halves_the_stretch():
    doubled = ideal(rundown_current_ua=(6.25, 6.25))
    assert np.array_equal(model.codes(doubled, INTERVALS), ideal_codes(INTERVALS, stretch=16.0))
    assert not np.array_equal(model.codes(doubled, INTERVALS), ideal_codes(INTERVALS))


def test_twice_the_charge_current_doubles_the_stretch():
    doubled = ideal(charge_slope_ua=200.0)
    assert np.array_equal(model.codes(doubled, INTERVALS[:8]), ideal_codes(INTERVALS[:8], stretch=64.0))


# One LSB of charge is 100 uA for 125 ps, 12.5 fC, or 8.333 mV on 1.5 pF, or 4 ns of rundown.
@pytest.mark.parametrize("change, shift", [
    ({"charge_offset_fc": 12.5}, 1),
    ({"charge_offset_fc": -12.5}, -1),
    ({"trip_mv": 12.5 / 1.5}, -1),
    ({"trip_mv": -12.5 / 1.5}, 1),
    ({"comparator_delay_ns": 4.0}, 1),
    ({"comparator_delay_ns": -4.0}, -1),
    ({"rundown_start_ns": 4.0}, 1),
    ({"rundown_start_ns": -4.0}, -1),
    ({"residual_fc": (12.5, 12.5)}, 1),
])
def test_each_offset_moves_the_codes_by_its_sign(change, shift):
    assert np.array_equal(model.codes(ideal(**change), INTERVALS), ideal_codes(INTERVALS, shift=shift))


def test_rundown_through_a_sloped_current_matches_the_logarithm():
    # I = 3 uA + 1 nA/mV * V, so t = C / b * ln(I(high) / I(low))
    sloped = ideal(rundown_levels_mv=(0.0, 500.0), rundown_current_ua=(3.0, 3.5))
    expected = 1.5 / 0.001 * math.log((3.0 + 0.001 * 400) / (3.0 + 0.001 * 20))
    assert model.discharge_ns(sloped, 400.0, 20.0) == pytest.approx(expected, rel=1e-6)


def test_rundown_current_is_held_beyond_the_measured_levels():
    sloped = ideal(rundown_levels_mv=(100.0, 200.0), rundown_current_ua=(3.0, 3.5))
    assert model.discharge_ns(sloped, 90.0, -10.0) == pytest.approx(1.5 * 100 / 3.0, rel=1e-6)
    assert model.discharge_ns(sloped, 400.0, 300.0) == pytest.approx(1.5 * 100 / 3.5, rel=1e-6)


def test_count_starts_one_cycle_late_and_stops_at_the_limit():
    code, overflow = model.count(ideal(), [0.5, 3.9, 4.1, 520.0])
    assert list(code) == [1, 1, 2, model.COUNT_LIMIT]
    assert list(overflow) == [False, False, False, True]


def test_an_interval_that_leaves_cap_below_the_trip_is_refused():
    with pytest.raises(ModelError):
        model.trip_ns(ideal(charge_offset_fc=-1000.0), 4.0)


# code density, INL and DNL

def test_arrivals_span_one_clock_period_after_the_capture_offset():
    intervals = model.arrivals(ideal(capture_offset_ns=0.1), 10000)
    assert intervals.min() >= 4.1 and intervals.max() < 8.1
    assert intervals.max() - intervals.min() > 3.99


def test_arrivals_and_noise_repeat_with_their_seeds():
    parameters = ideal(timing_noise_ps=15.0)
    first = model.noisy_codes(parameters, model.arrivals(parameters, 5000))
    second = model.noisy_codes(parameters, model.arrivals(parameters, 5000))
    assert np.array_equal(first, second)


def test_end_codes_are_left_out_of_the_density():
    inner, hits = model.code_density(np.array([10, 11, 11, 12, 12, 13, 14, 14, 14]))
    assert list(inner) == [11, 12, 13]
    assert list(hits) == [2, 2, 1]


def test_a_missing_code_counts_as_minus_one_lsb():
    inner, hits = model.code_density(np.array([10, 11, 11, 13, 13, 14]))
    dnl, _ = model.linearity(hits)
    assert list(inner) == [11, 12, 13]
    assert dnl[1] == pytest.approx(-1.0)


def test_dnl_and_inl_of_planted_hits():
    dnl, inl = model.linearity([100, 110, 90, 100])
    assert dnl == pytest.approx([0.0, 0.1, -0.1, 0.0])
    assert inl == pytest.approx([0.0, 0.1, 0.0, 0.0])


def test_inl_ends_at_zero():
    _, inl = model.linearity([120, 80, 95, 105, 130])
    assert inl[-1] == pytest.approx(0.0, abs=1e-12)


def test_ideal_quantiser_on_an_even_grid_has_no_dnl_or_inl():
    intervals = 4.05 + 4.0 * (np.arange(320000) + 0.5) / 320000
    inner, hits = model.code_density(model.codes(ideal(), intervals))
    dnl, inl = model.linearity(hits)
    assert model.worst(dnl) < 1e-3
    assert model.worst(inl) < 1e-3


# 3300 hits a code leave a DNL of about 0.017 rms, and its running sum wanders by a few times that
def test_ideal_quantiser_from_random_arrivals_is_near_zero():
    result = model.density(ideal(), 100000)
    assert result.dnl_lsb < 0.07
    assert result.inl_lsb < 0.1


def test_timing_noise_alone_adds_no_nonlinearity():
    result = model.density(ideal(timing_noise_ps=40.0), 100000)
    assert result.trim == 2
    assert result.dnl_lsb < 0.07
    assert result.inl_lsb < 0.1


def test_codes_thinned_by_the_noise_are_trimmed_from_both_ends():
    inner, hits = model.code_density(np.array([9, 10, 11, 11, 12, 12, 13, 14, 14, 15]), trim=1)
    assert list(inner) == [11, 12, 13]
    assert list(hits) == [2, 2, 1]


def test_planted_quadratic_code_curve_gives_its_bow():
    # code = floor(g(T)) with g(T) = 8 T - 0.125 (T - 4)(T - 8): the same end points as 8 T,
    # bowed up by 0.5 LSB at 6 ns. The inner codes span 30 of the 32 codes, and a bow goes
    # with the square of its span, so they see 0.5 (30 / 32)^2 = 0.439 LSB.
    def curve(interval):
        return 8 * interval - 0.125 * (interval - 4) * (interval - 8)

    def inverse(code):
        # 0.125 T^2 - 7.5 T... solved for T on the rising branch
        a, b, c = -0.125, 8 + 1.5, -0.125 * 32 - code
        return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)

    intervals = 4.0 + 4.0 * (np.arange(800000) + 0.5) / 800000
    inner, hits = model.code_density(np.floor(curve(intervals)).astype(int))
    dnl, inl = model.linearity(hits)

    widths = inverse(inner + 1.0) - inverse(inner.astype(float))
    expected_dnl = widths / widths.mean() - 1
    assert dnl == pytest.approx(expected_dnl, abs=2e-3)
    assert inl == pytest.approx(np.cumsum(expected_dnl), abs=5e-3)
    assert model.worst(inl) == pytest.approx(0.5 * (30 / 32) ** 2, abs=0.01)
    assert model.worst(dnl) == pytest.approx(max(abs(expected_dnl)), abs=2e-3)


@pytest.mark.parametrize("values", [[0.2, -0.5], [-0.5, 0.2], [0.5, -0.2], [-0.2, 0.5]])
def test_worst_is_the_largest_magnitude_in_either_order(values):
    assert model.worst(values) == pytest.approx(0.5)


def test_worst_of_nothing_is_refused():
    with pytest.raises(ModelError):
        model.worst([])
    with pytest.raises(ModelError):
        model.worst([0.1, math.nan])


def test_calibration_error_of_the_exact_line_is_half_a_code_at_most():
    parameters = ideal()
    intervals = model.arrivals(parameters, 100000)
    code = model.codes(parameters, intervals)
    # the ideal converter's mean T of code k is (k - 1 + 0.5) / 8 ns, so this line fits exactly
    assert model.calibration_error(intervals, code, 8.0, 0.5) < 0.02
    assert model.calibration_error(intervals, code, 8.0, 1.5) == pytest.approx(1.0, abs=0.02)


# parameter files

def test_parameters_go_through_json_unchanged(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(model.to_dict(ideal())))
    assert model.load(path) == ideal()


def test_the_stored_parameter_case_loads():
    parameters = model.load(CASES / "model_params_tt.json")
    assert parameters.corner == "tt"
    assert 120 < model.code_step_ps(parameters) < 130


def test_a_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        model.load(tmp_path / "absent.json")


def test_a_garbled_parameter_file_is_refused():
    with pytest.raises(ModelError, match="not JSON"):
        model.load(CASES / "model_params_garbled.json")


@pytest.mark.parametrize("change", [
    {"cap_pf": None},
    {"cap_pf": "1.5"},
    {"cap_pf": float("nan")},
    {"cap_pf": -1.5},
    {"charge_slope_ua": 0.0},
    {"rundown_current_ua": [3.0]},
    {"rundown_current_ua": [3.0, -3.0]},
    {"rundown_levels_mv": [600.0, 0.0]},
    {"residual_fc": "0, 0"},
    {"timing_noise_ps": -1.0},
    {"capture_offset_ns": 4.5},
])
def test_a_bad_parameter_is_refused(change):
    values = model.to_dict(ideal())
    values.update(change)
    with pytest.raises(ModelError):
        model.from_dict(values)


def test_a_parameter_left_out_is_named():
    values = model.to_dict(ideal())
    del values["trip_mv"]
    with pytest.raises(ModelError, match="trip_mv"):
        model.from_dict(values)


# command line

def test_command_line_prints_the_figures_and_the_tester_error(capsys):
    model.main(["--corner", "tt", "--events", "20000", "--params", str(CASES / "model_params_tt.json"),
                "--calibration", "7.9,1.7", "--no-plot"])
    out = capsys.readouterr().out
    for name in ("inl_lsb", "dnl_lsb", "tester_cal_error_lsb"):
        assert any(line.startswith(f"{name} = ") for line in out.splitlines())


def test_command_line_refuses_parameters_of_another_corner():
    with pytest.raises(SystemExit):
        model.main(["--corner", "ss", "--params", str(CASES / "model_params_tt.json")])


def test_command_line_refuses_a_garbled_calibration():
    with pytest.raises(SystemExit):
        model.main(["--params", str(CASES / "model_params_tt.json"), "--calibration", "8"])


def write_values(folder, corner, rows):
    table = folder / corner / "spec" / "values.csv"
    table.parent.mkdir(parents=True)
    table.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},LSB,configured\n"
                                                           for row, where, value in rows))


def test_agreement_is_read_for_each_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    write_values(tmp_path / "out", "ss_cold", [("inl", "ss_cold", 0.07), ("model_agreement", "ss_cold", 1)])
    write_values(tmp_path / "out", "ss_hot", [("model_agreement", "ss_hot", 0), ("dnl", "ss_hot", 0.3)])
    assert model.agreement_figures(["ss_cold", "ss_hot"], "out") == {"ss_cold": 1.0, "ss_hot": 0.0}


def test_agreement_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(ModelError):
        model.agreement_figures(["tt"], "out")
    write_values(tmp_path / "out", "tt", [("inl", "tt", 0.07), ("model_agreement", "ss_hot", 1)])
    with pytest.raises(ModelError):
        model.agreement_figures(["tt"], "out")


@pytest.mark.parametrize("value, wanted", [("", False), ("0", False), ("1", True)])
def test_blocks_only_is_asked_by_name(monkeypatch, value, wanted):
    monkeypatch.setenv(model_bench.BLOCKS_ONLY, value)
    assert model_bench.blocks_only() is wanted


def test_blocks_only_refuses_another_value(monkeypatch):
    monkeypatch.setenv(model_bench.BLOCKS_ONLY, "yes")
    with pytest.raises(BenchError):
        model_bench.blocks_only()


def test_plot_is_a_small_png(tmp_path):
    pytest.importorskip("matplotlib")
    path = tmp_path / "density.png"
    model.plot([model.density(ideal(), 20000)], path)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 800


# bench logs

def test_results_are_read_from_the_log():
    found = model_bench.results("result capture_offset_ns 0.0312\nother 1\n", "gate", ["capture_offset_ns"])
    assert found == {"capture_offset_ns": pytest.approx(0.0312)}


@pytest.mark.parametrize("text", ["", "result capture_offset_ns\n", "result capture_offset_ns nan\n",
                                  "result capture_offset_ns 0.03x\n",
                                  "result capture_offset_ns 0.03\nresult capture_offset_ns 0.04\n"])
def test_a_missing_or_garbled_result_is_refused(text):
    with pytest.raises(BenchError):
        model_bench.results(text, "gate", ["capture_offset_ns"])


@pytest.mark.parametrize("line", ["Error: measure  crossing  when(WHEN) : out of interval",
                                  " meas tran crossing when u=0.0 fall=1 failed!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                                  "error: CHG was low before the stop edge"])
def test_an_ngspice_failure_in_a_log_is_refused(line):
    with pytest.raises(BenchError):
        model_bench.check_log("core", f"result known_charge_step_mv 364\n{line}\n")


def test_a_nonzero_exit_is_refused():
    with pytest.raises(BenchError):
        model_bench.check_log("core", "", 1)


def test_the_stored_core_log_gives_its_tables():
    text = (CASES / "model_core.log").read_text()
    intervals, held = model_bench.charge_table(text)
    levels, times = model_bench.rundown_table(text)
    assert len(intervals) == len(held) >= 3
    assert np.all(np.diff(held) > 0)
    assert levels[0] > levels[-1] and times[0] < times[-1]


def test_a_charge_run_caught_by_another_edge_is_refused():
    text = (CASES / "model_core_other_edge.log").read_text()
    with pytest.raises(BenchError, match="interval"):
        model_bench.charge_table(text)


def test_a_garbled_rundown_record_is_refused():
    text = (CASES / "model_core.log").read_text().replace("rundown_point 100 ", "rundown_point 100 x")
    with pytest.raises(BenchError):
        model_bench.rundown_table(text)


def test_the_stored_logs_give_parameters_that_meet_their_own_rundown(monkeypatch):
    monkeypatch.setattr(model_bench.noise, "figures", lambda folder: {"jitter_ps": 14.0})
    logs = {name: (CASES / f"model_{name}.log").read_text() for name in ("gate", "core", "comp")}
    slope = model_bench.ramp_slope(logs["core"])
    parameters = model_bench.parameters("tt", logs, slope, CASES)
    core = model_bench.results(logs["core"], "core", ["rundown_interval_ns", "cmp_fall_ns"])
    levels, times = model_bench.rundown_table(logs["core"])

    # the model's time to the rundown's last crossing is the measured one
    peak = model.peak_mv(parameters, core["rundown_interval_ns"])
    to_last = parameters.rundown_start_ns + model.discharge_ns(parameters, peak, levels[-1])
    assert to_last == pytest.approx(times[-1], abs=0.05)

    # and its comparator trip is within a tenth of a code of the one in the core deck
    assert model.trip_ns(parameters, core["rundown_interval_ns"]) == pytest.approx(core["cmp_fall_ns"], abs=0.4)


def test_a_channel_log_with_a_missing_conversion_is_refused():
    text = (CASES / "model_channel.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("conversion 3 "))
    with pytest.raises(BenchError):
        model_bench.channel_codes(cut)


def test_a_channel_conversion_caught_by_another_edge_is_refused():
    text = (CASES / "model_channel.log").read_text()
    later = re.sub(r"(conversion 2 start \S+ photon )(\S+)", lambda found: f"{found[1]}{float(found[2]) + 4:.4f}", text)
    assert later != text
    with pytest.raises(BenchError, match="interval"):
        model_bench.channel_codes(later)


def test_the_stored_channel_log_gives_five_rising_codes():
    intervals, codes, trips = model_bench.channel_codes((CASES / "model_channel.log").read_text())
    assert intervals == pytest.approx([4.2, 5.1, 6.0, 6.9, 7.8], abs=0.05)
    assert np.all(np.diff(codes) > 0)
    assert np.all(np.diff(trips) > 0)


def test_agreement_is_the_worst_code_difference():
    parameters = ideal()
    intervals = np.array([4.26, 5.16, 6.06, 6.96, 7.86])
    exact = model.codes(parameters, intervals)
    assert model_bench.agreement(parameters, intervals, exact)[0] == 0
    assert model_bench.agreement(parameters, intervals, exact + np.array([0, 1, 0, -2, 0]))[0] == 2


def test_a_deck_that_includes_a_netlist_cell_leaves_that_file_out(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt core a b\nR1 a b 1\n.ends\n")
    (tmp_path / "other.spice").write_text(".subckt other a b\nR1 a b 1\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include cell.spice\n.include other.spice\nX1 1 0 core\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nR1 a b 2\n.ends\n")
    text = model_bench.assemble(tmp_path / "deck.sp", tmp_path / "header.spice", netlist, tmp_path, [".param x=1"])
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{netlist}"']
    assert ".subckt other a b" in lines and ".subckt core a b" not in lines
    assert lines[-2:] == [".param x=1", ".end"]


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        model_bench.main()


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        ideal().cap_pf = 2.0


def test_the_stored_parameters_meet_an_accurate_transistor_run():
    # Block decks and channel at tt on the same netlists, the channel at the block decks' reltol
    parameters = model.load(CASES / "model_params_tt.json")
    intervals, codes, trips = model_bench.channel_codes((CASES / "model_channel_accurate.log").read_text())
    assert np.array_equal(model.codes(parameters, intervals), codes)
    assert model.worst(model.trip_ns(parameters, intervals) - trips) / parameters.clock_period_ns < 0.05
