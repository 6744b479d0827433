import math
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from reusablewellsizer import cells, curves, kit, wellsettle
from reusablewellsizer.drivers import A24, DriverSizes, well_drivers
from reusablewellsizer.layout import row_junctions, tub_junctions
from reusablewellsizer.wellsettle import Rails, SettleError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / kit.LIMITS
DATA = ROOT / "data" / "curves"
ROW_TUB = row_junctions()
LEVELS = Rails(1.0, 2.0, -1.0)


def _one_line(error):
    assert "\n" not in str(error.value)


def _flat(current=1e-5, area=2e-15, edge=5e-16, drain=1e-15):
    """A table in which every device carries current per um at any gate voltage once its drain passes
    0.025 V, and every gate holds area per um2 and edge per um at any voltage."""
    rows = []
    for kind, length, widths in (("nfet", 0.15, (0.42, 1.0, 20.0)), ("pfet", 0.15, (0.42, 1.0, 20.0))):
        for width in widths:
            rows += [{"kind": kind, "length": length, "width": width, "vsb": 0.0, "vgs": gate,
                      **{f"i{value:g}": current for value in curves.DRAINS}} for gate in curves.gates()]
    charges = []
    for kind in curves.DRIVER_MODELS:
        row = {"kind": kind, "vdd": 1.0, "drain_width": drain, "drain_end": 0.0, "body_area": 0.0, "body_edge": 0.0}
        for part in range(1, curves.SEGMENTS + 1):
            row.update({f"gate_area_{part}": area, f"gate_edge_{part}": edge})
        charges.append(row)
    return curves.Curves("hand", rows, charges)


@pytest.fixture(scope="module")
def row():
    return wellsettle.Row(kit.corner("tt", LIMITS), curves.load("tt", DATA), ROW_TUB, cells.bitcell())


@pytest.fixture(scope="module")
def present():
    return {corner.name: wellsettle.predict(corner) for corner in kit.corners(LIMITS)}


# hand calculations

def test_constant_current_into_a_constant_capacitance_by_hand():
    # selp falls through STN (0.5 um at 10 uA/um, so 5 uA) from 1.0 V to within 10 % of VSS. Its load is
    # the gates of PSOURCE and PSOURCEB, 2 x (2e-15 x 6 x 0.15 + 5e-16 x 6) = 9.6 fF, and the drains of
    # STP and STN, 1e-15 x (0.42 + 0.5) = 0.92 fF, 10.52 fF in all. sel's edge kicks selp up through the
    # overlaps of STP and STN, half their edge term: (0.42 + 0.5) x 5e-16 / 2 = 0.23 fF, so by
    # 0.23 / 10.52 x 1 V = 21.863 mV. t = 10.52e-15 x (1.021863 - 0.1) / 5e-6 = 1.93960 ns
    flat = wellsettle.Row(kit.corner("tt", LIMITS), _flat(), ROW_TUB, cells.bitcell(), well_drivers(A24))
    assert flat.core(wellsettle.START, "VSS", "selp", 1.0, 0.0) == pytest.approx(1.93960e-9, rel=1e-4)


def test_doubled_current_halves_the_time():
    slow = wellsettle.Row(kit.corner("tt", LIMITS), _flat(), ROW_TUB, cells.bitcell(), well_drivers(A24))
    fast = wellsettle.Row(kit.corner("tt", LIMITS), _flat(current=2e-5), ROW_TUB, cells.bitcell(), well_drivers(A24))
    ratio = (slow.core(wellsettle.START, "VSS", "selp", 1.0, 0.0)
             / fast.core(wellsettle.START, "VSS", "selp", 1.0, 0.0))
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_rising_node_moves_up():
    # sel rises through SLPB and SLP, 1 um each, in series: both carry the flat 10 uA, so the time is the
    # load's charge over 10 uA, and a swapped sense would raise
    flat = wellsettle.Row(kit.corner("tt", LIMITS), _flat(), ROW_TUB, cells.bitcell(), well_drivers(A24))
    assert 0 < flat.core(wellsettle.SELECT_PULL_UP, "VDD", "sel", 0.0, 1.0) < 1e-8


def test_select_current_matches_ngspice_at_tt(tmp_path, present):
    # a second simulation: the drivers alone, selected, draw the sink's and the source's current from VDD
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = kit.corner("tt", LIMITS)
    deck = (f"selected drivers\n{kit.model_section(corner)}{(ROOT / 'cells' / 'dlc_welldrv.spice').read_text()}\n"
            ".option gmin=1e-15\nvdd vdd 0 1\nvss vss 0 0\nvnwell vnwell 0 2\nvpwell vpwell 0 -1\n"
            "vrbball rbball 0 0\nvrs rs 0 1\nxd rs rbball nw pw vdd vss vnwell vpwell dlc_welldrv\n"
            ".control\nop\nprint i(vdd)\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    simulated = -float(re.search(r"(?m)^i\(vdd\) = (\S+)$", run.stdout)[1])
    assert present["tt"].select_current == pytest.approx(simulated, rel=0.1)


# the prediction at the drivers' sizes

def test_every_corner_sums_its_stages(present):
    for name, found in present.items():
        # the sink starts on RS and the source on selb, so the n side waits for no core stage
        assert (found.n_core, found.sel, found.selp) == (0.0, 0.0, 0.0) and found.p_core == found.selb > 0
        assert found.nw_settle == pytest.approx(found.nd + found.nw_slew, rel=1e-12)
        assert found.pw_settle == pytest.approx(found.selb + found.pd + found.pw_slew, rel=1e-12)
        assert found.settle == max(found.nw_settle, found.pw_settle)
        record = found.record()
        assert set(record) == {"nw_settle_ns", "pw_settle_ns", "settle_ns", "stages_ns", "select_current_ua"}
        assert record["settle_ns"] == pytest.approx(found.settle * 1e9, abs=1e-4)


def test_the_slow_corner_is_slower(present):
    assert present["ss_cold"].selb > present["tt"].selb > present["ff_hot"].selb
    assert present["ss_cold"].nd > present["tt"].nd > present["ff_hot"].nd


def test_a24_waits_for_the_core_on_both_sides():
    found = wellsettle.predict(kit.corner("tt", LIMITS), sizes=A24)
    assert min(found.selb, found.sel, found.selp) > 0
    assert found.nw_settle == pytest.approx(found.selb + found.sel + found.nd + found.nw_slew, rel=1e-12)
    assert found.pw_settle == pytest.approx(found.selb + found.sel + found.selp + found.pd + found.pw_slew, rel=1e-12)


def test_an_unknown_gate_raises(row):
    circuit = well_drivers()
    devices = tuple(replace(device, gate="rbn") if device.name == "PSOURCE" else device for device in circuit.devices)
    changed = wellsettle.Row(row.corner, row.table, ROW_TUB, cells.bitcell(), replace(circuit, devices=devices))
    with pytest.raises(SettleError, match="PSOURCE by selp or selb") as error:
        changed.predict()
    _one_line(error)


def test_a_stronger_output_speeds_its_own_well_only():
    corner = kit.corner("tt", LIMITS)
    table = curves.load("tt", DATA)
    drawn = wellsettle.Row(corner, table, ROW_TUB, cells.bitcell()).predict()
    stronger = wellsettle.Row(corner, table, ROW_TUB, cells.bitcell(),
                              well_drivers(DriverSizes(out_w=40.0))).predict()
    assert stronger.nw_slew < drawn.nw_slew
    assert stronger.pw_slew == pytest.approx(drawn.pw_slew, rel=1e-9)


def test_tub_at_temperature():
    hot = wellsettle.tub(kit.corner("ff_hot", LIMITS), ROW_TUB)[0][0]
    cold = wellsettle.tub(kit.corner("ff_cold", LIMITS), ROW_TUB)[0][0]
    assert hot.opposed and hot.capacitance(2.0) > cold.capacitance(2.0)
    assert hot.area == pytest.approx(ROW_TUB.pwell_dnwell_area, rel=1e-12)


def test_tub_copies_the_tile():
    tiles = wellsettle.tub(kit.corner("tt", LIMITS), tub_junctions(), copies=wellsettle.ROW_CELLS)[0][0]
    assert tiles.area == pytest.approx(tub_junctions().pwell_dnwell_area * wellsettle.ROW_CELLS, rel=1e-12)
    for copies in (0, 1.5, True, "8"):
        with pytest.raises(wellsettle.SettleError, match="copies must be"):
            wellsettle.tub(kit.corner("tt", LIMITS), tub_junctions(), copies=copies)


def test_the_row_loads_less_than_eight_tiles():
    # the drawn row shares its tub between the cells, so its junctions are smaller than eight tiles' and its
    # wells settle sooner
    corner = kit.corner("tt", LIMITS)
    table = curves.load("tt", DATA)
    row = wellsettle.Row(corner, table, ROW_TUB, cells.bitcell()).predict()
    tiles = wellsettle.Row(corner, table, tub_junctions(), cells.bitcell(), copies=wellsettle.ROW_CELLS).predict()
    assert row.nw_slew < tiles.nw_slew and row.pw_slew < tiles.pw_slew
    assert row.sel == pytest.approx(tiles.sel, rel=1e-12)


# refused inputs

@pytest.mark.parametrize("params, message", [
    ({"vpwell": -1.0}, "vnwell is None, not a number"),
    ({"vnwell": "2.0", "vpwell": -1.0}, "vnwell is '2.0', not a number"),
    ({"vnwell": 0.9, "vpwell": -1.0}, "must lie above VDD"),
    ({"vnwell": 2.0, "vpwell": 0.1}, "below VSS"),
])
def test_bad_rails_raise(params, message):
    corner = replace(kit.corner("tt", LIMITS), params=params)
    with pytest.raises(SettleError, match=message) as error:
        wellsettle.rails(corner)
    _one_line(error)


def test_missing_tables_name_the_command(tmp_path):
    with pytest.raises(curves.CurvesError, match="run `wellsizer curves`") as error:
        wellsettle.load_tables(kit.corners(LIMITS), tmp_path)
    _one_line(error)


def test_unknown_device_raises():
    with pytest.raises(SettleError, match="has no device NOPE") as error:
        wellsettle.resized(well_drivers(), {"NOPE": 1.0})
    _one_line(error)


def test_broken_stack_raises(row):
    with pytest.raises(SettleError, match="SAN has its source on sm, not on nxs") as error:
        row.stack(("NSINKB", "SAN"), "VSS")
    _one_line(error)


def test_uncalibrated_width_raises():
    corner = kit.corner("tt", LIMITS)
    with pytest.raises(curves.CurvesError, match="pfet width 100 um lies outside") as error:
        wellsettle.predict(corner, sizes=DriverSizes(out_w=100.0))
    _one_line(error)


# measurement

def _waves(nw_end=6e-9, pw_end=4e-9, count=101, stop=10e-9):
    times = [stop * index / (count - 1) for index in range(count)]

    def ramp(moment, start, end, low, high):
        if moment <= start:
            return low
        if moment >= end:
            return high
        return low + (high - low) * (moment - start) / (end - start)

    word_line = [ramp(moment, 1e-9, 1.1e-9, 0.0, 1.0) for moment in times]
    nwell = [ramp(moment, 2e-9, nw_end, 2.0, 1.0) for moment in times]
    pwell = [ramp(moment, 2e-9, pw_end, -1.0, 0.0) for moment in times]
    return times, word_line, nwell, pwell


def test_settle_times_by_hand():
    # WL passes 0.5 V at 1.05 ns; NW reaches 1.1 V at 2 + 0.9 x 4 = 5.6 ns, PW -0.1 V at 2 + 0.9 x 2 = 3.8 ns
    found = wellsettle.settle_times(*_waves(), LEVELS)
    assert found["nw_settle"] == pytest.approx(4.55e-9, rel=1e-6)
    assert found["pw_settle"] == pytest.approx(2.75e-9, rel=1e-6)
    assert found["settle"] == found["nw_settle"]


def test_settle_takes_the_later_well_in_either_order():
    found = wellsettle.settle_times(*_waves(nw_end=4e-9, pw_end=6e-9), LEVELS)
    assert found["settle"] == found["pw_settle"] == pytest.approx(4.55e-9, rel=1e-6)
    assert found["nw_settle"] == pytest.approx(2.75e-9, rel=1e-6)


def test_a_well_that_leaves_its_band_again_counts_from_its_last_return():
    times, word_line, nwell, pwell = _waves()
    # NW dips to 0.85 V at 7 ns, 0.05 V past the band, and is back inside by 7.5 ns
    nwell = [0.85 if abs(moment - 7e-9) < 1e-12 else value for moment, value in zip(times, nwell)]
    found = wellsettle.settle_times(times, word_line, nwell, pwell, LEVELS)
    # the last sample outside is 7.0 ns at 0.85 V; the next, 7.1 ns, is at 1.0 V, and 0.9 V lies a third of the way
    assert found["nw_settle"] == pytest.approx(7.0e-9 + 0.1e-9 / 3 - 1.05e-9, rel=1e-6)


@pytest.mark.parametrize("last, settles", [(1.1, True), (1.1001, False)])
def test_band_edge_at_the_end(last, settles):
    times, word_line, nwell, pwell = _waves(nw_end=20e-9)
    nwell[-1] = last
    if settles:
        assert wellsettle.settle_times(times, word_line, nwell, pwell, LEVELS)["nw_settle"] > 0
    else:
        with pytest.raises(SettleError, match="NW is 1.1 V at the end") as error:
            wellsettle.settle_times(times, word_line, nwell, pwell, LEVELS)
        _one_line(error)


@pytest.mark.parametrize("change, message", [
    (lambda waves: (waves[0], [0.0] * len(waves[0]), waves[2], waves[3]), "word line never rises"),
    (lambda waves: (waves[0], waves[1], waves[2][:-1], waves[3]), "the nw waveform has 100 points for 101"),
    (lambda waves: (waves[0], waves[1], waves[2], waves[3][:50] + ["x"] + waves[3][51:]), "the pw waveform is not"),
    (lambda waves: (waves[0], waves[1], waves[2][:50] + [math.nan] + waves[2][51:], waves[3]), "not a number"),
    (lambda waves: (waves[0][::-1], waves[1], waves[2], waves[3]), "the time points do not rise"),
    (lambda waves: (waves[0][:2], waves[1][:2], waves[2][:2], waves[3][:2]), "too few"),
    (lambda waves: (None, waves[1], waves[2], waves[3]), "the time waveform is not a list of numbers"),
])
def test_garbled_waveforms_raise(change, message):
    with pytest.raises(SettleError, match=message) as error:
        wellsettle.settle_times(*change(_waves()), LEVELS)
    _one_line(error)


def test_error_percent_by_hand():
    assert wellsettle.error_percent(9.773e-9, 9.2e-9) == pytest.approx(6.2283, rel=1e-4)
    assert wellsettle.error_percent(6.9e-9, 9.2e-9) == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("predicted, simulated", [(1e-9, 0.0), (1e-9, -1e-9), (math.nan, 1e-9), (-1e-9, 1e-9),
                                                  (1e-9, None)])
def test_error_percent_refuses(predicted, simulated):
    with pytest.raises(SettleError) as error:
        wellsettle.error_percent(predicted, simulated)
    _one_line(error)


# proposal

@pytest.fixture(scope="module")
def search():
    corners = kit.corners(LIMITS)
    return wellsettle.Search(corners, wellsettle.load_tables(corners, DATA), ROW_TUB, cells.bitcell())


def test_ladder_steps_through_the_drawn_width(search):
    ladder = search.ladder("NPUSH")
    assert 20.0 in ladder and ladder == sorted(ladder)
    assert ladder[0] >= 2.0 and ladder[-1] <= 60.0
    index = ladder.index(20.0)
    assert ladder[index + 1] == pytest.approx(28.28, abs=1e-9)


def test_out_of_reach_target_misses_every_corner(search):
    found = wellsettle.propose(search, ("NPUSH",), target=1e-12, steps=3)
    assert found["missed"] == sorted(corner.name for corner in search.corners)


def test_easy_target_is_met_and_trimmed(search):
    # every corner settles within 1 us at the drawn sizes, so the search only trims the select current
    found = wellsettle.propose(search, ("PSOURCE",), target=1e-6, steps=2)
    assert found["missed"] == [] and found["steps"] == 2
    assert found["state"]["PSOURCE"] == pytest.approx(3.0, abs=1e-9)
    assert search.cost(found["state"]) < search.cost({"PSOURCE": 6.0})


def test_report_form(search):
    corners = search.corners
    record = wellsettle.report(corners, search.tables, steps=1)
    assert set(record) == {"band", "target_ns", "sizes", "corners", "proposal", "proposal_with_core"}
    assert set(record["corners"]) == {corner.name for corner in corners}
    assert record["sizes"]["sink_w"] == DriverSizes().sink_w
    for name in ("proposal", "proposal_with_core"):
        proposal = record[name]
        assert set(proposal) == {"devices", "met", "missed", "steps", "corners"}
        assert proposal["steps"] <= 1 and isinstance(proposal["met"], bool)
        assert proposal["met"] == (not proposal["missed"])
        for corner, figures in proposal["corners"].items():
            assert figures["settle_ns"] == max(figures["nw_settle_ns"], figures["pw_settle_ns"])
            assert figures["select_current_ua"] > 0
    assert set(record["proposal"]["devices"]) == {"NSINK", "NSINKB", "NCAS", "NDIODE", "NPUSH", "PSOURCE",
                                                  "PSOURCEB", "PCAS", "PDIODE", "PPUSH"}
    # the present cell has no sel and no selp, so the core's groups are the NAND alone
    assert set(record["proposal_with_core"]["devices"]) - set(record["proposal"]["devices"]) == {"SAN", "SBN"}
    assert record["proposal"]["devices"]["PSOURCEB"]["field"] == "p_source_w"
    assert record["proposal"]["devices"]["NSINKB"]["field"] == "sink_w"
    earlier = wellsettle.report(corners, search.tables, sizes=A24, steps=1)
    assert {"SAN", "SBN", "SLP", "SLPB", "STN"} <= set(earlier["proposal_with_core"]["devices"])
    assert "NSINKB" not in earlier["proposal"]["devices"]


class _Corner:
    def __init__(self, name):
        self.name = name


class _Figures:
    def __init__(self, settle):
        self.settle = settle
        self.select_current = 1e-6


class _Search:
    """A search whose corner a never reaches the target and whose corner b settles in floor + 3 - width."""

    def __init__(self, names, floor=0.0):
        self.corners = [_Corner(name) for name in names]
        self.floor = floor

    def ladder(self, group):
        return [1.0, 2.0, 3.0]

    def drawn(self, group):
        return 2.0

    def predict(self, state, corner):
        return _Figures(5.0 if corner.name == "a" else self.floor + 5.0 - state["W"])

    def excess(self, state, corners, target):
        return sum(max(self.predict(state, corner).settle - target, 0.0) for corner in corners)

    def cost(self, state):
        return (1e-6, state["W"])


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_search_leaves_out_the_slower_corner_in_either_order(names):
    found = wellsettle.propose(_Search(names), ("W",), target=2.0, steps=10)
    assert found["missed"] == ["a"]
    assert found["state"] == {"W": 3.0}


@pytest.mark.parametrize("floor, missed", [(0.0, ["a"]), (1e-9, ["a", "b"])])
def test_search_target_met_exactly_and_just_missed(floor, missed):
    assert wellsettle.propose(_Search(("a", "b"), floor), ("W",), target=2.0, steps=10)["missed"] == missed


def test_search_stops_after_its_steps():
    found = wellsettle.propose(_Search(("b",)), ("W",), target=2.0, steps=0)
    assert found["steps"] == 0 and found["state"] == {"W": 2.0} and found["missed"] == ["b"]


def test_shrunk_drivers_predicted_slow_at_ss_cold():
    # fault driver_shrunk_4x: NPUSH, PPUSH, PSOURCE and PSOURCEB at a quarter of their width. The fault can
    # only be caught if the sizer predicts it outside 3 ns at ss and -40 C
    corner = kit.corner("ss_cold", LIMITS)
    drawn = DriverSizes()
    shrunk = replace(drawn, out_w=drawn.out_w / 4, p_source_w=drawn.p_source_w / 4, p_out_w=drawn.p_out_w / 4)
    clean = wellsettle.predict(corner)
    faulted = wellsettle.predict(corner, sizes=shrunk)
    assert faulted.settle > clean.settle
    assert faulted.settle > wellsettle.TARGET
