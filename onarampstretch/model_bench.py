"""Model bench: block decks for the model's parameters, the five intervals on transistors, and the model on both."""

import dataclasses
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from . import model, noise
from .measure import CLOCK_PERIOD_NS, INTERVALS_NS, MeasurementError, finite_number, parse_log, stop_edge_ns

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PARAMETER_FILE = "model_params.json"

# set to 1 by the model command, which needs only the parameters
BLOCKS_ONLY = "MODEL_BENCH_BLOCKS_ONLY"

# ngspice time limit of one deck, well above the longest (the channel deck)
DECK_MINUTES = 60

# The model takes each interval as measured at the pins, which differs from the scheduled one
# by the skew of the pin drivers (tens of ps, more with the gate's extracted CLK load). A photon
# caught by another clock edge is a whole period off.
OTHER_EDGE_NS = 0.5

# CHG follows the photon and the stop edge through the gate within this; another edge is 4 ns away
SWITCH_NS = 2.5

# known charge of the core deck, 100 uA for 6.0 ns
KNOWN_CHARGE_FC = 600.0

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                        r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                        r"^Too (few|many) parameters for subcircuit|failed!\s*$", re.M)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
RESULT = re.compile(r"^result (?P<name>\w+) (?P<value>\S+)\s*$", re.M)
COSIM_ARGUMENTS = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')


class BenchError(Exception):
    """A deck failed, or its log lacks a record or holds a garbled one."""


# Decks

def netlist_cells(netlist):
    """Names (lower case) of the subcircuits that signoff's netlist holds."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def expand(path, cells, folder, parents=()):
    """A deck file's lines with its includes read in. A file that defines one of the netlist's
    cells is left out, because the netlist holds that cell (extracted where it is drawn)."""
    path = pathlib.Path(path).resolve()
    if path in parents:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"no file {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(COSIM_ARGUMENTS.sub(lambda found: cosim_link(found, folder), line))
            continue
        other = (path.parent / match[1]).resolve()
        if other.is_file() and {name.lower() for name in SUBCIRCUIT.findall(other.read_text(errors="replace"))} & cells:
            lines.append(f"* {match[1]} left out: the netlist holds its cell")
            continue
        lines += expand(other, cells, folder, (*parents, path))
    return lines


def cosim_link(found, folder):
    """ngspice lowers the case of a path in sim_args, so the controller's image is linked into the run folder."""
    target = ROOT / found[2]
    if not target.is_file():
        raise BenchError(f"no {target}: run make rtl")
    link = pathlib.Path(folder) / ("cosim_" + target.name.lower())
    link.unlink(missing_ok=True)
    link.symlink_to(target)
    return f"{found[1]}./{link.name}{found[3]}"


def assemble(deck, header, netlist, folder, extra=()):
    """The deck as ngspice runs it: its title, the corner's header and the bench's cells, then its
    body. Extra lines go before .end; a second .param of one name overrides the deck's default."""
    title, *body = expand(deck, netlist_cells(netlist), folder)
    ending = [line for line in body if line.strip().lower() == ".end"]
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, *extra, *ending]) + "\n"


def run_deck(name, header, netlist, folder, deck=None, extra=()):
    """Run one deck in the run folder. Returns its log and its wall seconds; any ngspice error
    or failed measure raises."""
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck) if deck else DECKS / f"{name}.sp"
    target = folder / f"model_{name}.sp"
    target.write_text(assemble(deck, header, netlist, folder, extra))
    log = folder / f"model_{name}.log"
    before = time.monotonic()
    # Without stdbuf a message on stderr can land in the middle of a printed number.
    with log.open("w") as handle:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", target.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=DECK_MINUTES * 60, check=False)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the {name} deck ran past {DECK_MINUTES} minutes; see {log}") from None
    text = log.read_text(errors="replace")
    check_log(name, text, done.returncode)
    return text, time.monotonic() - before


def check_log(name, text, returncode=0):
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} on the {name} deck")
    if lines := [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]:
        raise BenchError(f"the {name} deck failed: {lines[0][:200]}")


# Records

def results(text, name, wanted):
    """The deck's 'result NAME VALUE' lines; every wanted name must be there exactly once, as a finite number."""
    found = {}
    for match in RESULT.finditer(text):
        if match["name"] in found:
            raise BenchError(f"the {name} deck printed {match['name']} twice")
        found[match["name"]] = finite_number(match["value"], f"{name} deck, {match['name']}", BenchError)
    if missing := [key for key in wanted if key not in found]:
        raise BenchError(f"the {name} deck printed no {', '.join(missing)}")
    return found


def records(text, name, keyword, fields):
    """Rows of the deck's 'KEYWORD v1 v2 ...' lines, each with the given number of finite values."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != fields + 1:
            raise BenchError(f"the {name} deck's record is garbled: {line.strip()!r}")
        rows.append([finite_number(word, f"{name} deck, {keyword}", BenchError) for word in words[1:]])
    if not rows:
        raise BenchError(f"the {name} deck printed no {keyword} records")
    return rows


# Parameters

def charge_table(text):
    """Pin intervals and held CAP levels (mV from VREF) of the charge runs, checked against their schedule."""
    rows = records(text, "core", "charge_point", 5)
    intervals, held = [], []
    for scheduled, interval, rise, fall, level in rows:
        if abs(interval - scheduled) > OTHER_EDGE_NS:
            raise BenchError(f"charge run at {scheduled} ns: interval {interval:.4f} ns at the pins")
        if not (0 < rise < SWITCH_NS and 0 < fall < SWITCH_NS):
            raise BenchError(f"charge run at {scheduled} ns: CHG rose {rise:.3f} ns after the photon and fell "
                             f"{fall:.3f} ns after the stop edge, so another edge caught it")
        intervals.append(interval)
        held.append(level)
    if len(intervals) < 3 or any(high <= low for low, high in zip(intervals, intervals[1:])):
        raise BenchError("the charge runs need three or more rising intervals")
    return np.array(intervals), np.array(held)


def rundown_table(text):
    """Crossing levels (mV from VREF, falling) and their times after the stop edge."""
    rows = records(text, "core", "rundown_point", 2)
    levels, times = np.array([row[0] for row in rows]), np.array([row[1] for row in rows])
    if len(levels) < 3 or np.any(np.diff(levels) >= 0) or np.any(np.diff(times) <= 0):
        raise BenchError("the rundown needs three or more crossings at falling levels and rising times")
    return levels, times


def parameters(corner, logs, ramp_slope_mv_ns, noise_folder):
    """The model's parameters from the block decks' logs."""
    gate = results(logs["gate"], "gate", ["capture_offset_ns"])
    core = results(logs["core"], "core", ["known_charge_step_mv", "rundown_interval_ns"])
    comp = results(logs["comp"], "comp", ["delay_from_vref_ns", "trip_rise_mv", "trip_fall_mv"])

    if core["known_charge_step_mv"] <= 0:
        raise BenchError("the known charge did not raise CAP")
    cap_pf = KNOWN_CHARGE_FC / core["known_charge_step_mv"]

    # Q(T) = I_chg T + residual, Q_0 the line's offset
    intervals, held_mv = charge_table(logs["core"])
    charge = cap_pf * held_mv
    slope, offset = np.polyfit(intervals, charge, 1)
    residual = charge - (slope * intervals + offset)

    # I_run(V) from the CAP slope between crossings, at the middle of each step
    levels, times = rundown_table(logs["core"])
    middles = (levels[:-1] + levels[1:]) / 2
    currents = cap_pf * -np.diff(levels) / np.diff(times)

    # comparator delay from its falling threshold, at the slope of the last step
    if ramp_slope_mv_ns <= 0:
        raise BenchError("no rundown slope for the comparator deck")
    trip_mv = comp["trip_fall_mv"]
    delay_ns = comp["delay_from_vref_ns"] + trip_mv / ramp_slope_mv_ns

    try:
        jitter = noise.figures(noise_folder)["jitter_ps"]
    except noise.NoiseError as error:
        raise BenchError(f"noise deck: {error}") from None

    # The rundown starts where CAP left its first crossing, less the model's own time from
    # the peak of the same interval down to that level: this holds the rundown's switch-on
    # delay and the charge that still reaches CAP after CHG falls.
    draft = model.Parameters(
        corner=corner, clock_period_ns=CLOCK_PERIOD_NS, capture_offset_ns=gate["capture_offset_ns"],
        cap_pf=float(cap_pf), charge_slope_ua=float(slope), charge_offset_fc=float(offset),
        residual_intervals_ns=tuple(map(float, intervals)), residual_fc=tuple(map(float, residual)),
        rundown_levels_mv=tuple(map(float, middles[::-1])), rundown_current_ua=tuple(map(float, currents[::-1])),
        rundown_start_ns=0.0, trip_mv=float(trip_mv), comparator_delay_ns=float(delay_ns), timing_noise_ps=float(jitter))
    peak = float(model.peak_mv(draft, core["rundown_interval_ns"]))
    if peak <= levels[0]:
        raise BenchError(f"the rundown's first crossing {levels[0]} mV is above the model's peak {peak:.1f} mV")
    start_ns = times[0] - float(model.discharge_ns(draft, peak, levels[0]))
    return dataclasses.replace(draft, rundown_start_ns=float(start_ns))


def ramp_slope(text):
    """The CAP slope in mV/ns over the last step of the rundown, nearest VREF."""
    levels, times = rundown_table(text)
    return float((levels[-2] - levels[-1]) / (times[-1] - times[-2]))


# Transistor codes

def channel_codes(text):
    """Pin intervals, codes and trip times after the stop edge of the five conversions."""
    try:
        clock, rows = parse_log(text, len(INTERVALS_NS))
    except MeasurementError as error:
        raise BenchError(f"channel deck: {error}") from None
    intervals, codes, trips = [], [], []
    for slot, (row, scheduled) in enumerate(zip(rows, INTERVALS_NS)):
        if row is None or row["overflow"]:
            raise BenchError(f"channel deck: the {scheduled} ns conversion gave no valid code")
        try:
            edge = stop_edge_ns(clock, row["run"])
        except MeasurementError as error:
            raise BenchError(f"channel deck, slot {slot}: {error}") from None
        interval = edge - row["photon"]
        if abs(interval - scheduled) > OTHER_EDGE_NS:
            raise BenchError(f"channel deck, slot {slot}: interval {interval:.4f} ns at the pins, scheduled {scheduled} ns")
        intervals.append(interval)
        codes.append(row["code"])
        trips.append(row["trip"] - edge)
    return np.array(intervals), np.array(codes), np.array(trips)


def agreement(parameters, intervals, transistor_codes):
    """Worst |model code - transistor code| on the same intervals; both raw, the model's without noise."""
    predicted = model.codes(parameters, intervals)
    return model.worst(predicted - transistor_codes), predicted


# The bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff")
    return value


def blocks_only():
    """The model command asks for the block decks alone, to give the code density its parameters."""
    value = os.environ.get(BLOCKS_ONLY, "")
    if value not in ("", "0", "1"):
        raise BenchError(f"{BLOCKS_ONLY} must be 0 or 1, not {value!r}")
    return value == "1"


def main():
    started = time.process_time()
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        skip_transistors = blocks_only()

        # one ngspice at a time: signoff gives a bench one core
        logs, seconds = {}, {}
        for name in ("gate", "core"):
            logs[name], seconds[name] = run_deck(name, header, netlist, folder)
        slope = ramp_slope(logs["core"])
        logs["comp"], seconds["comp"] = run_deck("comp", header, netlist, folder,
                                                 extra=[f".param ramp_slope={slope * 1e6:.6g}"])
        # the noise bench itself: its includes of the cells the netlist holds are left out
        logs["noise"], seconds["noise"] = run_deck("noise", header, netlist, folder, deck=ROOT / "benches" / "noise.sp")
        found = parameters(corner, logs, slope, folder)
        document = {**model.to_dict(found), "rundown_slope_mv_ns": slope}
        (folder / PARAMETER_FILE).write_text(json.dumps(document, indent=1) + "\n")

        if not skip_transistors:
            logs["channel"], seconds["channel"] = run_deck("channel", header, netlist, folder)
            intervals, transistor, trips = channel_codes(logs["channel"])
            worst_code, predicted = agreement(found, intervals, transistor)
            trip_error = (model.trip_ns(found, intervals) - trips) / found.clock_period_ns

        spread = model.density(found)
    except (BenchError, model.ModelError) as error:
        sys.exit(f"model bench: {error}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = children.ru_utime + children.ru_stime + time.process_time() - started
    if skip_transistors:
        print(f"model bench at {corner}: block decks only, the five intervals on transistors were not run, "
              "so there is no agreement figure", file=sys.stderr)
    else:
        print(f"agreement_lsb = {worst_code:g}")
    print(f"inl_lsb = {spread.inl_lsb:.6g}")
    print(f"dnl_lsb = {spread.dnl_lsb:.6g}")
    if not skip_transistors:
        for number, (ours, theirs) in enumerate(zip(predicted, transistor), 1):
            print(f"model_code_{number} = {ours}")
            print(f"transistor_code_{number} = {theirs}")
        print(f"trip_error_lsb = {model.worst(trip_error):.4g}")
    print(f"code_step_ps = {model.code_step_ps(found):.5g}")
    print(f"timing_noise_ps = {found.timing_noise_ps:.4g}")
    print(f"capture_offset_ns = {found.capture_offset_ns:.4g}")
    print(f"cpu_minutes = {cpu_s / 60:.3g}")
    times = ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items())
    trips = "" if skip_transistors else f"; trip errors {', '.join(f'{e:+.3f}' for e in trip_error)} LSB"
    print(f"model bench at {corner}: decks took {times} of wall time{trips}", file=sys.stderr)


if __name__ == "__main__":
    main()
