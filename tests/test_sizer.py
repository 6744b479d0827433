import math
from dataclasses import replace
from pathlib import Path

import pytest

from reusablewellsizer import kit, sizer, sizing, tables
from reusablewellsizer.sizer import SizerError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizer"
CALIBRATION = ROOT / "data" / "calibration"
LIMITS = ROOT / kit.LIMITS


@pytest.fixture(scope="module")
def corners():
    return [(tables.load(corner.name, CALIBRATION), corner.vdd) for corner in kit.corners(LIMITS)]


@pytest.fixture(scope="module")
def committed():
    return sizer.read_sizes(ROOT / "data" / "sizes.json")


# write estimate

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


# estimate from the tables

def test_estimate_at_tt(corners, committed):
    table, vdd = corners[0]
    assert table.name == "tt"
    cell = sizer.estimate(table, vdd, committed)
    for value in (cell.read_side, cell.read_sigma, cell.write_trip, cell.write_sigma):
        assert math.isfinite(value) and value > 0
    assert cell.read_margin == pytest.approx(cell.read_side - 3 * cell.read_sigma, abs=1e-12)


def test_read_margin_rises_with_pull_down(corners, committed):
    table, vdd = corners[0]
    base = sizer.estimate(table, vdd, committed).read_margin
    assert sizer.estimate(table, vdd, replace(committed, pd_w=1.2)).read_margin > base


def test_read_square_falls_with_access(corners, committed):
    # the margin less 3 sigma may rise instead, because a wider access also has a smaller sigma
    # (tt, 0.71 to 0.85 um: 186.01 to 186.54 mV)
    table, vdd = corners[0]
    base = sizer.estimate(table, vdd, committed)
    wider = sizer.estimate(table, vdd, replace(committed, ax_w=0.85))
    assert wider.read_side < base.read_side
    assert wider.read_sigma < base.read_sigma


# sizing

def _least_margins(corners, sizes):
    cells = [sizer.estimate(table, vdd, sizes) for table, vdd in corners]
    return (min(cell.read_margin for cell in cells) - 0.080 - sizer.READ_MARGIN,
            min(cell.write_margin for cell in cells) - sizer.WRITE_MARGIN)


def test_sizes_reproduce_committed(corners, committed):
    assert [table.name for table, _ in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert sizer.size_bitcell(corners) == committed
    read, write = _least_margins(corners, committed)
    assert read >= 0 and write >= 0
    cells = {table.name: sizer.estimate(table, vdd, committed) for table, vdd in corners}
    assert min(cells, key=lambda name: cells[name].read_margin) == "ss_cold"
    assert min(cells, key=lambda name: cells[name].write_margin) == "ss_cold"

    # 5 nm off the pull-down fails the read margin, 5 nm off the access the write margin
    read, _ = _least_margins(corners, replace(committed, pd_w=round(committed.pd_w - 0.005, 3)))
    assert read < 0
    _, write = _least_margins(corners, replace(committed, ax_w=round(committed.ax_w - 0.005, 3)))
    assert write < 0


def test_unreachable_margins(corners):
    with pytest.raises(SizerError):
        sizer.size_bitcell(corners, read_limit=0.5)


def test_no_corner():
    with pytest.raises(SizerError):
        sizer.size_bitcell([])


# sizes file

@pytest.mark.parametrize("name", ["absent.json", "garbled.json", "not_a_number.json"])
def test_read_sizes_refuses(name):
    with pytest.raises(SizerError):
        sizer.read_sizes(CASES / name)


def test_read_sizes_off_grid():
    with pytest.raises(SizerError, match="grid"):
        sizer.read_sizes(CASES / "off_grid.json")
