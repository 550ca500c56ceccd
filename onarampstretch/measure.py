"""Channel measurements: intervals, code step, two-point calibration and code checks."""

import math
import re

CLOCK_PERIOD_NS = 4.0

# Calibration photons sit at -3/8, -1/8, +1/8 and +3/8 of a nominal code step about each delay
CALIBRATION_OFFSETS_NS = (0.046875, 0.015625, -0.015625, -0.046875)
CALIBRATION_DELAYS_NS = (4.5, 7.5)
INTERVALS_NS = (4.2, 5.1, 6.0, 6.9, 7.8)


class MeasurementError(Exception):
    """A record is missing, garbled or out of its range."""


def slope_and_intercept(xs, ys):
    """Least-squares line through the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasurementError(f"a line needs two or more points, got {len(xs)} and {len(ys)}")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasurementError("all points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def stop_edge_ns(clock_ns, run_ns, period_ns=CLOCK_PERIOD_NS):
    """The last clock edge at the pin before RUN rose, which is the edge that stopped the charge."""
    if run_ns <= clock_ns:
        raise MeasurementError(f"RUN rose at {run_ns} ns, before the first clock edge at {clock_ns} ns")
    return clock_ns + period_ns * math.floor((run_ns - clock_ns) / period_ns)


def calibrate(low_codes, high_codes, low_ns, high_ns):
    """Gain (codes per ns) and offset (codes) from the mean code at two known delays."""
    if not low_codes or not high_codes:
        raise MeasurementError("a calibration delay has no code")
    if high_ns <= low_ns:
        raise MeasurementError("the second calibration delay must be the longer")
    low_mean = sum(low_codes) / len(low_codes)
    high_mean = sum(high_codes) / len(high_codes)
    gain = (high_mean - low_mean) / (high_ns - low_ns)
    if gain <= 0:
        raise MeasurementError(f"codes do not rise with the delay (gain {gain:g} codes/ns)")
    return gain, low_mean - gain * low_ns


def calibrated_errors(codes, delays_ns, gain, offset):
    """Each code's distance in LSB from the calibrated line at its delay."""
    if len(codes) != len(delays_ns):
        raise MeasurementError("codes and delays differ in number")
    return [code - (gain * delay + offset) for code, delay in zip(codes, delays_ns)]


def worst_magnitude(values):
    """The value of largest magnitude, returned as a magnitude."""
    if not values:
        raise MeasurementError("no values to pick a worst from")
    return max(abs(value) for value in values)


def rising_valid_codes(codes, overflows):
    """Codes that came valid, without overflow, each above the last one counted."""
    count, last = 0, None
    for code, overflow in zip(codes, overflows):
        if code is None or overflow:
            continue
        if last is None or code > last:
            count += 1
            last = code
    return count


def code_step_ps(intervals_ns, rundown_ns, period_ns=CLOCK_PERIOD_NS):
    """Clock period over the stretch factor, the slope of rundown time against interval."""
    stretch, _ = slope_and_intercept(intervals_ns, rundown_ns)
    if stretch <= 0:
        raise MeasurementError(f"rundown time falls with the interval (stretch {stretch:g})")
    return 1000.0 * period_ns / stretch


CONVERSION = re.compile(
    r"^conversion (?P<slot>\d+) start (?P<start>\S+) photon (?P<photon>\S+) run (?P<run>\S+) "
    r"trip (?P<trip>\S+) valid (?P<valid>\S+) code (?P<code>\S+) overflow (?P<overflow>\S+)\s*$")
NO_VALID = re.compile(r"^conversion (?P<slot>\d+) no_valid\s*$")
CLOCK = re.compile(r"^clock (?P<clock>\S+)\s*$")


def finite_number(text, what, error=MeasurementError):
    """A finite float from text, or the given error naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite: {text!r}")
    return value




def parse_log(text, slots):
    """The first clock edge and one record a slot, from the lines the deck echoed (times in ns)."""
    clock, records = None, {}
    for line in text.splitlines():
        line = line.strip()
        if match := CLOCK.match(line):
            clock = finite_number(match["clock"], "clock edge")
        elif match := NO_VALID.match(line):
            records[int(match["slot"])] = None
        elif match := CONVERSION.match(line):
            slot = int(match["slot"])
            start = finite_number(match["start"], f"start of slot {slot}")
            record = {name: start + finite_number(match[name], f"{name} of slot {slot}") for name in ("photon", "run", "trip", "valid")}
            for name in ("photon", "run", "trip", "valid"):
                if record[name] < start:
                    raise MeasurementError(f"slot {slot}: {name} was not found (before the slot's start)")
            code = finite_number(match["code"], f"code of slot {slot}")
            if code != int(code) or not 0 <= code <= 127:
                raise MeasurementError(f"slot {slot}: code {code} is no 7-bit count")
            record["code"] = int(code)
            record["overflow"] = finite_number(match["overflow"], f"overflow of slot {slot}") > 0.5
            records[slot] = record
        elif line.startswith(("conversion", "clock ")):
            raise MeasurementError(f"garbled record: {line!r}")
    if clock is None:
        raise MeasurementError("no clock record")
    if missing := [slot for slot in range(slots) if slot not in records]:
        raise MeasurementError(f"no record of slots {missing}")
    return clock, [records[slot] for slot in range(slots)]
