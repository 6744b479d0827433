import errno
from pathlib import Path

import klayout.db as db

from .. import cells
from ..cells import ROW_CELLS
from ..cells import bitcell as bitcell_circuit
from ..output import staged
from ..sizing import BitcellSizes
from .bitcell import Tile, draw_tile
from .row import Row, draw_row
from .tub import Junctions, Tub

__all__ = ["Junctions", "Row", "Tub", "build_row", "build_tile", "row_junctions", "tub_junctions", "write_layouts"]


def build_tile(sizes: BitcellSizes | None = None) -> tuple[db.Layout, Tile]:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, draw_tile(layout, cells.bitcell(sizes))


def tub_junctions(sizes: BitcellSizes | None = None) -> Junctions:
    """Junction areas and perimeters of the tub of dlc6t_tile: p-well hole to deep n-well, deep n-well
    to substrate and n-well ring to substrate."""
    return build_tile(sizes)[1].tub.junctions()


def build_row(sizes: BitcellSizes | None = None, cells: int = ROW_CELLS) -> tuple[db.Layout, Row]:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, draw_row(layout, bitcell_circuit(sizes), cells)


def row_junctions(cells: int = ROW_CELLS, sizes: BitcellSizes | None = None) -> Junctions:
    """Junction areas and perimeters of the tub of a row of cells, as tub_junctions gives them for the tile."""
    return build_row(sizes, cells)[1].tub.junctions()


def _write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = cell.name
    options.select_all_layers()
    options.clear_cells()
    options.select_cell(cell.cell_index())
    # KLayout reports a failed write as a RuntimeError
    try:
        layout.write(str(path), options)
    except RuntimeError as error:
        raise OSError(errno.EIO, str(error), str(path)) from None
    return path


def write_layouts(directory, sizes: BitcellSizes | None = None) -> list[Path]:
    """directory/dlc6t_tile.gds, directory/dlc6t.gds and directory/dlc_row8.gds, all written or none."""
    layout, tile = build_tile(sizes)
    row_layout, row = build_row(sizes)
    drawn = {"dlc6t_tile.gds": (layout, tile.canvas.cell), "dlc6t.gds": (layout, tile.bitcell.canvas.cell),
             f"{row.canvas.cell.name}.gds": (row_layout, row.canvas.cell)}
    with staged(directory, drawn) as stage:
        for name, (owner, cell) in drawn.items():
            _write(owner, cell, stage / name)
    return [Path(directory) / name for name in drawn]
