import math
from dataclasses import dataclass, replace

GRID = 0.005
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
MAX_WIDTH = 5.0

# Pelgrom coefficients of the kit's mismatch models in V*um (sw_mm_vth0_sky130_fd_pr__nfet_01v8 and
# sw_mm_vth0_sky130_fd_pr__pfet_01v8 in combined/continuous/models_global.spice)
AVT_NFET = 3.356e-3
AVT_PFET = 5.856e-3


@dataclass(frozen=True)
class BitcellSizes:
    pd_w: float
    pd_l: float
    ax_w: float
    ax_l: float
    pu_w: float
    pu_l: float


@dataclass(frozen=True)
class Inputs:
    """Square-law devices at tt and 25 C, with the design targets.

    vtn and vtp are threshold magnitudes, strength_ratio is the nfet beta over the pfet beta at equal W/L.
    """

    vdd: float = 1.0
    vtn: float = 0.70
    vtp: float = 0.745
    strength_ratio: float = 2.5
    read_limit: float = 0.080
    read_margin: float = 0.070
    write_margin: float = 0.075
    min_cell_ratio: float = 1.5
    sigmas: float = 3.0
    ax_w: float = MIN_WIDTH
    ax_l: float = MIN_LENGTH
    pu_w: float = MIN_WIDTH
    pu_l: float = MIN_LENGTH
    pd_l: float = MIN_LENGTH

    def __post_init__(self):
        if not 0 < self.vdd <= 1.8:
            raise ValueError(f"vdd {self.vdd} V is outside 0 to 1.8 V")
        for name in ("vtn", "vtp"):
            if not 0 < getattr(self, name) < self.vdd:
                raise ValueError(f"{name} {getattr(self, name)} V must lie between 0 and vdd")
        if not 1.0 <= self.min_cell_ratio <= 4.0:
            raise ValueError(f"least cell ratio {self.min_cell_ratio} is outside 1 to 4")
        if not 0.5 <= self.strength_ratio <= 10:
            raise ValueError(f"strength ratio {self.strength_ratio} is outside 0.5 to 10")
        for name in ("read_limit", "read_margin", "write_margin", "sigmas"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        for name in ("ax", "pu", "pd"):
            check_device(name, getattr(self, f"{name}_w", MIN_WIDTH), getattr(self, f"{name}_l"))


def check_device(name: str, width: float, length: float) -> None:
    if not MIN_WIDTH - 1e-9 <= width <= MAX_WIDTH:
        raise ValueError(f"{name} width {width} um is outside {MIN_WIDTH} to {MAX_WIDTH} um")
    if not MIN_LENGTH - 1e-9 <= length <= 10 * MIN_LENGTH:
        raise ValueError(f"{name} length {length} um is outside {MIN_LENGTH} to {10 * MIN_LENGTH} um")
    for value in (width, length):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise ValueError(f"{name} {value} um is off the {GRID} um grid")


def sigma_vt_nfet(width: float, length: float) -> float:
    """The kit scales the nfet's mismatch term by the same width and length factors as its corner shift."""
    shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return AVT_NFET / math.sqrt(width * length) * shape


def sigma_vt_pfet(width: float, length: float) -> float:
    return AVT_PFET / math.sqrt(width * length)


def trip_point(vdd: float, vtn: float, vtp: float) -> float:
    """Input at which the pull-down and the pull-up carry the same weak-inversion current."""
    return (vdd + vtn - vtp) / 2


def read_level(vdd: float, gate: float, cell_ratio: float, vt_pd: float, vt_ax: float) -> float:
    """Low storage node with the access saturated against the pull-down."""
    access = vdd - vt_ax
    drive = gate - vt_pd
    if access <= 0:
        return 0.0
    if drive <= 0:
        return access
    total = access + cell_ratio * drive
    root = total * total - (1 + cell_ratio) * access * access
    level = (total - math.sqrt(root)) / (1 + cell_ratio) if root >= 0 else math.inf
    if level <= drive:
        return level
    return max(access - math.sqrt(cell_ratio) * drive, 0.0)


def read_side(inputs: Inputs, cell_ratio: float, shifts=(0.0, 0.0, 0.0, 0.0)) -> float:
    """Side of the read square of one lobe.

    The square rests with its top on VDD and its left side on the read level that the other node's
    lobe edge sets, so S + V0(VDD - S) = VM. shifts are threshold shifts of the low side's pull-down
    and access, and of the high side's pull-down and pull-up.
    """
    pd, ax, other_pd, other_pu = shifts
    vm = trip_point(inputs.vdd, inputs.vtn + other_pd, inputs.vtp + other_pu)

    def excess(side):
        return side + read_level(inputs.vdd, inputs.vdd - side, cell_ratio, inputs.vtn + pd, inputs.vtn + ax) - vm

    low, high = 0.0, inputs.vdd
    if excess(low) >= 0:
        return 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return low


def read_sigma(inputs: Inputs, sizes: BitcellSizes, cell_ratio: float | None = None,
               base=(0.0, 0.0, 0.0, 0.0)) -> float:
    """Root sum of the read square's sensitivity to each threshold times its Pelgrom sigma. base holds
    threshold offsets of the four devices from inputs.vtn and inputs.vtp, as read_side takes them."""
    if cell_ratio is None:
        cell_ratio = (sizes.pd_w / sizes.pd_l) / (sizes.ax_w / sizes.ax_l)
    spreads = (sigma_vt_nfet(sizes.pd_w, sizes.pd_l), sigma_vt_nfet(sizes.ax_w, sizes.ax_l),
               sigma_vt_nfet(sizes.pd_w, sizes.pd_l), sigma_vt_pfet(sizes.pu_w, sizes.pu_l))
    step = 1e-3
    total = 0.0
    for index, spread in enumerate(spreads):
        up = list(base)
        down = list(base)
        up[index] += step
        down[index] -= step
        slope = (read_side(inputs, cell_ratio, up) - read_side(inputs, cell_ratio, down)) / (2 * step)
        total += (slope * spread) ** 2
    return math.sqrt(total)


def write_trip(inputs: Inputs, pull_up_ratio: float, vt_ax: float | None = None, vt_pu: float | None = None) -> float:
    """Highest bitline that still writes: the saturated access, its source on the bitline, must carry the
    saturated pull-up's current, VB = VDD - VTn - (VDD - VTp)/sqrt(strength ratio x pull-up ratio)."""
    access = inputs.vdd - (inputs.vtn if vt_ax is None else vt_ax)
    pull = inputs.vdd - (inputs.vtp if vt_pu is None else vt_pu)
    return access - max(pull, 0.0) / math.sqrt(inputs.strength_ratio * pull_up_ratio)


def write_sigma(inputs: Inputs, sizes: BitcellSizes, pull_up_ratio: float) -> float:
    """The trip follows the access threshold one for one and the pull-up's over the root of the ratio."""
    slope = 1 / math.sqrt(inputs.strength_ratio * pull_up_ratio)
    return math.hypot(sigma_vt_nfet(sizes.ax_w, sizes.ax_l), slope * sigma_vt_pfet(sizes.pu_w, sizes.pu_l))


def write_estimate(vdd: float, vt_ax: float, vt_pu: float, access_current: float, pull_up_current: float,
                   slope_ax: float, slope_pu: float, sigma_ax: float, sigma_pu: float) -> tuple[float, float]:
    """Write trip and its sigma from the two devices' on-currents.

    With both devices saturated, VB = (VDD - VTn)(1 - sqrt(Ipu/Iax)), which is write_trip() with the
    gain ratio taken from the currents, so no overdrive near zero divides. A threshold moves a current
    by -min(2/(VDD - VT), ln 10/S) per volt, the square law bounded by the weak-inversion slope.
    """
    for name, value in (("vdd", vdd), ("vt_ax", vt_ax), ("vt_pu", vt_pu), ("access_current", access_current),
                        ("pull_up_current", pull_up_current), ("slope_ax", slope_ax), ("slope_pu", slope_pu),
                        ("sigma_ax", sigma_ax), ("sigma_pu", sigma_pu)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if min(access_current, pull_up_current, slope_ax, slope_pu) <= 0 or min(sigma_ax, sigma_pu) < 0:
        raise ValueError("currents and slopes must be positive and sigmas not negative")
    overdrive = vdd - vt_ax
    if overdrive <= 0:
        raise ValueError(f"the access threshold {vt_ax} V is not below vdd {vdd} V")
    root = math.sqrt(pull_up_current / access_current)
    trip = overdrive * (1 - root)

    def efficiency(vt, slope):
        room = vdd - vt
        square = 2 / room if room > 0 else math.inf
        return min(square, math.log(10) / slope)

    by_access = -(1 - root) - overdrive / 2 * root * efficiency(vt_ax, slope_ax)
    by_pull_up = overdrive / 2 * root * efficiency(vt_pu, slope_pu)
    return trip, math.hypot(by_access * sigma_ax, by_pull_up * sigma_pu)


@dataclass(frozen=True)
class Estimate:
    sizes: BitcellSizes
    cell_ratio: float
    pull_up_ratio: float
    read_side: float
    read_sigma: float
    write_trip: float
    write_sigma: float
    trip_point: float


def evaluate(inputs: Inputs, sizes: BitcellSizes) -> Estimate:
    for name in ("pd", "ax", "pu"):
        check_device(name, getattr(sizes, f"{name}_w"), getattr(sizes, f"{name}_l"))
    cell_ratio = (sizes.pd_w / sizes.pd_l) / (sizes.ax_w / sizes.ax_l)
    pull_up_ratio = (sizes.ax_w / sizes.ax_l) / (sizes.pu_w / sizes.pu_l)
    return Estimate(sizes, cell_ratio, pull_up_ratio, read_side(inputs, cell_ratio), read_sigma(inputs, sizes),
                    write_trip(inputs, pull_up_ratio), write_sigma(inputs, sizes, pull_up_ratio),
                    trip_point(inputs.vdd, inputs.vtn, inputs.vtp))


def read_holds(inputs: Inputs, estimate: Estimate) -> bool:
    return estimate.read_side - inputs.sigmas * estimate.read_sigma >= inputs.read_limit + inputs.read_margin


def write_holds(inputs: Inputs, estimate: Estimate) -> bool:
    return estimate.write_trip - inputs.sigmas * estimate.write_sigma >= inputs.write_margin


def _widen(sizes: BitcellSizes, device: str, holds) -> BitcellSizes:
    """The first width on the grid, from the one given, at which holds(estimate) is true."""
    first = getattr(sizes, f"{device}_w")
    for step in range(round((MAX_WIDTH - first) / GRID) + 1):
        sizes = replace(sizes, **{f"{device}_w": round(first + step * GRID, 3)})
        if holds(sizes):
            return sizes
    return None


def estimate_bitcell(inputs: Inputs | None = None) -> BitcellSizes:
    """The pull-up is kept as given (minimum by default). The access widens on the grid until the write
    trip less its mismatch spread clears the write margin. The pull-down starts at the least cell ratio,
    below which the read estimate was never compared with simulation, and widens until the read square
    less its spread clears the read limit and margin."""
    inputs = inputs or Inputs()
    sizes = BitcellSizes(MIN_WIDTH, inputs.pd_l, inputs.ax_w, inputs.ax_l, inputs.pu_w, inputs.pu_l)
    written = _widen(sizes, "ax", lambda trial: write_holds(inputs, evaluate(inputs, trial)))
    if written is None:
        raise ValueError(f"the cell is not writable: no access up to {MAX_WIDTH} um meets the write margin")
    least = inputs.min_cell_ratio * written.ax_w / written.ax_l * written.pd_l
    start = max(MIN_WIDTH, math.ceil(round(least / GRID, 6)) * GRID)
    read = _widen(replace(written, pd_w=round(start, 3)), "pd", lambda trial: read_holds(inputs, evaluate(inputs, trial)))
    if read is None:
        raise ValueError(f"no pull-down up to {MAX_WIDTH} um meets the read limit with its margin")
    return read
