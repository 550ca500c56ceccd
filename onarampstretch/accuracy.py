"""Rundown accuracy and cost of a simulator setting on the one-conversion decks, against the reference."""

import argparse
import pathlib
import re
import sys

from .measure import finite_number

# accuracy/conversion.inc: 0 4.2 ns, 1 6.0 ns, 2 7.8 ns, 3 and 4 6.0 ns with a second photon
CASES = (0, 1, 2, 3, 4)
SINGLE_CASE = 1
REPEAT_CASES = (3, 4)

# a repeat's rundown minus the single conversion's is what the second-photon row judges
RUNDOWN_LIMIT_NS = 0.3
DIFFERENCE_LIMIT_NS = 0.1

CONVERSION = re.compile(r"^conversion photon (?P<photon>\S+) run (?P<run>\S+) trip (?P<trip>\S+) rundown (?P<rundown>\S+) end (?P<end>\S+)\s*$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (?P<seconds>\S+)\s*$")
ACCEPTED = re.compile(r"^Accepted timepoints = (?P<points>\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_case_(?P<case>\d+)(\.0)?$")


class AccuracyError(Exception):
    """A run is missing, or its log lacks a record or holds a garbled one."""


def read_log(text, name):
    """Rundown (ns), analysis seconds and accepted points of one run's log."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        for key, pattern in (("conversion", CONVERSION), ("seconds", ANALYSIS), ("points", ACCEPTED)):
            if match := pattern.match(line):
                if key in found:
                    raise AccuracyError(f"{name}: two {key} records")
                found[key] = match
        if line.startswith("conversion") and "conversion" not in found:
            raise AccuracyError(f"{name}: garbled record {line!r}")
        if line.startswith("error:"):
            raise AccuracyError(f"{name}: {line}")
    if missing := [key for key in ("conversion", "seconds", "points") if key not in found]:
        raise AccuracyError(f"{name}: no {', '.join(missing)} record")
    record = found["conversion"]
    run = finite_number(record["run"], f"{name}, RUN rise", AccuracyError)
    trip = finite_number(record["trip"], f"{name}, trip", AccuracyError)
    rundown = finite_number(record["rundown"], f"{name}, rundown", AccuracyError)
    if abs(trip - run - rundown) > 1e-3 or rundown <= 0:
        raise AccuracyError(f"{name}: rundown {rundown} ns does not equal trip minus RUN rise")
    end = finite_number(record["end"], f"{name}, end", AccuracyError)
    if end < trip:
        raise AccuracyError(f"{name}: the run ends at {end} ns, before the trip")
    return {"rundown": rundown, "end": end, "seconds": finite_number(found["seconds"]["seconds"], f"{name}, time", AccuracyError),
            "points": finite_number(found["points"]["points"], f"{name}, points", AccuracyError)}


def read_setting(folder):
    """Every run of one setting's signoff out folder, by corner and case."""
    runs = pathlib.Path(folder) / "spec" / "conversion"
    if not runs.is_dir():
        raise AccuracyError(f"no runs in {runs}")
    found = {}
    for run in sorted(runs.iterdir()):
        if not (match := RUN_FOLDER.match(run.name)):
            raise AccuracyError(f"{run}: not a corner and case folder")
        log = run / "run.log"
        if not log.is_file():
            raise AccuracyError(f"no {log}")
        found.setdefault(match["corner"], {})[int(match["case"])] = read_log(log.read_text(errors="replace"), str(log))
    for corner, cases in found.items():
        if missing := [case for case in CASES if case not in cases]:
            raise AccuracyError(f"{folder}: no case {missing} at {corner}")
    return found


def compare(setting, reference):
    """Worst rundown move and worst move of a repeat's difference, against the reference, with
    the corner and case of each; corners that the reference lacks fail."""
    worst_rundown, worst_difference = (0.0, None), (0.0, None)
    for corner, cases in setting.items():
        if corner not in reference:
            raise AccuracyError(f"the reference has no run at {corner}")
        ours, theirs = cases, reference[corner]
        for case in CASES:
            move = ours[case]["rundown"] - theirs[case]["rundown"]
            if abs(move) > abs(worst_rundown[0]):
                worst_rundown = (move, f"{corner} case {case}")
        for case in REPEAT_CASES:
            move = ((ours[case]["rundown"] - ours[SINGLE_CASE]["rundown"])
                    - (theirs[case]["rundown"] - theirs[SINGLE_CASE]["rundown"]))
            if abs(move) > abs(worst_difference[0]):
                worst_difference = (move, f"{corner} case {case}")
    return worst_rundown, worst_difference


def cost(setting):
    """CPU seconds of a conversion (mean over the runs) and accepted points a simulated nanosecond."""
    runs = [run for cases in setting.values() for run in cases.values()]
    seconds = sum(run["seconds"] for run in runs) / len(runs)
    points = sum(run["points"] for run in runs) / sum(run["end"] for run in runs)
    return seconds, points


def row(name, setting, reference):
    (rundown, rundown_at), (difference, difference_at) = compare(setting, reference)
    seconds, points = cost(setting)
    within = abs(rundown) <= RUNDOWN_LIMIT_NS and abs(difference) <= DIFFERENCE_LIMIT_NS
    return (f"| {name} | {', '.join(sorted(setting))} | {seconds:.0f} | {points:.1f} | {rundown:+.3f} ({rundown_at or '-'}) "
            f"| {difference:+.3f} ({difference_at or '-'}) | {'yes' if within else 'no'} |")


def failed_row(name, error):
    return f"| {name} | - | - | - | failed: {error} | - | no |"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="signoff out folder of the reference setting")
    parser.add_argument("settings", nargs="+", help="signoff out folders of the settings tried")
    arguments = parser.parse_args(argv)
    try:
        reference = read_setting(arguments.reference)
    except AccuracyError as error:
        sys.exit(f"accuracy: the reference: {error}")
    lines = []
    for folder in arguments.settings:
        name = pathlib.Path(folder).name
        try:
            lines.append(row(name, read_setting(folder), reference))
        except AccuracyError as error:
            lines.append(failed_row(name, error))
    print("| Setting | Corners | CPU s a conversion | Points a ns | Worst rundown move (ns) "
          f"| Worst repeat difference move (ns) | Within {RUNDOWN_LIMIT_NS} and {DIFFERENCE_LIMIT_NS} ns |")
    print("|---|---|---|---|---|---|---|")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
