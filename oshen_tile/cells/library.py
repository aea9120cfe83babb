from oshen_tile.templates.variants import device


def templates_needed():
    return [device("nmos", 0.3, 0.13), device("pmos", 0.3, 0.13), device("ptap1", 0.3, 0.3), device("ntap1", 0.3, 0.78)]
