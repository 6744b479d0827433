import json
from dataclasses import replace
from pathlib import Path

import pytest

from reusablewellsizer import cellmodel, kit, sizer, tables
from reusablewellsizer.sizer import CellEstimate, SizerError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizer"
CALIBRATION = ROOT / "data" / "calibration"
LIMITS = ROOT / kit.LIMITS
# the lengths that the full search picks on the committed tables, so that the tests search one set
LENGTHS = (0.25, 0.25, 0.15)


@pytest.fixture(scope="module")
def conditions():
    return sizer.conditions(CALIBRATION, LIMITS)


@pytest.fixture(scope="module")
def sized(conditions):
    return sizer.size_bitcell(conditions, LENGTHS)


def _estimate(**changes):
    values = dict(corner="tt", supply=1.0, read_limit=0.080, read_side=0.2, read_sigma=0.02, read_worst=0.15,
                  crossings=3, gain=10.0, gain_sigma=0.2, write_trip=0.2, write_sigma=0.02)
    return CellEstimate(**{**values, **changes})


# conditions

def test_conditions_cover_every_corner_at_both_supplies(conditions):
    names = [condition.name for condition in conditions]
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
    assert names == [f"{corner}@{supply:g}" for corner in corners for supply in (1.0, 0.8)]
    assert {(condition.supply, condition.read_limit) for condition in conditions} == {(1.0, 0.080), (0.8, 0.0)}
    temperatures = {condition.table.name: condition.temperature for condition in conditions}
    assert (temperatures["tt"], temperatures["sf_cold"], temperatures["fs_hot"]) == (25, -40, 100)


def test_conditions_refuse_a_supply_without_a_read_limit():
    with pytest.raises(SizerError, match="0.9"):
        sizer.conditions(CALIBRATION, LIMITS, supplies=(1.0, 0.9))


def test_conditions_refuse_a_missing_table(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        sizer.conditions(tmp_path, LIMITS)


# area and margins

def test_area_by_hand():
    # 2 x (1.0 x (0.15 + 0.29) + 0.5 x (0.25 + 0.29) + 0.42 x (0.5 + 0.29)) = 2 x (0.44 + 0.27 + 0.3318)
    assert sizer.area(sizer.BitcellSizes(1.0, 0.15, 0.5, 0.25, 0.42, 0.5)) == pytest.approx(2.0836, abs=1e-9)
    # at the least lengths the area is 0.44 times the total gate width
    earlier = sizer.BitcellSizes(0.955, 0.15, 0.735, 0.15, 0.42, 0.15)
    assert sizer.area(earlier) == pytest.approx(0.44 * 2 * (0.955 + 0.735 + 0.42), abs=1e-9)


@pytest.mark.parametrize("excess, holds", [(1e-6, True), (-1e-6, False)])
def test_read_margin_just_met_and_missed(excess, holds):
    # the limit 80 mV, the allowance and three sigma of 20 mV
    side = 0.080 + sizer.READ_MARGIN + 3 * 0.02 + excess
    cell = _estimate(read_side=side, read_worst=1.0)
    assert cell.read_margin == pytest.approx(excess, abs=1e-12)
    assert (cell.read_margin >= 0) == holds


@pytest.mark.parametrize("excess, holds", [(1e-6, True), (-1e-6, False)])
def test_write_margin_just_met_and_missed(excess, holds):
    cell = _estimate(write_trip=sizer.WRITE_MARGIN + 3 * 0.02 + excess)
    assert cell.write_margin == pytest.approx(excess, abs=1e-12)
    assert (cell.write_margin >= 0) == holds


@pytest.mark.parametrize("worst, expected", [(0.12, 0.12), (0.16, 0.14)])
def test_read_takes_the_lesser_of_the_spread_and_the_three_sigma_point(worst, expected):
    # 200 mV less 3 x 20 mV is 140 mV
    assert _estimate(read_worst=worst).read_3sigma == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("crossings, gain, bistable", [(3, 1.0, True), (3, 0.999, False), (5, 10.0, False)])
def test_bistable(crossings, gain, bistable):
    assert _estimate(crossings=crossings, gain=gain).bistable == bistable


# searches

@pytest.mark.parametrize("near", [False, True])
def test_least_width(near):
    # 1.0 um is step (1.0 - 0.42)/0.005 = 116 and 1.005 um step 117
    assert sizer._least(lambda width: width >= 1.0, 0, 516, near) == 116
    assert sizer._least(lambda width: width > 1.0, 0, 516, near) == 117
    assert sizer._least(lambda width: True, 40, 516, near) == 40
    assert sizer._least(lambda width: False, 0, 516, near) is None


def _read(side=0.2, crossings=3, worst_crossings=3, gain=10.0):
    # a failing side of 30 mV less 3 x 10 mV misses 80 mV at tt@1 and 0 mV at tt@0.8, each with the allowance
    return cellmodel.Read(side, side, side, 0.01, side, crossings, worst_crossings, gain, 0.2)


@pytest.mark.parametrize("first, second, expected", [
    (_read(0.03), _read(), {sizer.LEVEL}),
    (_read(), _read(0.03), {sizer.LEVEL}),
    (_read(0.03, worst_crossings=5), _read(), {sizer.SPREAD}),
    (_read(), _read(crossings=5), {sizer.THIRD_STATE}),
    (_read(gain=0.9), _read(0.03), {sizer.THIRD_STATE, sizer.LEVEL}),
    (_read(), _read(), set()),
])
def test_read_failures_by_kind_in_either_order(conditions, monkeypatch, first, second, expected):
    estimator = sizer.Estimator(conditions[:2])
    monkeypatch.setattr(estimator, "reads", lambda sizes, chosen=None: [first, second])
    assert estimator.read_failures(sizer.REFERENCE) == expected


def test_sized_cell_meets_every_margin(conditions, sized):
    cells = sizer.Estimator(conditions).estimates(sized)
    assert all(cell.bistable and cell.read_margin >= 0 and cell.write_margin >= 0 for cell in cells)
    assert sized.pd_w >= sized.ax_w
    assert (sized.pd_l, sized.ax_l, sized.pu_l) == LENGTHS


def test_sized_cell_sits_on_its_limits(conditions, sized):
    estimator = sizer.Estimator(conditions)
    least = min(estimator.estimates(sized), key=lambda cell: cell.write_margin)
    assert (least.corner, least.supply) == ("fs_hot", 0.8)
    assert least.write_margin < 0.002
    # 5 nm off the access misses the write at fs and 100 C and 0.8 V
    narrower = estimator.estimates(replace(sized, ax_w=round(sized.ax_w - 0.005, 3)))
    assert min(cell.write_margin for cell in narrower) < 0
    # 5 nm off the pull-up gives sf and -40 C at 1.0 V a third stable state
    weaker = {f"{cell.corner}@{cell.supply:g}": cell for cell in estimator.estimates(replace(sized, pu_w=round(sized.pu_w - 0.005, 3)))}
    assert not weaker["sf_cold@1"].bistable


def test_unreachable_margins(conditions):
    with pytest.raises(SizerError):
        sizer.size_bitcell([replace(condition, read_limit=0.5) for condition in conditions[:4]], LENGTHS)


def test_no_condition():
    with pytest.raises(SizerError):
        sizer.size_bitcell([])


def test_uncalibrated_width_fails(tmp_path, conditions):
    # a table with one width only cannot give the reference cell's devices
    (tmp_path / "hand.csv").write_text((ROOT / "tests" / "cases" / "cellmodel" / "hand.csv").read_text())
    condition = replace(conditions[0], table=tables.load("hand", tmp_path))
    with pytest.raises(SizerError, match="hand"):
        sizer.Estimator([condition]).estimates(sizer.REFERENCE)


def test_run_writes_sizes_and_estimates(tmp_path, sized):
    paths = sizer.run(CALIBRATION, tmp_path / "sizing", LIMITS, lengths=LENGTHS, proposal_steps=1)
    assert [path.name for path in paths] == ["sizes.json", "estimates.json", "vth_prediction.json", "wells.json"]
    assert sizer.read_sizes(paths[0]) == sized
    record = json.loads(paths[1].read_text())
    assert record["note"].startswith("generated by `wellsizer size`")
    assert len(record["corners"]) == 18
    for name, cell in record["corners"].items():
        assert cell["bistable"] and cell["read_margin"] >= 0 and cell["write_margin"] >= 0, name
    assert record["corners"]["sf_cold@0.8"]["read_limit"] == 0.0
    assert set(json.loads(paths[2].read_text())["corners"]) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    wells = json.loads(paths[3].read_text())
    assert wells["generator"] == sizer.GENERATOR
    assert set(wells["corners"]) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    for figures in wells["corners"].values():
        assert figures["settle_ns"] == max(figures["nw_settle_ns"], figures["pw_settle_ns"]) > 0
    assert wells["sizes"]["out_w"] == 20.0 and wells["target_ns"] == 3.0
    assert set(wells["proposal"]["devices"]["NPUSH"]) == {"kind", "width", "length", "drawn_width", "field"}


def test_run_without_curves_fails_before_the_search(tmp_path):
    with pytest.raises(ValueError, match="run `wellsizer curves`"):
        sizer.run(CALIBRATION, tmp_path / "sizing", LIMITS, lengths=LENGTHS, curves=tmp_path / "nowhere")
    assert not (tmp_path / "sizing").exists()


def test_run_into_an_unwritable_folder_fails_before_the_search(tmp_path):
    (tmp_path / "taken").write_text("a file where the folder should be\n")
    with pytest.raises(NotADirectoryError):
        sizer.run(CALIBRATION, tmp_path / "taken", LIMITS, lengths=LENGTHS)


# sizes file

@pytest.mark.parametrize("name", ["absent.json", "garbled.json", "not_a_number.json"])
def test_read_sizes_refuses(name):
    with pytest.raises(SizerError):
        sizer.read_sizes(CASES / name)


def test_read_sizes_off_grid():
    with pytest.raises(SizerError, match="grid"):
        sizer.read_sizes(CASES / "off_grid.json")
