import math

import pytest
from scipy.integrate import quad

from reusablewellsizer import physics

GARBLED = [None, "0.5", math.nan, math.inf, True, [0.5]]

# p-well to deep n-well diode of the kit (sky130_fd_pr__model__parasitic__diode_pw2dn) in F/um2 and F/um
PW2DN = dict(cj=0.3824e-15, mj=0.33982, pb=0.58758, cjsw=0.3743e-15, mjsw=0.23357, php=0.5348)

# a 16 x 2 um hole
HOLE = dict(PW2DN, area=32.0, perimeter=36.0)


# body effect

def test_threshold_shift_by_hand():
    # gamma 0.4, phi2 0.64: 0.4 (sqrt(1.00) - 0.8) = 0.08 V at 0.36 V reverse
    # and 0.4 (sqrt(0.36) - 0.8) = -0.08 V at 0.28 V forward
    assert physics.threshold_shift(0.4, 0.64, 0.36) == pytest.approx(0.08, abs=1e-12)
    assert physics.threshold_shift(0.4, 0.64, -0.28) == pytest.approx(-0.08, abs=1e-12)
    assert physics.threshold(0.45, 0.4, 0.64, 0.36) == pytest.approx(0.53, abs=1e-12)
    assert physics.threshold(0.45, 0.4, 0.64, 0.0) == 0.45


def test_threshold_forward_limit():
    assert physics.threshold_shift(0.4, 0.64, -0.3) < 0
    with pytest.raises(ValueError, match="forward"):
        physics.threshold_shift(0.4, 0.64, -0.301)
    # phi2 below 0.3 V sets the bound itself
    assert physics.threshold_shift(0.4, 0.09, -0.09) == pytest.approx(-0.12)
    with pytest.raises(ValueError, match="forward"):
        physics.threshold_shift(0.4, 0.09, -0.0901)


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("value", GARBLED)
def test_threshold_garbled_raises(index, value):
    arguments = [0.45, 0.4, 0.64, 0.36]
    arguments[index] = value
    with pytest.raises(ValueError):
        physics.threshold(*arguments)


@pytest.mark.parametrize("gamma, phi2", [(-0.1, 0.64), (0.4, 0.0), (0.4, -0.64)])
def test_threshold_impossible_raises(gamma, phi2):
    with pytest.raises(ValueError):
        physics.threshold_shift(gamma, phi2, 0.5)


NFET_BIASES = [0.0, 0.25, 0.5]
NFET_THRESHOLDS = [0.6933236, 0.7377245, 0.7738202]


def test_fit_nfet_by_hand():
    # nfet 1.02/0.15 at tt, constant current 100 nA x W/L at VDS 50 mV (ngspice)
    # steps 44.4009 mV and 36.0957 mV, ratio 0.812950
    # phi2 0.375392 V: sqrt(phi2) 0.612693, sqrt(phi2 + 0.25) 0.790818, sqrt(phi2 + 0.5) 0.935624
    #   (0.935624 - 0.790818)/(0.790818 - 0.612693) = 0.144806/0.178125 = 0.81295
    # gamma = 44.4009 mV / 0.178125 = 0.249268 V^0.5
    # shift at 1.0 V = 0.249268 (sqrt(1.375392) - 0.612693) = 0.249268 x 0.560078 = 139.610 mV
    # ngspice gave 0.8288031 - 0.6933236 = 135.480 mV there, a point the fit does not use
    vth0, gamma, phi2 = physics.fit_body_effect(NFET_BIASES, NFET_THRESHOLDS)
    assert vth0 == pytest.approx(0.6933236, abs=1e-9)
    assert gamma == pytest.approx(0.249268, abs=2e-6)
    assert phi2 == pytest.approx(0.375392, abs=2e-6)
    shift = physics.threshold_shift(gamma, phi2, 1.0)
    assert shift == pytest.approx(0.139610, abs=2e-6)
    assert abs(shift - 0.1354795) / 0.1354795 < 0.04
    for bias, value in zip(NFET_BIASES, NFET_THRESHOLDS):
        assert physics.threshold(vth0, gamma, phi2, bias) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("biases", [[0.0, 0.36, 0.8], [0.36, 0.8, 1.05]])
def test_fit_synthetic(biases):
    # VTH0 0.45, gamma 0.4, phi2 0.64: sqrt(phi2 + VSB) is 0.8, 1.0, 1.2, 1.3 at VSB 0, 0.36, 0.8, 1.05,
    # so VTH is 0.45, 0.53, 0.61, 0.65. The second set leaves out VSB = 0 and must find VTH0 by extrapolation
    table = {0.0: 0.45, 0.36: 0.53, 0.8: 0.61, 1.05: 0.65}
    vth0, gamma, phi2 = physics.fit_body_effect(biases, [table[bias] for bias in biases])
    assert (vth0, gamma, phi2) == pytest.approx((0.45, 0.4, 0.64), abs=1e-9)


@pytest.mark.parametrize("thresholds", [
    [0.70, 0.68, 0.67],         # falls with VSB
    [0.70, 0.74, 0.74],         # flat second step
    [0.70, 0.74, 0.80],         # bends upward
    [0.70, 0.74, 0.78],         # straight line, phi2 without bound
    [0.70, 0.80, 0.8414],       # bends more than the square root at phi2 = 0 (ratio 0.41421)
])
def test_fit_off_form_raises(thresholds):
    with pytest.raises(ValueError, match="do not follow the body-effect form"):
        physics.fit_body_effect([0.0, 0.25, 0.5], thresholds)


def test_fit_just_inside_square_root_limit():
    # ratio 0.42 lies above 0.41421, so phi2 is small but positive
    vth0, gamma, phi2 = physics.fit_body_effect([0.0, 0.25, 0.5], [0.70, 0.80, 0.842])
    assert 0 < phi2 < 0.01
    assert physics.threshold(vth0, gamma, phi2, 0.5) == pytest.approx(0.842, abs=1e-9)


@pytest.mark.parametrize("biases", [
    [0.5, 0.25, 0.0],           # falling order is not sorted silently
    [0.0, 0.5, 0.25],
    [0.0, 0.25, 0.25],
])
def test_fit_unordered_biases_raise(biases):
    with pytest.raises(ValueError, match="rise strictly"):
        physics.fit_body_effect(biases, NFET_THRESHOLDS)


@pytest.mark.parametrize("biases", [
    [-0.1, 0.25, 0.5],
    [0.0, 0.25],
    [0.0, 0.25, 0.5, 1.0],
    None,
    "0.0 0.25 0.5",
    [0.0, math.nan, 0.5],
    [0.0, "0.25", 0.5],
    0.25,
])
def test_fit_bad_biases_raise(biases):
    with pytest.raises(ValueError):
        physics.fit_body_effect(biases, NFET_THRESHOLDS)


@pytest.mark.parametrize("thresholds", [None, [0.69, None, 0.77], [0.69, math.inf, 0.77], [0.69, 0.73]])
def test_fit_bad_thresholds_raise(thresholds):
    with pytest.raises(ValueError):
        physics.fit_body_effect(NFET_BIASES, thresholds)


# leakage

def test_thermal_voltage_by_hand():
    # 1.380649e-23 x 298.15 / 1.602176634e-19 = 25.6926 mV
    assert physics.thermal_voltage(25.0) == pytest.approx(25.6926e-3, abs=1e-7)
    assert physics.thermal_voltage(100.0) == pytest.approx(32.1556e-3, abs=1e-7)
    with pytest.raises(ValueError, match="absolute zero"):
        physics.thermal_voltage(-273.15)


def test_subthreshold_by_hand():
    # 2e-7 A/um x 0.5 um x 10^(-0.45/0.09) = 1e-7 x 1e-5 = 1e-12 A, drain factor 1 - exp(-1/0.0257) = 1
    assert physics.subthreshold_current(2e-7, 0.5, 0.45, 0.09, 1.0, 25.0) == pytest.approx(1e-12, rel=1e-9, abs=0)
    # one slope of gate drive is one decade
    assert physics.subthreshold_current(2e-7, 0.5, 0.45, 0.09, 1.0, 25.0, vgs=0.09) == pytest.approx(1e-11, rel=1e-9, abs=0)
    # VDS = vT ln 2 halves the drain factor: 25.6926 mV x 0.693147 = 17.8089 mV at 25 C,
    # 32.1556 mV x 0.693147 = 22.2888 mV at 100 C
    assert physics.subthreshold_current(2e-7, 0.5, 0.45, 0.09, 17.8089e-3, 25.0) == pytest.approx(0.5e-12, rel=1e-5, abs=0)
    assert physics.subthreshold_current(2e-7, 0.5, 0.45, 0.09, 22.2888e-3, 100.0) == pytest.approx(0.5e-12, rel=1e-5, abs=0)
    assert physics.subthreshold_current(2e-7, 0.5, 0.45, 0.09, 0.0, 25.0) == 0.0


def test_subthreshold_limits():
    # ln 10 x 25.6926 mV = 59.159 mV/decade at 25 C
    assert physics.subthreshold_current(2e-7, 0.5, 0.45, 0.0592, 1.0, 25.0) > 0
    with pytest.raises(ValueError, match="thermal limit"):
        physics.subthreshold_current(2e-7, 0.5, 0.45, 0.0591, 1.0, 25.0)
    assert physics.subthreshold_current(2e-7, 0.5, 0.45, 0.09, 1.0, 25.0, vgs=0.45) == pytest.approx(1e-7, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="subthreshold"):
        physics.subthreshold_current(2e-7, 0.5, 0.45, 0.09, 1.0, 25.0, vgs=0.451)


@pytest.mark.parametrize("index, value", [(index, value) for index in range(7) for value in GARBLED]
                         + [(1, -0.5), (1, 0.0), (0, -2e-7), (3, 0.0), (3, -0.09), (4, -0.1), (5, -300.0)])
def test_subthreshold_bad_input_raises(index, value):
    arguments = [2e-7, 0.5, 0.45, 0.09, 1.0, 25.0, 0.0]
    arguments[index] = value
    with pytest.raises(ValueError):
        physics.subthreshold_current(*arguments)


def test_floor_and_off_by_hand():
    # GIDL 0.5 um x 2e-15 A/um = 1e-15 A, junction 0.2 um2 x 5e-16 A/um2 = 1e-16 A, floor 1.1e-15 A
    # off = 1e-12 + 1.1e-15 = 1.0011e-12 A
    assert physics.floor_current(0.5, 2e-15, 0.2, 5e-16) == pytest.approx(1.1e-15, rel=1e-12, abs=0)
    assert physics.off_current(2e-7, 0.5, 0.45, 0.09, 1.0, 25.0, 2e-15, 0.2, 5e-16) == pytest.approx(1.0011e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("index, value", [(index, value) for index in range(4) for value in GARBLED]
                         + [(0, -0.5), (0, 0.0), (1, -1e-15), (2, -0.2), (3, -5e-16)])
def test_floor_bad_input_raises(index, value):
    arguments = [0.5, 2e-15, 0.2, 5e-16]
    arguments[index] = value
    with pytest.raises(ValueError):
        physics.floor_current(*arguments)


@pytest.mark.parametrize("index", [0, 1, 5, 6, 9])
def test_off_current_garbled_raises(index):
    arguments = [2e-7, 0.5, 0.45, 0.09, 1.0, 25.0, 2e-15, 0.2, 5e-16, 0.0]
    arguments[index] = None
    with pytest.raises(ValueError):
        physics.off_current(*arguments)


# well capacitance

def test_junction_capacitance_by_hand():
    # 0 V: 0.3824 x 32 + 0.3743 x 36 = 12.2368 + 13.4748 = 25.7116 fF
    # 1 V: (1 + 1/0.58758)^0.33982 = 2.701896^0.33982 = exp(0.337765) = 1.401812
    #      (1 + 1/0.5348)^0.23357 = 2.869858^0.23357 = exp(0.246244) = 1.279212
    #      12.2368/1.401812 + 13.4748/1.279212 = 8.72928 + 10.53367 = 19.26295 fF
    assert physics.junction_capacitance(**HOLE, reverse=0.0) == pytest.approx(25.7116e-15, abs=1e-20)
    assert physics.junction_capacitance(**HOLE, reverse=1.0) == pytest.approx(19.26295e-15, abs=2e-20)


def test_junction_charge_by_hand():
    # area: 12.2368 fF x 0.58758/0.66018 x (2.701896^0.66018 - 1) = 12.2368 x 0.890030 x 0.927432 = 10.10077 fC
    # sidewall: 13.4748 fF x 0.5348/0.76643 x (2.869858^0.76643 - 1) = 13.4748 x 0.697781 x 1.243458 = 11.69156 fC
    # 0 to 1 V: 21.79233 fC, 1 to 0 V the same with its sign turned
    forward = physics.junction_charge(**HOLE, v_from=0.0, v_to=1.0)
    assert forward == pytest.approx(21.79233e-15, abs=5e-20)
    assert physics.junction_charge(**HOLE, v_from=1.0, v_to=0.0) == pytest.approx(-forward, abs=1e-24)
    assert physics.junction_charge(**HOLE, v_from=0.4, v_to=0.4) == 0.0


@pytest.mark.parametrize("v_from, v_to", [(0.0, 1.0), (3.0, 1.0), (-0.25, 2.0)])
def test_junction_charge_matches_quadrature(v_from, v_to):
    numeric, _ = quad(lambda voltage: physics.junction_capacitance(**HOLE, reverse=voltage), v_from, v_to,
                      epsabs=1e-24, epsrel=1e-12)
    assert physics.junction_charge(**HOLE, v_from=v_from, v_to=v_to) == pytest.approx(numeric, rel=1e-9, abs=0)


def test_junction_charge_of_tiny_step():
    step = 1e-6
    capacitance = physics.junction_capacitance(**HOLE, reverse=0.7)
    charge = physics.junction_charge(**HOLE, v_from=0.7 - step / 2, v_to=0.7 + step / 2)
    assert charge == pytest.approx(capacitance * step, rel=1e-9, abs=0)


def test_junction_forward_limit():
    # the least of 0.3 V, 0.5 x 0.58758 = 0.29379 V and 0.5 x 0.5348 = 0.2674 V
    assert physics.forward_limit(0.58758, 0.5348) == pytest.approx(0.2674)
    assert physics.forward_limit(0.9, 0.8) == pytest.approx(0.3)
    assert physics.junction_capacitance(**HOLE, reverse=-0.267) > 25.7116e-15
    with pytest.raises(ValueError, match="forward"):
        physics.junction_capacitance(**HOLE, reverse=-0.268)
    with pytest.raises(ValueError, match="forward"):
        physics.junction_charge(**HOLE, v_from=1.0, v_to=-0.268)
    with pytest.raises(ValueError, match="forward"):
        physics.junction_charge(**HOLE, v_from=-0.268, v_to=1.0)


@pytest.mark.parametrize("name, value", [(name, value) for name in list(HOLE) + ["reverse"] for value in GARBLED]
                         + [("area", -32.0), ("perimeter", -36.0), ("cj", -0.38e-15), ("cjsw", -0.37e-15),
                            ("pb", 0.0), ("php", -0.5), ("mj", 1.0), ("mj", -0.1), ("mjsw", 1.0)])
def test_junction_bad_input_raises(name, value):
    arguments = dict(HOLE, reverse=1.0)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        physics.junction_capacitance(**arguments)


def test_junction_grading_just_below_one():
    arguments = dict(HOLE, mj=0.999)
    assert physics.junction_charge(**arguments, v_from=0.0, v_to=1.0) > 0


@pytest.mark.parametrize("name", ["v_from", "v_to"])
@pytest.mark.parametrize("value", GARBLED)
def test_junction_charge_garbled_raises(name, value):
    arguments = dict(HOLE, v_from=0.0, v_to=1.0)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        physics.junction_charge(**arguments)


def _hole_junction(opposed=True):
    return physics.Junction(**HOLE, magic=True, opposed=opposed)


# deep n-well to substrate, made constant (no grading) so that it is easy to follow by hand
SUBSTRATE = physics.Junction(cj=0.1e-15, mj=0.0, pb=0.7, cjsw=0.0, mjsw=0.0, php=0.7, area=100.0, perimeter=40.0,
                             magic=True)


def test_well_load_by_hand():
    # selected n-well, the hole junction at 1 V:
    #   hole: 2 x (19.26295 fF + Magic's 0.12 x 32 = 3.84 fF) = 2 x 23.10295 = 46.2059 fF
    #   substrate: 0.1 x 100 + Magic's 0.12 x 100 = 10 + 12 = 22 fF
    #   total 68.2059 fF
    hole = _hole_junction()
    assert physics.well_load([hole], [1.0]) == pytest.approx(46.2059e-15, abs=2e-19)
    assert physics.well_load([hole, SUBSTRATE], [1.0, 1.0]) == pytest.approx(68.2059e-15, abs=2e-19)
    assert physics.MAGIC_AREA_CAP == 0.12e-15


def test_opposed_junction_counts_twice():
    single, opposed = _hole_junction(opposed=False), _hole_junction()
    assert (single.count, opposed.count) == (1, 2)
    assert physics.well_load([opposed], [1.0]) == pytest.approx(2 * physics.well_load([single], [1.0]), rel=1e-12, abs=0)
    # the opposed junction's bias moves by twice the swing, 1 V to 3 V for a 1 V return
    expected = physics.junction_charge(**HOLE, v_from=1.0, v_to=3.0) + 3.84e-15 * 2.0
    assert physics.well_charge([opposed], [1.0], 1.0) == pytest.approx(expected, rel=1e-12, abs=0)
    assert physics.well_charge([single], [1.0], 1.0) == pytest.approx(
        physics.junction_charge(**HOLE, v_from=1.0, v_to=2.0) + 3.84e-15, rel=1e-12, abs=0)


def test_well_charge_by_hand():
    # dormant return of the n-well by 1 V:
    #   hole 1 V to 3 V: area 12.2368 x 0.890030 x (6.105688^0.66018 - 1.927432) = 12.2368 x 0.890030 x 1.374182
    #                    = 14.96638 fC, sidewall 13.4748 x 0.697781 x (6.609574^0.76643 - 2.243458)
    #                    = 13.4748 x 0.697781 x 2.008662 = 18.88636 fC, kit 33.85274 fC
    #                    Magic 3.84 fF x 2 V = 7.68 fC, so 41.53274 fC
    #   substrate 1 V to 2 V: 22 fF x 1 V = 22 fC
    #   total 63.53274 fC, and the selecting edge moves the same charge back
    junctions = [_hole_junction(), SUBSTRATE]
    assert physics.well_charge(junctions, [1.0, 1.0], 1.0) == pytest.approx(63.53274e-15, abs=5e-20)
    assert physics.well_charge(junctions, [3.0, 2.0], -1.0) == pytest.approx(-63.53274e-15, abs=5e-20)


def test_well_charge_slope_is_well_load():
    junctions = [_hole_junction(), SUBSTRATE]
    step = 1e-6
    slope = (physics.well_charge(junctions, [1.5, 1.2], step) - physics.well_charge(junctions, [1.5, 1.2], -step)) / (2 * step)
    assert slope == pytest.approx(physics.well_load(junctions, [1.5, 1.2]), rel=1e-8, abs=0)


@pytest.mark.parametrize("junctions, reverses", [
    (None, [1.0]),
    ([], []),
    (["hole"], [1.0]),
    ([SUBSTRATE], None),
    ([SUBSTRATE], [1.0, 1.0]),
    ([SUBSTRATE], [math.nan]),
    ([SUBSTRATE], ["1.0"]),
    ([SUBSTRATE], [-0.31]),
])
def test_well_load_bad_input_raises(junctions, reverses):
    with pytest.raises(ValueError):
        physics.well_load(junctions, reverses)


@pytest.mark.parametrize("swing", GARBLED)
def test_well_charge_garbled_swing_raises(swing):
    with pytest.raises(ValueError, match="swing"):
        physics.well_charge([SUBSTRATE], [1.0], swing)


def test_well_charge_past_forward_limit_raises():
    # an opposed junction at 0.2 V that swings down by 0.25 V reaches -0.3 V
    with pytest.raises(ValueError, match="forward"):
        physics.well_charge([_hole_junction()], [0.2], -0.25)


@pytest.mark.parametrize("changes", [{"area": -1.0}, {"cj": None}, {"magic": 1}, {"opposed": "yes"}, {"mj": math.nan}])
def test_junction_record_bad_input_raises(changes):
    arguments = dict(HOLE, magic=True, opposed=True)
    arguments.update(changes)
    with pytest.raises(ValueError):
        physics.Junction(**arguments)


# driver settling

def test_settling_constant_by_hand():
    # 50 fF x 0.9 V / 10 uA = 4.5 ns, plus 0.2 ns of shifter delay
    assert physics.settling_time(lambda v: 50e-15, lambda v: -10e-6, 2.0, 1.0, delay=0.2e-9) == pytest.approx(4.7e-9, rel=1e-12, abs=0)
    assert physics.settling_time(lambda v: 50e-15, lambda v: 10e-6, -1.0, 0.0) == pytest.approx(4.5e-9, rel=1e-12, abs=0)
    assert physics.settling_time(lambda v: 50e-15, lambda v: 10e-6, -1.0, 0.0, band=0.5) == pytest.approx(2.5e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("v_start, v_target", [(2.0, 1.0), (-1.0, 0.0)])
def test_settling_rc_by_hand(v_start, v_target):
    # R C ln(1/band) = 10 kohm x 50 fF x ln 10 = 0.5 ns x 2.302585 = 1.151293 ns, falling and rising
    time = physics.settling_time(lambda v: 50e-15, lambda v: (v_target - v) / 10e3, v_start, v_target)
    assert time == pytest.approx(1.151293e-9, rel=5e-3, abs=0)


def test_settling_of_well_load_is_charge_over_current():
    # with a constant current the integral is the charge of the 0.9 V travel over the current
    junctions = [_hole_junction(), SUBSTRATE]
    capacitance = lambda v: physics.well_load(junctions, [1.0 + 2 * (v - 1.0), v])
    charge = physics.well_charge(junctions, [3.0, 2.0], -0.9)
    time = physics.settling_time(capacitance, lambda v: -20e-6, 2.0, 1.0)
    assert time == pytest.approx(-charge / 20e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("current", [
    lambda v: 10e-6,                # away from the target
    lambda v: 0.0,
    lambda v: (1.5 - v) * 1e-5,    # reverses halfway down
    lambda v: (v - 2.0) * 1e-5,    # zero at the start
    lambda v: (1.1 - v) * 1e-5,    # zero at the band edge
    lambda v: math.nan,
    lambda v: None,
    lambda v: "10u",
])
def test_settling_bad_current_raises(current):
    with pytest.raises(ValueError, match="current"):
        physics.settling_time(lambda v: 50e-15, current, 2.0, 1.0)


@pytest.mark.parametrize("capacitance", [lambda v: 0.0, lambda v: -50e-15, lambda v: None, lambda v: math.inf])
def test_settling_bad_capacitance_raises(capacitance):
    with pytest.raises(ValueError, match="capacitance"):
        physics.settling_time(capacitance, lambda v: -10e-6, 2.0, 1.0)


@pytest.mark.parametrize("changes, message", [
    ({"capacitance": None}, "capacitance"),
    ({"capacitance": 50e-15}, "capacitance"),
    ({"current": "10u"}, "current"),
    ({"v_start": None}, "v_start"),
    ({"v_target": math.nan}, "v_target"),
    ({"v_target": 2.0}, "swing"),
    ({"band": 0.0}, "band"),
    ({"band": 1.0}, "band"),
    ({"band": "0.1"}, "band"),
    ({"delay": -1e-12}, "delay"),
    ({"panels": 0}, "panels"),
    ({"panels": 2.5}, "panels"),
    ({"panels": None}, "panels"),
])
def test_settling_bad_input_raises(changes, message):
    arguments = dict(capacitance=lambda v: 50e-15, current=lambda v: -10e-6, v_start=2.0, v_target=1.0)
    arguments.update(changes)
    with pytest.raises(ValueError, match=message):
        physics.settling_time(**arguments)


# bitline split

def test_read_current_by_hand():
    # 40 uA x (0.5/0.55)^1.3 = 40 uA x exp(1.3 x -0.0953102) = 40 uA x 0.883465 = 35.3386 uA
    assert physics.read_current(40e-6, 0.45, 0.5, 1.0, 1.3) == pytest.approx(35.3386e-6, abs=1e-10)
    assert physics.read_current(40e-6, 0.45, 0.45, 1.0, 1.3) == pytest.approx(40e-6, rel=1e-12, abs=0)
    # square law: (0.5/0.55)^2 = 0.826446
    assert physics.read_current(40e-6, 0.45, 0.5, 1.0, 2.0) == pytest.approx(33.0579e-6, abs=1e-10)


@pytest.mark.parametrize("index, value", [(index, value) for index in range(5) for value in GARBLED]
                         + [(0, 0.0), (0, -40e-6), (4, 0.99), (4, 2.01), (2, 1.0), (1, 1.0), (3, 0.0)])
def test_read_current_bad_input_raises(index, value):
    arguments = [40e-6, 0.45, 0.5, 1.0, 1.3]
    arguments[index] = value
    with pytest.raises(ValueError):
        physics.read_current(*arguments)


def test_split_constant_by_hand():
    # 20 fF x 100 mV / 10 uA = 0.2 ns
    assert physics.split_time(20e-15, 0.1, lambda t: 10e-6, 1e-9, steps=1000) == pytest.approx(0.2e-9, rel=1e-9, abs=0)
    assert physics.split_time(20e-15, 0.1, lambda t: 10e-6, 0.201e-9, steps=7) == pytest.approx(0.2e-9, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="does not split"):
        physics.split_time(20e-15, 0.1, lambda t: 10e-6, 0.199e-9, steps=1000)


def test_split_ramps_by_hand():
    # rising, I = k t with k = 1e4 A/s: t = sqrt(2 x 20 fF x 0.1 V / 1e4) = sqrt(4e-19) = 0.6324555 ns
    rising = physics.split_time(20e-15, 0.1, lambda t: 1e4 * t, 2e-9, steps=1000)
    assert rising == pytest.approx(0.6324555e-9, rel=1e-6, abs=0)
    # falling, I = 20 uA - k t: 20e-6 t - 5e3 t^2 = 2e-15, t = (20e-6 - sqrt(3.6e-10))/1e4 = 0.1026334 ns
    falling = physics.split_time(20e-15, 0.1, lambda t: 20e-6 - 1e4 * t, 1e-9, steps=1000)
    assert falling == pytest.approx(0.1026334e-9, rel=1e-6, abs=0)


def test_split_under_moving_well():
    # the body bias decays from 1 V with 0.1 ns, so the split lies between the times at 1 V and at zero bias
    vth0, gamma, phi2 = physics.fit_body_effect(NFET_BIASES, NFET_THRESHOLDS)

    def current(time, bias=None):
        bias = math.exp(-time / 0.1e-9) if bias is None else bias
        return physics.read_current(40e-6, vth0, physics.threshold(vth0, gamma, phi2, bias), 1.0, 1.3)

    moving = physics.split_time(20e-15, 0.1, current, 2e-9, steps=2000)
    assert 2e-15 / current(0.0, 0.0) < moving < 2e-15 / current(0.0, 1.0)


@pytest.mark.parametrize("current", [lambda t: -1e-6, lambda t: math.nan, lambda t: None, lambda t: "10u"])
def test_split_bad_current_raises(current):
    with pytest.raises(ValueError, match="current"):
        physics.split_time(20e-15, 0.1, current, 1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"bitline_cap": None}, "bitline_cap"),
    ({"bitline_cap": -20e-15}, "bitline_cap"),
    ({"split": 0.0}, "split"),
    ({"split": "0.1"}, "split"),
    ({"current": 10e-6}, "current"),
    ({"horizon": math.inf}, "horizon"),
    ({"steps": 0}, "steps"),
    ({"steps": 10.0}, "steps"),
])
def test_split_bad_input_raises(changes, message):
    arguments = dict(bitline_cap=20e-15, split=0.1, current=lambda t: 10e-6, horizon=1e-9)
    arguments.update(changes)
    with pytest.raises(ValueError, match=message):
        physics.split_time(**arguments)


# pulse energy

def test_pulse_energy_by_hand():
    # 60 fC x 2.0 V + 45 fC x |-1.0 V| + 5 fJ = 120 + 45 + 5 = 170 fJ
    assert physics.pulse_energy(60e-15, 45e-15, 2.0, -1.0, 5e-15) == pytest.approx(170e-15, rel=1e-12, abs=0)
    # charges the other way round: 45 x 2.0 + 60 x 1.0 + 5 = 155 fJ
    assert physics.pulse_energy(45e-15, 60e-15, 2.0, -1.0, 5e-15) == pytest.approx(155e-15, rel=1e-12, abs=0)
    # the reference with the well rails at VDD and VSS draws nothing from VPWELL
    assert physics.pulse_energy(60e-15, 45e-15, 1.0, 0.0) == pytest.approx(60e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("index, value", [(index, value) for index in range(5) for value in GARBLED]
                         + [(0, -60e-15), (1, -45e-15), (2, 0.0), (3, 0.5), (4, -5e-15)])
def test_pulse_energy_bad_input_raises(index, value):
    arguments = [60e-15, 45e-15, 2.0, -1.0, 5e-15]
    arguments[index] = value
    with pytest.raises(ValueError):
        physics.pulse_energy(*arguments)
