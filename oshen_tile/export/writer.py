from pathlib import Path

import klayout.db as db
import numpy as np

from oshen_tile.tech import kit

TRANSFORMS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


class WriterError(ValueError):
    pass


def _layer(layout, name, purpose):
    return layout.layer(*kit.layer(name, purpose))


def _box(xy):
    xy = np.asarray(xy)
    return db.Box(int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max()))


def add_design(layout, design, cells):
    """Draw a laygo2 design as a new cell of layout; cells maps each template or design name to its cell."""
    if layout.has_cell(design.cellname):
        raise WriterError(f"the layout already holds a cell {design.cellname}")
    top = layout.create_cell(design.cellname)
    for name, instance in design.instances.items():
        if instance.cellname not in cells:
            raise WriterError(f"{design.cellname}: instance {name} uses {instance.cellname}, which is not loaded")
        if instance.transform not in TRANSFORMS:
            raise WriterError(f"{design.cellname}: instance {name} has the transform {instance.transform}, which has no GDS form")
        trans = db.Trans(TRANSFORMS[instance.transform], int(instance.xy[0]), int(instance.xy[1]))
        top.insert(db.CellInstArray(cells[instance.cellname].cell_index(), trans))
    for rect in design.rects.values():
        top.shapes(_layer(layout, *rect.layer)).insert(_box(rect.xy))
    for pin in design.pins.values():
        box = _box(pin.xy)
        top.shapes(_layer(layout, pin.layer[0], "pin")).insert(box)
        top.shapes(_layer(layout, pin.layer[0], "text")).insert(db.Text(pin.netname, db.Trans(box.center().x, box.center().y)))
    return top


def read_templates(layout, templates):
    """Copy the template cells that the designs use into layout."""
    cells = {}
    for path in sorted({template.gds for template in templates.values()}):
        source = db.Layout()
        source.read(str(path))
        for template in templates.values():
            if template.gds != path:
                continue
            found = source.cell(template.cellname)
            if found is None:
                raise WriterError(f"{path} has no cell {template.cellname}")
            cell = layout.create_cell(template.cellname)
            cell.copy_tree(found)
            cells[template.cellname] = cell
    return cells


def write(layout, top, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.cell(top).write(str(path)) if isinstance(top, str) else top.write(str(path))


def read_gds(path, cell_name=None, error=WriterError, hint=""):
    """A GDS file's layout and its cell named cell_name, or its one top cell; every failure raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as found:
        raise error(f"cannot read {path}: {found}") from None
    if cell_name is not None:
        top = layout.cell(cell_name)
        if top is None:
            raise error(f"{path} has no cell {cell_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise error(f"{path} has {len(tops)} top cells ({names}), so name one{hint}")
    return layout, tops[0]
