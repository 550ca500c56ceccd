import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
NFETS = ["XMA1", "XMA2", "XMAT", "XMA7", "XMA8", "XMNA1", "XMNA2"]
PFETS = ["XMA3", "XMA4", "XMA5", "XMA6", "XMA10", "XMA11"]


def headroom_block():
    """The per-case headroom lines of the loop bench, as they stand."""
    text = (ROOT / "benches" / "loop.sp").read_text()
    found = re.search(r"(?ms)^\s*\* A1 devices that must stay saturated.*?(?=^\s*if headroom_case < worst_headroom)", text)
    assert found, "benches/loop.sp has no A1 headroom block"
    return found.group(0)


def run(tmp_path, drain, vds, leave_out=None):
    """Every device at |VDS| 0.9 V, except `drain` at `vds`; returns ngspice's output."""
    lines = []
    for name in NFETS:
        if name != leave_out:
            node = "dx" if name == drain else "dn"
            lines.append(f"{name} {node} gn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2")
    for name in PFETS:
        if name != leave_out:
            node = "dx" if name == drain else "dp"
            lines.append(f"{name} {node} gp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2")
    other = vds if drain in NFETS else 1.8 - vds
    includes = "\n".join(f".include {MODELS / name}" for name in (
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
        "continuous/models_fet.spice", "corners/tt.spice"))
    deck = f"""headroom block on fixed biases
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{includes}
.subckt chgsrc vdd dn dp dx gn gp
{chr(10).join(lines)}
.ends
Vdd vdd 0 1.8
Vgn gn 0 0.9
Vgp gp 0 0.9
Vdn dn 0 0.9
Vdp dp 0 0.9
Vdx dx 0 {other}
Xchgsrc vdd dn dp dx gn gp chgsrc
.control
let margin = 0
let headroom_case = 10
op
{headroom_block()}
echo "headroom = $&headroom_case"
echo "device = $case_device"
.endc
.end
"""
    path = tmp_path / "headroom.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figures(output):
    value = re.search(r"^headroom = (\S+)", output, re.M)
    device = re.search(r"^device = (\S+)", output, re.M)
    assert value and device, output[-2000:]
    return float(value.group(1)), device.group(1)


def test_fold_source_near_triode_is_named_with_its_margin(tmp_path):
    low, low_device = figures(run(tmp_path, "XMA3", 0.1))
    high, high_device = figures(run(tmp_path, "XMA3", 0.3))
    assert low_device == high_device == "xma3"
    # Vdsat hardly moves with VDS at L 2, so the margin follows VSD one for one
    assert high - low == pytest.approx(0.2, abs=0.01)
    assert -0.3 < low < 0.1


def test_nmos_in_triode_gives_a_negative_margin(tmp_path):
    value, device = figures(run(tmp_path, "XMNA2", 0.03))
    assert device == "xmna2"
    assert -0.4 < value < 0


def test_a_missing_device_is_an_ngspice_error(tmp_path):
    output = run(tmp_path, "XMA3", 0.3, leave_out="XMA8")
    assert re.search(r"no such device", output, re.I)
