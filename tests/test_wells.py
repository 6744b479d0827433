import json
import shutil
from pathlib import Path

import pytest

from reusablewellsizer import kit, row_bench, wells
from reusablewellsizer.row_bench import Row, Waveform
from reusablewellsizer.shifter import ShifterError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wells"
NETLIST = ROOT / "cells" / "dlc_row8_drv.spice"
NS = 1e-9


# synthetic waveforms

def _pwl(points):
    """A function of time through (ns, V) points, flat beyond both ends."""
    def value(time):
        time /= NS
        if time <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if time <= t1:
                return v0 + (time - t0) / (t1 - t0) * (v1 - v0)
        return points[-1][1]
    return value


EDGES = [(0, 0.0), (5.0, 0.0), (5.1, 1.0), (25.1, 1.0), (25.2, 0.0)]
# NW reaches VDD + 0.1 V at 6 + 0.9 x 2 = 7.8 ns and is back within 0.1 V of VNWELL at 27 + 0.9 x 10 = 36 ns
NW = [(0, 2.0), (6.0, 2.0), (8.0, 1.0), (27.0, 1.0), (37.0, 2.0)]
# PW reaches VSS - 0.1 V at 6.9 ns and is back at 27.8 ns
PW = [(0, -1.0), (6.0, -1.0), (7.0, 0.0), (26.0, 0.0), (28.0, -1.0)]
CELLS = (("q0", "qb0"), ("q1", "qb1"))


def _synthetic(nw=NW, pw=PW, q1=((0, 1.0),), end=100.0, pulse=1.0, extra=None):
    corners = sorted({time for points in (EDGES, nw, pw, q1) for time, _ in points} | {end})
    times = sorted({round(index * 0.1, 9) for index in range(int(end * 10) + 1)} | set(corners))
    shapes = {"rs": EDGES, "wl": EDGES, "nw": nw, "pw": pw, "vdd": [(0, 1.0)], "vss": [(0, 0.0)],
              "vnwell": [(0, 1.0 + pulse)], "vpwell": [(0, -pulse)], "q0": [(0, 0.0)], "qb0": [(0, 1.0)],
              "q1": q1, "qb1": [(time, 1.0 - value) for time, value in q1]}
    shapes.update(extra or {})
    voltages = {name: [_pwl(points)(time * NS) for time in times] for name, points in shapes.items()}
    return Waveform([time * NS for time in times], voltages, Row((), (), {}, CELLS), 1.0, pulse)


# settling and return by hand

def test_settling_by_hand():
    found, notes = wells.figures(_synthetic(), 2.0)
    # WL's midpoint is at 5.05 ns, so NW settles 7.8 - 5.05 = 2.75 ns and PW 6.9 - 5.05 = 1.85 ns after it
    assert found["nw_settle_ns"] == pytest.approx(2.75, abs=1e-6)
    assert found["pw_settle_ns"] == pytest.approx(1.85, abs=1e-6)
    assert found["settle_ns"] == pytest.approx(2.75, abs=1e-6)
    # RS's midpoint is at 25.15 ns, so NW is back 36 - 25.15 = 10.85 ns and PW 27.8 - 25.15 = 2.65 ns after it
    assert found["nw_return_ns"] == pytest.approx(10.85, abs=1e-6)
    assert found["pw_return_ns"] == pytest.approx(2.65, abs=1e-6)
    assert found["return_ns"] == pytest.approx(10.85, abs=1e-6)
    assert found["flips"] == 0
    # |2.0 - 2.75| / 2.75 = 27.27 %
    assert found["settle_error_pct"] == pytest.approx(27.2727, abs=1e-3)
    assert notes == []


def test_band_follows_the_pulse():
    # a 2.0 V pulse: NW from 3.0 V to 1.0 V over 2 ns, within 0.2 V of VDD at 6 + 0.9 x 2 = 7.8 ns
    nw = [(0, 3.0), (6.0, 3.0), (8.0, 1.0), (27.0, 1.0), (37.0, 3.0)]
    pw = [(0, -2.0), (6.0, -2.0), (7.0, 0.0), (26.0, 0.0), (28.0, -2.0)]
    found, _ = wells.figures(_synthetic(nw=nw, pw=pw, pulse=2.0), 2.0)
    assert found["nw_settle_ns"] == pytest.approx(2.75, abs=1e-6)
    assert found["pw_return_ns"] == pytest.approx(2.65, abs=1e-6)


@pytest.mark.parametrize("settled, over", [(3.001, True), (2.999, False)])
def test_either_side_of_the_settling_limit(settled, over):
    # the ramp of 1.0 V from 6 ns crosses the band at 6 + 0.9 D = 5.05 + settled
    length = (5.05 + settled - 6.0) / 0.9
    nw = [(0, 2.0), (6.0, 2.0), (6.0 + length, 1.0), (27.0, 1.0), (37.0, 2.0)]
    found, _ = wells.figures(_synthetic(nw=nw), 2.0)
    assert found["settle_ns"] == pytest.approx(settled, abs=1e-6)
    assert (found["settle_ns"] > 3.0) == over


@pytest.mark.parametrize("slow", ["nw", "pw"])
def test_slower_well_sets_the_figure(slow):
    late = {"nw": [(0, 2.0), (6.0, 2.0), (10.0, 1.0), (27.0, 1.0), (37.0, 2.0)],
            "pw": [(0, -1.0), (6.0, -1.0), (10.0, 0.0), (26.0, 0.0), (28.0, -1.0)]}
    early = {"nw": [(0, 2.0), (6.0, 2.0), (7.0, 1.0), (27.0, 1.0), (37.0, 2.0)], "pw": PW}
    shapes = {well: (late if well == slow else early)[well] for well in ("nw", "pw")}
    found, _ = wells.figures(_synthetic(**shapes), 2.0)
    # the slow ramp takes 4 ns and crosses at 6 + 3.6 = 9.6 ns, 4.55 ns after WL's midpoint
    assert found[f"{slow}_settle_ns"] == pytest.approx(4.55, abs=1e-6)
    assert found["settle_ns"] == pytest.approx(4.55, abs=1e-6)
    other = "pw" if slow == "nw" else "nw"
    assert found[f"{other}_settle_ns"] < 4.55


@pytest.mark.parametrize("slow", ["nw", "pw"])
def test_later_return_sets_the_figure(slow):
    late = {"nw": [(0, 2.0), (6.0, 2.0), (8.0, 1.0), (30.0, 1.0), (40.0, 2.0)],
            "pw": [(0, -1.0), (6.0, -1.0), (7.0, 0.0), (30.0, 0.0), (40.0, -1.0)]}
    early = {"nw": [(0, 2.0), (6.0, 2.0), (8.0, 1.0), (26.0, 1.0), (27.0, 2.0)], "pw": PW}
    shapes = {well: (late if well == slow else early)[well] for well in ("nw", "pw")}
    found, _ = wells.figures(_synthetic(**shapes), 2.0)
    # back at 30 + 9 = 39 ns, 13.85 ns after RS's midpoint
    assert found["return_ns"] == pytest.approx(13.85, abs=1e-6)
    assert found[f"{slow}_return_ns"] == pytest.approx(13.85, abs=1e-6)


@pytest.mark.parametrize("well", ["nw", "pw"])
def test_well_that_never_settles(well):
    # stuck halfway for the whole hold, then back
    stuck = {"nw": [(0, 2.0), (6.0, 2.0), (8.0, 1.5), (27.0, 1.5), (37.0, 2.0)],
             "pw": [(0, -1.0), (6.0, -1.0), (7.0, -0.5), (26.0, -0.5), (28.0, -1.0)]}[well]
    found, notes = wells.figures(_synthetic(**{well: stuck}), 2.0)
    assert found[f"{well}_settle_ns"] >= row_bench.HOLD / NS
    assert found["settle_ns"] >= row_bench.HOLD / NS
    assert any("does not settle" in note and note.startswith(well.upper()) for note in notes)
    assert "settle_error_pct" not in found
    assert any(note.startswith("settle_error_pct is not measured") for note in notes)


def test_well_that_settles_late_in_the_hold():
    # within the band 1 ns before RS falls: a figure below the hold, and no note
    nw = [(0, 2.0), (6.0, 2.0), (24.0, 1.05), (27.0, 1.0), (37.0, 2.0)]
    found, notes = wells.figures(_synthetic(nw=nw), 2.0)
    assert 18.0 < found["nw_settle_ns"] < row_bench.HOLD / NS
    assert notes == []
    assert found["settle_error_pct"] == pytest.approx(100 * abs(2.0 - found["settle_ns"]) / found["settle_ns"])


@pytest.mark.parametrize("well", ["nw", "pw"])
def test_well_that_never_returns(well):
    stuck = {"nw": [(0, 2.0), (6.0, 2.0), (8.0, 1.0)], "pw": [(0, -1.0), (6.0, -1.0), (7.0, 0.0)]}[well]
    found, notes = wells.figures(_synthetic(**{well: stuck}), 2.0)
    assert found[f"{well}_return_ns"] == pytest.approx(100.0 - 25.15, abs=1e-6)
    assert found["return_ns"] == pytest.approx(100.0 - 25.15, abs=1e-6)
    assert any("not back" in note and note.startswith(well.upper()) for note in notes)


def test_return_that_leaves_again_counts_the_last_exit():
    # back at 36 ns, out again from 50 to 60 ns and back within the band at 59 ns
    nw = NW + [(50.0, 2.0), (55.0, 1.5), (60.0, 2.0)]
    found, _ = wells.figures(_synthetic(nw=nw), 2.0)
    # 55 + 5 x 0.8 = 59 ns
    assert found["nw_return_ns"] == pytest.approx(59.0 - 25.15, abs=1e-6)


def test_well_not_dormant_at_the_start():
    pw = [(0, -0.7), (6.0, -0.7), (7.0, 0.0), (26.0, 0.0), (28.0, -1.0)]
    found, notes = wells.figures(_synthetic(pw=pw), 2.0)
    assert found["pw_settle_ns"] >= row_bench.HOLD / NS
    assert any(note.startswith("PW starts at -0.700 V") for note in notes)


def test_settle_refuses_an_empty_window():
    with pytest.raises(ShifterError):
        wells.settle([0.0, 1.0, 2.0], [1.0, 0.0, 0.0], 0.1, 1.0, 1.0)


def test_missing_edge_fails():
    wave = _synthetic(extra={"wl": [(0, 0.0)]})
    with pytest.raises(ShifterError, match="never rises"):
        wells.figures(wave, 2.0)


# flipped cells

def test_flipped_cell_counts():
    found, _ = wells.figures(_synthetic(q1=[(0, 1.0), (10.0, 1.0), (10.5, 0.0)]), 2.0)
    assert found["flips"] == 1


def test_pattern_missing_at_the_start_fails():
    with pytest.raises(ShifterError, match="cell 1 does not hold Q high"):
        wells.figures(_synthetic(q1=[(0, 0.0)]), 2.0)


# prediction

def test_prediction_read():
    assert wells.read_prediction(CASES / "prediction.json", "ss_cold") == 3.0


@pytest.mark.parametrize("text, corner, message", [
    (None, "tt", "no such file"),
    ("{corners", "tt", "not JSON"),
    ('{"tt": {"settle_ns": 1.0}}', "tt", "no table of corners"),
    ('{"corners": {"tt": {"settle_ns": 1.0}}}', "ss_cold", "no prediction for corner ss_cold"),
    ('{"corners": {"tt": {"return_ns": 1.0}}}', "tt", "has no settle_ns"),
    ('{"corners": {"tt": {"settle_ns": "fast"}}}', "tt", "not a positive number"),
    ('{"corners": {"tt": {"settle_ns": 0}}}', "tt", "not a positive number"),
    ('{"corners": {"tt": {"settle_ns": true}}}', "tt", "not a positive number"),
])
def test_prediction_refused(tmp_path, text, corner, message):
    path = tmp_path / "wells.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ShifterError, match=message):
        wells.read_prediction(path, corner)


@pytest.mark.parametrize("predicted, expected", [(1.251, 25.1), (1.249, 24.9), (0.749, 25.1), (0.751, 24.9)])
def test_error_either_side_of_limit(predicted, expected):
    assert wells.error_pct(predicted, 1.0) == pytest.approx(expected, abs=1e-9)


def test_error_of_no_settling_time_fails():
    with pytest.raises(ShifterError):
        wells.error_pct(1.0, 0.0)


# supplies

class _Given:
    def __init__(self, vdd="1.0", pulse=None):
        self.vdd, self.pulse = vdd, pulse


@pytest.mark.parametrize("pulse, environment, expected", [
    ("0.5", {"SIGNOFF_VNWELL": "2.0", "SIGNOFF_VPWELL": "-1.0"}, 0.5),
    (None, {"SIGNOFF_VNWELL": "2.0", "SIGNOFF_VPWELL": "-1.0"}, 1.0),
    (None, {"SIGNOFF_VNWELL": "3.0", "SIGNOFF_VPWELL": "-2.0"}, 2.0),
])
def test_pulse_from_option_or_rails(pulse, environment, expected):
    assert row_bench.supplies(_Given(pulse=pulse), environment) == (1.0, expected)


@pytest.mark.parametrize("vdd, environment, message", [
    ("1.0", {}, "no pulse given"),
    ("1.0", {"SIGNOFF_VNWELL": "2.0"}, "no pulse given"),
    ("1.0", {"SIGNOFF_VNWELL": "2.0", "SIGNOFF_VPWELL": "-0.5"}, "which differ"),
    ("0.8", {"SIGNOFF_VNWELL": "2.0", "SIGNOFF_VPWELL": "-1.0"}, "which differ"),
    ("1.0", {"SIGNOFF_VNWELL": "two", "SIGNOFF_VPWELL": "-1.0"}, "must be numbers"),
    ("1.0", {"SIGNOFF_VNWELL": "1.0", "SIGNOFF_VPWELL": "0.0"}, "must be positive"),
])
def test_pulse_refused(vdd, environment, message):
    with pytest.raises(ShifterError, match=message):
        row_bench.supplies(_Given(vdd=vdd), environment)


# netlist

def test_committed_row():
    row = row_bench.row_of(NETLIST.read_text())
    assert len(row.devices) == 46
    assert row.cells == tuple((f"xdut.xrow.q{index}", f"xdut.xrow.qb{index}") for index in range(8))
    assert row.nets["NW"] == "nw" and row.nets["VNWELL"] == "vnwell" and row.nets["nd"] == "xdut.xdrv.nd"
    assert row.ports[:4] == ("rs", "rbball", "vnwell", "vpwell") and row.ports[-5:] == ("wl", "vdd", "vss", "nw", "pw")


def test_deck_holds_the_pattern_and_the_bitlines():
    text = NETLIST.read_text()
    deck = row_bench.deck("* header", text, row_bench.row_of(text), 1.0, 1.0, "* load")
    assert ".ic v(xdut.xrow.q0)=0 v(xdut.xrow.qb0)=1 v(xdut.xrow.q1)=1 v(xdut.xrow.qb1)=0" in deck
    assert "v(nw)=2 v(pw)=-1" in deck
    assert "vblb7 blb7 0 1" in deck and "vbl0 bl0 0 1" in deck
    assert "vrs rs 0 pwl(0 0 5e-09 0 5.1e-09 1 2.51e-08 1 2.52e-08 0)" in deck
    assert "vwl wl 0 pwl(0 0 5e-09 0 5.1e-09 1 2.51e-08 1 2.52e-08 0)" in deck
    assert deck.count("\n.end\n") == 1 and deck.splitlines()[0] == "word-line pulse of dlc_row8_drv"


def _replace(old, new, count=1):
    text = NETLIST.read_text()
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("text, message", [
    (_replace(".subckt dlc_row8_drv", ".subckt other_row"), "no subcircuit dlc_row8_drv"),
    (_replace("Xdrv RS RBBALL NW PW VDD VSS VNWELL VPWELL dlc_welldrv",
              "Xdrv RS RBBALL NW PW VDD VSS VNWELL VPWELL dlc_welldrv\nXdrv2 RS RBBALL NW PW VDD VSS VNWELL VPWELL dlc_welldrv"),
     "places dlc_welldrv 2 times"),
    (_replace("Xdrv RS RBBALL NW PW VDD VSS VNWELL VPWELL dlc_welldrv", "Xdrv RS RBBALL NW PW VDD VSS VNWELL dlc_welldrv"),
     "with 7 nets"),
    (_replace("BL7 BLB7 WL VDD VSS NW PW\nXrow", "BL7 BLB7 WL VDD VSS NW PW EXTRA\nXrow"), "neither rails nor bitlines"),
    (_replace(".subckt dlc_row8_drv RS RBBALL", ".subckt dlc_row8_drv RS"), "no port RBBALL"),
    (_replace("XNPUSH VDD nd NW NW sky130_fd_pr__pfet_01v8", "RNPUSH VDD nd"), "no kit device line"),
    ("", "no subcircuit"),
])
def test_netlist_refused(text, message):
    with pytest.raises(ShifterError, match=message):
        row_bench.row_of(text)


# command line

def _clear(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PULSE", "SIGNOFF_CORNER",
                 "SIGNOFF_VNWELL", "SIGNOFF_VPWELL"):
        monkeypatch.delenv(name, raising=False)


def _options(folder, **changes):
    (folder / "header.spice").write_text("* header\n")
    options = {"--netlist": str(NETLIST), "--header": str(folder / "header.spice"), "--folder": str(folder / "run"),
               "--vdd": "1.0", "--pulse": "1.0", "--corner": "tt", "--prediction": str(CASES / "prediction.json")}
    options.update(changes)
    return [word for name, value in options.items() if value is not None for word in (name, value)]


@pytest.mark.parametrize("missing", ["--netlist", "--header", "--folder", "--vdd", "--corner"])
def test_missing_option_fails(tmp_path, monkeypatch, capsys, missing):
    _clear(monkeypatch)
    assert wells.main(_options(tmp_path, **{missing: None})) == 2
    assert capsys.readouterr().err.startswith("error:")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("changes", [
    {"--vdd": "high"},
    {"--pulse": None},
    {"--corner": "nokit"},
    {"--prediction": "absent.json"},
    {"--netlist": "absent.spice"},
    {"--netlist": str(CASES / "prediction.json")},
])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, changes):
    _clear(monkeypatch)
    assert wells.main(_options(tmp_path, **changes)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("error:")
    assert not (tmp_path / "run" / "pulse" / "wave.txt").exists()


# one real run

def test_real_run_at_tt(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _clear(monkeypatch)
    monkeypatch.setenv("SIGNOFF_VNWELL", "2.0")
    monkeypatch.setenv("SIGNOFF_VPWELL", "-1.0")
    options = _options(tmp_path, **{"--pulse": None})
    (tmp_path / "header.spice").write_text(kit.model_section(kit.corner("tt", ROOT / "signoff" / "dlc8x8.limits.toml")))
    assert wells.main(options) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    found = {name: float(value) for name, value in printed.items()}
    assert found["flips"] == 0
    assert found["settle_ns"] == max(found["nw_settle_ns"], found["pw_settle_ns"])
    # both wells reach their selected level and come back within the run
    assert abs(found["nw_selected_v"] - 1.0) < 0.1 and abs(found["pw_selected_v"]) < 0.1
    assert 0 < found["settle_ns"] < row_bench.HOLD / NS
    assert 0 < found["return_ns"] < row_bench.AFTER / NS
    assert found["predicted_settle_ns"] == json.loads((CASES / "prediction.json").read_text())["corners"]["tt"]["settle_ns"]


# corner table of the row pulse study

def _corners_study():
    import importlib.util

    path = ROOT / "benches" / "studies" / "row-pulse" / "corners.py"
    spec = importlib.util.spec_from_file_location("row_pulse_corners", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_failed_run_is_printed_as_failed():
    corners = _corners_study()
    results = {"tt": ({"peak_v": 1.035, "nw_overshoot_v": 0.147, "pw_overshoot_v": 0.0067}, ["note"], 5.4),
               "ss_cold": (None, ["error: pulse: ngspice failed"], 1.0)}
    lines = corners.table("stress", ["tt", "ss_cold"], results)
    assert lines[2] == "| tt | 1.035 | 0.147 | 0.0067 | 5.4 |"
    assert lines[3] == "| ss_cold | failed | failed | failed | 1.0 |"
    assert lines[-1] == "ss_cold: error: pulse: ngspice failed"
