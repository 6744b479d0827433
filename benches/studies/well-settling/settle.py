#!/usr/bin/env python3
"""Times the settling of a selected row's wells in ngspice at every corner of signoff/dlc8x8.limits.toml
and sets it beside the sizer's prediction (reusablewellsizer.wellsettle), for the document Sizer core.

The deck holds the row of eight cells with its drivers (cells/dlc_row8_drv.spice, or a variant of the
drivers with --set), the drawn row tub's junctions (row_junctions, once, as the wells bench loads them),
VDD, VNWELL and VPWELL of the corner, RBBALL low, every bitline at VDD and every cell's Q low. Both wells
start on their dormant rails. RS and WL rise
together from 0 to VDD in 0.1 ns and stay high. --proposal takes the widths of a proposal of
build/sizing/wells.json. Writes one run folder per corner under --folder (deck, log, wave.txt) and prints
two markdown tables: the simulated and predicted times with their errors, and the times at which the
core's nodes reach their 10 % bands."""
import argparse
import json
import os
import sys
from pathlib import Path

project = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(project / "src"))

from reusablewellsizer import cells, kit, shifter, spice, wellsettle  # noqa: E402
from reusablewellsizer.circuit import Circuit, Instance  # noqa: E402
from reusablewellsizer.drivers import PORTS, sizes_with, well_drivers  # noqa: E402
from reusablewellsizer.layout import row_junctions  # noqa: E402

ROW = project / "cells" / "dlc_row8_drv.spice"
EDGE_START = 1e-9
EDGE = 0.1e-9
STOP = 60e-9
STEP = 5e-12
PROBES = ("wl", "nw", "pw", "xr.xdrv.selb", "xr.xdrv.sel", "xr.xdrv.selp", "xr.xdrv.nd", "xr.xdrv.pd")


def widths(settings) -> dict:
    found = {}
    for item in settings:
        name, equals, value = item.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{item!r} gives no width in um") from None
        if not equals or not found[name] > 0:
            raise ValueError(f"{item!r} gives no width in um")
    return found


def proposal(path, name) -> dict:
    """Device widths of a proposal in a wells.json file."""
    try:
        devices = json.loads(Path(path).read_text())[name]["devices"]
        return {device: float(record["width"]) for device, record in devices.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no proposal {name!r} with device widths ({error})") from None


def row_netlist(sizes, resized):
    """The row with drivers at sizes and the devices of resized at their widths, built as
    reusablewellsizer.cells builds dlc_row8_drv."""
    row = cells.row()
    drivers = wellsettle.resized(well_drivers(sizes), resized)
    circuit = Circuit("dlc_row8_drv", ("RS", "RBBALL", "VNWELL", "VPWELL") + row.ports,
                      instances=(Instance("row", row, row.ports), Instance("drv", drivers, PORTS)))
    return cells.HEADER + circuit.netlist()


def probes(netlist):
    """The probes whose nets the drivers hold: sel and selp are left out of a topology without them."""
    drivers = netlist[netlist.index(".subckt dlc_welldrv"):]
    drivers = drivers[:drivers.index(".ends")]
    nets = {word for line in drivers.splitlines() if line.startswith("X") for word in line.split()[1:5]}
    return tuple(probe for probe in PROBES if not probe.startswith("xr.xdrv.") or probe[8:] in nets)


def deck(corner, netlist):
    levels = wellsettle.rails(corner)
    vdd = levels.vdd
    bitlines = " ".join("vdd vdd" for _ in range(cells.ROW_CELLS))
    edge = f"pwl(0 0 {EDGE_START:g} 0 {EDGE_START + EDGE:g} {vdd:g})"
    states = "\n".join(f".nodeset v(xr.xrow.q{index})=0 v(xr.xrow.qb{index})={vdd:g}"
                       for index in range(cells.ROW_CELLS))
    return f"""well settling of a selected row at corner {corner.name}
{kit.model_section(corner)}
{netlist}
.option gmin=1e-15
vdd vdd 0 {vdd:g}
vss vss 0 0
vnwell vnwell 0 {levels.vnwell:g}
vpwell vpwell 0 {levels.vpwell:g}
vrbball rbball 0 0
vrs rs 0 {edge}
vwl wl 0 {edge}
xr rs rbball vnwell vpwell {bitlines} wl vdd vss nw pw dlc_row8_drv
{shifter.well_load(row_junctions(), copies=1)}
{states}
.ic v(nw)={levels.vnwell:g} v(pw)={levels.vpwell:g}
.control
set wr_vecnames
set wr_singlescale
tran {STEP:g} {STOP:g}
wrdata wave.txt {' '.join(f'v({probe})' for probe in probes(netlist))}
.endc
.end
"""


def wave(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    header = lines[0]
    names = [word[2:-1] for word in header[1:]]
    if header[:4] != ["time", "v(wl)", "v(nw)", "v(pw)"] or [name for name in PROBES if name in names] != names \
            or header[1:] != [f"v({name})" for name in names]:
        raise ValueError(f"{path}: columns {header} are not time and the probes")
    columns = list(zip(*[[float(word) for word in line] for line in lines[1:]]))
    return dict(zip(["time", *names], columns))


def stage_times(data, levels):
    """Times in ns from the word line's 50 % point to the 10 % band of each core stage, None for a stage
    that never reaches it."""
    vdd = levels.vdd
    start = wellsettle.crossing(data["time"], data["wl"], vdd / 2, True)
    found = {}
    for name, level, rising in (("selb", 0.1 * vdd, False), ("sel", 0.9 * vdd, True), ("selp", 0.1 * vdd, False)):
        moment = None
        if f"xr.xdrv.{name}" in data:
            moment = wellsettle.crossing(data["time"], data[f"xr.xdrv.{name}"], level, rising)
        found[name] = None if moment is None else (moment - start) * 1e9
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True, help="run folders, one per corner")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a size of DriverSizes other than its default, for both the deck and the prediction")
    parser.add_argument("--width", action="append", default=[], metavar="DEVICE=WIDTH",
                        help="a device of dlc_welldrv at another width in um, for both the deck and the prediction")
    parser.add_argument("--proposal", metavar="NAME", help="the widths of this proposal of --wells")
    parser.add_argument("--wells", default=str(project / "build" / "sizing" / "wells.json"))
    parser.add_argument("--corner", help="comma-separated corner names (default: all five)")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    try:
        sizes = sizes_with(arguments.set)
        resized = widths(arguments.width)
        if arguments.proposal:
            resized.update(proposal(arguments.wells, arguments.proposal))
        netlist = ROW.read_text() if not arguments.set and not resized else row_netlist(sizes, resized)
    except (ValueError, wellsettle.SettleError) as error:
        parser.error(str(error))
    corners = kit.corners(project / kit.LIMITS)
    if arguments.corner:
        wanted = arguments.corner.split(",")
        if unknown := sorted(set(wanted) - {corner.name for corner in corners}):
            parser.error(f"no corner named {', '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in wanted]
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        compare(corners, netlist, sizes, resized, Path(arguments.folder), arguments.workers)
    except (spice.SpiceError, wellsettle.SettleError, ValueError, OSError) as error:
        sys.exit(f"error: {error}")


def compare(corners, netlist, sizes, resized, folder, workers):
    runs = [spice.Run(corner.name, deck(corner, netlist), files=("wave.txt",)) for corner in corners]
    results = spice.run_batch(runs, folder, workers=workers)

    print("| Corner | NW sim (ns) | NW pred (ns) | PW sim (ns) | PW pred (ns) | settle sim (ns) | settle pred (ns) "
          "| NW error (%) | PW error (%) | settle error (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    stages = []
    for corner in corners:
        levels = wellsettle.rails(corner)
        data = wave(results[corner.name].folder / "wave.txt")
        simulated = wellsettle.settle_times(data["time"], data["wl"], data["nw"], data["pw"], levels)
        predicted = wellsettle.predict(corner, sizes=sizes, widths=resized)
        pairs = [(simulated[f"{name}_settle"], getattr(predicted, f"{name}_settle")) for name in ("nw", "pw")]
        pairs.append((simulated["settle"], predicted.settle))
        errors = [wellsettle.error_percent(guess, actual) for actual, guess in pairs]
        print(f"| {corner.name} | " + " | ".join(f"{actual * 1e9:.2f} | {guess * 1e9:.2f}" for actual, guess in pairs)
              + " | " + " | ".join(f"{error:.1f}" for error in errors) + " |")
        sim = stage_times(data, levels)
        pred = {"selb": predicted.selb, "sel": predicted.selb + predicted.sel,
                "selp": predicted.selb + predicted.sel + predicted.selp}
        held = {name for name in pred if f"xr.xdrv.{name}" in data}
        stages.append((corner.name, sim, {name: value * 1e9 for name, value in pred.items() if name in held}))
    print()
    print("| Corner | selb sim / pred (ns) | sel sim / pred (ns) | selp sim / pred (ns) |")
    print("|---|---|---|---|")
    for name, sim, pred in stages:
        print(f"| {name} | " + " | ".join(cell(sim[stage], pred.get(stage)) for stage in ("selb", "sel", "selp")) + " |")


def cell(simulated, predicted):
    """A stage's simulated and predicted times; a node that the drivers do not hold has neither."""
    if predicted is None:
        return "no node"
    return f"{simulated:.2f} / {predicted:.2f}" if simulated is not None else f"none / {predicted:.2f}"


if __name__ == "__main__":
    main()
