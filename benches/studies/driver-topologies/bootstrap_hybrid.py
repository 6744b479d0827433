#!/usr/bin/env python3
"""A topology of the study Level shifters and well drivers: the current-mode shifters of
current_mode.py, which set both well states by levels, with metal capacitors that kick the
shifter nodes from core nodes at each select edge and, for each of the four well edges, a parallel output
device whose gate is bootstrapped from the core as in a DRAM word-line driver. Writes dlc_welldrv to the
file named on the command line."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))

from reusablewellsizer.circuit import Circuit  # noqa: E402
from reusablewellsizer.drivers import PORTS, _device, core_select  # noqa: E402
from reusablewellsizer.drivers import _inverter as _domain_inverter  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
# the kit's metal capacitor, about 2 fF/um2
MIM_DENSITY = 2.0

# widths and lengths in um, capacitors in fF
SIZES = {
    "sink": (0.84, 1.0), "diode": (4.0, 0.25), "mirror": (8.0, 0.25), "reset": (0.42, 8.0), "load": (0.42, 16.0),
    "n_pull": (10.0, 0.15), "n_push": (10.0, 0.25), "n_push_boost": (4.0, 0.15), "n_pull_boost": (10.0, 0.15),
    "n_precharge": (4.0, 0.18), "n_pass_weak": (0.42, 2.0),
    "p_diode": (1.0, 0.5), "p_mirror": (4.0, 0.5), "p_reset": (0.42, 8.0), "p_load": (0.42, 16.0), "source": (16.0, 0.25),
    "p_pull": (5.0, 0.15), "p_push": (20.0, 0.25), "p_push_boost": (8.0, 0.18), "p_pull_boost": (2.0, 0.15),
    "p_precharge": (2.0, 0.15), "p_pass_weak": (0.42, 2.0),
    "kick_rise": (12.0, 0.18), "kick_fall": (4.0, 0.15),
    "c_ne": 40.0, "c_nf": 30.0, "c_nd": 50.0, "c_ngx": 70.0, "c_ngy": 120.0, "c_npg": 60.0,
    "c_pd": 60.0, "c_pe": 30.0, "c_pf": 30.0, "c_pgx": 120.0, "c_pgy": 50.0, "c_ppg": 35.0,
}


def _inverter(prefix, inp, out, high, low, pw, nw, pl=0.15):
    """An inverter between two rails of one domain, each device's body on its own rail."""
    return _domain_inverter(prefix, inp, out, high, low, high, low, pw, nw, pl)


def _capacitor(name, top, bottom, femtofarads):
    side = round(math.sqrt(femtofarads / MIM_DENSITY), 2)
    return f"X{name} {top} {bottom} {MIM} w={side:g} l={side:g}"


def drivers(sizes=None):
    s = {**SIZES, **(sizes or {})}
    rise_w, rise_l = s["kick_rise"]
    fall_w, fall_l = s["kick_fall"]

    # core select, and the kick nodes. RS drives them directly because the core pfets are slow at ss and
    # -40 C. ku rises before kd falls and kd rises before ku falls, and kdp and kup are their inverses
    d = core_select(0.25)
    d += [_device("FSPA", "pfet", "fsb", "RS", "VDD", "VDD", 4.0),
          _device("FSPB", "pfet", "fsb", "rbn", "VDD", "VDD", 2.0),
          _device("FSNA", "nfet", "fsb", "RS", "fsm", "VSS", 4.0),
          _device("FSNB", "nfet", "fsm", "rbn", "VSS", "VSS", 4.0),
          _device("KUPA", "pfet", "ku", "fsb", "VDD", "VDD", rise_w, rise_l),
          _device("KUPB", "pfet", "ku", "kd", "VDD", "VDD", 0.42, rise_l),
          _device("KUNA", "nfet", "ku", "fsb", "kum", "VSS", fall_w),
          _device("KUNB", "nfet", "kum", "kd", "VSS", "VSS", fall_w),
          _device("KDPA", "pfet", "kd", "RS", "VDD", "VDD", 2 * fall_w),
          _device("KDPB", "pfet", "kd", "rbn", "VDD", "VDD", 1.0),
          _device("KDPC", "pfet", "kd", "ku", "VDD", "VDD", 1.0),
          _device("KDNA", "nfet", "kd", "RS", "kdm", "VSS", fall_w),
          _device("KDNB", "nfet", "kdm", "rbn", "kdn", "VSS", fall_w),
          _device("KDNC", "nfet", "kdn", "ku", "VSS", "VSS", fall_w)]
    d += _inverter("KDP", "ku", "kdp", "VDD", "VSS", 2 * fall_w, fall_w / 2)
    d += _inverter("KUP", "kd", "kup", "VDD", "VSS", rise_w, fall_w / 2, pl=rise_l)

    # n-well shifter, domain VDD to VNWELL
    d += [_device("NSINK", "nfet", "nx", "sel", "VSS", "VSS", *s["sink"]),
          _device("NCAS", "nfet", "nd", "VDD", "nx", "VSS", s["sink"][0]),
          _device("NDIODE", "pfet", "nd", "nd", "VNWELL", "VNWELL", *s["diode"]),
          _device("NMIRROR", "pfet", "ne", "nd", "VNWELL", "VNWELL", *s["mirror"]),
          _device("NLOAD", "pfet", "nd", "VDD", "VNWELL", "VNWELL", *s["load"]),
          _device("NRESET", "nfet", "ne", "nd", "VDD", "VDD", *s["reset"])]
    d += _inverter("NB1", "ne", "nf", "VNWELL", "VDD", 0.84, 0.42)
    d += _inverter("NB2", "nf", "ng", "VNWELL", "VDD", 2.0, 1.0, pl=0.5)
    d += [_device("NPULL", "pfet", "NW", "ng", "VNWELL", "VNWELL", *s["n_pull"]),
          _device("NPUSH", "nfet", "NW", "ng", "VDD", "VDD", *s["n_push"])]
    # bootstrapped outputs: ngx and ngy follow ng through pass devices on the substrate, so that the
    # kicks may take them past VDD and VNWELL
    d += [_device("NPUSHB", "nfet", "NW", "ngx", "VDD", "VDD", *s["n_push_boost"]),
          _device("NPASSX", "nfet", "ngx", "VNWELL", "ng", "VSS", 0.42),
          _device("NPULLB", "pfet", "NW", "ngy", "VNWELL", "VNWELL", *s["n_pull_boost"]),
          _device("NPASSY", "nfet", "ngy", "VNWELL", "ng", "VSS", *s["n_pass_weak"]),
          _device("NPRE", "pfet", "ngy", "npg", "VNWELL", "VNWELL", *s["n_precharge"]),
          _device("NPASSG", "pfet", "npg", "VDD", "nf", "VNWELL", 0.42)]

    # p-well shifter, domain VPWELL to VSS
    d += [_device("PREF", "pfet", "pm", "pm", "VDD", "VDD", 4.0, 0.25),
          _device("PREFSINK", "nfet", "pm", "sel", "VSS", "VSS", 0.42, 4.0),
          _device("PREFRESET", "pfet", "pm", "sel", "VDD", "VDD", 0.42),
          _device("PSOURCE", "pfet", "px", "pm", "VDD", "VDD", *s["source"]),
          _device("PCAS", "pfet", "pd", "VSS", "px", "VDD", *s["source"]),
          _device("PDIODE", "nfet", "pd", "pd", "VPWELL", "VPWELL", *s["p_diode"]),
          _device("PLOAD", "nfet", "pd", "VSS", "VPWELL", "VPWELL", *s["p_load"]),
          _device("PMIRROR", "nfet", "pe", "pd", "VPWELL", "VPWELL", *s["p_mirror"]),
          _device("PRESET", "pfet", "pe", "pd", "VSS", "VSS", *s["p_reset"])]
    d += _inverter("PB1", "pe", "pf", "VSS", "VPWELL", 0.84, 0.42, pl=0.5)
    d += _inverter("PB2", "pf", "pg", "VSS", "VPWELL", 2.0, 1.0)
    d += [_device("PPULL", "nfet", "PW", "pg", "VPWELL", "VPWELL", *s["p_pull"]),
          _device("PPUSH", "pfet", "PW", "pg", "VSS", "VSS", *s["p_push"])]
    d += [_device("PPUSHB", "pfet", "PW", "pgx", "VSS", "VSS", *s["p_push_boost"]),
          _device("PPASSX", "pfet", "pgx", "VPWELL", "pg", "VSS", 0.42),
          _device("PPULLB", "nfet", "PW", "pgy", "VPWELL", "VPWELL", *s["p_pull_boost"]),
          _device("PPASSY", "pfet", "pgy", "VPWELL", "pg", "VSS", *s["p_pass_weak"]),
          _device("PPRE", "nfet", "pgy", "ppg", "VPWELL", "VPWELL", *s["p_precharge"]),
          _device("PPASSG", "nfet", "ppg", "VSS", "pf", "VPWELL", 0.42)]

    kicks = [("CNE", "ne", "ku", "c_ne"), ("CNGX", "ngx", "ku", "c_ngx"), ("CNGY", "ngy", "ku", "c_ngy"),
             ("CND", "nd", "kd", "c_nd"), ("CNF", "nf", "kd", "c_nf"), ("CNPG", "npg", "kd", "c_npg"),
             ("CPGX", "pgx", "kdp", "c_pgx"), ("CPGY", "pgy", "kdp", "c_pgy"), ("CPE", "pe", "kdp", "c_pe"),
             ("CPD", "pd", "kup", "c_pd"), ("CPF", "pf", "kup", "c_pf"), ("CPPG", "ppg", "kup", "c_ppg")]
    capacitors = [_capacitor(name, top, bottom, s[key]) for name, top, bottom, key in kicks if s[key] > 0]
    return Circuit("dlc_welldrv", PORTS, tuple(d)), capacitors


def netlist(sizes=None):
    circuit, capacitors = drivers(sizes)
    text = circuit.netlist()
    return text.replace(".ends dlc_welldrv", "\n".join(capacitors) + "\n.ends dlc_welldrv")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: bootstrap_hybrid.py OUT.spice", file=sys.stderr)
        sys.exit(2)
    text = "* generated by benches/studies/driver-topologies/bootstrap_hybrid.py, do not edit\n" + netlist()
    Path(sys.argv[1]).write_text(text)
