"""Lean netlist of a drawn cell from Magic's flat extraction."""

import argparse
import os
import pathlib
import re
import sys
from collections import defaultdict

GENERATOR = "onarampstretch/lean_netlist.py"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SECTION = "tt"

MOS_KEYS = {"w", "l", "nf", "ad", "as", "pd", "ps"}
AREA_KEYS = ("ad", "as", "pd", "ps")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def spice_number(value):
    return f"{value:.10g}"


class Device:
    """An X line: instance name, nodes, model and parameters in their order."""

    def __init__(self, name, nodes, model, params, where):
        self.name, self.nodes, self.model, self.params, self.where = name, nodes, model, params, where

    def value(self, key):
        return number(self.params[key], f"{self.where}: {key}")

    def text(self):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nodes, self.model, params]).rstrip()


def is_mos(model):
    return re.search(r"[np]fet", model, re.I) is not None


def is_resistor(model):
    return re.search(r"__res_", model, re.I) is not None


class Netlist:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.cards, self.subckt, self.ends = [], None, None
        self.devices, self.wires, self.capacitors = [], [], []
        self._read()

    def _lines(self):
        try:
            text = self.path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {self.path}: {error.strerror}") from None
        lines = []
        for number_, line in enumerate(text.split("\n"), 1):
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{self.path}:{number_}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number_, line))
        return lines

    def _read(self):
        lines = self._lines()
        if not lines or not re.match(r"\*\s*\S+, extracted by Magic", lines[0][1]):
            raise NetlistError(f"{self.path} is not Magic's extraction: its first line is not '* CELL, extracted by Magic'")
        for number_, line in lines[1:]:
            where = f"{self.path}:{number_}"
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if self.ends is not None:
                if head == ".end":
                    continue
                raise NetlistError(f"{where}: {line.strip()[:80]!r} after .ends")
            if head == ".subckt":
                if self.subckt is not None:
                    raise NetlistError(f"{where}: a second .subckt; the extraction must be flat")
                if len(words) < 2:
                    raise NetlistError(f"{where}: .subckt with no name")
                self.subckt = line.strip()
            elif head == ".ends":
                if self.subckt is None:
                    raise NetlistError(f"{where}: .ends before .subckt")
                self.ends = line.strip()
            elif head == ".global" and self.subckt is None:
                self.cards.append(line.strip())
            elif self.subckt is None:
                raise NetlistError(f"{where}: cannot read {line.strip()[:80]!r} ahead of .subckt")
            elif head[0] == "x":
                self.devices.append(self._device(words, where))
            elif head[0] in "cr":
                if len(words) != 4:
                    raise NetlistError(f"{where}: cannot read {line.strip()[:80]!r}: expected NAME NODE NODE VALUE")
                element = (words[0], words[1], words[2], number(words[3], where))
                (self.capacitors if head[0] == "c" else self.wires).append(element)
            else:
                raise NetlistError(f"{where}: cannot read {line.strip()[:80]!r}")
        if self.subckt is None or self.ends is None:
            raise NetlistError(f"{self.path} holds no complete .subckt ... .ends")
        self.name = self.subckt.split()[1]
        self.ports = self.subckt.split()[2:]

    def _device(self, words, where):
        positional = [word for word in words if "=" not in word]
        params = {}
        for word in words[len(positional):]:
            key, _, value = word.partition("=")
            if "=" not in word or not key or not value or key.lower() in params:
                raise NetlistError(f"{where}: cannot read the parameter {word!r}")
            params[key.lower()] = value
        if any("=" in word for word in words[:len(positional)]) or len(positional) < 3:
            raise NetlistError(f"{where}: cannot read {' '.join(words)[:80]!r}")
        device = Device(positional[0], positional[1:-1], positional[-1], params, where)
        if is_mos(device.model):
            if len(device.nodes) != 4:
                raise NetlistError(f"{where}: MOS {device.name} has {len(device.nodes)} nodes, not 4")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{where}: MOS {device.name} has no {key}")
        elif is_resistor(device.model):
            if len(device.nodes) not in (2, 3):
                raise NetlistError(f"{where}: resistor {device.name} has {len(device.nodes)} nodes")
            if "l" not in params:
                raise NetlistError(f"{where}: resistor {device.name} has no l")
        for key in params:
            if key in MOS_KEYS:
                device.value(key)
        return device


# Kit models

def library_files(library, section):
    """Files that a .lib section loads, following .lib and .include."""
    found = []

    def include(path):
        path = path.resolve()
        if path in found:
            return
        if not path.is_file():
            raise NetlistError(f"the kit's model library includes {path}, which is missing")
        found.append(path)
        for line in path.read_text(errors="replace").split("\n"):
            if line.lower().startswith(".include"):
                include(path.parent / line.split()[1].strip("\"'"))

    def lib(path, name):
        if not path.is_file():
            raise NetlistError(f"no model library at {path}")
        match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(errors="replace"), re.S | re.M | re.I)
        if not match:
            raise NetlistError(f"{path} has no section {name}")
        for line in match[1].split("\n"):
            words = [word.strip("\"'") for word in line.split()]
            if line.lower().startswith(".lib "):
                lib(path.parent / words[1], words[2])
            elif line.lower().startswith(".include "):
                include(path.parent / words[1])

    lib(pathlib.Path(library), section)
    return found


def spice_cards(text):
    """Lines of a SPICE file with comments left out and continuations joined."""
    cards = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def multipliers(library, section):
    """{subcircuit name: whether its .subckt line takes mult} of every subcircuit the kit loads."""
    found = {}
    for path in library_files(library, section):
        for card in spice_cards(path.read_text(errors="replace")):
            words = card.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                found[words[1].lower()] = any(word.lower().startswith("mult=") for word in words[2:])
    return found


# Reduction

def shorted(device):
    return len(set(device.nodes)) == 1


def mergeable_mos(device):
    return is_mos(device.model) and set(device.params) <= MOS_KEYS and fingers(device) == 1


def fingers(device):
    return device.value("nf") if "nf" in device.params else 1.0


def merge_mos(group):
    """One instance of the group's finger, m and mult times, with the fingers' mean junctions,
    named and oriented as its first."""
    first = group[0]
    drain, source = first.nodes[0], first.nodes[2]
    totals = dict.fromkeys(AREA_KEYS, 0.0)
    for device in group:
        swapped = device.nodes[0] != drain
        for key in AREA_KEYS:
            taken = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            totals[key] += device.value(taken) if taken in device.params else 0.0
    count = len(group)
    params = {key: spice_number(totals[key] / count) if key in totals else value for key, value in first.params.items()}
    params["m"] = params["mult"] = str(count)
    return Device(first.name, [drain, first.nodes[1], source, first.nodes[3]], first.model, params, first.where)


def lean(netlist, multiplied):
    """(device lines, wire lines, capacitor lines, summary, notes) of the lean netlist."""
    kept = [device for device in netlist.devices if not (is_mos(device.model) and shorted(device))]
    dummies = len(netlist.devices) - len(kept)

    groups, order = defaultdict(list), []
    for device in kept:
        if mergeable_mos(device):
            model = device.model.lower()
            if model not in multiplied:
                raise NetlistError(f"{device.where}: the kit's models have no subcircuit {device.model}")
            d, g, s, b = device.nodes
            key = (model, round(device.value("l"), 9), round(device.value("w"), 9), g, b, frozenset((d, s)))
        else:
            key = id(device)
        if key not in groups:
            order.append(key)
        groups[key].append(device)

    # Parallel fingers become one finger taken m times, with mult so that the kit draws its
    # mismatch at 1/sqrt(m) of a finger's. A summed width (with or without nf) moved the
    # mirror ratio by 0.65 % at ss_cold, because the kit's corner shift of the threshold
    # depends on W; models whose subcircuit takes no mult keep their fingers.
    merged, kept_apart = [], 0
    for key in order:
        group = groups[key]
        if len(group) > 1 and multiplied[key[0]]:
            merged.append(merge_mos(group))
        else:
            merged.extend(group)
            kept_apart += len(group) if len(group) > 1 else 0

    # Resistor segments stay as drawn: the kit's model gives each its own head resistance,
    # and one merged resistor read 9 % low (RREF 111.4 against 122.0 kOhm at tt).
    devices = merged

    farads = defaultdict(float)
    for _, a, b, value in netlist.capacitors:
        farads[tuple(sorted((a, b)))] += value
    capacitors = [f"Cw{n} {a} {b} {value:.6g}" for n, ((a, b), value) in enumerate(sorted(farads.items()))]

    mos_in = sum(map(is_mos, (device.model for device in netlist.devices)))
    mos_out = sum(map(is_mos, (device.model for device in devices)))
    resistors_in = sum(map(is_resistor, (device.model for device in netlist.devices)))
    resistors_out = sum(map(is_resistor, (device.model for device in devices)))
    total_in = sum(value for *_, value in netlist.capacitors)
    summary = (f"{netlist.name}: {len(netlist.devices)} devices in, {len(devices)} out: {dummies} shorted dummies dropped, "
               f"MOS {mos_in} to {mos_out}, resistors {resistors_in} to {resistors_out}; "
               f"capacitors {len(netlist.capacitors)} to {len(capacitors)}, "
               f"{total_in * 1e15:.4g} fF to {sum(farads.values()) * 1e15:.4g} fF")
    notes = [f"{kept_apart} parallel fingers kept apart: their models take no mult"] if kept_apart else []
    return [device.text() for device in devices], [" ".join(map(str, wire[:3])) + f" {wire[3]:.6g}" for wire in netlist.wires], \
        capacitors, summary, notes


def write(netlist, output, multiplied):
    devices, wires, capacitors, summary, notes = lean(netlist, multiplied)
    lines = [f"* Generated by {GENERATOR} from {netlist.path}; do not edit",
             f"* {summary}", *(f"* {note}" for note in notes), *netlist.cards, netlist.subckt,
             *devices, *wires, *capacitors, netlist.ends, ""]
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    return summary, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onarampstretch.lean_netlist",
                                     description="Lean netlist of a drawn cell from Magic's flat extraction")
    parser.add_argument("input", help="Magic's flat extraction (signoff extract)")
    parser.add_argument("output", help="lean netlist to write")
    parser.add_argument("--library", help=f"model library that tells which MOS subcircuits take mult (default $PDK_ROOT/{KIT_LIBRARY})")
    parser.add_argument("--section", default=KIT_SECTION, help=f"section of the library (default {KIT_SECTION})")
    args = parser.parse_args(argv)
    try:
        library = args.library
        if library is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set, so the kit's models can't be read; give --library")
            library = pathlib.Path(os.environ["PDK_ROOT"], KIT_LIBRARY)
        netlist = Netlist(args.input)
        summary, notes = write(netlist, args.output, multipliers(library, args.section))
    except NetlistError as error:
        print(f"lean_netlist: {error}", file=sys.stderr)
        return 1
    print(summary)
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
