import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from oshen_tile import tile
from oshen_tile.tech import kit

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "fill_coupling"
EXTRACTED = ROOT / "build" / "extracted" / f"{tile.NAME}.spice"
COMMAND = "python -m oshen_tile.studies.fill_coupling"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LINES = [f"bl{column}" for column in range(tile.COLUMNS)] + [f"mbl{bit}" for bit in range(tile.BITS)]


class CouplingError(RuntimeError):
    pass


# COPY WITH DRAWN FILL
def drawn_copy(source, target):
    """The tile with its metal fill moved from the filler purpose to the drawing purpose, which Magic extracts.

    Activ and GatPoly fill stay on the filler purpose, because on the drawing purpose they would form transistors.
    """
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(f"{tile.NAME}_fill")
    if cell is None:
        raise CouplingError(f"{source} holds no fill cell {tile.NAME}_fill")
    moved = 0
    for name in METALS:
        filler = layout.layer(*kit.layer(name, "filler"))
        drawing = layout.layer(*kit.layer(name, "drawing"))
        moved += cell.shapes(filler).size()
        cell.shapes(drawing).insert(cell.shapes(filler))
        cell.shapes(filler).clear()
    if moved == 0:
        raise CouplingError(f"{source} holds no metal fill")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.top_cell().write(str(target))
    return moved


# CAPACITANCE
def capacitance(text):
    """Each net's wiring capacitance in F, the sum of every extracted capacitor on it.

    A fill net counts as ground here, which is what tying it to VSS through a resistor gives.
    """
    found = Counter()
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        words = line.split()
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise CouplingError(f"unreadable capacitor line: {line!r}") from None
        found[words[1].lower()] += value
        found[words[2].lower()] += value
    if not found:
        raise CouplingError("the netlist holds no capacitors")
    return found


def loads(without, with_fill, lines=LINES):
    """Wiring capacitance of each line in fF without and with the fill, and the worst of each kind."""
    table = {}
    for line in lines:
        if line not in without or line not in with_fill:
            raise CouplingError(f"no capacitance on {line} in both extractions")
        table[line] = (without[line] * 1e15, with_fill[line] * 1e15)
    return table


def worst(table, prefix):
    chosen = [line for line in table if line.startswith(prefix) and line[len(prefix):].isdigit()]
    if not chosen:
        raise CouplingError(f"no line named {prefix}N")
    return max(chosen, key=lambda line: table[line][1])


# RUNS
def extract(config):
    result = subprocess.run(["signoff", "extract", str(config), tile.NAME], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not EXTRACTED.is_file():
        raise CouplingError(f"signoff extract failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return EXTRACTED.read_text()


def config(layout):
    cells = ["bitcell_9t", "row_driver", "column_driver", "precharge", "column_mux", "write_driver", "sense_amp"]
    text = ['kind = "analog"', 'kit = "ihp-sg13g2"', 'name = "fill_coupling"', "", "[library]",
            'layout = "build/gds/{cell}.gds"', 'schematic = "build/spice/{cell}.spice"', "", "[[cell]]",
            f'name = "{tile.NAME}"', f'ports = "{" ".join(tile.PORTS)}"', f'layout = "{layout}"']
    for cell in cells:
        text += ["", "[[cell]]", f'name = "{cell}"']
    path = BUILD / "fill_coupling.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path


def main():
    if not shutil.which("signoff"):
        raise CouplingError("signoff is not on PATH")
    source = ROOT / "build" / "gds" / f"{tile.NAME}.gds"
    copy = BUILD / f"{tile.NAME}.gds"
    moved = drawn_copy(source, copy)
    # the copy first, so the tile as drawn is what stays in build/extracted
    with_fill = capacitance(extract(config(copy.relative_to(ROOT))))
    without = capacitance(extract(config(source.relative_to(ROOT))))
    table = loads(without, with_fill)
    print(f"{moved} metal fill shapes moved to the drawing purpose")
    print("| Line | Without fill (fF) | With fill to VSS (fF) | Change |")
    print("|---|---|---|---|")
    for line, (bare, filled) in table.items():
        print(f"| {line} | {bare:.2f} | {filled:.2f} | {(filled / bare - 1) * 100:+.1f}% |")
    for prefix in ("bl", "mbl"):
        line = worst(table, prefix)
        print(f"worst {prefix}: {line}, {table[line][0]:.2f} fF without and {table[line][1]:.2f} fF with the fill")
    return 0


if __name__ == "__main__":
    sys.exit(main())
