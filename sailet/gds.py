# ------------------------------------------------------------------
# gds.py                    reading written GDS with klayout.db
# ------------------------------------------------------------------
from pathlib import Path

import klayout.db as kdb


def read(gds):
    """The layout of `gds`; a missing or unreadable file raises ValueError."""
    path = Path(gds)
    if not path.is_file():
        raise ValueError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines() or ["no reason given"]
        raise ValueError(f"{path.name}: unreadable GDS ({reason[0]})") from None
    return layout


def layer_region(layout, cell, layer):
    """Merged shapes of one layer, taken through the hierarchy below `cell`."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()
