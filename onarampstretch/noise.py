"""Single-shot timing noise from the spectra that the noise bench wrote."""

import math
import os
import pathlib
import re
import sys

from .measure import finite_number

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# The longest charge (8 ns) and its rundown at I/32
CHARGE_WINDOW_S = 8e-9
RUNDOWN_WINDOW_S = 256e-9

COMPARATOR_FILE = "noise_cmp.txt"
CHARGE_FILES = ("noise_chg_low.txt", "noise_chg_high.txt")
RUNDOWN_FILES = ("noise_run_low.txt", "noise_run_high.txt")
SCALAR_FILE = "noise_scalars.txt"
SCALARS = ("cap_f", "charge_a", "rundown_a", "temp_c")


class NoiseError(Exception):
    """A spectrum or scalar is missing, garbled or out of its range."""


def _number(text, what):
    return finite_number(text, what, NoiseError)


def read_spectrum(path, columns):
    """Frequency and the named columns of a wrdata file (wr_vecnames, wr_singlescale)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no spectrum {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise NoiseError(f"{path.name}: a header and two rows are needed, found {len(rows)} lines")
    header = rows[0]
    wanted = ("frequency", *columns)
    if missing := [name for name in wanted if name not in header]:
        raise NoiseError(f"{path.name}: no column {', '.join(missing)} in the header {header}")
    table = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise NoiseError(f"{path.name} line {number}: {len(row)} fields under {len(header)} names")
        for name, text in zip(header, row):
            table[name].append(_number(text, f"{path.name} line {number}, {name}"))
    frequencies = table["frequency"]
    if frequencies[0] <= 0 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise NoiseError(f"{path.name}: frequencies must rise from above zero")
    for name in columns:
        if any(value < 0 for value in table[name]):
            raise NoiseError(f"{path.name}: negative density in {name}")
    return {name: table[name] for name in wanted}


SCALAR_LINE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")


def read_scalars(path, names=SCALARS):
    """The "name = value" lines that the deck printed into a file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no scalar file {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := SCALAR_LINE.match(line):
            values[match["name"]] = _number(match["value"], f"{path.name}: {match['name']}")
    if missing := [name for name in names if name not in values]:
        raise NoiseError(f"{path.name}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def sine_integral(x):
    """Si(x), the integral of sin(t)/t from 0 to x, to about 1e-7."""
    if x < 0:
        return -sine_integral(-x)
    if x <= 4.0:
        term, total, n = x, x, 0
        while abs(term) > 1e-17:
            n += 1
            term *= -x * x / ((2 * n) * (2 * n + 1))
            total += term / (2 * n + 1)
        return total
    # Rational approximations of the auxiliary functions f and g (Abramowitz and Stegun 5.2.38, 5.2.39)
    x2 = x * x
    f = ((((x2 + 38.027264) * x2 + 265.187033) * x2 + 335.677320) * x2 + 38.102495) / (
        ((((x2 + 40.021433) * x2 + 322.624911) * x2 + 570.236280) * x2 + 157.105423) * x)
    g = ((((x2 + 42.242855) * x2 + 302.757865) * x2 + 352.018498) * x2 + 21.821899) / (
        ((((x2 + 48.196927) * x2 + 482.485984) * x2 + 1114.978885) * x2 + 449.690326) * x2)
    return math.pi / 2 - f * math.cos(x) - g * math.sin(x)


def window_weight(frequency, window_s):
    """Integral of |sin(pi f T) / (pi f)|^2 from 0 to the frequency; it tends to T/2."""
    if frequency <= 0:
        return 0.0
    x = math.pi * window_s * frequency
    return (math.pi * window_s * sine_integral(2 * x) - math.sin(x) ** 2 / frequency) / math.pi ** 2


def window_charge_variance(frequencies, current_density, window_s):
    """Charge variance (C^2) that a one-sided current noise density (A/rtHz) leaves after a window.

    The density is taken as constant between two points at the geometric mean of its
    power there, and the window's weight is integrated exactly, so the weight's ripple
    above 1/T needs no fine grid."""
    if len(frequencies) != len(current_density) or len(frequencies) < 2:
        raise NoiseError("a spectrum needs two or more points with one density each")
    weights = [window_weight(frequency, window_s) for frequency in frequencies]
    total = 0.0
    for index in range(len(frequencies) - 1):
        power = current_density[index] * current_density[index + 1]
        total += power * (weights[index + 1] - weights[index])
    return total


def band_power(frequencies, density):
    """Integral of the density squared over the band, exact between points for a power law."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise NoiseError("a spectrum needs two or more points with one density each")
    total = 0.0
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        power_low, power_high = density[index] ** 2, density[index + 1] ** 2
        if power_low == 0 or power_high == 0:
            total += 0.5 * (power_low + power_high) * (high - low)
            continue
        ratio = high / low
        exponent = math.log(power_high / power_low) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += power_low * low * math.log(ratio)
        else:
            total += power_low * low * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return total


def input_referred_rms(frequencies, output_density, input_density):
    """Output noise over the whole band, referred to the input by the low-frequency gain."""
    if input_density[0] <= 0 or output_density[0] <= 0:
        raise NoiseError("the comparator's gain at the lowest frequency is not defined")
    gain = output_density[0] / input_density[0]
    return math.sqrt(band_power(frequencies, output_density)) / gain


def reset_noise_rms(temp_c, cap_f):
    """kT/C of the reset, in volts rms."""
    if cap_f <= 0 or temp_c <= -KELVIN:
        raise NoiseError(f"kT/C needs a positive capacitance and temperature, got {cap_f} F at {temp_c} C")
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / cap_f)


def worst(values):
    """The largest of the values."""
    if not values:
        raise NoiseError("no values to pick a worst from")
    return max(values)


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def figures(folder):
    folder = pathlib.Path(folder)
    scalars = read_scalars(folder / SCALAR_FILE)
    cap_f = scalars["cap_f"]
    if cap_f <= 0 or scalars["charge_a"] <= 0 or scalars["rundown_a"] <= 0:
        raise NoiseError(f"capacitance and both currents must be positive: {scalars}")

    comparator = read_spectrum(folder / COMPARATOR_FILE, ("onoise_spectrum", "inoise_spectrum"))
    cmp_v = input_referred_rms(comparator["frequency"], comparator["onoise_spectrum"], comparator["inoise_spectrum"])

    def source_noise(names, window_s):
        levels = []
        for name in names:
            spectrum = read_spectrum(folder / name, ("onoise_spectrum",))
            variance = window_charge_variance(spectrum["frequency"], spectrum["onoise_spectrum"], window_s)
            levels.append(math.sqrt(variance) / cap_f)
        return worst(levels)

    chg_v = source_noise(CHARGE_FILES, CHARGE_WINDOW_S)
    run_v = source_noise(RUNDOWN_FILES, RUNDOWN_WINDOW_S)
    reset_v = reset_noise_rms(scalars["temp_c"], cap_f)

    slope_v_s = scalars["charge_a"] / cap_f
    total_v = root_sum_square((cmp_v, chg_v, run_v, reset_v))
    return {
        "cmp_noise_mv": cmp_v * 1e3,
        "chg_noise_mv": chg_v * 1e3,
        "run_noise_mv": run_v * 1e3,
        "reset_noise_mv": reset_v * 1e3,
        "total_noise_mv": total_v * 1e3,
        "slope_mv_ns": slope_v_s * 1e-6,
        "jitter_ps": total_v / slope_v_s * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except NoiseError as error:
        sys.exit(f"noise: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
