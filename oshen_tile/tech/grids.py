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


def routing(name, columns, rows, width_nm, height_nm):
    """A laygo2 routing grid of a cell's own column and row lines.

    columns and rows map a line's name to its metal and centre in nm.
    """
    import numpy as np
    from laygo2.object.grid import CircularMapping

    def mapping(values, dtype=None):
        return CircularMapping(np.array(values, dtype=dtype), dtype=dtype) if dtype else CircularMapping(np.array(values))

    if not columns or not rows:
        raise ValueError(f"{name}: a routing grid needs at least one column and one row line")
    column_list = sorted(columns.items(), key=lambda item: item[1][1])
    row_list = sorted(rows.items(), key=lambda item: item[1][1])
    for line, (metal, centre) in column_list + row_list:
        snap(centre)
        if not metal.startswith("Metal"):
            raise ValueError(f"{name}: line {line} is on {metal}, which is no routing metal")
    vertical = grid.OneDimGrid(name=f"{name}_columns", scope=[0, width_nm], elements=[centre for _, (_, centre) in column_list])
    horizontal = grid.OneDimGrid(name=f"{name}_rows", scope=[0, height_nm], elements=[centre for _, (_, centre) in row_list])
    widths_v = [round(1000 * kit.rule("Mn_a")) for _ in column_list]
    widths_h = [round(1000 * kit.rule("Mn_a")) for _ in row_list]
    routing_grid = grid.RoutingGrid(
        name=name, vgrid=vertical, hgrid=horizontal,
        vwidth=mapping(widths_v), hwidth=mapping(widths_h),
        vextension=mapping([0] * len(column_list)), hextension=mapping([0] * len(row_list)),
        vlayer=mapping([[metal, "drawing"] for _, (metal, _) in column_list], object),
        hlayer=mapping([[metal, "drawing"] for _, (metal, _) in row_list], object),
        pin_vlayer=mapping([[metal, "pin"] for _, (metal, _) in column_list], object),
        pin_hlayer=mapping([[metal, "pin"] for _, (metal, _) in row_list], object),
        viamap=mapping([[None] * len(row_list) for _ in column_list], object),
    )
    routing_grid.column_names = [line for line, _ in column_list]
    routing_grid.row_names = [line for line, _ in row_list]
    return routing_grid
