"""Reading of a drawn cell for the layout checks."""

import klayout.db as db


def read_top(path, error):
    """Return the layout in path and its one top cell, or raise error."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as failure:
        raise error(f"cannot read {path}: {failure}") from failure
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    """Merged shapes of layer (number, datatype) under cell, empty where the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
