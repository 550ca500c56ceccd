#!/usr/bin/env python3
"""Places and wires rstmux (reset switch, test follower and ATEST gate) into build/layout/rstmux.gds."""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import geometry as geo  # noqa: E402

ROOT = geo.ROOT
OUT = ROOT / "build" / "layout" / "rstmux.gds"
SCHEMATIC = ROOT / "analog" / "rstmux.spice"
PORTS = ["VDDA", "VSS", "CAP", "VREF", "RST", "TEST", "VBN", "ATEST"]

# marker layers that Magic's native device procedure draws and LVS and DRC need
MARKERS = {"hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60)}

NFET = "sky130_fd_pr__nfet_01v8"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# least spacing between wires of different nets
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3}
RING = 0.6           # block guard ring
INSET = 0.13         # ring implant to the outline
STRAP = 1.2          # supply straps and the CAP and VREF bars
PITCH = 0.8
TRACK = 0.3
DROP = 0.4
JOG = 0.6            # stripe to drop where two stripes sit 0.44 um apart


class Drawing:
    """Shapes drawn through geometry, each kept with its net for the spacing check."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.cuts = {}

    def rect(self, net, layer, x0, y0, x1, y1):
        geo.rect(self.cell, layer, x0, y0, x1, y1)
        if layer in SPACING:
            self.shapes.append((layer, net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def box(self, net, layer, box):
        self.rect(net, layer, *box)

    def hwire(self, net, layer, x0, x1, y, width):
        self.rect(net, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def vwire(self, net, layer, x, y0, y1, width):
        self.rect(net, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def pad(self, net, layer, x, y, size):
        width, height = size if isinstance(size, tuple) else (size, size)
        self.rect(net, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, net, x, y, lower, upper, lower_pad=None, upper_pad=None):
        first, last = geo.METALS.index(lower), geo.METALS.index(upper)
        for level in range(first, last):
            metal = geo.METALS[level]
            cut, size, pad_low, pad_high = geo.CUT[metal]
            low = lower_pad if (level == first and lower_pad) else pad_low
            high = upper_pad if (level == last - 1 and upper_pad) else pad_high
            self.pad(net, metal, x, y, low)
            self.pad(net, geo.METALS[level + 1], x, y, high)
            # drops of one net that nearly meet share the cut already there, whose pads overlap these
            smallest = min(min(p) if isinstance(p, tuple) else p for p in (low, high)) - 1e-6
            if not any(abs(x - a) < smallest and abs(y - b) < smallest for a, b in self.cuts.get(cut, [])):
                self.pad(net, cut, x, y, size)
                self.cuts.setdefault(cut, []).append((x, y))

    def pin(self, net, layer, x0, y0, x1, y1):
        """Pin shape and label of a port whose wire ends at the outline."""
        pin_layer, pin_type = geo.PIN[layer]
        self.cell.add(gdstk.rectangle((geo.snap(x0), geo.snap(y0)), (geo.snap(x1), geo.snap(y1)),
                                      layer=pin_layer, datatype=pin_type))
        geo.label(self.cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def conflicts(self):
        found = []
        for layer, spacing in SPACING.items():
            shapes = sorted((s for s in self.shapes if s[0] == layer), key=lambda s: s[2][0])
            for index, (_, net, a) in enumerate(shapes):
                for _, other, b in shapes[index + 1:]:
                    if b[0] >= a[2] + spacing:
                        break
                    if net == other or net is None or other is None:
                        continue
                    if b[1] < a[3] + spacing - 1e-6 and a[1] < b[3] + spacing - 1e-6 \
                            and b[0] < a[2] + spacing - 1e-6:
                        found.append((layer, net, a, other, b))
        return found


class Transistor:
    """A schematic device: nets of its stripes (device order), gate and ring."""

    def __init__(self, name, kind, stripes, gate, ring, jog, **params):
        self.name, self.kind = name, kind
        self.params = dict(nf=1, guard=1, topc=0, botc=1, viagb=100)
        self.params.update(params)
        self.device = geo.device(kind, **self.params)
        self.nets, self.gate_net, self.ring_net, self.jog = list(stripes), gate, ring, jog
        if len(self.nets) != len(self.device.stripes):
            sys.exit(f"rstmux: {name} has {len(self.device.stripes)} stripes, {len(self.nets)} nets")
        self.placed = None

    def put(self, cell, x, ring_y, turned=False, bottom=None):
        """Places the device with its west edge at x and its ring's met1 centred on ring_y,
        or with its boundary's lower edge at `bottom`."""
        ring = self.device.ring
        offset = (ring[1] + ring[3]) / 2 - self.device.y0
        y = ring_y - (self.device.height - offset if turned else offset)
        self.placed = geo.place(cell, self.device, x, y if bottom is None else bottom, self.name, turned)
        return self.placed

    def stripes(self):
        """(net, placed stripe box) in device order."""
        return list(zip(self.nets, self.placed.stripes))


def schematic_devices():
    """{name: (d, g, s, b, model, w, l)} from analog/rstmux.spice."""
    devices, ports = {}, None
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] in "XxMm":
            sizes = dict(word.split("=") for word in words[6:])
            devices[words[0]] = (*words[1:5], words[5], float(sizes["w"]), float(sizes["l"]))
        elif words[0][0] not in ".":
            sys.exit(f"rstmux: {words[0]} is no transistor, and LVS refuses ideal elements")
    if ports != PORTS:
        sys.exit(f"rstmux: schematic ports {ports} differ from {PORTS}")
    return devices


def transistors():
    """The drawn devices, each checked against the schematic's nets and sizes."""
    drawn = {
        # reset switch, CAP stripe to the east under the CAP bar once turned
        "XMSW": Transistor("XMSW", NFET, ["CAP", "VREF"], "RST", "VSS", 0, w=6, l=0.15),
        # native follower, two fingers of 5 um
        "XMF": Transistor("XMF", NATIVE, ["VDDA", "fol", "VDDA"], "CAP", "VSS", 0, w=5, l=0.9, nf=2),
        "XMFS": Transistor("XMFS", NFET, ["fsink", "fol"], "TEST", "VSS", JOG, w=2, l=0.15),
        "XMFB1": Transistor("XMFB1", NFET, ["VSS", "fsink"], "VBN", "VSS", 0, w=8, l=4),
        "XMFB2": Transistor("XMFB2", NFET, ["fsink", "VSS"], "VBN", "VSS", 0, w=8, l=4),
        "XMTN": Transistor("XMTN", NFET, ["fol", "ATEST"], "TEST", "VSS", JOG, w=4, l=0.15),
        "XMTP": Transistor("XMTP", PFET_LVT, ["ATEST", "fol"], "test_b", "VDDA", JOG, w=4, l=0.35),
        "XMIP": Transistor("XMIP", PFET, ["VDDA", "test_b"], "TEST", "VDDA", JOG, w=1, l=0.15),
        "XMIN": Transistor("XMIN", NFET, ["test_b", "VSS"], "TEST", "VSS", JOG, w=0.5, l=0.15),
    }
    schematic = schematic_devices()
    if set(schematic) != set(drawn):
        sys.exit(f"rstmux: schematic devices {sorted(schematic)} differ from the drawn {sorted(drawn)}")
    for name, (d, g, s, b, model, w, l) in schematic.items():
        device = drawn[name]
        fingers = device.params["nf"]
        if (model, w, l) != (device.kind, device.params["w"] * fingers, device.params["l"]):
            sys.exit(f"rstmux: {name} is drawn as {device.kind} w {device.params['w']} x {fingers} l "
                     f"{device.params['l']}, the schematic has {model} w {w} l {l}")
        if g != device.gate_net or b != device.ring_net or {d, s} != set(device.nets):
            sys.exit(f"rstmux: {name} is wired to {device.nets} {device.gate_net} {device.ring_net}, "
                     f"the schematic to {d} {g} {s} {b}")
    return drawn


class Channel:
    """Horizontal met2 tracks at PITCH between two rows; levels fill from `y0` up."""

    def __init__(self, y0):
        self.y0 = y0
        self.levels = []       # [(y, [(x0, x1)])]
        self.track = {}        # net -> y
        self.ends = {}         # net -> [x]

    def add(self, net, x):
        self.ends.setdefault(net, []).append(x)

    def assign(self, order):
        for net in order:
            xs = self.ends[net]
            span = (min(xs) - 0.2, max(xs) + 0.2)
            for y, spans in self.levels:
                if all(span[0] > b + 0.6 or span[1] < a - 0.6 for a, b in spans):
                    spans.append(span)
                    self.track[net] = y
                    break
            else:
                y = self.y0 + PITCH * len(self.levels)
                self.levels.append((y, [span]))
                self.track[net] = y
        return self.y0 + PITCH * (len(self.levels) - 1)

    def draw(self, drawing):
        for net, y in self.track.items():
            xs = self.ends[net]
            drawing.hwire(net, "met2", max(0.0, min(xs) - 0.2), max(xs) + 0.2, y, TRACK)


def extent(device, layer):
    """Bounding box of a layer (name or GDS pair) in the device cell, or None."""
    pair = geo.LAYER.get(layer, layer)
    boxes = [polygon.bounding_box() for polygon in device.cell.polygons
             if (polygon.layer, polygon.datatype) == pair]
    if not boxes:
        return None
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def native_margin(device):
    """How far the native device's HVI reaches past its boundary, once its markers are checked.

    HVI must hold the whole device, guard ring included: a device out of it extracts as a thin
    nfet_01v8_lvt, and an HVI edge across it fails DRC. LVID tells 03v3_nvt from 05v0_nvt.
    """
    hvi = extent(device, MARKERS["hvi"])
    taps = extent(device, "tap")
    if hvi is None or taps is None or not (hvi[0] < taps[0] and hvi[1] < taps[1]
                                           and hvi[2] > taps[2] and hvi[3] > taps[3]):
        sys.exit(f"rstmux: {device.name} lacks HVI over its diffusion and ring")
    for marker in ("lvtn", "lvid"):
        if extent(device, MARKERS[marker]) is None:
            sys.exit(f"rstmux: {device.name} has no {marker.upper()} marker")
    return max(device.x0 - hvi[0], hvi[2] - device.x0 - device.width)


def build():
    library = gdstk.Library("rstmux")
    top = library.new_cell("rstmux")
    drawing = Drawing(top)
    d = transistors()
    row_a = ["XMFB1", "XMFB2", "XMFS", "XMF"]
    row_b = ["XMIN", "XMIP", "XMTP", "XMTN"]
    left = INSET + RING
    ring_x = INSET + RING / 2

    # x first: row A from the west, then the VREF bar clear of the native device's HVI,
    # the CAP bar over the switch's CAP stripe, and row B from the CAP bar westwards
    xs = {}
    x = left + 1.7
    for name, gap in zip(row_a, (0.8, 1.0, 1.5, 0.0)):
        xs[name] = x
        x += d[name].device.width + gap
    native_east = xs["XMF"] + d["XMF"].device.width
    vref_bar = (native_east + native_margin(d["XMF"].device) + 0.9,
                native_east + native_margin(d["XMF"].device) + 0.9 + STRAP)
    cap_x = vref_bar[1] + 0.4 + STRAP / 2
    switch_device = d["XMSW"].device
    stripe = switch_device.stripes[0]
    xs["XMSW"] = cap_x - (switch_device.x0 + switch_device.width - (stripe[0] + stripe[2]) / 2)
    # XMTN's east drop lands 0.03 um past its boundary, clear of the CAP bar
    east = cap_x - STRAP / 2 - 0.3 - DROP / 2 - 0.03
    for name, gap in zip(reversed(row_b), (0.0, 1.0, 1.0, 1.4)):
        east -= gap
        xs[name] = east - d[name].device.width
        east = xs[name]
    # the switch's ring implant and the block ring's 0.38 um apart (psdm.1)
    width = xs["XMSW"] + d["XMSW"].device.width + 0.21 + 0.38 + 0.13 + RING + INSET

    # channel ends from a trial placement, whose x does not depend on y
    scratch = gdstk.Cell("scratch")
    channel0, channel1, channel2 = Channel(0.0), Channel(0.0), Channel(0.0)
    turned = {name: name in row_b or name == "XMSW" for name in d}
    trial = {name: d[name].put(scratch, xs[name], 0.0, turned[name]) for name in d}
    for name in row_a + row_b:
        jogged = drop_points(d[name], trial[name])
        for net, x_drop in jogged:
            channel1.add(net, x_drop)
        gate_x = geo.center(trial[name].gate)[0]
        (channel0 if name in row_a else channel2).add(d[name].gate_net, gate_x)
    switch_gate_x = geo.center(trial["XMSW"].gate)[0]
    test_x = left + 0.8
    # the inverter's drops go on up: test_b to channel 2, VDDA to the strap
    test_b_x = xs["XMIP"] - 0.03
    vdda_x = xs["XMIP"] + d["XMIP"].device.width + 0.03
    for net, x in (("VBN", 0.0), ("TEST", 0.0), ("TEST", test_x), ("CAP", cap_x - 0.4), ("CAP", cap_x + 0.4)):
        channel0.add(net, x)
    for net, x in (("RST", 0.0), ("RST", switch_gate_x), ("ATEST", 0.0), ("VSS", ring_x),
                   ("test_b", test_b_x), ("VDDA", vdda_x)):
        channel1.add(net, x)
    for net, x in (("TEST", test_x), ("test_b", test_b_x)):
        channel2.add(net, x)

    # then y: VSS strap over the bottom ring, channel 0, row A, channel 1, row B, channel 2, VDDA strap
    channel0.y0 = INSET + STRAP + 0.6
    top0 = channel0.assign(["VBN", "TEST", "CAP"])
    rail_a = top0 + 1.0
    height_a = max(d[name].device.height for name in row_a + ["XMSW"])
    channel1.y0 = rail_a + height_a + 0.5
    top1 = channel1.assign(["RST", "VSS", "fsink", "fol", "VDDA", "ATEST", "test_b"])
    # row B hangs from its rings, its tallest device 1.1 um over channel 1's last track
    height_b = max(d[name].device.height for name in row_b)
    rail_b = top1 + 1.1 + height_b
    channel2.y0 = rail_b + 0.8
    top2 = channel2.assign(["TEST", "test_b"])
    strap_top = top2 + 0.2 + 0.3 + STRAP
    height = strap_top + INSET

    placed = {}
    for name in d:
        bottom = rail_a if name == "XMSW" else None
        placed[name] = d[name].put(top, xs[name], rail_b if name in row_b else rail_a, turned[name], bottom)
        drawing.box(d[name].ring_net, "met1", placed[name].ring)
        if name != "XMSW":
            for net, stripe_box in d[name].stripes():
                drawing.box(net, "met1", stripe_box)
        drawing.box(d[name].gate_net, "met1", placed[name].gate)

    # stripes and gates to their channels
    drops = []
    for name in row_a + row_b:
        upright = name in row_a
        for (net, x_drop), stripe_box in zip(drop_points(d[name], placed[name]), placed[name].stripes):
            drops.append(stripe_drop(drawing, net, stripe_box, x_drop, upright, channel1))
        x, y = geo.center(placed[name].gate)
        net = d[name].gate_net
        drawing.via(net, x, y, "met1", "met3", lower_pad=(0.32, 0.26))
        drops.append((net, x, y, channel0 if upright else channel2))
    for net, x, y, channel in drops:
        track = channel.track[net]
        drawing.vwire(net, "met3", x, y, track, DROP)
        drawing.via(net, x, track, "met2", "met3")
    for channel in (channel0, channel1, channel2):
        channel.draw(drawing)

    # reset switch: CAP and VREF stripes straight up to met3, RST on met2 under the CAP bar
    switch = placed["XMSW"]
    cap_stripe, vref_stripe = switch.stripes
    low, high = cap_stripe[1] + 0.1, cap_stripe[3] - 0.3
    for net, stripe_box in (("CAP", cap_stripe), ("VREF", vref_stripe)):
        middle = (stripe_box[0] + stripe_box[2]) / 2
        drawing.rect(net, "met1", middle - 0.13, stripe_box[1], middle + 0.13, stripe_box[3])
        y = low + 0.2
        while y < high - 0.1:
            drawing.pad(net, "via1", middle, y, 0.15)
            y += 0.5
    drawing.rect("CAP", "met2", cap_x - 0.14, low, cap_x + 0.14, high)
    vref_middle = (vref_stripe[0] + vref_stripe[2]) / 2
    drawing.rect("VREF", "met2", vref_bar[0], low, vref_middle + 0.13, high)
    y = low + 0.45
    while y < high - 0.15:
        drawing.pad("CAP", "via2", cap_x, y, 0.2)
        for x in (vref_bar[0] + 0.3, vref_bar[1] - 0.3):
            drawing.pad("VREF", "via2", x, y, 0.2)
        y += 0.5
    drawing.rect("VREF", "met3", vref_bar[0], 0.0, vref_bar[1], high)
    drawing.pin("VREF", "met3", vref_bar[0], 0.0, vref_bar[1], 0.5)
    drawing.rect("CAP", "met3", cap_x - STRAP / 2, 0.0, cap_x + STRAP / 2, height)
    drawing.pin("CAP", "met3", cap_x - STRAP / 2, 0.0, cap_x + STRAP / 2, 0.5)
    for x in (cap_x - 0.4, cap_x, cap_x + 0.4):
        drawing.via("CAP", x, channel0.track["CAP"], "met2", "met3")
    gate_x, gate_y = geo.center(switch.gate)
    drawing.via("RST", gate_x, gate_y, "met1", "met2", lower_pad=(0.32, 0.26), upper_pad=(0.26, 0.32))
    drawing.vwire("RST", "met2", gate_x, gate_y, channel1.track["RST"], 0.26)

    # links between channels
    link(drawing, "TEST", test_x, channel0.track["TEST"], channel2.track["TEST"])
    link(drawing, "test_b", test_b_x, channel1.track["test_b"], channel2.track["test_b"])
    vdda_top = height - INSET - STRAP / 2
    drawing.vwire("VDDA", "met3", vdda_x, channel1.track["VDDA"], vdda_top, DROP)
    drawing.via("VDDA", vdda_x, channel1.track["VDDA"], "met2", "met3")
    drawing.via("VDDA", vdda_x, rail_b, "met1", "met3")

    # guard ring, rails over the device rings, supply straps
    for box in ((INSET, INSET, width - INSET, INSET + RING),
                (INSET, height - INSET - RING, width - INSET, height - INSET),
                (INSET, INSET, INSET + RING, height - INSET),
                (width - INSET - RING, INSET, width - INSET, height - INSET)):
        horizontal = box[2] - box[0] > box[3] - box[1]
        geo.tap_strip(top, *box, "p", contacts=0.8 if horizontal else 1.2)
        drawing.box("VSS", "met1", box)
    east_ring = width - INSET - RING / 2
    drawing.hwire("VSS", "met1", ring_x, placed["XMF"].ring[2], rail_a, 0.3)
    drawing.hwire("VSS", "met1", placed["XMSW"].ring[0], east_ring, geo.center(placed["XMSW"].ring)[1], 0.3)
    drawing.hwire("VSS", "met1", ring_x, placed["XMIN"].ring[2], rail_b, 0.3)
    drawing.hwire("VDDA", "met1", placed["XMIP"].ring[0], placed["XMTP"].ring[2], rail_b, 0.3)
    drawing.hwire("VSS", "met1", placed["XMTN"].ring[0], east_ring, rail_b, 0.3)
    drawing.via("VSS", ring_x, channel1.track["VSS"], "met1", "met2")

    strap_east = vref_bar[0] - 0.4
    drawing.rect("VSS", "met3", 0.0, INSET, strap_east, INSET + STRAP)
    x = ring_x
    while x < strap_east - 0.3:
        drawing.via("VSS", x, INSET + RING / 2, "met1", "met3")
        x += 1.5
    drawing.pin("VSS", "met3", 0.0, INSET, 0.5, INSET + STRAP)
    drawing.rect("VDDA", "met3", 0.0, height - INSET - STRAP, cap_x - STRAP / 2 - 0.4, height - INSET)
    drawing.pin("VDDA", "met3", 0.0, height - INSET - STRAP, 0.5, height - INSET)

    # one n-well over both pMOS
    wells = [placed[name].box(extent(d[name].device, "nwell")) for name in ("XMIP", "XMTP")]
    geo.rect(top, "nwell", min(b[0] for b in wells), min(b[1] for b in wells),
             max(b[2] for b in wells), max(b[3] for b in wells))

    # ports on the west edge, inner nets named on their tracks
    for net, channel in (("VBN", channel0), ("TEST", channel0), ("RST", channel1), ("ATEST", channel1)):
        y = channel.track[net]
        drawing.pin(net, "met2", 0.0, y - TRACK / 2, 0.5, y + TRACK / 2)
    for net in ("fol", "fsink", "test_b"):
        geo.label(top, "met2", net, max(channel1.ends[net]), channel1.track[net])

    labelled = {text.text for text in top.labels}
    missing = [net for net in PORTS if net not in labelled]
    if missing:
        sys.exit(f"rstmux: ports without a label: {' '.join(missing)}")
    geo.stop_on_conflicts("rstmux", drawing.conflicts())
    geo.collect_cells(library, top)
    (x0, y0), (x1, y1) = top.bounding_box()
    if (round(x0, 3), round(y0, 3)) != (0, 0) or x1 > width + 1e-6 or y1 > height + 1e-6:
        sys.exit(f"rstmux: shapes reach past the outline: {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"{OUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def drop_points(transistor, placed):
    """(net, x of its met3 drop) for each stripe, jogged away from a close neighbour."""
    middles = [(box[0] + box[2]) / 2 for box in placed.stripes]
    points = []
    for net, x in zip(transistor.nets, middles):
        jog = 0.0
        if transistor.jog:
            jog = -transistor.jog if x == min(middles) else transistor.jog
        points.append((net, x + jog))
    return points


def stripe_drop(drawing, net, stripe, drop_x, up, channel):
    """Via up to met2 at the stripe's end, a met2 jog where stripes are close, met3 from there."""
    x = (stripe[0] + stripe[2]) / 2
    y = stripe[3] - 0.2 if up else stripe[1] + 0.2
    if abs(drop_x - x) > 1e-6:
        drawing.via(net, x, y, "met1", "met2", lower_pad=(0.26, 0.32), upper_pad=(0.26, 0.32))
        drawing.hwire(net, "met2", x, drop_x, y, 0.26)
        drawing.via(net, drop_x, y, "met2", "met3")
    else:
        drawing.via(net, x, y, "met1", "met3", lower_pad=(0.26, 0.32))
    return net, drop_x, y, channel


def link(drawing, net, x, y0, y1):
    drawing.vwire(net, "met3", x, y0, y1, DROP)
    for y in (y0, y1):
        drawing.via(net, x, y, "met2", "met3")


if __name__ == "__main__":
    build()
