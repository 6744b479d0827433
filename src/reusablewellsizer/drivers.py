from dataclasses import asdict, dataclass, fields

from .circuit import Circuit, Device

PORTS = ("RS", "RBBALL", "NW", "PW", "VDD", "VSS", "VNWELL", "VPWELL")

# drain and source extent of a single-contact finger (contact, its enclosure and the poly spacing)
DIFFUSION = 0.29
SINK_GATES = ("sel", "RS")
SOURCE_GATES = ("selp", "selb")


@dataclass(frozen=True)
class DriverSizes:
    """Widths and lengths in um of a row's well drivers and level shifters, the mirror-outputs topology of
    the study Level shifters and well drivers at its chosen sizes (attempt a25). The names follow the
    devices of `well_drivers`."""

    # core
    core_p_w: float = 2.0
    edge_p_w: float = 0.42
    delay_cap: float = 8.0
    # wide enough that late falls within a 20 ns access at ss and -40 C, so that the one-shot fires
    late_n_w: float = 2.0
    select_p_w: float = 1.0
    select_p_l: float = 0.15
    select_p_kind: str = "pfet"
    select_n_w: float = 0.42
    decode_n_w: float = 2.0
    start_p_w: float = 0.42
    start_n_w: float = 0.5
    # gate capacitors that damp the bumps which the RS edge couples onto sel (where the core has it), selb and retb
    sel_cap_w: float = 1.5
    selb_cap_w: float = 2.0
    retb_cap_w: float = 2.0
    cap_l: float = 1.0
    # n side
    sink_w: float = 2.0
    sink_l: float = 0.15
    # gate of the n-side select current: sel, or RS in series with rbn (NSINKB)
    sink_gate: str = "RS"
    # the cascode limits the select current and with it the diode's gate-source voltage
    cas_w: float = 1.0
    cas_l: float = 0.5
    diode_w: float = 9.0
    diode_l: float = 0.18
    out_w: float = 20.0
    out_l: float = 0.18
    # 0 leaves NRESET out
    reset_w: float = 0.42
    reset_l: float = 8.0
    hold_w: float = 0.42
    hold_l: float = 16.0
    # devices in series in NHOLD
    hold_stack: int = 1
    return_sink_w: float = 2.0
    return_sink_l: float = 0.3
    return_diode_w: float = 2.0
    return_diode_l: float = 0.35
    return_out_w: float = 20.0
    return_out_l: float = 0.35
    # low threshold, so that the return mirror conducts during a power-up before the core does
    return_kind: str = "pfet_lvt"
    # side of the square gate capacitor that holds nr near VDD during a power-up
    ramp_cap: float = 7.0
    return_reset_w: float = 0.42
    return_reset_l: float = 8.0
    clear_w: float = 1.0
    # p side
    p_source_w: float = 6.0
    p_source_l: float = 0.15
    p_source_kind: str = "pfet"
    # gate of the p-side select current: selp, or selb one gate after RS
    source_gate: str = "selb"
    p_cas_w: float = 12.0
    p_cas_l: float = 0.5
    p_cas_kind: str = "pfet_lvt"
    p_diode_w: float = 0.5
    p_diode_l: float = 0.15
    p_out_w: float = 20.0
    p_out_l: float = 0.15
    p_return_source_w: float = 4.0
    p_return_diode_w: float = 0.5
    p_return_out_w: float = 10.0
    p_clear_w: float = 2.0
    p_return_kind: str = "nfet_lvt"
    p_ramp_cap: float = 3.0
    # cascodes of the clear paths, whose gate drive is the pulse
    p_clear_cas_kind: str = "nfet_lvt"
    n_clear_cas_kind: str = "pfet"
    n_clear_cas_l: float = 0.15


# the cell before a25, whose select currents start from sel and selp
A24 = DriverSizes(late_n_w=0.42, decode_n_w=0.84, sink_w=1.0, sink_gate="sel", diode_w=8.0, source_gate="selp")


def _device(name, kind, drain, gate, source, body, width, length=0.15):
    return Device(name, kind, drain, gate, source, body, width=width, length=length, diffusion=DIFFUSION)


def _inverter(prefix, inp, out, high, low, pbody, nbody, pw=0.84, nw=0.42, pl=0.15):
    return [_device(f"{prefix}P", "pfet", out, inp, high, pbody, pw, pl),
            _device(f"{prefix}N", "nfet", out, inp, low, nbody, nw)]


def core_select(select_pull_up_l: float) -> list:
    """The core decode sel = RS and not RBBALL, with selb, as a NAND and two inverters, of the earlier
    topologies of the study Level shifters and well drivers."""
    devices = _inverter("RB", "RBBALL", "rbn", "VDD", "VSS", "VDD", "VSS")
    devices += [_device("SAP", "pfet", "selb", "RS", "VDD", "VDD", 0.84),
                _device("SBP", "pfet", "selb", "rbn", "VDD", "VDD", 0.84),
                _device("SAN", "nfet", "selb", "RS", "sm", "VSS", 0.84),
                _device("SBN", "nfet", "sm", "rbn", "VSS", "VSS", 0.84)]
    devices += _inverter("SL", "selb", "sel", "VDD", "VSS", "VDD", "VSS", pl=select_pull_up_l)
    return devices


def select_core(s: DriverSizes) -> list:
    """selb = not (RS and not RBBALL), sel = not selb, selp = not sel, and the one-shot retb = not (selb and
    hold). hold falls once late has risen slowly after RS fell, so the one-shot follows every fall of the
    row to dormant and every power-up, where late starts low. selp starts the p side one gate after sel
    starts the n side, so that the p-well does not lead. sink_gate RS starts the n side from RS itself, with
    rbn in series, and source_gate selb starts the p side from selb, two gates earlier each."""
    w, edge = s.core_p_w, s.edge_p_w
    decode = [_device("RBP", "pfet", "rbn", "RBBALL", "VDD", "VDD", 0.84),
              _device("RBN", "nfet", "rbn", "RBBALL", "VSS", "VSS", 0.42),
              _device("SAP", "pfet", "selb", "RS", "VDD", "VDD", w),
              _device("SBP", "pfet", "selb", "rbn", "VDD", "VDD", w),
              _device("SAN", "nfet", "selb", "RS", "sm", "VSS", s.decode_n_w),
              _device("SBN", "nfet", "sm", "rbn", "VSS", "VSS", s.decode_n_w)]
    # two narrow pfets in series, for leakage while dormant
    select = [_device("SLP", s.select_p_kind, "sel", "selb", "slm", "VDD", s.select_p_w, s.select_p_l),
              _device("SLPB", s.select_p_kind, "slm", "selb", "VDD", "VDD", s.select_p_w, s.select_p_l),
              _device("SLN", "nfet", "sel", "selb", "VSS", "VSS", s.select_n_w)]
    start = [_device("STP", "pfet", "selp", "sel", "VDD", "VDD", s.start_p_w),
             _device("STN", "nfet", "selp", "sel", "VSS", "VSS", s.start_n_w)]
    damping = [_device("CSEL", "nfet", "VSS", "sel", "VSS", "VSS", s.sel_cap_w, s.cap_l),
               _device("CSELB", "nfet", "VSS", "selb", "VSS", "VSS", s.selb_cap_w, s.cap_l)]
    # delay of the one-shot
    late = [_device("LP", "pfet", "late", "RS", "VDD", "VDD", edge),
            _device("LN", "nfet", "late", "RS", "VSS", "VSS", s.late_n_w),
            _device("LC", "nfet", "VSS", "late", "VSS", "VSS", s.delay_cap, s.delay_cap)]
    # one-shot
    one_shot = [_device("HP", "pfet", "hold", "late", "VDD", "VDD", edge),
                _device("HN", "nfet", "hold", "late", "VSS", "VSS", 0.42),
                _device("RTP1", "pfet", "retb", "selb", "VDD", "VDD", w),
                _device("RTP2", "pfet", "retb", "hold", "VDD", "VDD", 0.84),
                _device("RTN1", "nfet", "retb", "selb", "rtm", "VSS", 0.84),
                _device("RTN2", "nfet", "rtm", "hold", "VSS", "VSS", 0.84),
                _device("CRETB", "nfet", "VSS", "retb", "VSS", "VSS", s.retb_cap_w, s.cap_l)]
    uses_sel = s.sink_gate == "sel" or s.source_gate == "selp"
    devices = decode + (select if uses_sel else []) + (start if s.source_gate == "selp" else [])
    return devices + (damping if uses_sel else damping[1:]) + late + one_shot


def well_drivers(sizes: DriverSizes | None = None) -> Circuit:
    """A row's n-well and p-well drivers with their shifters, the mirror-outputs topology: every output
    device mirrors a diode in its own well's frame, so that its drive is set by a core current and not by
    the pulse. sel = RS and not RBBALL selects the row; the selected level is held by a core current that
    flows while the row is selected, the dormant level by a weak pfet on the n side and a leakage-biased
    mirror on the p side, sped up by a one-shot core current after the row falls dormant. There is no latch."""
    s = sizes or DriverSizes()
    if s.sink_gate not in SINK_GATES or s.source_gate not in SOURCE_GATES:
        raise ValueError(f"sink_gate {s.sink_gate!r} must be one of {', '.join(SINK_GATES)} and source_gate "
                         f"{s.source_gate!r} one of {', '.join(SOURCE_GATES)}")
    d = select_core(s)

    # n-well to VDD while selected
    # the diode, its mirror and the reset sit in the row's own n-well, so that a wide pulse does not
    # raise their threshold
    if s.sink_gate == "sel":
        d.append(_device("NSINK", "nfet", "nx", "sel", "VSS", "VSS", s.sink_w, s.sink_l))
    else:
        d += [_device("NSINK", "nfet", "nx", s.sink_gate, "nxs", "VSS", s.sink_w, s.sink_l),
              _device("NSINKB", "nfet", "nxs", "rbn", "VSS", "VSS", s.sink_w, s.sink_l)]
    d += [_device("NCAS", "nfet", "nd", "VDD", "nx", "VSS", s.cas_w, s.cas_l),
          _device("NDIODE", "pfet", "nd", "nd", "NW", "NW", s.diode_w, s.diode_l),
          _device("NPUSH", "pfet", "VDD", "nd", "NW", "NW", s.out_w, s.out_l)]
    if s.reset_w:
        d.append(_device("NRESET", "pfet", "nd", "VDD", "NW", "NW", s.reset_w, s.reset_l))
    # n-well to VNWELL, a weak hold and the one-shot's mirror
    nodes = ["VNWELL"] + [f"nh{i}" for i in range(1, s.hold_stack)] + ["NW"]
    d += [_device("NHOLD" + ("" if i == 0 else chr(ord("A") + i)), "pfet", nodes[i + 1], "VDD", nodes[i], "VNWELL",
                  s.hold_w, s.hold_l) for i in range(s.hold_stack)]
    d += [_device("NRSINK", "nfet", "nxr", "selb", "nyr", "VSS", s.return_sink_w, s.return_sink_l),
          _device("NRGATE", "nfet", "nyr", "hold", "VSS", "VSS", s.return_sink_w, s.return_sink_l),
          _device("NRCAS", "nfet", "nr", "VDD", "nxr", "VSS", s.return_sink_w),
          _device("NRDIODE", s.return_kind, "nr", "nr", "VNWELL", "VNWELL", s.return_diode_w, s.return_diode_l),
          _device("NRRESET", "pfet", "nr", "VDD", "VNWELL", "VNWELL", s.return_reset_w, s.return_reset_l),
          _device("NPULL", s.return_kind, "NW", "nr", "VNWELL", "VNWELL", s.return_out_w, s.return_out_l)]
    # while VNWELL rises twice as fast as VDD at power-up, the capacitor holds nr near VDD, so that NPULL
    # follows the ramp before the core can run the one-shot
    d.append(_device("NRAMP", "pfet", "VDD", "nr", "VDD", "VDD", s.ramp_cap, s.ramp_cap))
    # the one-shot also lifts nd to NW, which turns NPUSH off however small the pulse
    d += [_device("NCLEAR", s.return_kind, "nc", "nr", "VNWELL", "VNWELL", s.clear_w, s.return_diode_l),
          _device("NCLEARCAS", s.n_clear_cas_kind, "nd", "VDD", "nc", "VNWELL", s.clear_w, s.n_clear_cas_l)]

    # p-well to VSS while selected, the diode and its mirror in the row's own p-well
    d += [_device("PSOURCE", s.p_source_kind, "px", s.source_gate, "pxs", "VDD", s.p_source_w, s.p_source_l),
          _device("PSOURCEB", s.p_source_kind, "pxs", s.source_gate, "VDD", "VDD", s.p_source_w, s.p_source_l),
          _device("PCAS", s.p_cas_kind, "pd", "VSS", "px", "VDD", s.p_cas_w, s.p_cas_l),
          _device("PDIODE", "nfet", "pd", "pd", "PW", "PW", s.p_diode_w, s.p_diode_l),
          _device("PPUSH", "nfet", "VSS", "pd", "PW", "PW", s.p_out_w, s.p_out_l)]
    # p-well to VPWELL from the one-shot, which also pulls pd to PW
    # no p-side gate sits on a rail, because at a 2 V pulse such a device outdrives a core pfet at VDD
    # 0.8 V. While dormant the leakage of PRSOURCE biases PRDIODE, which holds PW and keeps pd below the
    # leakage of the select path
    d += [_device("PRSOURCE", "pfet", "pxr", "retb", "pxrs", "VDD", s.p_return_source_w),
          _device("PRSOURCEB", "pfet", "pxrs", "retb", "VDD", "VDD", s.p_return_source_w),
          _device("PRCAS", s.p_cas_kind, "pr", "VSS", "pxr", "VDD", s.p_cas_w, s.p_cas_l),
          _device("PRDIODE", s.p_return_kind, "pr", "pr", "VPWELL", "VPWELL", s.p_return_diode_w, s.p_diode_l),
          _device("PPULL", s.p_return_kind, "PW", "pr", "VPWELL", "VPWELL", s.p_return_out_w, s.p_out_l),
          _device("PCLEAR", s.p_return_kind, "pc", "pr", "VPWELL", "VPWELL", s.p_clear_w, s.p_diode_l),
          _device("PCLEARCAS", s.p_clear_cas_kind, "pd", "VSS", "pc", "VPWELL", s.p_clear_w),
          _device("PRCAP", "nfet", "VSS", "pr", "VSS", "VSS", s.p_ramp_cap, s.p_ramp_cap)]
    return Circuit("dlc_welldrv", PORTS, tuple(d))


def sizes_table(sizes: DriverSizes | None = None) -> dict:
    return asdict(sizes or DriverSizes())


def sizes_with(settings) -> DriverSizes:
    """DriverSizes with each NAME=VALUE of settings in place of its default."""
    kinds = {field.name: field.type for field in fields(DriverSizes)}
    changes = {}
    for item in settings:
        name, equals, value = item.partition("=")
        if not equals or name not in kinds:
            raise ValueError(f"{item!r} sets no size of DriverSizes")
        kind = kinds[name]
        changes[name] = int(value) if kind in (int, "int") else value if kind in (str, "str") else float(value)
    return DriverSizes(**changes)
