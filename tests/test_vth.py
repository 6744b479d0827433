import json
import re
from pathlib import Path

import pytest

from reusablewellsizer import kit, sizer, tables, vth
from reusablewellsizer.vth import Shift, Size, VthError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vth"
# the sizes that the prediction files of tests/cases/vth are written for
COMMITTED = {"pd": Size("nfet", 0.975, 0.15), "ax": Size("nfet", 0.71, 0.15), "pu": Size("pfet", 0.42, 0.15)}


# cell sizes

def test_sizes_of_committed_cell():
    sizes = sizer.read_sizes(ROOT / "data" / "sizes.json")
    expected = {role: Size(kind, getattr(sizes, f"{role}_w"), getattr(sizes, f"{role}_l"))
                for role, kind in (("pd", "nfet"), ("ax", "nfet"), ("pu", "pfet"))}
    assert vth.cell_sizes((ROOT / "cells" / "dlc6t.spice").read_text()) == expected


def test_sizes_of_extracted_cell():
    found = vth.cell_sizes((CASES / "extracted.spice").read_text())
    assert found == {"pd": Size("nfet", 1.02, 0.15), "ax": Size("nfet", 0.68, 0.15), "pu": Size("pfet", 0.42, 0.15)}


@pytest.mark.parametrize("name", ["no_pull_up.spice", "mixed.spice", "garbled.spice"])
def test_sizes_refused(name):
    with pytest.raises(VthError):
        vth.cell_sizes((CASES / name).read_text())


# shifts

def _values(pd=(0.70, 0.835), ax=(0.69, 0.83), pu=(0.74, 0.88)):
    return {f"vth_{role}_{index}": pair[index] for role, pair in (("pd", pd), ("ax", ax), ("pu", pu))
            for index in (0, 1)}


def test_error_by_hand():
    # |139.6 - 135.5| / 135.5 = 4.1 / 135.5 = 3.0258 %
    found = vth.shifts(_values(pd=(0.7, 0.8355)), {"pd": 0.1396, "ax": 0.14, "pu": 0.14})
    assert found[0].role == "pd"
    assert found[0].simulated == pytest.approx(0.1355, abs=1e-9)
    assert found[0].error_pct == pytest.approx(3.0258, abs=1e-3)


def test_low_prediction_counts():
    # predicted 90 mV against 100 mV simulated is 10 %, not -10 %
    assert Shift("ax", 0.100, 0.090).error_pct == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("predicted, expected", [(0.1251, 25.1), (0.1249, 24.9), (0.0749, 25.1)])
def test_either_side_of_limit(predicted, expected):
    assert Shift("pd", 0.100, predicted).error_pct == pytest.approx(expected, abs=1e-9)


def test_worst_in_either_order():
    small, large = Shift("pd", 0.100, 0.103), Shift("pu", 0.100, 0.120)
    assert vth.worst([small, large]) is large
    assert vth.worst([large, small]) is large
    found = vth.shifts(_values(pd=(0.70, 0.80), ax=(0.69, 0.79), pu=(0.74, 0.84)), {"pd": 0.12, "ax": 0.105, "pu": 0.1})
    assert vth.worst(found).role == "pd"
    found = vth.shifts(_values(pd=(0.70, 0.80), ax=(0.69, 0.79), pu=(0.74, 0.84)), {"pd": 0.1, "ax": 0.105, "pu": 0.12})
    assert vth.worst(found).role == "pu"


def test_falling_threshold_raises():
    with pytest.raises(VthError):
        vth.shifts(_values(ax=(0.69, 0.68)), {"pd": 0.1, "ax": 0.1, "pu": 0.1})


@pytest.mark.parametrize("values, prediction", [
    ({key: value for key, value in _values().items() if key != "vth_pu_1"}, {"pd": 0.1, "ax": 0.1, "pu": 0.1}),
    (_values(), {"pd": 0.1, "ax": 0.1}),
    ({**_values(), "vth_pd_1": float("nan")}, {"pd": 0.1, "ax": 0.1, "pu": 0.1}),
])
def test_missing_value_raises(values, prediction):
    with pytest.raises(VthError):
        vth.shifts(values, prediction)


def test_worst_of_nothing_raises():
    with pytest.raises(VthError):
        vth.worst([])


# prediction file

def test_prediction_read():
    assert vth.read_prediction(CASES / "prediction.json", "tt", COMMITTED) == {"pd": 0.14, "ax": 0.142, "pu": 0.1421}
    # 0.984 um lies within 1 % of 0.975 um
    assert vth.read_prediction(CASES / "pull_down_near.json", "tt", COMMITTED)["pd"] == 0.14


@pytest.mark.parametrize("name, corner", [("absent.json", "tt"), ("not_json.json", "tt"), ("prediction.json", "ss_cold"),
                                          ("wrong_vsb.json", "tt"), ("garbled_entry.json", "tt"),
                                          ("pull_down_wide.json", "tt")])
def test_prediction_refused(name, corner):
    with pytest.raises(VthError):
        vth.read_prediction(CASES / name, corner, COMMITTED)


def test_prediction_corner_not_a_table():
    with pytest.raises(VthError):
        vth.read_prediction(CASES / "corner_list.json", "tt", COMMITTED)


# bench

def _arguments(folder, netlist=ROOT / "cells" / "dlc6t.spice", prediction=CASES / "prediction.json"):
    return ["--netlist", str(netlist), "--header", str(folder / "header.spice"), "--corner", "tt",
            "--folder", str(folder / "run"), "--prediction", str(prediction)]


def test_missing_netlist_fails(tmp_path, capsys):
    assert vth.main(_arguments(tmp_path, netlist=tmp_path / "absent.spice")) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("error:")


def test_bench_at_tt(tmp_path, capsys):
    corner = kit.corner("tt", ROOT / kit.LIMITS)
    (tmp_path / "header.spice").write_text(kit.model_section(corner) + ".option gmin=1e-15\n.temp 25\n")
    sizes = sizer.read_sizes(ROOT / "data" / "sizes.json")
    prediction = sizer.shift_prediction(tables.load("tt", ROOT / "data" / "calibration"), sizes)
    (tmp_path / "prediction.json").write_text(json.dumps({"note": sizer.GENERATOR, "vsb": sizer.REVERSE_BIAS,
                                                          "corners": {"tt": prediction}}, indent=2) + "\n")

    assert vth.main(_arguments(tmp_path, prediction=tmp_path / "prediction.json")) == 0
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in capsys.readouterr().out.splitlines())
    names = [f"{figure}_{role}_{unit}" for role in ("n", "ax", "p")
             for figure, unit in (("shift", "mv"), ("predicted", "mv"), ("error", "pct"))]
    assert sorted(figures) == sorted(names + ["shift_error_pct"])
    assert float(figures["predicted_n_mv"]) == pytest.approx(prediction["pd"]["shift"] * 1e3, abs=1e-3)
    assert float(figures["shift_error_pct"]) == max(float(figures[f"error_{role}_pct"]) for role in ("n", "ax", "p"))
    # ngspice 45 at tt gives 136 to 137 mV for each device, 3 to 5 % from the prediction
    assert 100 < float(figures["shift_n_mv"]) < 200
    assert float(figures["shift_error_pct"]) < 25


def test_bench_against_a_second_deck(tmp_path, capsys):
    # a separate deck (nfet 1.02/0.15 and pfet 0.42/0.15 at tt, 100 nA x W/L at 50 mV, 1 mV steps) gave
    # VTH 0.6933236 and 0.8288031 V for the nfet, a shift of 135.48 mV, and 0.7445704 and 0.8807661 V for
    # the pfet, 136.20 mV
    corner = kit.corner("tt", ROOT / kit.LIMITS)
    (tmp_path / "header.spice").write_text(kit.model_section(corner) + ".option gmin=1e-15\n.temp 25\n")
    sizes = sizer.BitcellSizes(1.02, 0.15, 0.68, 0.15, 0.42, 0.15)
    prediction = sizer.shift_prediction(tables.load("tt", ROOT / "data" / "calibration"), sizes)
    (tmp_path / "prediction.json").write_text(json.dumps({"vsb": sizer.REVERSE_BIAS, "corners": {"tt": prediction}}))

    assert vth.main(_arguments(tmp_path, netlist=CASES / "extracted.spice", prediction=tmp_path / "prediction.json")) == 0
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in capsys.readouterr().out.splitlines())
    assert float(figures["shift_n_mv"]) == pytest.approx(135.48, abs=0.5)
    assert float(figures["shift_p_mv"]) == pytest.approx(136.20, abs=0.5)
