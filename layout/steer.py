#!/usr/bin/env python3
"""Draws the steer cell of the analog core into build/layout/steer.gds."""

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

import geometry
from geometry import snap

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "analog/steer.spice"
OUTPUT = ROOT / "build/layout/steer.gds"

PORTS = ["VDDA", "VSS", "CHG", "RUN", "S", "SN", "VGK", "VBNC", "CAP"]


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


# Magic device cells

class Fet:
    """A schematic transistor as a Magic device cell, placed by its left edge and body rail.

    The gate contacts are asked for at the top; Magic still puts every other one at
    the bottom on short multi-finger gates, and gate() joins both sides.
    """

    def __init__(self, transistor, nf):
        self.name = transistor.name
        self.kind = f"sky130_fd_pr__{transistor.model}"
        self.params = {"w": round(transistor.w / nf, 4), "l": transistor.l, "nf": nf, "guard": 1, "topc": 1,
                       "botc": 0}
        self.key = geometry.device_name(self.kind, self.params)
        self.device = None
        self.x = 0.0
        self.y = 0.0

    def at(self, box):
        return (snap(box[0] + self.x), snap(box[1] + self.y), snap(box[2] + self.x), snap(box[3] + self.y))

    def place(self, left, rail):
        bottom = self.device.ring_bottom
        self.x = snap(left - self.device.extent[0])
        self.y = snap(rail - (bottom[1] + bottom[3]) / 2)

    @property
    def outline(self):
        return self.at(self.device.extent)


def read_devices(fets):
    """Magic's device cells, one for each size, from build/layout/devices."""
    geometry.generate([(fet.kind, fet.params) for fet in fets])
    devices = {}
    for fet in fets:
        if fet.key not in devices:
            devices[fet.key] = geometry.Device(fet.kind, fet.params, joined_gate=False)
        fet.device = devices[fet.key]
        if fet.device.ring_bottom is None:
            sys.exit(f"steer: {fet.name} shows no guard ring")
    return [device.cell for device in devices.values()]


M2W, M3W = 0.28, 0.34


# Device wiring

def gate(draw, fet, x=None):
    """Joins the gate pads on met1 and returns the via1 points, top first, at x."""
    points = []
    for pads in (fet.device.top_pads, fet.device.bottom_pads):
        if not pads:
            continue
        boxes = [fet.at(pad) for pad in pads]
        y0, y1 = boxes[0][1], boxes[0][3]
        yc = (y0 + y1) / 2
        xs = [b[0] for b in boxes] + [b[2] for b in boxes]
        via_x = (min(xs) + max(xs)) / 2 if x is None else x
        x0, x1 = min(min(xs), via_x - 0.16), max(max(xs), via_x + 0.16)
        draw.rect("met1", x0, y0, x1, y1)
        draw.around("via1", via_x, yc, 0.15, 0.15)
        draw.around("met1", via_x, yc, 0.32, 0.26)
        draw.around("met2", via_x, yc, 0.32, 0.28)
        points.append((snap(via_x), snap(yc)))
    return points


def body_rail(draw, fets, y, x0, x1, met2=True):
    """Met1 rail over the guard rings' bottom sides, with a met2 rail above it."""
    draw.hline("met1", x0, x1, y, 0.26)
    for fet in fets:
        ring = fet.at(fet.device.ring_bottom)
        count = int((ring[2] - ring[0] - 0.12 - 0.17) / 0.36) + 1
        start = (ring[0] + ring[2]) / 2 - (count - 1) * 0.18
        for n in range(count):
            draw.around("mcon", start + n * 0.36, y, 0.17, 0.17)
    if met2:
        draw.hline("met2", x0, x1, y, M2W)
        count = int((x1 - x0 - 0.4) / 0.5) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.25
        for n in range(count):
            draw.around("via1", start + n * 0.5, y, 0.15, 0.15)


def via_row(draw, x0, x1, y, upper=False):
    """Via1 (and via2) along a horizontal stretch, for rails."""
    count = int((x1 - x0 - 0.4) / 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for n in range(count):
        draw.around("via1", start + n * 0.5, y, 0.15, 0.15)
        if upper:
            draw.around("via2", start + n * 0.5, y, 0.2, 0.2)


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
RISERS = {
    "charge_to_cap_b": 17.095, "charge_on": 16.3, "charge_pull_up_b": 20.025, "charge_on_b": 18.9,
    "charge_on_late": 20.75, "rundown_on_late_b": 26.95, "rundown_on_b": 29.7, "rundown_on": 32.6,
    "rundown_to_dump": 33.33,
}


def width(fet):
    return fet.device.extent[2] - fet.device.extent[0]


def strip_x(fet, n):
    strip = fet.at(fet.device.stripes[n])
    return snap((strip[0] + strip[2]) / 2)


def ring_x(fet, side):
    ring = fet.at(fet.device.ring_outline)
    return snap(ring[0] + 0.085) if side == "w" else snap(ring[2] - 0.085)


class Steer:
    def __init__(self):
        self.transistors, self.kit_cells = read_schematic()
        self.d = {name: Fet(transistor, FINGERS.get(name, 1)) for name, transistor in self.transistors.items()}
        self.library = gdstk.Library("steer", unit=1e-6, precision=1e-9)
        for cell in read_devices(list(self.d.values())):
            self.library.add(cell)
        self.top = gdstk.Cell("steer")
        self.library.add(self.top)
        self.draw = geometry.Drawing(self.top)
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
        self.north = snap(max(fet.outline[3] for fet in d.values()) + 0.9)
        for fet in d.values():
            self.top.add(gdstk.Reference(fet.device.cell, (fet.x, fet.y)))

    def bar(self, net, y, taps, west=None, east=None):
        """Met2 bar at y with via1 on the listed (device, strip) taps."""
        self.draw.net = net
        xs = []
        for name, index in taps:
            fet = self.d[name]
            strip = fet.at(fet.device.stripes[index])
            if not strip[1] + 0.16 <= y <= strip[3] - 0.16:
                sys.exit(f"steer: {net} bar at {y:.3f} misses {name} strip {index} ({strip[1]:.3f} to {strip[3]:.3f})")
            x = strip_x(fet, index)
            self.draw.via1(x, y, m1="y", m2="y")
            xs.append(x)
        x0 = min(xs + ([west] if west is not None else [])) - (0.13 if west is None or west > min(xs) else 0)
        x1 = max(xs + ([east] if east is not None else [])) + (0.13 if east is None or east < max(xs) else 0)
        self.draw.hline("met2", x0, x1, y, M2W)

    def riser(self, net, x, y0, y1, stops=()):
        """Met3 from y0 to y1 at x, with via2 at both ends and at the stops."""
        self.draw.net = net
        y0, y1 = sorted((y0, y1))
        self.draw.vline("met3", x, y0 - 0.17, y1 + 0.17, M3W)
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
        self.bar("charge_cap_branch", r2(1.0), [("MPCL", 0), ("MPCL", 2)] + [("MPS", n) for n in (0, 2, 4)])
        self.bar("charge_dump_branch", r2(1.46), [("MPCL", 1)] + [("MPSD", n) for n in (0, 2, 4)])
        self.bar("S", r2(1.92), [("MPSD", 1), ("MPSD", 3), ("MPS", 1), ("MPS", 3)], west=0.0)
        self.pin("S", "met2", 0.0, r2(1.92))
        self.drops["charge_on_late"] = ("MPCL", ring_x(d["MPCL"], "w"))
        self.drops["charge_to_dump_b"] = ("MPSD", ring_x(d["MPSD"], "w"))
        self.drops["charge_to_cap_b"] = ("MPS", ring_x(d["MPS"], "e"))

        # MPK gate switches
        self.bar("VDDA", r2(1.0), [("MPGU", 1)])
        self.draw.vline("met2", strip_x(d["MPGU"], 1), self.row2, r2(1.0), 0.26)
        self.bar("charge_cascode_gate", r2(1.92),
                 [("MPGU", 0), ("MPGU", 2), ("MPGT", 0), ("MPGT", 2), ("MNGT", 0), ("MNGT", 2)])
        self.bar("VGK", r2(1.46), [("MPGT", 1), ("MNGT", 1)])
        self.drops["charge_pull_up_b"] = ("MPGU", ring_x(d["MPGU"], "e"))
        self.drops["charge_on_b"] = ("MPGT", strip_x(d["MPGT"], 1))
        self.drops["charge_on"] = ("MNGT", ring_x(d["MNGT"], "w"))

        # charge cascodes
        self.bar("charge_dump_branch", r1(0.7), [("MPKD", n) for n in range(1, 11, 2)])
        self.bar("charge_cap_branch", r1(0.7), [("MPK", n) for n in range(1, 11, 2)])
        self.bar("dump", r1(2.0), [("MPKD", n) for n in range(0, 11, 2)])
        self.bar("CAP", r1(2.0), [("MPK", n) for n in range(0, 11, 2)] + [("MNK", 0)])
        self.riser("charge_dump_branch", snap((strip_x(d["MPSD"], 2) + strip_x(d["MPSD"], 3)) / 2),
                   r2(1.46), r1(0.7))
        self.riser("charge_cap_branch", snap((strip_x(d["MPS"], 1) + strip_x(d["MPS"], 2)) / 2), r2(1.0), r1(0.7))
        cascode_gate_x = snap((strip_x(d["MPGU"], 0) + strip_x(d["MPGU"], 1)) / 2)
        top = self.gate("MPK", cascode_gate_x, "charge_cascode_gate")[0]
        self.riser("charge_cascode_gate", cascode_gate_x, r2(1.92), top[1])
        self.vgk_x = snap(self.gap_x[0] + 0.35)
        self.rundown_gate_x = snap(self.gap_x[1] - 0.35)
        self.north_line = snap(self.north - 0.4)
        vgk_x = snap(strip_x(d["MPKD"], 0) + 0.5)
        top = self.gate("MPKD", vgk_x, "VGK")[0]
        self.riser("VGK", vgk_x, top[1], self.north_line)
        self.riser("VGK", self.vgk_x, r2(1.46), self.north_line)
        self.draw.hline("met2", 0.0, self.vgk_x + 0.2, self.north_line, M2W)
        self.pin("VGK", "met2", 0.0, self.north_line)

        # CAP to the north edge
        cap_x = snap((self.rundown_gate_x + d["MNK"].outline[0]) / 2)
        self.draw.net = "CAP"
        self.draw.rect("met3", cap_x - 0.6, r1(2.0) - 0.17, cap_x + 0.6, self.north)
        for dx in (-0.4, 0.0, 0.4):
            self.draw.via2(cap_x + dx, r1(2.0))
        self.draw.rect("met2", cap_x - 0.6, r1(2.0) - 0.14, cap_x + 0.6, r1(2.0) + 0.14)
        self.pin("CAP", "met3", cap_x, self.north, wide=1.2)

        # dump load
        dump_x = snap((strip_x(d["MNDL"], 0) + strip_x(d["MNDL"], 1)) / 2)
        self.bar("VSS", r3(0.725), [("MNDL", 1), ("MNDL", 3)])
        for n in (1, 3):
            self.draw.vline("met2", strip_x(d["MNDL"], n), self.row3, r3(0.725), 0.26)
        self.bar("dump", r3(1.6), [("MNDL", n) for n in (0, 2, 4)])
        points = self.gate("MNDL", dump_x, "dump")
        self.riser("dump", dump_x, r3(1.6), r1(2.0), stops=[points[0][1]])

        # rundown pair, clamp and cascodes
        rundown_cap_x = snap((d["MNCL"].outline[2] + d["MNS"].outline[0]) / 2)
        rundown_dump_x = snap((d["MNGT"].outline[2] + d["MNCL"].outline[0]) / 2)
        self.bar("rundown_cap_branch", r2(0.725), [("MNCL", 1), ("MNS", 0)])
        self.bar("rundown_dump_branch", r2(0.725), [("MNCL", 0)], west=rundown_dump_x)
        self.bar("rundown_dump_branch", r2(0.725), [("MNSD", 0)])
        self.bar("SN", r2(1.24), [("MNS", 1), ("MNSD", 1)], east=self.east_edge)
        self.pin("SN", "met2", self.east_edge, r2(1.24))
        self.bar("rundown_cap_branch", r1(0.725), [("MNK", 1)], west=rundown_cap_x)
        self.bar("rundown_dump_branch", r1(1.24), [("MNKD", 1)], west=rundown_dump_x)
        self.bar("VDDA", r1(2.0), [("MNKD", 0)], east=self.vdda_east[1])
        for x in (self.vdda_east[0] + 0.3, self.vdda_east[1] - 0.3):
            self.draw.via2(x, r1(2.0))
        self.riser("rundown_cap_branch", rundown_cap_x, r2(0.725), r1(0.725))
        self.riser("rundown_dump_branch", rundown_dump_x, r2(0.725), r1(1.24))
        self.riser("rundown_dump_branch", strip_x(d["MNSD"], 0), r2(0.725), r1(1.24))
        self.drops["rundown_on_late_b"] = ("MNCL",
                                           snap((strip_x(d["MNCL"], 0) + strip_x(d["MNCL"], 1)) / 2))
        self.drops["rundown_to_cap"] = ("MNS", snap((strip_x(d["MNS"], 0) + strip_x(d["MNS"], 1)) / 2))
        self.drops["rundown_to_dump"] = ("MNSD", ring_x(d["MNSD"], "e"))

        # MNK gate switches
        self.bar("VSS", r3(0.725), [("MNGD", 0)])
        self.draw.vline("met2", strip_x(d["MNGD"], 0), self.row3, r3(0.725), 0.26)
        self.bar("rundown_cascode_gate", r3(0.725), [("MNGD", 1), ("MNGN", 0)])
        self.bar("rundown_cascode_gate", r3(1.9), [("MNGN", 0), ("MPGN", 0)], west=self.rundown_gate_x)
        self.bar("VBNC", r3(1.3), [("MNGN", 1), ("MPGN", 1)], east=self.vbnc_x)
        top = self.gate("MNK", None, "rundown_cascode_gate")[0]
        self.draw.hline("met2", self.rundown_gate_x, top[0], top[1], M2W)
        self.riser("rundown_cascode_gate", self.rundown_gate_x, r3(1.9), top[1])
        top = self.gate("MNKD", None, "VBNC")[0]
        self.draw.hline("met2", top[0], self.east_edge, top[1], M2W)
        self.riser("VBNC", self.vbnc_x, r3(1.3), top[1])
        self.pin("VBNC", "met2", self.east_edge, top[1])
        self.drops["rundown_pull_down"] = ("MNGD", None)
        self.drops["rundown_on"] = ("MNGN", ring_x(d["MNGN"], "w"))
        self.drops["rundown_on_b"] = ("MPGN", ring_x(d["MPGN"], "e"))

    def pin(self, net, layer, x, y, wide=None):
        """Port label on the edge at (x, y)."""
        self.draw.net = net
        if layer == "met2":
            x0 = x if x <= 0.01 else x - 0.5
            self.draw.label("met2", net, x0, y - 0.14, x0 + 0.5, y + 0.14)
        else:
            half = (wide or M3W) / 2
            y0 = y - 0.5 if y > 1 else y
            self.draw.label("met3", net, x - half, y0, x + half, y0 + 0.5)

    def straps(self):
        d = self.d
        right = max(fet.outline[2] for fet in d.values())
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
                pad = self.d[name].at(self.d[name].device.top_pads[0])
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
                draw.rect("met1", px - 0.13, min(py, ty) - 0.16, px + 0.13, max(py, ty) + 0.16)
                draw.via1(px, ty, m1="y", m2="y")
            draw.hline("met2", spans[net][0] - 0.13, spans[net][1] + 0.13, ty, M2W)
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
            draw.hline("met2", min(rx, gx) - 0.185, max(rx, gx) + 0.185, cy, M2W)
            self.gate_drop(name, gx, net, cy)

        # inputs to the south edge
        for net in ("CHG", "RUN"):
            x = min(p[0] for p in pins[net])
            self.riser(net, x, tracks[net], tracks[net])
            draw.net = net
            draw.vline("met3", x, -0.24, tracks[net], M3W)
            self.pin(net, "met3", x, -0.24)

    def supplies(self):
        d, draw = self.d, self.draw
        bottom, north = -0.24, self.north
        draw.net = "VDDA"
        draw.rect("met3", self.vdda_west[0], bottom, self.vdda_west[1], north)
        draw.rect("met3", self.vdda_east[0], bottom, self.vdda_east[1], north)
        draw.net = "VSS"
        draw.rect("met3", self.vss_east[0], bottom, self.vss_east[1], north)

        def tie(x_range, y):
            for x in (x_range[0] + 0.3, x_range[1] - 0.3):
                draw.around("via2", x, y, 0.2, 0.2)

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
        draw.rect("met2", self.vdda_east[0] + 0.1, mpgn_rail - 0.14, self.vdda_east[1] - 0.1, mpgn_rail + 0.14)
        via_row(draw, self.vdda_east[0] + 0.1, self.vdda_east[1] - 0.1, mpgn_rail, upper=True)

        # kit row rails
        draw.net = "VDDA"
        draw.rect("met1", p_west, 2.48, self.vdda_east[1], 2.96)
        draw.rect("met2", p_west, 2.58, self.vdda_west[1], 2.86)
        via_row(draw, p_west, self.vdda_west[1], 2.72, upper=True)
        draw.rect("met2", self.vdda_east[0], 2.58, self.vdda_east[1], 2.86)
        via_row(draw, self.vdda_east[0], self.vdda_east[1], 2.72, upper=True)
        draw.net = "VSS"
        draw.rect("met1", self.row_span[0], -0.24, self.vss_east[1], 0.24)
        draw.rect("met2", self.vss_east[0], -0.14, self.vss_east[1], 0.14)
        via_row(draw, self.vss_east[0], self.vss_east[1], 0.0, upper=True)
        self.pin("VDDA", "met3", sum(self.vdda_west) / 2, north, wide=1.0)
        self.pin("VSS", "met3", sum(self.vss_east) / 2, north, wide=1.0)

        # one well over the charge side
        draw.net = None
        x0 = min(d[n].outline[0] for n in ("MPKD", "MPCL"))
        draw.rect("nwell", x0, d["MPCL"].outline[1], self.p_edge, d["MPK"].outline[3])


def assign(spans, tracks, where):
    """Left-edge track assignment onto the given track heights: {net: y}."""
    indices = geometry.left_edge(spans, 0.13, 0.2, count=len(tracks), where=f"steer: {where}")
    return {net: tracks[index] for net, index in indices.items()}


def main():
    steer = Steer()
    steer.place()
    steer.straps()
    steer.place_logic(geometry.kit_cells())
    steer.route_devices()
    steer.route_logic()
    steer.supplies()
    geometry.stop_on_conflicts("steer", steer.draw.conflicts())
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    steer.library.write_gds(str(OUTPUT))
    print(f"steer: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
