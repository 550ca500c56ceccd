"""Device generation through Magic's sky130 procedures, and placement and wiring with gdstk."""
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE_DIR = ROOT / "build" / "layout" / "devices"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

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
    ring's bottom met1, with viagb) or None.
    Resistor: `segments`, a list of (bottom pad, top pad) met1 boxes.
    MIM: `top` (met4 on the top plate), `bottom` (met4 strip on the bottom
    plate), `plate` (the met3 bottom plate).
    Every device: `width`, `height` from its boundary (235/4).
    """

    def __init__(self, kind, params, name=None):
        self.kind = kind
        self.params = dict(params)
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
        boundary = _boxes(self.cell, "boundary")
        if boundary:
            x0, y0, x1, y1 = boundary[0]
        else:
            (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.x0, self.y0, self.width, self.height = x0, y0, x1 - x0, y1 - y0
        self.stripes, self.gate, self.ring = [], None, None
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
        # join the finger contacts into one bar at the bottom (botc) or top
        low = [bar for bar in bars if bar[3] <= dy0]
        if low and any(bar[1] >= dy1 for bar in bars):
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
        return self.box(self.device.gate)

    @property
    def ring(self):
        return self.box(self.device.ring) if self.device.ring else None


def place(parent, dev, x, y, name="", turned=False):
    return Placed(parent, dev, x, y, name, turned)


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def collect_cells(library, top):
    """Adds every cell that `top` references (recursively) to the library once."""
    seen = {cell.name for cell in library.cells}
    for cell in top.dependencies(True):
        if cell.name not in seen:
            library.add(cell)
            seen.add(cell.name)
