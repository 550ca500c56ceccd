import math

import pytest

from onarampstretch import device_tables as tables


def square_law_sweep(gate, threshold=0.5, k=2e-4, lambda_=0.1):
    # saturation square law at |VDS| 0.6 V, where gm/ID = 2 / (VGS - VT)
    current = [k * (v - threshold) ** 2 for v in gate]
    return {
        "id": current,
        "gm": [2 * k * (v - threshold) for v in gate],
        "gds": [lambda_ * i for i in current],
        "cgg": [20e-15 for _ in gate],
    }


def write_sweep(path, device, lengths, gate, sweeps):
    names = [tables.probe(device, index, quantity)
             for index in range(1, len(lengths) + 1) for quantity in tables.QUANTITIES]
    lines = [" v-sweep " + " ".join(names)]
    for point, vgs in enumerate(gate):
        values = [vgs]
        for length in lengths:
            values += [sweeps[length][quantity][point] for quantity in tables.QUANTITIES]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_gm_over_id_and_density():
    gate = [0.6, 0.7, 0.9]
    rows = tables.table_rows(1.0, gate, square_law_sweep(gate))

    # 2 / (VGS - VT) is 20, 10 and 5 per volt
    assert [row["gm_id_per_v"] for row in rows] == pytest.approx([20, 10, 5], rel=1e-9)
    assert rows[0]["id_per_w_ua_um"] == pytest.approx(2e-6 * 1e6 / 10, rel=1e-9)
    assert rows[1]["intrinsic_gain"] == pytest.approx(10 / 0.1, rel=1e-9)
    assert rows[1]["ft_ghz"] == pytest.approx(2 * 2e-4 * 0.2 / (2 * math.pi * 20e-15) / 1e9, rel=1e-9)


def test_pmos_signs_taken_by_magnitude():
    gate = [0.7]
    sweep = {key: [-value for value in values] for key, values in square_law_sweep(gate).items()}
    row = tables.table_rows(2.0, gate, sweep)[0]
    assert row["gm_id_per_v"] == pytest.approx(10, rel=1e-9)
    assert row["id_per_w_ua_um"] > 0


def test_parse_round_trip(tmp_path):
    lengths = (1, 4)
    gate = [0.6, 0.7, 0.8]
    sweeps = {1: square_law_sweep(gate), 4: square_law_sweep(gate, threshold=0.45)}
    path = tmp_path / "sweep.txt"
    write_sweep(path, "nfet_01v8", lengths, gate, sweeps)

    parsed_gate, data = tables.parse_sweep(path, "nfet_01v8", lengths, len(gate))
    assert parsed_gate == pytest.approx(gate)
    assert data[4]["gm"] == pytest.approx(sweeps[4]["gm"])


def test_missing_output_raises(tmp_path):
    with pytest.raises(tables.DeviceTableError):
        tables.parse_sweep(tmp_path / "sweep.txt", "nfet_01v8", (1,), 3)


@pytest.mark.parametrize("damage", ["truncate", "garble", "columns", "nan"])
def test_damaged_output_raises(tmp_path, damage):
    lengths = (1,)
    gate = [0.6, 0.7, 0.8]
    path = tmp_path / "sweep.txt"
    write_sweep(path, "nfet_01v8", lengths, gate, {1: square_law_sweep(gate)})
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines = lines[:-1]
    elif damage == "garble":
        lines[2] = lines[2].replace("e-", "x-", 1)
    elif damage == "columns":
        lines[0] = lines[0].replace("[gds]", "[gmbs]")
    else:
        fields = lines[1].split()
        fields[2] = "nan"
        lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(tables.DeviceTableError):
        tables.parse_sweep(path, "nfet_01v8", lengths, len(gate))


def test_deck_names_every_length():
    deck = tables.build_deck("pfet_01v8_lvt", (0.35, 1), (0.0, 1.8), -1, "sweep.txt")
    assert "xm2 d2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 " in deck
    assert "vd1 d1 0 -0.6" in deck
    assert ".dc vg 0 1.8 0.01" in deck


def test_failed_ngspice_raises():
    with pytest.raises(tables.DeviceTableError):
        tables.simulate("nfet_01v8", tables.DEVICES["nfet_01v8"], ngspice="false")
