"""The README's results table, written from a signoff run's own tables.

signoff leaves spec/table.md (a line a row: its about text, limit, worst, unit, where,
least, greatest, status) and spec/values.csv (a line a row and case: name, where, value,
unit, netlist) in each configuration's out folder, and the verdict in report.json. This
module names each table line by its row in the configuration, checks that the worst
figure is one of the row's values in values.csv, and writes one markdown table with the
verdict of every configuration given. It reads; it judges nothing that signoff judges.

    python -m onarampstretch.results_table --config signoff/onarampstretch.toml \
        --folder build/signoff/onarampstretch --verdict build/signoff/core \
        --verdict build/signoff/gate --run "CI run of abc1234, 2026-12-21" [--codes] [--write README.md]
"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

from .datasheet_plots import interval_codes
from .measure import MeasurementError, finite_number

TABLE_HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
BEGIN = "<!-- results table: written by `make readme` (onarampstretch/results_table.py) from the run's spec/table.md, spec/values.csv and report.json; not typed -->"
END = "<!-- end of results table -->"


class ResultsError(Exception):
    """A table, value file, report or configuration is missing, garbled or inconsistent."""


def _load(path):
    if not path.is_file():
        raise ResultsError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def _includes(data):
    includes = data.get("include", [])
    return [includes] if isinstance(includes, str) else includes


def read_corners(config, root="."):
    """The names of the configuration's [[corner]] entries, its included files' first, in order."""
    root, corners = pathlib.Path(root), []

    def visit(path):
        data = _load(path)
        for name in _includes(data):
            visit(root / name)
        corners.extend(corner["name"] for corner in data.get("corner", []))

    visit(pathlib.Path(config))
    if not corners:
        raise ResultsError(f"{config} names no corner")
    return corners


def corner_codes(config, folder, root="."):
    """(corner, intervals in ns, raw codes) of the channel bench's five intervals at every corner."""
    table = []
    for corner in read_corners(config, root):
        log = pathlib.Path(folder) / "spec" / "channel" / corner / "run.log"
        try:
            intervals, codes = interval_codes(log)
        except MeasurementError as error:
            raise ResultsError(f"channel at {corner}: {error}") from None
        table.append((corner, intervals, codes))
    return table


def read_rows(config, root="."):
    """(name, about) of every [[spec]] row of a configuration and the files it includes, in order.

    Included paths are relative to the project's root, as signoff takes them."""
    config = pathlib.Path(config)
    root = pathlib.Path(root)
    rows, seen = [], set()

    def visit(path):
        if path in seen:
            raise ResultsError(f"{path} is included twice")
        seen.add(path)
        data = _load(path)
        for name in _includes(data):
            visit(root / name)
        for spec in data.get("spec", []):
            if "name" not in spec or "about" not in spec:
                raise ResultsError(f"{path}: a [[spec]] row without a name or about")
            rows.append((spec["name"], spec["about"]))

    visit(config)
    abouts = [about for _, about in rows]
    if twice := sorted({about for about in abouts if abouts.count(about) > 1}):
        raise ResultsError(f"two rows share the about text {twice[0]!r}, so table.md can't name them")
    return rows


def _cells(line):
    """The cells of a markdown table line; a pipe inside a cell is written as \\|."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")) or line.endswith("\\|"):
        raise ResultsError(f"not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """The lines of spec/table.md as dicts under TABLE_HEADER."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"no table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ResultsError(f"{path}: a header, a rule and one row are needed, found {len(lines)} lines")
    if tuple(_cells(lines[0])) != TABLE_HEADER:
        raise ResultsError(f"{path}: header {_cells(lines[0])} is not {list(TABLE_HEADER)}")
    if not all(set(cell) <= set("-: ") and cell for cell in _cells(lines[1])):
        raise ResultsError(f"{path}: the second line is not a rule")
    table = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise ResultsError(f"{path} line {number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        table.append(dict(zip(TABLE_HEADER, cells)))
    return table


def _number(text, what):
    return finite_number(text, what, ResultsError)


def read_values(path):
    """Each row's values from spec/values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"no value file {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != VALUES_HEADER:
        raise ResultsError(f"{path}: header {lines[0] if lines else []} is not {list(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ResultsError(f"{path} line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        values.setdefault(line[0], []).append(_number(line[2], f"{path} line {number}"))
    return values


def read_verdict(folder):
    """(name, verdict, release) from a signoff out folder's report.json."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise ResultsError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not all(key in report for key in ("name", "verdict")):
        raise ResultsError(f"{path}: no name or verdict")
    return report["name"], report["verdict"], bool(report.get("release", False))


def results(config, folder, root="."):
    """The table's rows, named, each checked against values.csv."""
    folder = pathlib.Path(folder)
    names = {about: name for name, about in read_rows(config, root)}
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    rows = []
    for line in table:
        if line["Row"] not in names:
            raise ResultsError(f"table row {line['Row']!r} is no row of {config}")
        name = names[line["Row"]]
        if not line["Worst"] and name not in values:
            # a row that no run measured: signoff's status says so, and the table keeps it
            rows.append({"name": name, "cases": 0, **line})
            continue
        if name not in values:
            raise ResultsError(f"row {name} has no values in values.csv")
        worst = _number(line["Worst"], f"worst of {name}")
        found = values[name]
        if not any(math.isclose(worst, value, rel_tol=1e-3, abs_tol=1e-9) for value in found):
            raise ResultsError(f"row {name}: worst {line['Worst']} is none of its {len(found)} values")
        rows.append({"name": name, "cases": len(found), **line})
    return rows


def markdown(rows, verdicts, run, codes=()):
    lines = [BEGIN, "",
             f"From the {run}. Verdicts: " + ", ".join(
                 f"{name} SIGNOFF {verdict}" + (" (release)" if release else "")
                 for name, verdict, release in verdicts) + ".", "",
             "| Row | Limit | Worst | Where | Range over its cases | Cases | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        # signoff writes "1" for a ratio, which reads better with no unit at all
        unit = f" {row['Unit']}" if row["Unit"] not in ("", "1") else ""
        worst = f"{row['Worst']}{unit}" if row["cases"] else "none"
        spread = f"{row['Least']} to {row['Greatest']}{unit}" if row["cases"] else ""
        status = row["Status"].replace("|", "\\|")
        lines.append(f"| {row['name']} | {row['Limit']}{unit} | {worst} | {row['Where']} "
                     f"| {spread} | {row['cases']} | {status} |")
    if codes:
        intervals = codes[0][1]
        if any(found != intervals for _, found, _ in codes):
            raise ResultsError("the corners' channel runs differ in their intervals")
        lines += ["", "Raw codes of the channel bench's five intervals:", "",
                  "| Interval (ns) | " + " | ".join(f"{interval:g}" for interval in intervals) + " |",
                  "|---|" + "---|" * len(intervals)]
        lines += [f"| {corner} | " + " | ".join(str(code) for code in found) + " |" for corner, _, found in codes]
    lines += ["", END]
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    """The text with the part from BEGIN to END replaced by the block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the README needs one results-table block, begin before end")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + block.rstrip("\n") + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--folder", required=True, help="the configuration's signoff out folder")
    parser.add_argument("--verdict", action="append", default=[], help="another configuration's out folder")
    parser.add_argument("--run", required=True, help="names the run, e.g. 'CI run of abc1234, 2026-12-21'")
    parser.add_argument("--root", default=".", help="the project's root, which included paths start from")
    parser.add_argument("--codes", action="store_true", help="add the channel bench's codes at every corner")
    parser.add_argument("--write", action="append", default=[], help="rewrite this file's results-table block in place")
    args = parser.parse_args(argv)
    try:
        rows = results(args.config, args.folder, args.root)
        verdicts = [read_verdict(args.folder)] + [read_verdict(folder) for folder in args.verdict]
        codes = corner_codes(args.config, args.folder, args.root) if args.codes else ()
        block = markdown(rows, verdicts, args.run, codes)
        for name in args.write:
            path = pathlib.Path(name)
            if not path.is_file():
                raise ResultsError(f"no file {path} to write the table into")
            path.write_text(replace_block(path.read_text(), block))
    except ResultsError as error:
        sys.exit(f"results table: {error}")
    sys.stdout.write(block)


if __name__ == "__main__":
    main()
