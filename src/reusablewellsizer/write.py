import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sweeps
from .sweeps import Sweep, SweepError

Q_SWEEP = "write_q.txt"
QB_SWEEP = "write_qb.txt"
# share of the starting bitline voltage by which the high node must lead at the start and trail at the end
STATE_SEPARATION = 0.5
WriteError = SweepError


@dataclass(frozen=True)
class Trips:
    """Bitline voltage at which the cell flips, in volts.

    trip_q is BL when a 0 is written into Q, trip_qb is BLB when a 0 is written into QB.
    """

    trip_q: float
    trip_qb: float

    @property
    def trip(self) -> float:
        return min(self.trip_q, self.trip_qb)


def read_sweep(path) -> Sweep:
    return sweeps.read_sweep(path, falling=True, label="bitline")


def check_span(sweep: Sweep, vdd: float, path) -> None:
    sweeps.check_span(sweep, vdd, 0, path)


def check_end(sweep: Sweep, path) -> None:
    """Fail on a bitline sweep that stops short of 0 V when the supply is not given."""
    tolerance = sweeps.SPAN_TOLERANCE + 1e-6 * abs(sweep.sweep[0])
    if sweep.sweep[-1] > tolerance:
        raise WriteError(f"{path}: the bitline stops at {sweep.sweep[-1]:g} V, short of 0 V")


def flip_point(sweep: Sweep, high: str, what: str = "sweep") -> float:
    """Bitline voltage where the node that starts high falls below the other one.

    high names that node ("q" or "qb"). The crossing is interpolated linearly between the last row
    that holds and the first that has flipped. The first row must hold the intended state, the last
    the written one, and the cell must not flip back in between.
    """
    if high not in ("q", "qb"):
        raise ValueError(f"high must be q or qb, not {high!r}")
    low = "qb" if high == "q" else "q"
    lead = getattr(sweep, high) - getattr(sweep, low)
    separation = STATE_SEPARATION * abs(sweep.sweep[0])

    if lead[0] < separation:
        raise WriteError(f"{what}: starts with {high} {getattr(sweep, high)[0]:.3f} V and {low} {getattr(sweep, low)[0]:.3f} V, "
                         f"not in the state with {high} high")
    flipped = np.flatnonzero(lead < 0)
    if flipped.size == 0:
        raise WriteError(f"{what}: {high} stays above {low} down to {sweep.sweep[-1]:g} V, so the cell is not written")
    first = flipped[0]
    if np.any(lead[first:] >= 0):
        raise WriteError(f"{what}: the cell flips at row {first + 2} and flips back later")
    if -lead[-1] < separation:
        raise WriteError(f"{what}: ends with {high} {getattr(sweep, high)[-1]:.3f} V and {low} {getattr(sweep, low)[-1]:.3f} V, "
                         f"not in the written state")

    before, after = lead[first - 1], lead[first]
    share = before / (before - after)
    return float(sweep.sweep[first - 1] + (sweep.sweep[first] - sweep.sweep[first - 1]) * share)


def measure(folder, vdd: float | None = None) -> Trips:
    folder = Path(folder)
    trips = []
    for name, high in ((Q_SWEEP, "q"), (QB_SWEEP, "qb")):
        sweep = read_sweep(folder / name)
        if vdd is not None:
            check_span(sweep, vdd, folder / name)
        else:
            check_end(sweep, folder / name)
        trips.append(flip_point(sweep, high, str(folder / name)))
    return Trips(*trips)


def main(argv=None) -> int:
    return sweeps.run(argv, "wellsizer write", "Write trip points from the sweeps of the write testbench.", measure,
                      lambda result: [("trip_q_mv", result.trip_q), ("trip_qb_mv", result.trip_qb), ("trip_mv", result.trip)])


if __name__ == "__main__":
    sys.exit(main())
