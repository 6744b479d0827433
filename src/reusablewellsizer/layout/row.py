from dataclasses import dataclass

import klayout.db as db

from ..cells import ROW_CELLS
from ..circuit import Circuit
from ..rules import rule, snap
from .bitcell import Bitcell, draw_bitcell, pwell_tap, ring_tap, substrate_tap, tap_y, tub_around
from .primitives import DBU, Canvas, mcon_pad
from .tub import Tub

# LU.2, LU.2.1 and LU.3 of Magic's full rules: every diffusion within 15 um of a licon centre of a tap
# in its own well, the reach growing in steps that cannot jump an n-well ring
LATCHUP_REACH = 15.0


@dataclass
class Row:
    canvas: Canvas
    bitcell: Bitcell
    tub: Tub
    cells: int
    pitch: float
    pins: dict


def cell_count(cells) -> int:
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise ValueError(f"a row holds a positive whole number of cells, not {cells!r}")
    return cells


def _grown(start, step, keep=None, drop=None):
    """start grown out to the latch-up reach in steps of step um, kept inside keep and out of drop after each."""
    remaining = round((LATCHUP_REACH - rule("licon.3") / 2) / DBU)
    reach = start
    while remaining > 0:
        size = min(round(step / DBU), remaining)
        reach = reach.sized(size)
        if drop is not None:
            reach -= drop
        if keep is not None:
            reach &= keep
        remaining -= size
    return reach


def latchup_misses(canvas: Canvas) -> db.Region:
    """The diffusion of canvas that no tap of its own well reaches, as Magic's full rules grow the taps' reach."""
    nwell, dnwell = canvas.region("nwell"), canvas.region("dnwell")
    diffusion, taps, licons = canvas.region("diff"), canvas.region("tap"), canvas.region("licon")
    nsdm, psdm = canvas.region("nsdm"), canvas.region("psdm")
    hole = dnwell - nwell
    p_contacts, n_contacts = licons & taps & psdm, licons & taps & nsdm
    substrate = _grown(p_contacts - dnwell, rule("nwell.1"), drop=nwell + dnwell)
    in_hole = _grown(p_contacts & dnwell, rule("nwell.1"), keep=dnwell, drop=nwell)
    in_nwell = _grown(n_contacts, rule("nwell.2a"), keep=nwell)
    ndiff, pdiff = diffusion & nsdm, diffusion & psdm
    misses = (ndiff - dnwell) - substrate
    misses += (ndiff & dnwell) - in_hole
    misses += (pdiff - hole) - in_nwell
    return misses.merged()


def draw_row(layout: db.Layout, circuit: Circuit, cells: int = ROW_CELLS, name: str | None = None) -> Row:
    """A row of bitcells of circuit, abutting at the bitcell's width, in one tub. A p-tap (PW) and an n-tap (NW)
    stand at each end of the row, and a substrate p-tap below the first cell is joined to VSS.

    WL, VSS and VDD run along the row in met1 and BL and BLB of each cell cross it in met2. The rails and the
    nmos implant of neighbouring cells abut, and their nmos diffusions keep difftap.3 apart.
    """
    count = cell_count(cells)
    cell = draw_bitcell(layout, circuit)
    canvas = Canvas(layout, name or f"dlc_row{count}")
    pitch = cell.width
    for index in range(count):
        canvas.place(cell.canvas, index * pitch)
    last = snap((count - 1) * pitch)

    # taps at both ends, so that the middle of the row stays within reach of one
    pw_left = pwell_tap(canvas, cell, 0.0, "left")
    pw_right = pwell_tap(canvas, cell, last, "right")
    tub = tub_around(cell, pw_left, pw_right.right + rule("diff/tap.11"))
    tub.draw(canvas)
    nw_left = ring_tap(canvas, tub, tap_y(cell), "left")
    nw_right = ring_tap(canvas, tub, tap_y(cell), "right")
    pads = {}
    for end, box in (("NW", nw_left), ("PW", pw_left), ("NW right", nw_right), ("PW right", pw_right)):
        pads[end] = mcon_pad(canvas, box.center().x, box.center().y, along="y")
    substrate_tap(canvas, cell, tub)

    # ports on metal in this cell, the rails' at the left end
    pins = {}
    for index in range(count):
        x = snap(index * pitch)
        for port in ("BL", "BLB"):
            box = cell.pins[port].moved(x, 0)
            canvas.pin("met2", db.DBox(box.left, box.bottom, box.right, box.bottom + 0.5), f"{port}{index}")
            pins[f"{port}{index}"] = box
    for port in ("WL", "VDD", "VSS"):
        box = cell.pins[port]
        canvas.pin("met1", db.DBox(box.left, box.bottom, box.left + 0.5, box.top), port)
        pins[port] = db.DBox(box.left, box.bottom, box.right + last, box.top)
    for port in ("NW", "PW"):
        canvas.pin("met1", pads[port], port)
        pins[port] = pads[port]

    misses = latchup_misses(canvas)
    if not misses.is_empty():
        raise ValueError(f"a row of {count} cells leaves diffusion from x = {misses.bbox().left * DBU:.2f} um "
                         f"beyond the latch-up reach of its end taps")
    return Row(canvas, cell, tub, count, pitch, pins)
