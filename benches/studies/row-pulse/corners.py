#!/usr/bin/env python3
"""Runs the wells and stress benches (benches/wells_run.py, benches/stress_run.py) on a row netlist at the
five corners of signoff/dlc8x8.limits.toml, VDD 1.0 V and a 1.0 V pulse, each run one process with one
ngspice thread. Prints a markdown table of each bench with the wall time of every run, and the notes
that the benches printed; a run that fails is printed as failed."""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

project = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(project / "src"))

from reusablewellsizer import kit  # noqa: E402

COLUMNS = {
    "wells": ("settle_ns", "nw_settle_ns", "pw_settle_ns", "return_ns", "nw_return_ns", "pw_return_ns",
              "nw_selected_v", "pw_selected_v", "flips"),
    "stress": ("peak_v", "nw_overshoot_v", "pw_overshoot_v"),
}


def run(bench, corner, netlist, prediction, folder, header):
    where = folder / f"{bench}_{corner}"
    options = ["--netlist", str(netlist), "--header", str(header), "--folder", str(where), "--vdd", "1.0",
               "--pulse", "1.0"]
    if bench == "wells":
        options += ["--corner", corner, "--prediction", str(prediction)]
    start = time.monotonic()
    done = subprocess.run([sys.executable, str(project / "benches" / f"{bench}_run.py"), *options],
                          capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=1200)
    wall = time.monotonic() - start
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return (values if done.returncode == 0 else None), done.stderr.strip().splitlines(), wall


def table(bench, corners, results):
    """results[corner] is (figures or None, notes, wall time in s)."""
    columns = COLUMNS[bench]
    lines = ["| Corner | " + " | ".join(columns) + " | Wall (s) |", "|---" * (len(columns) + 2) + "|"]
    for corner in corners:
        values, notes, wall = results[corner]
        cells = ["failed"] * len(columns) if values is None else [f"{values[name]:.4g}" for name in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {wall:.1f} |")
    lines.append("")
    lines += [f"{corner}: {note}" for corner in corners for note in results[corner][1]]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(project / "cells" / "dlc_row8_drv.spice"))
    parser.add_argument("--prediction", default=str(project / "tests" / "cases" / "wells" / "prediction.json"))
    parser.add_argument("--folder", required=True)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = kit.corners(project / kit.LIMITS)
    headers = {}
    for corner in corners:
        headers[corner.name] = folder / f"header_{corner.name}.spice"
        headers[corner.name].write_text(kit.model_section(corner))
    jobs = [(bench, corner.name) for corner in corners for bench in COLUMNS]
    with ThreadPoolExecutor(arguments.workers) as pool:
        done = list(pool.map(lambda job: run(*job, arguments.netlist, arguments.prediction, folder,
                                             headers[job[1]]), jobs))
    results = dict(zip(jobs, done))
    names = [corner.name for corner in corners]
    for bench in COLUMNS:
        print(f"{bench}\n")
        for line in table(bench, names, {corner: results[(bench, corner)] for corner in names}):
            print(line)
        print()


if __name__ == "__main__":
    main()
