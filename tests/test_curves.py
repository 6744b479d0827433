import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from reusablewellsizer import curves, kit, tables
from reusablewellsizer.curves import CurvesError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "curves"
DATA = ROOT / "data" / "curves"
LIMITS = ROOT / kit.LIMITS


def _one_line(error):
    assert "\n" not in str(error.value)


def _charges(kinds=("nfet", "pfet", "nfet_lvt", "pfet_lvt")):
    row = {"vdd": 1.0, "drain_width": 5e-16, "drain_end": 2e-17, "body_area": 1.4e-15, "body_edge": 4e-16}
    for part in range(1, curves.SEGMENTS + 1):
        row[f"gate_area_{part}"] = part * 1e-15
        row[f"gate_edge_{part}"] = 1e-16
    return [{"kind": kind, **row} for kind in kinds]


def _rows(kind="nfet", length=0.15, width=1.0, vsb=0.0, current=None):
    """Rows of one device whose current per um is current(vgs, vds)."""
    current = current or (lambda vgs, vds: 1e-6 * 10 ** (vgs / 0.1) * min(vds, 0.1))
    return [{"kind": kind, "length": length, "width": width, "vsb": vsb, "vgs": gate,
             **{f"i{drain:g}": current(gate, drain) for drain in curves.DRAINS}} for gate in curves.gates()]


# committed tables

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("kind, width, length", [("nfet", 1.0, 0.15), ("nfet", 5.0, 0.15),
                                                 ("nfet", 1.0, 0.5), ("pfet", 1.0, 0.15)])
def test_on_current_matches_the_calibration_tables(corner, kind, width, length):
    # both tables come from the same models, at |VGS| = |VDS| = VDD on a device of the same drawn size
    found = curves.load(corner, DATA).current(kind, width, length, 1.0, 1.0)
    ion = tables.load(corner, ROOT / "data" / "calibration").device(kind, width, length).column("ion", 0.0)
    assert found == pytest.approx(ion * width, rel=1e-3, abs=0)


def test_every_corner_of_the_specification_has_tables():
    for corner in kit.corners(LIMITS):
        table = curves.load(corner.name, DATA)
        assert table.lengths("pfet") == [0.15, 0.18]
        assert table.lengths("pfet_lvt") == [0.5]


@pytest.mark.parametrize("kind, width, length, vgs, vds, vsb", [
    ("pfet", 8.0, 0.18, 0.87, 0.45, 0.0),
    ("pfet_lvt", 12.0, 0.5, 0.83, 1.1, 0.3),
    ("nfet", 2.0, 0.5, 0.93, 0.27, 0.1),
])
def test_ngspice_matches_the_curves_between_their_points(tmp_path, kind, width, length, vgs, vds, vsb):
    # a second simulation of a device at a point off the grid, one of them at a width between the curves'
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = kit.corner("tt", LIMITS)
    sign = 1 if kind.startswith("nfet") else -1
    deck = (f"device at one point\n{kit.model_section(corner)}.option gmin=1e-15\n"
            f"vd d 0 {sign * vds:g}\nvg g 0 {sign * vgs:g}\nvb b 0 {-sign * vsb:g}\n"
            f"x1 d g 0 b {curves.DRIVER_MODELS[kind]} w={width:g} l={length:g} ad={width * 0.29:g} "
            f"as={width * 0.29:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}\n"
            ".control\nop\nprint i(vd)\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    simulated = abs(float(re.search(r"(?m)^i\(vd\) = (\S+)$", run.stdout)[1]))
    found = curves.load("tt", DATA).current(kind, width, length, vgs, vds, vsb)
    assert found == pytest.approx(simulated, rel=0.03, abs=0)


def test_ngspice_matches_the_gate_charge_of_an_other_size(tmp_path):
    # an nfet 3/0.5 um, whose size no charge device has, ramped on its gate from 0 to 1 V
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = kit.corner("tt", LIMITS)
    deck = (f"gate charge\n{kit.model_section(corner)}.option gmin=1e-15\nvg g 0 pwl(0 0 1n 1)\n"
            "x1 0 g 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
            ".control\ntran 10p 1n\nmeas tran charge integ i(vg) from=0 to=1n\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    simulated = abs(float(re.search(r"(?m)^charge\s*=\s*(\S+)", run.stdout)[1]))
    assert curves.load("tt", DATA).gate_capacitance("nfet", 3.0, 0.5) * 1.0 == pytest.approx(simulated, rel=0.05)


# reading between the points

def test_current_between_gate_and_drain_points_by_hand():
    # 1 um at VGS 0.125 V lies between 0.1 and 0.15 V, read in the log: 1e-6 * 10 ** 1.25 * 0.1 = 1.7783e-6 A
    # at VDS 0.1 V; at VDS 0.075 V, between 0.05 and 0.1 V, linearly: (0.05 + 0.1) / 2 of 1e-6 * 10 ** 1.25
    table = curves.Curves("hand", _rows(), _charges())
    assert table.current("nfet", 1.0, 0.15, 0.125, 0.1) == pytest.approx(1.7783e-6, rel=1e-4)
    assert table.current("nfet", 1.0, 0.15, 0.125, 0.075) == pytest.approx(1.7783e-5 * 0.075, rel=1e-4)
    # below the first drain point the current falls linearly to 0 at 0 V
    assert table.current("nfet", 1.0, 0.15, 0.125, 0.0125) == pytest.approx(1.7783e-5 * 0.0125, rel=1e-4)
    assert table.current("nfet", 1.0, 0.15, 0.125, 0.0) == 0.0


def test_width_between_curves_in_one_over_w_by_hand():
    # 1 um at 1 uA/um and 4 um at 4 uA/um; 2 um lies (1/2 - 1) / (1/4 - 1) = 2/3 of the way in 1/W, so
    # 2 um x exp(log 1e-6 + 2/3 log 4) = 2 x 2.5198e-6 = 5.0397e-6 A
    rows = _rows(width=1.0, current=lambda vgs, vds: 1e-6) + _rows(width=4.0, current=lambda vgs, vds: 4e-6)
    table = curves.Curves("hand", rows, _charges())
    assert table.current("nfet", 2.0, 0.15, 0.8, 0.5) == pytest.approx(5.0397e-6, rel=1e-4)


def test_body_bias_between_curves_and_beyond():
    rows = _rows(current=lambda vgs, vds: 2e-6) + _rows(vsb=0.5, current=lambda vgs, vds: 1e-6)
    table = curves.Curves("hand", rows, _charges())
    assert table.current("nfet", 1.0, 0.15, 0.8, 0.5, 0.25) == pytest.approx(1.5e-6, rel=1e-9)
    assert table.current("nfet", 1.0, 0.15, 0.8, 0.5, 0.9) == pytest.approx(1e-6, rel=1e-9)
    assert table.current("nfet", 1.0, 0.15, 0.8, 0.5, -0.1) == pytest.approx(2e-6, rel=1e-9)


def test_drain_and_diode_voltages_invert_the_current():
    table = curves.load("tt", DATA)
    device = table.device("pfet", 8.0, 0.18)
    current = device.current(0.9, 0.3)
    assert device.drain_voltage(current, 0.9) == pytest.approx(0.3, abs=1e-5)
    assert device.drain_voltage(device.saturated(0.9) * 1.01, 0.9) is None
    volts = device.diode_voltage(1e-5)
    assert device.current(volts, volts) == pytest.approx(1e-5, rel=1e-3)


def test_charges_by_hand():
    # the hand table's gate: part k of 4 holds k fF/um2 and 0.1 fF/um, so 2/0.5 um at 0.6 V (part 3)
    # is 3e-15 x 1 + 1e-16 x 2 = 3.2 fF, and averaged over the swing 2.5e-15 x 1 + 2e-16 = 2.7 fF
    table = curves.Curves("hand", _rows(), _charges())
    assert table.gate_capacitance("nfet", 2.0, 0.5, 0.6) == pytest.approx(3.2e-15, rel=1e-12)
    assert table.gate_capacitance("nfet", 2.0, 0.5) == pytest.approx(2.7e-15, rel=1e-12)
    assert table.drain_capacitance("pfet", 4.0) == pytest.approx(2.02e-15, rel=1e-12)
    assert table.body_capacitance("pfet_lvt", 1.0, 0.5) == pytest.approx(1.1e-15, rel=1e-12)


def test_charges_from_measures_by_hand():
    # every charge device carries 1 fC per part of the swing, the long gate 4 fC: over a part of 0.25 V the
    # short gate (1/0.15 um) holds 4 fF and the long (1/1 um) 16 fF, so 12 fF / 0.85 um2 = 14.118 fF/um2
    # and 4 fF - 0.15 x 14.118 fF = 1.8824 fF/um; the drains take 4 fC over 1 V on 1 and 4 um alike
    values = {measure: -1e-15 * int(measure[-1]) for measure in curves.charge_measures()}
    for measure in values:
        if "_gate_long_" in measure:
            values[measure] *= 4
    rows = curves.charges_from_measures(values, 1.0)
    nfet = rows[0]
    assert nfet["kind"] == "nfet" and nfet["vdd"] == 1.0
    assert nfet["gate_area_2"] == pytest.approx(14.118e-15, rel=1e-4)
    assert nfet["gate_edge_2"] == pytest.approx(1.8824e-15, rel=1e-4)
    assert nfet["drain_width"] == pytest.approx(0.0, abs=1e-30)
    assert nfet["drain_end"] == pytest.approx(4e-15, rel=1e-12)
    pfet_lvt = rows[3]
    # the low-threshold pfet's short gate is 0.35 um long
    assert pfet_lvt["gate_area_1"] == pytest.approx(12e-15 / 0.65, rel=1e-4)


def test_sweep_read_by_hand(tmp_path):
    count = sum(len(widths) * len(biases) for _, _, widths, biases in curves.CURVES)
    drains = [index * curves.DRAIN_STEP for index in range(round(curves.DRAIN_TOP / curves.DRAIN_STEP) + 1)]
    lines = ["v-sweep " + " ".join(f"c{index}" for index in range(count))]
    for gate in curves.gates():
        for drain in drains:
            lines.append(f"{drain:.6e} " + " ".join(f"{(index + 1) * 1e-6 * (gate + drain):.6e}"
                                                     for index in range(count)))
    (tmp_path / "curves.txt").write_text("\n".join(lines) + "\n")
    rows = curves.rows_from_sweep(tmp_path / "curves.txt")
    assert len(rows) == count * len(curves.gates())
    # the second curve is nfet 1/0.15 um at VSB 0.25 V, column 2, so 2e-6 x (VGS + VDS) per um
    second = [row for row in rows if (row["width"], row["vsb"]) == (0.5, 0.25) and row["length"] == 0.15]
    at = next(row for row in second if row["vgs"] == 0.5)
    assert at["i0.2"] == pytest.approx(2e-6 * 0.7 / 0.5, rel=1e-6)


# refused inputs

def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(CurvesError, match="no such file; run `wellsizer curves`") as error:
        curves.load("tt", tmp_path)
    _one_line(error)


@pytest.mark.parametrize("name, message", [
    ("header", "header"),
    ("garbled", "row 3 is not numeric"),
    ("short_row", "row 2 has 18 fields"),
    ("infinite", "row 2 has a value that is not finite"),
    ("kind", "row 2 names no device kind"),
    ("empty", "no rows"),
])
def test_garbled_current_table_raises(tmp_path, name, message):
    shutil.copy(CASES / f"{name}_currents.csv", tmp_path / "tt_currents.csv")
    shutil.copy(DATA / "tt_charges.csv", tmp_path / "tt_charges.csv")
    with pytest.raises(CurvesError, match=message) as error:
        curves.load("tt", tmp_path)
    _one_line(error)


def test_repeated_gate_voltage_raises():
    rows = _rows()
    with pytest.raises(CurvesError, match="given twice at VGS 0.5 V") as error:
        curves.Curves("hand", rows + [rows[10]], _charges())
    _one_line(error)


def test_current_of_zero_raises():
    with pytest.raises(CurvesError, match="carries no current at VGS 0 V") as error:
        curves.Curves("hand", _rows(current=lambda vgs, vds: 0.0 if vgs == 0 else 1e-6), _charges())
    _one_line(error)


def test_missing_charges_raise():
    with pytest.raises(CurvesError, match="no charges of pfet_lvt") as error:
        curves.Curves("hand", _rows(), _charges(("nfet", "pfet", "nfet_lvt")))
    _one_line(error)


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 1.0, 0.25, 0.8, 0.5), "nfet of length 0.25 um has no curves \\(calibrated: 0.15\\)"),
    (("nfet", 1.5, 0.15, 0.8, 0.5), "nfet width 1.5 um lies outside the curves' 1 to 1 um"),
    (("nfet", 1.0, 0.15, 1.6, 0.5), "VGS 1.6 V lies outside"),
    (("nfet", 1.0, 0.15, 0.8, -0.1), "VDS -0.1 V lies outside"),
    (("nfet", 1.0, 0.15, 0.8, 2.1), "VDS 2.1 V lies outside"),
    (("nfet_hv", 1.0, 0.15, 0.8, 0.5), "no device kind 'nfet_hv'"),
])
def test_reading_outside_the_curves_raises(arguments, message):
    table = curves.Curves("hand", _rows(), _charges())
    with pytest.raises(CurvesError, match=message) as error:
        table.current(*arguments)
    _one_line(error)


def test_diode_beyond_the_curves_raises():
    device = curves.Curves("hand", _rows(), _charges()).device("nfet", 1.0, 0.15)
    with pytest.raises(CurvesError, match="beyond the curves as a diode"):
        device.diode_voltage(1e12)
    with pytest.raises(CurvesError, match="not positive"):
        device.diode_voltage(0.0)


def test_missing_charge_measure_raises():
    values = {measure: -1e-15 for measure in curves.charge_measures()}
    del values["q_pfet_drain_wide_4"]
    with pytest.raises(CurvesError, match="no charge q_pfet_drain_wide_4") as error:
        curves.charges_from_measures(values, 1.0)
    _one_line(error)


def test_garbled_sweep_raises(tmp_path):
    (tmp_path / "curves.txt").write_text("v-sweep c0\n0 1e-6\n0.025 1e-6\n")
    with pytest.raises(CurvesError, match="not a sweep of") as error:
        curves.rows_from_sweep(tmp_path / "curves.txt")
    _one_line(error)
    with pytest.raises(CurvesError, match="no such file"):
        curves.rows_from_sweep(tmp_path / "missing.txt")


def test_deck_holds_every_curve_and_charge_device():
    corner = kit.corner("tt", LIMITS)
    deck = curves.deck(corner)
    assert deck.splitlines()[0].startswith("drain-current curves")
    count = sum(len(widths) * len(biases) for _, _, widths, biases in curves.CURVES)
    assert len(re.findall(r"(?m)^x_\w+ ", deck)) == count
    assert len(re.findall(r"(?m)^meas tran q_", deck)) == len(curves.charge_measures())
    assert kit.model_section(corner).strip() in deck
    assert math.isclose(float(re.search(r"(?m)^vd dn 0 (\S+)", deck)[1]), 0.0)


def test_lengths_listed_once_per_kind():
    keys = [(kind, length) for kind, length, _, _ in curves.CURVES]
    assert len(keys) == len(set(keys))
    for kind, length, widths, biases in curves.CURVES:
        assert list(widths) == sorted(widths) and list(biases) == sorted(biases) and biases[0] == 0.0
        assert length >= curves.SHORTEST[kind]
    assert np.all(np.diff(curves.DRAINS) > 0)
