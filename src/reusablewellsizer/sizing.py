import math
from dataclasses import dataclass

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
