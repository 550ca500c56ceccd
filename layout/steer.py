#!/usr/bin/env python3
"""Draws the steer cell of the analog core into build/layout/steer.gds."""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

import geometry

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A"
KIT_GDS = TECH / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
SCHEMATIC = ROOT / "analog/steer.spice"
OUTPUT = ROOT / "build/layout/steer.gds"

GRID = 0.005
NWELL, DIFF, LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (
    (64, 20), (65, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20))
PIN = {MET2: (69, 16), MET3: (70, 16)}
TEXT = {MET2: (69, 5), MET3: (70, 5)}
PORTS = ["VDDA", "VSS", "CHG", "RUN", "S", "SN", "VGK", "VBNC", "CAP"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Schematic

@dataclass
class Transistor:
    name: str
    model: str
    nets: dict
    w: float
    l: float


@dataclass
class KitCell:
    name: str
    cell: str
    pins: dict


def read_schematic():
    transistors, kit_cells = {}, {}
    lines = SCHEMATIC.read_text().splitlines()
    ports = None
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X") and words[-1].startswith("sky130_fd_sc_hd__"):
            cell = words[-1]
            if "inv" in cell:
                order = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
            else:
                order = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
            kit_cells[words[0][1:]] = KitCell(words[0][1:], cell, dict(zip(order, words[1:-1])))
        elif words[0].startswith("X"):
            size = dict(word.split("=") for word in words[6:])
            transistors[words[0][1:]] = Transistor(
                words[0][1:], words[5].replace("sky130_fd_pr__", ""),
                dict(zip("dgsb", words[1:5])), float(size["w"]), float(size["l"]))
    if ports != PORTS:
        sys.exit(f"steer: schematic ports {ports} differ from {PORTS}")
    return transistors, kit_cells


# Magic device generation

@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    nf: int
    cell: gdstk.Cell = None
    strips: list = field(default_factory=list)
    top_pads: list = field(default_factory=list)
    bottom_pads: list = field(default_factory=list)
    ring: tuple = None
    ring_bottom: tuple = None
    bbox: tuple = None
    x: float = 0.0
    y: float = 0.0

    @property
    def kind(self):
        return f"sky130_fd_pr__{self.model}"

    @property
    def params(self):
        return {"w": round(self.w / self.nf, 4), "l": self.l, "nf": self.nf, "guard": 1, "topc": 1, "botc": 0}

    @property
    def key(self):
        return geometry.device_name(self.kind, self.params)

    def at(self, box):
        return (snap(box[0] + self.x), snap(box[1] + self.y), snap(box[2] + self.x), snap(box[3] + self.y))

    def place(self, left, rail):
        self.x = snap(left - self.bbox[0])
        self.y = snap(rail - (self.ring_bottom[1] + self.ring_bottom[3]) / 2)

    @property
    def outline(self):
        return self.at(self.bbox)

def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def generate_devices(devices):
    """Magic's device cells, one for each size, read from build/layout/devices."""
    requests = {device.key: (device.kind, device.params) for device in devices}
    geometry.generate(list(requests.values()))
    cells = {}
    for device in devices:
        path = geometry.DEVICE_DIR / f"{device.key}.gds"
        if not path.exists():
            sys.exit(f"steer: no {path}")
        if device.key not in cells:
            library = gdstk.read_gds(str(path))
            inner = [cell for cell in library.cells if cell.name != device.key]
            if len(inner) != 1:
                sys.exit(f"steer: {path.name} holds {len(inner)} device cells")
            cells[device.key] = inner[0]
        read_device(device, cells[device.key])
    return list(cells.values())


def read_device(device, cell):
    device.cell = cell
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(box_of(polygon))
    diff = shapes[DIFF]
    if len(diff) != 1:
        sys.exit(f"steer: {device.name} has {len(diff)} diffusions")
    diff = diff[0]
    metal = shapes[MET1]
    device.strips = sorted((b for b in metal if b[1] < diff[3] and b[3] > diff[1]), key=lambda b: b[0])
    device.top_pads = sorted((b for b in metal if b[1] >= diff[3]), key=lambda b: b[0])
    device.bottom_pads = sorted((b for b in metal if b[3] <= diff[1]), key=lambda b: b[0])
    if len(device.strips) != device.nf + 1:
        sys.exit(f"steer: {device.name} shows {len(device.strips)} source and drain strips for nf {device.nf}")
    li = shapes[LI]
    x0, y0 = min(b[0] for b in li), min(b[1] for b in li)
    x1, y1 = max(b[2] for b in li), max(b[3] for b in li)
    device.ring = (x0, y0, x1, y1)
    device.ring_bottom = next(b for b in li if b[1] == y0 and b[0] == x0 and b[2] == x1)
    device.bbox = box_of(cell)


# Drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.net = None
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        self.shapes.append((layer, (x0, y0, x1, y1), self.net))

    def around(self, layer, x, y, wx, wy):
        x, y = snap(x), snap(y)
        self.rect(layer, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    def mcon(self, x, y, wide="x"):
        self.around(MCON, x, y, 0.17, 0.17)
        self.around(MET1, x, y, *((0.29, 0.23) if wide == "x" else (0.23, 0.29)))

    def via1(self, x, y, m1="y", m2="x"):
        self.around(VIA1, x, y, 0.15, 0.15)
        self.around(MET1, x, y, *((0.32, 0.26) if m1 == "x" else (0.26, 0.32)))
        self.around(MET2, x, y, *((0.32, 0.26) if m2 == "x" else (0.26, 0.32)))

    def via2(self, x, y, m2="x"):
        self.around(VIA2, x, y, 0.2, 0.2)
        self.around(MET2, x, y, *((0.37, 0.28) if m2 == "x" else (0.28, 0.37)))
        self.around(MET3, x, y, 0.34, 0.34)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def conflicts(self):
        """Pairs of wires of different nets that touch or sit closer than the layer's spacing."""
        spacing = {MET1: 0.14, MET2: 0.14, MET3: 0.3, VIA1: 0.17, VIA2: 0.2, MCON: 0.19}
        found = []
        for layer, space in spacing.items():
            shapes = sorted((s for s in self.shapes if s[0] == layer and s[2]), key=lambda s: s[1][0])
            for n, (_, a, net_a) in enumerate(shapes):
                for _, b, net_b in shapes[n + 1:]:
                    if b[0] >= a[2] + space:
                        break
                    if net_a != net_b and b[1] < a[3] + space - 1e-6 and a[1] < b[3] + space - 1e-6 \
                            and b[0] < a[2] + space - 1e-6:
                        found.append((layer, net_a, a, net_b, b))
        return found


M2W, M3W = 0.28, 0.34


# Device wiring

def gate(draw, device, x=None):
    """Joins the gate pads on met1 and returns the via1 points, top first, at x."""
    points = []
    for pads in (device.top_pads, device.bottom_pads):
        if not pads:
            continue
        boxes = [device.at(pad) for pad in pads]
        y0, y1 = boxes[0][1], boxes[0][3]
        yc = (y0 + y1) / 2
        xs = [b[0] for b in boxes] + [b[2] for b in boxes]
        via_x = (min(xs) + max(xs)) / 2 if x is None else x
        x0, x1 = min(min(xs), via_x - 0.16), max(max(xs), via_x + 0.16)
        draw.rect(MET1, x0, y0, x1, y1)
        draw.around(VIA1, via_x, yc, 0.15, 0.15)
        draw.around(MET1, via_x, yc, 0.32, 0.26)
        draw.around(MET2, via_x, yc, 0.32, 0.28)
        points.append((snap(via_x), snap(yc)))
    return points


def body_rail(draw, devices, y, x0, x1, met2=True):
    """Met1 rail over the guard rings' bottom sides, with a met2 rail above it."""
    draw.hline(MET1, x0, x1, y, 0.26)
    for device in devices:
        ring = device.at(device.ring_bottom)
        count = int((ring[2] - ring[0] - 0.12 - 0.17) / 0.36) + 1
        start = (ring[0] + ring[2]) / 2 - (count - 1) * 0.18
        for n in range(count):
            draw.around(MCON, start + n * 0.36, y, 0.17, 0.17)
    if met2:
        draw.hline(MET2, x0, x1, y, M2W)
        count = int((x1 - x0 - 0.4) / 0.5) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.25
        for n in range(count):
            draw.around(VIA1, start + n * 0.5, y, 0.15, 0.15)


def via_row(draw, x0, x1, y, upper=False):
    """Via1 (and via2) along a horizontal stretch, for rails."""
    count = int((x1 - x0 - 0.4) / 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for n in range(count):
        draw.around(VIA1, start + n * 0.5, y, 0.15, 0.15)
        if upper:
            draw.around(VIA2, start + n * 0.5, y, 0.2, 0.2)


# Floorplan

FINGERS = {"MPK": 10, "MPKD": 10, "MPS": 4, "MPSD": 4, "MPGU": 2, "MPCL": 2, "MPGT": 2, "MNGT": 2, "MNDL": 4}
LOGIC = {
    "charge": ["ICHG", "NGPC", "NGPD", "NEN", "IP1", "NPU", "IP2"],
    "rundown": ["IN4", "NPD", "IN3", "IN2", "IN1", "NHNC", "NHND", "IRUN"],
}
SITE = 0.46
KIT_SITES = {"inv_1": 3, "nor2_1": 3, "nand2_1": 3, "tapvpwrvgnd_1": 1, "fill_1": 1, "fill_2": 2, "fill_4": 4,
             "fill_8": 8}
# mcon points on each kit cell's li1 pins
PIN_POINTS = {
    "inv_1": {"A": (0.485, 1.195), "Y": (0.935, 1.195)},
    "nor2_1": {"B": (0.26, 1.2), "Y": (0.68, 0.575), "A": (1.12, 1.2)},
    "nand2_1": {"B": (0.2625, 1.19), "Y": (0.7, 1.9), "A": (1.1075, 1.2)},
}
ROW_TRACKS = [0.58, 1.04, 1.50, 1.96]
CHANNEL_TRACKS = [3.40, 3.86, 4.32, 4.78]
# Riser x for the gate nets, picked clear of the gate drops; the conflict check
# at the end stops the script if a placement change makes them collide.
RISERS = {"GPC": 17.095, "ONP": 16.3, "PU": 20.025, "ONPB": 18.9, "ONP2": 20.75, "ONNB2": 26.95, "ONNB": 29.7,
          "ONN": 32.6, "HND": 33.33}


def kit_library():
    library = gdstk.read_gds(str(KIT_GDS))
    return {cell.name.replace("sky130_fd_sc_hd__", ""): cell for cell in library.cells}


def width(device):
    return device.bbox[2] - device.bbox[0]


def strip_x(device, n):
    strip = device.at(device.strips[n])
    return snap((strip[0] + strip[2]) / 2)


def ring_x(device, side):
    ring = device.at(device.ring)
    return snap(ring[0] + 0.085) if side == "w" else snap(ring[2] - 0.085)


class Steer:
    def __init__(self):
        self.transistors, self.kit_cells = read_schematic()
        self.d = {name: Device(name, t.model, t.nets, t.w, t.l, FINGERS.get(name, 1))
                  for name, t in self.transistors.items()}
        self.library = gdstk.Library("steer", unit=1e-6, precision=1e-9)
        for cell in generate_devices(list(self.d.values())):
            self.library.add(cell)
        self.top = gdstk.Cell("steer")
        self.library.add(self.top)
        self.draw = Drawing(self.top)
        self.rail = {}

    def put(self, name, left, rail=0.0):
        self.d[name].place(left, rail)
        self.rail[name] = rail

    def row(self, names, left, gap):
        for name in names:
            self.put(name, left)
            left = self.d[name].outline[2] + gap

    def lift(self, names, rail):
        for name in names:
            self.put(name, self.d[name].outline[0], rail)

    def place(self):
        d = self.d

        # columns: the charge side west, the rundown side east
        self.row(["MPKD", "MPK"], 1.9, 0.3)
        centre = (d["MPKD"].outline[2] + d["MPK"].outline[0]) / 2
        self.put("MPSD", centre - 0.15 - width(d["MPSD"]))
        self.row(["MPS", "MPGU", "MPGT"], centre + 0.15, 0.3)
        self.put("MPCL", d["MPSD"].outline[0] - 0.3 - width(d["MPCL"]))
        self.put("MNDL", 2.7)
        self.p_edge = max(d["MPGT"].outline[2], d["MPK"].outline[2])
        self.gap_x = (self.p_edge + 0.5, self.p_edge + 2.1)
        self.row(["MNGT", "MNCL", "MNS", "MNSD"], self.gap_x[1] + 0.5, 0.45)
        self.row(["MNGD", "MNGN"], d["MNGT"].outline[0], 0.45)
        self.put("MNK", d["MNS"].outline[0] + (width(d["MNS"]) - width(d["MNK"])) / 2)
        self.put("MNKD", d["MNK"].outline[2] + 0.45)
        self.put("MPGN", d["MNGN"].outline[2] + 0.8)

        # rows, bottom up; MPGN sits higher, off the row's VSS rail
        self.row3 = 5.6
        self.lift(["MNDL", "MNGD", "MNGN"], self.row3)
        self.lift(["MPGN"], self.row3 + 0.6)
        row3_top = max(d[n].outline[3] for n in ("MNDL", "MNGD", "MNGN", "MPGN"))
        self.row2 = snap(row3_top + 0.8 + 0.265)
        self.lift(["MPCL", "MPSD", "MPS", "MPGU", "MPGT", "MNGT", "MNCL", "MNS", "MNSD"], self.row2)
        row2_top = max(d[n].outline[3] for n in ("MPSD", "MPS", "MPCL", "MPGU", "MPGT"))
        self.row1 = snap(row2_top + 0.6 + 0.265)
        self.lift(["MPKD", "MPK", "MNK", "MNKD"], self.row1)
        self.north = snap(max(device.outline[3] for device in d.values()) + 0.9)
        for device in d.values():
            self.top.add(gdstk.Reference(device.cell, (device.x, device.y)))

    def bar(self, net, y, taps, west=None, east=None):
        """Met2 bar at y with via1 on the listed (device, strip) taps."""
        self.draw.net = net
        xs = []
        for name, index in taps:
            device = self.d[name]
            strip = device.at(device.strips[index])
            if not strip[1] + 0.16 <= y <= strip[3] - 0.16:
                sys.exit(f"steer: {net} bar at {y:.3f} misses {name} strip {index} ({strip[1]:.3f} to {strip[3]:.3f})")
            x = strip_x(device, index)
            self.draw.via1(x, y, m1="y", m2="y")
            xs.append(x)
        x0 = min(xs + ([west] if west is not None else [])) - (0.13 if west is None or west > min(xs) else 0)
        x1 = max(xs + ([east] if east is not None else [])) + (0.13 if east is None or east < max(xs) else 0)
        self.draw.hline(MET2, x0, x1, y, M2W)

    def riser(self, net, x, y0, y1, stops=()):
        """Met3 from y0 to y1 at x, with via2 at both ends and at the stops."""
        self.draw.net = net
        y0, y1 = sorted((y0, y1))
        self.draw.vline(MET3, x, y0 - 0.17, y1 + 0.17, M3W)
        for y in {y0, y1, *stops}:
            self.draw.via2(x, y)

    def gate(self, name, x, net):
        self.draw.net = net
        return gate(self.draw, self.d[name], x)

    def gate_drop(self, name, x, net, to_y):
        """Gate via at x, met3 down to to_y (joins the top and bottom gate contacts)."""
        points = self.gate(name, x, net)
        ys = [p[1] for p in points]
        self.riser(net, x, max(ys), to_y, stops=ys)

    def route_devices(self):
        d = self.d
        r1 = lambda off: snap(self.row1 + off)
        r2 = lambda off: snap(self.row2 + off)
        r3 = lambda off: snap(self.row3 + off)
        self.drops = {}

        # charge pair and clamp
        self.bar("XC", r2(1.0), [("MPCL", 0), ("MPCL", 2)] + [("MPS", n) for n in (0, 2, 4)])
        self.bar("XD", r2(1.46), [("MPCL", 1)] + [("MPSD", n) for n in (0, 2, 4)])
        self.bar("S", r2(1.92), [("MPSD", 1), ("MPSD", 3), ("MPS", 1), ("MPS", 3)], west=0.0)
        self.pin("S", MET2, 0.0, r2(1.92))
        self.drops["ONP2"] = ("MPCL", ring_x(d["MPCL"], "w"))
        self.drops["GPD"] = ("MPSD", ring_x(d["MPSD"], "w"))
        self.drops["GPC"] = ("MPS", ring_x(d["MPS"], "e"))

        # MPK gate switches
        self.bar("VDDA", r2(1.0), [("MPGU", 1)])
        self.draw.vline(MET2, strip_x(d["MPGU"], 1), self.row2, r2(1.0), 0.26)
        self.bar("GK", r2(1.92), [("MPGU", 0), ("MPGU", 2), ("MPGT", 0), ("MPGT", 2), ("MNGT", 0), ("MNGT", 2)])
        self.bar("VGK", r2(1.46), [("MPGT", 1), ("MNGT", 1)])
        self.drops["PU"] = ("MPGU", ring_x(d["MPGU"], "e"))
        self.drops["ONPB"] = ("MPGT", strip_x(d["MPGT"], 1))
        self.drops["ONP"] = ("MNGT", ring_x(d["MNGT"], "w"))

        # charge cascodes
        self.bar("XD", r1(0.7), [("MPKD", n) for n in range(1, 11, 2)])
        self.bar("XC", r1(0.7), [("MPK", n) for n in range(1, 11, 2)])
        self.bar("DUMP", r1(2.0), [("MPKD", n) for n in range(0, 11, 2)])
        self.bar("CAP", r1(2.0), [("MPK", n) for n in range(0, 11, 2)] + [("MNK", 0)])
        self.riser("XD", snap((strip_x(d["MPSD"], 2) + strip_x(d["MPSD"], 3)) / 2), r2(1.46), r1(0.7))
        self.riser("XC", snap((strip_x(d["MPS"], 1) + strip_x(d["MPS"], 2)) / 2), r2(1.0), r1(0.7))
        gk_x = snap((strip_x(d["MPGU"], 0) + strip_x(d["MPGU"], 1)) / 2)
        top = self.gate("MPK", gk_x, "GK")[0]
        self.riser("GK", gk_x, r2(1.92), top[1])
        self.vgk_x = snap(self.gap_x[0] + 0.35)
        self.gn_x = snap(self.gap_x[1] - 0.35)
        self.north_line = snap(self.north - 0.4)
        vgk_x = snap(strip_x(d["MPKD"], 0) + 0.5)
        top = self.gate("MPKD", vgk_x, "VGK")[0]
        self.riser("VGK", vgk_x, top[1], self.north_line)
        self.riser("VGK", self.vgk_x, r2(1.46), self.north_line)
        self.draw.hline(MET2, 0.0, self.vgk_x + 0.2, self.north_line, M2W)
        self.pin("VGK", MET2, 0.0, self.north_line)

        # CAP to the north edge
        cap_x = snap((self.gn_x + d["MNK"].outline[0]) / 2)
        self.draw.net = "CAP"
        self.draw.rect(MET3, cap_x - 0.6, r1(2.0) - 0.17, cap_x + 0.6, self.north)
        for dx in (-0.4, 0.0, 0.4):
            self.draw.via2(cap_x + dx, r1(2.0))
        self.draw.rect(MET2, cap_x - 0.6, r1(2.0) - 0.14, cap_x + 0.6, r1(2.0) + 0.14)
        self.pin("CAP", MET3, cap_x, self.north, wide=1.2)

        # dump load
        dump_x = snap((strip_x(d["MNDL"], 0) + strip_x(d["MNDL"], 1)) / 2)
        self.bar("VSS", r3(0.725), [("MNDL", 1), ("MNDL", 3)])
        for n in (1, 3):
            self.draw.vline(MET2, strip_x(d["MNDL"], n), self.row3, r3(0.725), 0.26)
        self.bar("DUMP", r3(1.6), [("MNDL", n) for n in (0, 2, 4)])
        points = self.gate("MNDL", dump_x, "DUMP")
        self.riser("DUMP", dump_x, r3(1.6), r1(2.0), stops=[points[0][1]])

        # rundown pair, clamp and cascodes
        yc_x = snap((d["MNCL"].outline[2] + d["MNS"].outline[0]) / 2)
        yd_x = snap((d["MNGT"].outline[2] + d["MNCL"].outline[0]) / 2)
        self.bar("YC", r2(0.725), [("MNCL", 1), ("MNS", 0)])
        self.bar("YD", r2(0.725), [("MNCL", 0)], west=yd_x)
        self.bar("YD", r2(0.725), [("MNSD", 0)])
        self.bar("SN", r2(1.24), [("MNS", 1), ("MNSD", 1)], east=self.east_edge)
        self.pin("SN", MET2, self.east_edge, r2(1.24))
        self.bar("YC", r1(0.725), [("MNK", 1)], west=yc_x)
        self.bar("YD", r1(1.24), [("MNKD", 1)], west=yd_x)
        self.bar("VDDA", r1(2.0), [("MNKD", 0)], east=self.vdda_east[1])
        for x in (self.vdda_east[0] + 0.3, self.vdda_east[1] - 0.3):
            self.draw.via2(x, r1(2.0))
        self.riser("YC", yc_x, r2(0.725), r1(0.725))
        self.riser("YD", yd_x, r2(0.725), r1(1.24))
        self.riser("YD", strip_x(d["MNSD"], 0), r2(0.725), r1(1.24))
        self.drops["ONNB2"] = ("MNCL", snap((strip_x(d["MNCL"], 0) + strip_x(d["MNCL"], 1)) / 2))
        self.drops["HNC"] = ("MNS", snap((strip_x(d["MNS"], 0) + strip_x(d["MNS"], 1)) / 2))
        self.drops["HND"] = ("MNSD", ring_x(d["MNSD"], "e"))

        # MNK gate switches
        self.bar("VSS", r3(0.725), [("MNGD", 0)])
        self.draw.vline(MET2, strip_x(d["MNGD"], 0), self.row3, r3(0.725), 0.26)
        self.bar("GN", r3(0.725), [("MNGD", 1), ("MNGN", 0)])
        self.bar("GN", r3(1.9), [("MNGN", 0), ("MPGN", 0)], west=self.gn_x)
        self.bar("VBNC", r3(1.3), [("MNGN", 1), ("MPGN", 1)], east=self.vbnc_x)
        top = self.gate("MNK", None, "GN")[0]
        self.draw.hline(MET2, self.gn_x, top[0], top[1], M2W)
        self.riser("GN", self.gn_x, r3(1.9), top[1])
        top = self.gate("MNKD", None, "VBNC")[0]
        self.draw.hline(MET2, top[0], self.east_edge, top[1], M2W)
        self.riser("VBNC", self.vbnc_x, r3(1.3), top[1])
        self.pin("VBNC", MET2, self.east_edge, top[1])
        self.drops["PD"] = ("MNGD", None)
        self.drops["ONN"] = ("MNGN", ring_x(d["MNGN"], "w"))
        self.drops["ONNB"] = ("MPGN", ring_x(d["MPGN"], "e"))

    def pin(self, net, layer, x, y, wide=None):
        """Port label on the edge at (x, y)."""
        self.draw.net = net
        if layer == MET2:
            x0 = x if x <= 0.01 else x - 0.5
            self.draw.label(MET2, net, x0, y - 0.14, x0 + 0.5, y + 0.14)
        else:
            half = (wide or M3W) / 2
            y0 = y - 0.5 if y > 1 else y
            self.draw.label(MET3, net, x - half, y0, x + half, y0 + 0.5)

    def straps(self):
        d = self.d
        right = max(device.outline[2] for device in d.values())
        self.vbnc_x = snap(right + 0.45)
        self.vdda_west = (0.2, 1.2)
        self.vdda_east = (snap(self.vbnc_x + 0.6), snap(self.vbnc_x + 1.6))
        self.vss_east = (snap(self.vdda_east[1] + 0.4), snap(self.vdda_east[1] + 1.4))
        self.east_edge = self.vss_east[1]

    def place_logic(self, kit):
        self.charge_x, self.rundown_x = 11.5, 26.7
        self.instances = {}
        x = 3 * SITE
        used = set()

        def put(cell_name, name=None):
            nonlocal x
            self.top.add(gdstk.Reference(kit[cell_name], (snap(x), 0.0)))
            used.add(cell_name)
            if name:
                self.instances[name] = (cell_name, snap(x))
            x = snap(x + KIT_SITES[cell_name] * SITE)

        def fill_to(target):
            while x + 8 * SITE <= target:
                put("fill_8")
            while x + SITE <= target:
                put("fill_1")

        put("tapvpwrvgnd_1")
        fill_to(self.charge_x - SITE)
        put("tapvpwrvgnd_1")
        for name in LOGIC["charge"]:
            put(self.kit_cells[name].cell.replace("sky130_fd_sc_hd__", ""), name)
        put("tapvpwrvgnd_1")
        fill_to(self.rundown_x - SITE)
        put("tapvpwrvgnd_1")
        for name in LOGIC["rundown"]:
            put(self.kit_cells[name].cell.replace("sky130_fd_sc_hd__", ""), name)
        put("tapvpwrvgnd_1")
        fill_to(self.vbnc_x)
        self.row_span = (3 * SITE, x)
        for name in used:
            self.library.add(kit[name])

    def route_logic(self):
        draw = self.draw
        pins = {}
        for name, (cell_name, x0) in self.instances.items():
            for pin, (px, py) in PIN_POINTS[cell_name].items():
                net = self.kit_cells[name].pins[pin]
                pins.setdefault(net, []).append((snap(x0 + px), py))
        spans = {}
        for net, points in pins.items():
            xs = [p[0] for p in points]
            spans[net] = [min(xs), max(xs)]

        # risers and channel jogs for the gate nets
        jogs = {}
        for net, (name, gx) in self.drops.items():
            if gx is None:
                pad = self.d[name].at(self.d[name].top_pads[0])
                gx = snap((pad[0] + pad[2]) / 2)
                self.drops[net] = (name, gx)
            xs = [p[0] for p in pins[net]]
            rx = RISERS.get(net)
            if rx is None and min(xs) - 0.6 <= gx <= max(xs) + 0.6:
                rx = gx
            elif rx is None:
                rx = min(xs, key=lambda x: abs(x - gx))
            spans[net] = [min(spans[net][0], rx), max(spans[net][1], rx)]
            jogs[net] = (rx, gx)
        tracks = assign(spans, ROW_TRACKS, "logic row")
        for net, points in pins.items():
            draw.net = net
            ty = tracks[net]
            for px, py in points:
                draw.mcon(px, py, wide="y")
                draw.rect(MET1, px - 0.13, min(py, ty) - 0.16, px + 0.13, max(py, ty) + 0.16)
                draw.via1(px, ty, m1="y", m2="y")
            draw.hline(MET2, spans[net][0] - 0.13, spans[net][1] + 0.13, ty, M2W)
        channel_spans = {net: sorted(jog) for net, jog in jogs.items() if jog[0] != jog[1]}
        channel = assign(channel_spans, CHANNEL_TRACKS, "channel")
        for net, (rx, gx) in jogs.items():
            name = self.drops[net][0]
            if rx == gx:
                self.gate_drop(name, gx, net, tracks[net])
                continue
            cy = channel[net]
            self.riser(net, rx, tracks[net], cy)
            draw.net = net
            draw.hline(MET2, min(rx, gx) - 0.185, max(rx, gx) + 0.185, cy, M2W)
            self.gate_drop(name, gx, net, cy)

        # inputs to the south edge
        for net in ("CHG", "RUN"):
            x = min(p[0] for p in pins[net])
            self.riser(net, x, tracks[net], tracks[net])
            draw.net = net
            draw.vline(MET3, x, -0.24, tracks[net], M3W)
            self.pin(net, MET3, x, -0.24)

    def supplies(self):
        d, draw = self.d, self.draw
        bottom, north = -0.24, self.north
        draw.net = "VDDA"
        draw.rect(MET3, self.vdda_west[0], bottom, self.vdda_west[1], north)
        draw.rect(MET3, self.vdda_east[0], bottom, self.vdda_east[1], north)
        draw.net = "VSS"
        draw.rect(MET3, self.vss_east[0], bottom, self.vss_east[1], north)

        def tie(x_range, y):
            for x in (x_range[0] + 0.3, x_range[1] - 0.3):
                draw.around(VIA2, x, y, 0.2, 0.2)

        def rail(net, names, y, x0, x1, strap):
            draw.net = net
            body_rail(draw, [d[n] for n in names], y, x0, x1)
            tie(strap, y)

        p_west = self.vdda_west[0]
        rail("VDDA", ["MPKD", "MPK"], self.row1, p_west, d["MPK"].outline[2], self.vdda_west)
        rail("VDDA", ["MPCL", "MPSD", "MPS", "MPGU", "MPGT"], self.row2, p_west, d["MPGT"].outline[2], self.vdda_west)
        rail("VSS", ["MNK", "MNKD"], self.row1, d["MNK"].outline[0], self.vss_east[1], self.vss_east)
        rail("VSS", ["MNGT", "MNCL", "MNS", "MNSD"], self.row2, d["MNGT"].outline[0], self.vss_east[1], self.vss_east)
        rail("VSS", ["MNDL", "MNGD", "MNGN"], self.row3, d["MNDL"].outline[0], self.vss_east[1], self.vss_east)
        draw.net = "VDDA"
        mpgn_rail = self.rail["MPGN"]
        body_rail(draw, [d["MPGN"]], mpgn_rail, d["MPGN"].outline[0], self.vdda_east[1], met2=False)
        draw.rect(MET2, self.vdda_east[0] + 0.1, mpgn_rail - 0.14, self.vdda_east[1] - 0.1, mpgn_rail + 0.14)
        via_row(draw, self.vdda_east[0] + 0.1, self.vdda_east[1] - 0.1, mpgn_rail, upper=True)

        # kit row rails
        draw.net = "VDDA"
        draw.rect(MET1, p_west, 2.48, self.vdda_east[1], 2.96)
        draw.rect(MET2, p_west, 2.58, self.vdda_west[1], 2.86)
        via_row(draw, p_west, self.vdda_west[1], 2.72, upper=True)
        draw.rect(MET2, self.vdda_east[0], 2.58, self.vdda_east[1], 2.86)
        via_row(draw, self.vdda_east[0], self.vdda_east[1], 2.72, upper=True)
        draw.net = "VSS"
        draw.rect(MET1, self.row_span[0], -0.24, self.vss_east[1], 0.24)
        draw.rect(MET2, self.vss_east[0], -0.14, self.vss_east[1], 0.14)
        via_row(draw, self.vss_east[0], self.vss_east[1], 0.0, upper=True)
        self.pin("VDDA", MET3, sum(self.vdda_west) / 2, north, wide=1.0)
        self.pin("VSS", MET3, sum(self.vss_east) / 2, north, wide=1.0)

        # one well over the charge side
        draw.net = None
        x0 = min(d[n].outline[0] for n in ("MPKD", "MPCL"))
        draw.rect(NWELL, x0, d["MPCL"].outline[1], self.p_edge, d["MPK"].outline[3])


def assign(spans, tracks, where):
    """Left-edge track assignment: {net: y}."""
    ends = [-1e9] * len(tracks)
    result = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for n, end in enumerate(ends):
            if x0 - 0.13 > end + 0.13 + 0.2:
                ends[n] = x1
                result[net] = tracks[n]
                break
        else:
            sys.exit(f"steer: {where} needs more than {len(tracks)} tracks at {net}")
    return result



def main():
    steer = Steer()
    steer.place()
    steer.straps()
    steer.place_logic(kit_library())
    steer.route_devices()
    steer.route_logic()
    steer.supplies()
    problems = steer.draw.conflicts()
    for layer, net_a, a, net_b, b in problems:
        print(f"steer: {net_a} {a} too close to {net_b} {b} on {layer}")
    if problems:
        sys.exit(f"steer: {len(problems)} wiring conflicts")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    steer.library.write_gds(str(OUTPUT))
    print(f"steer: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
