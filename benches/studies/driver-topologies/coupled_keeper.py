#!/usr/bin/env python3
"""A topology of the study Level shifters and well drivers: in each driver domain a weak keeper latch,
flipped by metal capacitors from the core's select edges and held by level paths. The select path of
each latch is a core current mirrored into its selected node. The dormant path pulls the same node back
through a device whose gate sits at the core rail next to the domain, so that it stops once the node has
left the selected side and draws no current while the row is dormant. Writes dlc_welldrv to the file
named on the command line."""
import argparse
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))

from reusablewellsizer.circuit import Circuit  # noqa: E402
from reusablewellsizer.drivers import PORTS, _device, _inverter, core_select  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_DENSITY = 2.0


@dataclass(frozen=True)
class Sizes:
    select_pull_up_l: float = 0.5
    # core inverters that drive the metal capacitors
    couple_drive_pw: float = 2.0
    couple_drive_pl: float = 0.25
    couple_drive_nw: float = 1.0
    # n-domain level path: core sink, diode, and the pair that nd drives onto nh
    n_sink_w: float = 0.84
    n_sink_l: float = 1.0
    n_diode_w: float = 2.0
    n_diode_l: float = 0.25
    n_mirror_w: float = 8.0
    n_mirror_l: float = 0.25
    n_return_w: float = 0.42
    n_return_l: float = 8.0
    # n-domain keeper, weak so that the level path always wins
    n_keep_w: float = 0.42
    n_keep_l: float = 8.0
    n_flip_w: float = 1.0
    n_couple_ff: float = 20.0
    n_diode_couple_ff: float = 30.0
    n_buffer_pw: float = 2.0
    n_buffer_pl: float = 0.25
    n_buffer_nw: float = 1.0
    n_pull_w: float = 10.0
    n_push_w: float = 10.0
    n_push_l: float = 0.25
    # p-domain level path: core source, diode, and the pair that pd drives onto pa
    p_source_w: float = 2.0
    p_source_l: float = 0.25
    p_cascode_w: float = 8.0
    p_diode_w: float = 1.0
    p_diode_l: float = 0.5
    p_mirror_w: float = 1.0
    p_mirror_l: float = 0.5
    p_return_w: float = 2.0
    p_return_l: float = 0.15
    # p-domain keeper
    p_keep_w: float = 0.42
    p_keep_l: float = 8.0
    p_flip_w: float = 1.0
    p_couple_ff: float = 20.0
    p_diode_couple_ff: float = 30.0
    p_buffer_pw: float = 2.0
    p_buffer_nw: float = 1.0
    p_buffer_nl: float = 0.25
    p_pull_w: float = 5.0
    p_push_w: float = 20.0
    p_push_l: float = 0.25


def _capacitor(name, top, bottom, femtofarads):
    side = (femtofarads / MIM_DENSITY) ** 0.5
    return f"X{name} {top} {bottom} {MIM} w={side:.2f} l={side:.2f}"


def drivers(s: Sizes):
    d = core_select(s.select_pull_up_l)
    d += _inverter("KSA", "selb", "kick", "VDD", "VSS", "VDD", "VSS", s.couple_drive_pw, s.couple_drive_nw,
                   s.couple_drive_pl)
    d += _inverter("KSB", "sel", "kickb", "VDD", "VSS", "VDD", "VSS", s.couple_drive_pw, s.couple_drive_nw,
                   s.couple_drive_pl)

    # n-domain level path
    # NRETURN has its gate on nd, so it pulls nh to VDD only while the sink is off and no current flows
    # once nh is there
    d += [_device("NSINK", "nfet", "nx", "sel", "VSS", "VSS", s.n_sink_w, s.n_sink_l),
          _device("NCAS", "nfet", "nd", "VDD", "nx", "VSS", s.n_sink_w),
          _device("NDIODE", "pfet", "nd", "nd", "VNWELL", "VNWELL", s.n_diode_w, s.n_diode_l),
          _device("NMIRROR", "pfet", "nh", "nd", "VNWELL", "VNWELL", s.n_mirror_w, s.n_mirror_l),
          _device("NRETURN", "nfet", "nh", "nd", "VDD", "VDD", s.n_return_w, s.n_return_l)]

    # n-domain keeper
    d += [_device("NKPH", "pfet", "nh", "nl", "VNWELL", "VNWELL", s.n_keep_w, s.n_keep_l),
          _device("NKPL", "pfet", "nl", "nh", "VNWELL", "VNWELL", s.n_flip_w),
          _device("NKNL", "nfet", "nl", "nh", "VDD", "VDD", s.n_flip_w)]

    # n-well output
    d += _inverter("NB", "nl", "ng", "VNWELL", "VDD", "VNWELL", "VDD", s.n_buffer_pw, s.n_buffer_nw, s.n_buffer_pl)
    d += [_device("NPULL", "pfet", "NW", "ng", "VNWELL", "VNWELL", s.n_pull_w),
          _device("NPUSH", "nfet", "NW", "ng", "VDD", "VDD", s.n_push_w, s.n_push_l)]

    # p-domain level path, the mirror image
    d += [_device("PSOURCE", "pfet", "px", "selb", "VDD", "VDD", s.p_source_w, s.p_source_l),
          _device("PCLAMP", "nfet", "px", "selb", "VSS", "VSS", 0.42),
          _device("PCAS", "pfet", "pd", "VSS", "px", "VDD", s.p_cascode_w),
          _device("PDIODE", "nfet", "pd", "pd", "VPWELL", "VPWELL", s.p_diode_w, s.p_diode_l),
          _device("PMIRROR", "nfet", "pa", "pd", "VPWELL", "VPWELL", s.p_mirror_w, s.p_mirror_l),
          _device("PRETURN", "pfet", "pa", "pd", "VSS", "VSS", s.p_return_w, s.p_return_l)]

    # p-domain keeper
    d += [_device("PKNB", "nfet", "pb", "pa", "VPWELL", "VPWELL", s.p_flip_w),
          _device("PKPB", "pfet", "pb", "pa", "VSS", "VSS", s.p_flip_w)]
    if s.p_keep_w:
        d.append(_device("PKNA", "nfet", "pa", "pb", "VPWELL", "VPWELL", s.p_keep_w, s.p_keep_l))

    # p-well output
    d += [_device("PBP", "pfet", "pg", "pb", "VSS", "VSS", s.p_buffer_pw),
          _device("PBN", "nfet", "pg", "pb", "VPWELL", "VPWELL", s.p_buffer_nw, s.p_buffer_nl)]
    d += [_device("PPULL", "nfet", "PW", "pg", "VPWELL", "VPWELL", s.p_pull_w),
          _device("PPUSH", "pfet", "PW", "pg", "VSS", "VSS", s.p_push_w, s.p_push_l)]

    # the edges also kick the diode nodes, which turns the mirrors on or off at once
    capacitors = [_capacitor("NCH", "kick", "nh", s.n_couple_ff), _capacitor("NCL", "kickb", "nl", s.n_couple_ff),
                  _capacitor("NCD", "kickb", "nd", s.n_diode_couple_ff),
                  _capacitor("PCA", "kickb", "pa", s.p_couple_ff), _capacitor("PCB", "kick", "pb", s.p_couple_ff),
                  _capacitor("PCD", "kick", "pd", s.p_diode_couple_ff)]
    text = Circuit("dlc_welldrv", PORTS, tuple(d)).netlist()
    return text.replace(".ends dlc_welldrv", "\n".join(capacitors) + "\n.ends dlc_welldrv")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change one size of Sizes, in um or fF")
    arguments = parser.parse_args()
    known = {field.name for field in fields(Sizes)}
    changes = {}
    for item in arguments.set:
        name, _, value = item.partition("=")
        if name not in known:
            parser.error(f"no size {name}")
        changes[name] = float(value)
    sizes = Sizes(**(asdict(Sizes()) | changes))
    text = "* generated by benches/studies/driver-topologies/coupled_keeper.py, do not edit\n" + drivers(sizes)
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
