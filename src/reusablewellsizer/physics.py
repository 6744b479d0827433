import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Magic extracts the p-well to deep n-well and the deep n-well to substrate junctions as this
# capacitance per um2 of area, with no sidewall and no bias dependence
MAGIC_AREA_CAP = 0.12e-15

# largest forward bias on a source or well junction in any state, from the supply order
FORWARD_LIMIT = 0.3

# ngspice continues the depletion capacitance as a straight line beyond FC x PB, and the kit's
# diodes leave FC at its default of 0.5, so the written form holds only up to there
DEPLETION_FRACTION = 0.5

PHI2_RANGE = (1e-6, 1e3)
GAUSS_ORDER = 8
MAX_COUNT = 1_000_000

_GAUSS_NODES, _GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(GAUSS_ORDER)


# input checks

def _number(name, value) -> float:
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def _positive(name, value) -> float:
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def _nonnegative(name, value) -> float:
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value}")
    return value


def _grading(name, value) -> float:
    value = _number(name, value)
    if not 0 <= value < 1:
        raise ValueError(f"{name} {value} is outside 0 to 1 (1 excluded)")
    return value


def _count(name, value) -> int:
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, not {type(value).__name__}")
    if not 1 <= value <= MAX_COUNT:
        raise ValueError(f"{name} {value} is outside 1 to {MAX_COUNT}")
    return int(value)


def _points(name, values) -> list[float]:
    if values is None:
        raise ValueError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of numbers, not {type(values).__name__}")
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a sequence of numbers, not {type(values).__name__}") from None
    return [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]


def _callable(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if not callable(value):
        raise ValueError(f"{name} must be callable, not {type(value).__name__}")
    return value


# body effect

def threshold_shift(gamma: float, phi2: float, vsb: float) -> float:
    """Rise of the threshold magnitude at a reverse source-body bias vsb (negative for forward bias).

    phi2 is the surface potential 2 phiF in volts and gamma the body-effect coefficient in V^0.5.
    """
    gamma = _nonnegative("gamma", gamma)
    phi2 = _positive("phi2", phi2)
    vsb = _number("vsb", vsb)
    limit = min(FORWARD_LIMIT, phi2)
    if vsb < -limit:
        raise ValueError(f"vsb {vsb} V forward-biases the source beyond {limit:.4g} V")
    return gamma * (math.sqrt(phi2 + vsb) - math.sqrt(phi2))


def threshold(vth0: float, gamma: float, phi2: float, vsb: float) -> float:
    return _number("vth0", vth0) + threshold_shift(gamma, phi2, vsb)


def _sqrt_step(phi2, low, high):
    # difference of square roots without cancellation at large phi2
    return (high - low) / (math.sqrt(phi2 + high) + math.sqrt(phi2 + low))


def fit_body_effect(vsb_points, vth_points) -> tuple[float, float, float]:
    """VTH0, gamma and phi2 of the curve through three points of rising reverse bias.

    The ratio of the two threshold steps fixes phi2 alone. It lies strictly between the ratio of the
    bias steps (phi2 very large, a straight line) and that of the square roots of the biases (phi2 at
    zero), so points outside that range do not follow the form and raise. phi2 is searched from
    PHI2_RANGE[0] to PHI2_RANGE[1].
    """
    biases = _points("vsb_points", vsb_points)
    thresholds = _points("vth_points", vth_points)
    if len(biases) != 3 or len(thresholds) != 3:
        raise ValueError(f"the fit needs exactly three points, got {len(biases)} biases and {len(thresholds)} thresholds")
    if biases[0] < 0:
        raise ValueError(f"vsb_points[0] {biases[0]} V is a forward bias, the fit needs reverse biases")
    if not biases[0] < biases[1] < biases[2]:
        raise ValueError(f"vsb_points {biases} must rise strictly")

    low_bias, middle_bias, high_bias = biases
    rise = thresholds[1] - thresholds[0]
    bend = thresholds[2] - thresholds[1]
    if rise <= 0:
        raise ValueError("the points do not follow the body-effect form: the threshold must rise with vsb")
    ratio = bend / rise

    def excess(phi2):
        return _sqrt_step(phi2, middle_bias, high_bias) / _sqrt_step(phi2, low_bias, middle_bias) - ratio

    smallest, largest = PHI2_RANGE
    if excess(smallest) >= 0 or excess(largest) <= 0:
        bounds = (excess(smallest) + ratio, excess(largest) + ratio)
        raise ValueError(f"the points do not follow the body-effect form: step ratio {ratio:.6g} is outside "
                         f"{bounds[0]:.6g} to {bounds[1]:.6g}")
    phi2 = brentq(excess, smallest, largest, xtol=1e-14, rtol=1e-12, maxiter=200)
    gamma = rise / _sqrt_step(phi2, low_bias, middle_bias)
    vth0 = thresholds[0] - gamma * _sqrt_step(phi2, 0.0, low_bias)
    return vth0, gamma, phi2


# leakage

def thermal_voltage(temperature: float) -> float:
    """kT/q in volts at a temperature in Celsius."""
    temperature = _number("temperature", temperature)
    if temperature <= -ZERO_CELSIUS:
        raise ValueError(f"temperature {temperature} C is at or below absolute zero")
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / ELEMENTARY_CHARGE


def subthreshold_current(i0: float, width: float, vth: float, slope: float, vds: float, temperature: float,
                         vgs: float = 0.0) -> float:
    """Weak-inversion drain current in A, I0 W 10^((VGS - VTH)/S) (1 - exp(-VDS/vT)).

    i0 is in A per um of width at VGS = VTH, width in um, slope S in V/decade. Voltages are magnitudes,
    so the same form serves the pfet.
    """
    i0 = _nonnegative("i0", i0)
    width = _positive("width", width)
    vth = _number("vth", vth)
    slope = _positive("slope", slope)
    vds = _nonnegative("vds", vds)
    vgs = _number("vgs", vgs)
    thermal = thermal_voltage(temperature)
    least = math.log(10) * thermal
    if slope < least:
        raise ValueError(f"slope {slope} V/decade is below the thermal limit of {least:.6f} V/decade at {temperature} C")
    if vgs > vth:
        raise ValueError(f"vgs {vgs} V lies above vth {vth} V, outside the subthreshold form")
    return i0 * width * 10 ** ((vgs - vth) / slope) * -math.expm1(-vds / thermal)


def floor_current(width: float, gidl_per_um: float, junction_area: float, junction_density: float) -> float:
    """Leakage that does not follow the gate: GIDL in A per um of width plus the drain junction in A per um2."""
    width = _positive("width", width)
    gidl_per_um = _nonnegative("gidl_per_um", gidl_per_um)
    junction_area = _nonnegative("junction_area", junction_area)
    junction_density = _nonnegative("junction_density", junction_density)
    return width * gidl_per_um + junction_area * junction_density


def off_current(i0: float, width: float, vth: float, slope: float, vds: float, temperature: float,
                gidl_per_um: float, junction_area: float, junction_density: float, vgs: float = 0.0) -> float:
    return (subthreshold_current(i0, width, vth, slope, vds, temperature, vgs)
            + floor_current(width, gidl_per_um, junction_area, junction_density))


# well capacitance

def _diode(cj, mj, pb, cjsw, mjsw, php, area, perimeter) -> tuple[float, ...]:
    return (_nonnegative("cj", cj), _grading("mj", mj), _positive("pb", pb),
            _nonnegative("cjsw", cjsw), _grading("mjsw", mjsw), _positive("php", php),
            _nonnegative("area", area), _nonnegative("perimeter", perimeter))


def forward_limit(pb: float, php: float) -> float:
    """Largest forward bias in V that the junction functions accept: 0.3 V or FC x PB or FC x PHP, the least."""
    return min(FORWARD_LIMIT, DEPLETION_FRACTION * _positive("pb", pb), DEPLETION_FRACTION * _positive("php", php))


def _reverse(name, value, pb, php) -> float:
    value = _number(name, value)
    limit = forward_limit(pb, php)
    if value < -limit:
        raise ValueError(f"{name} {value} V forward-biases the junction beyond {limit:.4g} V")
    return value


def junction_capacitance(cj: float, mj: float, pb: float, cjsw: float, mjsw: float, php: float,
                         area: float, perimeter: float, reverse: float) -> float:
    """Depletion capacitance in F, CJ A/(1 + V/PB)^MJ + CJSW P/(1 + V/PHP)^MJSW at reverse bias V.

    cj is in F/um2, cjsw in F/um, area in um2 and perimeter in um. A forward bias (negative reverse)
    is accepted up to forward_limit(pb, php).
    """
    cj, mj, pb, cjsw, mjsw, php, area, perimeter = _diode(cj, mj, pb, cjsw, mjsw, php, area, perimeter)
    reverse = _reverse("reverse", reverse, pb, php)
    return cj * area / (1 + reverse / pb) ** mj + cjsw * perimeter / (1 + reverse / php) ** mjsw


def junction_charge(cj: float, mj: float, pb: float, cjsw: float, mjsw: float, php: float,
                    area: float, perimeter: float, v_from: float, v_to: float) -> float:
    """Charge in C that moves the junction's reverse bias from v_from to v_to, the integral of
    junction_capacitance. Negative when the reverse bias falls."""
    cj, mj, pb, cjsw, mjsw, php, area, perimeter = _diode(cj, mj, pb, cjsw, mjsw, php, area, perimeter)
    v_from = _reverse("v_from", v_from, pb, php)
    v_to = _reverse("v_to", v_to, pb, php)

    def term(density, grading, potential):
        exponent = 1 - grading
        return density * potential / exponent * ((1 + v_to / potential) ** exponent - (1 + v_from / potential) ** exponent)

    return area * term(cj, mj, pb) + perimeter * term(cjsw, mjsw, php)


@dataclass(frozen=True)
class Junction:
    """One junction of a well's load, the kit's diode model with the area and perimeter that the layout draws.

    magic marks a junction whose area Magic also extracts at MAGIC_AREA_CAP. That capacitor stays in
    the extracted netlist, so it is added to the load. opposed marks the junction between a row's ring
    and hole. The far side is the row's other well, which moves the opposite way by the same pulse
    height, so its bias moves twice as far as the well and it counts twice in each driver's load.
    """

    cj: float
    mj: float
    pb: float
    cjsw: float
    mjsw: float
    php: float
    area: float
    perimeter: float
    magic: bool = False
    opposed: bool = False

    def __post_init__(self):
        _diode(self.cj, self.mj, self.pb, self.cjsw, self.mjsw, self.php, self.area, self.perimeter)
        for name in ("magic", "opposed"):
            if not isinstance(getattr(self, name), bool):
                raise ValueError(f"{name} must be True or False, not {getattr(self, name)!r}")

    @property
    def count(self) -> int:
        return 2 if self.opposed else 1

    @property
    def magic_capacitance(self) -> float:
        return MAGIC_AREA_CAP * self.area if self.magic else 0.0

    def capacitance(self, reverse: float) -> float:
        return junction_capacitance(self.cj, self.mj, self.pb, self.cjsw, self.mjsw, self.php,
                                    self.area, self.perimeter, reverse)

    def charge(self, v_from: float, v_to: float) -> float:
        return junction_charge(self.cj, self.mj, self.pb, self.cjsw, self.mjsw, self.php,
                               self.area, self.perimeter, v_from, v_to)


def _junctions(junctions, reverses) -> tuple[list, list[float]]:
    if junctions is None:
        raise ValueError("junctions is missing")
    junctions = list(junctions)
    if not junctions:
        raise ValueError("a well load needs at least one junction")
    for index, junction in enumerate(junctions):
        if not isinstance(junction, Junction):
            raise ValueError(f"junctions[{index}] must be a Junction, not {type(junction).__name__}")
    reverses = _points("reverses", reverses)
    if len(reverses) != len(junctions):
        raise ValueError(f"{len(reverses)} reverse biases given for {len(junctions)} junctions")
    return junctions, reverses


def well_load(junctions, reverses) -> float:
    """Capacitance in F that one well presents to its driver, with each junction at its reverse bias.

    Each junction adds its kit capacitance and Magic's area term, an opposed junction twice.
    """
    junctions, reverses = _junctions(junctions, reverses)
    return sum(junction.count * (junction.capacitance(reverse) + junction.magic_capacitance)
               for junction, reverse in zip(junctions, reverses))


def well_charge(junctions, reverses, swing: float) -> float:
    """Charge in C that moves one well, each junction starting at its reverse bias.

    swing is the change of reverse bias on a junction whose far side holds still (positive when the
    well returns to its dormant level). An opposed junction's bias moves by twice the swing.
    """
    junctions, reverses = _junctions(junctions, reverses)
    swing = _number("swing", swing)
    return sum(junction.charge(reverse, reverse + junction.count * swing)
               + junction.count * swing * junction.magic_capacitance
               for junction, reverse in zip(junctions, reverses))


# driver settling

def settling_time(capacitance, current, v_start: float, v_target: float, band: float = 0.1,
                  delay: float = 0.0, panels: int = 32) -> float:
    """Time in s for a node to move from v_start to within band x |v_target - v_start| of v_target.

    capacitance(V) in F and current(V) in A (into the node, so positive raises it) are callables of
    the node voltage. t = delay + integral of C(V)/I(V) dV, by GAUSS_ORDER-point Gauss-Legendre on
    each of panels equal panels. The current is checked at every node and at both ends of the path,
    and one that is zero or points away from the target raises.
    """
    capacitance = _callable("capacitance", capacitance)
    current = _callable("current", current)
    v_start = _number("v_start", v_start)
    v_target = _number("v_target", v_target)
    band = _number("band", band)
    if not 0 < band < 1:
        raise ValueError(f"band {band} is outside 0 to 1 (both excluded)")
    delay = _nonnegative("delay", delay)
    panels = _count("panels", panels)
    swing = v_target - v_start
    if swing == 0:
        raise ValueError(f"v_start equals v_target ({v_target} V), so there is no swing")
    v_end = v_target - band * swing

    def ratio(voltage):
        load = _positive(f"capacitance at {voltage:.6g} V", capacitance(voltage))
        drive = _number(f"current at {voltage:.6g} V", current(voltage))
        if drive * swing <= 0:
            raise ValueError(f"current at {voltage:.6g} V is {drive:.4g} A, which does not drive the node "
                             f"toward {v_target} V")
        return load / drive

    ratio(v_start)
    ratio(v_end)
    edges = np.linspace(v_start, v_end, panels + 1)
    half = (edges[1:] - edges[:-1]) / 2
    middles = (edges[1:] + edges[:-1]) / 2
    total = 0.0
    for middle, width in zip(middles, half):
        for node, weight in zip(_GAUSS_NODES, _GAUSS_WEIGHTS):
            total += weight * width * ratio(float(middle + width * node))
    return delay + total


# bitline split

def read_current(i_zero_bias: float, vth_zero_bias: float, vth: float, vdd: float, alpha: float) -> float:
    """Read current in A at threshold vth, scaled from its zero-bias value by the alpha-power law
    I ~ (VDD - VTH)^alpha. alpha lies between 1 (velocity saturated) and 2 (square law)."""
    i_zero_bias = _positive("i_zero_bias", i_zero_bias)
    vth_zero_bias = _number("vth_zero_bias", vth_zero_bias)
    vth = _number("vth", vth)
    vdd = _positive("vdd", vdd)
    alpha = _number("alpha", alpha)
    if not 1 <= alpha <= 2:
        raise ValueError(f"alpha {alpha} is outside 1 to 2")
    for name, value in (("vth_zero_bias", vth_zero_bias), ("vth", vth)):
        if value >= vdd:
            raise ValueError(f"{name} {value} V is not below vdd {vdd} V, so the alpha-power form does not hold")
    return i_zero_bias * ((vdd - vth) / (vdd - vth_zero_bias)) ** alpha


def split_time(bitline_cap: float, split: float, current, horizon: float, steps: int = 10_000) -> float:
    """First time in s at which the read current(t) in A has delivered bitline_cap x split.

    The charge is summed over steps equal steps up to horizon with the current taken as linear in each
    step, and the crossing step is solved exactly. A split not reached by horizon raises.
    """
    bitline_cap = _positive("bitline_cap", bitline_cap)
    split = _positive("split", split)
    current = _callable("current", current)
    horizon = _positive("horizon", horizon)
    steps = _count("steps", steps)
    target = bitline_cap * split
    step = horizon / steps

    def sample(time):
        return _nonnegative(f"current at {time:.6g} s", current(time))

    delivered = 0.0
    previous = sample(0.0)
    for index in range(1, steps + 1):
        present = sample(index * step)
        increment = (previous + present) / 2 * step
        if delivered + increment >= target:
            need = target - delivered
            slope = (present - previous) / step
            root = math.sqrt(max(previous * previous + 2 * slope * need, 0.0))
            return (index - 1) * step + 2 * need / (previous + root)
        delivered += increment
        previous = present
    raise ValueError(f"the bitline does not split by {split} V within {horizon:.6g} s ({steps} steps)")


# pulse energy

def pulse_energy(nwell_charge: float, pwell_charge: float, vnwell: float, vpwell: float,
                 shifter_energy: float = 0.0) -> float:
    """Energy in J of one well pulse drawn from the well rails.

    The n-well returns from VDD to VNWELL out of the VNWELL rail and the p-well from VSS to VPWELL
    out of the VPWELL rail. Charges are magnitudes in C.
    """
    nwell_charge = _nonnegative("nwell_charge", nwell_charge)
    pwell_charge = _nonnegative("pwell_charge", pwell_charge)
    vnwell = _positive("vnwell", vnwell)
    vpwell = _number("vpwell", vpwell)
    if vpwell > 0:
        raise ValueError(f"vpwell {vpwell} V lies above VSS")
    shifter_energy = _nonnegative("shifter_energy", shifter_energy)
    return nwell_charge * vnwell + pwell_charge * -vpwell + shifter_energy
