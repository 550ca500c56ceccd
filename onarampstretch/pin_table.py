"""The datasheet's pin table of a drawn macro, read from its LEF abstract.

Each pin's side is the edge of the macro's SIZE that its shapes touch (a supply ring touches
all four); a pin that touches no edge is an error, because an integrator reaches every pin
from the boundary.

    python -m onarampstretch.pin_table build/layout/tac.lef [--write doc/datasheet.md]
"""

import argparse
import pathlib
import re
import sys

BEGIN = "<!-- pin table: written by `make pins` (onarampstretch/pin_table.py) from the macro's LEF; not typed -->"
END = "<!-- end of pin table -->"
EDGE = 0.001
NUMBER = r"[-+]?\d+(?:\.\d*)?"


class PinError(Exception):
    """The LEF is missing, garbled or has a pin that is not at the boundary."""


def read_lef(path):
    """(name, width, height, {pin: [(layer, x0, y0, x1, y1)]}) of the file's one MACRO."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PinError(f"no LEF {path}")
    words = path.read_text().replace(";", " ; ").split()
    macros = [index for index, word in enumerate(words) if word == "MACRO"]
    if len(macros) != 1:
        raise PinError(f"{path} holds {len(macros)} MACRO entries, not one")
    name = words[macros[0] + 1]
    size = origin = None
    pins, pin, layer = {}, None, None
    index = macros[0] + 2
    while index < len(words):
        word = words[index]
        if word == "SIZE":
            if words[index + 2] != "BY" or not all(re.fullmatch(NUMBER, words[index + k]) for k in (1, 3)):
                raise PinError(f"{path}: cannot read SIZE {' '.join(words[index:index + 4])}")
            size = (float(words[index + 1]), float(words[index + 3]))
        elif word == "ORIGIN":
            if not all(re.fullmatch(NUMBER, words[index + k]) for k in (1, 2)):
                raise PinError(f"{path}: cannot read ORIGIN {' '.join(words[index:index + 3])}")
            origin = (float(words[index + 1]), float(words[index + 2]))
        elif word == "PIN":
            pin = words[index + 1]
            pins[pin] = []
        elif word == "LAYER" and pin is not None:
            layer = words[index + 1]
        elif word == "RECT" and pin is not None:
            values = words[index + 1:index + 5]
            if layer is None or not all(re.fullmatch(NUMBER, value) for value in values):
                raise PinError(f"{path}: cannot read RECT {' '.join(values)} of pin {pin}")
            pins[pin].append((layer, *map(float, values)))
        elif word == "END" and words[index + 1] == pin:
            pin, layer = None, None
        elif word == "OBS":
            pin = None
        elif word == "END" and words[index + 1] == name:
            break
        index += 1
    else:
        raise PinError(f"{path}: MACRO {name} has no END")
    if size is None:
        raise PinError(f"{path}: MACRO {name} has no SIZE")
    empty = [pin for pin, shapes in pins.items() if not shapes]
    if empty or not pins:
        raise PinError(f"{path}: pins with no shape: {' '.join(empty) or 'no pins at all'}")
    # shapes are in the cell's own coordinates, whose lower left corner is at -ORIGIN
    ox, oy = origin or (0.0, 0.0)
    pins = {pin: [(layer, x0 + ox, y0 + oy, x1 + ox, y1 + oy) for layer, x0, y0, x1, y1 in shapes]
            for pin, shapes in pins.items()}
    return name, size[0], size[1], pins


def sides(shapes, width, height):
    """(side, layer) of each edge of the outline that a pin's shapes touch."""
    found = set()
    for layer, x0, y0, x1, y1 in shapes:
        for side, touches in (("south", abs(y0) <= EDGE), ("north", abs(y1 - height) <= EDGE),
                              ("west", abs(x0) <= EDGE), ("east", abs(x1 - width) <= EDGE)):
            if touches:
                found.add((side, layer))
    return sorted(found)


def table(path):
    name, width, height, pins = read_lef(path)
    rows = []
    order = {"south": 0, "east": 1, "north": 2, "west": 3}
    for pin, shapes in pins.items():
        found = sides(shapes, width, height)
        if not found:
            raise PinError(f"{path}: pin {pin} touches no edge of the outline")
        edges = sorted({side for side, _ in found}, key=order.get)
        layers = sorted({layer for _, layer in found})
        if len(edges) == 1:
            side = edges[0]
            at = [shape for shape in shapes if sides([shape], width, height)][0]
            low, high = (at[1], at[3]) if side in ("south", "north") else (at[2], at[4])
            position = f"{low:.2f} to {high:.2f}"
        else:
            side, position = ("all four (ring)" if len(edges) == 4 else ", ".join(edges)), ""
        rows.append((pin, ", ".join(layers), side, position, order[edges[0]] if len(edges) == 1 else -1))
    rows.sort(key=lambda row: (row[4], float(row[3].split()[0]) if row[3] else 0.0))
    lines = [BEGIN, "", f"{name} is {width:.2f} by {height:.2f} um ({width * height:,.0f} um2).", "",
             "| Pin | Layer | Side | Span along the side (um) |", "|---|---|---|---|"]
    lines += [f"| {pin} | {layer} | {side} | {position} |" for pin, layer, side, position, _ in rows]
    return "\n".join(lines + ["", END])


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise PinError("the file must hold the pin table's begin and end markers once each, in order")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + block + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onarampstretch.pin_table")
    parser.add_argument("lef")
    parser.add_argument("--write", action="append", default=[], help="file whose pin table block to replace")
    args = parser.parse_args(argv)
    try:
        block = table(args.lef)
        for name in args.write:
            path = pathlib.Path(name)
            if not path.is_file():
                raise PinError(f"no file {path}")
            path.write_text(replace_block(path.read_text(), block))
    except PinError as error:
        print(f"pin_table: {error}", file=sys.stderr)
        return 1
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
