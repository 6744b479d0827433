import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from reusablewellsizer import calibrate, cellmodel, kit, sizing, snm, spice, tables
from reusablewellsizer.calibrate import CalibrationError
from reusablewellsizer.cellmodel import CellModelError

ROOT = Path(__file__).resolve().parents[1]
CALIBRATION = ROOT / "data" / "calibration"
CASES = ROOT / "tests" / "cases" / "cellmodel"
LIMITS = ROOT / kit.LIMITS
# the cell sized at the specification's corners alone, which the sf corner at -40 C collapses
EARLIER = sizing.BitcellSizes(0.955, 0.15, 0.735, 0.15, 0.42, 0.15)

# hand.csv holds one 1.0/0.15 um device of each kind at 25 C: vth 0.60, 0.65 and 0.69 V at VSB 0, 0.25
# and 0.5 V, slope 90 mV/decade, i0 5 uA/um, ion 50 uA/um, floor 1 fA/um. The nfet's ion falls to
# 40 uA/um over the first body-bias step, the pfet's to 25 uA/um.
HAND = dict(kind="nfet", width=1.0, length=0.15, thermal=0.025, supply=1.0, threshold=0.5, dibl=0.0,
            slope=0.04, specific=1e-6, biases=(0.0, 0.25, 0.5), shifts=(0.0, 0.05, 0.09))


def _hand(kind="nfet", directory=CASES):
    return tables.load("hand", directory).device(kind, 1.0, 0.15)


def _corners():
    found = {corner.name: corner for corner in kit.corners(LIMITS)}
    for process in kit.SKEWED:
        for temperature in kit.SKEWED_TEMPERATURES:
            corner = kit.skewed(process, temperature)
            found[corner.name] = corner
    return found


@pytest.fixture(scope="module")
def corners():
    return _corners()


def _cell(name, supply, sizes=EARLIER):
    corner = _corners()[name]
    return cellmodel.cell(tables.load(name, CALIBRATION), corner.temp, supply, sizes, corner.vdd)


# device current

def test_current_by_hand_in_each_region():
    # Is = 1 uA, VT = 0.5 V, S = 40 mV per e-fold, kT/q = 25 mV, so n = 1.6
    device = cellmodel.Transistor(**HAND)
    # weak inversion: forward (0.2 - 0.5)/0.08 = -3.75, ln(1 + e^-3.75) = 0.0232455, squared 5.40352e-4;
    # reverse (0.2 - 0.5 - 1.6)/0.08 = -23.75 adds nothing, so I = 0.540352 nA (e^-7.5 x 1 uA = 0.553 nA)
    assert float(device.current(0.2, 1.0)) == pytest.approx(5.40352e-10, rel=1e-5)
    # saturated: forward 0.5/0.08 = 6.25, ln(1 + e^6.25) = 6.251929, squared 39.08661; reverse
    # (0.5 - 1.6)/0.08 = -13.75 adds nothing, so I = 39.0866 uA (square law 1 uA x 6.25^2 = 39.06 uA)
    assert float(device.current(1.0, 1.0)) == pytest.approx(3.908661e-5, rel=1e-6)
    # linear at 50 mV: reverse (0.5 - 0.08)/0.08 = 5.25, ln(1 + e^5.25) = 5.255234, squared 27.61748,
    # so I = 1 uA x (39.08661 - 27.61748) = 11.4691 uA
    assert float(device.current(1.0, 0.05)) == pytest.approx(1.146913e-5, rel=1e-6)


def test_dibl_and_offset_raise_the_threshold():
    # dibl 0.1 at 50 mV: VT = 0.5 + 0.1 x (1.0 - 0.05) = 0.595 V
    dibl = cellmodel.Transistor(**{**HAND, "dibl": 0.1})
    plain = cellmodel.Transistor(**HAND)
    assert float(dibl.current(1.0, 0.05)) == pytest.approx(float(plain.current(1.0, 0.05, 0.095)), rel=1e-12)
    assert float(dibl.current(1.0, 1.0)) == pytest.approx(float(plain.current(1.0, 1.0)), rel=1e-12)
    # 100 mV more threshold in weak inversion: e^(-0.1/0.04) = 0.0821, the rest from ln(1 + e^x) < e^x
    ratio = float(plain.current(0.2, 1.0, 0.1)) / float(plain.current(0.2, 1.0))
    assert ratio == pytest.approx(0.0835, abs=5e-4)


def test_body_shift_by_hand():
    # straight through (0, 0), (0.25, 0.05), (0.5, 0.09): 0.2 V/V then 0.16 V/V
    device = cellmodel.Transistor(**HAND)
    # 0.1 x 0.2 = 0.02, 0.05 + 0.15 x 0.16 = 0.074, 0.09 + 0.5 x 0.16 = 0.17, -0.1 x 0.2 = -0.02
    assert [float(device.body_shift(vsb)) for vsb in (0.1, 0.4, 1.0, -0.1)] == pytest.approx(
        [0.02, 0.074, 0.17, -0.02], abs=1e-12)


# fit to the table

def test_window_end_by_hand():
    # body 1e-15 + 1e-18 A/um: start = 0.6 + 0.09 log10(10 x 1.001e-15 / 5e-6) = 0.6 - 0.783 < 0, so 0 V,
    # and the window ends 150 mV later, well below vth - 0.1 = 0.5 V
    assert cellmodel.window_end(_hand(), cellmodel._thermal(25.0), 1.0) == pytest.approx(0.15, abs=1e-12)


def test_window_end_moves_with_the_floor(tmp_path):
    # floor 1 pA/um: start = 0.6 + 0.09 log10(10 x 1.000001e-12 / 5e-6) = 0.6 - 0.09 x 5.69897 = 0.087093 V
    end = cellmodel.window_end(_edited(tmp_path, "nfet", 0, "floor", "1e-12"), cellmodel._thermal(25.0), 1.0)
    assert end == pytest.approx(0.087093 + 0.15, abs=1e-5)


def test_fit_meets_the_table():
    device = cellmodel.transistor(_hand(), 25.0, 1.0)
    # the table's slope: 0.09/ln 10 = 0.0390865 V per e-fold
    assert device.slope == pytest.approx(0.0390865, rel=1e-6)
    # ion at VGS = VDS = 1 V, and 100 nA x W/L = 0.6667 uA at vth and 50 mV
    assert float(device.current(1.0, 1.0)) == pytest.approx(5e-5, rel=1e-9)
    assert float(device.current(0.6, 0.05)) == pytest.approx(1e-7 / 0.15, rel=1e-6)
    # the line at the window's end: 5 uA x e^((0.15 - 0.6)/0.0390865) = 50.0 pA
    assert float(device.current(0.15, 1.0)) == pytest.approx(5e-11, rel=1e-2)
    # ion / line at 1 V = 5e-5 / (5e-6 e^(0.4/0.0390865)) = 3.59e-4 = x^2 e^(-2x) at x = 5.7,
    # so VTsat = 1 - 2 x 0.0390865 x 5.7 = 0.554 V
    assert device.threshold == pytest.approx(0.554, abs=0.01)


def test_shallower_slope_meets_the_body_bias_step():
    # the pfet's ion halves over the first step of 50 mV: ln 2 / 0.05 = 13.863 per volt at the supply
    device = cellmodel.transistor(_hand("pfet"), 25.0, 1.0)
    assert device.slope > 0.09 / math.log(10)
    step = 1e-4
    steepness = (math.log(float(device.current(1.0 + step, 1.0))) - math.log(float(device.current(1.0 - step, 1.0)))) / (2 * step)
    assert steepness == pytest.approx(math.log(2) / 0.05, rel=1e-4)
    assert float(device.current(1.0, 1.0)) == pytest.approx(5e-5, rel=1e-9)


@pytest.mark.parametrize("bent, table_slope", [("4e-05", True), ("3.99e-05", False)])
def test_slope_limit(tmp_path, bent, table_slope):
    # at 40 uA/um the table's slope gives 4.4647 per volt at the supply against ln(50/40)/0.05 = 4.4629,
    # at 39.9 uA/um the step asks for ln(50/39.9)/0.05 = 4.5130 and the slope gives way
    device = cellmodel.transistor(_edited(tmp_path, "nfet", 0.25, "ion", bent), 25.0, 1.0)
    assert (device.slope == pytest.approx(0.09 / math.log(10), rel=1e-9)) == table_slope


def _edited(tmp_path, kind, vsb, column, value):
    """hand.csv with one field of the row of kind at vsb replaced."""
    lines = (CASES / "hand.csv").read_text().splitlines()
    names = lines[1].split(",")
    for number, line in enumerate(lines[2:], start=2):
        fields = line.split(",")
        if fields[0] == kind and float(fields[3]) == vsb:
            fields[names.index(column)] = value
            lines[number] = ",".join(fields)
    (tmp_path / "hand.csv").write_text("\n".join(lines) + "\n")
    return _hand(kind, tmp_path)


@pytest.mark.parametrize("vsb, column, value", [
    (0, "ion", "0"),
    (0, "i0", "-5e-06"),
    (0.25, "ion", "6e-05"),
    (0.25, "vth", "0.55"),
    (0, "i0", "1e-12"),
    (0, "floor", "-2e-15"),
])
def test_garbled_columns_raise(tmp_path, vsb, column, value):
    # no on-current, a negative i0, an on-current that rises with the body bias, a threshold that
    # falls with it, a weak-inversion line that stays below ion up to the supply (so that the device
    # never leaves weak inversion), and no body current to place the fit window
    device = _edited(tmp_path, "nfet", vsb, column, value)
    with pytest.raises(CellModelError):
        cellmodel.transistor(device, 25.0, 1.0)


def test_missing_row_raises(tmp_path):
    lines = (CASES / "hand.csv").read_text().splitlines()
    (tmp_path / "hand.csv").write_text("\n".join(line for line in lines if not line.startswith("nfet,0.15,1,0.25,")) + "\n")
    with pytest.raises(CalibrationError):
        _hand(directory=tmp_path)


@pytest.mark.parametrize("supply", [0.0, -1.0, 3.0])
def test_supply_out_of_range_raises(supply):
    with pytest.raises(CellModelError):
        cellmodel.transistor(_hand(), 25.0, supply)


# against ngspice

def _ngspice(tmp_path, corner, kind, width, length, points):
    sign = 1 if kind == "nfet" else -1
    ends = width * calibrate.DIFFUSION_LENGTH
    size = (f"{calibrate.MODELS[kind]} w={width:g} l={length:g} ad={ends:.6g} as={ends:.6g} "
            f"pd={2 * (width + calibrate.DIFFUSION_LENGTH):.6g} ps={2 * (width + calibrate.DIFFUSION_LENGTH):.6g}")
    lines = [f"drain current of one {kind} {width:g}/{length:g} at {corner.name}", kit.model_section(corner).rstrip("\n"),
             f".option gmin={calibrate.GMIN:g}"]
    for index, (vgs, vds) in enumerate(points):
        lines += [f"vg{index} g{index} 0 {sign * vgs:g}", f"vd{index} d{index} 0 {sign * vds:g}",
                  f"x{index} d{index} g{index} 0 0 {size}"]
    lines += [".control", "op"]
    lines += [f"let i{index} = {-sign}*i(vd{index})" for index in range(len(points))]
    lines += [f"print i{index}" for index in range(len(points))]
    lines += [".endc", ".end"]
    run = spice.Run("device", "\n".join(lines) + "\n", measures=tuple(f"i{index}" for index in range(len(points))))
    values = spice.run_batch([run], tmp_path, workers=1)["device"].values
    return [values[f"i{index}"] for index in range(len(points))]


def test_access_device_against_ngspice(tmp_path, corners):
    # the access device of the earlier cell at tt: weak inversion, saturation and the linear region
    corner = corners["tt"]
    points = [(0.3, 1.0), (1.0, 1.0), (1.0, 0.05)]
    device = cellmodel.transistor(tables.load("tt", CALIBRATION).device("nfet", 0.735, 0.15), corner.temp, corner.vdd)
    simulated = _ngspice(tmp_path, corner, "nfet", 0.735, 0.15, points)
    for (vgs, vds), current in zip(points, simulated):
        assert current > 0
        assert float(device.current(vgs, vds)) / current == pytest.approx(1.0, abs=0.4), (vgs, vds)


@pytest.mark.xfail(strict=True, reason="the pfet's slope in the table is fitted next to the off state, and above "
                   "it the 0.15 um pfet's current rises more slowly, so the model is 2.8 times high at VSG = 0.6 V")
def test_pull_up_between_the_fit_window_and_the_threshold_against_ngspice(tmp_path, corners):
    corner = corners["tt"]
    device = cellmodel.transistor(tables.load("tt", CALIBRATION).device("pfet", 0.42, 0.15), corner.temp, corner.vdd)
    (simulated,) = _ngspice(tmp_path, corner, "pfet", 0.42, 0.15, [(0.6, 1.0)])
    assert float(device.current(0.6, 1.0)) / simulated == pytest.approx(1.0, abs=0.4)


# read

def test_read_is_the_projects_measurement():
    cell = _cell("tt", 1.0)
    read = cellmodel.read(cell, EARLIER)
    gates, nodes = cellmodel.transfer(cellmodel.stack([cell]), [(0.0, 0.0, 0.0)])
    curve = (gates[0], nodes[0])
    measured = snm.margins(*cellmodel.butterfly(curve, curve))
    assert read.side == pytest.approx(measured.read, abs=1e-12)
    assert read.crossings == 3
    # both halves alike, so both lobes alike
    assert read.lobe_low == pytest.approx(read.lobe_high, abs=1e-6)
    # away from a cliff the three-sigma point lies near side - 3 sigma
    assert read.worst == pytest.approx(read.side - 3 * read.sigma, abs=0.01)


@pytest.mark.parametrize("supply", [1.0, 0.8])
def test_third_state_at_sf_cold_gives_the_small_lobe(supply):
    # ngspice on the earlier cell: 9.6 mV at 1.0 V and 5.4 mV at 0.8 V, the other lobe 163 and 127 mV
    read = cellmodel.read(_cell("sf_cold", supply), EARLIER)
    assert read.crossings == 5
    assert read.side < 0.02
    assert max(read.lobe_low, read.lobe_high) > 0.1


def test_weak_pull_up_gives_a_third_state():
    # the same cell with the pull-up four times weaker than at sf and -40 C shows the third state at tt
    cell = _cell("tt", 1.0)
    weak = replace(cell, pu=replace(cell.pu, specific=cell.pu.specific / 4e3))
    read = cellmodel.read(weak, EARLIER)
    assert read.crossings == 5
    assert read.side < 0.03 < max(read.lobe_low, read.lobe_high)


def test_spreads_by_hand():
    # 3.356 mV um / sqrt(0.11025) x (0.008 x 8/0.15 + 0.992)(0.035 x 7/0.735 + 0.965)(0.001 x 56/0.11025 + 0.999)
    # = 10.107 mV x 1.418667 x 1.298333 x 1.506937 = 28.05 mV; 5.856 mV um / sqrt(0.063) = 23.33 mV
    found = cellmodel.spreads(EARLIER)
    assert found["ax"] == pytest.approx(28.054e-3, abs=5e-6)
    assert found["pu"] == pytest.approx(23.331e-3, abs=5e-6)


# write

def _held_high(cell, bitline):
    """Whether the Q node balances somewhere above QB, QB following its half cell, on a fine grid."""
    levels = np.linspace(0.0, cell.supply, 4001)
    partner = cell.output(levels)
    into = cell.balance(levels, partner, (0.0, 0.0, 0.0), bitline)[levels > partner]
    return bool(np.any(np.sign(into[:-1]) != np.sign(into[1:])))


@pytest.mark.parametrize("name, supply", [("tt", 1.0), ("fs_hot", 0.8)])
def test_high_state_vanishes_at_the_trip(name, supply):
    cell = _cell(name, supply)
    trip = cellmodel.write(cell, EARLIER).trip
    assert _held_high(cell, trip + 0.003)
    assert not _held_high(cell, trip - 0.003)


def test_write_trip_falls_as_the_pull_up_widens_and_goes_below_ground():
    cell = _cell("fs_hot", 0.8)
    base = cellmodel.write(cell, EARLIER).trip
    strong = replace(cell, pu=replace(cell.pu, specific=cell.pu.specific * 20))
    assert cellmodel.write(strong, EARLIER).trip < min(base, 0.0)


@pytest.mark.parametrize("name, supply, simulated", [("tt", 1.0, 0.2593), ("fs_hot", 0.8, 0.0328), ("sf_cold", 1.0, 0.4228)])
def test_write_trip_against_ngspice_at_earlier_sizes(name, supply, simulated):
    # ngspice on the schematic cell without mismatch (benches/write.sp), the earlier sizes
    assert cellmodel.write(_cell(name, supply), EARLIER).trip == pytest.approx(simulated, abs=0.03)


def test_stack_of_nothing_raises():
    with pytest.raises(CellModelError):
        cellmodel.stack([])


def test_stack_of_mixed_kinds_raises():
    cell = _cell("tt", 1.0)
    with pytest.raises(CellModelError):
        cellmodel.stack([cell, replace(cell, pd=cell.pu)])
