from oshen_tile.primitives.capacitors import capacitor_bank
from oshen_tile.primitives.transistors import common_centroid_pair, current_mirror, transistor_array


def cells():
    """The gallery's sizes, each ringed so that it stands alone in DRC and LVS."""
    return [
        transistor_array("array_n_f4", "nmos", 1.0, 0.13, fingers=4),
        transistor_array("array_p_f3", "pmos", 0.5, 0.13, fingers=3, dummies=2),
        transistor_array("array_p_w305", "pmos", 0.305, 0.26, fingers=2),
        transistor_array("array_n_narrow", "nmos", 0.15, 0.13, fingers=2, devices=2),
        transistor_array("array_n_islands", "nmos", 0.3, 0.26, fingers=1, devices=3, shared=False),
        common_centroid_pair("pair_n_abba", "nmos", 1.0, 0.26, units=2),
        common_centroid_pair("pair_p_2d", "pmos", 0.5, 0.5, units=4, rows=2, dummies=2),
        current_mirror("mirror_n_1to4", "nmos", 1.0, 1.0, ratio=4),
        current_mirror("mirror_p_1to2", "pmos", 1.0, 0.5, ratio=2),
        capacitor_bank("capbank_4b", bits=4),
    ]
