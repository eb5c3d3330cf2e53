"""GDS cell reader."""
from pathlib import Path

import klayout.db as db


class GdsError(Exception):
    pass


def read_cell(path, cell_name=None):
    """(layout, cell): the named cell of a GDS, or its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise GdsError(f"{path}: {err}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GdsError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]
