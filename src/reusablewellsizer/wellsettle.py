import math
from dataclasses import asdict, astuple, dataclass, replace

import numpy as np

from . import curves as device_curves
from . import kit, physics
from .circuit import Circuit
from .drivers import DriverSizes, well_drivers

BAND = 0.1
# a well exactly on its band's edge is inside, whatever the rounding of the subtraction
EDGE_TOLERANCE = 1e-9
ROW_CELLS = 8
# the far end of a stack that cannot carry a current, beyond every node voltage of the drivers
UNREACHED = 10.0
LEAST_CURRENT = 1e-12
# points at which a node's current and load are solved along its path, read linearly between them
PATH_POINTS = 41
# Gauss-Legendre panels of the settling integral
PANELS = 8
# currents at which a stack is solved, and the halving steps toward the most that it carries
CURRENT_POINTS = 240
REFINEMENT = 24

# the mirror-outputs topology of reusablewellsizer.drivers, each stack listed from its rail
NAND = ("SBN", "SAN")
SELECT_PULL_UP = ("SLPB", "SLP")
START = ("STN",)
SINK = ("NSINK", "NCAS")
# the sink gated by RS, with rbn in series
SINK_ON_RS = ("NSINKB", "NSINK", "NCAS")
SOURCE = ("PSOURCEB", "PSOURCE", "PCAS")
N_DIODE, N_OUTPUT = "NDIODE", "NPUSH"
P_DIODE, P_OUTPUT = "PDIODE", "PPUSH"


class SettleError(ValueError):
    pass


@dataclass(frozen=True)
class Rails:
    vdd: float
    vnwell: float
    vpwell: float


def rails(corner) -> Rails:
    """VDD and the well rails of a corner of the limits file."""
    found = {}
    for name in ("vnwell", "vpwell"):
        value = corner.params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SettleError(f"corner {corner.name}: {name} is {value!r}, not a number")
        found[name] = float(value)
    if not corner.vdd > 0:
        raise SettleError(f"corner {corner.name}: VDD {corner.vdd!r} is not positive")
    if not found["vnwell"] > corner.vdd or not found["vpwell"] < 0:
        raise SettleError(f"corner {corner.name}: VNWELL {found['vnwell']:g} V must lie above VDD and VPWELL "
                          f"{found['vpwell']:g} V below VSS")
    return Rails(float(corner.vdd), found["vnwell"], found["vpwell"])


@dataclass(frozen=True)
class Prediction:
    """Predicted settling of a selected row's wells at one corner, times in s and currents in A.

    The delays are the stages before a well moves, each to within BAND of its swing: selb, sel and selp
    in the core, nd and pd the mirror gates. n_core and p_core are the core's share before each side's
    select current starts, which depends on the gates of NSINK and PSOURCE: selb and sel, or none for a
    sink on RS, and selb, sel and selp, or selb alone for a source on selb. select_current is what the
    sink and the source draw while the row stays selected.
    """

    corner: str
    selb: float
    sel: float
    selp: float
    nd: float
    pd: float
    nw_slew: float
    pw_slew: float
    select_current: float
    n_core: float
    p_core: float

    @property
    def nw_settle(self):
        return self.n_core + self.nd + self.nw_slew

    @property
    def pw_settle(self):
        return self.p_core + self.pd + self.pw_slew

    @property
    def settle(self):
        return max(self.nw_settle, self.pw_settle)

    def record(self) -> dict:
        return {"nw_settle_ns": round(self.nw_settle * 1e9, 4), "pw_settle_ns": round(self.pw_settle * 1e9, 4),
                "settle_ns": round(self.settle * 1e9, 4),
                "stages_ns": {name: round(getattr(self, name) * 1e9, 4)
                              for name in ("selb", "sel", "selp", "n_core", "p_core", "nd", "pd", "nw_slew",
                                           "pw_slew")},
                "select_current_ua": round(self.select_current * 1e6, 4)}


def tub(corner, junctions, copies=1):
    """The n-well's and the p-well's tub junctions at a corner's process and temperature, with the areas and
    perimeters of junctions times copies: the drawn row's once (row_junctions), or the tile's
    (tub_junctions) times the cells of a row. The hole junction lies between both wells, which move the
    opposite way, so it is opposed in both loads."""
    if not isinstance(copies, int) or isinstance(copies, bool) or copies < 1:
        raise SettleError(f"copies must be a whole number of at least 1, not {copies!r}")

    def element(name, area, perimeter, opposed=False):
        card = kit.junction(name, corner.process).at(corner.temp)
        return card.load(area * copies, perimeter * copies, opposed=opposed)

    hole = element("pwell_dnwell", junctions.pwell_dnwell_area, junctions.pwell_dnwell_perimeter, opposed=True)
    deep = element("dnwell_substrate", junctions.dnwell_substrate_area, junctions.dnwell_substrate_perimeter)
    ring = element("nwell_substrate", junctions.nwell_substrate_area, junctions.nwell_substrate_perimeter)
    return [hole, deep, ring], [hole]


def row_devices(drivers, bitcell, cells=ROW_CELLS):
    """Every device on a row's nets: the drivers' own and the cells', whose nets NW, PW and WL are
    shared and whose other nets are the cell's own."""
    shared = {"NW", "PW", "WL", "VDD", "VSS"}
    found = list(drivers.devices)
    for index in range(cells):
        for device in bitcell.devices:
            nets = {terminal: getattr(device, terminal) if getattr(device, terminal) in shared
                    else f"{getattr(device, terminal)}{index}" for terminal in ("drain", "gate", "source", "body")}
            found.append(type(device)(f"{device.name}_{index}", device.kind, nets["drain"], nets["gate"],
                                      nets["source"], nets["body"], device.width, device.length,
                                      device.fingers, device.diffusion))
    return found


def attached(table, devices, net, moving=(), levels=None):
    """Capacitance in F that the devices put on a net at a voltage, as a function of that voltage: every
    gate on it, at its voltage to the level of its source (or of its body, for a source inside a stack),
    every drawn drain or source on it over a body elsewhere, and, where the net is a device's body, that
    device's drawn drains and sources and its gate unless they sit on a net in moving, which moves with
    it. The drains and the gates to the body are taken at their average over a swing of VDD, and so is a
    gate whose source and body have no level in levels."""
    levels = levels or {}
    total = 0.0
    gates = []
    follows = {net, *moving}
    for device in devices:
        if device.gate == net:
            reference = levels.get(device.source, levels.get(device.body))
            if reference is None:
                total += table.gate_capacitance(device.kind, device.width, device.length)
            else:
                gates.append((device, reference))
        for terminal in (device.drain, device.source):
            if terminal == net and device.body != net and device.diffusion is not None:
                total += table.drain_capacitance(device.kind, device.width)
        if device.body == net:
            for terminal in (device.drain, device.source):
                if terminal not in follows and device.diffusion is not None:
                    total += table.drain_capacitance(device.kind, device.width)
            if device.gate not in follows:
                total += table.body_capacitance(device.kind, device.width, device.length)

    def load(volts):
        return total + sum(table.gate_capacitance(device.kind, device.width, device.length, abs(volts - reference))
                           for device, reference in gates)

    return load


def tracking(table, devices, net, moving):
    """Capacitance in F from a mirror's gate node to nets that stay still while the well moves and the
    node follows it: each gate's overlap to a still drain or source, taken as half the gate's edge term,
    and each drawn drain or source on the node over a still body."""
    total = 0.0
    follows = {net, *moving}
    for device in devices:
        if device.gate == net:
            overlap = table.gate_capacitance(device.kind, device.width, 0.0) / 2
            total += overlap * sum(terminal not in follows for terminal in (device.drain, device.source))
        for terminal in (device.drain, device.source):
            if terminal == net and device.body not in follows and device.diffusion is not None:
                total += table.drain_capacitance(device.kind, device.width)
    return total


class Stack:
    """Devices in series from a rail, each gate on a fixed level. levels gives every gate's and body's
    level in V, and a body not listed follows its source. The stack is solved once, forward, at
    CURRENT_POINTS currents spaced evenly in log from LEAST_CURRENT to what its first device carries
    saturated, and read between them."""

    def __init__(self, table, circuit, names, rail, levels):
        self.devices = [circuit.device(name) for name in names]
        self.polarity = 1 if self.devices[0].kind.startswith("nfet") else -1
        node = rail
        for device in self.devices:
            if device.kind.startswith("nfet") != (self.polarity > 0):
                raise SettleError(f"stack {'-'.join(names)} mixes nfets and pfets")
            if device.source != node:
                raise SettleError(f"device {device.name} has its source on {device.source}, not on {node}")
            for net in (device.gate, device.body):
                if net not in levels and net != device.source:
                    raise SettleError(f"device {device.name}: no level for its net {net}")
            node = device.drain
        self.end = node
        self.curves = [table.device(device.kind, device.width, device.length) for device in self.devices]
        self.rail = levels[rail]
        self.levels = levels
        first = self.devices[0]
        self.ceiling = self.curves[0].saturated(max(self.polarity * (levels[first.gate] - self.rail), 0.0))
        if not self.ceiling > LEAST_CURRENT:
            raise SettleError(f"stack {'-'.join(names)} carries no current")
        self.currents, self.spans = [], []
        beyond = None
        # the top stops just short of the saturated current, whose drain voltage is the curves' top
        for current in np.geomspace(LEAST_CURRENT, self.ceiling * (1 - 1e-6), CURRENT_POINTS):
            end = self.far_end(current)
            if end is None:
                beyond = float(current)
                break
            self.currents.append(float(current))
            self.spans.append(self.polarity * (end - self.rail))
        if len(self.currents) < 2:
            raise SettleError(f"stack {'-'.join(names)} carries no current within its curves")
        # the far end runs away as the current nears the most that the stack carries, so that stretch
        # is solved in steps that halve toward it
        if beyond is not None:
            low, high = self.currents[-1], beyond
            for _ in range(REFINEMENT):
                middle = (low + high) / 2
                low, high = (middle, high) if self.far_end(middle) is not None else (low, middle)
            base = self.currents[-1]
            for step in range(1, REFINEMENT):
                current = low - (low - base) / 2 ** step
                end = self.far_end(current)
                if end is not None and current > self.currents[-1]:
                    self.currents.append(current)
                    self.spans.append(self.polarity * (end - self.rail))
        self.logs = np.log(self.currents)

    def far_end(self, current):
        """Voltage at the far end of the stack while it carries current, None if it cannot."""
        voltage = self.rail
        for device, curve in zip(self.devices, self.curves):
            gate = self.polarity * (self.levels[device.gate] - voltage)
            body = 0.0 if device.body == device.source else self.polarity * (voltage - self.levels[device.body])
            drop = curve.drain_voltage(current, max(gate, 0.0), body)
            if drop is None:
                return None
            voltage += self.polarity * drop
        return voltage

    def current(self, voltage):
        """Current in A that the stack carries with its far end at voltage, the largest solved one where
        the far end lies beyond the stack's reach."""
        span = self.polarity * (voltage - self.rail)
        if span <= self.spans[0]:
            return 0.0 if span <= 0 else self.currents[0] * span / self.spans[0]
        return float(np.exp(np.interp(span, self.spans, self.logs)))


class Mirror:
    """A well's select path: a stack that feeds a diode in the well's own frame, mirrored by the output
    device onto a rail. The well's current is the diode's and the output's, in A, toward the rail."""

    def __init__(self, table, circuit, stack, diode, output, rail):
        self.stack = stack
        self.diode_device = circuit.device(diode)
        self.output_device = circuit.device(output)
        self.diode = table.device(self.diode_device.kind, self.diode_device.width, self.diode_device.length)
        self.output = table.device(self.output_device.kind, self.output_device.width, self.output_device.length)
        self.rail = rail
        top = self.diode.current(device_curves.GATE_TOP, device_curves.GATE_TOP)
        count = sum(current <= top for current in stack.currents)
        if count < 2:
            raise SettleError(f"the diode {diode} carries none of the currents of its stack")
        self.currents = np.array(stack.currents[:count])
        self.drives = np.array([self.diode.diode_voltage(current) for current in self.currents])
        self.spans = np.array(stack.spans[:count])

    def branch(self, well):
        """Current in A of the stack and the diode with the well at well, and the diode's gate drive.

        The mirror node sits where the stack's far end meets the diode's, or, if they never meet, at the
        largest current that both carry."""
        polarity = self.stack.polarity
        # the gap between the diode's end of the mirror node and the stack's, which closes as the current grows
        gaps = polarity * (well - self.stack.rail) - self.drives - self.spans
        if gaps[0] <= 0:
            return 0.0, 0.0
        closed = np.nonzero(gaps <= 0)[0]
        if closed.size == 0:
            return float(self.currents[-1]), float(self.drives[-1])
        index = int(closed[0])
        share = gaps[index - 1] / (gaps[index - 1] - gaps[index])
        logs = np.log(self.currents[index - 1:index + 1])
        current = float(np.exp(logs[0] + share * (logs[1] - logs[0])))
        drive = float(self.drives[index - 1] + share * (self.drives[index] - self.drives[index - 1]))
        return current, drive

    def well_current(self, well):
        current, drive = self.branch(well)
        if current <= 0:
            return 0.0
        span = abs(well - self.rail)
        return current + self.output.current(drive, span)

    def gain(self, well):
        """Well current over the diode's, by which the gate node's still capacitance weighs on the well."""
        current, drive = self.branch(well)
        if current <= 0:
            return 1.0
        return 1 + self.output.current(drive, abs(well - self.rail)) / current


def _path(function, start, end, points=PATH_POINTS):
    """function solved at points evenly spaced from start to end, and read linearly between them."""
    step = (end - start) / (points - 1)
    values = [function(start + step * index) for index in range(points)]

    def read(voltage):
        place = min(max((voltage - start) / step, 0.0), points - 1.0)
        index = min(int(place), points - 2)
        return values[index] + (place - index) * (values[index + 1] - values[index])

    return read


def _settle(capacitance, current, start, target, what, band=BAND):
    try:
        return physics.settling_time(capacitance, current, start, target, band, panels=PANELS)
    except ValueError as error:
        raise SettleError(f"{what}: {error}") from None


class Row:
    """A row's drivers and cells at one corner, with the tables to predict how its wells settle."""

    def __init__(self, corner, table, junctions, bitcell, circuit=None, cells=ROW_CELLS, memo=None, copies=1):
        self.corner = corner
        self.rails = rails(corner)
        self.table = table
        self.circuit = circuit or well_drivers()
        self.devices = row_devices(self.circuit, bitcell, cells)
        # solved stacks and mirrors by their devices, for searches that move one width at a time
        self.memo = {} if memo is None else memo
        key = ("tub", corner.process, corner.temp, junctions, copies)
        if key not in self.memo:
            self.memo[key] = tub(corner, junctions, copies)
        self.nwell, self.pwell = self.memo[key]
        vdd = self.rails.vdd
        # the selected state, RS high and RBBALL low
        self.levels = {"VDD": vdd, "VSS": 0.0, "RS": vdd, "rbn": vdd, "selb": 0.0, "sel": vdd, "selp": 0.0}

    def _capacitance(self, net, moving=(), levels=None):
        return attached(self.table, self.devices, net, moving, {**self.levels, **(levels or {})})

    def _key(self, names):
        return tuple(astuple(self.circuit.device(name)) for name in names)

    def stack(self, names, rail):
        key = ("stack", rail, self._key(names))
        if key not in self.memo:
            self.memo[key] = Stack(self.table, self.circuit, names, rail, self.levels)
        return self.memo[key]

    def mirror(self, names, rail, diode, output, well_rail):
        key = ("mirror", rail, well_rail, self._key((*names, diode, output)))
        if key not in self.memo:
            self.memo[key] = Mirror(self.table, self.circuit, self.stack(names, rail), diode, output, well_rail)
        return self.memo[key]

    def core(self, names, rail, net, start, target):
        """Time in s for a core node to move from start to within BAND of target, driven by the stack names
        from rail with its gates at their selected levels."""
        stack = self.stack(names, rail)
        if stack.end != net:
            raise SettleError(f"stack {'-'.join(names)} ends on {stack.end}, not on {net}")
        load = self._capacitance(net)
        sign = 1 if target > start else -1
        end = target - BAND * (target - start)
        # the input's edge kicks the node the wrong way through the overlap of every device that it
        # drives there
        source = stack.devices[-1].gate
        overlap = sum(self.table.gate_capacitance(device.kind, device.width, 0.0) / 2
                      for device in self.devices if device.gate == source and net in (device.drain, device.source))
        kicked = start - sign * overlap * self.rails.vdd / load(start)
        flow = _path(lambda volts: sign * stack.current(volts), kicked, end)
        return _settle(_path(load, kicked, end), flow, kicked, target, f"{self.corner.name}: {net}",
                       BAND * (target - start) / (target - kicked))

    def gate(self, mirror, net, well):
        """The mirror's gate node from the well's dormant level to where the stack and the diode agree."""
        stack, polarity = mirror.stack, mirror.stack.polarity
        if stack.end != net or mirror.diode_device.drain != net or mirror.output_device.gate != net:
            raise SettleError(f"the select path of {mirror.output_device.name} does not meet on {net}")
        current, drive = mirror.branch(well)
        if current <= 0:
            raise SettleError(f"{self.corner.name}: the select path of {mirror.output_device.name} carries no "
                              f"current with the well at {well:g} V")
        target = well - polarity * drive
        load = self._capacitance(net, levels={mirror.diode_device.source: well})

        def flow(volts):
            gate = max(polarity * (well - volts), 0.0)
            return polarity * (mirror.diode.current(gate, gate) - stack.current(volts))

        end = target - BAND * (target - well)
        return _settle(_path(load, well, end), _path(flow, well, end), well, target, f"{self.corner.name}: {net}")

    def well(self, mirror, net, start, target, junctions, other):
        """Time in s for a well to move from start to within BAND of target. other gives the level of the far
        side of an opposed junction against the well's own."""
        gate = mirror.output_device.gate
        fixed = self._capacitance(net, (gate,))(start)
        still = tracking(self.table, self.devices, gate, (net,))
        sign = 1 if target > start else -1
        end = target - BAND * (target - start)
        gain = _path(mirror.gain, start, end)

        # the tub's junctions other than the hole lie between the n-well and the substrate on VSS
        key = ("tub load", net, start, end)
        if key not in self.memo:
            self.memo[key] = _path(lambda volts: physics.well_load(
                junctions, [abs(volts - other(volts)) if junction.opposed else abs(volts) for junction in junctions]),
                start, end)
        junction_load = self.memo[key]

        # the mirror's gate node follows the well, and the stack charges its still capacitance, which the
        # mirror's gain multiplies
        def load(volts):
            return junction_load(volts) + fixed + gain(volts) * still

        flow = _path(lambda volts: sign * mirror.well_current(volts), start, end)
        return _settle(_path(load, start, end), flow, start, target, f"{self.corner.name}: {net}")

    def predict(self) -> Prediction:
        vdd, vnwell, vpwell = self.rails.vdd, self.rails.vnwell, self.rails.vpwell
        present = {device.name for device in self.circuit.devices}
        selb = self.core(NAND, "VSS", "selb", vdd, 0.0)
        sel = self.core(SELECT_PULL_UP, "VDD", "sel", 0.0, vdd) if set(SELECT_PULL_UP) <= present else 0.0
        selp = self.core(START, "VSS", "selp", vdd, 0.0) if set(START) <= present else 0.0
        n_core = {"sel": selb + sel, "RS": 0.0}.get(self.circuit.device("NSINK").gate)
        p_core = {"selp": selb + sel + selp, "selb": selb}.get(self.circuit.device("PSOURCE").gate)
        if n_core is None or p_core is None:
            raise SettleError("NSINK must be gated by sel or RS and PSOURCE by selp or selb")

        n_mirror = self.mirror(SINK_ON_RS if "NSINKB" in present else SINK, "VSS", N_DIODE, N_OUTPUT, vdd)
        p_mirror = self.mirror(SOURCE, "VDD", P_DIODE, P_OUTPUT, 0.0)
        nd = self.gate(n_mirror, "nd", vnwell)
        pd = self.gate(p_mirror, "pd", vpwell)

        # the hole junction's far side moves the opposite way by the same share of its swing
        def pwell_of(nwell):
            return vpwell + (vnwell - nwell) / (vnwell - vdd) * -vpwell

        def nwell_of(pwell):
            return vnwell - (pwell - vpwell) / -vpwell * (vnwell - vdd)

        n_slew = self.well(n_mirror, "NW", vnwell, vdd, self.nwell, pwell_of)
        p_slew = self.well(p_mirror, "PW", vpwell, 0.0, self.pwell, nwell_of)
        select = n_mirror.branch(vdd)[0] + p_mirror.branch(0.0)[0]
        return Prediction(self.corner.name, selb, sel, selp, nd, pd, n_slew, p_slew, select, n_core, p_core)


def resized(circuit, widths):
    """The circuit with the named devices at other widths in um."""
    unknown = sorted(set(widths) - {device.name for device in circuit.devices})
    if unknown:
        raise SettleError(f"circuit {circuit.name} has no device {', '.join(unknown)}")
    devices = tuple(replace(device, width=widths[device.name]) if device.name in widths else device
                    for device in circuit.devices)
    return Circuit(circuit.name, circuit.ports, devices, circuit.instances)


def predict(corner, table=None, junctions=None, bitcell=None, sizes=None, widths=None,
            directory=device_curves.DIRECTORY, copies=1):
    """The prediction at a corner; the load is the drawn row tub's junctions (row_junctions) unless
    junctions and copies give another."""
    if table is None:
        table = device_curves.load(corner.name, directory)
    if junctions is None:
        from .layout import row_junctions

        junctions = row_junctions()
    if bitcell is None:
        from .cells import bitcell as drawn

        bitcell = drawn()
    return Row(corner, table, junctions, bitcell, resized(well_drivers(sizes), widths or {}),
               copies=copies).predict()


# proposal

TARGET = 3.0e-9
# width groups: the devices that take one width, and the field of DriverSizes that sets it
GROUPS = {
    "NSINK": (("NSINK", "NSINKB"), "sink_w"),
    "NCAS": (("NCAS",), "cas_w"),
    "NDIODE": (("NDIODE",), "diode_w"),
    "NPUSH": (("NPUSH",), "out_w"),
    "PSOURCE": (("PSOURCE", "PSOURCEB"), "p_source_w"),
    "PCAS": (("PCAS",), "p_cas_w"),
    "PDIODE": (("PDIODE",), "p_diode_w"),
    "PPUSH": (("PPUSH",), "p_out_w"),
    # the core's select path
    "NAND": (("SAN", "SBN"), "decode_n_w"),
    "SELECT": (("SLP", "SLPB"), "select_p_w"),
    "START": (("STN",), "start_n_w"),
}
SELECT_PATH = ("NSINK", "NCAS", "NDIODE", "NPUSH", "PSOURCE", "PCAS", "PDIODE", "PPUSH")
CORE_PATH = ("NAND", "SELECT", "START")
# widths are tried on a ladder of this ratio through the drawn width, within the curves
RATIO = 2 ** 0.5
STEPS = 80


class Search:
    """Predictions of a row's wells at every corner for widths of the GROUPS, each corner with its own
    memo of solved stacks."""

    def __init__(self, corners, tables, junctions, bitcell, sizes=None, copies=1):
        self.corners = list(corners)
        self.tables = tables
        self.junctions = junctions
        self.copies = copies
        self.bitcell = bitcell
        self.circuit = well_drivers(sizes)
        self.memos = {corner.name: {} for corner in self.corners}
        self.found = {}

    def names(self, group):
        """The devices of group that the drivers hold; a topology without some of them leaves them out."""
        present = {device.name for device in self.circuit.devices}
        return tuple(name for name in GROUPS[group][0] if name in present)

    def drawn(self, group):
        names = self.names(group)
        widths = {self.circuit.device(name).width for name in names}
        if len(widths) != 1:
            raise SettleError(f"the devices {', '.join(names)} of group {group} differ in width")
        return widths.pop()

    def ladder(self, group):
        """The widths that group may take: the drawn width times whole powers of RATIO, to 0.01 um, within
        the curves' widths of its kind and length at every corner."""
        device = self.circuit.device(self.names(group)[0])
        low, high = 0.0, math.inf
        for table in self.tables.values():
            widths = table.widths(device.kind, device.length)
            if not widths:
                raise SettleError(f"corner {table.name}: no curves of {device.kind} long {device.length:g} um")
            low, high = max(low, widths[0]), min(high, widths[-1])
        if not low - 1e-9 <= device.width <= high + 1e-9:
            raise SettleError(f"{device.name} is {device.width:g} um wide, outside the curves' {low:g} to {high:g} um")
        steps = range(-math.floor(math.log(device.width / low, RATIO) + 1e-9),
                      math.floor(math.log(high / device.width, RATIO) + 1e-9) + 1)
        widths = [min(max(round(device.width * RATIO ** step, 2), low), high) for step in steps]
        return [device.width if step == 0 else width for step, width in zip(steps, widths)]

    def widths(self, state):
        return {name: width for group, width in state.items() for name in self.names(group)}

    def predict(self, state, corner):
        key = (corner.name, tuple(sorted(state.items())))
        if key not in self.found:
            circuit = resized(self.circuit, self.widths(state))
            self.found[key] = Row(corner, self.tables[corner.name], self.junctions, self.bitcell, circuit,
                                  memo=self.memos[corner.name], copies=self.copies).predict()
        return self.found[key]

    def excess(self, state, corners, target):
        return sum(max(self.predict(state, corner).settle - target, 0.0) for corner in corners)

    def cost(self, state):
        """Largest select current over the corners, then the total width."""
        return (max(self.predict(state, corner).select_current for corner in self.corners),
                sum(len(self.names(group)) * width for group, width in state.items()))


def _moves(search, state, ladders):
    for group, width in state.items():
        ladder = ladders[group]
        index = ladder.index(width)
        for step in (1, -1):
            if 0 <= index + step < len(ladder):
                yield {**state, group: ladder[index + step]}


def propose(search, groups, target=TARGET, steps=STEPS) -> dict:
    """Widths of groups, from the drawn ones, that the equations predict settle within target at every
    corner, with the least select current.

    Each step takes the single move of one group by one step of its ladder that most lowers the summed
    excess over target at the corners still in reach, the one of least cost among equals. A corner at
    which no move lowers the excess is out of reach, and is left with its best figure. Once every corner
    in reach is within target, moves that keep it so and lower the cost are taken. Steps are counted, and
    the search ends after steps of them.
    """
    ladders = {group: search.ladder(group) for group in groups}
    state = {group: search.drawn(group) for group in groups}
    reach = list(search.corners)
    missed = {}
    count = 0
    while count < steps:
        excess = search.excess(state, reach, target)
        if excess == 0:
            break
        count += 1
        trials = [(search.excess(move, reach, target), move) for move in _moves(search, state, ladders)]
        trials = [(trial, move) for trial, move in trials if trial < excess * (1 - 1e-6)
                  and all(search.predict(move, corner).settle <= ceiling for corner, ceiling in missed.values())]
        best = None
        if trials:
            least = min(trial for trial, _ in trials)
            best = min(((search.cost(move), move) for trial, move in trials if trial <= least * (1 + 1e-9)),
                       key=lambda option: option[0])
        if best is None:
            worst = max(reach, key=lambda corner: search.predict(state, corner).settle)
            missed[worst.name] = (worst, search.predict(state, worst).settle)
            reach.remove(worst)
            continue
        state = best[1]
    met = search.excess(state, reach, target) == 0
    while met and count < steps:
        count += 1
        cost = search.cost(state)
        options = [(search.cost(move), move) for move in _moves(search, state, ladders)
                   if search.excess(move, reach, target) == 0 and search.cost(move) < cost
                   and all(search.predict(move, corner).settle <= ceiling for corner, ceiling in missed.values())]
        if not options:
            break
        state = min(options, key=lambda option: option[0])[1]
    over = sorted(set(missed) | {corner.name for corner in reach if search.predict(state, corner).settle > target})
    return {"state": state, "missed": over, "steps": count}


def _proposal(search, groups, target, steps) -> dict:
    groups = tuple(group for group in groups if search.names(group))
    found = propose(search, groups, target, steps)
    state = found["state"]
    devices = {}
    for group in groups:
        field = GROUPS[group][1]
        for name in search.names(group):
            device = search.circuit.device(name)
            devices[name] = {"kind": device.kind, "width": state[group], "length": device.length,
                             "drawn_width": device.width, "field": field}
    return {"devices": devices, "met": not found["missed"], "missed": found["missed"], "steps": found["steps"],
            "corners": {corner.name: search.predict(state, corner).record() for corner in search.corners}}


def load_tables(corners, directory=device_curves.DIRECTORY) -> dict:
    return {corner.name: device_curves.load(corner.name, directory) for corner in corners}


def report(corners, tables, junctions=None, bitcell=None, sizes=None, target=TARGET, steps=STEPS,
           copies=1) -> dict:
    """The prediction at the drivers' sizes at every corner, and two proposals: widths of the select path's
    devices alone, and of those with the core's select path. The load is the drawn row tub's junctions
    (row_junctions) unless junctions and copies give another."""
    corners = list(corners)
    if junctions is None:
        from .layout import row_junctions

        junctions = row_junctions()
    if bitcell is None:
        from .cells import bitcell as drawn

        bitcell = drawn()
    search = Search(corners, tables, junctions, bitcell, sizes, copies)
    return {"band": BAND, "target_ns": target * 1e9, "sizes": asdict(sizes or DriverSizes()),
            "corners": {corner.name: search.predict({}, corner).record() for corner in corners},
            "proposal": _proposal(search, SELECT_PATH, target, steps),
            "proposal_with_core": _proposal(search, SELECT_PATH + CORE_PATH, target, steps)}


# measurement

def crossing(times, values, level, rising):
    """First time at which values pass level in the given sense, interpolated, or None."""
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (low < level <= high) if rising else (low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    return None


def _series(name, values, count=None):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise SettleError(f"the {name} waveform is not a list of numbers") from None
    if count is not None and len(values) != count:
        raise SettleError(f"the {name} waveform has {len(values)} points for {count} time points")
    if not all(math.isfinite(value) for value in values):
        raise SettleError(f"the {name} waveform has a value that is not a number")
    return values


def settle_times(times, word_line, nwell, pwell, levels: Rails) -> dict:
    """Settling times in s of a selected row's wells, from the 50 % point of the word line's rise to the
    last time each well lies more than BAND of its swing from its target (NW to VDD, PW to VSS).

    A well that is still outside its band at the end of the waveform raises, as does a word line that
    never rises.
    """
    times = _series("time", times)
    if len(times) < 3:
        raise SettleError(f"the waveform has {len(times)} time points, too few to time a settling")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettleError("the time points do not rise")
    word_line = _series("word line", word_line, len(times))
    found = {}
    start = crossing(times, word_line, levels.vdd / 2, rising=True)
    if start is None:
        raise SettleError(f"the word line never rises through {levels.vdd / 2:g} V")
    for name, values, target, swing in (("nw", nwell, levels.vdd, levels.vnwell - levels.vdd),
                                        ("pw", pwell, 0.0, -levels.vpwell)):
        values = _series(name, values, len(times))
        band = BAND * abs(swing)
        outside = [index for index, (moment, value) in enumerate(zip(times, values))
                   if moment >= start and abs(value - target) > band + EDGE_TOLERANCE]
        if not outside:
            found[f"{name}_settle"] = 0.0
            continue
        last = outside[-1]
        if last == len(times) - 1:
            raise SettleError(f"{name.upper()} is {values[-1]:.4g} V at the end, more than {band:.4g} V from "
                              f"{target:g} V")
        level = target + band if values[last] > target else target - band
        moment = times[last] + (level - values[last]) / (values[last + 1] - values[last]) * (times[last + 1] - times[last])
        found[f"{name}_settle"] = max(moment, start) - start
    found["settle"] = max(found["nw_settle"], found["pw_settle"])
    return found


def error_percent(predicted, simulated) -> float:
    """|predicted - simulated| over simulated, in %."""
    if not isinstance(simulated, (int, float)) or not simulated > 0:
        raise SettleError(f"a simulated settling time of {simulated!r} cannot be compared")
    if not isinstance(predicted, (int, float)) or not math.isfinite(predicted) or predicted < 0:
        raise SettleError(f"a predicted settling time of {predicted!r} cannot be compared")
    return abs(predicted - simulated) / simulated * 100
