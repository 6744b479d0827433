#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

ROWS = 8
QUANTITIES = ["id", "ibd", "ibs", "igidl", "igisl", "isub", "igs", "igd", "igb", "vds", "vbs", "vgs"]
SOURCES = ["vdd", "vss", "vnw", "vpw", "vwl", "vbl", "vblb"]
MECHANISMS = ["channel", "gidl", "isub", "junction", "gmin"]
DEFAULT_GMIN = 1e-12
STATE_MARGIN = 0.1
# the solution carries round-off of a few 10 aA at the well nodes, about 0.1 fW of power
BALANCE_TOLERANCE = 1e-3
BALANCE_FLOOR = 0.5e-15
JUNCTION_THRESHOLD = 1e-3
FORWARD_LIMIT = 0.05
# ngspice falls back to a transient op when newton and stepping fail, and that result is no dc solution
TROUBLE = re.compile(r"error|abort|fatal|singular|converge|failed|too small|transient op", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class PostError(Exception):
    pass


def probe(device, quantity):
    return f"@m.xbit.{device['instance']}.m{device['model']}[{quantity}]"


def read_values(folder, devices):
    log = Path(folder) / "standby.log"
    if not log.is_file():
        raise PostError(f"{log}: no such log")
    text = log.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise PostError(f"{log}: the operating point did not finish cleanly: {trouble[0]!r}")

    wanted = {"v(q)", "v(qb)"} | {f"i({source})" for source in SOURCES}
    wanted |= {probe(device, quantity) for device in devices for quantity in QUANTITIES}
    values = {}
    for line in text.splitlines():
        found = VALUE.match(line)
        if not found or found.group(1) not in wanted:
            continue
        name, word = found.groups()
        try:
            value = float(word)
        except ValueError:
            raise PostError(f"{log}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise PostError(f"{log}: {name} is {word}")
        if name in values:
            raise PostError(f"{log}: {name} printed twice")
        values[name] = value
    missing = sorted(wanted - values.keys())
    if missing:
        raise PostError(f"{log}: {len(missing)} values missing, first {missing[0]}")
    return values


def analyse(folder, devices):
    """Power of every source and every device term of one run, in watts."""
    folder = Path(folder)
    record = json.loads((folder / "run.json").read_text())
    values = read_values(folder, devices)
    vdd = record["vdd"]

    low, high = ("v(q)", "v(qb)") if record["state"] == "q-low" else ("v(qb)", "v(q)")
    if values[low] > STATE_MARGIN * vdd or values[high] < (1 - STATE_MARGIN) * vdd:
        raise PostError(f"{folder}: cell not in state {record['state']} "
                        f"(Q {values['v(q)']:.4g} V, QB {values['v(qb)']:.4g} V)")

    levels = {"vdd": vdd, "vss": 0.0, "vnw": record["vnw"], "vpw": record["vpw"], "vwl": 0.0, "vbl": vdd, "vblb": vdd}
    sources = {source: -levels[source] * values[f"i({source})"] + 0.0 for source in SOURCES}
    total = sum(sources.values())
    if total <= 0:
        raise PostError(f"{folder}: total static power {total:.4g} W is not positive")

    gmin = DEFAULT_GMIN if record["gmin"] is None else record["gmin"]
    terms = {}
    junctions = []
    for device in devices:
        quantity = {name: values[probe(device, name)] for name in QUANTITIES}
        gate = [quantity[name] for name in ("igs", "igd", "igb")]
        if any(current != 0 for current in gate):
            raise PostError(f"{folder}: {device['instance']} has gate current {max(gate, key=abs):.4g} A, "
                            "which the split does not cover")
        # bsim4 quantities are in n-type polarity, so every product below is the power drawn by the pfets as well
        vds, vbs = quantity["vds"], quantity["vbs"]
        vbd = vbs - vds
        # a device with vds below 0 runs in reverse mode, where bsim4 reports id from its source side
        # and puts isub on the source side, while igidl stays on the drain
        channel = quantity["id"] if vds >= 0 else -quantity["id"]
        impact_voltage = -vbd if vds >= 0 else -vbs
        for voltage, side in ((vbd, "drain"), (vbs, "source")):
            if voltage > FORWARD_LIMIT:
                raise PostError(f"{folder}: {device['instance']} {side} junction forward-biased by {voltage:.3f} V")
            if voltage < -JUNCTION_THRESHOLD:
                junctions.append((device["instance"], side, -voltage))
        model_drain = quantity["ibd"] - gmin * vbd
        model_source = quantity["ibs"] - gmin * vbs
        terms[device["instance"]] = {
            "channel": (abs(channel), channel * vds),
            "gidl": (abs(quantity["igidl"]) + abs(quantity["igisl"]),
                     quantity["igidl"] * -vbd + quantity["igisl"] * -vbs),
            "isub": (abs(quantity["isub"]), quantity["isub"] * impact_voltage),
            "junction": (abs(model_drain) + abs(model_source), model_drain * vbd + model_source * vbs),
            "gmin": (gmin * (abs(vbd) + abs(vbs)), gmin * (vbd * vbd + vbs * vbs)),
        }

    devices_total = sum(power for device in terms.values() for _, power in device.values())
    if abs(devices_total - total) > BALANCE_TOLERANCE * total + BALANCE_FLOOR:
        raise PostError(f"{folder}: device terms add up to {devices_total:.6g} W against {total:.6g} W from the sources")

    return {
        "record": record,
        "sources": sources,
        "total": total,
        "terms": terms,
        "junctions": junctions,
        "gmin": gmin,
        "devices_total": devices_total,
        "q": values["v(q)"],
        "qb": values["v(qb)"],
    }


def eight_row_ratio(tied, reverse):
    return ROWS * tied / (tied + (ROWS - 1) * reverse)


def needed_reverse_over_tied(limit):
    return (ROWS / limit - 1) / (ROWS - 1)


def pw(watts):
    return f"{watts * 1e12:.4g}"


def fw(watts):
    return f"{watts * 1e15:.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def largest(result, mechanisms=MECHANISMS):
    name, mechanism = max(((device, mechanism) for device in result["terms"] for mechanism in mechanisms),
                          key=lambda pair: result["terms"][pair[0]][pair[1]][1])
    return name, mechanism, result["terms"][name][mechanism]


def describe(term):
    device, mechanism, (current, power) = term
    return f"{mechanism} of {device}, {fw(power)} fW, {fw(current)} fA"


def device_power(result, mechanisms):
    return sum(terms[mechanism][1] for terms in result["terms"].values() for mechanism in mechanisms)


def report(study, results):
    devices = study["devices"]
    limit = study["limit"]
    out = []

    out.append(f"Netlist {study['netlist']}, subcircuit {study['cell']}, {study['ngspice']}.\n")
    rows = [[device["instance"], device["role"], device["model"], f"{device['w']:g}", f"{device['l']:g}",
             "yes" if device["areas"] else "no"] for device in devices]
    out.append(table(["Instance", "Role", "Model", "W (um)", "L (um)", "Junction areas"], rows))
    if not all(device["areas"] for device in devices):
        out.append("\nBSIM4 gives every junction of a device without junction areas a saturation current of 10 fA.")

    out.append("\n### Static power of every run\n")
    rows = []
    for name, result in results.items():
        record = result["record"]
        gmin = "default" if record["gmin"] is None else f"{record['gmin']:g}"
        row = [name, record["corner"], record["temp"], record["wells"], record["state"], gmin, pw(result["total"])]
        row += [f"{pw(result['sources'][source])} ({100 * result['sources'][source] / result['total']:.1f}%)"
                for source in ("vdd", "vss", "vnw", "vpw", "vbl", "vblb")]
        rows.append(row)
    out.append(table(["Run", "Corner", "T (C)", "Wells", "State", "gmin (S)", "Total (pW)", "VDD (pW)", "VSS (pW)",
                      "NW (pW)", "PW (pW)", "BL (pW)", "BLB (pW)"], rows))

    out.append(f"\n### Ratio per corner (limit {limit:g})\n")
    needed = needed_reverse_over_tied(limit)
    rows = []
    corners = [result["record"]["corner"] for result in results.values() if result["record"]["purpose"] == "corner"]
    for corner in dict.fromkeys(corners):
        tied = results[f"{corner}-tied"]["total"]
        reverse = results[f"{corner}-reverse"]["total"]
        ratio = eight_row_ratio(tied, reverse)
        rows.append([corner, results[f"{corner}-tied"]["record"]["temp"], pw(tied), pw(reverse),
                     f"{tied / reverse:.3f}", f"{ratio:.3f}", f"{ratio / limit:.3f}", f"{reverse / tied:.3f}",
                     pw(needed * tied)])
    out.append(table(["Corner", "T (C)", "Tied T (pW)", "Reverse-biased R (pW)", "T/R", "8-row ratio",
                      f"Ratio/{limit:g}", "R/T", f"R for {limit:g} (pW)"], rows))
    out.append(f"\n8-row ratio = {ROWS} T / (T + {ROWS - 1} R). It reaches {limit:g} for R/T at most {needed:.4f}.")

    out.append("\n### Ratio from the channel, GIDL and Isub terms alone, junction and gmin terms left out\n")
    rows = []
    for corner in dict.fromkeys(corners):
        tied = device_power(results[f"{corner}-tied"], ["channel", "gidl", "isub"])
        reverse = device_power(results[f"{corner}-reverse"], ["channel", "gidl", "isub"])
        rows.append([corner, fw(tied), fw(reverse), f"{tied / reverse:.3f}", f"{eight_row_ratio(tied, reverse):.3f}"])
    out.append(table(["Corner", "Tied (fW)", "Reverse-biased (fW)", "T/R", "8-row ratio"], rows))

    out.append("\n### Terms by mechanism (fW)\n")
    rows = []
    for name, result in results.items():
        if result["record"]["purpose"] != "corner":
            continue
        rows.append([name] + [fw(device_power(result, [mechanism])) for mechanism in MECHANISMS]
                    + [fw(result["devices_total"]), fw(result["total"]), describe(largest(result)),
                       describe(largest(result, ["channel", "gidl"]))])
    out.append(table(["Run", "Channel", "GIDL", "Isub", "Junction", "gmin", "Devices", "Sources", "Largest term",
                      "Largest channel or GIDL term"], rows))

    for name, result in results.items():
        if result["record"]["purpose"] != "corner" or result["record"]["temp"] > 0:
            continue
        out.append(f"\n#### {name}, power (fW) and current (fA) of every device\n")
        rows = []
        for device in devices:
            terms = result["terms"][device["instance"]]
            rows.append([device["instance"], device["role"]]
                        + [f"{fw(terms[mechanism][1])} / {fw(terms[mechanism][0])}" for mechanism in MECHANISMS])
        out.append(table(["Instance", "Role", "Channel", "GIDL", "Isub", "Junction", "gmin"], rows))

    out.append("\n### gmin share\n")
    rows = []
    for name, result in results.items():
        volts = [voltage for _, _, voltage in result["junctions"]]
        current = result["gmin"] * sum(volts)
        power = result["gmin"] * sum(voltage * voltage for voltage in volts)
        floor = sum(result["terms"][device["instance"]]["junction"][1] for device in devices if not device["areas"])
        rows.append([name, f"{result['gmin']:g}", len(volts), f"{sum(volts):.3f}", fw(current), fw(power),
                     f"{100 * power / result['total']:.2f}%", fw(floor), f"{100 * floor / result['total']:.1f}%"])
    out.append(table(["Run", "gmin (S)", "Reverse-biased junctions", "Sum of reverse bias (V)", "gmin current (fA)",
                      "gmin power (fW)", "gmin share", "Junctions without areas (fW)", "Their share"], rows))

    out.append("\n### Default gmin at tt\n")
    rows = []
    for wells in ("tied", "reverse"):
        low = results["tt-" + wells]["total"]
        default = results[f"tt-{wells}-default-gmin"]["total"]
        rows.append([wells, pw(low), pw(default), f"{default / low:.3f}"])
    low = eight_row_ratio(results["tt-tied"]["total"], results["tt-reverse"]["total"])
    default = eight_row_ratio(results["tt-tied-default-gmin"]["total"], results["tt-reverse-default-gmin"]["total"])
    rows.append(["8-row ratio", f"{low:.3f}", f"{default:.3f}", f"{default / low:.3f}"])
    out.append(table(["Wells", f"gmin {study['gmin']:g} (pW)", "gmin default (pW)", "Default over low"], rows))

    out.append("\n### Stored state at tt\n")
    rows = []
    for wells in ("tied", "reverse"):
        low = results["tt-" + wells]["total"]
        high = results[f"tt-{wells}-q-high"]["total"]
        rows.append([wells, pw(low), pw(high), f"{(high - low) / low:.2e}"])
    out.append(table(["Wells", "Q low (pW)", "Q high (pW)", "Relative difference"], rows))
    return "\n".join(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: post.py STUDY_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[0])
    try:
        study_file = root / "study.json"
        if not study_file.is_file():
            raise PostError(f"{study_file}: no such file")
        study = json.loads(study_file.read_text())
        results = {name: analyse(root / name, study["devices"]) for name in study["runs"]}
        print(report(study, results))
    except (PostError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
