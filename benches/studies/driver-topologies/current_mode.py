#!/usr/bin/env python3
"""The current-mode topology of the study Level shifters and well drivers, the cell dlc_welldrv up to commit
9ef09d6: while the row is selected a core device draws a current through a cascode from a diode in the
driver domain, and a mirror of that diode flips an inverter chain that drives the well. Writes
dlc_welldrv at the sizes of that study's Present sizes to the file named on the command line."""
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))

from reusablewellsizer.circuit import Circuit  # noqa: E402
from reusablewellsizer.drivers import PORTS, _device, _inverter, core_select  # noqa: E402


@dataclass(frozen=True)
class Sizes:
    """Widths and lengths in um of a row's well drivers and level shifters (study Level shifters and well
    drivers). The names follow the devices of `drivers`."""

    sink_w: float = 0.84
    sink_l: float = 1.0
    diode_w: float = 4.0
    diode_l: float = 0.25
    mirror_w: float = 8.0
    load_w: float = 0.42
    load_l: float = 8.0
    reset_w: float = 0.42
    reset_l: float = 2.0
    out_pull_w: float = 10.0
    out_push_w: float = 10.0
    out_push_l: float = 0.25
    source_w: float = 16.0
    source_l: float = 0.25
    # the p-side source mirrors a reference current that flows only while the row is selected
    p_ref_w: float = 4.0
    p_ref_l: float = 0.25
    p_ref_sink_w: float = 0.42
    p_ref_sink_l: float = 4.0
    p_diode_w: float = 1.0
    p_diode_l: float = 0.5
    p_mirror_w: float = 4.0
    p_load_w: float = 0.42
    p_load_l: float = 16.0
    p_reset_w: float = 0.42
    p_reset_l: float = 8.0
    p_out_pull_w: float = 5.0
    p_out_push_w: float = 20.0
    p_out_push_l: float = 0.25
    # pfets that are off while the row is dormant: at 0.15 um they leak a dormant row's budget away
    # (study Level shifters and well drivers, Attempt 2), so they are longer
    select_pull_up_l: float = 0.25
    n_buffer_pull_up_l: float = 0.5
    p_buffer_pull_up_l: float = 0.5


def drivers(sizes: Sizes | None = None) -> Circuit:
    """A row's n-well and p-well drivers with their shifters. sel = RS and not RBBALL selects the row.

    Each shifter is current-mode: while the row is selected a core device draws a current through a
    cascode from a diode in the driver domain, and a mirror of that diode flips an inverter chain that
    drives the well. With the row dormant no core current flows, every always-on load has no voltage
    across it, and the chain holds the dormant levels with no standing current."""
    s = sizes or Sizes()
    devices = core_select(s.select_pull_up_l)

    # n-well shifter and driver, domain VDD to VNWELL
    devices += [_device("NSINK", "nfet", "nx", "sel", "VSS", "VSS", s.sink_w, s.sink_l),
                _device("NCAS", "nfet", "nd", "VDD", "nx", "VSS", s.sink_w),
                _device("NDIODE", "pfet", "nd", "nd", "VNWELL", "VNWELL", s.diode_w, s.diode_l),
                _device("NLOAD", "pfet", "nd", "VDD", "VNWELL", "VNWELL", s.load_w, s.load_l),
                _device("NMIRROR", "pfet", "ne", "nd", "VNWELL", "VNWELL", s.mirror_w, s.diode_l),
                _device("NRESET", "nfet", "ne", "nd", "VDD", "VDD", s.reset_w, s.reset_l)]
    devices += _inverter("NB1", "ne", "nf", "VNWELL", "VDD", "VNWELL", "VDD")
    devices += _inverter("NB2", "nf", "ng", "VNWELL", "VDD", "VNWELL", "VDD", pw=2.0, nw=1.0, pl=s.n_buffer_pull_up_l)
    devices += [_device("NPULL", "pfet", "NW", "ng", "VNWELL", "VNWELL", s.out_pull_w),
                _device("NPUSH", "nfet", "NW", "ng", "VDD", "VDD", s.out_push_w, s.out_push_l)]

    # p-well shifter and driver, domain VPWELL to VSS
    # the core's reference current sets the p-side source current; with the row dormant PREFRESET holds
    # the mirror's gate at VDD
    devices += [_device("PREF", "pfet", "pm", "pm", "VDD", "VDD", s.p_ref_w, s.p_ref_l),
                _device("PREFSINK", "nfet", "pm", "sel", "VSS", "VSS", s.p_ref_sink_w, s.p_ref_sink_l),
                _device("PREFRESET", "pfet", "pm", "sel", "VDD", "VDD", 0.42)]
    devices += [_device("PSOURCE", "pfet", "px", "pm", "VDD", "VDD", s.source_w, s.source_l),
                _device("PCAS", "pfet", "pd", "VSS", "px", "VDD", s.source_w),
                _device("PDIODE", "nfet", "pd", "pd", "VPWELL", "VPWELL", s.p_diode_w, s.p_diode_l),
                _device("PLOAD", "nfet", "pd", "VSS", "VPWELL", "VPWELL", s.p_load_w, s.p_load_l),
                _device("PMIRROR", "nfet", "pe", "pd", "VPWELL", "VPWELL", s.p_mirror_w, s.p_diode_l),
                _device("PRESET", "pfet", "pe", "pd", "VSS", "VSS", s.p_reset_w, s.p_reset_l)]
    devices += _inverter("PB1", "pe", "pf", "VSS", "VPWELL", "VSS", "VPWELL", pl=s.p_buffer_pull_up_l)
    devices += _inverter("PB2", "pf", "pg", "VSS", "VPWELL", "VSS", "VPWELL", pw=2.0, nw=1.0)
    devices += [_device("PPULL", "nfet", "PW", "pg", "VPWELL", "VPWELL", s.p_out_pull_w),
                _device("PPUSH", "pfet", "PW", "pg", "VSS", "VSS", s.p_out_push_w, s.p_out_push_l)]
    return Circuit("dlc_welldrv", PORTS, tuple(devices))


if __name__ == "__main__":
    Path(sys.argv[1]).write_text("* generated by benches/studies/driver-topologies/current_mode.py, do not edit\n"
                                 + drivers().netlist())
