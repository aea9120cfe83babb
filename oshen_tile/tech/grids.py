import laygo2.object.grid as grid

from oshen_tile.tech import kit

MANUFACTURING_NM = 5


def placement():
    """Template origins snap to the kit's 5 nm grid."""
    step = MANUFACTURING_NM
    return grid.PlacementGrid(
        name="placement",
        vgrid=grid.OneDimGrid(name="placement_x", scope=[0, step], elements=[0]),
        hgrid=grid.OneDimGrid(name="placement_y", scope=[0, step], elements=[0]),
    )


def metal_pitch_nm(metal):
    """Width plus space of a routing metal, the pitch of one track."""
    if metal == "Metal1":
        return round(1000 * (kit.rule("M1_a") + kit.rule("M1_b")))
    return round(1000 * (kit.rule("Mn_a") + kit.rule("Mn_b")))


def tracks(name, pitch_nm, offset_nm=0):
    """A one-dimensional routing grid of equal tracks."""
    return grid.OneDimGrid(name=name, scope=[0, pitch_nm], elements=[offset_nm])


def snap(value_nm):
    if value_nm % MANUFACTURING_NM:
        raise ValueError(f"{value_nm} nm is off the {MANUFACTURING_NM} nm manufacturing grid")
    return value_nm
