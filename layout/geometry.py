"""Shared layout geometry: layers, snapping, drawing with a net spacing check, kit cells,
device cells from Magic's sky130 procedures, placement, wiring and tracks."""
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE_DIR = ROOT / "build" / "layout" / "devices"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
KIT_GDS = pathlib.Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
         "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16),
       "met4": (71, 16), "met5": (72, 16)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut size, lower pad, upper pad (square pads, um)
CUT = {
    "li": ("mcon", 0.17, 0.33, 0.29),
    "met1": ("via1", 0.15, 0.32, 0.40),
    "met2": ("via2", 0.20, 0.40, 0.40),
    "met3": ("via3", 0.20, 0.40, 0.40),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# drawing primitives

def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYER[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def hwire(cell, layer, x0, x1, y, width):
    rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def via(cell, x, y, lower, upper, lower_pad=None, upper_pad=None):
    """Cuts and pads from metal `lower` up to metal `upper` at (x, y).

    A pad is a size (square) or a (width, height) pair for the first and last
    level; levels in between get the default pads.
    """
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        metal = METALS[level]
        cut, size, pad_low, pad_high = CUT[metal]
        low = lower_pad if (level == first and lower_pad) else pad_low
        high = upper_pad if (level == last - 1 and upper_pad) else pad_high
        for layer, pad in ((metal, low), (METALS[level + 1], high)):
            width, height = pad if isinstance(pad, tuple) else (pad, pad)
            rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y, pin_size=None):
    layer_number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))
    if pin_size:
        pin_layer, pin_type = PIN[layer]
        half = pin_size / 2
        cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                                 layer=pin_layer, datatype=pin_type))


def tap_strip(cell, x0, y0, x1, y1, kind, contacts=None):
    """A tap bar with li and met1 on top; kind 'n' (to the n-well) or 'p'.

    Contacts are left out of `contacts` margins at the ends so that crossing
    strips can overlap without stacking cuts.
    """
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "met1", x0, y0, x1, y1)
    margin = contacts if contacts is not None else 0.2
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    usable = length - 2 * margin - 0.17
    if usable < 0:
        return
    count = int(usable / 0.51) + 1
    start = (length - (count - 1) * 0.51) / 2
    for index in range(count):
        offset = start + index * 0.51
        cx = x0 + offset if horizontal else (x0 + x1) / 2
        cy = (y0 + y1) / 2 if horizontal else y0 + offset
        for cut in ("licon", "mcon"):
            rect(cell, cut, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


class Drawing:
    """Rectangles drawn for the net in `net`, kept so that `conflicts` can check them."""

    SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "via1": 0.17, "via2": 0.2, "mcon": 0.19}

    def __init__(self, cell):
        self.cell = cell
        self.net = None
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        rect(self.cell, layer, x0, y0, x1, y1)
        self.shapes.append((layer, (x0, y0, x1, y1), self.net))

    def around(self, layer, x, y, wx, wy):
        x, y = snap(x), snap(y)
        self.rect(layer, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    def mcon(self, x, y, wide="x"):
        self.around("mcon", x, y, 0.17, 0.17)
        self.around("met1", x, y, *((0.29, 0.23) if wide == "x" else (0.23, 0.29)))

    def via1(self, x, y, m1="y", m2="x"):
        self.around("via1", x, y, 0.15, 0.15)
        self.around("met1", x, y, *((0.32, 0.26) if m1 == "x" else (0.26, 0.32)))
        self.around("met2", x, y, *((0.32, 0.26) if m2 == "x" else (0.26, 0.32)))

    def via2(self, x, y, m2="x"):
        self.around("via2", x, y, 0.2, 0.2)
        self.around("met2", x, y, *((0.37, 0.28) if m2 == "x" else (0.28, 0.37)))
        self.around("met3", x, y, 0.34, 0.34)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        """A port: pin shape over the box, text at its centre."""
        pin_layer, pin_type = PIN[layer]
        xs, ys = sorted((snap(x0), snap(x1))), sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((xs[0], ys[0]), (xs[1], ys[1]), layer=pin_layer, datatype=pin_type))
        text_layer, text_type = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text_layer, texttype=text_type))

    def conflicts(self):
        """Pairs of shapes of different nets that touch or sit closer than the layer's spacing."""
        found = []
        for layer, space in self.SPACING.items():
            shapes = sorted((shape for shape in self.shapes if shape[0] == layer and shape[2]),
                            key=lambda shape: shape[1][0])
            for index, (_, a, net_a) in enumerate(shapes):
                for _, b, net_b in shapes[index + 1:]:
                    if b[0] >= a[2] + space:
                        break
                    if net_a != net_b and b[1] < a[3] + space - 1e-6 and a[1] < b[3] + space - 1e-6 \
                            and b[0] < a[2] + space - 1e-6:
                        found.append((layer, net_a, a, net_b, b))
        return found


def left_edge(spans, overhang, spacing, count=None, where="tracks"):
    """Left-edge track assignment of {net: (x0, x1)}: {net: track index}.

    Nets are taken by their left ends, each on the lowest track that is free there.
    A wire runs `overhang` past both ends of its span and keeps `spacing` from the
    next one on its track. More than `count` tracks is an error.
    """
    ends, result = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if x0 - overhang > end + overhang + spacing:
                ends[index] = x1
                result[net] = index
                break
        else:
            if count is not None and len(ends) == count:
                sys.exit(f"{where} needs more than {count} tracks at {net}")
            ends.append(x1)
            result[net] = len(ends) - 1
    return result


def kit_cells():
    """The kit's hd standard cells by short name (inv_1, nor2_1, ...), to be referenced."""
    library = gdstk.read_gds(str(KIT_GDS))
    return {cell.name.replace("sky130_fd_sc_hd__", ""): cell for cell in library.cells}


# device generation

def device_name(kind, params):
    short = kind.replace("sky130_fd_pr__", "")
    parts = [short]
    for key, value in params.items():
        text = f"{value:g}" if isinstance(value, (int, float)) else str(value)
        parts.append(f"{key}{text.replace('.', 'p')}")
    return "dev_" + "_".join(parts)


def generate(requests):
    """Writes build/layout/devices/NAME.gds for each (kind, params) not yet there.

    All missing devices go through one batch Magic run; exits when Magic fails
    or leaves a device out.
    """
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    missing = {}
    for kind, params in requests:
        name = device_name(kind, params)
        if not (DEVICE_DIR / f"{name}.gds").exists():
            missing[name] = (kind, params)
    if not missing:
        return
    lines = []
    for name, (kind, params) in missing.items():
        arguments = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [
            f"load {name}",
            "box 0 0 0 0",
            f"magic::gencell sky130::{kind} dev {arguments}",
            "select top cell",
            f"gds write {DEVICE_DIR / (name + '.tmp.gds')}",
        ]
    lines.append("quit -noprompt")
    script = DEVICE_DIR / f"generate_{os.getpid()}.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
        cwd=DEVICE_DIR, capture_output=True, text=True, timeout=600)
    log = DEVICE_DIR / f"generate_{os.getpid()}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"magic failed ({result.returncode}), see {log}")
    for name in missing:
        written = DEVICE_DIR / f"{name}.tmp.gds"
        if not written.exists():
            sys.exit(f"magic wrote no {name}, see {log}")
        written.rename(DEVICE_DIR / f"{name}.gds")
    script.unlink()


def _boxes(cell, layer):
    layer_number, datatype = LAYER[layer]
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer_number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return boxes


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class Device:
    """One generated device: a flat cell plus its terminals in cell coordinates.

    MOS: `stripes` (source/drain met1, left to right; even indices are one
    side, odd the other), `gate` (the joined met1 gate bar), `ring` (the guard
    ring's bottom met1, with viagb) or None, `top_pads` and `bottom_pads` (the
    gate contacts above and below the diffusion, left to right), and with a
    guard ring `ring_outline` and `ring_bottom` (its li outline and bottom side).
    With joined_gate False the contacts are left as Magic drew them, on either
    side, and `gate` is None.
    Resistor: `segments`, a list of (bottom pad, top pad) met1 boxes.
    MIM: `top` (met4 on the top plate), `bottom` (met4 strip on the bottom
    plate), `plate` (the met3 bottom plate).
    Every device: `width`, `height` from its boundary (235/4), and `extent`, the
    box round all its shapes.
    """

    def __init__(self, kind, params, name=None, joined_gate=True):
        self.kind = kind
        self.params = dict(params)
        self.joined_gate = joined_gate
        self.name = name or device_name(kind, self.params)
        path = DEVICE_DIR / f"{self.name}.gds"
        if not path.exists():
            generate([(kind, self.params)])
        library = gdstk.read_gds(str(path))
        top = [cell for cell in library.top_level() if cell.name == self.name]
        if not top:
            sys.exit(f"{path} holds no cell {self.name}")
        self.cell = top[0].copy(self.name).flatten()
        if self.cell.labels:
            self.cell.remove(*self.cell.labels)
        (left, bottom), (right, top_edge) = self.cell.bounding_box()
        self.extent = (round(left, 4), round(bottom, 4), round(right, 4), round(top_edge, 4))
        boundary = _boxes(self.cell, "boundary")
        if boundary:
            x0, y0, x1, y1 = boundary[0]
        else:
            (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.x0, self.y0, self.width, self.height = x0, y0, x1 - x0, y1 - y0
        self.stripes, self.gate, self.ring = [], None, None
        self.top_pads, self.bottom_pads, self.ring_outline, self.ring_bottom = [], [], None, None
        self.segments, self.top, self.bottom, self.plate = [], None, None, None
        self.ends = []
        if "fet" in kind:
            self._read_mos()
        elif "res_" in kind:
            self._read_resistor()
        elif "cap_mim" in kind:
            self._read_mim()

    def _read_mos(self):
        diff = _boxes(self.cell, "diff")
        if not diff:
            sys.exit(f"{self.name}: no diffusion")
        dy0 = min(box[1] for box in diff)
        dy1 = max(box[3] for box in diff)
        taps = _boxes(self.cell, "tap")
        poly = _boxes(self.cell, "poly")
        bars = []
        for box in _boxes(self.cell, "met1"):
            x0, y0, x1, y1 = box
            if y0 >= dy0 - 0.05 and y1 <= dy1 + 0.05 and (y1 - y0) > (x1 - x0):
                self.stripes.append(box)
            elif any(_overlaps(box, tap) for tap in taps):
                if y1 < dy0:
                    self.ring = box
            elif any(_overlaps(box, gate) for gate in poly):
                bars.append(box)
        self.stripes.sort()
        if len(self.stripes) != self.params.get("nf", 1) + 1 or not bars:
            sys.exit(f"{self.name}: found {len(self.stripes)} stripes and {len(bars)} gate bars")
        bars.sort()
        self.top_pads = [bar for bar in bars if bar[1] >= dy1]
        self.bottom_pads = [bar for bar in bars if bar[3] <= dy0]
        if self.params.get("guard"):
            li = _boxes(self.cell, "li")
            x0, y0 = min(box[0] for box in li), min(box[1] for box in li)
            x1, y1 = max(box[2] for box in li), max(box[3] for box in li)
            self.ring_outline = (x0, y0, x1, y1)
            self.ring_bottom = next((box for box in li if box[1] == y0 and box[0] == x0 and box[2] == x1), None)
        if not self.joined_gate:
            return
        # join the finger contacts into one bar at the bottom (botc) or top
        low = self.bottom_pads
        if low and self.top_pads:
            # short multi-finger gates get contacts on alternate sides, which one bar would leave open
            sys.exit(f"{self.name}: gate contacts on both sides of the diffusion")
        bars = low or bars
        x0 = min(bar[0] for bar in bars)
        x1 = max(bar[2] for bar in bars)
        y0 = min(bar[1] for bar in bars)
        y1 = max(bar[3] for bar in bars)
        if len(bars) > 1:
            rect(self.cell, "met1", x0, y0, x1, y1)
        self.gate = (x0, y0, x1, y1)

    def _read_resistor(self):
        taps = _boxes(self.cell, "tap")
        pads = sorted((box for box in _boxes(self.cell, "met1")
                       if not any(_overlaps(box, tap) for tap in taps)),
                      key=lambda box: (box[0], box[1]))
        rings = [box for box in _boxes(self.cell, "met1") if any(_overlaps(box, tap) for tap in taps)]
        self.ring = min(rings, key=lambda box: box[1]) if rings else None
        columns = {}
        for pad in pads:
            columns.setdefault(round(pad[0], 2), []).append(pad)
        for key in sorted(columns):
            column = sorted(columns[key], key=lambda box: box[1])
            if len(column) != 2:
                sys.exit(f"{self.name}: a segment with {len(column)} pads")
            self.segments.append((column[0], column[1]))
        if len(self.segments) != self.params.get("nx", 1):
            sys.exit(f"{self.name}: {len(self.segments)} segments")

    def _read_mim(self):
        met4 = sorted(_boxes(self.cell, "met4"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        if len(met4) != 2:
            sys.exit(f"{self.name}: {len(met4)} met4 shapes")
        self.bottom, self.top = met4
        self.plate = max(_boxes(self.cell, "met3"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))

    def string_series(self):
        """Joins the segments in series with met1 jumpers; returns the two end pads."""
        if self.ends:
            return self.ends
        for index in range(len(self.segments) - 1):
            end = 1 if index % 2 == 0 else 0
            a = self.segments[index][end]
            b = self.segments[index + 1][end]
            rect(self.cell, "met1", a[0], a[1], b[2], a[3])
        first = self.segments[0][0]
        last = self.segments[-1][1 if len(self.segments) % 2 == 1 else 0]
        self.ends = [first, last]
        return self.ends


_CACHE = {}


def device(kind, **params):
    """The generated device, from a cache kept for the run."""
    key = device_name(kind, params)
    if key not in _CACHE:
        _CACHE[key] = Device(kind, params)
    return _CACHE[key]


class Placed:
    """A device instance at (x, y) with its boundary's lower left corner there."""

    def __init__(self, parent, dev, x, y, name="", turned=False):
        self.device, self.name, self.turned = dev, name, turned
        if turned:
            # half a turn about the boundary's centre keeps the lower left at (x, y)
            self.dx = snap(x + dev.x0 + dev.width)
            self.dy = snap(y + dev.y0 + dev.height)
        else:
            self.dx, self.dy = snap(x - dev.x0), snap(y - dev.y0)
        parent.add(gdstk.Reference(dev.cell, (self.dx, self.dy), rotation=3.141592653589793 if turned else 0))

    def box(self, box):
        if self.turned:
            return (self.dx - box[2], self.dy - box[3], self.dx - box[0], self.dy - box[1])
        return (box[0] + self.dx, box[1] + self.dy, box[2] + self.dx, box[3] + self.dy)

    def boundary(self):
        dev = self.device
        return self.box((dev.x0, dev.y0, dev.x0 + dev.width, dev.y0 + dev.height))

    @property
    def x0(self):
        return self.boundary()[0]

    @property
    def y0(self):
        return self.boundary()[1]

    @property
    def x1(self):
        return self.x0 + self.device.width

    @property
    def y1(self):
        return self.y0 + self.device.height

    @property
    def stripes(self):
        return [self.box(box) for box in self.device.stripes]

    @property
    def gate(self):
        return self.box(self.device.gate) if self.device.gate else None

    @property
    def ring(self):
        return self.box(self.device.ring) if self.device.ring else None


def place(parent, dev, x, y, name="", turned=False):
    return Placed(parent, dev, x, y, name, turned)


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def stop_on_conflicts(block, problems):
    """Prints each (layer, net, box, other net, other box) wiring conflict and stops if any."""
    for layer, net, a, other, b in problems:
        print(f"{block}: {net} {a} too close to {other} {b} on {layer}")
    if problems:
        sys.exit(f"{block}: {len(problems)} wiring conflicts")


def collect_cells(library, top):
    """Adds every cell that `top` references (recursively) to the library once."""
    seen = {cell.name for cell in library.cells}
    for cell in top.dependencies(True):
        if cell.name not in seen:
            library.add(cell)
            seen.add(cell.name)


# rows of devices joined through horizontal met2 tracks and vertical met3 spines

PITCH = 0.8          # track pitch
TRACK = 0.3          # track width
DROP = 0.4           # met3 drop width
SPINE = 0.4          # met3 spine width
POWER_SPINE = 1.6
BAR = 1.0            # tap bar height in a channel
EDGE = 0.5           # channel edge to the first via pad
POWER = {"VDDA", "VSS"}
BAR_NET = {"n": "VDDA", "p": "VSS"}


class Inst:
    """A device with the net of each stripe (None: no drop) and of its gate.

    Resistors list their two end nets in `ends`.
    """

    def __init__(self, name, dev, stripes=(), gate=None, ends=()):
        self.name, self.device = name, dev
        self.nets = list(stripes)
        self.gate_net = gate
        self.end_nets = list(ends)
        self.placed = None
        if dev.stripes and len(self.nets) != len(dev.stripes):
            raise SystemExit(f"{name}: {len(self.nets)} nets for {len(dev.stripes)} stripes")


def resistor(name, a, b, length, segments):
    """A res_high_po_0p35 of `length` in series segments, ends on nets a and b."""
    dev = device("sky130_fd_pr__res_high_po_0p35", w=0.35, l=round(length / segments, 4),
                    nx=segments, viagb=100)
    dev.string_series()
    return Inst(name, dev, ends=(a, b))


def mos(name, kind, d, g, s, w, l, nf=1, guard=1, **extra):
    params = dict(w=w, l=l, nf=nf, guard=guard, topc=0, botc=1)
    if guard:
        params["viagb"] = 100
    params.update(extra)
    dev = device(kind, **params)
    stripes = [s if index % 2 == 0 else d for index in range(nf + 1)]
    return Inst(name, dev, stripes, g)


class Row:
    """Devices side by side, bottom aligned, `gap` apart; floats in `items` are
    extra gaps (um). Devices with their own guard rings name the supply of the
    met1 rail over the rings' bottom sides in `rail`.
    """

    def __init__(self, items, rail=None, gap=0.0):
        self.items, self.rail, self.gap = items, rail, gap
        self.insts = [item for item in items if isinstance(item, Inst)]
        self.height = max(inst.device.height for inst in self.insts)
        self.x0 = self.x1 = self.y0 = None


class Floor:
    """Rows bottom to top; channel k lies under row k (the last above every row)."""

    def __init__(self, cell, rows, bars, rings, x0=0.0, y0=0.0):
        self.cell, self.rows, self.bars, self.ring_groups = cell, rows, bars, rings
        self.x0, self.y0 = x0, y0
        self.tracks = {}        # net -> [(y, xmin)]
        self.rails = []         # (net, y0, y1, xmin) in met1
        self.drop_x = {}        # (channel, half, net) -> [x]
        self.channels = []

    # placement

    def place(self):
        # x first, then the channel heights from the nets each must carry
        for row in self.rows:
            row.x0 = self.x0
            x = row.x0
            previous = None
            for item in row.items:
                if isinstance(item, Inst):
                    if previous is not None:
                        x += row.gap
                    item.x = x
                    x += item.device.width
                    previous = item
                else:
                    x += item
            row.x1 = x
        # bar extents from the rings they belong to
        self.bar_span = [None] * len(self.bars)
        for first, last, kind in self.ring_groups:
            x0 = min(self.rows[i].x0 for i in range(first, last + 1)) - 1.6
            x1 = max(self.rows[i].x1 for i in range(first, last + 1)) + 1.6
            for index in range(first, last + 2):
                self.bar_span[index] = (x0, x1)
        lower = [set() for _ in range(len(self.rows) + 1)]
        upper = [set() for _ in range(len(self.rows) + 1)]
        for index, row in enumerate(self.rows):
            for inst in row.insts:
                for net, stripe in zip(inst.nets, inst.device.stripes):
                    if net is not None and not self._to_bar(index + 1, net, inst.x + stripe[0] - inst.device.x0):
                        lower[index + 1].add(net)
                for net in inst.end_nets:
                    upper[index].add(net)
                if inst.gate_net is not None:
                    gate = inst.device.gate
                    x = inst.x + (gate[0] + gate[2]) / 2 - inst.device.x0
                    if not self._to_bar(index, inst.gate_net, x):
                        upper[index].add(inst.gate_net)
        y = self.y0
        for index in range(len(self.rows) + 1):
            channel = self._channel(y, sorted(lower[index], key=_order),
                                    sorted(upper[index], key=_order), self.bars[index])
            self.channels.append(channel)
            y = channel["y1"]
            if index < len(self.rows):
                self.rows[index].y0 = y
                y += self.rows[index].height
        self.y1 = y
        for row in self.rows:
            for inst in row.insts:
                inst.placed = place(self.cell, inst.device, inst.x, row.y0, inst.name)

    def _to_bar(self, channel, net, x):
        """True where the terminal at x reaches the channel's tap bar in met1."""
        kind = self.bars[channel]
        span = self.bar_span[channel]
        return bool(kind) and BAR_NET[kind] == net and span is not None and span[0] + 1 < x < span[1] - 1

    def _channel(self, y0, lower, upper, bar):
        channel = {"y0": y0, "lower": {}, "upper": {}, "bar": None}
        cursor = y0 + EDGE
        for net in lower:
            channel["lower"][net] = cursor + 0.2
            cursor += PITCH
        if bar:
            cursor += 0.4
            channel["bar"] = (bar, cursor, cursor + BAR)
            cursor += BAR + 0.6
        for net in upper:
            channel["upper"][net] = cursor + 0.2
            cursor += PITCH
        channel["y1"] = max(cursor + EDGE - 0.4, y0 + 1.2)
        return channel

    # wiring

    def wire(self):
        cell = self.cell
        for index, row in enumerate(self.rows):
            above = self.channels[index + 1]
            below = self.channels[index]
            for inst in row.insts:
                placed = inst.placed
                for net, stripe in zip(inst.nets, placed.stripes):
                    if net is None:
                        continue
                    if self._to_bar(index + 1, net, stripe[0]):
                        rect(cell, "met1", stripe[0], stripe[3] - 0.1, stripe[2], above["bar"][1] + 0.5)
                        continue
                    x = (stripe[0] + stripe[2]) / 2
                    self._drop(x, stripe[3] - 0.2, net, index + 1, "lower", (0.26, 0.32))
                if inst.gate_net is not None:
                    gate = placed.gate
                    x, y = center(gate)
                    if self._to_bar(index, inst.gate_net, x):
                        rect(cell, "met1", x - 0.15, below["bar"][2] - 0.5, x + 0.15, gate[3])
                    else:
                        self._drop(x, y, inst.gate_net, index, "upper", (0.32, 0.26))
                for net, pad in zip(inst.end_nets, inst.device.ends):
                    box = placed.box(pad)
                    self._drop((box[0] + box[2]) / 2, box[1] + 0.2, net, index, "upper", (0.26, 0.32))
            if row.rail:
                self.rails.append((row.rail, row.y0 - 0.515, row.y0 + 0.115, row.x0))
        for (index, half, net), xs in sorted(self.drop_x.items()):
            y = self.channels[index][half][net]
            self.tracks.setdefault(net, []).append((y, min(xs)))

    def _drop(self, x, y, net, index, half, pad):
        track_y = self.channels[index][half][net]
        via(self.cell, x, y, "met1", "met3", lower_pad=pad)
        vwire(self.cell, "met3", x, y, track_y, DROP)
        via(self.cell, x, track_y, "met2", "met3")
        self.drop_x.setdefault((index, half, net), []).append(x)

    def rings(self):
        """Tap rings round the row groups (first row, last row, kind), with the bars
        of the channels under the first row, between and over the last row."""
        self.ring_boxes = []
        for first, last, kind in self.ring_groups:
            x0, x1 = self.bar_span[first]
            bottom = self.channels[first]["bar"]
            top = self.channels[last + 1]["bar"]
            for index in range(first, last + 2):
                bar = self.channels[index]["bar"]
                tap_strip(self.cell, x0, bar[1], x1, bar[2], kind, contacts=0.8)
                self.rails.append((BAR_NET[kind], bar[1], bar[2], x1 - 0.6))
            for x in (x0, x1 - 0.6):
                tap_strip(self.cell, x, bottom[1], x + 0.6, top[2], kind, contacts=1.2)
            self.ring_boxes.append((x0, bottom[1], x1, top[2], kind))

    def spines(self, order, x0):
        """One met3 spine per net, left to right in `order`; tracks and rails run to it."""
        cell = self.cell
        self.spine_x, self.spine_span = {}, {}
        x = x0
        for net in order:
            width = POWER_SPINE if net in POWER else SPINE
            x += width / 2
            self.spine_x[net] = x
            x += width / 2 + 0.6
        self.x_end = x
        for net in order:
            sx = self.spine_x[net]
            ys = [y for y, _ in self.tracks.get(net, [])]
            ys += [(y0 + y1) / 2 for name, y0, y1, _ in self.rails if name == net]
            if not ys:
                continue
            width = POWER_SPINE if net in POWER else SPINE
            vwire(cell, "met3", sx, min(ys) - 0.3, max(ys) + 0.3, width)
            self.spine_span[net] = (min(ys) - 0.3, max(ys) + 0.3)
            for y, xmin in self.tracks.get(net, []):
                hwire(cell, "met2", xmin - 0.2, sx, y, TRACK)
                via(cell, sx, y, "met2", "met3")
        for net, y0, y1, xmin in self.rails:
            sx = self.spine_x[net]
            rect(cell, "met1", xmin, y0, sx + 0.6, y1)
            for dx in (-0.4, 0.4):
                via(cell, sx + dx, (y0 + y1) / 2, "met1", "met3")


def _order(net):
    return (net not in POWER, net)
