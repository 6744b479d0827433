import math
from pathlib import Path

import pytest

from reusablewellsizer import shifter
from reusablewellsizer.shifter import ShifterError, Terminals

ROOT = Path(__file__).resolve().parents[1]
PORTS = " ".join(shifter.DRIVER_PORTS)
RISE = 5e-9
FALL = RISE + 1e-6
STOP = RISE + 2e-6


# switched levels

@pytest.mark.parametrize("level, expected", [(0.599, 0), (0.601, 1), (0.401, 0), (0.399, 1)])
def test_either_side_of_band(level, expected):
    assert shifter.unswitched({"nw": level}, {"nw": 0.5}, 1.0) == expected


def test_every_edge_counts():
    levels = {"nw_selected": 1.8, "pw_selected": 0.5, "nw_dormant": 2.0, "pw_dormant": -1.0}
    targets = {"nw_selected": 1.8, "pw_selected": 0.0, "nw_dormant": 2.8, "pw_dormant": -1.0}
    assert shifter.unswitched(levels, targets, 1.0) == 2


@pytest.mark.parametrize("levels, targets, span", [
    ({"nw": 0.5}, {"nw": 0.5}, 0.0),
    ({"nw": 0.5}, {"nw": 0.5}, -1.0),
    ({"nw": 0.5}, {"nw": 0.5}, math.nan),
    ({"nw": 0.5}, {"pw": 0.5}, 1.0),
    ({"nw": 0.5, "pw": 0.0}, {"nw": 0.5}, 1.0),
    ({"nw": math.nan}, {"nw": 0.5}, 1.0),
])
def test_unswitched_refused(levels, targets, span):
    with pytest.raises(ShifterError):
        shifter.unswitched(levels, targets, span)


# dormant budget

@pytest.mark.parametrize("tied, reverse, expected", [
    # r = 100, so C/3 binds
    (300.0, 3.0, 100.0),
    # r = 3, so both terms give 300 x (2/3 - 1/3)
    (300.0, 100.0, 100.0),
    # r = 2 gives 300 x (2/3 - 1/2)
    (300.0, 150.0, 50.0),
    # r = 1 gives 300 x (2/3 - 1)
    (300.0, 300.0, -100.0),
])
def test_budget_by_hand(tied, reverse, expected):
    assert shifter.dormant_budget(tied, reverse) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("tied, reverse", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -1.0), (math.nan, 1.0)])
def test_budget_refused(tied, reverse):
    with pytest.raises(ShifterError):
        shifter.dormant_budget(tied, reverse)


# peak oxide voltage

def _voltages():
    return {"g1": [0.0, 1.0, 1.8], "d1": [0.0, 0.0, 0.0], "s1": [0.0, 0.5, 1.0],
            "g2": [0.0, 0.0, 0.0], "d2": [0.0, 0.5, 1.2], "s2": [0.0, 2.5, 0.0]}


def test_larger_peak_in_either_order():
    small, large = Terminals("xsmall", "d1", "g1", "s1"), Terminals("xlarge", "d2", "g2", "s2")
    assert shifter.peak_oxide([small, large], _voltages()) == (pytest.approx(2.5, abs=1e-12), "xlarge")
    assert shifter.peak_oxide([large, small], _voltages()) == (pytest.approx(2.5, abs=1e-12), "xlarge")


def test_gate_to_drain_peak():
    peak, device = shifter.peak_oxide([Terminals("x1", "d1", "g1", "s1")], _voltages())
    assert (peak, device) == (pytest.approx(1.8, abs=1e-12), "x1")


def test_gate_to_source_peak():
    voltages = {"g": [0.0, 1.0], "d": [0.0, 0.8], "s": [0.0, -1.5]}
    assert shifter.peak_oxide([Terminals("x1", "d", "g", "s")], voltages) == (pytest.approx(2.5, abs=1e-12), "x1")


def test_negative_difference_counts():
    voltages = {"g": [0.0, -2.2], "d": [0.0, 0.0], "s": [0.0, -1.0]}
    assert shifter.peak_oxide([Terminals("x1", "d", "g", "s")], voltages)[0] == pytest.approx(2.2, abs=1e-12)


def test_missing_net_raises():
    with pytest.raises(ShifterError):
        shifter.peak_oxide([Terminals("x1", "d1", "g1", "absent")], _voltages())


# waveform file

def _wave(path, rows, header="time v(nw) power"):
    path.write_text(header + "\n" + "".join(f" {row}\n" for row in rows))
    return path


def _rows(count=10):
    return [f"{index * 1e-9:e} {0.1 * index:e} {-1e-6:e}" for index in range(count)]


def test_wave_read(tmp_path):
    found = shifter.read_wave(_wave(tmp_path / "wave.txt", _rows()), ["v(nw)", "power"])
    assert sorted(found) == ["power", "time", "v(nw)"]
    assert found["time"][3] == pytest.approx(3e-9, abs=1e-21)
    assert found["v(nw)"][9] == pytest.approx(0.9, abs=1e-12)
    assert found["power"] == [-1e-6] * 10


@pytest.mark.parametrize("rows, header", [
    (_rows()[:5] + ["5e-9 abc -1e-6"] + _rows()[6:], "time v(nw) power"),
    (_rows()[:5] + ["5e-9 0.5"] + _rows()[6:], "time v(nw) power"),
    (_rows(), "time v(pw) power"),
    (_rows(), "v(nw) power"),
    (_rows(9), "time v(nw) power"),
])
def test_wave_refused(tmp_path, rows, header):
    with pytest.raises(ShifterError):
        shifter.read_wave(_wave(tmp_path / "wave.txt", rows, header), ["v(nw)", "power"])


# driver netlist

def test_committed_drivers():
    devices = shifter.driver_devices((ROOT / "cells" / "dlc_welldrv.spice").read_text())
    assert len(devices) == 32
    assert all(device.drain and device.gate and device.source for device in devices)
    assert Terminals("XNPULL", "NW", "ng", "VNWELL", "VNWELL") in devices
    assert Terminals("XPPULL", "PW", "pg", "VPWELL", "VPWELL") in devices


def test_other_subcircuit_skipped():
    text = (".subckt other a b\nR1 a b 1k\n.ends\n"
            f".subckt dlc_welldrv {PORTS}\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert shifter.driver_devices(text) == [Terminals("XN1", "NW", "RS", "VSS", "VSS")]


@pytest.mark.parametrize("text", [
    ".subckt dlc_welldrv RS NW PW VDD VSS\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    f".subckt dlc_welldrv {PORTS}\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR1 NW PW 1k\n.ends\n",
    f".subckt dlc_welldrv {PORTS}\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.param w=1\n.ends\n",
    ".subckt other a b\nXN1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "",
])
def test_drivers_refused(text):
    with pytest.raises(ShifterError):
        shifter.driver_devices(text)


# pulse energy

def _power(rise, fall, stop):
    # 2 uW dormant, 1 uW selected, 10 uW more for 10 ns after each edge
    extra = 10e-9
    edges = [(rise, 2e-6, 11e-6), (rise + extra, 11e-6, 1e-6), (fall, 1e-6, 12e-6), (fall + extra, 12e-6, 2e-6)]
    steps = [index * 1e-9 for index in range(round(stop / 1e-9) + 1)]
    steps = [time for time in steps if time < stop and all(abs(time - edge[0]) > 1e-12 for edge in edges)] + [stop]

    def level(time):
        if rise < time < rise + extra:
            return 11e-6
        if fall < time < fall + extra:
            return 12e-6
        return 1e-6 if rise < time < fall else 2e-6

    points = [(time, level(time)) for time in steps]
    for moment, before, after in edges:
        points += [(moment, before), (moment, after)]
    points.sort(key=lambda point: point[0])
    return [time for time, _ in points], [value for _, value in points]


def test_pulse_energy_by_hand():
    # each edge adds 10 uW x 10 ns = 100 fJ
    times, power = _power(RISE, FALL, STOP)
    energy, selected, dormant = shifter.pulse_energy(times, power, RISE, FALL, STOP)
    assert energy == pytest.approx(200e-15, rel=1e-6, abs=0)
    assert selected == pytest.approx(1e-6, rel=1e-9, abs=0)
    assert dormant == pytest.approx(2e-6, rel=1e-9, abs=0)


def test_short_selected_hold_raises():
    fall = RISE + 90e-9
    stop = fall + 1e-6
    times, power = _power(RISE, fall, stop)
    with pytest.raises(ShifterError):
        shifter.pulse_energy(times, power, RISE, fall, stop)


def test_short_dormant_hold_raises():
    stop = FALL + 90e-9
    times, power = _power(RISE, FALL, stop)
    with pytest.raises(ShifterError):
        shifter.pulse_energy(times, power, RISE, FALL, stop)


# command line

def _clear(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PULSE"):
        monkeypatch.delenv(name, raising=False)


def _arguments(folder, netlist=None, vdd="1.8"):
    netlist = netlist or ROOT / "cells" / "dlc6t.spice"
    (folder / "header.spice").write_text("* header\n")
    return {"--netlist": str(netlist), "--header": str(folder / "header.spice"),
            "--folder": str(folder / "run"), "--vdd": vdd}


@pytest.mark.parametrize("missing", ["--netlist", "--header", "--folder", "--vdd"])
def test_missing_option_fails(tmp_path, monkeypatch, capsys, missing):
    _clear(monkeypatch)
    options = _arguments(tmp_path)
    del options[missing]
    assert shifter.main([word for pair in options.items() for word in pair]) == 2
    assert capsys.readouterr().err.startswith("error:")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("netlist, vdd", [(None, "high"), ("absent.spice", "1.8")])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, netlist, vdd):
    _clear(monkeypatch)
    options = _arguments(tmp_path, netlist=netlist and tmp_path / netlist, vdd=vdd)
    assert shifter.main([word for pair in options.items() for word in pair]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("error:")
    assert not (tmp_path / "run").exists()
