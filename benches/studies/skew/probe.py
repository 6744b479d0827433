"""Nominal read SNM and write trip of the schematic tile at other sizes, without mismatch.

Usage: python3 benches/studies/skew/probe.py SIZES.json [WORK]
SIZES.json holds a list of [pd_w, pd_l, ax_w, ax_l, pu_w, pu_l] in um. Each size is netlisted by the
package's own generator and run through the snm and write benches at the points below.
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from reusablewellsizer import cells, kit, snm, spice, write  # noqa: E402
from reusablewellsizer.sweeps import SweepError  # noqa: E402
from reusablewellsizer.sizing import BitcellSizes  # noqa: E402

POINTS = (("sf_cold", 1.0, "snm"), ("sf_cold", 0.8, "snm"), ("sf_hot", 1.0, "snm"), ("fs_hot", 0.8, "write"),
          ("fs_cold", 0.8, "write"), ("ff_hot", 0.8, "write"), ("tt", 1.0, "snm"), ("ff_cold", 1.0, "snm"))
FILES = {"snm": (snm.Q_SWEEP, snm.QB_SWEEP), "write": (write.Q_SWEEP, write.QB_SWEEP)}


def bench_body(name, vdd):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip() != ".end")
    return text.replace(".param vdd=1.0", f".param vdd={vdd:g}")


def deck(corner, vdd, sizes, bench):
    return "\n".join([f"{bench} probe at {corner.name}", kit.model_section(corner).rstrip("\n"),
                      f".temp {corner.temp:g}", ".options gmin=1e-15",
                      cells.circuits(sizes)["dlc6t_tile"].netlist(), bench_body(bench, vdd), ".end"]) + "\n"


def main(argv):
    candidates = json.loads(Path(argv[0]).read_text())
    work = Path(argv[1] if len(argv) > 1 else "/tmp/skew-probe")
    corners = {corner.name: corner for corner in kit.corners(ROOT / "signoff" / "dlc8x8.limits.toml")}
    for process in ("sf", "fs"):
        for temp in (-40, 100):
            corner = kit.skewed(process, temp)
            corners[corner.name] = corner

    runs = []
    for index, candidate in enumerate(candidates):
        sizes = BitcellSizes(*candidate)
        for name, vdd, bench in POINTS:
            runs.append(spice.Run(name=f"c{index}_{name}_{vdd:g}_{bench}", deck=deck(corners[name], vdd, sizes, bench),
                                  files=FILES[bench]))
    results = spice.run_batch(runs, work / "runs", workers=4, cache=work / "cache")

    print("pd_w pd_l ax_w ax_l pu_w pu_l | " + " ".join(f"{bench}:{name}@{vdd:g}" for name, vdd, bench in POINTS))
    for index, candidate in enumerate(candidates):
        found = []
        for name, vdd, bench in POINTS:
            folder = results[f"c{index}_{name}_{vdd:g}_{bench}"].folder
            try:
                value = snm.measure(folder).read if bench == "snm" else write.measure(folder).trip
                found.append(f"{value * 1e3:.1f}")
            except SweepError as error:
                # a cell that does not write, or flips into a third state, has no figure
                found.append("none")
                print(f"  c{index} {name} {vdd:g} V {bench}: {error}", file=sys.stderr)
        print(" ".join(f"{value:g}" for value in candidate), "|", " ".join(found))


if __name__ == "__main__":
    main(sys.argv[1:])
