#!/usr/bin/env python3
"""A third topology of the study Level shifters and well drivers: every output device is the mirror of a
diode in its own well's frame, so that its drive is set by a core current and not by the pulse. The
selected level is held by a core current that flows while the row is selected; the dormant level by a
weak always-on device in each driver domain, sped up by a one-shot core current after the row falls
dormant. There is no latch. Writes dlc_welldrv to the file named on the command line."""
import argparse
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))

from reusablewellsizer.circuit import Circuit  # noqa: E402
from reusablewellsizer.drivers import PORTS, _device  # noqa: E402
from reusablewellsizer.drivers import _inverter as _domain_inverter  # noqa: E402


@dataclass(frozen=True)
class Sizes:
    # core pfets that carry an edge are 0.15 um long, because at 0.25 um and VDD 0.8 V the kit's pfet
    # carries a hundredth of the current at -40 C; those that are off while dormant with VDD across them
    # are narrow or longer, for leakage
    core_p_w: float = 2.0
    edge_p_w: float = 0.42
    delay_cap: float = 8.0
    # n side
    sink_w: float = 1.0
    sink_l: float = 0.15
    # the cascode at VDD sets the select current, so that the diode's gate-source voltage stays within
    # the oxide limit at VDD 1.0 V; its gate never moves, so the sink's edges do not couple past a rail
    cas_w: float = 0.42
    cas_l: float = 4.0
    diode_w: float = 8.0
    diode_l: float = 0.25
    out_w: float = 32.0
    out_l: float = 0.25
    # 0 leaves NRESET out: the diode alone returns nd once the select current stops
    reset_w: float = 0.0
    reset_l: float = 8.0
    hold_w: float = 0.42
    hold_l: float = 16.0
    # devices in series in NHOLD, whose drive grows with the pulse and fights the select at 2.0 V
    hold_stack: int = 1
    return_sink_w: float = 1.0
    return_sink_l: float = 0.3
    return_diode_w: float = 2.0
    return_diode_l: float = 0.15
    return_out_w: float = 20.0
    return_out_l: float = 0.15
    return_reset_w: float = 0.42
    return_reset_l: float = 8.0
    clear_w: float = 1.0
    # p side
    # two in series, which leak a quarter of one while dormant
    p_source_w: float = 2.0
    p_cas_w: float = 6.0
    p_cas_l: float = 0.15
    # pfet, or pfet_lvt for the kit's low-threshold pfet (0.35 um at the shortest)
    p_cas_kind: str = "pfet"
    p_diode_w: float = 0.5
    p_diode_l: float = 0.15
    p_out_w: float = 10.0
    p_out_l: float = 0.15
    p_return_source_w: float = 2.0
    p_return_diode_w: float = 0.5
    p_return_out_w: float = 10.0
    p_clear_w: float = 1.0
    # the cascodes of the two clear paths, whose gate drive is the pulse: nfet or nfet_lvt, pfet or
    # pfet_lvt
    p_clear_cas_kind: str = "nfet"
    n_clear_cas_kind: str = "pfet"
    n_clear_cas_l: float = 0.15


def core(s: Sizes) -> list:
    """selb = not (RS and not RBBALL), sel = not selb, and the one-shot retb = not (selb and hold). hold falls once the
    slow rise of late follows RS down, so the one-shot lasts for that rise after the row falls dormant and
    after a power-up, where late starts low."""
    w, edge = s.core_p_w, s.edge_p_w
    return [_device("RBP", "pfet", "rbn", "RBBALL", "VDD", "VDD", 0.84),
            _device("RBN", "nfet", "rbn", "RBBALL", "VSS", "VSS", 0.42),
            _device("SAP", "pfet", "selb", "RS", "VDD", "VDD", w),
            _device("SBP", "pfet", "selb", "rbn", "VDD", "VDD", w),
            _device("SAN", "nfet", "selb", "RS", "sm", "VSS", 0.84),
            _device("SBN", "nfet", "sm", "rbn", "VSS", "VSS", 0.84),
            # sel = not selb, with two narrow pfets in series that leak little while dormant
            _device("SLP", "pfet", "sel", "selb", "slm", "VDD", 0.42),
            _device("SLPB", "pfet", "slm", "selb", "VDD", "VDD", 0.42),
            _device("SLN", "nfet", "sel", "selb", "VSS", "VSS", 0.42),
            # late follows RS, slowly on its rise; a one-shot in the RBBALL mode only returns wells that
            # are dormant already
            _device("LP", "pfet", "late", "RS", "VDD", "VDD", edge),
            _device("LN", "nfet", "late", "RS", "VSS", "VSS", 0.42),
            _device("LC", "nfet", "VSS", "late", "VSS", "VSS", s.delay_cap, s.delay_cap),
            _device("HP", "pfet", "hold", "late", "VDD", "VDD", edge),
            _device("HN", "nfet", "hold", "late", "VSS", "VSS", 0.42),
            _device("RTP1", "pfet", "retb", "selb", "VDD", "VDD", w),
            _device("RTP2", "pfet", "retb", "hold", "VDD", "VDD", 0.84),
            _device("RTN1", "nfet", "retb", "selb", "rtm", "VSS", 0.84),
            _device("RTN2", "nfet", "rtm", "hold", "VSS", "VSS", 0.84)]


def drivers(s: Sizes) -> Circuit:
    d = core(s)

    # n-well to VDD: a diode from NW mirrored into a pfet from NW to VDD, fed while sel is high.
    # These three sit in the row's own n-well, so that their body follows their source and a wide pulse
    # does not raise their threshold
    d += [_device("NSINK", "nfet", "nx", "sel", "VSS", "VSS", s.sink_w, s.sink_l),
          _device("NCAS", "nfet", "nd", "VDD", "nx", "VSS", s.cas_w, s.cas_l),
          _device("NDIODE", "pfet", "nd", "nd", "NW", "NW", s.diode_w, s.diode_l),
          _device("NPUSH", "pfet", "VDD", "nd", "NW", "NW", s.out_w, s.out_l)]
    if s.reset_w:
        d.append(_device("NRESET", "pfet", "nd", "VDD", "NW", "NW", s.reset_w, s.reset_l))
    # n-well to VNWELL: a weak always-on pfet, and a diode from VNWELL mirrored into a pfet to NW, fed by
    # the one-shot through two nfets in series
    nodes = ["VNWELL"] + [f"nh{i}" for i in range(1, s.hold_stack)] + ["NW"]
    d += [_device("NHOLD" + ("" if i == 0 else chr(ord("A") + i)), "pfet", nodes[i + 1], "VDD", nodes[i], "VNWELL",
                  s.hold_w, s.hold_l) for i in range(s.hold_stack)]
    d += [
          _device("NRSINK", "nfet", "nxr", "selb", "nyr", "VSS", s.return_sink_w, s.return_sink_l),
          _device("NRGATE", "nfet", "nyr", "hold", "VSS", "VSS", s.return_sink_w, s.return_sink_l),
          _device("NRCAS", "nfet", "nr", "VDD", "nxr", "VSS", s.return_sink_w),
          _device("NRDIODE", "pfet", "nr", "nr", "VNWELL", "VNWELL", s.return_diode_w, s.return_diode_l),
          _device("NRRESET", "pfet", "nr", "VDD", "VNWELL", "VNWELL", s.return_reset_w, s.return_reset_l),
          _device("NPULL", "pfet", "NW", "nr", "VNWELL", "VNWELL", s.return_out_w, s.return_out_l)]
    # the one-shot also lifts nd above NW through a cascode at VDD, which turns NPUSH off while its diode
    # relaxes, however small the pulse
    d += [_device("NCLEAR", "pfet", "nc", "nr", "VNWELL", "VNWELL", s.clear_w, s.return_diode_l),
          _device("NCLEARCAS", s.n_clear_cas_kind, "nd", "VDD", "nc", "VNWELL", s.clear_w, s.n_clear_cas_l)]

    # p-well to VSS: a core pfet feeds a diode from PW through a cascode, mirrored into an nfet from PW to
    # VSS; the diode and the mirror sit in the row's own p-well
    d += [_device("PSOURCE", "pfet", "px", "selb", "pxs", "VDD", s.p_source_w),
          _device("PSOURCEB", "pfet", "pxs", "selb", "VDD", "VDD", s.p_source_w),
          _device("PCAS", s.p_cas_kind, "pd", "VSS", "px", "VDD", s.p_cas_w, s.p_cas_l),
          _device("PDIODE", "nfet", "pd", "pd", "PW", "PW", s.p_diode_w, s.p_diode_l),
          _device("PPUSH", "nfet", "VSS", "pd", "PW", "PW", s.p_out_w, s.p_out_l)]
    # p-well to VPWELL: the one-shot's source into a diode from VPWELL mirrored into an nfet from PW to
    # VPWELL, which also pulls pd below PW through a cascode at VSS. No device of the p side has its gate
    # on a rail: at a 2 V pulse such a device outdrives a core pfet at VDD 0.8 V. While dormant the
    # leakage of the one-shot's source biases its diode, so that PPULL holds PW and PCLEAR, twice as
    # wide as the diode, holds pd below the leakage that the select path brings
    d += [_device("PRSOURCE", "pfet", "pxr", "retb", "pxrs", "VDD", s.p_return_source_w),
          _device("PRSOURCEB", "pfet", "pxrs", "retb", "VDD", "VDD", s.p_return_source_w),
          _device("PRCAS", s.p_cas_kind, "pr", "VSS", "pxr", "VDD", s.p_cas_w, s.p_cas_l),
          _device("PRDIODE", "nfet", "pr", "pr", "VPWELL", "VPWELL", s.p_return_diode_w, s.p_diode_l),
          _device("PPULL", "nfet", "PW", "pr", "VPWELL", "VPWELL", s.p_return_out_w, s.p_out_l),
          _device("PCLEAR", "nfet", "pc", "pr", "VPWELL", "VPWELL", s.p_clear_w, s.p_diode_l),
          _device("PCLEARCAS", s.p_clear_cas_kind, "pd", "VSS", "pc", "VPWELL", s.p_clear_w)]
    return Circuit("dlc_welldrv", PORTS, tuple(d))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a size of Sizes other than its default")
    arguments = parser.parse_args()
    kinds = {field.name: field.type for field in fields(Sizes)}
    changes = {}
    for item in arguments.set:
        name, _, value = item.partition("=")
        if name not in kinds:
            parser.error(f"no size {name!r}")
        kind = kinds[name]
        changes[name] = int(value) if kind in (int, "int") else value if kind in (str, "str") else float(value)
    sizes = Sizes(**changes)
    text = "* generated by benches/studies/driver-topologies/mirror_outputs.py, do not edit\n"
    text += "* " + " ".join(f"{k}={v}" for k, v in asdict(sizes).items() if v != getattr(Sizes(), k)) + "\n"
    Path(arguments.out).write_text(text + drivers(sizes).netlist())


if __name__ == "__main__":
    main()
