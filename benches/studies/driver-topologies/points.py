#!/usr/bin/env python3
"""Runs the shifter bench (benches/shifter_run.py) on a drivers netlist at the 30 points of the study
Level shifters and well drivers: the five corners of signoff/dlc8x8.limits.toml, VDD 0.8 and 1.0 V and
pulses of 0.5, 1.0 and 2.0 V. Each point is one process with one ngspice thread. Prints two markdown
tables and a summary; a point whose bench fails is printed as failed and counts as not switched."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

project = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(project / "src"))

from reusablewellsizer import kit  # noqa: E402

VDDS = ("0.8", "1.0")
PULSES = ("0.5", "1.0", "2.0")
BARRED = ("tt", "ss_hot", "ff_cold", "ff_hot")


def run(point, drivers, tile, folder, headers):
    corner, vdd, pulse = point
    where = folder / f"{corner}_vdd_{vdd}_pulse_{pulse}"
    where.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, str(project / "benches" / "shifter_run.py"), "--netlist", str(tile),
                           "--header", str(headers[corner]), "--folder", str(where), "--vdd", vdd,
                           "--pulse", pulse, "--drivers", str(drivers)], capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=1200)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    device = re.findall(r"device (\w+)", done.stderr)
    return values if done.returncode == 0 else None, device[0] if device else ""


def chosen(points, only):
    """The points named CORNER/VDD/PULSE in only, in the order of points; all of them when only is empty."""
    wanted = [tuple(item.split("/")) for item in only]
    unknown = [item for item in only if tuple(item.split("/")) not in points]
    if unknown:
        raise ValueError(f"no point {unknown[0]!r} among the {len(points)}")
    return [point for point in points if not only or point in wanted]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drivers", required=True)
    parser.add_argument("--tile", default=str(project / "cells" / "dlc6t_tile.spice"))
    parser.add_argument("--folder", required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", action="append", default=[], metavar="CORNER/VDD/PULSE",
                        help="run this point only, for a probe of a few points; repeat for more")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = kit.corners(project / kit.LIMITS)
    headers = {}
    for corner in corners:
        headers[corner.name] = folder / f"header_{corner.name}.spice"
        headers[corner.name].write_text(kit.model_section(corner))
    points = [(corner.name, vdd, pulse) for corner in corners for vdd in VDDS for pulse in PULSES]
    try:
        points = chosen(points, arguments.only)
    except ValueError as error:
        parser.error(str(error))
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(lambda point: run(point, Path(arguments.drivers), Path(arguments.tile), folder,
                                                  headers), points))

    for line in tables(points, results, [corner.name for corner in corners]):
        print(line)


def tables(points, results, corners):
    """The two markdown tables and the summary line. results[i] is (figures, device) of points[i], with
    figures None where the bench failed; such a point counts as four edges missed."""
    lines = ["| Corner | VDD (V) | Pulse (V) | NW selected (V) | PW selected (V) | NW dormant (V) | PW dormant (V) "
             "| Edges missed | Peak oxide (V) | Device |", "|---|---|---|---|---|---|---|---|---|---|"]
    switched = missed = 0
    for (corner, vdd, pulse), (values, device) in zip(points, results):
        if values is None:
            lines.append(f"| {corner} | {vdd} | {pulse} | bench failed | | | | 4 | | |")
            missed += 4
            continue
        edges = int(values["unswitched"])
        missed += edges
        switched += edges == 0
        lines.append(f"| {corner} | {vdd} | {pulse} | {values['nw_selected_v']:.3f} | {values['pw_selected_v']:.3f} "
                     f"| {values['nw_dormant_v']:.3f} | {values['pw_dormant_v']:.3f} | {edges} "
                     f"| {values['peak_oxide_v']:.3f} | {device} |")
    lines += ["", "| Corner | Drivers dormant (pW) | Cells tied C (pW) | Budget (pW) | Over budget | Selected power (uW) "
              "| Pulse energy (fJ) | Selected bias ratio |", "|---|---|---|---|---|---|---|---|"]
    dormant = selected = 0
    for (corner, vdd, pulse), (values, _) in zip(points, results):
        if vdd != "1.0" or pulse != "1.0":
            continue
        if values is None:
            lines.append(f"| {corner} | bench failed | | | | | | |")
            continue
        dormant += corner in BARRED and values["dormant_over_budget"] <= 1
        selected += values["selected_bias_ratio"] <= 1
        lines.append(f"| {corner} | {values['dormant_power_pw']:.4g} | {values['cells_tied_pw']:.4g} "
                     f"| {values['dormant_budget_pw']:.4g} | {values['dormant_over_budget']:.4g} "
                     f"| {values['selected_power_uw']:.4g} | {values['pulse_energy_fj']:.4g} "
                     f"| {values['selected_bias_ratio']:.4g} |")
    lines += ["", f"points switched both ways {switched} of {len(points)}, edges missed {missed} of {4 * len(points)}, "
              f"dormant power within budget at {dormant} of {len(BARRED)} barred corners, selected bias within "
              f"one pulse at {selected} of {len(corners)} corners"]
    return lines

if __name__ == "__main__":
    main()
