"""gm/ID tables of the kit devices used in onarampstretch, from ngspice at tt and 27 C."""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import tempfile

WIDTH_UM = 10.0
VDS_V = 0.6
TEMPERATURE_C = 27
SECTION = "tt"
VGS_STEP_V = 0.01

# Lengths stay inside the bins the kit has at W = 10 um. The native device
# is binned only from 0.5 to 0.908 um, and the lvt pMOS starts at 0.35 um.
DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": (0.15, 0.5, 1, 2, 4, 8), "vgs": (0.0, 1.8)},
    "pfet_01v8": {"polarity": -1, "lengths": (0.15, 0.5, 1, 2, 4, 8), "vgs": (0.0, 1.8)},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": (0.35, 0.5, 1, 2, 4, 8), "vgs": (0.0, 1.8)},
    "nfet_03v3_nvt": {"polarity": 1, "lengths": (0.5, 0.7, 0.9), "vgs": (-0.4, 1.8)},
}

COLUMNS = ("length_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "intrinsic_gain", "ft_ghz")
QUANTITIES = ("id", "gm", "gds", "cgg")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class DeviceTableError(RuntimeError):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def probe(device, index, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def build_deck(device, lengths, vgs_range, polarity, output_name):
    """One DC sweep of the gate, one instance per length, each with its own drain source."""
    diffusion = 0.29
    area = WIDTH_UM * diffusion
    perimeter = 2 * (WIDTH_UM + diffusion)
    gate_node = "g" if polarity > 0 else "gp"
    lines = [
        f"* {device} gm/ID sweep",
        f".lib {model_library()} {SECTION}",
        f".temp {TEMPERATURE_C}",
        "vg g 0 0",
    ]
    if polarity < 0:
        # pMOS see the mirrored gate so that one sweep serves both types
        lines.append("egp gp 0 g 0 -1")

    probes = []
    for index, length in enumerate(lengths, start=1):
        lines.append(f"vd{index} d{index} 0 {polarity * VDS_V}")
        lines.append(
            f"xm{index} d{index} {gate_node} 0 0 sky130_fd_pr__{device} w={WIDTH_UM:g} l={length:g}"
            f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )
        probes += [probe(device, index, quantity) for quantity in QUANTITIES]

    start, stop = vgs_range
    lines += [
        ".save " + " ".join(probes),
        f".dc vg {start:g} {stop:g} {VGS_STEP_V:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output_name} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_sweep(path, device, lengths, expected_points):
    """Read wrdata output into {length: {quantity: [values]}} plus the gate voltages."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DeviceTableError(f"ngspice wrote no sweep for {device} ({path.name} missing)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DeviceTableError(f"empty sweep for {device}")

    header, rows = lines[0], lines[1:]
    wanted = [probe(device, index, quantity)
              for index in range(1, len(lengths) + 1) for quantity in QUANTITIES]
    if header[1:] != wanted:
        raise DeviceTableError(f"unexpected columns in the {device} sweep: {' '.join(header)}")
    if len(rows) != expected_points:
        raise DeviceTableError(
            f"{device} sweep has {len(rows)} points, expected {expected_points}")

    try:
        values = [[float(field) for field in row] for row in rows]
    except ValueError as error:
        raise DeviceTableError(f"garbled number in the {device} sweep: {error}") from None
    for row in values:
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise DeviceTableError(f"garbled row in the {device} sweep: {row}")

    gate = [row[0] for row in values]
    data = {}
    for index, length in enumerate(lengths):
        data[length] = {
            quantity: [row[1 + index * len(QUANTITIES) + column] for row in values]
            for column, quantity in enumerate(QUANTITIES)
        }
    return gate, data


def table_rows(length, gate, sweep, width_um=WIDTH_UM):
    """Rows of the table for one length. Currents and conductances are taken by magnitude."""
    rows = []
    for vgs, drain, gm, gds, cgg in zip(gate, sweep["id"], sweep["gm"], sweep["gds"], sweep["cgg"]):
        drain, gm, gds, cgg = abs(drain), abs(gm), abs(gds), abs(cgg)
        if drain <= 0 or gds <= 0:
            raise DeviceTableError(f"zero current or output conductance at L {length} um, VGS {vgs} V")
        ft = gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else float("nan")
        rows.append({
            "length_um": length,
            "vgs_v": round(vgs, 6),
            "id_per_w_ua_um": drain * 1e6 / width_um,
            "gm_id_per_v": gm / drain,
            "intrinsic_gain": gm / gds,
            "ft_ghz": ft,
        })
    return rows


def points(vgs_range):
    start, stop = vgs_range
    return int(round((stop - start) / VGS_STEP_V)) + 1


def simulate(device, spec, ngspice="ngspice"):
    lengths = spec["lengths"]
    with tempfile.TemporaryDirectory(prefix="device_tables_") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = folder / f"{device}.sp"
        deck.write_text(build_deck(device, lengths, spec["vgs"], spec["polarity"], "sweep.txt"))
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, check=False)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "\nError" in log or log.startswith("Error"):
            tail = "\n".join(log.strip().splitlines()[-10:])
            raise DeviceTableError(f"ngspice failed on {device}:\n{tail}")
        gate, data = parse_sweep(folder / "sweep.txt", device, lengths, points(spec["vgs"]))

    rows = []
    for length in lengths:
        rows += table_rows(length, gate, data[length])
    return rows


def write_table(path, device, rows):
    signed = DEVICES[device]["vgs"][0] < 0
    gate_note = "vgs_v is VGS, signed" if signed else "vgs_v is |VGS|"
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(
            f"# Generated by onarampstretch/device_tables.py, do not edit by hand. "
            f"sky130_fd_pr__{device}, W {WIDTH_UM:g} um, |VDS| {VDS_V:g} V, {SECTION}, "
            f"{TEMPERATURE_C} C, {gate_note}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({
                "length_um": f"{row['length_um']:g}",
                "vgs_v": f"{row['vgs_v']:.3f}",
                "id_per_w_ua_um": f"{row['id_per_w_ua_um']:.5g}",
                "gm_id_per_v": f"{row['gm_id_per_v']:.4f}",
                "intrinsic_gain": f"{row['intrinsic_gain']:.4g}",
                "ft_ghz": f"{row['ft_ghz']:.4g}",
            })


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent.parent / "doc" / "tables"))
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    arguments = parser.parse_args(argv)

    for device in arguments.device or DEVICES:
        rows = simulate(device, DEVICES[device])
        target = pathlib.Path(arguments.out) / f"{device}.csv"
        write_table(target, device, rows)
        print(f"{target}: {len(rows)} rows")


if __name__ == "__main__":
    main()
