import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sweeps
from .sweeps import Sweep, SweepError

Q_SWEEP = "snm_q.txt"
QB_SWEEP = "snm_qb.txt"
TOUCH_TOLERANCE = 1e-4
SnmError = SweepError


@dataclass(frozen=True)
class Margins:
    """Side of the largest square in each lobe, in volts.

    lobe_low is the lobe of the state with Q low and QB high, lobe_high the other one.
    """

    lobe_low: float
    lobe_high: float

    @property
    def read(self) -> float:
        return min(self.lobe_low, self.lobe_high)


def read_sweep(path) -> Sweep:
    return sweeps.read_sweep(path, falling=False, label="sweep")


def check_span(sweep: Sweep, vdd: float, path) -> None:
    sweeps.check_span(sweep, 0, vdd, path)


def check_reach(sweep: Sweep, free: str, path) -> None:
    """Fail on a sweep that stops short of a supply that is not given.

    The free node (free names it, "q" or "qb") sits at the supply on the first row, where the input of
    its inverter is grounded. An end further below it than TOUCH_TOLERANCE no longer meets the other
    curve, so the lobe it bounds would be lost.
    """
    if abs(sweep.sweep[0]) > sweeps.SPAN_TOLERANCE:
        raise SnmError(f"{path}: the sweep starts at {sweep.sweep[0]:g} V, not from 0 V")
    supply = float(getattr(sweep, free)[0])
    if sweep.sweep[-1] < supply - TOUCH_TOLERANCE:
        raise SnmError(f"{path}: the sweep stops at {sweep.sweep[-1]:g} V, short of the supply of {supply:g} V "
                       f"that v({free}) holds on the first row")


def _rotated(x, y, what):
    """u along the diagonal, v across it, ordered by rising v."""
    u = (x + y) / math.sqrt(2)
    v = (y - x) / math.sqrt(2)
    step = np.diff(v)
    if not (np.all(step < 0) or np.all(step > 0)):
        raise SnmError(f"{what}: the curve is not monotone across the diagonal, so it is no inverter transfer curve")
    order = np.argsort(v)
    return v[order], u[order]


def _crossings(v, gap, tolerance):
    """Places where the gap between the curves is zero, as (v, interior) pairs, in rising v."""
    found = []
    if abs(gap[0]) <= tolerance:
        found.append((v[0], False))
    for index in range(len(v) - 1):
        left, right = gap[index], gap[index + 1]
        if left * right < 0:
            found.append((v[index] + (v[index + 1] - v[index]) * left / (left - right), True))
        elif right == 0 and 0 < index + 1 < len(v) - 1 and gap[index] * gap[index + 2] < 0:
            found.append((v[index + 1], True))
    if abs(gap[-1]) <= tolerance and (not found or found[-1][0] < v[-1]):
        found.append((v[-1], False))
    return found


def margins(forced_q: Sweep, forced_qb: Sweep, tolerance: float = TOUCH_TOLERANCE) -> Margins:
    """Largest square in each lobe of the butterfly.

    In coordinates turned by 45 degrees every square has its diagonal along u, with one corner on each
    curve, so its side is the gap in u between the curves over sqrt(2). A lobe is a stretch of v between
    two places where the curves meet. The two lobes are those on either side of the crossing (the
    metastable point) where the smaller of the pair is greatest.
    """
    v_q, u_q = _rotated(forced_q.q, forced_q.qb, "sweep of Q")
    v_qb, u_qb = _rotated(forced_qb.q, forced_qb.qb, "sweep of QB")

    low, high = max(v_q[0], v_qb[0]), min(v_q[-1], v_qb[-1])
    if low >= high:
        raise SnmError("the two curves do not overlap across the diagonal")
    grid = np.union1d(v_q, v_qb)
    grid = np.union1d(grid[(grid > low) & (grid < high)], [low, high])
    gap = np.interp(grid, v_q, u_q) - np.interp(grid, v_qb, u_qb)

    meeting = _crossings(grid, gap, tolerance * math.sqrt(2))
    sides = []
    for (start, _), (end, _) in zip(meeting, meeting[1:]):
        inside = gap[(grid > start) & (grid < end)]
        peak = inside[np.argmax(np.abs(inside))] if inside.size else 0.0
        sides.append(peak / math.sqrt(2))

    best = None
    for index, (_, interior) in enumerate(meeting[1:-1], start=1):
        before, after = sides[index - 1], sides[index]
        if interior and before * after < 0 and (best is None or min(abs(before), abs(after)) > best[0]):
            best = (min(abs(before), abs(after)), before, after)
    if best is None:
        raise SnmError(f"the curves meet {len(meeting)} time(s) and enclose no pair of lobes, so the cell is not bistable")

    # a positive gap means the sweep of Q lies outside: the lobe with Q low
    _, before, after = best
    return Margins(lobe_low=float(max(before, after)), lobe_high=float(-min(before, after)))


def measure(folder, vdd: float | None = None) -> Margins:
    folder = Path(folder)
    forced_q = read_sweep(folder / Q_SWEEP)
    forced_qb = read_sweep(folder / QB_SWEEP)
    if vdd is not None:
        check_span(forced_q, vdd, folder / Q_SWEEP)
        check_span(forced_qb, vdd, folder / QB_SWEEP)
    else:
        check_reach(forced_q, "qb", folder / Q_SWEEP)
        check_reach(forced_qb, "q", folder / QB_SWEEP)
    return margins(forced_q, forced_qb)


def main(argv=None) -> int:
    return sweeps.run(argv, "wellsizer snm", "Read SNM from the sweeps of the snm testbench.", measure,
                      lambda result: [("lobe_low_mv", result.lobe_low), ("lobe_high_mv", result.lobe_high), ("read_mv", result.read)])


if __name__ == "__main__":
    sys.exit(main())
