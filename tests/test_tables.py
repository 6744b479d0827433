import math
import subprocess
from pathlib import Path

import pytest

from reusablewellsizer import calibrate, kit, physics, tables
from reusablewellsizer.calibrate import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calibrate"

# hand.csv holds an nfet of L = 0.15 um at W = 0.5 and 1.0 um. Its thresholds follow
# VTH0 + 0.4 (sqrt(0.8 + VSB) - sqrt(0.8)) with VTH0 = 0.66 and 0.60 V, so the shift at 1.0 V is
# 0.4 x (1.341641 - 0.894427) = 0.178885 V at either width.


def _hand():
    return tables.load("hand", CASES)


def test_calibrated_width_returns_its_row():
    device = _hand().device("nfet", 1.0, 0.15)
    rows = [row for row in calibrate.read_table(CASES / "hand.csv") if row.width == 1.0]
    for row in rows:
        if row.vsb != 1.0:
            assert device.threshold(row.vsb) == row.vth
        assert device.column("slope", row.vsb) == row.slope
        # currents pass through exp(log()), so they come back within a rounding
        for name in ("i0", "ion", "ioff", "gidl", "floor"):
            assert device.column(name, row.vsb) == pytest.approx(getattr(row, name), rel=1e-12, abs=0)
    assert math.isnan(device.threshold(1.0))


def test_interpolation_in_inverse_width():
    # W = 0.75 um: share = (1/0.75 - 1/0.5) / (1/1.0 - 1/0.5) = (1.333333 - 2) / (1 - 2) = 2/3
    # VTH = 0.66 + 2/3 x (0.60 - 0.66) = 0.62 V, ION = 1e-5 x (4e-5/1e-5)^(2/3) = 2.519842e-5 A/um
    device = _hand().device("nfet", 0.75, 0.15)
    assert device.threshold(0.0) == pytest.approx(0.62, abs=1e-9)
    assert device.column("ion", 0.0) == pytest.approx(2.519842e-5, rel=1e-6, abs=0)
    assert device.on_current() == pytest.approx(0.75 * 2.519842e-5, rel=1e-6, abs=0)


def test_gain_and_shift_by_hand():
    # beta = 2 x 4e-5 x 0.15 / (1.0 - 0.6)^2 = 1.2e-5 / 0.16 = 7.5e-5 A/V2
    device = _hand().device("nfet", 1.0, 0.15)
    assert device.beta(1.0) == pytest.approx(7.5e-5, rel=1e-6, abs=0)
    vth0, gamma, phi2 = device.body_effect()
    assert (vth0, gamma, phi2) == pytest.approx((0.60, 0.4, 0.8), abs=2e-3)
    assert device.predicted_shift(1.0) == pytest.approx(0.178885, abs=1e-4)


@pytest.mark.parametrize("kind, width, length", [("nfet", 0.45, 0.15), ("nfet", 1.05, 0.15),
                                                 ("nfet", 0.75, 0.25), ("pfet", 0.75, 0.15)])
def test_uncalibrated_device_raises(kind, width, length):
    with pytest.raises(CalibrationError):
        _hand().device(kind, width, length)


def test_missing_corner_raises(tmp_path):
    with pytest.raises(CalibrationError):
        tables.load("tt", tmp_path)


def test_prediction_ignores_dormant_row(tmp_path):
    # the 1.0 V rows get a threshold and other slopes and currents, none of which may enter the fit
    lines = (CASES / "hand.csv").read_text().splitlines()
    moved = [line.replace(",1,,", ",1,0.95,").replace(",0.074,", ",0.11,").replace(",2.8e-05,", ",9e-06,")
             for line in lines]
    assert moved != lines
    (tmp_path / "moved.csv").write_text("\n".join(moved) + "\n")
    changed = tables.load("moved", tmp_path)
    assert changed.device("nfet", 1.0, 0.15).threshold(1.0) == 0.95
    for width in (0.5, 0.75, 1.0):
        first, second = (table.device("nfet", width, 0.15) for table in (_hand(), changed))
        assert second.body_effect() == first.body_effect()
        assert second.predicted_shift(1.0) == first.predicted_shift(1.0)


# leakage equation against ngspice

def _source_currents(folder):
    corner = kit.corner("ff_hot", ROOT / kit.LIMITS)
    lines = ["pfet channel leakage at two lengths", kit.model_section(corner).rstrip("\n"),
             ".option gmin=1e-15", ".temp 100", "vd d 0 -1", "vg g 0 0", "vb b 0 0"]
    for tag, length in (("short", 0.15), ("long", 0.25)):
        lines += [f"vs_{tag} s_{tag} 0 0",
                  f"x_{tag} d g s_{tag} b sky130_fd_pr__pfet_01v8 w=1 l={length:g} ad=0.29 as=0.29 pd=2.58 ps=2.58"]
    lines += [".control", "set num_threads=1", "op", "print i(vs_short) i(vs_long)", ".endc", ".end"]
    (folder / "leak.sp").write_text("\n".join(lines) + "\n")
    process = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert process.returncode == 0, process.stderr
    found = {}
    for line in process.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("i(vs_short)", "i(vs_long)"):
            found[words[0]] = abs(float(words[2]))
    assert len(found) == 2, process.stdout
    return found["i(vs_short)"], found["i(vs_long)"]


def test_leakage_equation_against_ngspice(tmp_path):
    # ngspice 45, ff_hot at 100 C, source current at |VDS| = 1.0 V: 1.474e-8 A at L = 0.15, 3.898e-12 A
    # at L = 0.25, ratio 3782. The equation with the ff_hot rows gives 1.419e-8 A and 4.678e-12 A, ratio
    # 3033. With i0 referred to the threshold at |VDS| = VDD it gave 1.236e-9 A and 1.358e-12 A.
    table = tables.load("ff_hot", ROOT / "data" / "calibration")
    equation = []
    for length in (0.15, 0.25):
        device = table.device("pfet", 1.0, length)
        equation.append(physics.subthreshold_current(device.column("i0", 0.0), 1.0, device.threshold(0.0),
                                                     device.column("slope", 0.0), 1.0, 100.0))
    simulated = _source_currents(tmp_path)
    ratio = (equation[0] / equation[1]) / (simulated[0] / simulated[1])
    assert 1 / 1.5 < ratio < 1.5
    for found, expected in zip(equation, simulated):
        assert 0.5 < found / expected < 2
