import csv
import math
import re
from pathlib import Path

import numpy as np
import pytest

from reusablewellsizer import calibrate, kit
from reusablewellsizer.calibrate import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calibrate"
TABLES = ROOT / "data" / "calibration"


# deck

def test_deck_holds_every_size_four_times():
    text = calibrate.deck(kit.corner("tt", ROOT / kit.LIMITS))
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 4 * len(calibrate.sizes())
    for kind, length, width in calibrate.sizes():
        tag = calibrate._tag(kind, length, width)
        own = [words for words in instances if words[0][3:] == tag]
        assert sorted(words[0][:2] for words in own) == ["xf", "xj", "xl", "xs"]
        for words in own:
            assert words[5] == calibrate.MODELS[kind]
            assert f"w={width:g}" in words and f"l={length:g}" in words
            # contacted ends as the cells draw them
            assert f"ad={width * 0.29:.6g}" in words and f"pd={2 * (width + 0.29):.6g}" in words


def test_deck_sweeps_four_biases_in_one_process():
    text = calibrate.deck(kit.corner("tt", ROOT / kit.LIMITS))
    lines = text.splitlines()
    assert ".option gmin=1e-15" in lines
    assert ".temp 25" in lines
    assert lines.count(".control") == 1 and lines.count(".endc") == 1 and lines.count(".end") == 1

    control = lines[lines.index(".control"):lines.index(".endc")]
    steps = [index for index, line in enumerate(control) if line.startswith("alterparam")]
    assert [control[index] for index in steps] == ["alterparam vsb=0", "alterparam vsb=0.25",
                                                   "alterparam vsb=0.5", "alterparam vsb=1"]
    for index in steps:
        assert control[index + 1] == "reset"
        assert control[index + 2] == "dc vg 0 1.8 0.002"
    written = [line.split()[1] for line in control if line.startswith("wrdata")]
    assert written == [f"sweep_b{index}.txt" for index in range(4)]


# sweeps

def test_read_sweep_by_name():
    sweep = calibrate.read_sweep(CASES / "sweep_hand.txt")
    assert list(sweep) == ["v-sweep", "il_a", "is_a"]
    assert sweep["is_a"][1] == pytest.approx(2e-8, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["sweep_missing.txt", "sweep_empty.txt", "sweep_garbled.txt",
                                  "sweep_nan.txt", "sweep_falling.txt"])
def test_read_sweep_refuses(name):
    with pytest.raises(CalibrationError):
        calibrate.read_sweep(CASES / name)


def test_crossing_by_hand():
    # log interpolation between 1e-8 A at 0.5 V and 1e-6 A at 0.6 V:
    # share = (ln 1e-7 - ln 1e-8) / (ln 1e-6 - ln 1e-8) = 1/2, so 0.5 + 0.5 x 0.1 = 0.55 V
    gate = np.array([0.4, 0.5, 0.6, 0.7])
    current = np.array([1e-10, 1e-8, 1e-6, 1e-5])
    assert calibrate.crossing(gate, current, 1e-7, "hand") == pytest.approx(0.55, abs=1e-12)


@pytest.mark.parametrize("current", [[1e-10, 1e-9, 2e-9, 5e-8], [2e-7, 1e-6, 1e-5, 1e-4]])
def test_crossing_refuses(current):
    with pytest.raises(CalibrationError):
        calibrate.crossing(np.array([0.4, 0.5, 0.6, 0.7]), np.array(current), 1e-7, "case")


def test_weak_inversion_by_hand():
    # 2e-11 A at 0.1 V rising one decade per 80 mV: at VTH = 0.5 V, 2e-11 x 10^(0.4/0.08) = 2e-6 A
    # vT = 8.617333e-5 x 298.15 = 25.6926 mV, 1 - exp(-0.05/0.0256926) = 1 - 0.142837 = 0.857163
    # I0 = 2e-6 / (2 um x 0.857163) = 1.166640e-6 A/um
    gate = np.arange(0, 601) * 1e-3
    channel = 2e-11 * 10 ** ((gate - 0.1) / 0.08)
    slope, i0 = calibrate.weak_inversion(gate, channel, 0.5, 2.0, 0.05, 25, "hand")
    assert slope == pytest.approx(0.080, rel=1e-9, abs=0)
    assert i0 == pytest.approx(1.166640e-6, rel=1e-5, abs=0)


def test_weak_inversion_needs_points():
    # 9 points of 10 mV up to VTH - 0.1 V = 0.08 V
    gate = np.arange(0, 61) * 1e-2
    channel = 2e-11 * 10 ** ((gate - 0.1) / 0.08)
    with pytest.raises(CalibrationError):
        calibrate.weak_inversion(gate, channel, 0.18, 1.0, 1.0, 25, "short")


# tables

def _synthetic_sweeps(folder, device):
    """Exponential currents crossing the target exactly at 0.5 + 0.05 per bias step (linear drain) and
    50 mV lower (saturated drain)."""
    kind, length, width = device
    tag = calibrate._tag(kind, length, width)
    target = calibrate.THRESHOLD_CURRENT * width / length
    gate = np.arange(0, 901) * calibrate.SWEEP_STEP
    for index in range(len(calibrate.BIASES)):
        threshold = 0.5 + 0.05 * index
        columns = {"v-sweep": gate,
                   f"il_{tag}": target * 10 ** ((gate - threshold) / 0.08),
                   f"is_{tag}": target * 10 ** ((gate - threshold + 0.05) / 0.08),
                   f"ib_{tag}": np.full_like(gate, 3e-15),
                   f"if_{tag}": np.full_like(gate, 2e-15),
                   f"ij_{tag}": np.full_like(gate, 2e-15)}
        rows = [" ".join(f"{value:.12e}" for value in values) for values in zip(*columns.values())]
        (folder / calibrate.SWEEP_FILE.format(index=index)).write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")


def test_dormant_bias_has_no_threshold(tmp_path):
    device = ("nfet", 0.15, 1.0)
    _synthetic_sweeps(tmp_path, device)
    rows = calibrate.rows_from_sweeps(tmp_path, kit.corner("tt", ROOT / kit.LIMITS), [device])
    assert [row.vsb for row in rows] == [0.0, 0.25, 0.5, 1.0]
    assert [row.vth for row in rows[:3]] == pytest.approx([0.5, 0.55, 0.6], abs=1e-9)
    assert math.isnan(rows[3].vth)

    path = calibrate.write_table(tmp_path / "tt.csv", rows)
    records = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    assert [record["vth"] for record in records] == ["0.5", "0.55", "0.6", ""]


def test_committed_tables_have_no_dormant_threshold():
    names = [corner.name for corner in calibrate.calibration_corners(ROOT / kit.LIMITS)]
    assert len(names) == 9
    for path in (calibrate.table_path(TABLES, name) for name in names):
        rows = calibrate.read_table(path)
        assert all(math.isnan(row.vth) for row in rows if row.vsb == 1.0), path
        assert all(math.isfinite(row.vth) for row in rows if row.vsb != 1.0), path


def test_table_round_trip(tmp_path):
    rows = calibrate.read_table(CASES / "hand.csv")
    path = calibrate.write_table(tmp_path / "hand.csv", rows)
    assert path.read_text().startswith("# generated by `wellsizer calibrate`")
    again = calibrate.read_table(path)
    assert len(again) == len(rows) == 8
    for first, second in zip(rows, again):
        for name, value in vars(first).items():
            if isinstance(value, str):
                assert getattr(second, name) == value
            elif math.isnan(value):
                assert math.isnan(getattr(second, name))
            else:
                assert getattr(second, name) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["table_missing.csv", "table_header.csv", "table_garbled.csv",
                                  "table_kind.csv", "table_blank_vth.csv"])
def test_read_table_refuses(name):
    with pytest.raises(CalibrationError):
        calibrate.read_table(CASES / name)
