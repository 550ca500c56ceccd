#!/usr/bin/env python3
"""Assembles the analog macro tac from the drawn core, gate, rstmux and comp into build/layout/tac.gds."""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import geometry as geo  # noqa: E402

ROOT = geo.ROOT
OUT = ROOT / "build" / "layout"
BLOCKS = ["core", "gate", "rstmux", "comp"]
PORTS = ["VDDA", "VDDD", "VSS", "IREF", "VREF", "VBN", "VBNC", "TEST", "ATEST", "PHOTON", "TSTART", "TMODE",
         "CLK", "ARM", "HOLD", "START", "STOP", "CMP"]
GATE_INPUTS = ["CLK", "PHOTON", "TSTART", "TMODE", "ARM", "HOLD"]

RING = 2.0           # ring width
RING_GAP = 1.0
WIRE = 0.4           # signal wires on met3 and met4
PITCH = 1.0          # signal wires side by side
GAP = 3.0            # between the corner blocks and the MIM


def schematic_ports(name):
    """The port list of the block's .subckt line in analog/."""
    path = ROOT / "analog" / f"{name}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    sys.exit(f"{path.relative_to(ROOT)} has no .subckt {name}")


class Block:
    """A drawn block read from its GDS: the cell, its outline and its port labels."""

    def __init__(self, library, name):
        path = OUT / f"{name}.gds"
        if not path.exists():
            sys.exit(f"{path.relative_to(ROOT)} is missing")
        source = gdstk.read_gds(str(path))
        cells = {cell.name: cell for cell in source.cells}
        if name not in cells:
            sys.exit(f"{path.name} holds no cell {name}")
        present = {cell.name: cell for cell in library.cells}
        for cell in source.cells:
            if cell.name not in present:
                library.add(cell)
            elif len(present[cell.name].polygons) != len(cell.polygons):
                sys.exit(f"cell {cell.name} of {path.name} differs from the one of that name already read")
        self.name, self.cell = name, cells[name]
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.local = (x0, y0, x1, y1)
        layers = {value: key for key, value in geo.LABEL.items()}
        self.ports = schematic_ports(name)
        self.local_pins = {}
        for text in self.cell.labels:
            layer = layers.get((text.layer, text.texttype))
            if layer and text.text in self.ports:
                self.local_pins.setdefault(text.text, (layer, *text.origin))
        missing = [port for port in self.ports if port not in self.local_pins]
        if missing:
            sys.exit(f"{path.name} has no label for the ports {' '.join(missing)}")
        self.dx = self.dy = 0.0

    def place(self, top, x0, y0):
        """Puts the outline's lower left corner at (x0, y0)."""
        self.dx, self.dy = geo.snap(x0 - self.local[0]), geo.snap(y0 - self.local[1])
        top.add(gdstk.Reference(self.cell, (self.dx, self.dy)))

    @property
    def box(self):
        x0, y0, x1, y1 = self.local
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def pin(self, net):
        if net not in self.local_pins:
            sys.exit(f"{self.name} has no port label {net}")
        layer, x, y = self.local_pins[net]
        return layer, geo.snap(x + self.dx), geo.snap(y + self.dy)

    def strap_point(self, net, taken):
        """A point on the met3 strap under a supply's label, at least 1 um in y from the taken ys."""
        _, lx, ly = self.local_pins[net]
        flat = self.cell.copy("probe").flatten()
        straps = [polygon.bounding_box() for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) == geo.LAYER["met3"]]
        straps = [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in straps if x0 <= lx <= x1 and y0 <= ly <= y1]
        if not straps:
            sys.exit(f"{self.name}'s {net} label is on no met3 strap")
        x0, y0, x1, y1 = max(straps, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        if y1 - y0 > x1 - x0:
            x, candidates = (x0 + x1) / 2, [y0 + 1.0 + 0.5 * n for n in range(int((y1 - y0 - 2.0) / 0.5) + 1)]
        else:
            x, candidates = lx, [(y0 + y1) / 2]
        for y in candidates:
            if all(abs(y + self.dy - other) >= 1.0 for other in taken):
                taken.append(geo.snap(y + self.dy))
                return geo.snap(x + self.dx), geo.snap(y + self.dy)
        sys.exit(f"{self.name}'s {net} strap has no point clear of the other pins")

    def edge(self, net):
        _, x, y = self.pin(net)
        x0, y0, x1, y1 = self.box
        distances = {"west": x - x0, "east": x1 - x, "south": y - y0, "north": y1 - y}
        return min(distances, key=distances.get)


def via_array(cell, x0, y0, x1, y1, lower, upper):
    """Cuts from `lower` up to `upper` over a box, with the box drawn on both metals."""
    for layer in (lower, upper):
        geo.rect(cell, layer, x0, y0, x1, y1)
    columns = max(1, int((x1 - x0 - 0.2) / 0.8))
    rows = max(1, int((y1 - y0 - 0.2) / 0.8))
    for i in range(columns):
        for j in range(rows):
            x = x0 + (x1 - x0) * (i + 0.5) / columns
            y = y0 + (y1 - y0) * (j + 0.5) / rows
            geo.via(cell, x, y, lower, upper)


def hseg(cell, layer, x0, x1, y, width=WIRE):
    """A horizontal wire with square ends half its width past both points, so that jogs meet
    without notches."""
    x0, x1 = sorted((x0, x1))
    geo.hwire(cell, layer, x0 - width / 2, x1 + width / 2, y, width)


def vseg(cell, layer, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    geo.vwire(cell, layer, x, y0 - width / 2, y1 + width / 2, width)


class Macro:
    def __init__(self):
        self.library = gdstk.Library(name="onarampstretch_tac")
        self.top = gdstk.Cell("tac")
        self.library.add(self.top)
        self.blocks = {name: Block(self.library, name) for name in BLOCKS}
        self.pins = {}       # net -> (layer, x, y, side)

    # placement

    def place(self):
        core, gate, rstmux, comp = (self.blocks[name] for name in BLOCKS)
        core.place(self.top, core.local[0], core.local[1])

        # the gate under steer's driver row, CHG and RUN on two channel tracks between them
        steer_east = core.pin("RUN")[1] + 1.2
        self.channel = [core.box[1] - 1.5, core.box[1] - 2.5]
        gate_top = self.channel[-1] - 1.5
        gate_width = gate.local[2] - gate.local[0]
        gate_height = gate.local[3] - gate.local[1]
        gate.place(self.top, steer_east - gate_width, gate_top - gate_height)

        # rstmux over the MIM with its CAP bar inside the plate's edge, comp over rstmux with
        # INP over the bar, so CAP runs straight up from the plate
        plate = self.mim_plate()
        self.plate = plate
        cap_x = plate[2] - 2.0
        rstmux.place(self.top, cap_x - (rstmux.local_pins["CAP"][1] - rstmux.local[0]), plate[3] + GAP)
        comp.place(self.top, cap_x - (comp.local_pins["INP"][1] - comp.local[0]), rstmux.box[3] + GAP)
        if comp.box[3] > core.box[3]:
            sys.exit(f"comp reaches y {comp.box[3]:.2f}, above the core's top edge {core.box[3]:.2f}")
        west = min(rstmux.box[0], comp.box[0])
        if west < core.pin("VBNC")[1] + 4.0:
            sys.exit(f"rstmux and comp reach x {west:.2f}, into the core's spines")

    def mim_plate(self):
        """The MIM's top plate (met4) in the core, the widest met4 shape there."""
        core = self.blocks["core"]
        flat = core.cell.copy("probe").flatten()
        met4 = [polygon.bounding_box() for polygon in flat.polygons
                if (polygon.layer, polygon.datatype) == geo.LAYER["met4"]]
        (x0, y0), (x1, y1) = max(met4, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        return (x0 + core.dx, y0 + core.dy, x1 + core.dx, y1 + core.dy)

    # wiring

    def gate_wiring(self):
        """Gate outputs east to their risers, inputs west and down to the south edge."""
        top, core, gate = self.top, self.blocks["core"], self.blocks["gate"]
        gx0, gy0, gx1, gy1 = gate.box

        # outputs: met4 stubs from the pins to met3 risers east of the gate
        order = ["CHG", "RUN", "START", "STOP"]
        self.risers = {}
        for index, net in enumerate(order):
            _, x, y = gate.pin(net)
            riser = geo.snap(gx1 + 1.0 + index * PITCH)
            self.stub(x - 0.25, riser, y)
            self.risers[net] = (riser, y)
        _, x, y = gate.pin("RST")
        # 3 um clear of the core's east edge, where steer's VBNC and SN rise
        self.rst_riser = geo.snap(core.box[2] + 3.0)
        self.stub(x - 0.25, self.rst_riser, y)
        self.risers["RST"] = (self.rst_riser, y)

        # CHG and RUN up to the channel, along it and up into the core's pins
        for net, track in zip(("CHG", "RUN"), self.channel):
            riser, y = self.risers[net]
            vseg(top, "met3", riser, y, track)
            geo.via(top, riser, track, "met3", "met4")
            _, pin_x, pin_y = core.pin(net)
            hseg(top, "met4", pin_x, riser, track)
            geo.via(top, pin_x, track, "met3", "met4")
            vseg(top, "met3", pin_x, track, pin_y)

        # START and STOP down to the south edge
        self.south_pins = {}
        for net in ("START", "STOP"):
            riser, y = self.risers[net]
            self.south_pins[net] = (riser, y)

        # inputs: met4 stubs west of the gate, then met3 down; CLK and PHOTON side by side
        for index, net in enumerate(GATE_INPUTS):
            _, x, y = gate.pin(net)
            column = geo.snap(gx0 - 3.0 - index * PITCH)
            self.stub(x + 0.25, column, y)
            self.south_pins[net] = (column, y)

    def stub(self, x_from, x_to, y):
        """A met4 jog along y between two met3 points, with a via3 at each end."""
        hseg(self.top, "met4", x_from, x_to, y)
        for x in (x_from, x_to):
            geo.via(self.top, x, y, "met3", "met4")

    def gate_supplies(self):
        """The gate's met1 rails run west past the gate, up to met3 there."""
        top, gate = self.top, self.blocks["gate"]
        gx0 = gate.box[0]
        self.gate_rails = {}
        for net, column in (("VSS", gx0 - 0.8), ("VDDD", gx0 - 1.8)):
            _, _, y = gate.pin(net)
            geo.rect(top, "met1", gx0 - 2.3, y - 0.24, gx0 + 0.5, y + 0.24)
            geo.via(top, column, y, "met1", "met3")
            self.gate_rails[net] = (geo.snap(column), y)

    def corner_wiring(self):
        """CAP from the MIM through rstmux into comp, VREF down a met3 column west of the blocks,
        RST up the east side, over comp and down a column west of the blocks, bias and
        supplies across from the core's spines."""
        top, core = self.top, self.blocks["core"]
        rstmux, comp = self.blocks["rstmux"], self.blocks["comp"]
        plate = self.plate

        # CAP: met4 up from the plate onto rstmux's CAP bar, then from the bar's top into comp's INP
        _, cap_x, cap_y = rstmux.pin("CAP")
        if not plate[0] + 1.0 < cap_x < plate[2] - 1.0:
            sys.exit(f"rstmux's CAP at x {cap_x:.2f} is not over the MIM plate")
        geo.vwire(top, "met4", cap_x, plate[3] - 1.0, cap_y + 0.6, 1.2)
        via_array(top, cap_x - 0.6, cap_y - 0.1, cap_x + 0.6, cap_y + 0.6, "met3", "met4")
        bar_top = rstmux.box[3] - 0.3
        _, inp_x, inp_y = comp.pin("INP")
        via_array(top, cap_x - 0.6, bar_top - 0.6, cap_x + 0.6, bar_top + 0.1, "met3", "met4")
        via_array(top, inp_x - 0.6, inp_y - 0.1, inp_x + 0.6, inp_y + 0.6, "met3", "met4")
        middle = geo.snap((rstmux.box[3] + comp.box[1]) / 2)
        geo.vwire(top, "met4", cap_x, bar_top, middle, 1.2)
        geo.hwire(top, "met4", min(cap_x, inp_x) - 0.6, max(cap_x, inp_x) + 0.6, middle, 1.2)
        geo.vwire(top, "met4", inp_x, middle, inp_y + 0.6, 1.2)

        # VREF: a met3 column west of the blocks, met4 in the gaps to the south-edge pins
        self.vref_x = geo.snap(min(rstmux.box[0], comp.box[0]) - 3.0)
        low = geo.snap(plate[3] + GAP / 2)
        for block, net, y in ((rstmux, "VREF", low), (comp, "INN", middle)):
            _, x, pin_y = block.pin(net)
            if x > cap_x - 1.2 or (block is comp and x > inp_x - 1.2):
                sys.exit(f"{block.name}'s {net} is not west of CAP")
            geo.via(top, self.vref_x, y, "met3", "met4")
            hseg(top, "met4", self.vref_x, x, y)
            vseg(top, "met4", x, y, pin_y)
            geo.via(top, x, pin_y, "met3", "met4")
        self.vref_low = low

        # west-edge pins: bias and supplies across from the spines, the rest from the east edge.
        # Signal pins on met2 are carried out of the block before they go up, because the
        # blocks keep met3 supply straps along that edge.
        self.east_pins = {}
        spines = {net: core.pin(net)[1] for net in ("VDDA", "VSS", "VBN")}
        rst_points = []
        for block in (rstmux, comp):
            points = {}
            for net in block.local_pins:
                layer, x, y = block.pin(net)
                if block.edge(net) != "west" or net in ("VREF", "INN") or net in ("VDDA", "VSS"):
                    continue
                if layer != "met2":
                    sys.exit(f"{block.name}'s {net} is expected on met2 at the west edge")
                out = geo.snap(block.box[0] - 1.2)
                hseg(top, "met2", out, x, y, 0.3)
                geo.via(top, out, y, "met2", "met3", upper_pad=(0.62, 0.4))
                points[net] = (out, y)
            for net in ("VDDA", "VSS"):
                points[net] = block.strap_point(net, [y for _, y in points.values()])
            for net, (x, y) in points.items():
                geo.via(top, x, y, "met3", "met4")
                if net in spines:
                    geo.via(top, spines[net], y, "met3", "met4")
                    hseg(top, "met4", spines[net], x, y)
                elif net == "RST":
                    rst_points.append((x, y))
                else:
                    self.east_pins.setdefault(net, []).append((x, y))

        # RST reaches the blocks from the west, not across them: its edges, coupled into
        # the VBN and VBNC lines under it, moved the rundown after RST_N's long RESET
        _, y = self.risers["RST"]
        over = geo.snap(comp.box[3] + 3.0)
        column = geo.snap(self.vref_x + 0.8)
        vseg(top, "met3", self.rst_riser, y, over)
        geo.via(top, self.rst_riser, over, "met3", "met4")
        hseg(top, "met4", column, self.rst_riser, over)
        geo.via(top, column, over, "met3", "met4")
        vseg(top, "met3", column, over, min(y for _, y in rst_points))
        for x, y in rst_points:
            geo.via(top, column, y, "met3", "met4")
            hseg(top, "met4", column, x, y)
        self.rst_over = over

        # CMP up from comp's north edge, then east
        _, x, y = comp.pin("CMP")
        self.cmp = (x, geo.snap(comp.box[3] + 1.5), y)

    def rings_and_pins(self):
        top, core = self.top, self.blocks["core"]
        boxes = [block.box for block in self.blocks.values()]
        inner = (min(box[0] for box in boxes) - 1.0, min(box[1] for box in boxes) - 1.0,
                 max(max(box[2] for box in boxes), self.rst_riser) + 1.5, max(box[3] for box in boxes) + 1.0)
        inner = (min(inner[0], min(x for x, _ in self.south_pins.values()) - 1.5),
                 inner[1], inner[2], max(inner[3], self.rst_over + 1.5))
        vss = tuple(geo.snap(value) for value in (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING))
        vdda = (vss[0] - RING_GAP - RING, vss[1] - RING_GAP - RING, vss[2] + RING_GAP + RING, vss[3] + RING_GAP + RING)
        self.outline = vdda
        for net, box in (("VSS", vss), ("VDDA", vdda)):
            x0, y0, x1, y1 = box
            for y in (y0, y1 - RING):
                geo.rect(top, "met4", x0, y, x1, y + RING)
            for x in (x0, x1 - RING):
                geo.rect(top, "met3", x, y0, x + RING, y1)
            for x in (x0, x1 - RING):
                for y in (y0, y1 - RING):
                    via_array(top, x, y, x + RING, y + RING, "met3", "met4")
        self.rings = {"VSS": vss, "VDDA": vdda}
        x0, y0, x1, y1 = vdda

        # the core's supply spines into the rings, its bias spines out to the north edge
        for net in ("VDDA", "VSS"):
            _, x, y = core.pin(net)
            ring_y = self.rings[net][3] - RING / 2
            geo.vwire(top, "met3", x, y, ring_y + RING / 2, 1.6)
            for dx in (-0.4, 0.4):
                geo.via(top, x + dx, ring_y, "met3", "met4")
        for net in ("IREF", "VBN", "VBNC"):
            _, x, y = core.pin(net)
            self.north(net, x, y)

        # VREF column and CMP to their edges
        self.north("VREF", self.vref_x, self.vref_low)
        x, turn, y = self.cmp
        vseg(top, "met3", x, y, turn)
        geo.via(top, x, turn, "met3", "met4")
        self.east("CMP", x, turn)
        for net, points in self.east_pins.items():
            for x, y in points:
                self.east(net, x, y)

        # south-edge pins; the gate's VSS rail down into the VSS ring
        for net, (x, y) in self.south_pins.items():
            geo.vwire(top, "met3", x, y0, y, WIRE)
            self.label(net, "met3", x, y0, "south")
        column, y = self.gate_rails["VDDD"]
        geo.vwire(top, "met3", column, y0, y, WIRE)
        self.label("VDDD", "met3", column, y0, "south")
        column, y = self.gate_rails["VSS"]
        ring_y = vss[1] + RING / 2
        geo.vwire(top, "met3", column, ring_y - 0.3, y, WIRE)
        geo.via(top, column, ring_y, "met3", "met4")

        # supply pins on the north side of the rings
        self.label("VDDA", "met4", geo.snap((x0 + x1) / 2), y1, "north", width=RING)
        vss_x = geo.snap(core.pin("VSS")[1] - 4.0)
        geo.vwire(top, "met3", vss_x, vss[3] - RING, y1, 1.2)
        for dy in (-0.4, 0.4):
            geo.via(top, vss_x, vss[3] - RING / 2 + dy, "met3", "met4")
        self.label("VSS", "met3", vss_x, y1, "north", width=1.2)

    def north(self, net, x, y):
        geo.vwire(self.top, "met3", x, y, self.outline[3], WIRE)
        self.label(net, "met3", x, self.outline[3], "north")

    def east(self, net, x, y):
        geo.hwire(self.top, "met4", x, self.outline[2], y, WIRE)
        self.label(net, "met4", self.outline[2], y, "east")

    def label(self, net, layer, x, y, side, width=WIRE):
        """Pin shape from the outline inwards over the wire's end, with its text."""
        depth = 0.5
        if side in ("south", "north"):
            y0, y1 = (y, y + depth) if side == "south" else (y - depth, y)
            box = (x - width / 2, y0, x + width / 2, y1)
        else:
            x0, x1 = (x - depth, x) if side == "east" else (x, x + depth)
            box = (x0, y - width / 2, x1, y + width / 2)
        box = tuple(geo.snap(value) for value in box)
        pin_layer, pin_type = geo.PIN[layer]
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=pin_layer, datatype=pin_type))
        text_layer, text_type = geo.LABEL[layer]
        centre = (geo.snap((box[0] + box[2]) / 2), geo.snap((box[1] + box[3]) / 2))
        self.top.add(gdstk.Label(net, centre, layer=text_layer, texttype=text_type))
        self.pins[net] = (layer, x, y, side)

    def finish(self):
        x0, y0, x1, y1 = self.outline
        missing = [net for net in PORTS if net not in self.pins]
        if missing:
            sys.exit(f"tac ports without a pin: {' '.join(missing)}")

        # lower left corner to the origin
        dx, dy = -x0, -y0
        for polygon in self.top.polygons:
            polygon.translate(dx, dy)
        for reference in self.top.references:
            reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
        for text in self.top.labels:
            text.origin = (text.origin[0] + dx, text.origin[1] + dy)
        self.pins = {net: (layer, geo.snap(x + dx), geo.snap(y + dy), side)
                     for net, (layer, x, y, side) in self.pins.items()}
        self.size = (x1 - x0, y1 - y0)

    def write(self):
        path = OUT / "tac.gds"
        self.library.write_gds(str(path))
        width, height = self.size
        core = self.blocks["core"].box
        core_area = (core[2] - core[0]) * (core[3] - core[1])
        print(f"{path.relative_to(ROOT)}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2 "
              f"({width * height / core_area:.2f} of the core's outline)")
        for net in PORTS:
            layer, x, y, side = self.pins[net]
            print(f"  {net:7s} {layer} {side:5s} {x:8.2f} {y:8.2f}")


def main():
    macro = Macro()
    macro.place()
    macro.gate_wiring()
    macro.gate_supplies()
    macro.corner_wiring()
    macro.rings_and_pins()
    macro.finish()
    macro.write()


if __name__ == "__main__":
    main()
