import math
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from reusablewellsizer import sizing

CELL_RATIO_TWO = sizing.BitcellSizes(pd_w=0.84, pd_l=0.15, ax_w=0.42, ax_l=0.15, pu_w=0.42, pu_l=0.15)


def test_read_level_by_hand():
    # linear pull-down: V0 = 0.3 (1 - sqrt(2/3)) = 0.055051
    assert sizing.read_level(1.0, 1.0, 2.0, 0.7, 0.7) == pytest.approx(0.055051, abs=1e-6)
    # pull-down saturated at a gate of 0.75 V: V0 = 0.3 - sqrt(2) 0.05 = 0.229289
    assert sizing.read_level(1.0, 0.75, 2.0, 0.7, 0.7) == pytest.approx(0.229289, abs=1e-6)


def test_read_square_by_hand():
    # defaults, cell ratio 2: VM = (1 + 0.7 - 0.745)/2 = 0.4775
    # saturated pull-down: S + 0.3 - sqrt(2) (0.3 - S) = 0.4775, so S = 0.601764/2.414214 = 0.249259
    # slopes: pull-down -sqrt(2)/(1 + sqrt(2)) = -0.585786, access 0.414214, other side +-0.207107
    # sigma VT: pull-down 24.330 mV, access 55.447 mV, pull-up 23.331 mV
    # sigma S = sqrt(14.252^2 + 22.967^2 + 5.039^2 + 4.832^2) = 27.92 mV
    inputs = sizing.Inputs()
    estimate = sizing.evaluate(inputs, CELL_RATIO_TWO)
    assert estimate.trip_point == pytest.approx(0.4775)
    assert estimate.cell_ratio == pytest.approx(2.0)
    assert estimate.read_side == pytest.approx(0.249259, abs=2e-6)
    assert estimate.read_sigma == pytest.approx(0.02792, abs=5e-5)


def test_mismatch_by_hand():
    # 3.356 mV um / sqrt(0.063 um2) x 1.418667 x 1.548333 x 1.887889 = 55.447 mV
    assert sizing.sigma_vt_nfet(0.42, 0.15) == pytest.approx(55.447e-3, abs=5e-6)
    assert sizing.sigma_vt_nfet(0.84, 0.15) == pytest.approx(24.330e-3, abs=5e-6)
    assert sizing.sigma_vt_pfet(0.42, 0.15) == pytest.approx(23.331e-3, abs=5e-6)


def test_write_trip_by_hand():
    # pull-up ratio 1: VB = 0.3 - 0.255/sqrt(2.5) = 0.3 - 0.161276 = 0.138724
    # sigma = hypot(55.447, 23.331/sqrt(2.5) = 14.756) = 57.377 mV
    estimate = sizing.evaluate(sizing.Inputs(), CELL_RATIO_TWO)
    assert estimate.pull_up_ratio == pytest.approx(1.0)
    assert estimate.write_trip == pytest.approx(0.138724, abs=1e-6)
    assert estimate.write_sigma == pytest.approx(0.057377, abs=5e-6)


def test_write_trip_falls_with_a_stronger_pull_up():
    inputs = sizing.Inputs()
    assert sizing.write_trip(inputs, 0.5) < sizing.write_trip(inputs, 1.0) < sizing.write_trip(inputs, 2.0)
    assert sizing.write_trip(inputs, 1.0, vt_ax=0.75) == pytest.approx(sizing.write_trip(inputs, 1.0) - 0.05)


def test_estimate_stops_at_first_widths_that_hold():
    inputs = sizing.Inputs()
    sizes = sizing.estimate_bitcell()
    assert sizes == sizing.BitcellSizes(pd_w=1.02, pd_l=0.15, ax_w=0.68, ax_l=0.15, pu_w=0.42, pu_l=0.15)
    # write trip less 3 sigma: 75.13 mV at 0.68 um, 73.90 mV at 0.675 um, against 75 mV
    assert sizing.write_holds(inputs, sizing.evaluate(inputs, sizes))
    assert not sizing.write_holds(inputs, sizing.evaluate(inputs, replace(sizes, ax_w=0.675)))
    assert sizing.read_holds(inputs, sizing.evaluate(inputs, sizes))
    assert sizing.evaluate(inputs, sizes).cell_ratio == pytest.approx(1.5)


def test_read_margin_widens_the_pull_down_past_the_least_ratio():
    assert sizing.estimate_bitcell(sizing.Inputs(read_margin=0.100)).pd_w == pytest.approx(1.02)
    widened = sizing.estimate_bitcell(sizing.Inputs(read_margin=0.120))
    assert widened.pd_w > 1.02
    assert widened.ax_w == pytest.approx(0.68)


def test_write_margin_widens_the_access():
    assert sizing.estimate_bitcell(sizing.Inputs(write_margin=0.100)).ax_w > 0.68


@pytest.mark.parametrize("sizes, message", [
    (replace(CELL_RATIO_TWO, pd_w=-0.84), "width"),
    (replace(CELL_RATIO_TWO, ax_w=0.40), "width"),
    (replace(CELL_RATIO_TWO, pu_l=0.10), "length"),
    (replace(CELL_RATIO_TWO, pd_w=0.843), "grid"),
])
def test_bad_sizes_raise(sizes, message):
    with pytest.raises(ValueError, match=message):
        sizing.evaluate(sizing.Inputs(), sizes)


@pytest.mark.parametrize("changes, message", [
    ({"strength_ratio": 20.0}, "strength ratio"),
    ({"vtn": 1.2}, "vtn"),
    ({"vdd": -1.0}, "vdd"),
    ({"read_margin": -0.01}, "read_margin"),
    ({"ax_w": 0.2}, "width"),
    ({"min_cell_ratio": 0.8}, "cell ratio"),
])
def test_bad_inputs_raise(changes, message):
    with pytest.raises(ValueError, match=message):
        sizing.Inputs(**changes)


def test_unwritable_cell_raises():
    with pytest.raises(ValueError, match="not writable"):
        sizing.estimate_bitcell(sizing.Inputs(write_margin=0.3))


def test_unreachable_read_raises():
    with pytest.raises(ValueError, match="read limit"):
        sizing.estimate_bitcell(sizing.Inputs(read_limit=0.5))


def test_coefficients_match_kit():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    text = (folder / "models_global.spice").read_text()
    for device, value in (("nfet", sizing.AVT_NFET), ("pfet", sizing.AVT_PFET)):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}_01v8\s*=\s*(\S+)", text)
        assert found, device
        assert float(found[1]) == pytest.approx(value, rel=1e-9)
    models = (folder / "models_fet.spice").read_text()
    body = models[models.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b"):]
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in body[:2000]


def test_default_sizes_meet_minimums():
    sizes = sizing.estimate_bitcell()
    for name in ("pd", "ax", "pu"):
        assert getattr(sizes, f"{name}_w") >= sizing.MIN_WIDTH
        assert getattr(sizes, f"{name}_l") >= sizing.MIN_LENGTH
        assert math.isclose(getattr(sizes, f"{name}_w") / sizing.GRID, round(getattr(sizes, f"{name}_w") / sizing.GRID))


# write estimate of the closed forms
def test_write_estimate_by_hand():
    # sqrt(10/40) = 0.5, trip = (1 - 0.7)(1 - 0.5) = 0.15 V
    # access: min(2/0.3, ln 10/0.1) = min(6.667, 23.03) = 6.667/V, the square law
    #   dVB/dVTax = -(1 - 0.5) - 0.3/2 x 0.5 x 6.667 = -0.5 - 0.5 = -1.0
    # pull-up: min(2/0.25, ln 10/0.5) = min(8, 4.605) = 4.605/V, the weak-inversion slope
    #   dVB/dVTpu = 0.3/2 x 0.5 x 4.605 = 0.345388
    # sigma = hypot(1.0 x 20 mV, 0.345388 x 30 mV = 10.362 mV) = 22.525 mV
    trip, sigma = sizing.write_estimate(1.0, 0.7, 0.75, 40e-6, 10e-6, 0.1, 0.5, 0.020, 0.030)
    assert trip == pytest.approx(0.15, abs=1e-12)
    assert sigma == pytest.approx(0.0225247, abs=1e-7)


@pytest.mark.parametrize("arguments", [
    ("1.0", 0.7, 0.75, 40e-6, 10e-6, 0.1, 0.5, 0.02, 0.03),
    (1.0, math.nan, 0.75, 40e-6, 10e-6, 0.1, 0.5, 0.02, 0.03),
    (1.0, 0.7, 0.75, 40e-6, -10e-6, 0.1, 0.5, 0.02, 0.03),
    (1.0, 0.7, 0.75, 40e-6, 10e-6, 0.0, 0.5, 0.02, 0.03),
    (1.0, 0.7, 0.75, 40e-6, 10e-6, 0.1, 0.5, -0.02, 0.03),
    (1.0, 1.0, 0.75, 40e-6, 10e-6, 0.1, 0.5, 0.02, 0.03),
    (1.0, 0.7, 0.75, 40e-6, None, 0.1, 0.5, 0.02, 0.03),
])
def test_write_estimate_refuses(arguments):
    with pytest.raises(ValueError):
        sizing.write_estimate(*arguments)
