#!/usr/bin/env python3
"""Energy that a row's drivers draw from the rails in the microsecond after RS falls, from the switch
runs that points.py leaves in its folder, and how long the one-shot retb stays low. The dormant power at
the end of the run is taken off, so what remains is the wells' return and the one-shot."""
import argparse
import math
import sys
from pathlib import Path

HOLD = 1e-6
RISE = 5e-9


def read_wave(path: Path) -> dict:
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}: line {number} has {len(words)} values for {len(names)} names")
        for name, word in zip(names, words):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number}: {name} is {word}")
            columns[name].append(value)
    for name in ("time", "power", "v(xd.retb)", "v(vdd)"):
        if name not in columns:
            raise ValueError(f"{path}: no column {name}")
    return columns


def figures(wave: dict, tail: float = 50e-9) -> tuple:
    """Energy in J after the fall less the dormant power over the same time, the dormant power in W and
    the time in s that retb spends below half of VDD after the fall."""
    times, power, retb = wave["time"], wave["power"], wave["v(xd.retb)"]
    fall, stop = RISE + HOLD, RISE + 2 * HOLD
    if times[-1] < stop - 1e-12:
        raise ValueError(f"the run ends at {times[-1]:g} s, before {stop:g} s")
    energy = 0.0
    for index in range(1, len(times)):
        start, end = max(times[index - 1], fall), min(times[index], stop)
        if end > start:
            span = times[index] - times[index - 1]
            share = lambda at: power[index - 1] + (power[index] - power[index - 1]) * (at - times[index - 1]) / span
            energy += (share(start) + share(end)) / 2 * (end - start)
    last = [value for time, value in zip(times, power) if time >= stop - tail]
    dormant = sum(last) / len(last)
    half = wave["v(vdd)"][-1] / 2
    if retb[-1] < half:
        raise ValueError("the one-shot has not ended by the end of the run")
    low = [time for time, value in zip(times, retb) if time > fall and value < half]
    length = (low[-1] - low[0]) if low else 0.0
    return energy - dormant * (stop - fall), dormant, length


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a folder written by points.py")
    arguments = parser.parse_args()
    runs = sorted(Path(arguments.folder).glob("*_vdd_*_pulse_*/switch/wave.txt"))
    if not runs:
        parser.error(f"no switch runs under {arguments.folder}")
    print("| Point | Energy after the fall (fJ) | Dormant power (nW) | One-shot (ns) |")
    print("|---|---|---|---|")
    failed = 0
    for path in runs:
        try:
            energy, dormant, length = figures(read_wave(path))
        except ValueError as error:
            print(f"| {path.parents[1].name} | {error} | | |")
            failed += 1
            continue
        print(f"| {path.parents[1].name} | {energy * 1e15:.4g} | {dormant * 1e9:.4g} | {length * 1e9:.4g} |")
    if failed:
        print(f"error: {failed} of {len(runs)} points gave no figure", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
