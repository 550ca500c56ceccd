#!/usr/bin/env python3
"""Draws the comparator into build/layout/comp.gds."""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import geometry as geo  # noqa: E402

ROOT = geo.ROOT
OUTPUT = ROOT / "build" / "layout" / "comp.gds"
SCHEMATIC = ROOT / "analog" / "comp.spice"
PORTS = ["VDDA", "VSS", "INP", "INN", "VBN", "CMP", "RST"]

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

TRACK = 0.3         # met2 track width
RISER = 0.4         # met3 riser width
PITCH = 0.7         # met2 track pitch in a channel
STRIP = 0.6         # tap strip width
STRAP = 1.2         # met3 supply strap width
SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "via1": 0.17, "via2": 0.2}


class Sheet:
    """The top cell, with the net of every metal shape drawn on it.

    geometry's helpers draw through `add`, so `sheet.on(net)` stands in for the
    cell and tags what they draw.
    """

    def __init__(self, cell):
        self.cell, self.net, self.shapes = cell, None, []
        self.layers = {value: key for key, value in geo.LAYER.items() if key in SPACING}

    def on(self, net):
        self.net = net
        return self

    def add(self, *items):
        self.cell.add(*items)
        for item in items:
            if isinstance(item, gdstk.Polygon) and (item.layer, item.datatype) in self.layers:
                (x0, y0), (x1, y1) = item.bounding_box()
                self.keep(self.layers[(item.layer, item.datatype)], (x0, y0, x1, y1), self.net)

    def keep(self, layer, box, net):
        self.shapes.append((layer, tuple(round(v, 4) for v in box), net))

    def conflicts(self):
        """Shapes of different nets that overlap or sit closer than their layer's spacing."""
        found = []
        for layer, space in SPACING.items():
            shapes = sorted((s for s in self.shapes if s[0] == layer and s[2]), key=lambda s: s[1][0])
            for index, (_, a, net_a) in enumerate(shapes):
                for _, b, net_b in shapes[index + 1:]:
                    if b[0] >= a[2] + space - 1e-6:
                        break
                    near = b[1] < a[3] + space - 1e-6 and a[1] < b[3] + space - 1e-6
                    if net_a != net_b and near:
                        found.append((layer, net_a, a, net_b, b))
                    # cuts of one net that overlap unevenly merge into one too long
                    elif layer.startswith("via") and a != b and b[0] < a[2] and b[1] < a[3] and a[1] < b[3]:
                        found.append((layer, net_a, a, net_b, b))
        return found


# devices

class Unit:
    """One drawn finger group of a schematic device (or a dummy, `device` None)."""

    def __init__(self, device, kind, d, g, s, w, l, nf=1, turned=False):
        self.device, self.kind, self.w, self.l, self.nf, self.turned = device, kind, w, l, nf, turned
        self.inst = geo.mos(device or "dummy", kind, d, g, s, w, l, nf=nf, guard=0)
        self.nets, self.gate_net = self.inst.nets, self.inst.gate_net
        self.placed = None

    @property
    def width(self):
        return self.inst.device.width

    def stripe(self, index):
        return self.placed.stripes[index]

    def stripe_x(self, index):
        box = self.stripe(index)
        return (box[0] + box[2]) / 2

    @property
    def gate(self):
        return self.placed.gate

    @property
    def gate_x(self):
        return (self.gate[0] + self.gate[2]) / 2


def layer_box(unit, layer):
    """Bounding box of a placed unit's shapes on one layer."""
    boxes = [polygon.bounding_box() for polygon in unit.inst.device.cell.polygons
             if (polygon.layer, polygon.datatype) == geo.LAYER[layer]]
    return unit.placed.box((min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
                            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)))


def dummy(kind, supply, w, l, nf=1):
    return Unit(None, kind, supply, supply, supply, w, l, nf)


def put_at_stripe(sheet, unit, index, x, y):
    """A unit placed so that the centre of one stripe lies at x."""
    device = unit.inst.device
    line_up(sheet, [unit], x - (device.stripes[index][0] + device.stripes[index][2]) / 2 + device.x0, y, 0)


def line_up(sheet, units, x, y, gap):
    """Units side by side from x, bottoms at y; returns the right edge."""
    for unit in units:
        unit.placed = geo.place(sheet.cell, unit.inst.device, x, y, unit.device or "dummy", unit.turned)
        for net, box in zip(unit.nets, unit.placed.stripes):
            sheet.keep("met1", box, net)
        sheet.keep("met1", unit.placed.gate, unit.gate_net)
        x = unit.placed.x1 + gap
    return x - gap


# wiring

def via(cell, x, y, lower, upper, **pads):
    """geometry.via with its centre on the grid, so that no cut comes out 5 nm long."""
    geo.via(cell, geo.snap(x), geo.snap(y), lower, upper, **pads)


def track(sheet, net, y, x0, x1):
    geo.hwire(sheet.on(net), "met2", x0, x1, y, TRACK)


def stripe_via(sheet, unit, index, y):
    """Via1 onto a source or drain stripe at y."""
    via(sheet.on(unit.nets[index]), unit.stripe_x(index), y, "met1", "met2", lower_pad=(0.26, 0.32))


def gate_via(sheet, unit):
    x, y = geo.center(unit.gate)
    via(sheet.on(unit.gate_net), x, y, "met1", "met2", lower_pad=(0.32, 0.26))


def stub(sheet, unit, y):
    """Met1 from the gate bar down to a met2 track at y."""
    x = unit.gate_x
    geo.vwire(sheet.on(unit.gate_net), "met1", x, y, unit.gate[3], 0.26)
    via(sheet, x, y, "met1", "met2", lower_pad=(0.26, 0.32))


def drop(sheet, net, x, y_stripe, y_track):
    """Met1 stripe at y_stripe up to met3, along to y_track, into the met2 track there."""
    via(sheet.on(net), x, y_stripe, "met1", "met3", lower_pad=(0.26, 0.32))
    geo.vwire(sheet, "met3", x, y_stripe, y_track, RISER)
    via(sheet, x, y_track, "met2", "met3")


def riser(sheet, net, x, y0, y1):
    """Met3 between two met2 points, with via2 at both."""
    geo.vwire(sheet.on(net), "met3", x, y0, y1, RISER)
    for y in (y0, y1):
        via(sheet, x, y, "met2", "met3")


def extend(sheet, unit, index, y):
    """A stripe's met1 run on to y (up or down)."""
    box = unit.stripe(index)
    geo.rect(sheet.on(unit.nets[index]), "met1", box[0], min(box[1], y), box[2], max(box[3], y))


def diode(sheet, unit):
    """Drain stripe joined to the gate bar beside it."""
    gate, stripe = unit.gate, unit.stripe(1)
    geo.rect(sheet.on(unit.gate_net), "met1", stripe[0] - 0.2, gate[1], stripe[2], stripe[1] + 0.1)


def tie_dummy(sheet, unit, y):
    """A dummy's gate onto its first stripe, every stripe run to the supply at y."""
    gate, stripe = unit.gate, unit.stripe(0)
    geo.rect(sheet.on(unit.gate_net), "met1", stripe[0], gate[1], gate[0] + 0.2, stripe[1] + 0.1)
    for index in range(len(unit.nets)):
        extend(sheet, unit, index, y)


def pin(sheet, layer, net, x0, y0, x1, y1):
    pin_layer, pin_type = geo.PIN[layer]
    text_layer, text_type = geo.LABEL[layer]
    sheet.cell.add(gdstk.rectangle((geo.snap(x0), geo.snap(y0)), (geo.snap(x1), geo.snap(y1)),
                                   layer=pin_layer, datatype=pin_type))
    sheet.cell.add(gdstk.Label(net, (geo.snap((x0 + x1) / 2), geo.snap((y0 + y1) / 2)),
                               layer=text_layer, texttype=text_type))


def inner_label(sheet, net, x, y):
    sheet.cell.add(gdstk.Label(net, (geo.snap(x), geo.snap(y)), layer=geo.LABEL["met2"][0],
                               texttype=geo.LABEL["met2"][1]))


# schematic check

def check_schematic(units):
    """Every schematic device is drawn with its nets, its length and its total width."""
    drawn = {}
    for unit in units:
        if unit.device:
            nets = (unit.nets[1], unit.gate_net, unit.nets[0])
            entry = drawn.setdefault(unit.device, {"nets": nets, "kind": unit.kind, "l": unit.l, "w": 0.0})
            if (entry["nets"], entry["kind"], entry["l"]) != (nets, unit.kind, unit.l):
                sys.exit(f"comp: the units of {unit.device} differ")
            entry["w"] += unit.w * unit.nf
    ports, wanted = None, {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X"):
            size = dict(word.split("=") for word in words[6:])
            wanted[words[0]] = ((words[1], words[2], words[3]), words[5], float(size["l"]), float(size["w"]))
    if ports != PORTS:
        sys.exit(f"comp: schematic ports {ports} differ from {PORTS}")
    for name, (nets, kind, length, width) in wanted.items():
        entry = drawn.get(name)
        if entry is None:
            sys.exit(f"comp: {name} is not drawn")
        if (entry["nets"], entry["kind"], entry["l"]) != (nets, kind, length) or abs(entry["w"] - width) > 1e-6:
            sys.exit(f"comp: {name} drawn as {entry}, schematic {nets} {kind} w={width} l={length}")
    extra = set(drawn) - set(wanted)
    if extra:
        sys.exit(f"comp: {sorted(extra)} are not in the schematic")


# floorplan

def build():
    library = gdstk.Library("comp")
    top = gdstk.Cell("comp")
    library.add(top)
    sheet = Sheet(top)

    # west edge: VDDA strap, then VSS strap over the ring's west side
    vdda_x = (0.0, STRAP)
    vss_x = (STRAP + 0.3, 2 * STRAP + 0.3)
    ring_x0 = (vss_x[0] + vss_x[1]) / 2 - STRIP / 2
    x_in = ring_x0 + STRIP + 0.9

    # rows, bottom up
    tail = [dummy(PFET, "VDDA", 4, 2), Unit("XMPT1", PFET, "preamp_tail", "pbias", "VDDA", 4, 2),
            Unit("XMPB", PFET, "pbias", "pbias", "VDDA", 4, 2), Unit("XMPT2", PFET, "preamp_tail", "pbias", "VDDA", 4, 2),
            dummy(PFET, "VDDA", 4, 2)]
    pair = [dummy(PFET_LVT, "VDDA", 5, 1)]
    pair += [Unit(name, PFET_LVT, drain, gate, "preamp_tail", 5, 1, nf=2)
             for name, drain, gate in (("XM1", "pre_p", "INP"), ("XM2", "pre_n", "INN"),
                                       ("XM2", "pre_n", "INN"), ("XM1", "pre_p", "INP"))]
    pair.append(dummy(PFET_LVT, "VDDA", 5, 1))

    # loads and gain stage in one common-centroid row of equal units (XM5 and XM6 take four each)
    kinds = {"3": ("XM3", "pre_p", "pre_p"), "4": ("XM4", "pre_n", "pre_n"),
             "5": ("XM5", "fold", "pre_p"), "6": ("XM6", "outb", "pre_n")}
    mirror = [dummy(NFET, "VSS", 1.5, 1)]
    mirror += [Unit(kinds[k][0], NFET, kinds[k][1], kinds[k][2], "VSS", 1.5, 1) for k in "535646646535"]
    mirror.append(dummy(NFET, "VSS", 1.5, 1))

    xmh = Unit("XMH", PFET, "hyst", "pbias", "VDDA", 1, 8)
    loads = [dummy(PFET_LVT, "VDDA", 4, 1)]
    loads += [Unit(name, PFET_LVT, drain, "fold", "VDDA", 4, 1)
              for name, drain in (("XM7", "fold"), ("XM8", "outb"), ("XM8", "outb"), ("XM7", "fold"))]
    loads.append(dummy(PFET_LVT, "VDDA", 4, 1))
    xm15 = Unit("XM15", PFET, "CMP", "outb", "VDDA", 1.5, 0.15)
    xmhn = Unit("XMHN", PFET_LVT, "pre_n", "outb", "hyst", 1, 0.35)
    # turned, so that its gate (CMP) meets XM15's drain without passing XM15's gate (outb)
    xmhp = Unit("XMHP", PFET_LVT, "pre_p", "CMP", "hyst", 1, 0.35, turned=True)

    bias = [dummy(NFET, "VSS", 8, 4), Unit("XMNB1", NFET, "pbias", "VBN", "VSS", 8, 4),
            Unit("XMNB2", NFET, "pbias", "VBN", "VSS", 8, 4), dummy(NFET, "VSS", 8, 4)]
    xm16 = Unit("XM16", NFET, "CMP", "outb", "VSS", 0.75, 0.15)
    xmclr = Unit("XMCLR", NFET, "CMP", "RST", "VSS", 2, 0.15)

    everything = tail + pair + mirror + [xmh] + loads + [xm15, xmhn, xmhp] + bias + [xm16, xmclr]
    check_schematic(everything)

    # y of the tracks and rows
    ring_y0 = 0.13
    inp_y = ring_y0 + STRIP + 0.55
    inn_y = inp_y + PITCH
    row1 = inn_y + 0.5
    row1_top = row1 + max(unit.inst.device.height for unit in tail + pair)
    ntap1 = row1_top + 0.4
    well1_top = ntap1 + STRIP + 0.2
    pre_p_y = well1_top + 0.7
    pre_n_y = pre_p_y + PITCH
    row2 = pre_n_y + 0.5
    row2_top = row2 + mirror[0].inst.device.height
    ptap = row2_top + 0.35
    # fold and outb swing in opposite directions, so they are kept two tracks apart
    fold_y = ptap + STRIP + 0.5
    pbias_y = fold_y + PITCH
    outb_y = pbias_y + PITCH
    row3 = outb_y + 0.5
    row3_top = row3 + loads[0].inst.device.height
    ntap3 = row3_top + 0.4
    well3_top = ntap3 + STRIP + 0.2
    # a VSS track between RST and VBN: RST's edges coupled into VBN moved the rundown of
    # the conversion after RST_N, whose RESET is longer than a normal one
    rst_y = well3_top + 0.7
    shield_y = rst_y + PITCH
    vbn_y = shield_y + PITCH
    row4 = vbn_y + 0.5
    row4_top = row4 + bias[0].inst.device.height
    ring_y1 = row4_top + 0.35

    # placement: the pair at the east of the bottom row, near INP and INN; the output
    # inverter and the hysteresis switches beside the loads, close to the gain stage's drains
    x = line_up(sheet, tail, x_in, row1, 0.5)
    east = line_up(sheet, pair, x + 1.0, row1, 0.5)
    line_up(sheet, mirror, x_in + 1.6, row2, 0.5)
    line_up(sheet, [xmh], x_in, row3, 0)
    loads_east = line_up(sheet, loads, xmh.placed.x1 + 0.5, row3, 0.5)

    # XMHN's drain comes down onto the riser of the last XM2 unit and XMHP's beside it,
    # both over the last XM3 unit, which has no met3 of its own; their sources (hyst) face
    put_at_stripe(sheet, xmhn, 1, pair[3].stripe_x(1), row3)
    line_up(sheet, [xmhp], xmhn.placed.x0 - 0.1 - xmhp.width, row3, 0)
    line_up(sheet, [xm15], xmhp.placed.x0 - 0.8 - xm15.width, row3, 0)
    if xm15.placed.x0 < loads_east + 0.8:
        sys.exit("comp: no room for the outb riser between the loads and XM15")
    line_up(sheet, bias, x_in, row4, 0.6)
    line_up(sheet, [xm16, xmclr], xm15.stripe_x(1) + 0.5, row4, 0.6)

    east = max(east, xmhp.placed.x1, xmclr.placed.x1)
    ring_x1 = east + 0.9
    width = ring_x1 + STRIP + 0.13
    height = ring_y1 + STRIP + 0.13

    # guard ring, p-tap strip under the n-well of row 3, n-tap strips in both wells
    sheet.on("VSS")
    geo.tap_strip(sheet, ring_x0, ring_y0, ring_x1 + STRIP, ring_y0 + STRIP, "p", contacts=0.8)
    geo.tap_strip(sheet, ring_x0, ring_y1, ring_x1 + STRIP, ring_y1 + STRIP, "p", contacts=0.8)
    geo.tap_strip(sheet, ring_x0, ring_y0, ring_x0 + STRIP, ring_y1 + STRIP, "p", contacts=0.8)
    geo.tap_strip(sheet, ring_x1, ring_y0, ring_x1 + STRIP, ring_y1 + STRIP, "p", contacts=0.8)
    geo.tap_strip(sheet, ring_x0, ptap, ring_x1 + STRIP, ptap + STRIP, "p", contacts=0.8)
    well_x = (x_in - 0.3, east + 0.3)
    sheet.on("VDDA")
    for y in (ntap1, ntap3):
        geo.tap_strip(sheet, x_in, y, east, y + STRIP, "n")
    geo.rect(sheet.on(None), "nwell", well_x[0], row1 - 0.3, well_x[1], well1_top)
    geo.rect(sheet, "nwell", well_x[0], row3 - 0.3, well_x[1], well3_top)

    # dummies, sources onto the tap strips and ring
    for unit in tail + pair + loads:
        if unit.device is None:
            tie_dummy(sheet, unit, ntap1 + 0.1 if unit in tail + pair else ntap3 + 0.1)
    for unit in mirror:
        if unit.device is None:
            tie_dummy(sheet, unit, ptap + 0.1)
        else:
            extend(sheet, unit, 0, ptap + 0.1)
    for unit in bias:
        if unit.device is None:
            tie_dummy(sheet, unit, ring_y1 + 0.1)
        else:
            extend(sheet, unit, 0, ring_y1 + 0.1)
    for unit in tail[1:-1]:
        extend(sheet, unit, 0, ntap1 + 0.1)
    for unit in loads[1:-1] + [xmh, xm15]:
        extend(sheet, unit, 0, ntap3 + 0.1)
    for unit in (xm16, xmclr):
        extend(sheet, unit, 0, ring_y1 + 0.1)

    # row 1: tail across the pair's sources and the tail units' drains, pbias on the
    # tail units' gates, the pair's gates down to INP and INN, its drains up to channel 1
    tail_y = row1 + 1.2
    for unit in pair[1:-1]:
        for index in (0, 2):
            stripe_via(sheet, unit, index, tail_y)
    for unit in (tail[1], tail[3]):
        stripe_via(sheet, unit, 1, tail_y)
    track(sheet, "preamp_tail", tail_y, tail[1].stripe_x(1) - 0.2, pair[-2].stripe_x(2) + 0.2)
    inner_label(sheet, "preamp_tail", pair[1].stripe_x(2), tail_y)
    diode(sheet, tail[2])
    for unit in tail[1:-1]:
        gate_via(sheet, unit)
    pbias_x = x_in + 0.7
    gate_y = geo.center(tail[1].gate)[1]
    track(sheet, "pbias", gate_y, pbias_x, tail[3].gate_x + 0.2)
    for unit in pair[1:-1]:
        stub(sheet, unit, inp_y if unit.gate_net == "INP" else inn_y)
        drop(sheet, unit.nets[1], unit.stripe_x(1), unit.stripe(1)[3] - 0.2,
             pre_p_y if unit.nets[1] == "pre_p" else pre_n_y)
    inp_x = pair[-2].gate_x + 1.0
    inn_x = pair[2].gate_x - 1.2
    track(sheet, "INP", inp_y, pair[1].gate_x - 0.2, inp_x)
    track(sheet, "INN", inn_y, inn_x, pair[3].gate_x + 0.2)
    for net, x, y in (("INP", inp_x, inp_y), ("INN", inn_x, inn_y)):
        geo.vwire(sheet.on(net), "met3", x, 0.0, y, RISER)
        via(sheet, x, y, "met2", "met3")
        pin(sheet, "met3", net, x - RISER / 2, 0.0, x + RISER / 2, 0.5)

    # row 2: diodes, gates down to pre_p and pre_n, gain-stage drains up to fold and outb
    gate_track = {"pre_p": pre_p_y, "pre_n": pre_n_y}
    drain_track = {"fold": fold_y, "outb": outb_y}
    for unit in mirror[1:-1]:
        stub(sheet, unit, gate_track[unit.gate_net])
        if unit.nets[1] == unit.gate_net:
            diode(sheet, unit)
        else:
            drop(sheet, unit.nets[1], unit.stripe_x(1), unit.stripe(1)[3] - 0.2, drain_track[unit.nets[1]])

    # row 3: loads' gates down to fold, XM8 drains down to outb, XMH gate to pbias,
    # hysteresis switches' drains down to channel 1, hyst over the row
    for unit in loads[1:-1]:
        stub(sheet, unit, fold_y)
        if unit.nets[1] == "fold":
            diode(sheet, unit)
        else:
            drop(sheet, "outb", unit.stripe_x(1), unit.stripe(1)[1] + 0.2, outb_y)
    stub(sheet, xmh, pbias_y)
    stub(sheet, xm15, outb_y)
    stub(sheet, xmhn, outb_y)
    for unit, y in ((xmhn, pre_n_y), (xmhp, pre_p_y)):
        drop(sheet, unit.nets[1], unit.stripe_x(1), geo.center(unit.stripe(1))[1], y)
    hyst_y = row3 + 2.6
    for unit, index in ((xmh, 1), (xmhn, 0)):
        extend(sheet, unit, index, hyst_y + 0.2)
        stripe_via(sheet, unit, index, hyst_y)
    # one psdm over both, because their implants stand 0.21 um apart against a spacing of 0.38
    boxes = [layer_box(unit, "psdm") for unit in (xmhp, xmhn)]
    geo.rect(sheet.on(None), "psdm", min(box[0] for box in boxes), min(box[1] for box in boxes),
             max(box[2] for box in boxes), max(box[3] for box in boxes))
    low = max(xmhp.stripe(0)[1], xmhn.stripe(0)[1]) + 0.1
    geo.rect(sheet.on("hyst"), "met1", xmhp.stripe(0)[0], low, xmhn.stripe(0)[2], low + 0.5)
    track(sheet, "hyst", hyst_y, xmh.stripe_x(1) - 0.2, xmhn.stripe_x(0) + 0.2)
    inner_label(sheet, "hyst", xmh.stripe_x(1), hyst_y)

    # channel 2 tracks
    fold_x = [unit.stripe_x(1) for unit in mirror if unit.nets[1:2] == ["fold"]]
    fold_x += [unit.gate_x for unit in loads[1:-1]]
    outb_x = [unit.stripe_x(1) for unit in mirror if unit.nets[1:2] == ["outb"]]
    outb_x += [unit.stripe_x(1) for unit in loads if unit.nets[1:2] == ["outb"]]
    # the riser up to XM16 passes over the loads' east dummy, away from the CMP riser
    outb_riser = geo.snap((loads[-1].placed.x0 + loads[-1].placed.x1) / 2)
    outb_x += [xm15.gate_x, xmhn.gate_x, outb_riser]
    track(sheet, "fold", fold_y, min(fold_x) - 0.2, max(fold_x) + 0.2)
    track(sheet, "outb", outb_y, min(outb_x) - 0.2, max(outb_x) + 0.2)
    track(sheet, "pbias", pbias_y, pbias_x, xmh.gate_x + 0.2)
    inner_label(sheet, "fold", min(fold_x), fold_y)
    inner_label(sheet, "outb", min(outb_x), outb_y)
    pre_x = {"pre_p": [], "pre_n": []}
    for unit in pair[1:-1] + mirror[1:-1] + [xmhn, xmhp]:
        if unit.nets[1] in pre_x:
            pre_x[unit.nets[1]].append(unit.stripe_x(1))
        if unit.gate_net in pre_x and unit in mirror:
            pre_x[unit.gate_net].append(unit.gate_x)
    for net, xs in pre_x.items():
        track(sheet, net, gate_track[net], min(xs) - 0.2, max(xs) + 0.2)
        inner_label(sheet, net, min(xs), gate_track[net])

    # CMP: XM15's drain up to the top edge, XMHP's gate across to it, XM16 and XMCLR in
    cmp_x = xm15.stripe_x(1)
    cmp_low = geo.center(xmhp.gate)[1]
    gate_via(sheet, xmhp)
    track(sheet, "CMP", cmp_low, cmp_x, xmhp.gate_x + 0.2)
    via(sheet.on("CMP"), cmp_x, cmp_low, "met1", "met3", lower_pad=(0.26, 0.32))
    geo.vwire(sheet, "met3", cmp_x, cmp_low, height, RISER)
    cmp_y = row4 + 0.85
    for unit in (xm16, xmclr):
        stripe_via(sheet, unit, 1, cmp_y)
    track(sheet, "CMP", cmp_y, cmp_x, xmclr.stripe_x(1) + 0.2)
    via(sheet, cmp_x, cmp_y, "met2", "met3")
    pin(sheet, "met3", "CMP", cmp_x - RISER / 2, height - 0.5, cmp_x + RISER / 2, height)

    # channel 3: outb up to XM16, RST and VBN out to the west edge
    riser(sheet, "outb", outb_riser, outb_y, vbn_y)
    stub(sheet, xm16, vbn_y)
    track(sheet, "outb", vbn_y, outb_riser - 0.2, xm16.gate_x + 0.2)
    stub(sheet, xmclr, rst_y)
    track(sheet, "RST", rst_y, 0.0, xmclr.gate_x + 0.2)
    for unit in bias[1:-1]:
        stub(sheet, unit, vbn_y)
    track(sheet, "VBN", vbn_y, 0.0, bias[2].gate_x + 0.2)
    for net, y in (("RST", rst_y), ("VBN", vbn_y)):
        pin(sheet, "met2", net, 0.0, y - TRACK / 2, 0.5, y + TRACK / 2)
    vss_xc = (vss_x[0] + vss_x[1]) / 2
    track(sheet, "VSS", shield_y, vss_xc - 0.2, max(xmclr.gate_x, bias[2].gate_x) + 0.2)
    via(sheet, vss_xc, shield_y, "met2", "met3")

    # pbias: the bias units' drains, XMH's gate and the tail units' gates on one riser
    pbias_top = row4 + 4.3
    for unit in bias[1:-1]:
        stripe_via(sheet, unit, 1, pbias_top)
    track(sheet, "pbias", pbias_top, pbias_x, bias[2].stripe_x(1) + 0.2)
    geo.vwire(sheet.on("pbias"), "met3", pbias_x, gate_y, pbias_top, RISER)
    for y in (gate_y, pbias_y, pbias_top):
        via(sheet, pbias_x, y, "met2", "met3")
    inner_label(sheet, "pbias", pbias_x, pbias_y)

    # supplies: n-tap strips to the VDDA strap in met2, the ring under the VSS strap
    sheet.on("VDDA")
    geo.rect(sheet, "met3", vdda_x[0], 0.0, vdda_x[1], height)
    for y in (ntap1, ntap3):
        yc = y + STRIP / 2
        geo.rect(sheet, "met2", vdda_x[0] + 0.2, yc - 0.2, x_in + 1.1, yc + 0.2)
        for dx in (0.3, 0.9):
            via(sheet, x_in + dx, yc, "met1", "met2")
        for dx in (0.35, 0.85):
            via(sheet, vdda_x[0] + dx, yc, "met2", "met3")
    sheet.on("VSS")
    geo.rect(sheet, "met3", vss_x[0], 0.0, vss_x[1], height)
    crossings = [y + STRIP / 2 for y in (ntap1, ntap3)] + [rst_y, shield_y, vbn_y]
    ring_xc = ring_x0 + STRIP / 2
    y = ring_y0 + 0.5
    while y < ring_y1 + STRIP - 0.4:
        if all(abs(y - other) > 0.75 for other in crossings):
            via(sheet, ring_xc, y, "met1", "met3")
        y += 1.0
    pin(sheet, "met3", "VDDA", vdda_x[0], 0.0, vdda_x[1], height)
    pin(sheet, "met3", "VSS", vss_x[0], 0.0, vss_x[1], height)

    geo.stop_on_conflicts("comp", sheet.conflicts())

    geo.collect_cells(library, top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um "
          f"(outline {width:.2f} x {height:.2f} um, {width * height:.0f} um2)")


if __name__ == "__main__":
    build()
