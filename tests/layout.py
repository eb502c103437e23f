"""Layout reading for tests"""

import gdstk
import klayout.db as kdb

from garst import tech


def regions(cell, tmp_path):
    """Write a gdstk cell and read it back as klayout regions by layer name."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{cell.name}.gds"
    library.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    result = {}
    for name, (layer, datatype) in tech.LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        result[name] = region.merged()
    return result, layout.dbu
