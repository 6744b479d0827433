import pytest

from reusablewellsizer import powerup
from reusablewellsizer.shifter import ShifterError, Terminals


def _rails(vdd, vnwell, vpwell, nw, pw):
    return {"VDD": vdd, "VSS": [0.0] * len(vdd), "VNWELL": vnwell, "VPWELL": vpwell, "NW": nw, "PW": pw}


def test_forward_bias_of_a_device_and_of_the_wells():
    voltages = _rails([1.0, 1.0], [2.0, 2.0], [-1.0, -1.0], [2.0, 2.0], [-1.0, -1.0])
    voltages.update(d=[1.0, 1.2], b=[1.0, 1.0])
    nfet = [Terminals("XN", "d", "g", "VSS", "b")]
    # body at 1.0 V over a source at 0 V: 1.0 V forward
    assert powerup.peak_forward(nfet, {"XN": "nfet"}, {**voltages, "g": [0, 0]}) == pytest.approx(1.0, abs=1e-12)
    pfet = [Terminals("XP", "d", "g", "VSS", "b")]
    # drain at 1.2 V over an n-body at 1.0 V
    assert powerup.peak_forward(pfet, {"XP": "pfet"}, {**voltages, "g": [0, 0]}) == pytest.approx(0.2, abs=1e-12)
    lagging = _rails([1.0, 1.0], [2.0, 2.0], [-1.0, -1.0], [0.65, 2.0], [-1.0, -1.0])
    assert powerup.peak_forward([], {}, lagging) == pytest.approx(0.35, abs=1e-12)


def test_missing_net_fails():
    with pytest.raises(ShifterError, match="not in the waveform"):
        powerup.peak_forward([Terminals("XN", "d", "g", "s", "b")], {"XN": "nfet"}, _rails([1.0], [2.0], [-1.0], [2.0], [-1.0]))


def test_wrong_wells_just_past_the_band():
    times = [0.0, 1.0, 2.0]
    vdd, vnwell, vpwell = [0.5, 0.8, 1.0], [1.0, 1.6, 2.0], [-0.5, -0.8, -1.0]
    inside = _rails(vdd, vnwell, vpwell, [0.0, 1.501, 1.901], [0.0, -0.701, -0.901])
    assert powerup.wrong_wells(times, inside, 1.0, 1.0) == 0
    outside = _rails(vdd, vnwell, vpwell, [0.0, 1.499, 2.0], [0.0, -0.8, -0.899])
    assert powerup.wrong_wells(times, outside, 1.0, 1.0) == 2
    # before VDD reaches 0.8 V a well may be anywhere
    early = _rails(vdd, vnwell, vpwell, [0.0, 1.6, 2.0], [0.5, -0.8, -1.0])
    assert powerup.wrong_wells(times, early, 1.0, 1.0) == 0


def test_supply_that_never_reaches_the_dormant_point_fails():
    with pytest.raises(ShifterError, match="never reaches"):
        powerup.wrong_wells([0.0, 1.0], _rails([0.5, 0.7], [1, 1], [0, 0], [1, 1], [0, 0]), 0.7, 1.0)


def test_device_kinds():
    text = "XA a b c d sky130_fd_pr__pfet_01v8 w=1 l=1\nXB a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    assert powerup.kinds_of(text) == {"XA": "pfet", "XB": "nfet"}


@pytest.mark.parametrize("missing", ["--netlist", "--header", "--folder", "--vdd"])
def test_missing_input_fails(missing, monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PULSE"):
        monkeypatch.delenv(name, raising=False)
    arguments = {"--netlist": str(tmp_path / "tile.spice"), "--header": str(tmp_path / "header.spice"), "--folder": str(tmp_path / "run"), "--vdd": "1.0"}
    del arguments[missing]
    assert powerup.main([word for pair in arguments.items() for word in pair]) == 2
    assert capsys.readouterr().err.startswith("error:")


def test_garbled_supply_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_PULSE", raising=False)
    assert powerup.main(["--netlist", str(tmp_path / "t"), "--header", str(tmp_path / "h"), "--folder", str(tmp_path / "r"), "--vdd", "one"]) == 1
    assert capsys.readouterr().err.count("error:") == 1
    assert not (tmp_path / "r").exists()
