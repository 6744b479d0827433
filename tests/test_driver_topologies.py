import importlib.util
from pathlib import Path

import pytest

from reusablewellsizer import drivers, shifter

FOLDER = Path(__file__).resolve().parents[1] / "benches" / "studies" / "driver-topologies"


def _load(name):
    spec = importlib.util.spec_from_file_location(name.replace("-", "_"), FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drive = _load("drive")
points = _load("points")
replica = _load("replica_cascode")
mirror = _load("mirror_outputs")
current = _load("current_mode")
keeper = _load("coupled_keeper")
hybrid = _load("bootstrap_hybrid")
energy = _load("deselect_energy")

PRINTED = "i(vdn5) = 1.5e-08\ni(vsp5) = -2.95e-08\ni(vdn10) = -5.46e-05\ni(vsp10) = 1.51e-05\n"


def test_drive_currents_read():
    assert drive.currents(PRINTED) == pytest.approx((1.5e-8, 2.95e-8, 5.46e-5, 1.51e-5), rel=1e-12)


@pytest.mark.parametrize("text", [PRINTED.replace("i(vsp10) = 1.51e-05\n", ""),
                                  PRINTED.replace("1.51e-05", "nan-ish"),
                                  PRINTED + "i(vdn5) = 1e-08\n", ""])
def test_drive_currents_refused(text):
    with pytest.raises(ValueError):
        drive.currents(text)


def _figures(unswitched=0, dormant=0.5, selected=0.5):
    return {"unswitched": unswitched, "nw_selected_v": 1.0, "pw_selected_v": 0.0, "nw_dormant_v": 2.0,
            "pw_dormant_v": -1.0, "peak_oxide_v": 1.0, "dormant_power_pw": 1.0, "cells_tied_pw": 300.0,
            "dormant_budget_pw": 100.0, "dormant_over_budget": dormant, "selected_power_uw": 30.0,
            "pulse_energy_fj": 600.0, "selected_bias_ratio": selected}


def _summary(points_, results):
    return points.tables(points_, results, ["tt", "ss_cold", "ff_hot"])[-1]


def test_failed_bench_counts_four_edges():
    line = _summary([("tt", "1.0", "1.0"), ("ff_hot", "1.0", "1.0")], [(None, ""), (_figures(), "X")])
    assert line.startswith("points switched both ways 1 of 2, edges missed 4 of 8,")


def test_limits_are_inclusive_and_just_past_fails():
    at = _summary([("tt", "1.0", "1.0"), ("ff_hot", "1.0", "1.0")],
                  [(_figures(dormant=1.0, selected=1.0), "X"), (_figures(dormant=1.0001, selected=1.0001), "X")])
    assert "dormant power within budget at 1 of 4" in at and "selected bias within one pulse at 1 of 3" in at


def test_unbarred_corner_and_other_points_not_counted():
    line = _summary([("ss_cold", "1.0", "1.0"), ("tt", "0.8", "0.5")],
                    [(_figures(dormant=0.1), "X"), (_figures(unswitched=3, dormant=0.1), "X")])
    assert "edges missed 3 of 8" in line and "dormant power within budget at 0 of 4" in line
    assert "points switched both ways 1 of 2" in line


def test_replica_cascode_netlist_parses():
    devices = shifter.driver_devices(replica.drivers().netlist())
    names = {device.name for device in devices}
    assert {"XNPCAS", "XNBIAS", "XPNCAS", "XPBIAS", "XNPULL", "XPPUSH"} <= names


ALL = [(corner, vdd, pulse) for corner in ("tt", "ff_hot") for vdd in points.VDDS for pulse in points.PULSES]


def test_only_picks_named_points_in_order():
    assert points.chosen(ALL, ["ff_hot/0.8/2.0", "tt/1.0/0.5"]) == [("tt", "1.0", "0.5"), ("ff_hot", "0.8", "2.0")]
    assert points.chosen(ALL, []) == ALL


@pytest.mark.parametrize("only", [["tt/1.0/3.0"], ["tt/1.0"], ["nokit/1.0/1.0"], ["tt/1.0/1.0", "tt 1.0 1.0"]])
def test_only_refuses_unknown_points(only):
    with pytest.raises(ValueError, match="no point"):
        points.chosen(ALL, only)


def test_mirror_outputs_sets_sizes_of_each_type():
    sizes = drivers.sizes_with(["out_w=12", "hold_stack=2", "p_cas_kind=pfet", "p_cas_l=0.15"])
    assert (sizes.out_w, sizes.hold_stack, sizes.p_cas_kind, sizes.p_cas_l) == (12.0, 2, "pfet", 0.15)


@pytest.mark.parametrize("settings", [["nosize=1"], ["out_w"], ["out_w=wide"], ["hold_stack=1.5"]])
def test_mirror_outputs_refuses_garbled_sizes(settings):
    with pytest.raises(ValueError):
        drivers.sizes_with(settings)


def test_current_mode_netlist_parses():
    names = {device.name for device in shifter.driver_devices(current.drivers().netlist())}
    assert {"XNMIRROR", "XNB1P", "XPREF", "XPB2N", "XNPULL", "XPPUSH"} <= names


def test_capacitor_topologies_parse():
    names = {device.name for device in shifter.driver_devices(keeper.drivers(keeper.Sizes()))}
    assert {"XNKPH", "XNKPL", "XPKNB", "XNPULL", "XPPUSH"} <= names
    text = hybrid.netlist()
    assert {"XNPUSHB", "XPPULLB", "XPPRE"} <= {device.name for device in shifter.driver_devices(text)}
    assert "XCNGY ngy ku sky130_fd_pr__cap_mim_m3_1" in text


def _deselect_wave(end_retb=1.0):
    """1 uW throughout, and 10 uW more with retb low for the 100 ns after RS falls at 1.005 us."""
    fall = energy.RISE + energy.HOLD
    times = [0.0, fall, fall + 1e-9, fall + 100e-9, fall + 101e-9, fall + 1e-6]
    power = [1e-6, 1e-6, 11e-6, 11e-6, 1e-6, 1e-6]
    retb = [1.0, 1.0, 0.0, 0.0, 1.0, end_retb]
    return {"time": times, "power": power, "v(xd.retb)": retb, "v(vdd)": [1.0] * 6}


def test_deselect_energy_by_hand():
    # 10 uW over 99 ns plus two 1 ns ramps is 1.0 pJ, and retb is low from 1 ns to 100 ns after the fall
    found, dormant, length = energy.figures(_deselect_wave())
    assert found == pytest.approx(1.0e-12, rel=1e-9)
    assert dormant == pytest.approx(1e-6) and length == pytest.approx(99e-9)


def test_deselect_energy_refuses_an_open_one_shot_and_a_short_run():
    with pytest.raises(ValueError, match="not ended"):
        energy.figures(_deselect_wave(end_retb=0.0))
    wave = _deselect_wave()
    wave = {name: values[:-1] for name, values in wave.items()}
    with pytest.raises(ValueError, match="before"):
        energy.figures(wave)


@pytest.mark.parametrize("text", ["time power v(vdd)\n0 1 1\n1 1 1\n",
                                  "time power v(xd.retb) v(vdd)\n0 1 1 1\n1 nan 1 1\n",
                                  "time power v(xd.retb) v(vdd)\n0 1 1 1\n1 1 1\n", ""])
def test_deselect_wave_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        energy.read_wave(path)
