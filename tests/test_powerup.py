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


def _allowed_runs(oxide, forward, wrong):
    """Figures of every allowed run, the value of ramp i and level j at [i][j]."""
    found = {}
    for index, ramp in enumerate(powerup.RAMPS):
        for level, rbball in enumerate(powerup.LEVELS):
            name = powerup.run_name("allowed", ramp, rbball)
            found[f"{name}_oxide_v"] = oxide[index][level]
            found[f"{name}_forward_v"] = forward[index][level]
            found[f"{name}_wrong_wells"] = wrong[index][level]
    return found


def test_every_ramp_of_the_allowed_order_is_run():
    assert [powerup.label(ramp) for ramp in powerup.RAMPS] == ["0p1us", "1us", "10us"]
    allowed = {(ramp, rbball) for order, ramp, rbball in powerup.cases() if order == "allowed"}
    assert allowed == {(ramp, rbball) for ramp in powerup.RAMPS for rbball in (False, True)}
    wrong = {(order, ramp) for order, ramp, _ in powerup.cases() if order != "allowed"}
    assert wrong == {("wells_first", 1e-6), ("vdd_first", 1e-6)}


def test_slow_ramp_keeps_the_step():
    text = powerup.deck("", "", "", 1.0, 1.0, "allowed", 1e-5, False, "")
    assert "vvdd vdd 0 pwl(0 0 1e-05 1)" in text
    assert "tran 1e-09 1.2e-05 0 1e-09 uic" in text


@pytest.mark.parametrize("worst", [0, -1])
def test_figures_are_the_worst_over_the_ramps(worst):
    count = len(powerup.RAMPS)
    high = worst % count
    oxide = [[1.0, 1.2 if index == high else 1.0] for index in range(count)]
    forward = [[0.35 if index == high else 0.2, 0.2] for index in range(count)]
    wrong = [[1, 1] if index == high else [0, 0] for index in range(count)]
    found = _allowed_runs(oxide, forward, wrong)
    # a wrong order is printed only
    found[powerup.run_name("wells_first", powerup.WRONG_RAMP, False) + "_oxide_v"] = 2.0
    summary = powerup.worst(found)
    assert summary["peak_oxide_v"] == 1.2
    assert summary["peak_forward_v"] == 0.35
    assert summary["wrong_wells"] == 2
    peak, other = (powerup.label(powerup.RAMPS[index]) for index in (high, count - 1 - high))
    assert summary[f"peak_oxide_v_ramp_{peak}"] == 1.2 and summary[f"peak_oxide_v_ramp_{other}"] == 1.0
    assert summary[f"peak_forward_v_ramp_{peak}"] == 0.35 and summary[f"peak_forward_v_ramp_{other}"] == 0.2
    assert summary[f"wrong_wells_ramp_{peak}"] == 2 and summary[f"wrong_wells_ramp_{other}"] == 0


@pytest.mark.parametrize("ramp", powerup.RAMPS)
def test_missing_ramp_fails(ramp):
    count = len(powerup.RAMPS)
    found = _allowed_runs([[1.0, 1.0]] * count, [[0.2, 0.2]] * count, [[0, 0]] * count)
    for rbball in powerup.LEVELS:
        for figure in ("oxide_v", "forward_v", "wrong_wells"):
            del found[f"{powerup.run_name('allowed', ramp, rbball)}_{figure}"]
    with pytest.raises(ShifterError, match=f"no results for the {powerup.label(ramp)} ramp"):
        powerup.worst(found)


def test_unreadable_figure_fails():
    count = len(powerup.RAMPS)
    found = _allowed_runs([[1.0, float("nan")]] * count, [[0.2, 0.2]] * count, [[0, 0]] * count)
    with pytest.raises(ShifterError, match="not a number"):
        powerup.worst(found)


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
