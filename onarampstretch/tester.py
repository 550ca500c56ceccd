"""Production test in test mode: two-point calibration, TDO read-back, ATEST in the hold and code density."""

import argparse
import collections
import pathlib
import random
import re
import subprocess
import sys

from .measure import (CALIBRATION_DELAYS_NS, CALIBRATION_OFFSETS_NS, MeasurementError, calibrate, calibrated_errors,
                      finite_number, slope_and_intercept, stop_edge_ns, worst_magnitude)

# Decks of benches/tester.sp, chosen by its parameter batch: 0 and 1 calibrate, the rest are code density
CONVERSIONS = 4
CALIBRATION_BATCHES = (0, 1)
DENSITY_BATCHES = (2, 3, 4, 5)
DENSITY_SEED = 1
DENSITY_RANGE_NS = (4.2, 7.8)

# The TSTART and clock buffers are matched, but the CLK pin carries more load, which puts
# the interval at the pins about 30 ps over the schedule at tt. Every figure takes the
# interval at the pins, and a conversion more than 0.1 ns off its schedule is an error.
MATCH_NS = 0.1

# ATEST is read in the calibration decks only; the density decks release the hold at once
ATEST_BATCHES = CALIBRATION_BATCHES

MODEL_EVENTS = 100000
MODEL_CORNER = "tt"
DEFAULT_MODEL_PARAMS = "build/model/tt/spec/model/tt/model_params.json"


def density_delays(seed=DENSITY_SEED):
    """TSTART delays before the stopping edge of the density decks, one list a deck (ns)."""
    generator = random.Random(seed)
    return [[round(generator.uniform(*DENSITY_RANGE_NS), 3) for _ in range(CONVERSIONS)] for _ in DENSITY_BATCHES]


def schedule():
    """The scheduled delay (ns) of each conversion, by batch."""
    delays = {batch: [delay + offset for offset in CALIBRATION_OFFSETS_NS]
              for batch, delay in zip(CALIBRATION_BATCHES, CALIBRATION_DELAYS_NS)}
    delays.update(zip(DENSITY_BATCHES, density_delays()))
    return delays


def deck_parameters():
    """The delay table of benches/tester.sp, one .param line a conversion."""
    lsb8 = ("+3*lsb8", "+lsb8", "-lsb8", "-3*lsb8")
    lines = []
    for slot in range(CONVERSIONS):
        choices = [f"batch == {batch} ? {delay:g}n{lsb8[slot]}" for batch, delay in zip(CALIBRATION_BATCHES, CALIBRATION_DELAYS_NS)]
        density = [delays[slot] for delays in density_delays()]
        choices += [f"batch == {batch} ? {delay:g}n" for batch, delay in zip(DENSITY_BATCHES[:-1], density[:-1])]
        lines.append(f".param t{slot}={{{' : '.join(choices)} : {density[-1]:g}n}}")
    return lines


# Log records

TIMES = ("tstart", "tstart_fall", "stop", "hold_fall", "run", "trip", "valid")
LEVELS = ("atest", "atest_early", "cap")
CONVERSION = re.compile(
    r"^conversion (?P<slot>\d+) start (?P<start>\S+) tstart (?P<tstart>\S+) tstart_fall (?P<tstart_fall>\S+) "
    r"stop (?P<stop>\S+) held (?P<held>\S+) hold_fall (?P<hold_fall>\S+) run (?P<run>\S+) trip (?P<trip>\S+) "
    r"valid (?P<valid>\S+) code (?P<code>\S+) overflow (?P<overflow>\S+) atest (?P<atest>\S+) "
    r"atest_early (?P<atest_early>\S+) cap (?P<cap>\S+) tdo (?P<tdo>\S+ \S+ \S+ \S+ \S+ \S+ \S+)\s*$")
CLOCK = re.compile(r"^clock (?P<clock>\S+)\s*$")
BATCH = re.compile(r"^batch (?P<batch>\S+)\s*$")


def bit(text, what):
    value = finite_number(text, what)
    if value not in (0, 1):
        raise MeasurementError(f"{what} is no bit: {text!r}")
    return int(value)


def parse_log(text):
    """Batch number, first clock edge and the records of one deck's run.log (times in ns)."""
    batch, clock, records = None, None, {}
    for line in text.splitlines():
        line = line.strip()
        if match := BATCH.match(line):
            batch = int(finite_number(match["batch"], "batch"))
        elif match := CLOCK.match(line):
            clock = finite_number(match["clock"], "clock edge")
        elif match := CONVERSION.match(line):
            slot = int(match["slot"])
            start = finite_number(match["start"], f"start of slot {slot}")
            record = {name: start + finite_number(match[name], f"{name} of slot {slot}") for name in TIMES}
            if any(record[name] < start for name in TIMES):
                raise MeasurementError(f"slot {slot}: an edge was not found (before the slot's start)")
            record |= {name: finite_number(match[name], f"{name} of slot {slot}") for name in LEVELS}
            code = finite_number(match["code"], f"code of slot {slot}")
            if code != int(code) or not 0 <= code <= 127:
                raise MeasurementError(f"slot {slot}: code {code} is no 7-bit count")
            record["code"] = int(code)
            record["overflow"] = bit(match["overflow"], f"overflow of slot {slot}")
            record["held"] = bit(match["held"], f"HOLD at STOP of slot {slot}")
            record["tdo"] = [bit(word, f"TDO bit of slot {slot}") for word in match["tdo"].split()]
            records[slot] = record
        elif line.startswith(("conversion", "clock ", "batch ")):
            raise MeasurementError(f"garbled record: {line!r}")
    if batch is None:
        raise MeasurementError("no batch record")
    if clock is None:
        raise MeasurementError("no clock record")
    if missing := [slot for slot in range(CONVERSIONS) if slot not in records]:
        raise MeasurementError(f"batch {batch}: no record of slots {missing}")
    return batch, clock, [records[slot] for slot in range(CONVERSIONS)]


def serial_value(bits):
    """The count from TDO, first bit read being the MSB."""
    return sum(level << (len(bits) - 1 - index) for index, level in enumerate(bits))


# Figures

def conversions(logs):
    """One dict a conversion, with its batch, scheduled delay and interval at the pins, from every deck's log."""
    planned, found = schedule(), {}
    for text in logs:
        batch, clock, records = parse_log(text)
        if batch not in planned:
            raise MeasurementError(f"batch {batch} is not in the schedule")
        if batch in found:
            raise MeasurementError(f"batch {batch} appears twice")
        for slot, (record, delay) in enumerate(zip(records, planned[batch])):
            interval = stop_edge_ns(clock, record["stop"]) - record["tstart"]
            if abs(interval - delay) > MATCH_NS:
                raise MeasurementError(f"batch {batch} slot {slot}: interval {interval:.4f} ns at the pins, "
                                       f"scheduled {delay:.4f} ns")
            record |= {"batch": batch, "slot": slot, "delay": delay, "interval": interval}
        found[batch] = records
    if missing := sorted(set(planned) - set(found)):
        raise MeasurementError(f"no log of batches {missing}")
    return [record for batch in sorted(found) for record in found[batch]]


def figures(logs):
    records = conversions(logs)
    result = {}

    # hold: STOP must find HOLD high, and RUN may only rise once HOLD has fallen
    result["hold_missing"] = sum(not record["held"] or record["run"] < record["hold_fall"] for record in records)
    held = [record["run"] - record["stop"] for record in records if record["batch"] in ATEST_BATCHES]
    result["hold_ns_min"] = min(held)

    # serial count against the parallel one
    result["tdo_mismatches"] = sum(serial_value(record["tdo"]) != record["code"] for record in records)
    result["overflows"] = sum(record["overflow"] for record in records)

    # two-point calibration against the mean interval at the pins about each delay
    low = [record for record in records if record["batch"] == CALIBRATION_BATCHES[0]]
    high = [record for record in records if record["batch"] == CALIBRATION_BATCHES[1]]
    gain, offset = calibrate([record["code"] for record in low], [record["code"] for record in high],
                             sum(record["interval"] for record in low) / len(low),
                             sum(record["interval"] for record in high) / len(high))
    result["gain_codes_per_ns"] = gain
    result["offset_codes"] = offset
    result["code_step_ps"] = 1000.0 / gain

    # ATEST read at the end of the hold
    read = [record for record in records if record["batch"] in ATEST_BATCHES]
    slope, _ = slope_and_intercept([record["interval"] for record in read], [record["atest"] for record in read])
    result["atest_mv_per_ns"] = 1e3 * slope
    slope, _ = slope_and_intercept([record["interval"] for record in read], [record["cap"] for record in read])
    result["cap_mv_per_ns"] = 1e3 * slope
    result["atest_low_v"] = sum(record["atest"] for record in read if record["batch"] == CALIBRATION_BATCHES[0]) / CONVERSIONS
    result["atest_high_v"] = sum(record["atest"] for record in read if record["batch"] == CALIBRATION_BATCHES[1]) / CONVERSIONS
    result["follower_drop_mv"] = 1e3 * max(record["cap"] - record["atest"] for record in read)
    result["atest_settling_mv"] = 1e3 * worst_magnitude([record["atest"] - record["atest_early"] for record in read])

    # code density
    density = [record for record in records if record["batch"] in DENSITY_BATCHES]
    errors = calibrated_errors([record["code"] for record in density], [record["interval"] for record in density], gain, offset)
    result["density_conversions"] = len(density)
    result["density_error_lsb"] = worst_magnitude(errors)
    return result, records


def histogram(codes):
    """Text lines of a code histogram, one line a code from the lowest to the highest."""
    counts = collections.Counter(codes)
    return [f"{code:4d} {counts[code]:3d} {'#' * counts[code]}" for code in range(min(codes), max(codes) + 1)]


def run_logs(folder):
    """The run.log of every deck under a signoff sim output folder."""
    logs = sorted(pathlib.Path(folder).rglob("run.log"))
    if not logs:
        raise MeasurementError(f"no run.log under {folder}")
    return [log.read_text(errors="replace") for log in logs]


def run_model(gain, offset, params):
    """The model's code density at the measured calibration; its own output is printed as it stands."""
    command = [sys.executable, "-m", "onarampstretch.model", "--corner", MODEL_CORNER, "--events", str(MODEL_EVENTS),
               "--params", str(params), "--calibration", f"{gain:.6g},{offset:.6g}"]
    print("model: " + " ".join(command[1:]))
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m onarampstretch.tester", description=__doc__)
    parser.add_argument("runs", nargs="?", help="the output folder of signoff sim for the tester bench")
    parser.add_argument("--model-params", default=DEFAULT_MODEL_PARAMS, help="parameter file of the model")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's code density")
    parser.add_argument("--delays", action="store_true", help="print the delay table of benches/tester.sp")
    args = parser.parse_args(argv)
    if args.delays:
        print("\n".join(deck_parameters()))
        return 0
    if not args.runs:
        parser.error("give the runs folder, or --delays")

    try:
        values, records = figures(run_logs(args.runs))
    except MeasurementError as error:
        sys.exit(f"tester: {error}")

    print(f"{'batch':>5} {'slot':>4} {'delay':>7} {'code':>4} {'TDO':>4} {'ATEST (V)':>9} {'hold (ns)':>9}")
    for record in records:
        print(f"{record['batch']:5d} {record['slot']:4d} {record['delay']:7.3f} {record['code']:4d} "
              f"{serial_value(record['tdo']):4d} {record['atest']:9.4f} {record['run'] - record['stop']:9.1f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("density histogram (code, count):")
    print("\n".join(histogram([record["code"] for record in records if record["batch"] in DENSITY_BATCHES])))

    failed = values["tdo_mismatches"] or values["hold_missing"] or values["overflows"]
    if not args.no_model:
        failed = run_model(values["gain_codes_per_ns"], values["offset_codes"], args.model_params) or failed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
