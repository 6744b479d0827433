import math
import shutil
from pathlib import Path

import pytest

from reusablewellsizer import kit, layout, physics, shifter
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
    text = (ROOT / "cells" / "dlc_welldrv.spice").read_text()
    devices = shifter.driver_devices(text)
    assert len(devices) == 46
    assert all(device.drain and device.gate and device.source for device in devices)
    # output devices mirror diodes in the row's own wells
    assert Terminals("XNPUSH", "VDD", "nd", "NW", "NW") in devices
    assert Terminals("XNDIODE", "nd", "nd", "NW", "NW") in devices
    assert Terminals("XPPUSH", "VSS", "pd", "PW", "PW") in devices
    assert Terminals("XPDIODE", "pd", "pd", "PW", "PW") in devices
    assert Terminals("XNPULL", "NW", "nr", "VNWELL", "VNWELL") in devices
    assert Terminals("XPPULL", "PW", "pr", "VPWELL", "VPWELL") in devices
    # low-threshold cascodes on the p side, started one gate after the n side, which starts on RS
    assert "XPCAS pd VSS px VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5" in text
    assert Terminals("XPSOURCE", "px", "selb", "pxs", "VDD") in devices
    assert Terminals("XNSINK", "nx", "RS", "nxs", "VSS") in devices
    # low-threshold return mirrors, and the gate capacitors that hold their gates through a power-up
    assert "XNPULL NW nr VNWELL VNWELL sky130_fd_pr__pfet_01v8_lvt" in text
    assert "XPPULL PW pr VPWELL VPWELL sky130_fd_pr__nfet_01v8_lvt" in text
    assert Terminals("XNRAMP", "VDD", "nr", "VDD", "VDD") in devices
    assert Terminals("XPRCAP", "VSS", "pr", "VSS", "VSS") in devices
    assert "XPCLEARCAS pd VSS pc VPWELL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15" in text


def test_other_subcircuit_skipped():
    text = (".subckt other a b\nR1 a b 1k\n.ends\n"
            f".subckt dlc_welldrv {PORTS}\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert shifter.driver_devices(text) == [Terminals("XN1", "NW", "RS", "VSS", "VSS")]


def test_metal_capacitor_passed_by():
    text = (f".subckt dlc_welldrv {PORTS}\nXC1 ng sel sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
            "XN1 NW ng VDD VDD sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert shifter.driver_devices(text) == [Terminals("XN1", "NW", "ng", "VDD", "VDD")]


@pytest.mark.parametrize("text", [
    ".subckt dlc_welldrv RS NW PW VDD VSS\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    f".subckt dlc_welldrv {PORTS}\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR1 NW PW 1k\n.ends\n",
    f".subckt dlc_welldrv {PORTS}\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.param w=1\n.ends\n",
    ".subckt other a b\nXN1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    # a capacitor with one terminal, and a subcircuit with capacitors only
    f".subckt dlc_welldrv {PORTS}\nXN1 NW RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    "XC1 ng sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n",
    f".subckt dlc_welldrv {PORTS}\nXC1 ng sel sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n",
    "",
])
def test_drivers_refused(text):
    with pytest.raises(ShifterError):
        shifter.driver_devices(text)


# pulse energy

def _pulses(nw_charge, pw_charge, last=STOP):
    # each well takes its charge as a constant current over 10 ns, 100 ns into the dormant hold, after
    # the selecting edge has moved the opposite charges 100 ns into the selected hold. The grid is 1 ns
    # and every pulse edge is taken twice, once at each level.
    pulses = [(RISE + 100e-9, RISE + 110e-9, -1.0), (FALL + 100e-9, FALL + 110e-9, 1.0)]
    grid = [index * 1e-9 for index in range(round(last / 1e-9))] + [last]
    points = [(time, 0.0) for time in grid if all(not begin - 1e-12 < time < end + 1e-12 for begin, end, _ in pulses)]
    for begin, end, sign in pulses:
        points += [(begin, 0.0), (begin, sign), (end, sign), (end, 0.0)]
    points.sort(key=lambda point: point[0])
    points = [point for point in points if point[0] <= last]
    times = [time for time, _ in points]
    nw = [share * nw_charge / 10e-9 for _, share in points]
    pw = [-share * pw_charge / 10e-9 for _, share in points]
    return times, nw, pw


def test_pulse_energy_by_hand():
    # 10 uA into the n-well and 6 uA out of the p-well for 10 ns give 100 fC and 60 fC
    # at VNWELL 2.2 V and VPWELL -0.8 V: 100 fC x 2.2 V + 60 fC x 0.8 V = 220 + 48 = 268 fJ
    times, nw, pw = _pulses(100e-15, 60e-15)
    energy, nw_charge, pw_charge = shifter.well_pulse_energy(times, nw, pw, FALL, STOP, 2.2, -0.8)
    assert nw_charge == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert pw_charge == pytest.approx(60e-15, rel=1e-9, abs=0)
    assert energy == pytest.approx(268e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("nw_charge, pw_charge", [
    (1e-18, -1e-18),
    (-1e-18, 1e-18),
    (100e-15, -1e-18),
    (-1e-18, 60e-15),
    (100e-15, 0.0),
    (0.0, 60e-15),
])
def test_unreturned_well_gives_no_energy(nw_charge, pw_charge):
    times, nw, pw = _pulses(nw_charge, pw_charge)
    energy, nw_found, pw_found = shifter.well_pulse_energy(times, nw, pw, FALL, STOP, 2.0, -1.0)
    assert energy == 0.0
    assert nw_found == pytest.approx(nw_charge, rel=1e-6, abs=1e-27)
    assert pw_found == pytest.approx(pw_charge, rel=1e-6, abs=1e-27)


def test_smallest_return_has_energy():
    # 1 aC x 2.0 V + 1 aC x 1.0 V = 3 aJ
    times, nw, pw = _pulses(1e-18, 1e-18)
    energy, _, _ = shifter.well_pulse_energy(times, nw, pw, FALL, STOP, 2.0, -1.0)
    assert energy == pytest.approx(3e-18, rel=1e-6, abs=0)


def _garbled(column, index, value):
    times, nw, pw = _pulses(100e-15, 60e-15)
    currents = {"nw": nw, "pw": pw}
    if value is None:
        del currents[column][index]
    else:
        currents[column][index] = value
    return times, currents["nw"], currents["pw"]


@pytest.mark.parametrize("times, nw, pw, fall, stop", [
    (*_pulses(100e-15, 60e-15, last=FALL + 500e-9), FALL, STOP),
    (*_pulses(100e-15, 60e-15), STOP, FALL),
    (*_pulses(100e-15, 60e-15), FALL, FALL),
    (*_garbled("nw", 1500, math.nan), FALL, STOP),
    (*_garbled("pw", 1500, math.inf), FALL, STOP),
    (*_garbled("pw", -1, None), FALL, STOP),
    (*_garbled("nw", 0, None), FALL, STOP),
])
def test_pulse_energy_refused(times, nw, pw, fall, stop):
    with pytest.raises(ShifterError):
        shifter.well_pulse_energy(times, nw, pw, fall, stop, 2.0, -1.0)


def test_hold_before_the_waveform_refused():
    times, nw, pw = _pulses(100e-15, 60e-15)
    start = next(index for index, time in enumerate(times) if time > FALL)
    with pytest.raises(ShifterError):
        shifter.well_pulse_energy(times[start:], nw[start:], pw[start:], FALL, STOP, 2.0, -1.0)


def test_load_node_names():
    sizes = layout.tub_junctions()
    default = shifter.well_load(sizes).splitlines()
    assert [line.split()[:3] for line in default[-3:]] == [["dloadpw", "pw", "nw"], ["xloaddn", "vss", "nw"],
                                                           ["xloadnw", "vss", "nw"]]
    moved = shifter.well_load(sizes, "nwl", "pwl").splitlines()
    assert [line.split()[:3] for line in moved[-3:]] == [["dloadpw", "pwl", "nwl"], ["xloaddn", "vss", "nwl"],
                                                         ["xloadnw", "vss", "nwl"]]
    assert moved[:-3] == default[:-3]
    assert [line.split()[3:] for line in moved[-3:]] == [line.split()[3:] for line in default[-3:]]


def test_load_copies():
    row = layout.row_junctions()
    once = shifter.well_load(row, copies=1).splitlines()[-3:]
    assert once[0].split()[4:] == [f"area={row.pwell_dnwell_area:g}", f"pj={row.pwell_dnwell_perimeter:g}"]
    assert once[2].split()[4:] == [f"area={row.nwell_substrate_area:g}", f"perim={row.nwell_substrate_perimeter:g}"]
    tile = layout.tub_junctions()
    eight = shifter.well_load(tile).splitlines()[-3:]
    assert eight[1].split()[4] == f"area={tile.dnwell_substrate_area * 8:g}"
    for copies in (0, -1, 1.0, True, "8"):
        with pytest.raises(ShifterError):
            shifter.well_load(row, copies=copies)


def test_pwell_load_holds_through_a_resistor(tmp_path):
    # The p-well held at -0.5 V through 1 kohm: a load that draws no current leaves it there. The combined
    # models' pw2dn with its series resistance read -0.4965 V in this deck (3.5 uA of error current).
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = kit.model_section(kit.corner("tt", ROOT / "signoff" / "dlc8x8.limits.toml"))
    deck = (f"p-well load through a resistor\n{header}vss vss 0 0\nvn nw 0 1.5\nvp vp 0 -0.5\nrp vp pw 1k\n"
            f"{shifter.well_load(layout.tub_junctions())}\n.control\nop\nprint v(pw)\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    import subprocess
    out = subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120).stdout
    values = [line.split("=")[1] for line in out.splitlines() if line.strip().startswith("v(pw)")]
    assert len(values) == 1, out[-2000:]
    assert float(values[0]) == pytest.approx(-0.5, abs=1e-4)


def test_bench_charges_match_junctions(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = tmp_path / "header.spice"
    header.write_text(kit.model_section(kit.corner("tt", ROOT / "signoff" / "dlc8x8.limits.toml")))
    arguments = shifter.bench_arguments("shifter", "", [
        "--netlist", str(ROOT / "cells" / "dlc6t_tile.spice"), "--header", str(header),
        "--folder", str(tmp_path / "run"), "--drivers", str(ROOT / "cells" / "dlc_welldrv.spice"),
        "--vdd", "1.0", "--pulse", "1.0"])
    texts = shifter.bench_texts(arguments)
    sizes = layout.tub_junctions()
    found, _ = shifter.figures(arguments.folder, *texts, 1.0, 1.0, sizes)
    assert found["unswitched"] == 0

    # The hole junction lies between both wells, so it is opposed and moves by twice the pulse. Selected,
    # every junction is reverse-biased by VDD. The bench's load has no Magic capacitors.
    count = shifter.ROW_CELLS
    hole = kit.junction("pwell_dnwell", "tt").load(sizes.pwell_dnwell_area * count,
                                                   sizes.pwell_dnwell_perimeter * count, opposed=True)
    deep = kit.junction("dnwell_substrate", "tt").load(sizes.dnwell_substrate_area * count,
                                                       sizes.dnwell_substrate_perimeter * count)
    ring = kit.junction("nwell_substrate", "tt").load(sizes.nwell_substrate_area * count,
                                                      sizes.nwell_substrate_perimeter * count)
    nw_charge = physics.well_charge([hole, deep, ring], [1.0, 1.0, 1.0], 1.0)
    pw_charge = physics.well_charge([hole], [1.0], 1.0)
    energy = physics.pulse_energy(nw_charge, pw_charge, 2.0, -1.0)
    assert found["nw_charge_fc"] == pytest.approx(nw_charge * 1e15, rel=0.1, abs=0)
    assert found["pw_charge_fc"] == pytest.approx(pw_charge * 1e15, rel=0.1, abs=0)
    assert found["pulse_energy_fj"] == pytest.approx(energy * 1e15, rel=0.1, abs=0)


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
