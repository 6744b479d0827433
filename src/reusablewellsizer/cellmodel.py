import math
from dataclasses import dataclass

import numpy as np

from . import calibrate, sizing, snm, tables
from .sweeps import Sweep

STEPS = 32
POINTS = 40
WRITE_POINTS = 48
# threshold step of the sensitivities, wide enough to step over the kinks of the sampled curves
SHIFT = 0.010
# the write search ends this far below ground, so that a cell that cannot be written still gives a figure
BITLINE_FLOOR = 1.0
ROLES = ("ax", "pd", "pu")
SIGMAS = 3.0
# voltage step of the slopes at the point where both nodes are equal
GAIN_STEP = 1e-4
FIRST_BIAS = calibrate.FIT_BIASES[1]


class CellModelError(ValueError):
    pass


def _thermal(temperature):
    return calibrate.BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def _squared(x):
    # ln(1 + e^x) written out, several times faster than logaddexp
    x = np.asarray(x, float)
    soft = np.log1p(np.exp(-np.abs(x)))
    soft += np.maximum(x, 0.0)
    return soft * soft


def _channel(specific, threshold, slope, thermal, vgs, vds):
    forward = (vgs - threshold) / (2 * slope)
    reverse = (vgs - threshold - vds * slope / thermal) / (2 * slope)
    return specific * (_squared(forward) - _squared(reverse))


def _soft(x):
    return math.log1p(math.exp(-abs(x))) + max(x, 0.0)


def _scalar_channel(specific, threshold, slope, thermal, vgs, vds):
    forward = _soft((vgs - threshold) / (2 * slope))
    reverse = _soft((vgs - threshold - vds * slope / thermal) / (2 * slope))
    return specific * (forward * forward - reverse * reverse)


def _bisect(function, low, high, steps=STEPS):
    """Root of a falling function between low and high, elementwise."""
    low, high = np.broadcast_arrays(np.asarray(low, float), np.asarray(high, float))
    low, high = low.copy(), high.copy()
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return (low + high) / 2


def _scalar_root(function, low, high, what, steps=60):
    """Root of a falling scalar function, which must change sign between low and high."""
    if not function(low) > 0 > function(high):
        raise CellModelError(what)
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return (low + high) / 2


@dataclass(frozen=True)
class Transistor:
    """Drain current of one device at one corner, read off its calibration table.

    The current is Is (ln^2(1 + e^((VGS - VT)/2S)) - ln^2(1 + e^((VGS - VT - n VDS)/2S))) with
    VT = VTsat + dibl (supply - VDS) + offset, n = S/(kT/q) and S in volts per e-fold, so it runs on from
    weak to strong inversion and from the linear region to saturation.
    """

    kind: str
    width: float
    length: float
    thermal: float
    supply: float
    threshold: float
    dibl: float
    slope: float
    specific: float
    biases: tuple
    shifts: tuple

    def current(self, vgs, vds, offset=0.0):
        """Drain current in A at gate-source and drain-source voltages (magnitudes, vds >= 0) in V,
        the source on the body, and with offset added to the threshold magnitude."""
        threshold = self.threshold + self.dibl * (self.supply - np.asarray(vds)) + offset
        return _channel(self.specific, threshold, self.slope, self.thermal, vgs, vds)

    def body_shift(self, vsb):
        """Rise of the threshold at a reverse source-body bias, straight between the table's three
        biases and on along the end segments outside them."""
        first, middle, last = self.biases
        shifts = np.asarray(self.shifts, float)
        vsb = np.asarray(vsb, float)
        low = shifts[..., 0] + (vsb - first) * (shifts[..., 1] - shifts[..., 0]) / (middle - first)
        high = shifts[..., 1] + (vsb - middle) * (shifts[..., 2] - shifts[..., 1]) / (last - middle)
        return np.where(vsb < middle, low, high)


def window_end(device: tables.Device, thermal: float, supply: float) -> float:
    """Highest gate voltage of the weak-inversion fit that gave slope and i0, by the rules of the
    calibration: the fit starts where the channel current stands CLEARANCE times clear of the body
    current (gidl and the drain junction's floor) and spans LEAKAGE_SPAN, ending SLOPE_GAP below vth
    at the latest."""
    vth, slope, i0 = device.threshold(0.0), device.column("slope", 0.0), device.column("i0", 0.0)
    body = device.column("floor", 0.0) + max(device.column("gidl", 0.0), 0.0)
    if not body > 0:
        raise CellModelError(f"{device.kind} {device.width:g}/{device.length:g}: no body current to place the fit window")
    drain = 1 - math.exp(-supply / thermal)
    start = max(0.0, vth + slope * math.log10(calibrate.CLEARANCE * body / (i0 * drain)))
    end = min(start + calibrate.LEAKAGE_SPAN, vth - calibrate.SLOPE_GAP)
    if end <= start:
        raise CellModelError(f"{device.kind} {device.width:g}/{device.length:g}: the weak-inversion fit window is empty")
    return end


def transistor(device: tables.Device, temperature: float, supply: float) -> Transistor:
    """The model of a device read off a corner's table at temperature (C), the table taken at supply (V).

    The weak-inversion asymptote meets the table's line (slope, i0 at vth) at the end of its fit window
    and the saturated current at the supply is ion. The slope is the table's unless the fall of ion
    over the first body-bias step, against the rise of vth there, calls for a shallower one (the pull-up
    at the cold corners, whose slope bends above the fit window), and dibl puts the current at vth and
    50 mV on the table's threshold current.
    """
    what = f"{device.kind} {device.width:g}/{device.length:g}"
    vth, step = device.threshold(0.0), device.threshold(FIRST_BIAS)
    table_slope, i0 = device.column("slope", 0.0), device.column("i0", 0.0)
    on, bent = device.column("ion", 0.0), device.column("ion", FIRST_BIAS)
    for name, value in (("vth", vth), ("slope", table_slope), ("i0", i0), ("ion", on), ("ion at the first bias", bent)):
        if not (math.isfinite(value) and value > 0):
            raise CellModelError(f"{what}: {name} {value!r} is not a positive number")
    if not 0 < supply <= 2.0:
        raise CellModelError(f"{what}: supply {supply!r} V is outside 0 to 2 V")
    if not (step > vth and bent < on):
        raise CellModelError(f"{what}: the threshold must rise and ion fall over the first body-bias step")
    thermal = _thermal(temperature)
    width = device.width
    least = table_slope / math.log(10)
    end = window_end(device, thermal, supply)
    anchor = i0 * width * math.exp((end - vth) / least)
    reach = math.log(on * width / anchor)
    if not reach > 0:
        raise CellModelError(f"{what}: the on-current lies below the weak-inversion line at the end of its fit window")
    if not reach < (supply - end) / least + math.log1p(-math.exp(-supply / thermal)):
        raise CellModelError(f"{what}: the on-current lies above the weak-inversion line, so the device "
                             f"never leaves weak inversion below the supply")

    # x is the overdrive at the supply in units of 2S, and every x gives the slope that meets both anchors
    drain = supply / (2 * thermal)

    def slope_at(x):
        forward, reverse = _soft(x), _soft(x - drain)
        return (supply - end) / (reach + 2 * x - math.log(forward * forward - reverse * reverse))

    def steepness(x):
        return 1 / (slope_at(x) * (1 + math.exp(-x)) * _soft(x))

    table_x = _scalar_root(lambda x: slope_at(x) - least, -40.0, 40.0, f"{what}: no overdrive gives the table's slope")
    local = math.log(on / bent) / (step - vth)
    x = table_x
    if steepness(x) < local:
        # the shallowest slope from the table's down to the chord at x = -40 whose steepness at the supply reaches local
        x = -40.0 if steepness(-40.0) < local else _scalar_root(lambda value: steepness(value) - local, -40.0, table_x,
                                                                 f"{what}: no slope meets the body-bias step")
    slope = slope_at(x)
    saturated = supply - 2 * slope * x
    specific = anchor * math.exp((saturated - end) / slope)

    # threshold at 50 mV from the table's threshold current, less the saturated one, per volt of drain
    target = calibrate.THRESHOLD_CURRENT * width / device.length
    drain_linear = calibrate.LINEAR_DRAIN
    linear = _scalar_root(lambda vt: _scalar_channel(specific, vt, slope, thermal, vth, drain_linear) - target,
                          saturated - 2.0, saturated + 2.0, f"{what}: no threshold gives the threshold current")
    # a negative figure would let the current fall as the drain rises, so the threshold point is given up then
    dibl = max((linear - saturated) / (supply - drain_linear), 0.0)

    biases = calibrate.FIT_BIASES
    shifts = tuple(device.threshold(bias) - vth for bias in biases)
    if not all(math.isfinite(value) for value in shifts):
        raise CellModelError(f"{what}: a threshold of the body-effect biases is missing")
    return Transistor(device.kind, width, device.length, thermal, supply, saturated, dibl, slope, specific,
                      tuple(biases), shifts)


@dataclass(frozen=True)
class Cell:
    """The six devices of the bitcell at one corner and supply, both halves alike. The fields of a
    stack of cells hold one row per cell."""

    supply: float
    ax: Transistor
    pd: Transistor
    pu: Transistor

    def access(self, node, bitline, offset=0.0):
        """Current of the access device into node from the bitline, its gate on the supply and its
        body on ground, so that its source (the lower end) sees the body effect."""
        node, bitline = np.broadcast_arrays(np.asarray(node, float), np.asarray(bitline, float))
        low = np.minimum(node, bitline)
        current = self.ax.current(self.supply - low, np.abs(bitline - node), offset + self.ax.body_shift(low))
        return np.sign(bitline - node) * current

    def balance(self, node, gate, offsets, bitline=None):
        """Current into the storage node from the access and pull-up less that of the pull-down.
        offsets holds the threshold offsets of the access, pull-down and pull-up."""
        ax, pd, pu = offsets
        bitline = self.supply if bitline is None else bitline
        return (self.access(node, bitline, ax) + self.pu.current(self.supply - gate, self.supply - node, pu)
                - self.pd.current(gate, node, pd))

    def output(self, gate, offsets=(0.0, 0.0, 0.0)):
        """Storage node of a half cell under read at its gate voltage, by bisection."""
        top = np.broadcast_to(self.supply, np.broadcast(gate, self.supply).shape)
        return _bisect(lambda node: self.balance(node, gate, offsets), np.zeros_like(top), top)

    def input(self, node, offsets=(0.0, 0.0, 0.0)):
        """Gate voltage at which a half cell under read holds node."""
        top = np.broadcast_to(self.supply, np.broadcast(node, self.supply).shape)
        return _bisect(lambda gate: self.balance(node, gate, offsets), np.zeros_like(top), top)


def cell(table: tables.Corner, temperature: float, supply: float, sizes: sizing.BitcellSizes,
         table_supply: float = 1.0) -> Cell:
    """The bitcell of sizes at a corner's table, temperature in C and supply in V. table_supply is the
    supply at which the table was taken."""
    return Cell(supply, transistor(table.device("nfet", sizes.ax_w, sizes.ax_l), temperature, table_supply),
                transistor(table.device("nfet", sizes.pd_w, sizes.pd_l), temperature, table_supply),
                transistor(table.device("pfet", sizes.pu_w, sizes.pu_l), temperature, table_supply))


def _column(values, repeat):
    return np.repeat(np.asarray(values, float), repeat).reshape(-1, 1)


def _stack_devices(devices, repeat):
    kinds = {device.kind for device in devices}
    if len(kinds) != 1 or len({device.biases for device in devices}) != 1:
        raise CellModelError("a stack holds devices of one kind and one set of body-bias points")
    numbers = {name: _column([getattr(device, name) for device in devices], repeat)
               for name in ("width", "length", "thermal", "supply", "threshold", "dibl", "slope", "specific")}
    shifts = np.repeat(np.array([device.shifts for device in devices], float), repeat, axis=0)[:, None, :]
    return Transistor(kinds.pop(), biases=devices[0].biases, shifts=shifts, **numbers)


def stack(cells, repeat=1) -> Cell:
    """One cell whose fields hold each cell of cells repeat times in a row, as a column."""
    cells = list(cells)
    if not cells:
        raise CellModelError("no cell to stack")
    return Cell(_column([item.supply for item in cells], repeat),
                *(_stack_devices([getattr(item, role) for item in cells], repeat) for role in ROLES))


def transfer(cells: Cell, offsets, points=POINTS):
    """Transfer curves of half cells under read, one row per row of the stack with its offsets (access,
    pull-down, pull-up). Each curve is sampled on an even grid of its input and on an even grid of its
    output between its ends, so that steep and flat parts are both resolved. Returns gates and nodes,
    rows sorted by gate."""
    offsets = np.asarray(offsets, float).reshape(-1, 3)
    columns = [offsets[:, [index]] for index in range(3)]
    grid = np.asarray(cells.supply) * np.linspace(0.0, 1.0, points)[None, :] * np.ones((len(offsets), 1))
    outputs = cells.output(grid, columns)
    top, bottom = outputs[:, [0]], outputs[:, [-1]]
    levels = bottom + (top - bottom) * np.linspace(0.0, 1.0, points + 2)[None, 1:-1]
    inputs = cells.input(levels, columns)
    gates = np.concatenate([grid, inputs], axis=1)
    nodes = np.concatenate([outputs, levels], axis=1)
    order = np.argsort(gates, axis=1, kind="stable")
    return np.take_along_axis(gates, order, axis=1), np.take_along_axis(nodes, order, axis=1)


def _curve(gates, nodes):
    keep = np.concatenate([[True], np.diff(gates) > 1e-12])
    return gates[keep], np.minimum.accumulate(nodes[keep])


def butterfly(q_side, qb_side):
    """The two sweeps of the read testbench from the transfer curves (gates, nodes) of the Q half and
    of the QB half. The first forces Q, so its QB follows the QB half."""
    gates, nodes = _curve(*qb_side)
    forced_q = Sweep(gates, gates, nodes)
    gates, nodes = _curve(*q_side)
    forced_qb = Sweep(gates, nodes, gates)
    return forced_q, forced_qb


def crossings(forced_q: Sweep, forced_qb: Sweep) -> int:
    """Places inside the overlap where the two curves of a butterfly cross, found as snm.margins
    finds them (a sign change of their gap across the diagonal)."""
    def turned(sweep):
        across = (sweep.qb - sweep.q) / math.sqrt(2)
        along = (sweep.qb + sweep.q) / math.sqrt(2)
        order = np.argsort(across)
        return across[order], along[order]

    v_q, u_q = turned(forced_q)
    v_qb, u_qb = turned(forced_qb)
    low, high = max(v_q[0], v_qb[0]), min(v_q[-1], v_qb[-1])
    grid = np.union1d(v_q, v_qb)
    grid = np.union1d(grid[(grid > low) & (grid < high)], [low, high])
    gap = np.interp(grid, v_q, u_q) - np.interp(grid, v_qb, u_qb)
    return int(np.count_nonzero(gap[:-1] * gap[1:] < 0))


def spreads(sizes: sizing.BitcellSizes) -> dict:
    """Pelgrom sigma of the threshold of each device in V."""
    return {"ax": sizing.sigma_vt_nfet(sizes.ax_w, sizes.ax_l), "pd": sizing.sigma_vt_nfet(sizes.pd_w, sizes.pd_l),
            "pu": sizing.sigma_vt_pfet(sizes.pu_w, sizes.pu_l)}


@dataclass(frozen=True)
class Read:
    """Read square of the model's butterfly as snm.margins measures it, in V.

    side is the lobe that is the smaller without mismatch and sigma its spread from the thresholds of
    the six devices. worst is that lobe with every threshold at the point three sigma down its
    gradient. crossings counts the places where the curves cross (three in a bistable cell, five with
    a third stable state between the two), and worst_crossings the same at that point. gain is the
    loop gain at the point where both storage nodes are equal, below one where that point is the third
    stable state, and gain_sigma the spread of its logarithm.
    """

    lobe_low: float
    lobe_high: float
    side: float
    sigma: float
    worst: float
    crossings: int
    worst_crossings: int
    gain: float
    gain_sigma: float


def _read_rows():
    rows = [(0.0, 0.0, 0.0)]
    for index in range(len(ROLES)):
        offsets = [0.0, 0.0, 0.0]
        offsets[index] = SHIFT
        rows.append(tuple(offsets))
    return np.array(rows)


def _lobes(q_side, qb_side):
    """Both lobes of a butterfly, or zeros for a cell whose curves cross once (one stable state)."""
    forced_q, forced_qb = butterfly(q_side, qb_side)
    try:
        found = snm.margins(forced_q, forced_qb)
    except snm.SnmError as error:
        if crossings(forced_q, forced_qb) >= 3:
            raise CellModelError(f"the model's butterfly: {error}") from None
        return 0.0, 0.0
    return float(found.lobe_low), float(found.lobe_high)


def reads(cells, sizes: sizing.BitcellSizes) -> list[Read]:
    """Read square of each cell, all of sizes.

    Each half cell's transfer curve is solved without offsets and with each device's threshold one step
    up. The lobe that is the smaller without mismatch is measured again with one half's curve stepped,
    for each device of each half, and the sigma is the root sum of the slopes times the devices'
    Pelgrom sigmas. The lobe is then measured once more with the thresholds of both halves at the
    three-sigma point of that linear spread.
    """
    cells = list(cells)
    rows = _read_rows()
    count = len(rows)
    gates, nodes = transfer(stack(cells, count), np.tile(rows, (len(cells), 1)))
    spread = spreads(sizes)
    partial = []
    for number in range(len(cells)):
        curves = [(gates[number * count + index], nodes[number * count + index]) for index in range(count)]
        nominal = _lobes(curves[0], curves[0])
        tracked = 0 if nominal[0] <= nominal[1] else 1
        slopes = {}
        for index, role in enumerate(ROLES):
            stepped = curves[1 + index]
            slopes[("q", role)] = (_lobes(stepped, curves[0])[tracked] - nominal[tracked]) / SHIFT
            slopes[("qb", role)] = (_lobes(curves[0], stepped)[tracked] - nominal[tracked]) / SHIFT
        sigma = math.sqrt(sum((slope * spread[role]) ** 2 for (_, role), slope in slopes.items()))
        partial.append((curves[0], nominal, tracked, slopes, sigma))

    # the three-sigma point: each threshold moved by -3 sigma_i^2 slope_i / sigma
    offsets = []
    for _, _, _, slopes, sigma in partial:
        for half in ("q", "qb"):
            offsets.append([0.0 if sigma == 0 else -SIGMAS * spread[role] ** 2 * slopes[(half, role)] / sigma
                            for role in ROLES])
    far_gates, far_nodes = transfer(stack(cells, 2), np.array(offsets))
    gains, gain_sigmas = loop_gains(cells, sizes)
    found = []
    for number, (curve, nominal, tracked, _, sigma) in enumerate(partial):
        q_side = (far_gates[2 * number], far_nodes[2 * number])
        qb_side = (far_gates[2 * number + 1], far_nodes[2 * number + 1])
        worst = _lobes(q_side, qb_side)[tracked]
        found.append(Read(nominal[0], nominal[1], nominal[tracked], sigma, worst, crossings(*butterfly(curve, curve)),
                          crossings(*butterfly(q_side, qb_side)), float(gains[number]), float(gain_sigmas[number])))
    return found


def loop_gains(cells, sizes: sizing.BitcellSizes):
    """Loop gain of each cell under read at the point where both nodes are equal, and the spread of
    its logarithm.

    The point is the input at which a half cell's output equals its input, and the loop gain the
    square of the half cell's slope there, -(df/dgate)/(df/dnode) of the node's current balance f.
    Each device's threshold moves the slope of its own half, so the spread of ln gain is the root sum
    of the slopes' sensitivities over both halves, the point itself held.
    """
    cells = list(cells)
    single = stack(cells)
    supply = np.asarray(single.supply)
    point = _bisect(lambda node: single.output(node) - node, np.zeros_like(supply), supply)
    rows = _read_rows()
    many = stack(cells, len(rows))
    point = np.repeat(point, len(rows), axis=0)
    offsets = np.tile(rows, (len(cells), 1))
    columns = [offsets[:, [index]] for index in range(3)]
    step = GAIN_STEP
    by_gate = (many.balance(point, point + step, columns) - many.balance(point, point - step, columns)) / (2 * step)
    by_node = (many.balance(point + step, point, columns) - many.balance(point - step, point, columns)) / (2 * step)
    slopes = np.log(np.abs(by_gate / by_node)).reshape(len(cells), len(rows))
    spread = spreads(sizes)
    sensitivity = (slopes[:, 1:] - slopes[:, [0]]) / SHIFT
    total = sum((sensitivity[:, index] * spread[role]) ** 2 for index, role in enumerate(ROLES))
    return np.exp(2 * slopes[:, 0]), np.sqrt(2 * total)


@dataclass(frozen=True)
class Write:
    """Bitline voltage at which the cell written from Q high flips, and its spread, in V. A figure
    below 0 V means that the cell is not written with the bitline at ground."""

    trip: float
    sigma: float


def _least(values):
    """Least of each row of a sampled curve, refined by a parabola through the least sample and its
    two neighbours where both are finite."""
    index = np.argmin(values, axis=1)
    rows = np.arange(len(values))
    least = values[rows, index]
    inner = (index > 0) & (index < values.shape[1] - 1)
    left = values[rows, np.maximum(index - 1, 0)]
    right = values[rows, np.minimum(index + 1, values.shape[1] - 1)]
    bend = left - 2 * least + right
    usable = inner & np.isfinite(left) & np.isfinite(right) & (bend > 0)
    with np.errstate(invalid="ignore", divide="ignore"):
        vertex = least - (right - left) ** 2 / (8 * bend)
    return np.where(usable, vertex, least)


WRITE_ROWS = np.array([[0.0, 0.0, 0.0], [SHIFT, 0.0, 0.0], [0.0, 0.0, SHIFT]])


def writes(cells, sizes: sizing.BitcellSizes, points=WRITE_POINTS) -> list[Write]:
    """Write trip of each cell, all of sizes.

    For each level of Q on an even grid, QB is its half cell's output under read and the bitline that
    balances the Q node is found by bisection. A state with Q above QB holds for every bitline above
    the least of these, so that least is the trip. The sigma comes from the Q side's access and pull-up,
    each stepped up.
    """
    cells = list(cells)
    rows = len(WRITE_ROWS)
    single = stack(cells)
    levels = np.asarray(single.supply) * np.linspace(0.0, 1.0, points)[None, :]
    partner = single.output(levels)
    held = np.repeat(levels > partner, rows, axis=0)
    levels, partner = np.repeat(levels, rows, axis=0), np.repeat(partner, rows, axis=0)
    many = stack(cells, rows)
    offsets = np.tile(WRITE_ROWS, (len(cells), 1))
    columns = [offsets[:, [index]] for index in range(3)]
    supply = np.asarray(many.supply)
    bitlines = _bisect(lambda bitline: -many.balance(levels, partner, columns, bitline),
                       np.broadcast_to(-BITLINE_FLOOR * supply, levels.shape),
                       np.broadcast_to(2 * supply, levels.shape))
    trips = _least(np.where(held, bitlines, np.inf)).reshape(len(cells), rows)
    if not np.all(np.isfinite(trips)):
        raise CellModelError("no state with Q above QB holds at any bitline voltage")
    spread = spreads(sizes)
    found = []
    for trip in trips:
        access = (trip[1] - trip[0]) / SHIFT * spread["ax"]
        pull_up = (trip[2] - trip[0]) / SHIFT * spread["pu"]
        found.append(Write(float(trip[0]), math.hypot(access, pull_up)))
    return found


def read(item: Cell, sizes: sizing.BitcellSizes) -> Read:
    return reads([item], sizes)[0]


def write(item: Cell, sizes: sizing.BitcellSizes) -> Write:
    return writes([item], sizes)[0]
