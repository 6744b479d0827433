from dataclasses import asdict, dataclass

from .circuit import Circuit, Device

PORTS = ("RS", "RBBALL", "NW", "PW", "VDD", "VSS", "VNWELL", "VPWELL")

# drain and source extent of a single-contact finger (contact, its enclosure and the poly spacing)
DIFFUSION = 0.29


@dataclass(frozen=True)
class DriverSizes:
    """Widths and lengths in um of a row's well drivers and level shifters (study Level shifters and well
    drivers). The names follow the devices of `well_drivers`."""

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


def _device(name, kind, drain, gate, source, body, width, length=0.15):
    return Device(name, kind, drain, gate, source, body, width=width, length=length, diffusion=DIFFUSION)


def _inverter(prefix, inp, out, high, low, pbody, nbody, pw=0.84, nw=0.42, pl=0.15):
    return [_device(f"{prefix}P", "pfet", out, inp, high, pbody, pw, pl),
            _device(f"{prefix}N", "nfet", out, inp, low, nbody, nw)]


def core_select(select_pull_up_l: float) -> list:
    """The core decode sel = RS and not RBBALL, with selb, as a NAND and two inverters."""
    devices = _inverter("RB", "RBBALL", "rbn", "VDD", "VSS", "VDD", "VSS")
    devices += [_device("SAP", "pfet", "selb", "RS", "VDD", "VDD", 0.84),
                _device("SBP", "pfet", "selb", "rbn", "VDD", "VDD", 0.84),
                _device("SAN", "nfet", "selb", "RS", "sm", "VSS", 0.84),
                _device("SBN", "nfet", "sm", "rbn", "VSS", "VSS", 0.84)]
    devices += _inverter("SL", "selb", "sel", "VDD", "VSS", "VDD", "VSS", pl=select_pull_up_l)
    return devices


def well_drivers(sizes: DriverSizes | None = None) -> Circuit:
    """A row's n-well and p-well drivers with their shifters. sel = RS and not RBBALL selects the row.

    Each shifter is current-mode: while the row is selected a core device draws a current through a
    cascode from a diode in the driver domain, and a mirror of that diode flips an inverter chain that
    drives the well. With the row dormant no core current flows, every always-on load has no voltage
    across it, and the chain holds the dormant levels with no standing current."""
    s = sizes or DriverSizes()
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


def sizes_table(sizes: DriverSizes | None = None) -> dict:
    return asdict(sizes or DriverSizes())
