from oshen_tile.cells import bitcell


def templates_needed():
    return bitcell.variants()
