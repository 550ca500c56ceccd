#!/usr/bin/env python3
"""Places and wires the interval gate's kit cells into build/layout/gate.gds."""

import sys
from pathlib import Path

import gdstk

import geometry
from geometry import snap

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "analog/gate.spice"
OUTPUT = ROOT / "build/layout/gate.gds"

PORTS = ["VDDD", "VSS", "PHOTON", "TSTART", "TMODE", "CLK", "ARM", "HOLD", "CHG", "RUN", "RST", "START", "STOP"]
INPUTS = ["PHOTON", "TSTART", "TMODE", "CLK", "ARM", "HOLD"]
OUTPUTS = ["CHG", "RUN", "RST", "START", "STOP"]
SITE = 0.46
ROW_HEIGHT = 2.72
M2W, M3W = 0.14, 0.34
TRACK_BASE, TRACK_PITCH = 3.55, 0.70

# Pin order of each kit cell in the SPICE netlist, supplies left out
ORDER = {
    "conb_1": ["HI", "LO"],
    "dfrtp_1": ["CLK", "D", "RESET_B", "Q"],
    "mux2_1": ["A0", "A1", "S", "X"],
    "and2b_1": ["A_N", "B", "X"],
    "buf_1": ["A", "X"],
    "buf_2": ["A", "X"],
    "inv_1": ["A", "Y"],
    "dlygate4sd3_1": ["A", "X"],
}
SUPPLY_PINS = 4

# Via points on each pin, picked from the kit's abstracts clear of the cells' own met1.
# RESET_B of dfrtp_1 is already met1, so it takes no mcon.
PIN_POINTS = {
    "conb_1": {"HI": (0.345, 1.0)},
    "dfrtp_1": {"CLK": (0.265, 1.30), "D": (1.645, 0.78), "RESET_B": (7.19, 1.12), "Q": (9.005, 1.12)},
    "mux2_1": {"A0": (2.13, 0.55), "A1": (1.70, 1.20), "S": (1.02, 1.90), "X": (0.175, 1.15)},
    "and2b_1": {"A_N": (0.295, 1.19), "B": (1.83, 1.80), "X": (2.5675, 1.18)},
    "buf_1": {"A": (0.275, 1.17), "X": (1.205, 1.16)},
    "buf_2": {"A": (0.26, 1.17), "X": (1.23, 1.20)},
    "inv_1": {"A": (0.485, 1.195), "Y": (0.935, 1.195)},
    "dlygate4sd3_1": {"A": (0.43, 1.335), "X": (3.455, 1.16)},
}
MET1_PINS = {("dfrtp_1", "RESET_B")}
SITES = {"conb_1": 3, "dfrtp_1": 20, "mux2_1": 9, "and2b_1": 6, "buf_1": 3, "buf_2": 4, "inv_1": 3,
         "dlygate4sd3_1": 8, "tapvpwrvgnd_1": 1, "fill_1": 1}

# Row order. The two muxes sit side by side at the west edge, so that PHOTON and CLK
# reach the start flip-flop and its replica over wires of the same length.
ROW = ["tap", "start_mux", "replica_mux", "tap", "tie_start", "start_ff", "start_buffer", "tap", "tie_replica",
       "replica_ff", "tap", "replica_delay", "replica_clear", "tap", "ff1", "tap", "ff2", "tap", "chg_and", "rst_inv",
       "run_and", "tap"]
# nets of the start path, kept on tracks of their own away from the clock and the replica
START_PATH = ["start_high", "start_edge", "start_q", "START"]


def read_schematic():
    cells, ports = {}, None
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            kind = words[-1].replace("sky130_fd_sc_hd__", "")
            if kind not in ORDER:
                sys.exit(f"gate: no pin order for {kind}")
            signals = words[1:-1]
            if len(signals) != len(ORDER[kind]) + SUPPLY_PINS:
                sys.exit(f"gate: {words[0]} has {len(signals)} pins, {kind} has {len(ORDER[kind]) + SUPPLY_PINS}")
            # sky130 hd pin order: the signal inputs, then VGND VNB VPB VPWR, then the outputs
            outputs = 2 if kind == "conb_1" else 1
            inputs = signals[:len(signals) - SUPPLY_PINS - outputs]
            nets = inputs + signals[len(signals) - outputs:]
            cells[words[0][1:]] = (kind, dict(zip(ORDER[kind], nets)))
    if ports != PORTS:
        sys.exit(f"gate: schematic ports {ports} differ from {PORTS}")
    missing = set(cells) - set(ROW)
    if missing:
        sys.exit(f"gate: cells {sorted(missing)} have no place in the row")
    return cells


def assign(spans):
    """Met3 tracks {net: y}: CLK alone next to the row, then the other nets, then the start path."""
    # CLK takes the lowest track with the one above it left empty. On a shared channel
    # its edges coupled 3 fF into start_q and moved the start delay by 90 ps with the
    # photon's phase. The start path sits above the rest, one empty track apart.
    result = {"CLK": TRACK_BASE}
    first = 2
    for group in ([net for net in spans if net != "CLK" and net not in START_PATH],
                  [net for net in spans if net in START_PATH]):
        indices = geometry.left_edge({net: spans[net] for net in group}, 0.17, 0.3)
        for net, index in indices.items():
            result[net] = TRACK_BASE + (first + index) * TRACK_PITCH
        first += len(set(indices.values())) + 1
    return result


def main():
    cells = read_schematic()
    kit = geometry.kit_cells()
    library = gdstk.Library("gate")
    top = library.new_cell("gate")
    draw = geometry.Drawing(top)

    # row, one fill site between cells so that neighbouring pins keep their via spacing
    x, points, used = 0.0, {}, set()
    for name in ROW:
        kind = "tapvpwrvgnd_1" if name == "tap" else cells[name][0]
        top.add(gdstk.Reference(kit[kind], (snap(x), 0.0)))
        used.add(kind)
        if name != "tap":
            for pin, net in cells[name][1].items():
                if pin in PIN_POINTS[kind]:
                    px, py = PIN_POINTS[kind][pin]
                    points.setdefault(net, []).append((snap(x + px), py, (kind, pin) in MET1_PINS))
        x = snap(x + SITES[kind] * SITE)
        if name != ROW[-1]:
            top.add(gdstk.Reference(kit["fill_1"], (snap(x), 0.0)))
            used.add("fill_1")
            x = snap(x + SITE)
    width = x
    for kind in used:
        library.add(kit[kind])

    # a track each net, ports run to the west (inputs) or east (outputs) edge
    spans = {}
    for net, pins in points.items():
        xs = [p[0] for p in pins]
        if len(pins) < 2 and net not in INPUTS + OUTPUTS:
            continue
        x0, x1 = min(xs) - 0.17, max(xs) + 0.17
        if net in INPUTS:
            x0 = 0.0
        if net in OUTPUTS:
            x1 = width
        spans[net] = (x0, x1)
    for port in INPUTS + OUTPUTS:
        if port not in spans:
            sys.exit(f"gate: port {port} reaches no cell pin")
    tracks = assign(spans)

    for net, (x0, x1) in spans.items():
        draw.net = net
        y = tracks[net]
        for px, py, on_met1 in points[net]:
            if not on_met1:
                draw.mcon(px, py, wide="y")
            draw.via1(px, py, m1="y", m2="y")
            draw.vline("met2", px, py, y, M2W)
            draw.via2(px, y, m2="y")
        draw.hline("met3", x0, x1, y, M3W)
        if net in INPUTS:
            draw.label("met3", net, 0.0, y - M3W / 2, 0.5, y + M3W / 2)
        elif net in OUTPUTS:
            draw.label("met3", net, width - 0.5, y - M3W / 2, width, y + M3W / 2)

    # supply labels on the row's rails
    for net, y0, y1 in (("VSS", -0.24, 0.24), ("VDDD", ROW_HEIGHT - 0.24, ROW_HEIGHT + 0.24)):
        draw.label("met1", net, 0.0, y0, 0.5, y1)

    geometry.stop_on_conflicts("gate", draw.conflicts())
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    height = max(tracks.values()) + M3W / 2
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.1f} x {height + 0.24:.1f} um, {len(tracks)} nets on "
          f"{len(set(tracks.values()))} tracks")


if __name__ == "__main__":
    main()
