from dataclasses import dataclass, field

import klayout.db as db

from ..circuit import Circuit
from ..rules import rule, snap
from .primitives import Canvas, grow, li_over, mcon_pad, poly_contact, strip, tap, via_pad
from .tub import Tub

LICON = rule("licon.3")
# npc.4 of the rule manual (npc spacing to a gate), which neither deck checks because Magic draws its own npc
NPC_TO_GATE = 0.09
# the pmos diffusion stays this far inside the deep n-well, across whose edge dnwell.5 forbids p+ diffusion
PMOS_INSIDE = 0.1


@dataclass
class Bitcell:
    canvas: Canvas
    circuit: Circuit
    width: float
    gates: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    nmos: db.DBox = None
    pmos: db.DBox = None
    extent: db.DBox = None


def _gap(left, right):
    """Space between two gates given as (centre, length)."""
    return snap((right[0] - right[1] / 2) - (left[0] + left[1] / 2))


def draw_bitcell(layout: db.Layout, circuit: Circuit) -> Bitcell:
    """The bitcell of circuit (devices AX1 PD1 PU1 PU2 PD2 AX2) as a cell of layout.

    y = 0 is the edge between the row's p-well hole below and the long band of its n-well ring above.
    The NMOS diffusion BL-AX1-Q-PD1-VSS-PD2-QB-AX2-BLB lies in the hole and the PMOS diffusion
    Q-PU1-VDD-PU2-QB in the band, the gates of PD1 and PU1 (and of PD2 and PU2) on one poly line.
    WL, VSS and VDD run along the row in met1, BL and BLB across it in met2.
    """
    canvas = Canvas(layout, circuit.name)
    ax1, pd1, pu1 = circuit.device("AX1"), circuit.device("PD1"), circuit.device("PU1")
    ax2, pd2, pu2 = circuit.device("AX2"), circuit.device("PD2"), circuit.device("PU2")
    for device in (ax1, pd1, pu1, ax2, pd2, pu2):
        if device.fingers != 1:
            raise ValueError(f"the bitcell draws single-finger devices, and {device.name} has {device.fingers}")
        if device.finger_width < rule("diff/tap.2"):
            raise ValueError(f"{device.name} is {device.width} um wide, under diff/tap.2")
    if (ax1.width, ax1.length) != (ax2.width, ax2.length) or (pd1.width, pd1.length) != (pd2.width, pd2.length) \
            or (pu1.width, pu1.length) != (pu2.width, pu2.length):
        raise ValueError("the bitcell is drawn symmetric: both halves need equal sizes")
    if pd1.width < ax1.width:
        raise ValueError("the pull-down must be at least as wide as the access device")

    half = LICON / 2
    li_space = rule("li.3")
    pad_half = half + rule("licon.8")

    # columns: storage-node contacts at q_x and qb_x, the shared gate lines at c1 and c2
    ax_edge = snap(rule("licon.5c") + LICON + rule("licon.11"))
    a1 = snap(ax_edge + ax1.length / 2)
    q_x = snap(ax_edge + ax1.length + rule("licon.11") + half)
    gate_length = max(pd1.length, pu1.length)
    c1 = snap(max(q_x + LICON + li_space,
                  q_x + half + rule("licon.11") + gate_length / 2,
                  a1 + ax1.length / 2 + rule("poly.4") + rule("poly.7") + pd1.length / 2))
    c2 = snap(c1 + max(gate_length + 2 * rule("licon.11") + LICON, 2 * pad_half + rule("poly.2")))
    middle = snap((c1 + c2) / 2)
    qb_x = snap(c1 + c2 - q_x)
    a2 = snap(c1 + c2 - a1)
    right_end = snap(c1 + c2)

    # rows: nmos top y_n, poly contacts at y1 (Q to PD2/PU2) and y2 (QB to PD1/PU1), pmos bottom y_p
    y1_from_nmos = snap(max(rule("licon.14"), rule("licon.15") + NPC_TO_GATE) + 0.01)
    y2_from_y1 = snap(LICON + li_space + rule("li.5"))
    p_from_y2 = snap(LICON + rule("licon.9") + rule("psd.5a"))
    span = snap(y1_from_nmos + y2_from_y1 + p_from_y2)
    # the pmos sits inside the least band if it can, and the band grows if not
    y_n = snap(max(rule("diff/tap.8") - span,
                   min(-rule("diff/tap.9"), rule("nwell.6") - PMOS_INSIDE - pu1.width - span)))
    y_p = snap(y_n + span)
    y1 = snap(y_n + y1_from_nmos)
    y2 = snap(y1 + y2_from_y1)

    # supply licons keep li.3 from the poly contacts' li, both li reaching li.5 past their licons
    vss_top = snap(y1 - 2 * rule("li.5") - li_space)
    vdd_bottom = snap(y2 + LICON + 2 * rule("li.5") + li_space)

    # nmos strip
    gap = _gap
    nmos = strip(canvas, "nfet", [
        ("contact", "BL", None),
        ("gate", ax1, 0),
        ("contact", "Q", gap((a1, ax1.length), (c1, pd1.length)), q_x),
        ("gate", pd1, 0),
        ("contact", "VSS", gap((c1, pd1.length), (c2, pd2.length)), None, (None, vss_top)),
        ("gate", pd2, 0),
        ("contact", "QB", gap((c2, pd2.length), (a2, ax2.length)), qb_x),
        ("gate", ax2, 0),
        ("contact", "BLB", None),
    ], 0.0, y_n, align="top")
    q_n, vss_n = nmos.contacts[1], nmos.contacts[2]

    # pmos strip, its gates on the pull-down lines
    start = snap(q_x - half - rule("licon.5c"))
    pmos = strip(canvas, "pfet", [
        ("contact", "Q", snap(c1 - pu1.length / 2 - start), q_x),
        ("gate", pu1, 0),
        ("contact", "VDD", gap((c1, pu1.length), (c2, pu2.length)), None, (vdd_bottom, None)),
        ("gate", pu2, 0),
        ("contact", "QB", snap(c1 + c2 - start - (c2 + pu2.length / 2)), qb_x),
    ], start, y_p, align="bottom")
    q_p, vdd_p, qb_p = pmos.contacts

    # poly lines joining pull-down and pull-up gates
    for nfet, pfet in ((nmos.gates[1], pmos.gates[0]), (nmos.gates[2], pmos.gates[1])):
        centre = (nfet.box.left + nfet.box.right) / 2
        width = min(nfet.device.length, pfet.device.length)
        canvas.box("poly", centre - width / 2, nfet.box.top, centre + width / 2, pfet.box.bottom)

    # cross-coupling: Q to the PD2/PU2 line at y1, QB to the PD1/PU1 line at y2. The upper pad runs on
    # to the pull-up's end cap, so that no notch is left under a gate longer than the pad is wide.
    poly_contact(canvas, c2, y1 + half, along="y", li_along="y", npc=False, alone=False)
    upper, _ = poly_contact(canvas, c1, y2 + half, along="y", li_along="y", npc=False, alone=False)
    canvas.box("poly", upper.left, upper.top, upper.right, pmos.gates[0].box.bottom - rule("poly.8"))
    canvas.box("npc", c1 - half - rule("licon.15"), y1 - rule("licon.15"),
               c2 + half + rule("licon.15"), y2 + LICON + rule("licon.15"))
    q_top = max(box.top for box in q_p.cuts) + rule("li.5")
    q_bottom = min(box.bottom for box in q_n.cuts) - rule("li.5")
    canvas.box("li", q_x - half, q_bottom, q_x + half, q_top)
    canvas.box("li", qb_x - half, q_bottom, qb_x + half, q_top)
    canvas.box("li", q_x - half, y1, c2 + half, y1 + LICON)
    canvas.box("li", c1 - half, y2, qb_x + half, y2 + LICON)

    # word line: access gates down to a horizontal poly line, contacted under Q and QB
    endcap = min(gate.box.bottom for gate in nmos.gates) - rule("poly.8")
    wl_top = snap(endcap - rule("poly.2"))
    wl_bottom = snap(wl_top - LICON - 2 * rule("licon.8"))
    for gate in (nmos.gates[0], nmos.gates[3]):
        canvas.box("poly", gate.box.left, wl_bottom, gate.box.right, gate.box.bottom)
    canvas.box("poly", nmos.gates[0].box.left, wl_bottom, nmos.gates[3].box.right, wl_top)
    wl_y = snap((wl_top + wl_bottom) / 2)
    for x in (q_x, qb_x):
        poly_contact(canvas, x, wl_y, along="x", li_along="x")

    # rails, each as wide as the cell, and the nmos implant to both cell edges so that it merges with a neighbour's
    left, right = -rule("difftap.3") / 2, right_end + rule("difftap.3") / 2
    implant = grow(nmos.bbox, rule("nsd.5a"))
    canvas.box("nsdm", left, implant.bottom, right, implant.top)
    rail = snap(LICON + 2 * rule("m1.5"))
    wl_rail = canvas.box("met1", left, wl_y - rail / 2, right, wl_y + rail / 2)
    for x in (q_x, qb_x):
        mcon_pad(canvas, x, wl_y, along="x")
    vss_y = snap(wl_rail.bottom - rule("m1.2") - rail / 2)
    vss_rail = canvas.box("met1", left, vss_y - rail / 2, right, vss_y + rail / 2)
    canvas.box("li", middle - half, vss_y - half, middle + half, min(box.bottom for box in vss_n.cuts))
    li_over(canvas, vss_n.cuts, "y")
    mcon_pad(canvas, middle, vss_y, along="x")

    # storage node pads over the pmos contacts, then VDD above them
    pads = {}
    for name, contact, x in (("Q", q_p, q_x), ("QB", qb_p, qb_x)):
        y = snap((contact.cuts[0].bottom + contact.cuts[0].top) / 2)
        pads[name] = mcon_pad(canvas, x, y, along="y")
    vdd_y = snap(max(pad.top for pad in pads.values()) + rule("m1.2") + rail / 2)
    vdd_rail = canvas.box("met1", left, vdd_y - rail / 2, right, vdd_y + rail / 2)
    li_over(canvas, vdd_p.cuts, "y")
    canvas.box("li", middle - half, max(box.top for box in vdd_p.cuts), middle + half, vdd_y + half)
    mcon_pad(canvas, middle, vdd_y, along="x")

    # bit lines: licon, mcon and via stacked on the end contacts, met2 across the cell
    bit_lines = {}
    for name, contact in (("BL", nmos.contacts[0]), ("BLB", nmos.contacts[4])):
        cut = contact.cuts[0]
        x, y = snap((cut.left + cut.right) / 2), snap((cut.bottom + cut.top) / 2)
        li_over(canvas, contact.cuts, "y")
        canvas.box("mcon", x - half, y - half, x + half, y + half)
        _, met2 = via_pad(canvas, x, y, along="y")
        bit_lines[name] = canvas.box("met2", met2.left, vss_rail.bottom, met2.right, vdd_rail.top)

    cell = Bitcell(canvas, circuit, snap(right - left))
    cell.gates = nmos.gates + pmos.gates
    cell.nmos, cell.pmos = nmos.bbox, pmos.bbox
    cell.pins = {"BL": bit_lines["BL"], "BLB": bit_lines["BLB"], "WL": wl_rail, "VSS": vss_rail, "VDD": vdd_rail,
                 "Q": pads["Q"], "QB": pads["QB"]}
    cell.extent = db.DBox(left, vss_rail.bottom, right, vdd_rail.top)
    return cell


@dataclass
class Tile:
    canvas: Canvas
    bitcell: Bitcell
    tub: Tub
    pins: dict


TAP_WIDTH = snap(LICON + 2 * rule("licon.7"))
TAP_HEIGHT = snap(LICON + 2 * rule("licon.5c"))


def tap_y(cell: Bitcell) -> float:
    """Centre height of the well taps, level with the access devices."""
    return snap(cell.nmos.top - cell.circuit.device("AX1").width / 2)


def pwell_tap(canvas: Canvas, cell: Bitcell, x: float, side: str) -> db.DBox:
    """A p-tap in the hole beside the nmos of the bitcell placed at x, on its "left" or "right", with psdm
    out to the cell's edge, where it meets the cell's nsdm. Returns the tap."""
    y = tap_y(cell)
    if side == "left":
        right = snap(x + cell.nmos.left - rule("difftap.3"))
        box = db.DBox(right - TAP_WIDTH, y - TAP_HEIGHT / 2, right, y + TAP_HEIGHT / 2)
    elif side == "right":
        left = snap(x + cell.nmos.right + rule("difftap.3"))
        box = db.DBox(left, y - TAP_HEIGHT / 2, left + TAP_WIDTH, y + TAP_HEIGHT / 2)
    else:
        raise ValueError(f"side {side!r} is neither left nor right")
    tap(canvas, "p", box, li_along="x")
    inner, outer = (box.right, x + cell.extent.left) if side == "left" else (x + cell.extent.right, box.left)
    canvas.box("psdm", inner, box.bottom - rule("psd.5b"), outer, box.top + rule("psd.5b"))
    return box


def ring_tap(canvas: Canvas, tub: Tub, y: float, side: str) -> db.DBox:
    """An n-tap in the left or right band of the tub's ring, centred at height y. Returns the tap."""
    hole = tub.hole
    if side == "left":
        band = tub.bands()[0]
        right = snap(hole.left - rule("diff/tap.10") - 0.1)
        box = db.DBox(right - TAP_WIDTH, y - TAP_HEIGHT / 2, right, y + TAP_HEIGHT / 2)
        fits = box.left >= band.left + rule("diff/tap.10")
    elif side == "right":
        band = tub.bands()[2]
        left = snap(hole.right + rule("diff/tap.10") + 0.1)
        box = db.DBox(left, y - TAP_HEIGHT / 2, left + TAP_WIDTH, y + TAP_HEIGHT / 2)
        fits = box.right <= band.right - rule("diff/tap.10")
    else:
        raise ValueError(f"side {side!r} is neither left nor right")
    if not fits:
        raise ValueError("the n-tap does not fit in the ring's band")
    tap(canvas, "n", box, li_along="x")
    return box


def substrate_tap(canvas: Canvas, cell: Bitcell, tub: Tub) -> None:
    """A substrate p-tap below the tub under the bitcell placed at the origin, strapped to its VSS rail."""
    vss = cell.pins["VSS"]
    sub_top = snap(tub.outline.bottom - rule("diff/tap.11") - 0.1)
    middle = snap((cell.nmos.left + cell.nmos.right) / 2)
    sub_box = db.DBox(middle - TAP_WIDTH / 2, sub_top - TAP_HEIGHT, middle + TAP_WIDTH / 2, sub_top)
    tap(canvas, "p", sub_box, li_along="x")
    centre = sub_box.center()
    sub_pad = mcon_pad(canvas, centre.x, centre.y, along="x")
    strap = 0.3
    canvas.box("met1", middle - strap / 2, sub_pad.bottom, middle + strap / 2, vss.top)


def tub_around(cell: Bitcell, left: db.DBox, right: float) -> Tub:
    """The tub whose hole holds the p-tap left and reaches right, with the pmos of the bitcell in its top band."""
    hole = db.DBox(left.left - rule("diff/tap.11"), cell.nmos.bottom - rule("diff/tap.9"), right, 0.0)
    top_inside = max(rule("nwell.6"), cell.pmos.top + PMOS_INSIDE)
    return Tub(hole, (None, None, None, top_inside))


def draw_tile(layout: db.Layout, circuit: Circuit, name="dlc6t_tile") -> Tile:
    """One bitcell in its own tub, with an n-tap in the ring (NW), a p-tap in the hole (PW) and a
    substrate p-tap outside the tub joined to VSS."""
    cell = draw_bitcell(layout, circuit)
    canvas = Canvas(layout, name)
    canvas.place(cell.canvas)

    # p-tap in the hole, tub around it and the nmos, n-tap in the ring
    pw_box = pwell_tap(canvas, cell, 0.0, "left")
    tub = tub_around(cell, pw_box, cell.nmos.right + rule("diff/tap.9"))
    tub.draw(canvas)
    nw_box = ring_tap(canvas, tub, tap_y(cell), "left")

    pins = {}
    for port, box in (("NW", nw_box), ("PW", pw_box)):
        centre = box.center()
        pins[port] = mcon_pad(canvas, centre.x, centre.y, along="y")
    substrate_tap(canvas, cell, tub)

    # ports on metal in this cell
    for port in ("BL", "BLB", "WL", "VSS", "VDD", "Q", "QB"):
        box = cell.pins[port]
        if port in ("BL", "BLB"):
            canvas.pin("met2", db.DBox(box.left, box.bottom, box.right, box.bottom + 0.5), port)
        elif port in ("WL", "VSS", "VDD"):
            canvas.pin("met1", db.DBox(box.left, box.bottom, box.left + 0.5, box.top), port)
        else:
            canvas.pin("met1", box, port)
    for port in ("NW", "PW"):
        canvas.pin("met1", pins[port], port)
    pins.update(cell.pins)
    return Tile(canvas, cell, tub, pins)
