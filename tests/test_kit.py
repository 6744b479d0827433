import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from reusablewellsizer import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit"
LIMITS = ROOT / "signoff" / "dlc8x8.limits.toml"

# model lines the sign-off tool wrote for ss_cold, with the kit folder left open
SS_COLD = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {root}/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include {root}/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include {root}/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include {root}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {root}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {root}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include {root}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include {root}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {root}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {root}/sky130A/libs.tech/combined/corners/ss.spice
.include {root}/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include {root}/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include {root}/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40
"""


def _root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def _one_line(error):
    assert "\n" not in str(error.value)


def test_specification_corners():
    found = kit.corners(LIMITS)
    assert [(c.name, c.process, c.temp, c.vdd) for c in found] == [
        ("tt", "tt", 25, 1.0), ("ss_cold", "ss", -40, 1.0), ("ss_hot", "ss", 100, 1.0),
        ("ff_cold", "ff", -40, 1.0), ("ff_hot", "ff", 100, 1.0)]
    assert [(c.res, c.cap) for c in found] == [("typical", "typical")] + [("high", "high")] * 2 + [("low", "low")] * 2
    assert all(c.params == {"vnwell": 2.0, "vpwell": -1.0} for c in found)


def test_default_path_is_the_specification(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert kit.corners() == kit.corners(LIMITS)
    assert kit.corner("ss_hot").temp == 100


def test_unknown_corner_name_raises():
    with pytest.raises(kit.KitError, match="no corner named 'ss_warm'"):
        kit.corner("ss_warm", LIMITS)


@pytest.mark.parametrize("name, message", [
    ("no_corners", r"no \[\[corner\]\] tables"),
    ("missing_temp", "corner ss_cold has no temp"),
    ("nokit", "process 'nokit'"),
    ("twice", "corner tt is given 2 times"),
    ("absent", "no such file"),
])
def test_bad_limits_raise(name, message):
    with pytest.raises(kit.KitError, match=message) as error:
        kit.corners(CASES / f"{name}.limits.toml")
    _one_line(error)


def test_nokit_process_raises():
    with pytest.raises(ValueError, match="nokit"):
        kit.model_section(kit.Corner("nokit_hot", "nokit", 1.0, 100))
    with pytest.raises(ValueError, match="nokit"):
        kit.junction("pwell_dnwell", "nokit")
    with pytest.raises(ValueError, match="nokit"):
        kit.skewed("nokit", -40)


@pytest.mark.parametrize("process, temp, name", [("sf", -40, "sf_cold"), ("sf", 100, "sf_hot"),
                                                 ("fs", -40, "fs_cold"), ("fs", 100, "fs_hot")])
def test_skewed_corners(process, temp, name):
    corner = kit.skewed(process, temp)
    assert (corner.name, corner.process, corner.temp, corner.vdd) == (name, process, temp, 1.0)
    assert (corner.res, corner.cap) == ("typical", "typical")
    assert f"parameters_fet_{process}.spice" in kit.model_section(corner)


@pytest.mark.parametrize("process, temp", [("tt", -40), ("ss", 100), ("sf", 25), ("fs", -39)])
def test_skewed_outside_its_sections_raises(process, temp):
    with pytest.raises(kit.KitError):
        kit.skewed(process, temp)


def test_ss_cold_section_matches_the_signoff_tool():
    assert kit.model_section(kit.corner("ss_cold", LIMITS)) == SS_COLD.format(root=_root())


def test_tt_and_ff_sections():
    tt = kit.model_section(kit.corner("tt", LIMITS)).splitlines()
    ff = kit.model_section(kit.corner("ff_hot", LIMITS)).splitlines()
    combined = f"{_root()}/sky130A/libs.tech/combined"
    assert f".include {combined}/continuous/parameters_res_nom.spice" in tt
    assert f".include {combined}/continuous/parameters_cap_nom.spice" in tt
    assert f".include {combined}/rescap/res_typical__cap_typical.spice" in tt
    assert f".include {combined}/rescap/res_typical__cap_typical__lin.spice" in tt
    assert tt[-1] == ".temp 25"
    assert f".include {combined}/continuous/parameters_res_low.spice" in ff
    assert f".include {combined}/continuous/parameters_cap_low.spice" in ff
    assert f".include {combined}/rescap/res_low__cap_low__lin.spice" in ff
    assert ff[-1] == ".temp 100"
    assert len(tt) == len(ff) == len(SS_COLD.splitlines())


def test_missing_kit_folder_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(kit.KitError, match="not a folder"):
        kit.model_section(kit.corner("tt", LIMITS))
    with pytest.raises(kit.KitError, match="not a folder"):
        kit.junction("pwell_dnwell", "tt")


def test_missing_kit_file_raises():
    # the kit has no rescap file for high resistors with typical capacitors
    corner = kit.Corner("mixed", "tt", 1.0, 25, res="high", cap="typical")
    with pytest.raises(kit.KitError, match="res_high__cap_typical.spice: no such file"):
        kit.model_section(corner)


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("name", sorted(kit.JUNCTIONS))
def test_junctions_resolve(name, process):
    junction = kit.junction(name, process)
    assert junction.subckt == kit.JUNCTIONS[name]
    for key in kit.CARD_KEYS:
        value = getattr(junction, key)
        assert math.isfinite(value) and value > 0, key


def test_pwell_dnwell_at_tt():
    # card: cj = sw_pw_dnw_cj * 1e-12 with sw_pw_dnw_cj = 3.824e-4 F/m2, so 3.824e-16 F/um2 = 0.3824 fF/um2
    #       cjsw = 3.743e-10 * 1e-6 * (3.824e-4 / 3.824e-4) = 3.743e-16 F/um = 0.3743 fF/um
    junction = kit.junction("pwell_dnwell", "tt")
    assert junction.cj == pytest.approx(3.824e-16, rel=1e-9, abs=0)
    assert junction.cjsw == pytest.approx(3.743e-16, rel=1e-9, abs=0)
    assert junction.cj * 1e15 == pytest.approx(0.38, abs=0.005)
    assert junction.cjsw * 1e15 == pytest.approx(0.37, abs=0.005)
    assert (junction.mj, junction.pb, junction.mjsw, junction.php) == (0.33982, 0.58758, 0.23357, 0.5348)
    assert (junction.js, junction.jsw, junction.n) == (1.4693e-17, 7.41e-18, 1.0791)


# ss shifts every tub junction's cj parameter in parameters_fet_ss.spice, and cjsw follows through
# sw_func_*_cj = sw_*_cj / (its tt value) in models_global.spice:
#   pwell_dnwell      3.824e-4 + 8.07e-5  = 4.631e-4 F/m2,  cjsw 3.743e-16 * 4.631/3.824     = 4.5329e-16
#   dnwell_substrate  7.743e-5 + 1.478e-5 = 9.221e-5 F/m2,  cjsw 8.1664e-16 * 9.221/7.743    = 9.7252e-16
#   nwell_substrate   9.0e-5   + 1.2e-5   = 1.02e-4  F/m2,  cjsw 5.822e-16 * 10.2/9.0        = 6.5983e-16
@pytest.mark.parametrize("name, tt_cj, ss_cj, ss_cjsw", [
    ("pwell_dnwell", 3.824e-16, 4.631e-16, 4.5329e-16),
    ("dnwell_substrate", 7.743e-17, 9.221e-17, 9.7252e-16),
    ("nwell_substrate", 9.0e-17, 1.02e-16, 6.5983e-16),
])
def test_ss_against_tt(name, tt_cj, ss_cj, ss_cjsw):
    tt, ss = kit.junction(name, "tt"), kit.junction(name, "ss")
    assert tt.cj == pytest.approx(tt_cj, rel=1e-9, abs=0)
    assert ss.cj == pytest.approx(ss_cj, rel=1e-9, abs=0)
    assert ss.cjsw == pytest.approx(ss_cjsw, rel=1e-4, abs=0)
    # the remaining card entries are plain numbers, the same at every process
    for key in ("mj", "pb", "mjsw", "php", "js", "jsw", "n"):
        assert getattr(ss, key) == getattr(tt, key), key


@pytest.mark.parametrize("name, message", [
    ("pwell_dnwell", "cj: .* is not an expression"),
    ("dnwell_substrate", "cj: .*unknown function sqrt"),
    ("nwell_substrate", "cj: .*unknown name sw_nw_pw_cap"),
])
def test_garbled_card_raises(name, message):
    with pytest.raises(kit.KitError, match=message) as error:
        kit.junction(name, "tt", models=CASES / "garbled_cards.spice")
    _one_line(error)


def test_unknown_junction_raises():
    with pytest.raises(kit.KitError, match="no junction 'pwell_nwell'"):
        kit.junction("pwell_nwell", "tt")


def test_evaluate_hand_values():
    names = {"a": 2.0, "b_c": 3.0}
    # (2 + 3) * 2 ** 3 / -4 = 5 * 8 / -4 = -10
    assert kit.evaluate("{(a + B_C) * a ** 3 / -4}", names) == -10.0
    # gauss gives its nominal: 7 + 0 * 5
    assert kit.evaluate("{7} + 0*GAUSS(5, 0.025, 1)", names) == 7.0


@pytest.mark.parametrize("expression, message", [
    ("a ^ 2", "operator BitXor is not allowed"),
    ("a % 2", "operator Mod is not allowed"),
    ("exp(a)", "unknown function exp"),
    ("gauss(a, 1)", "takes 3 arguments"),
    ("a / (b_c - 3)", "division by zero"),
    ('"text" + a', "Constant is not allowed"),
    ("a < 2", "Compare is not allowed"),
    ("a.real", "not allowed"),
    ("nothing * 2", "unknown name nothing"),
    ("2 *", "not an expression"),
    ("", "not an expression"),
])
def test_evaluate_rejects(expression, message):
    with pytest.raises(kit.KitError, match=message):
        kit.evaluate(expression, {"a": 2.0, "b_c": 3.0})


def test_parameter_loop_raises():
    with pytest.raises(kit.KitError, match="depends on itself"):
        kit.Parameters([], {"first": "second", "second": "first * 2"})["first"]


def test_capacitance_hand_values():
    junction = kit.junction("pwell_dnwell", "tt")
    # 100 um2 and 40 um at 0 V: 3.824e-16 * 100 + 3.743e-16 * 40 = 3.8240e-14 + 1.4972e-14 = 5.3212e-14 F
    # approx holds an absolute 1e-12 besides rel unless abs is given, which would pass any femtofarad value
    assert junction.capacitance(100, 40, 0) == pytest.approx(5.3212e-14, rel=1e-4, abs=0)
    # at 1 V reverse: 3.8240e-14 / (1 + 1/0.58758)**0.33982 + 1.4972e-14 / (1 + 1/0.5348)**0.23357
    #               = 3.8240e-14 / 1.40181 + 1.4972e-14 / 1.27921 = 2.7279e-14 + 1.1704e-14 = 3.8983e-14 F
    assert junction.capacitance(100, 40, 1.0) == pytest.approx(3.8983e-14, rel=1e-4, abs=0)
    with pytest.raises(kit.KitError, match="forward bias"):
        junction.capacitance(100, 40, -0.1)


DECK = """\
pw2dn junction against its parsed parameters
{section}.option gmin=1e-20
vzero czero 0 dc 0 ac 1
xzero 0 czero sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
vone cone 0 dc 1 ac 1
xone 0 cone sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
.control
set num_threads=1
ac lin 1 1e6 1e6
let capacitance_zero = -imag(i(vzero)) / (2 * pi * 1e6)
let capacitance_one = -imag(i(vone)) / (2 * pi * 1e6)
print capacitance_zero capacitance_one
option temp=30
op
print i(vone)
.endc
.end
"""


def test_ngspice_matches_parsed_junction(tmp_path):
    # The diode takes its capacitance parameters at ngspice's nominal 27 C (the cards' tref of 30 C
    # is applied to the current only), so the ac run is held at 27 C where no temperature term enters.
    # The op run at 30 C checks the saturation current: 1.4693e-17 * 100 + 7.41e-18 * 40 = 1.7657e-15 A,
    # which is why gmin is lowered far below it.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    junction = kit.junction("pwell_dnwell", "tt")
    section = kit.model_section(dataclasses.replace(kit.corner("tt", LIMITS), temp=27))
    (tmp_path / "deck.sp").write_text(DECK.format(section=section))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]

    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", run.stdout))
    for name in ("capacitance_zero", "capacitance_one", "i(vone)"):
        assert name in printed, f"{name} not printed:\n{run.stdout[-2000:]}"
    expected = [junction.capacitance(100, 40, volts) for volts in (0, 1.0)]
    assert all(type(value) is float for value in expected)
    assert float(printed["capacitance_zero"]) == pytest.approx(expected[0], rel=0.02, abs=0)
    assert float(printed["capacitance_one"]) == pytest.approx(expected[1], rel=0.02, abs=0)
    # vone feeds the reverse current into the cathode, which ngspice reports as a negative source current
    assert float(printed["i(vone)"]) == pytest.approx(-(junction.js * 100 + junction.jsw * 40), rel=0.02, abs=0)


# at 100 C the pw2dn card's terms move by 73 K from ngspice's nominal 27 C:
#   cj   3.824e-16 * (1 + 0.0016157 * 73) = 4.2750e-16    pb  0.58758 - 0.0025003 * 73 = 0.40506
#   cjsw 3.743e-16 * (1 + 0.0008 * 73)    = 3.9616e-16    php 0.5348 - 0.001675 * 73   = 0.41253
# and 100 um2 with 40 um at 1 V reverse gives
#   4.2750e-14 / (1 + 1 / 0.40506) ** 0.33982 + 1.5846e-14 / (1 + 1 / 0.41253) ** 0.23357 = 3.9901e-14 F
def test_junction_at_100_c_by_hand():
    junction = kit.junction("pwell_dnwell", "tt").at(100)
    assert junction.cj == pytest.approx(4.2750e-16, rel=1e-4, abs=0)
    assert junction.cjsw == pytest.approx(3.9616e-16, rel=1e-4, abs=0)
    assert junction.pb == pytest.approx(0.40506, rel=1e-4, abs=0)
    assert junction.php == pytest.approx(0.41253, rel=1e-4, abs=0)
    assert junction.capacitance(100, 40, 1.0) == pytest.approx(3.9901e-14, rel=1e-4, abs=0)
    assert kit.junction("pwell_dnwell", "tt").at(kit.NOMINAL_TEMPERATURE) == kit.junction("pwell_dnwell", "tt")


@pytest.mark.parametrize("temperature", [-40, 100])
@pytest.mark.parametrize("name", sorted(kit.JUNCTIONS))
def test_ngspice_matches_junction_at_temperature(tmp_path, name, temperature):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    junction = kit.junction(name, "tt").at(temperature)
    section = kit.model_section(dataclasses.replace(kit.corner("tt", LIMITS), temp=temperature))
    deck = DECK.replace("sky130_fd_pr__model__parasitic__diode_pw2dn", kit.JUNCTIONS[name])
    deck = deck.replace("option temp=30\nop\nprint i(vone)\n", "")
    (tmp_path / "deck.sp").write_text(deck.format(section=section))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", run.stdout))
    for name_, volts in (("capacitance_zero", 0.0), ("capacitance_one", 1.0)):
        assert float(printed[name_]) == pytest.approx(junction.capacitance(100, 40, volts), rel=0.002, abs=0)


def test_temperature_that_empties_a_junction_raises():
    # pb of the pw2dn card falls to zero 235 K above 27 C
    with pytest.raises(kit.KitError, match="pb is not positive at 300 C") as error:
        kit.junction("pwell_dnwell", "tt").at(300)
    _one_line(error)


def test_temperature_must_be_a_number():
    with pytest.raises(kit.KitError, match="temperature"):
        kit.junction("pwell_dnwell", "tt").at("hot")


def test_card_as_a_load_element():
    # the pw2dn card at tt drawn 32 um2 and 36 um: at 0 V the load is 32 x 0.3824 + 36 x 0.3743 = 25.71 fF,
    # and Magic's term adds 32 x 0.12 = 3.84 fF
    card = kit.junction("pwell_dnwell", "tt")
    element = card.load(32.0, 36.0, magic=True)
    assert element.capacitance(0.0) == pytest.approx(25.71e-15, rel=1e-3, abs=0)
    assert element.magic_capacitance == pytest.approx(3.84e-15, rel=1e-9, abs=0)
    assert element.capacitance(1.0) == pytest.approx(card.capacitance(32.0, 36.0, 1.0), rel=1e-12, abs=0)


def test_parasitic_model_of_the_kit():
    path = kit.parasitic_model("sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor")
    assert path.is_file() and path.parent.name == "parasitics"


def test_parasitic_model_missing_raises():
    with pytest.raises(kit.KitError):
        kit.parasitic_model("nokit_diode")


def test_parasitic_model_under_a_missing_root_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.parasitic_model("sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor")
