import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .arguments import Parser
from .shifter import ShifterError, bench_supplies, driver_devices, read_wave, well_load

CELL = "dlc_row8_drv"
ROW = "dlc_row8"
BITCELL = "dlc6t"
DRIVERS = "dlc_welldrv"
RAILS = ("RS", "RBBALL", "VNWELL", "VPWELL", "WL", "VDD", "VSS", "NW", "PW")
BITLINE = re.compile(r"BLB?\d+", re.IGNORECASE)
TOP = "xdut"

# RS and WL rise together, stay high for HOLD and fall, and the run goes on for AFTER, longer than the
# one-shot of 194 ns that the shifter bench gives at ss and -40 C
RISE = 5e-9
EDGE = 0.1e-9
HOLD = 20e-9
AFTER = 500e-9
STEP = 50e-12
BAND = 0.1
# two pulse heights read from VNWELL and VPWELL may differ by this much
PULSE_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Placed:
    name: str
    nets: tuple
    cell: str


@dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    placed: tuple


@dataclass(frozen=True)
class Row:
    """The row's drivers and cells as the deck sees them: the driver devices with the nets of their
    subcircuit, the deck node of every such net, and the deck nodes of every cell's Q and QB."""

    ports: tuple
    devices: tuple
    nets: dict
    cells: tuple


@dataclass(frozen=True)
class Waveform:
    times: list
    voltages: dict
    row: Row
    vdd: float
    pulse: float

    def node(self, name):
        if name.lower() not in self.voltages:
            raise ShifterError(f"node {name.lower()} is not in the waveform")
        return self.voltages[name.lower()]

    def drivers(self) -> dict:
        """Voltages by the net names of the driver subcircuit."""
        return {net: self.node(node) for net, node in self.row.nets.items()}


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text) -> dict:
    """Every subcircuit of a netlist by its lower-case name, with its ports and its placed subcircuits
    and devices (X lines) in order."""
    found, name, ports, placed = {}, None, (), []
    for line in _logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            name, ports, placed = words[1].lower(), tuple(words[2:]), []
        elif head == ".ends" and name:
            found[name] = Subcircuit(ports, tuple(placed))
            name = None
        elif name and head.startswith("x") and len(words) > 2:
            placed.append(Placed(words[0], tuple(words[1:-1]), words[-1].lower()))
    return found


def _one(subcircuit, cell, inside):
    placed = [item for item in subcircuit.placed if item.cell == cell]
    if len(placed) != 1:
        raise ShifterError(f"subcircuit {inside} places {cell} {len(placed)} times, not once")
    return placed[0]


def _resolve(cells, chain, net):
    """The deck node of a net of the innermost subcircuit of chain, a list of placements from the top."""
    for depth in reversed(range(len(chain))):
        ports = [port.lower() for port in cells[chain[depth].cell].ports]
        if net.lower() not in ports:
            return ".".join([item.name for item in chain[:depth + 1]] + [net]).lower()
        net = chain[depth].nets[ports.index(net.lower())]
    return net.lower()


def row_of(text) -> Row:
    cells = subcircuits(text)
    for name in (CELL, ROW, BITCELL):
        if name not in cells:
            raise ShifterError(f"the netlist holds no subcircuit {name}")
    top = cells[CELL]
    upper = [port.upper() for port in top.ports]
    missing = [port for port in RAILS if port not in upper]
    if missing:
        raise ShifterError(f"subcircuit {CELL} has no port {', '.join(missing)}")
    strange = [port for port in top.ports if port.upper() not in RAILS and not BITLINE.fullmatch(port)]
    if strange:
        raise ShifterError(f"subcircuit {CELL} has ports {', '.join(strange)}, neither rails nor bitlines")
    placed_top = Placed(TOP, tuple(port.lower() for port in top.ports), CELL)

    devices = tuple(driver_devices(text, DRIVERS))
    driver = _one(top, DRIVERS, CELL)
    if len(driver.nets) != len(cells[DRIVERS].ports):
        raise ShifterError(f"{driver.name} places {DRIVERS} with {len(driver.nets)} nets for its "
                           f"{len(cells[DRIVERS].ports)} ports")
    nets = {net: _resolve(cells, [placed_top, driver], net)
            for device in devices for net in (device.drain, device.gate, device.source, device.body)}

    row = _one(top, ROW, CELL)
    bit_ports = [port.upper() for port in cells[BITCELL].ports]
    if "Q" not in bit_ports or "QB" not in bit_ports:
        raise ShifterError(f"subcircuit {BITCELL} has no port Q and QB")
    bits = [item for item in cells[ROW].placed if item.cell == BITCELL]
    if not bits:
        raise ShifterError(f"subcircuit {ROW} places no {BITCELL}")
    stored = []
    for bit in bits:
        if len(bit.nets) != len(bit_ports):
            raise ShifterError(f"{bit.name} places {BITCELL} with {len(bit.nets)} nets for its {len(bit_ports)} ports")
        chain = [placed_top, row, bit]
        held = [cells[BITCELL].ports[bit_ports.index(port)] for port in ("Q", "QB")]
        stored.append(tuple(_resolve(cells, chain, net) for net in held))
    return Row(placed_top.nets, devices, nets, tuple(stored))


def timing() -> tuple[float, float, float]:
    """Start of the rise, start of the fall and end of the run, in s."""
    fall = RISE + EDGE + HOLD
    return RISE, fall, fall + EDGE + AFTER


def probes(row: Row) -> list[str]:
    nodes = {*(rail.lower() for rail in RAILS), *row.nets.values(), *(node for pair in row.cells for node in pair)}
    return [f"v({node})" for node in sorted(nodes)]


def deck(header, netlist, row: Row, vdd, pulse, load) -> str:
    rise, fall, stop = timing()
    edge = f"pwl(0 0 {rise:g} 0 {rise + EDGE:g} {vdd:g} {fall:g} {vdd:g} {fall + EDGE:g} 0)"
    bitlines = "\n".join(f"v{port} {port} 0 {vdd:g}" for port in row.ports if BITLINE.fullmatch(port))
    # alternate 0 and 1, Q low in the first cell
    pattern = " ".join(f"v({q})={vdd * (index % 2):g} v({qb})={vdd * (1 - index % 2):g}"
                       for index, (q, qb) in enumerate(row.cells))
    # The wells start at their dormant rails. Left to the operating point, the p-well rests near -0.7 V
    # at ss and -40 C, where the femtoamperes of gmin (1e-15 S) outweigh the hold's own current; with
    # gmin at 1e-18 S it rests within 0.1 mV of VPWELL.
    pattern += f" v(nw)={vdd + pulse:g} v(pw)={-pulse:g}"
    body = re.sub(r"(?im)^\.end\s*$", "", netlist)
    return f"""word-line pulse of {CELL}
{header}
{body}
.option gmin=1e-15
vvdd vdd 0 {vdd:g}
vvss vss 0 0
vvnwell vnwell 0 {vdd + pulse:g}
vvpwell vpwell 0 {-pulse:g}
vrbball rbball 0 0
vrs rs 0 {edge}
vwl wl 0 {edge}
{bitlines}
{TOP} {' '.join(row.ports)} {CELL}
{load}
.ic {pattern}
.control
set wr_vecnames
set wr_singlescale
tran {STEP:g} {stop:g}
wrdata wave.txt {' '.join(probes(row))}
.endc
.end
"""


def simulate(folder, header, netlist, vdd, pulse, junctions) -> Waveform:
    """One word-line pulse of the row with its drivers, the drawn row tub's junctions given as junctions on NW
    and PW."""
    row = row_of(netlist)
    text = deck(header, netlist, row, vdd, pulse, well_load(junctions, copies=1))
    spice.run_batch([spice.Run("pulse", text, files=("wave.txt",))], folder, workers=1)
    names = probes(row)
    wave = read_wave(Path(folder) / "pulse" / "wave.txt", names)
    voltages = {name[2:-1]: wave[name] for name in names}
    return Waveform(wave["time"], voltages, row, vdd, pulse)


def bench_arguments(prog, description, argv, prediction=None):
    """A row bench's inputs from its options or from signoff's environment, or None after an error line.
    With a prediction file the bench also takes the corner."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help=f"a netlist with subcircuit {CELL}")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--pulse", default=os.environ.get("SIGNOFF_PULSE"),
                        help="the well pulse in V; else VNWELL - VDD from SIGNOFF_VNWELL and SIGNOFF_VPWELL")
    required = ["netlist", "header", "folder", "vdd"]
    if prediction:
        parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
        parser.add_argument("--prediction", default=str(prediction))
        required.append("corner")
    arguments = parser.parse_args(argv)
    for name in required:
        if not getattr(arguments, name):
            print(f"error: no {name} given and SIGNOFF_{name.upper()} is not set", file=sys.stderr)
            return None
    return arguments


def supplies(arguments, environment=None) -> tuple[float, float]:
    """VDD and the pulse, which without --pulse or SIGNOFF_PULSE comes from the corner's VNWELL and VPWELL."""
    environment = os.environ if environment is None else environment
    if arguments.pulse is None:
        rails = [environment.get(name) for name in ("SIGNOFF_VNWELL", "SIGNOFF_VPWELL")]
        if None in rails:
            raise ShifterError("no pulse given, and neither SIGNOFF_PULSE nor both SIGNOFF_VNWELL and "
                               "SIGNOFF_VPWELL are set")
        try:
            vdd, vnwell, vpwell = float(arguments.vdd), float(rails[0]), float(rails[1])
        except ValueError:
            raise ShifterError(f"vdd {arguments.vdd!r}, VNWELL {rails[0]!r} and VPWELL {rails[1]!r} "
                               "must be numbers") from None
        if abs((vnwell - vdd) + vpwell) > PULSE_TOLERANCE:
            raise ShifterError(f"VNWELL {vnwell:g} V and VPWELL {vpwell:g} V at VDD {vdd:g} V give pulses of "
                               f"{vnwell - vdd:g} and {-vpwell:g} V, which differ")
        arguments = argparse.Namespace(**{**vars(arguments), "pulse": str(-vpwell)})
    return bench_supplies(arguments)


def netlist_text(arguments) -> tuple[str, str]:
    """The model header and the netlist."""
    return Path(arguments.header).read_text(), Path(arguments.netlist).read_text()


def run(prog, description, argv, measure, prediction=None) -> int:
    """The main of a row bench: measure(arguments) reads what the bench needs besides the wave, before
    anything is simulated, and returns the function that gives the figures and notes of a wave."""
    arguments = bench_arguments(prog, description, argv, prediction)
    if arguments is None:
        return 2
    try:
        vdd, pulse = supplies(arguments)
        figures_of = measure(arguments)
        header, netlist = netlist_text(arguments)
        from .layout import row_junctions

        found, notes = figures_of(simulate(arguments.folder, header, netlist, vdd, pulse, row_junctions()))
    except (ShifterError, spice.SpiceError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note, file=sys.stderr)
    return 0
