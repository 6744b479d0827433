import errno
from pathlib import Path

import klayout.db as db

from .. import cells
from ..output import staged
from ..sizing import BitcellSizes
from .bitcell import Tile, draw_tile
from .tub import Junctions, Tub

__all__ = ["Junctions", "Tub", "build_tile", "tub_junctions", "write_layouts"]


def build_tile(sizes: BitcellSizes | None = None) -> tuple[db.Layout, Tile]:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, draw_tile(layout, cells.bitcell(sizes))


def tub_junctions(sizes: BitcellSizes | None = None) -> Junctions:
    """Junction areas and perimeters of the tub of dlc6t_tile: p-well hole to deep n-well, deep n-well
    to substrate and n-well ring to substrate."""
    return build_tile(sizes)[1].tub.junctions()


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
    """directory/dlc6t_tile.gds and directory/dlc6t.gds, both written or neither."""
    layout, tile = build_tile(sizes)
    drawn = {"dlc6t_tile.gds": tile.canvas.cell, "dlc6t.gds": tile.bitcell.canvas.cell}
    with staged(directory, drawn) as stage:
        for name, cell in drawn.items():
            _write(layout, cell, stage / name)
    return [Path(directory) / name for name in drawn]
