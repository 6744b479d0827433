import shutil
from pathlib import Path

import pytest

from reusablewellsizer import kit, shifter, stress
from reusablewellsizer.row_bench import Row, Waveform
from reusablewellsizer.shifter import ShifterError, Terminals

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "dlc_row8_drv.spice"
NS = 1e-9
TIMES = [index * NS for index in range(6)]


def _wave(nw, pw, devices=(), extra=None, nets=None):
    voltages = {"nw": nw, "pw": pw, "vdd": [1.0] * 6, "vss": [0.0] * 6, "vnwell": [2.0] * 6, "vpwell": [-1.0] * 6}
    voltages.update(extra or {})
    nets = nets or {"NW": "nw", "PW": "pw", "VDD": "vdd", "VSS": "vss"}
    return Waveform(TIMES, voltages, Row((), tuple(devices), nets, ()), 1.0, 1.0)


# overshoot by hand

def test_overshoot_on_a_ramp():
    # NW falls from 2.0 V by 0.3 V a step to 0.8 V, 0.2 V below VDD at 4 ns, and recovers
    nw = [2.0, 1.7, 1.4, 1.1, 0.8, 1.0]
    assert stress.overshoot(nw, [2.0] * 6, [1.0] * 6) == (pytest.approx(0.2, abs=1e-12), 4, "below")


@pytest.mark.parametrize("nw, expected, moment, side", [
    # 0.15 V above VNWELL against 0.05 V below VDD, and the reverse
    ([2.0, 2.15, 1.5, 0.95, 1.0, 1.0], 0.15, 1, "above"),
    ([2.0, 2.05, 1.5, 0.85, 1.0, 1.0], 0.15, 3, "below"),
])
def test_larger_side_in_either_order(nw, expected, moment, side):
    assert stress.overshoot(nw, [2.0] * 6, [1.0] * 6) == (pytest.approx(expected, abs=1e-12), moment, side)


def test_no_overshoot_is_zero():
    assert stress.overshoot([2.0, 1.5, 1.0, 1.0, 1.5, 2.0], [2.0] * 6, [1.0] * 6) == (0.0, -1, "")


def test_both_wells_moving():
    # PW rises 0.04 V above VSS at 2 ns while NW dips 0.1 V below VDD at 3 ns
    wave = _wave([2.0, 1.5, 1.0, 0.9, 1.5, 2.0], [-1.0, -0.5, 0.04, 0.0, -0.5, -1.0])
    found, notes = stress.figures(_with_device(wave))
    assert found["nw_overshoot_v"] == pytest.approx(0.1, abs=1e-12)
    assert found["pw_overshoot_v"] == pytest.approx(0.04, abs=1e-12)
    assert "NW 0.1000 V below VDD at 3.000 ns" in notes
    assert "PW 0.0400 V above VSS at 2.000 ns" in notes


def test_pw_below_its_rail():
    wave = _wave([2.0] * 6, [-1.0, -1.08, -1.0, 0.0, -1.0, -1.0])
    found, notes = stress.figures(_with_device(wave))
    assert found["pw_overshoot_v"] == pytest.approx(0.08, abs=1e-12)
    assert "PW 0.0800 V below VPWELL at 1.000 ns" in notes
    assert "NW stays between VDD and VNWELL" in notes


# peak oxide voltage

def _with_device(wave, gate="VDD"):
    device = Terminals("XA", "VSS", gate, "VSS", "VSS")
    return Waveform(wave.times, wave.voltages, Row((), (device,), {**wave.row.nets, "VDD": "vdd", "VSS": "vss"}, ()),
                    wave.vdd, wave.pulse)


@pytest.mark.parametrize("gate, over", [(1.051, True), (1.049, False)])
def test_either_side_of_the_oxide_limit(gate, over):
    devices = [Terminals("XG", "nd", "ng", "NW", "NW")]
    wave = _wave([2.0] * 6, [-1.0] * 6, devices, {"xdut.xdrv.ng": [2.0, 2.0, 2.0 - gate, 2.0, 2.0, 2.0],
                                                 "xdut.xdrv.nd": [2.0] * 6},
                 {"NW": "nw", "PW": "pw", "ng": "xdut.xdrv.ng", "nd": "xdut.xdrv.nd"})
    found, notes = stress.figures(wave)
    assert found["peak_v"] == pytest.approx(gate, abs=1e-12)
    assert (found["peak_v"] > 1.05) == over
    assert notes[0] == f"peak oxide voltage {gate:.4f} V in device XG at 2.000 ns"


@pytest.mark.parametrize("order", [0, 1])
def test_larger_device_in_either_order(order):
    # XSMALL sees 1.0 V gate to source, XLARGE 1.2 V gate to drain at 4 ns
    devices = [Terminals("XSMALL", "a", "b", "c", "c"), Terminals("XLARGE", "d", "e", "c", "c")]
    if order:
        devices.reverse()
    extra = {"a": [0.0] * 6, "b": [1.0] * 6, "c": [0.0] * 6, "d": [0.0, 0, 0, 0, -1.2, 0], "e": [0.0] * 6}
    wave = _wave([2.0] * 6, [-1.0] * 6, devices, extra, {"NW": "nw", "PW": "pw", **{net: net for net in "abcde"}})
    found, notes = stress.figures(wave)
    assert found["peak_v"] == pytest.approx(1.2, abs=1e-12)
    assert notes[0] == "peak oxide voltage 1.2000 V in device XLARGE at 4.000 ns"


def test_first_moment_of_an_equal_peak():
    assert shifter.peak_oxide_at([Terminals("X1", "d", "g", "s")], {"g": [0.0, 1.0, 1.0], "d": [0.0] * 3,
                                                                       "s": [0.0] * 3}) == (1.0, "X1", 1)


def test_missing_net_fails():
    devices = [Terminals("XA", "absent", "VDD", "VSS", "VSS")]
    wave = _wave([2.0] * 6, [-1.0] * 6, devices, nets={"NW": "nw", "PW": "pw", "VDD": "vdd", "VSS": "vss",
                                                      "absent": "xdut.xdrv.absent"})
    with pytest.raises(ShifterError, match="node xdut.xdrv.absent is not in the waveform"):
        stress.figures(wave)


def test_no_device_fails():
    with pytest.raises(ShifterError, match="no driver device"):
        stress.figures(_wave([2.0] * 6, [-1.0] * 6))


# command line

def _clear(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PULSE",
                 "SIGNOFF_VNWELL", "SIGNOFF_VPWELL"):
        monkeypatch.delenv(name, raising=False)


def _options(folder, **changes):
    (folder / "header.spice").write_text("* header\n")
    options = {"--netlist": str(NETLIST), "--header": str(folder / "header.spice"), "--folder": str(folder / "run"),
               "--vdd": "1.0", "--pulse": "1.0"}
    options.update(changes)
    return [word for name, value in options.items() if value is not None for word in (name, value)]


@pytest.mark.parametrize("missing", ["--netlist", "--header", "--folder", "--vdd"])
def test_missing_option_fails(tmp_path, monkeypatch, capsys, missing):
    _clear(monkeypatch)
    assert stress.main(_options(tmp_path, **{missing: None})) == 2
    assert capsys.readouterr().err.startswith("error:")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("changes", [
    {"--vdd": "high"},
    {"--pulse": "-1.0"},
    {"--pulse": None},
    {"--header": "absent.spice"},
    {"--netlist": str(ROOT / "cells" / "dlc_welldrv.spice")},
])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, changes):
    _clear(monkeypatch)
    assert stress.main(_options(tmp_path, **changes)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("error:")
    assert not (tmp_path / "run" / "pulse" / "wave.txt").exists()


# one real run

def test_real_run_at_tt(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _clear(monkeypatch)
    options = _options(tmp_path)
    (tmp_path / "header.spice").write_text(kit.model_section(kit.corner("tt", ROOT / "signoff" / "dlc8x8.limits.toml")))
    assert stress.main(options) == 0
    captured = capsys.readouterr()
    found = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    assert set(found) == {"peak_v", "nw_overshoot_v", "pw_overshoot_v"}
    # a core device on VDD sees at least VDD, and no driver device sees the whole span of 3 V
    assert 1.0 <= found["peak_v"] < 2.0
    assert 0 <= found["nw_overshoot_v"] < 0.5 and 0 <= found["pw_overshoot_v"] < 0.5
    assert captured.err.startswith("peak oxide voltage")
