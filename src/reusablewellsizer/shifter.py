import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import physics, spice

ROOT = Path(__file__).resolve().parents[2]
DRIVERS = ROOT / "cells" / "dlc_welldrv.spice"
ROW_CELLS = 8
HOLD = 1e-6
EDGE = 0.1e-9
ACCESS = 10e-9
BAND = 0.1
DRIVER_PORTS = ("RS", "RBBALL", "NW", "PW", "VDD", "VSS", "VNWELL", "VPWELL")
RAILS = ("vdd", "vnwell", "vpwell")
# metal capacitors of the kit have no gate oxide, so the oxide and junction checks pass them by
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


class ShifterError(ValueError):
    pass


@dataclass(frozen=True)
class Terminals:
    name: str
    drain: str
    gate: str
    source: str
    body: str = ""


def driver_devices(text: str, cell: str = "dlc_welldrv") -> list[Terminals]:
    """MOS devices of the driver subcircuit with their drain, gate and source nets."""
    inside, found = False, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside and tuple(words[2:]) != DRIVER_PORTS:
                raise ShifterError(f"line {number}: {cell} has ports {' '.join(words[2:])}, not {' '.join(DRIVER_PORTS)}")
        elif head == ".ends":
            inside = False
        elif inside:
            if head.startswith("x") and len(words) >= 4 and words[3] in CAPACITORS:
                continue
            if not head.startswith("x") or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
                raise ShifterError(f"line {number}: {line.strip()!r} is no kit device line")
            found.append(Terminals(words[0], words[1], words[2], words[3], words[4]))
    if not found:
        raise ShifterError(f"no device of subcircuit {cell} found")
    return found


def unswitched(levels: dict, targets: dict, span: float) -> int:
    """Edges whose level at the end of their hold lies outside BAND of the span around the target."""
    if not span > 0:
        raise ShifterError(f"span {span!r} V is not positive")
    if set(levels) != set(targets):
        raise ShifterError(f"edges {sorted(levels)} and targets {sorted(targets)} differ")
    count = 0
    for edge, level in levels.items():
        if not math.isfinite(level):
            raise ShifterError(f"edge {edge}: level {level!r} is not a number")
        if abs(level - targets[edge]) > BAND * span:
            count += 1
    return count


def dormant_budget(tied: float, reverse: float) -> float:
    """Static power that a dormant row's drivers may draw: the smaller of C/3 and C(2/3 - 1/r), r = C/R."""
    if not tied > 0 or not reverse > 0:
        raise ShifterError(f"cell leakage tied {tied!r} W and reverse-biased {reverse!r} W must be positive")
    reduction = tied / reverse
    return min(tied / 3, tied * (2 / 3 - 1 / reduction))


def peak_oxide_at(devices, voltages: dict) -> tuple[float, str, int]:
    """Largest |VGS| or |VGD| of any device over the waveform, with the device and the index of the time
    point where it is first reached."""
    peak, where, moment = -1.0, "", -1
    for device in devices:
        try:
            gate, drain, source = (voltages[device.gate], voltages[device.drain], voltages[device.source])
        except KeyError as missing:
            raise ShifterError(f"device {device.name}: net {missing} is not in the waveform") from None
        for index, value in enumerate(gate):
            for other in (drain[index], source[index]):
                if abs(value - other) > peak:
                    peak, where, moment = abs(value - other), device.name, index
    return peak, where, moment


def peak_oxide(devices, voltages: dict) -> tuple[float, str]:
    """Largest |VGS| or |VGD| of any device over the waveform, with the device that reaches it."""
    peak, where, _ = peak_oxide_at(devices, voltages)
    return peak, where


def read_wave(path, names) -> dict:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["time"] or header[1:] != list(names):
        raise ShifterError(f"{path}: columns {header} are not time and {list(names)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise ShifterError(f"{path}: line {number} has {len(words)} values for {len(header)} columns")
        try:
            for name, word in zip(header, words):
                columns[name].append(float(word))
        except ValueError:
            raise ShifterError(f"{path}: line {number} is not numbers") from None
    if len(columns["time"]) < 10:
        raise ShifterError(f"{path}: only {len(columns['time'])} time points")
    return columns


def _at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            t0, t1 = times[index - 1], times[index]
            share = 0.0 if t1 == t0 else (moment - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ShifterError(f"the waveform ends at {times[-1]:g} s, before {moment:g} s")


def _integral(times, values, start, stop):
    if times[0] > start or times[-1] < stop:
        raise ShifterError(f"the waveform from {times[0]:g} s to {times[-1]:g} s does not span {start:g} s to {stop:g} s")
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        low, high = max(t0, start), min(t1, stop)
        if high > low:
            slope = (values[index] - values[index - 1]) / (t1 - t0)
            total += (values[index - 1] + slope * (0.5 * (low + high) - t0)) * (high - low)
    return total


def well_pulse_energy(times, nw_current, pw_current, fall, stop, vnwell, vpwell) -> tuple[float, float, float]:
    """Energy in J of one well pulse from the well rails, with the n-well and p-well charges in C.

    The charges are those that flow into the n-well load and out of the p-well load over the dormant
    hold from fall to stop, as the wells return to VNWELL and VPWELL. The shifter's own bias current
    does not pass the load, so it cannot enter. The hold does include the load's steady junction
    leakage, which amounts to femtocoulombs at most against a well charge of about 100 fC. A well that
    does not return gives a charge of zero or less, and the energy is then 0.
    """
    if not fall < stop:
        raise ShifterError(f"the dormant hold from {fall:g} s to {stop:g} s is empty")
    for name, values in (("n-well", nw_current), ("p-well", pw_current)):
        if len(values) != len(times):
            raise ShifterError(f"{len(values)} {name} currents for {len(times)} time points")
        if not all(math.isfinite(value) for value in values):
            raise ShifterError(f"the {name} current is not a number at every time point")
    nw_charge = _integral(times, nw_current, fall, stop)
    pw_charge = -_integral(times, pw_current, fall, stop)
    if nw_charge <= 0 or pw_charge <= 0:
        return 0.0, nw_charge, pw_charge
    return physics.pulse_energy(nw_charge, pw_charge, vnwell, vpwell), nw_charge, pw_charge


def _rails(vdd, pulse):
    return f"vdd vdd 0 {vdd}\nvss vss 0 0\nvnwell vnwell 0 {vdd + pulse}\nvpwell vpwell 0 {-pulse}\nvrbball rbball 0 0"


def _switch_deck(header, drivers, vdd, pulse, load):
    rise, fall, stop = 5e-9, 5e-9 + HOLD, 5e-9 + 2 * HOLD
    return f"""shifter switching of dlc_welldrv
{header}
{drivers}
.option gmin=1e-15
{_rails(vdd, pulse)}
vrs rs 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {vdd} {fall:g} {vdd} {fall + EDGE:g} 0)
xd rs rbball nw pw vdd vss vnwell vpwell dlc_welldrv
vmn nw nwl 0
vmp pw pwl 0
{load}
.control
set wr_vecnames
set wr_singlescale
tran 0.1n {stop:g}
let power = -(v(vdd)*i(vdd) + v(vnwell)*i(vnwell) + v(vpwell)*i(vpwell))
wrdata wave.txt {{nets}} power i(vmn) i(vmp)
.endc
.end
""", (rise, fall, stop)


def _state_deck(header, drivers, vdd, pulse, selected):
    rs = vdd if selected else 0
    return f"""static power of dlc_welldrv
{header}
{drivers}
.option gmin=1e-15
{_rails(vdd, pulse)}
vrs rs 0 {rs}
xd rs rbball nw pw vdd vss vnwell vpwell dlc_welldrv
.control
op
print -(v(vdd)*i(vdd) + v(vnwell)*i(vnwell) + v(vpwell)*i(vpwell)) > 0
let power = -(v(vdd)*i(vdd) + v(vnwell)*i(vnwell) + v(vpwell)*i(vpwell))
print power
print v(nw) v(pw)
.endc
.end
"""


def _cells_deck(header, tile, vdd, vnwell, vpwell):
    rows = "\n".join(f"xc{index} vdd vdd 0 q{index} qb{index} vdd 0 nw pw dlc6t_tile\n"
                     f".nodeset v(q{index})=0 v(qb{index})={vdd}" for index in range(ROW_CELLS))
    return f"""row cell leakage
{header}
{tile}
.option gmin=1e-15
vdd vdd 0 {vdd}
vnw nw 0 {vnwell}
vpw pw 0 {vpwell}
{rows}
.control
op
let power = -(v(vdd)*i(vdd) + v(nw)*i(vnw) + v(pw)*i(vpw))
print power
.endc
.end
"""


# The combined models' p-well to deep n-well diode carries a series resistance that ngspice divides by the
# unscaled area, about 1e-11 ohm for a row, and the conductance of 1e11 S that results leaves errors of
# microamperes at the p-well whenever a device and not a source holds it (3.5 uA at -0.5 V in a test deck of
# the row's area). The kit's own model of the same junction without the resistance takes its place, with
# the two scale factors of the combined corner, so that its capacitance and leakage are those of the corner.
PWELL_NORESISTOR = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
PWELL_MULTIPLIERS = (".param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_pw_dnw_cj/0.00038945}\n"
                     ".param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}")


def well_load(junctions, nwell="nw", pwell="pw", copies=ROW_CELLS) -> str:
    """The row's three tub junctions as the kit's diodes on the nodes nwell and pwell, the areas of
    junctions times copies: the tile's times the cells of a row, or the drawn row's once."""
    from .kit import parasitic_model

    if not isinstance(copies, int) or isinstance(copies, bool) or copies < 1:
        raise ShifterError(f"copies must be a whole number of at least 1, not {copies!r}")
    n = copies
    return (f"{PWELL_MULTIPLIERS}\n.include {parasitic_model(PWELL_NORESISTOR)}\n"
            f"dloadpw {pwell} {nwell} {PWELL_NORESISTOR} "
            f"area={junctions.pwell_dnwell_area * n:g} pj={junctions.pwell_dnwell_perimeter * n:g}\n"
            f"xloaddn vss {nwell} sky130_fd_pr__model__parasitic__diode_ps2dn "
            f"area={junctions.dnwell_substrate_area * n:g} perim={junctions.dnwell_substrate_perimeter * n:g}\n"
            f"xloadnw vss {nwell} sky130_fd_pr__model__parasitic__diode_pd2nw "
            f"area={junctions.nwell_substrate_area * n:g} perim={junctions.nwell_substrate_perimeter * n:g}")


def figures(folder, header, tile, drivers, vdd, pulse, junctions) -> dict:
    devices = driver_devices(drivers)
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source)})
    probes = [f"v(xd.{net})" if net not in DRIVER_PORTS else f"v({net.lower()})" for net in nets]
    deck, (_, fall, stop) = _switch_deck(header, drivers, vdd, pulse, well_load(junctions, "nwl", "pwl"))
    deck = deck.replace("{nets}", " ".join(probes))
    runs = [spice.Run("switch", deck, files=("wave.txt",)),
            spice.Run("dormant", _state_deck(header, drivers, vdd, pulse, False), measures=("power",)),
            spice.Run("selected", _state_deck(header, drivers, vdd, pulse, True), measures=("power",)),
            spice.Run("tied", _cells_deck(header, tile, vdd, vdd, 0), measures=("power",)),
            spice.Run("reverse", _cells_deck(header, tile, vdd, vdd + pulse, -pulse), measures=("power",))]
    results = spice.run_batch(runs, folder, workers=1)

    names = [f"v({net.lower()})" if net in DRIVER_PORTS else f"v(xd.{net})" for net in nets]
    wave = read_wave(Path(folder) / "switch" / "wave.txt", [*names, "power", "i(vmn)", "i(vmp)"])
    voltages = {net: wave[name] for net, name in zip(nets, names)}
    times = wave["time"]
    levels = {"nw_selected": _at(times, voltages["NW"], fall), "pw_selected": _at(times, voltages["PW"], fall),
              "nw_dormant": _at(times, voltages["NW"], stop), "pw_dormant": _at(times, voltages["PW"], stop)}
    targets = {"nw_selected": vdd, "pw_selected": 0.0, "nw_dormant": vdd + pulse, "pw_dormant": -pulse}
    oxide, device = peak_oxide(devices, voltages)
    energy, nw_charge, pw_charge = well_pulse_energy(times, wave["i(vmn)"], wave["i(vmp)"], fall, stop,
                                                     vdd + pulse, -pulse)

    dormant = results["dormant"].values["power"]
    selected = results["selected"].values["power"]
    tied = results["tied"].values["power"]
    reverse = results["reverse"].values["power"]
    budget = dormant_budget(tied, reverse)
    found = {f"{edge}_v": level for edge, level in levels.items()}
    found.update(unswitched=unswitched(levels, targets, pulse), peak_oxide_v=oxide,
                 dormant_power_pw=dormant * 1e12, cells_tied_pw=tied * 1e12, cells_reverse_pw=reverse * 1e12,
                 dormant_budget_pw=budget * 1e12, selected_power_uw=selected * 1e6, pulse_energy_fj=energy * 1e15,
                 nw_charge_fc=nw_charge * 1e15, pw_charge_fc=pw_charge * 1e15)
    # without a pulse that draws energy the bias has nothing to be weighed against, which fails the row
    found["selected_bias_ratio"] = selected * ACCESS / energy if energy > 0 else 1e12
    # a budget of zero or less leaves no room at all, which the ratio shows as very large
    found["dormant_over_budget"] = dormant / budget if budget > 0 else 1e12
    return found, device


def bench_arguments(prog, description, argv):
    """A driver bench's inputs from its options or from signoff's environment, or None after an error line."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the dlc6t_tile netlist")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--pulse", default=os.environ.get("SIGNOFF_PULSE", "1.0"))
    parser.add_argument("--drivers", default=str(DRIVERS))
    arguments = parser.parse_args(argv)
    for name in ("netlist", "header", "folder", "vdd"):
        if not getattr(arguments, name):
            print(f"error: no {name} given and SIGNOFF_{name.upper()} is not set", file=sys.stderr)
            return None
    return arguments


def bench_supplies(arguments, least=0.0) -> tuple[float, float]:
    try:
        vdd, pulse = float(arguments.vdd), float(arguments.pulse)
    except ValueError:
        raise ShifterError(f"vdd {arguments.vdd!r} and pulse {arguments.pulse!r} must be numbers") from None
    if not (vdd > least and pulse > 0):
        raise ShifterError(f"vdd {vdd:g} V must exceed {least:g} V and pulse {pulse:g} V must be positive")
    return vdd, pulse


def bench_texts(arguments) -> tuple[str, str, str]:
    """The model header, the tile netlist without its .end and the drivers' netlist."""
    header, netlist, drivers = (Path(path).read_text() for path in (arguments.header, arguments.netlist,
                                                                    arguments.drivers))
    return header, re.sub(r"(?im)^\.end\s*$", "", netlist), drivers


def main(argv=None) -> int:
    arguments = bench_arguments("shifter", "Switching, peak oxide voltage, dormant power and selected bias of a "
                                "row's well drivers on the row's well load.", argv)
    if arguments is None:
        return 2
    try:
        vdd, pulse = bench_supplies(arguments)
        header, tile, drivers = bench_texts(arguments)
        from .layout import tub_junctions

        found, device = figures(arguments.folder, header, tile, drivers, vdd, pulse, tub_junctions())
    except (ShifterError, spice.SpiceError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"peak oxide voltage in device {device}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
