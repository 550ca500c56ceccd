#!/usr/bin/env python3
"""Draws the analog core (runsrc, chgsrc, steer and the MIM capacitor) into build/layout/core.gds."""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import geometry as geo  # noqa: E402
from geometry import mos, resistor  # noqa: E402

ROOT = geo.ROOT
OUT = ROOT / "build" / "layout"
STEER = OUT / "steer.gds"
PORTS = ["VDDA", "VSS", "IREF", "CHG", "RUN", "CAP", "VBN", "VBNC"]
STEER_PORTS = ["VDDA", "VSS", "CHG", "RUN", "S", "SN", "VGK", "VBNC", "CAP"]

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"


# device rows

def unit_n(name, d, g):
    return mos(name, NFET, d, g, "VSS", w=8, l=4, guard=0)


def unit_p(name, d, w=15, nf=4):
    return mos(name, PFET, d, "LEG", "VDDA", w=w, l=4, nf=nf, guard=0)


def dummy_n(name):
    return mos(name, NFET, "VSS", "VSS", "VSS", w=8, l=4, guard=0)


def dummy_p(name, w, nf):
    return mos(name, PFET, "VDDA", "VDDA", "VDDA", w=w, l=4, nf=nf, guard=0)


def rows():
    # nMOS odds and ends of A1, the leg and the VBNC bias, with the resistors
    mnls = mos("MNLS", NFET, None, "VDDA", "NL", w=4, l=0.15)
    mnlk = mos("MNLK", NFET, "LEG", "VBNC", "YL", w=4, l=0.5, nf=2)
    misc_n = geo.Row([
        mos("MA1", NFET, "FL", "DR", "TAIL", w=8, l=1, nf=2),
        mos("MA2", NFET, "FR", "S", "TAIL", w=8, l=1, nf=2),
        mos("MA7", NFET, "ML", "ML", "VSS", w=4, l=2),
        mos("MA8", NFET, "VGK", "ML", "VSS", w=4, l=2),
        mnls, mnlk,
        mos("MNBK", NFET, "VBNC", "VBNC", "ZB", w=1, l=0.5),
        mos("MNBT", NFET, "ZB", "VBNC", "VSS", w=0.5, l=4),
        mos("XCBNC1", NFET, "VSS", "VBNC", "VSS", w=12, l=10),
        mos("XCBNC2", NFET, "VSS", "VBNC", "VSS", w=12, l=10),
        resistor("XRVBN", "IREF", "VBN", 20, 2),
        1.0,
        resistor("XRREF", "VDDA", "ZR", 111, 12),
    ], rail="VSS", gap=0.85)

    # W 8 L 4 units: reference diode, leg and rundown device in common centroid
    units_a = geo.Row([dummy_n("DA0"), unit_n("MND1", "IREF", "IREF"), unit_n("MNL1", "NL", "VBN"),
                      unit_n("MND2", "IREF", "IREF"), unit_n("MNL2", "NL", "VBN"),
                      unit_n("MNC", "SN", "VBN"),
                      unit_n("MNL3", "NL", "VBN"), unit_n("MND3", "IREF", "IREF"),
                      unit_n("MNL4", "NL", "VBN"), unit_n("MND4", "IREF", "IREF"), dummy_n("DA1")],
                     gap=0.6)
    units_b = geo.Row([dummy_n("DB0"), dummy_n("DB1"), unit_n("MNB", "PB", "VBN"),
                      unit_n("MAT1", "TAIL", "VBN"), unit_n("MNR", "VB2", "VBN"),
                      unit_n("MAT2", "TAIL", "VBN"), unit_n("MNA1", "VBPA", "VBN"),
                      unit_n("MAT3", "TAIL", "VBN"), unit_n("MNA2", "VBPC", "VBN"),
                      dummy_n("DB2"), dummy_n("DB3")], gap=0.6)

    # pMOS odds and ends; lvt devices kept apart at the right
    misc_p = geo.Row([
        mos("MA3", PFET, "FL", "VBPA", "VDDA", w=12, l=2, nf=2),
        mos("MA4", PFET, "FR", "VBPA", "VDDA", w=12, l=2, nf=2),
        mos("MA5", PFET, "ML", "VBPC", "FL", w=8, l=0.5),
        mos("MA6", PFET, "VGK", "VBPC", "FR", w=8, l=0.5),
        mos("MA10", PFET, "VBPA", "VBPA", "VDDA", w=8, l=2),
        mos("MA12", PFET, "ZP", "VBPC", "VDDA", w=1, l=2),
        mos("MA11", PFET, "VBPC", "VBPC", "ZP", w=5.4, l=0.5),
        mos("MPB", PFET, "PB", "PB", "VDDA", w=4, l=2),
        mos("MPB2", PFET, "VBNC", "PB", "VDDA", w=2, l=2),
        2.0,
        mos("MPDK", PFET_LVT, "LEG", "VB2", "DR", w=4, l=0.5),
        mos("MPBD", PFET_LVT, "VB2", "VB2", "ZR", w=1, l=0.5),
        mos("XCVGK1", PFET_LVT, "VDDA", "VGK", "VDDA", w=12, l=5),
        mos("XCVGK2", PFET_LVT, "VDDA", "VGK", "VDDA", w=12, l=5),
        mos("XCVGK3", PFET_LVT, "VDDA", "VGK", "VDDA", w=12, l=5),
        mos("XCVGK4", PFET_LVT, "VDDA", "VGK", "VDDA", w=12, l=5),
    ], rail="VDDA", gap=0.85)

    # W 60 L 4 units: MPD in the centre of eight MPC, a ring of dummies round them
    def edge_row(tag):
        return geo.Row([dummy_p(f"{tag}0", 2, 1), dummy_p(f"{tag}1", 2, 4), dummy_p(f"{tag}2", 2, 4),
                       dummy_p(f"{tag}3", 2, 4), dummy_p(f"{tag}4", 2, 1)], gap=0.5)

    def unit_row(tag, names, drains):
        items = [dummy_p(f"{tag}0", 15, 1)]
        items += [unit_p(name, drain) for name, drain in zip(names, drains)]
        items.append(dummy_p(f"{tag}1", 15, 1))
        return geo.Row(items, gap=0.5)

    array = [
        edge_row("DP0"),
        unit_row("DP1", ["MPC1", "MPC2", "MPC3"], ["S", "S", "S"]),
        unit_row("DP2", ["MPC4", "MPD", "MPC5"], ["S", "DR", "S"]),
        unit_row("DP3", ["MPC6", "MPC7", "MPC8"], ["S", "S", "S"]),
        edge_row("DP4"),
    ]
    return (misc_n, units_a, units_b, misc_p, *array), (mnls, mnlk)


def steer_pins(cell):
    """{net: (layer, x, y)} from the port labels of the steer cell."""
    names = {value: key for key, value in geo.LABEL.items()}
    pins = {}
    for text in cell.labels:
        layer = names.get((text.layer, text.texttype))
        if layer and text.text in STEER_PORTS:
            pins[text.text] = (layer, *text.origin)
    missing = [net for net in STEER_PORTS if net not in pins]
    if missing:
        sys.exit(f"steer.gds has no port label for {' '.join(missing)}")
    return pins


def edge_of(box, x, y):
    distances = {"left": x - box[0], "right": box[2] - x, "bottom": y - box[1], "top": box[3] - y}
    return min(distances, key=distances.get)


def up_to_met4(cell, layer, x, y):
    if layer != "met4":
        geo.via(cell, x, y, layer, "met4")
        geo.rect(cell, "met3", x - 0.2, y - 0.4, x + 0.2, y + 0.4)


def assemble_steer(library, top, floor, steer_x, base_y):
    """Places steer and joins its ports: supplies and bias nets to the spines over
    met4 runs, CHG and RUN down to the bottom edge, CAP up to the MIM."""
    steer_library = gdstk.read_gds(str(STEER))
    cells = {cell.name: cell for cell in steer_library.cells}
    if "steer" not in cells:
        sys.exit("steer.gds holds no cell steer")
    steer = cells["steer"]
    for cell in steer_library.cells:
        if any(cell.name == other.name for other in library.cells):
            sys.exit(f"cell {cell.name} of steer.gds clashes with a core cell")
        library.add(cell)
    if any(polygon.layer == geo.LAYER["met4"][0] for polygon in steer.copy("probe").flatten().polygons):
        sys.exit("steer uses met4, which the core keeps for its runs over it")
    (bx0, by0), (bx1, by1) = steer.bounding_box()
    local = steer_pins(steer)
    local_box = (bx0, by0, bx1, by1)
    below = [net for net, (_, x, y) in local.items()
             if net not in ("CHG", "RUN") and edge_of(local_box, x, y) == "bottom"]
    steer_y = base_y + 1.2 * len(below)
    dx, dy = steer_x - bx0, steer_y - by0
    top.add(gdstk.Reference(steer, (dx, dy)))
    box = (steer_x, steer_y, steer_x + bx1 - bx0, steer_y + by1 - by0)
    pins = {net: (layer, x + dx, y + dy) for net, (layer, x, y) in local.items()}

    runs = []            # (net, y, x of the far end) of each met4 run to a spine
    level = box[3] + 1.5
    low = box[1] - 1.5
    column = box[2] + 1.5
    order = sorted(pins, key=lambda net: pins[net][1])
    for net in order:
        layer, x, y = pins[net]
        if net in ("CHG", "RUN", "CAP"):
            continue
        if net not in floor.spine_x:
            sys.exit(f"steer port {net} has no spine")
        edge = edge_of(box, x, y)
        width = 0.3 if layer == "met2" else 0.4
        if edge == "left":
            end = box[0] - 1.5
            geo.hwire(top, layer, end, x, y, width)
            up_to_met4(top, layer, end, y)
            runs.append((net, y, end))
        elif edge in ("top", "bottom"):
            stop = level if edge == "top" else low
            geo.vwire(top, layer, x, y, stop, width)
            up_to_met4(top, layer, x, stop)
            runs.append((net, stop, x))
            if edge == "top":
                level += 1.2
            else:
                low -= 1.2
        else:
            geo.hwire(top, layer, x, column, y, width)
            if layer == "met2":
                geo.via(top, column, y, "met2", "met3")
            geo.vwire(top, "met3", column, y, level, 0.4)
            geo.via(top, column, level, "met3", "met4")
            runs.append((net, level, column))
            level += 1.2
            column += 1.0
    for index, (net, y, x) in enumerate(runs):
        for other, y2, x2 in runs[index + 1:]:
            if abs(y - y2) < 1.0:
                sys.exit(f"steer ports {net} and {other} are too close for their met4 runs")
        spine = floor.spine_x[net]
        geo.hwire(top, "met4", spine, x, y, 0.6)
        span = floor.spine_span.get(net, (y, y))
        width = geo.POWER_SPINE if net in geo.POWER else geo.SPINE
        span = (min(span[0], y - 0.5), max(span[1], y + 0.5))
        geo.vwire(top, "met3", spine, span[0], span[1], width)
        geo.via(top, spine, y, "met3", "met4")
        floor.spine_span[net] = span

    # CHG and RUN straight down to the bottom edge
    bottom = min(0.0, low - 1.0)
    for net in ("CHG", "RUN"):
        layer, x, y = pins[net]
        if edge_of(box, x, y) != "bottom":
            sys.exit(f"steer port {net} is expected on the bottom edge")
        geo.vwire(top, layer, x, bottom, y, 0.4)
        geo.label(top, layer, net, x, bottom + 0.3)
    if edge_of(box, *pins["CAP"][1:]) != "top":
        sys.exit("steer port CAP is expected on the top edge, under the MIM")
    return box, pins["CAP"], level


SPINE_ORDER = ["VDDA", "VSS", "IREF", "VBN", "NL", "YL", "LEG", "PB", "ZB", "DR", "VB2", "ZR",
               "FL", "FR", "TAIL", "ML", "VBPA", "VBPC", "ZP", "VBNC", "VGK", "SN", "S"]


def build():
    name = "core"
    library = gdstk.Library(name="onarampstretch_core")
    top = gdstk.Cell(name)
    library.add(top)

    device_rows, (mnls, mnlk) = rows()
    bars = [None, "p", "p", "p", "n", "n", "n", "n", "n", "n"]
    floor = geo.Floor(top, list(device_rows), bars, [(1, 2, "p"), (4, 8, "n")], x0=3.0, y0=0.0)
    floor.place()
    floor.wire()
    floor.rings()

    # MNLS drain to MNLK source (YL) in met1, across the shared ring side
    a = mnls.placed.stripes[1]
    b = mnlk.placed.stripes[0]
    y = (a[1] + a[3]) / 2
    geo.rect(top, "met1", a[0], y - 0.15, b[2], y + 0.15)

    # one n-well over every pMOS row
    misc_p = floor.rows[3]
    ring = floor.ring_boxes[1]
    geo.rect(top, "nwell", min(misc_p.x0, ring[0]) - 0.5, misc_p.y0 - 0.3,
            max(misc_p.x1, ring[2]) + 0.5, ring[1] + 1.0)
    geo.rect(top, "nwell", ring[0] - 0.5, ring[1], ring[2] + 0.5, ring[3] + 0.2)

    right = max(max(row.x1 for row in floor.rows), max(box[2] for box in floor.ring_boxes))
    floor.spines(SPINE_ORDER, right + 2.0)

    # the MIM goes in half a turn, so its x0 is where the turned boundary starts
    mim = geo.device("sky130_fd_pr__cap_mim_m3_1", w=27.24, l=27.24)
    plate_left = mim.x0 + mim.width - mim.top[2]
    plate_right = mim.x0 + mim.width - mim.top[0]
    strip_left = mim.x0 + mim.width - mim.bottom[2]
    # steer right of the spines at the bottom, the MIM over it and clear of its drivers
    steer_box, cap_pin, level = assemble_steer(library, top, floor, floor.x_end + 3.0, 2.0)
    lowest = floor.x_end + 3.0 - strip_left
    mim_x = (cap_pin[1] - (plate_left + plate_right) / 2)
    mim_x = max(min(mim_x, steer_box[2] - plate_right), lowest)
    mim_y = level + 2.0

    # turned, the bottom-plate strip faces the VSS spine
    placed_mim = geo.place(top, mim, mim_x, mim_y, "XCMIM", turned=True)
    strip = placed_mim.box(mim.bottom)
    plate = placed_mim.box(mim.top)
    vss_x = floor.spine_x["VSS"]
    y_strip = (strip[1] + strip[3]) / 2
    geo.hwire(top, "met4", vss_x, strip[2], y_strip, 1.0)
    span = floor.spine_span["VSS"]
    geo.vwire(top, "met3", vss_x, min(span[0], y_strip - 1.0), max(span[1], y_strip + 1.0), geo.POWER_SPINE)
    for dy in (-0.4, 0.4):
        geo.via(top, vss_x, y_strip + dy, "met3", "met4")

    # CAP: met3 up from the steer port, met4 into the top plate
    _, cap_x, cap_y = cap_pin
    if not plate[0] + 1.0 < cap_x < plate[2] - 1.0:
        sys.exit("the CAP port of steer is not under the MIM plate")
    # met3 stays 1.34 um clear of the plate (capm.11)
    via_y = placed_mim.y0 - 2.0
    geo.vwire(top, "met3", cap_x, cap_y, via_y + 0.3, 1.0)
    for dx in (-0.25, 0.25):
        geo.via(top, cap_x + dx, via_y, "met3", "met4")
    geo.vwire(top, "met4", cap_x, via_y - 0.3, plate[1] + 2.0, 1.2)
    geo.label(top, "met4", "CAP", cap_x, via_y + 0.5)

    # ports up to the top edge on their spines, inner nets labelled on theirs
    edge = top.bounding_box()[1][1]
    for net, (y0, y1) in floor.spine_span.items():
        x = floor.spine_x[net]
        if net in PORTS:
            geo.vwire(top, "met3", x, y0, edge, geo.POWER_SPINE if net in geo.POWER else geo.SPINE)
            geo.label(top, "met3", net, x, edge - 0.5)
        else:
            geo.label(top, "met3", net, x, (y0 + y1) / 2)

    labelled = {text.text for text in top.labels}
    missing = [net for net in PORTS if net not in labelled]
    if missing:
        sys.exit(f"core ports without a label: {' '.join(missing)}")

    geo.collect_cells(library, top)
    path = OUT / f"{name}.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{path.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return path


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if not STEER.exists():
        sys.exit(f"{STEER.relative_to(ROOT)} is missing")
    build()


if __name__ == "__main__":
    main()
