import math

import pytest

from onarampstretch import noise
from onarampstretch.noise import (NoiseError, band_power, input_referred_rms, read_scalars, read_spectrum,
                                  reset_noise_rms, sine_integral, window_charge_variance, window_weight, worst)


def log_grid(start, stop, per_decade=20):
    decades = math.log10(stop / start)
    count = round(decades * per_decade)
    return [start * 10 ** (decades * index / count) for index in range(count + 1)]


def write_spectrum(path, frequencies, columns):
    names = list(columns)
    lines = [" ".join(["frequency", *names])]
    for index, frequency in enumerate(frequencies):
        lines.append(" ".join(f"{value:.10e}" for value in [frequency] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


# sine integral and window weight

def test_sine_integral_known_values():
    assert sine_integral(math.pi) == pytest.approx(1.851937052, abs=1e-7)
    assert sine_integral(1.0) == pytest.approx(0.946083070, abs=1e-7)
    assert sine_integral(10.0) == pytest.approx(1.658347594, abs=1e-6)
    assert sine_integral(1e6) == pytest.approx(math.pi / 2, abs=1e-5)
    assert sine_integral(-2.0) == pytest.approx(-sine_integral(2.0))


def test_sine_integral_is_continuous_where_the_method_changes():
    assert sine_integral(4.0 + 1e-9) == pytest.approx(sine_integral(4.0), abs=1e-6)


def test_window_weight_tends_to_half_the_window():
    assert window_weight(1e13, 8e-9) == pytest.approx(4e-9, rel=1e-4)


def test_window_weight_is_window_squared_times_frequency_at_low_frequency():
    assert window_weight(1e3, 8e-9) == pytest.approx(64e-18 * 1e3, rel=1e-4)


# known answer: white current noise over a window

def test_white_current_noise_over_a_window_gives_half_density_times_window():
    density = 2e-12
    window = 8e-9
    frequencies = log_grid(1e3, 1e13)
    variance = window_charge_variance(frequencies, [density] * len(frequencies), window)
    assert variance == pytest.approx(density ** 2 * window / 2, rel=0.01)


def test_white_noise_variance_grows_with_the_window():
    frequencies = log_grid(1e3, 1e13)
    short = window_charge_variance(frequencies, [1e-12] * len(frequencies), 8e-9)
    long = window_charge_variance(frequencies, [1e-12] * len(frequencies), 256e-9)
    assert long / short == pytest.approx(32, rel=0.01)


def test_band_power_of_white_and_flicker_noise():
    frequencies = log_grid(1e3, 1e9)
    assert band_power(frequencies, [3e-9] * len(frequencies)) == pytest.approx(9e-18 * (1e9 - 1e3), rel=1e-9)
    flicker = [math.sqrt(1e-12 / frequency) for frequency in frequencies]
    assert band_power(frequencies, flicker) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


def test_input_referred_noise_divides_by_the_low_frequency_gain():
    frequencies = log_grid(1e3, 1e6)
    output = [4e-9] * len(frequencies)
    rms = input_referred_rms(frequencies, output, [2e-9] * len(frequencies))
    assert rms == pytest.approx(4e-9 * math.sqrt(1e6 - 1e3) / 2, rel=1e-9)


def test_reset_noise_is_kt_over_c():
    assert reset_noise_rms(27.0, 1.5e-12) == pytest.approx(52.5e-6, rel=0.01)
    with pytest.raises(NoiseError):
        reset_noise_rms(27.0, 0.0)


# worst of two levels

def test_worst_in_both_orders():
    assert worst([0.2e-3, 0.5e-3]) == pytest.approx(0.5e-3)
    assert worst([0.5e-3, 0.2e-3]) == pytest.approx(0.5e-3)


def test_worst_of_nothing_fails():
    with pytest.raises(NoiseError):
        worst([])


def test_worst_source_level_is_picked_in_both_orders(tmp_path):
    frequencies = log_grid(1e3, 1e11)

    def folder(first, second):
        for name, density in zip(noise.CHARGE_FILES, (first, second)):
            write_spectrum(tmp_path / name, frequencies, {"onoise_spectrum": [density] * len(frequencies)})
        for name in noise.RUNDOWN_FILES:
            write_spectrum(tmp_path / name, frequencies, {"onoise_spectrum": [1e-13] * len(frequencies)})
        write_spectrum(tmp_path / noise.COMPARATOR_FILE, frequencies,
                       {"onoise_spectrum": [1e-9] * len(frequencies), "inoise_spectrum": [1e-9] * len(frequencies)})
        (tmp_path / noise.SCALAR_FILE).write_text(
            "cap_f = 1.5e-12\ncharge_a = 1.0e-04\nrundown_a = 3.125e-06\ntemp_c = 27\n")
        return noise.figures(tmp_path)

    expected = 2e-12 * math.sqrt(8e-9 / 2) / 1.5e-12 * 1e3
    assert folder(1e-12, 2e-12)["chg_noise_mv"] == pytest.approx(expected, rel=0.01)
    assert folder(2e-12, 1e-12)["chg_noise_mv"] == pytest.approx(expected, rel=0.01)


def test_jitter_is_the_root_sum_square_over_the_charge_slope(tmp_path):
    frequencies = log_grid(1e3, 1e11)
    for name in (*noise.CHARGE_FILES, *noise.RUNDOWN_FILES):
        write_spectrum(tmp_path / name, frequencies, {"onoise_spectrum": [1e-12] * len(frequencies)})
    write_spectrum(tmp_path / noise.COMPARATOR_FILE, frequencies,
                   {"onoise_spectrum": [2e-9] * len(frequencies), "inoise_spectrum": [1e-9] * len(frequencies)})
    (tmp_path / noise.SCALAR_FILE).write_text("cap_f = 1.5e-12\ncharge_a = 1.0e-04\nrundown_a = 3.125e-06\ntemp_c = 27\n")
    values = noise.figures(tmp_path)
    parts = [values[name] for name in ("cmp_noise_mv", "chg_noise_mv", "run_noise_mv", "reset_noise_mv")]
    assert values["slope_mv_ns"] == pytest.approx(66.67, rel=1e-3)
    assert values["jitter_ps"] == pytest.approx(math.sqrt(sum(p * p for p in parts)) / 66.667 * 1e3, rel=1e-3)


# missing and garbled files

def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_spectrum(tmp_path / "noise_cmp.txt", ("onoise_spectrum",))


def test_missing_scalar_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_scalars(tmp_path / "noise_scalars.txt")


@pytest.mark.parametrize("text", [
    "frequency onoise_spectrum\n1e3 2e-12\n2e3 x2e-12\n",
    "frequency onoise_spectrum\n1e3 2e-12\n2e3\n",
    "frequency onoise_spectrum\n1e3 2e-12\n2e3 nan\n",
    "frequency onoise_spectrum\n2e3 2e-12\n1e3 2e-12\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise_chg_low.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_spectrum(path, ("onoise_spectrum",))


def test_spectrum_without_its_column_fails(tmp_path):
    path = tmp_path / "noise_cmp.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n2e3 2e-9\n")
    with pytest.raises(NoiseError):
        read_spectrum(path, ("onoise_spectrum", "inoise_spectrum"))


def test_garbled_scalar_fails(tmp_path):
    path = tmp_path / "noise_scalars.txt"
    path.write_text("cap_f = 1.5e-12\ncharge_a = abc\nrundown_a = 3.1e-6\ntemp_c = 27\n")
    with pytest.raises(NoiseError):
        read_scalars(path)


def test_post_script_exits_on_an_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        noise.main()
    assert exit_info.value.code != 0
