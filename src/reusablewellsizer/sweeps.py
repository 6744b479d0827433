import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .arguments import Parser

MINIMUM_ROWS = 4
SPAN_TOLERANCE = 1e-6


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    sweep: np.ndarray
    q: np.ndarray
    qb: np.ndarray


def read_sweep(path, falling=False, label="sweep") -> Sweep:
    """Parse a wrdata file written with wr_vecnames and wr_singlescale.

    The first line names the columns (the swept source, then v(q) and v(qb) in any order). Blank lines
    and lines starting with # are skipped. The swept column must rise on every row, or fall if falling.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("#")]
    if not lines:
        raise SweepError(f"{path}: empty")

    names = [name.lower() for name in lines[0]]
    if len(names) != 3 or "v(q)" not in names[1:] or "v(qb)" not in names[1:]:
        raise SweepError(f"{path}: header {' '.join(lines[0])!r} does not name a sweep, v(q) and v(qb)")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}: row {number} is not numeric: {' '.join(words)!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}: row {number} does not hold three finite numbers")
        rows.append(values)
    if len(rows) < MINIMUM_ROWS:
        raise SweepError(f"{path}: {len(rows)} rows, at least {MINIMUM_ROWS} are needed")

    table = np.array(rows)
    step = np.diff(table[:, 0])
    if np.any(step >= 0 if falling else step <= 0):
        raise SweepError(f"{path}: the {label} column does not {'fall' if falling else 'rise'} on every row")
    return Sweep(table[:, 0], table[:, names.index("v(q)")], table[:, names.index("v(qb)")])


def check_span(sweep: Sweep, first: float, last: float, path) -> None:
    """Fail on a sweep that does not run from first to last (an aborted run)."""
    tolerance = SPAN_TOLERANCE + 1e-6 * max(abs(first), abs(last))
    if abs(sweep.sweep[0] - first) > tolerance or abs(sweep.sweep[-1] - last) > tolerance:
        raise SweepError(f"{path}: sweeps {sweep.sweep[0]:g} to {sweep.sweep[-1]:g} V, not {first:g} to {last:g} V")


def run(argv, prog, description, measure, figures) -> int:
    """Command line of a measurement: reads the run folder, prints each figure in mV as 'name = value'."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the sweeps (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply that both sweeps must span (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = measure(arguments.folder, None if arguments.vdd is None else float(arguments.vdd))
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.filename or arguments.folder}: {error.strerror or error}", file=sys.stderr)
        return 1
    for name, volts in figures(result):
        print(f"{name} = {volts * 1e3:.3f}")
    return 0
