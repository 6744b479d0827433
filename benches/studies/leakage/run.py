#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

here = Path(__file__).resolve().parent
project = here.parents[2]
sys.path.insert(0, str(here))

import post  # noqa: E402

PORTS = ["bl", "blb", "wl", "q", "qb", "vdd", "vss", "nw", "pw"]
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
PROCESSES = 2
HANG_SECONDS = 600


class StudyError(Exception):
    pass


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise StudyError(f"{path}: continuation line before any statement")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_cell(path, name=None):
    """Return the bitcell subcircuit of a netlist with its MOS devices and their sizes."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such netlist")
    cells = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": [word.lower() for word in words[2:]], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["lines"].append(words)

    if name is None:
        matching = [cell for cell, body in cells.items() if body["ports"] == PORTS]
        if len(matching) != 1:
            raise StudyError(f"{path}: {len(matching)} subcircuits with ports {' '.join(PORTS).upper()}, "
                             "name one with --cell")
        name = matching[0]
    if name not in cells:
        raise StudyError(f"{path}: no subcircuit {name}")
    if cells[name]["ports"] != PORTS:
        raise StudyError(f"{path}: {name} has ports {' '.join(cells[name]['ports'])}, expected {' '.join(PORTS)}")

    devices = []
    for words in cells[name]["lines"]:
        element = words[0].lower()
        if element.startswith("c"):
            continue
        if not element.startswith("x") or len(words) < 6 or words[5].lower() not in MODELS:
            raise StudyError(f"{path}: {name}: {' '.join(words)!r} is not a sky130 01v8 MOS device")
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise StudyError(f"{path}: {words[0]}: parameter {word!r} is not key=value")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise StudyError(f"{path}: {words[0]}: {key} = {value!r} is not a number") from None
        if "w" not in values or "l" not in values:
            raise StudyError(f"{path}: {words[0]}: no w or l")
        for key in ("nf", "m", "mult"):
            if values.get(key, 1.0) != 1.0:
                raise StudyError(f"{path}: {words[0]}: {key} = {values[key]:g}, the probes assume one finger")
        drain, gate, source, body = (net.lower() for net in words[1:5])
        model = words[5].lower()
        kind = MODELS[model]
        if kind == "pfet":
            role = "pull-up"
        elif gate == "wl":
            role = "access"
        elif "vss" in (drain, source):
            role = "pull-down"
        else:
            raise StudyError(f"{path}: {words[0]}: an nfet neither on WL nor on VSS")
        devices.append({
            "instance": words[0].lower(),
            "model": model,
            "kind": kind,
            "role": role,
            "nets": [drain, gate, source, body],
            "w": values["w"],
            "l": values["l"],
            "areas": any(values.get(key, 0.0) > 0 for key in ("ad", "as", "pd", "ps")),
        })
    if not devices:
        raise StudyError(f"{path}: {name} holds no devices")
    return name, devices


def model_section(pdk, corner):
    base = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        if not (base / name).is_file():
            raise StudyError(f"{base / name}: no such model file")
        lines.append(f".include {base / name}")
    return lines


def read_specification(path):
    spec = tomllib.loads(Path(path).read_text())
    options = spec.get("spice", {}).get("options", "")
    found = re.search(r"\bgmin\s*=\s*(\S+)", options)
    if not found:
        raise StudyError(f"{path}: [spice] options set no gmin")
    rows = [row for row in spec.get("spec", []) if row.get("name") == "leakage_ratio"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise StudyError(f"{path}: no leakage_ratio row with a min")
    corners = spec.get("corner", [])
    if not corners:
        raise StudyError(f"{path}: no corners")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise StudyError(f"{path}: corner without {key}")
        for key in ("vnwell", "vpwell"):
            if key not in corner.get("params", {}):
                raise StudyError(f"{path}: corner {corner['name']} sets no {key}")
    return float(found.group(1)), float(rows[0]["min"]), corners


def plan(corners, gmin):
    runs = []
    for corner in corners:
        for wells in ("tied", "reverse"):
            runs.append({"corner": corner, "wells": wells, "state": "q-low", "gmin": gmin, "purpose": "corner"})
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical is None:
        raise StudyError("the specification has no tt corner")
    for wells in ("tied", "reverse"):
        runs.append({"corner": typical, "wells": wells, "state": "q-low", "gmin": None, "purpose": "default-gmin"})
        runs.append({"corner": typical, "wells": wells, "state": "q-high", "gmin": gmin, "purpose": "symmetry"})
    for run in runs:
        name = f"{run['corner']['name']}-{run['wells']}"
        if run["purpose"] == "default-gmin":
            name += "-default-gmin"
        elif run["purpose"] == "symmetry":
            name += "-q-high"
        run["name"] = name
    return runs


def prepare(folder, run, netlist, cell, devices, pdk):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    corner = run["corner"]
    vdd = float(corner["vdd"])
    if run["wells"] == "tied":
        vnw, vpw = vdd, 0.0
    else:
        vnw, vpw = float(corner["params"]["vnwell"]), float(corner["params"]["vpwell"])
    q, qb = (0.0, vdd) if run["state"] == "q-low" else (vdd, 0.0)

    setup = [f"* generated by benches/studies/leakage/run.py, run {run['name']}"]
    setup += model_section(pdk, corner)
    if run["gmin"] is not None:
        setup.append(f".option gmin={run['gmin']:g}")
    setup += [
        f".temp {corner['temp']}",
        f".param vdd={vdd:g} vnw={vnw:g} vpw={vpw:g}",
        f".include {netlist}",
        f"xbit BL BLB WL Q QB VDD VSS NW PW {cell}",
        f".nodeset v(Q)={q:g} v(QB)={qb:g}",
    ]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")

    probes = ["* generated by benches/studies/leakage/run.py", ".control"]
    for device in devices:
        names = [post.probe(device, quantity) for quantity in post.QUANTITIES]
        probes.append("print " + " ".join(names))
    probes.append(".endc")
    (folder / "probes.spice").write_text("\n".join(probes) + "\n")

    shutil.copy(here / "standby.sp", folder / "standby.sp")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    record = {
        "name": run["name"],
        "corner": corner["name"],
        "process": corner["process"],
        "temp": corner["temp"],
        "vdd": vdd,
        "vnw": vnw,
        "vpw": vpw,
        "wells": run["wells"],
        "state": run["state"],
        "q": q,
        "qb": qb,
        "gmin": run["gmin"],
        "purpose": run["purpose"],
    }
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")


def simulate(folder):
    with open(folder / "standby.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "standby.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=HANG_SECONDS)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{folder}: ngspice still running after {HANG_SECONDS} s") from None
    if result.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {result.returncode}, see standby.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="standby leakage of one bitcell, tied and reverse-biased wells")
    parser.add_argument("netlist", nargs="?", default="cells/dlc6t.spice")
    parser.add_argument("--cell", help="subcircuit name, if the netlist holds more than one bitcell")
    parser.add_argument("--limits", default=str(project / "signoff" / "dlc8x8.limits.toml"))
    parser.add_argument("--out", default="/tmp/leakage-study")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    if not netlist.is_absolute() and not netlist.exists():
        netlist = project / netlist
    netlist = netlist.resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        cell, devices = read_cell(netlist, args.cell)
        gmin, limit, corners = read_specification(args.limits)
        runs = plan(corners, gmin)
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
        version = next((line.strip("* ").strip() for line in version.splitlines() if "ngspice-" in line), "unknown")

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for run in runs:
            prepare(out / run["name"], run, netlist, cell, devices, pdk)
        try:
            shown = netlist.relative_to(project)
        except ValueError:
            shown = netlist
        study = {"netlist": str(shown), "cell": cell, "devices": devices, "ngspice": version,
                 "limit": limit, "gmin": gmin, "runs": [run["name"] for run in runs]}
        (out / "study.json").write_text(json.dumps(study, indent=1) + "\n")

        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            for _ in pool.map(simulate, [out / run["name"] for run in runs]):
                pass
    except (StudyError, subprocess.CalledProcessError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return post.main([str(out)])


if __name__ == "__main__":
    sys.exit(main())
