"""Layout probes for tests"""

import klayout.db as db

from latwick import technology as tech


def flat_region(cell, name):
    """Return the merged shapes of one layer through the whole hierarchy of a cell."""
    layer = cell.layout().layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(layer)).merged()
