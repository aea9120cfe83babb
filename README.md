# oshen-tile

oshen-tile is a Python library of laygo2 templates, grids and layout primitives for the sg13_lv devices of IHP SG13G2, and the memory blocks we build from it. The templates are cut from the kit's SG13_dev PCells by a KLayout script, and the grids, layer map and rule values come from the kit's own files. Every layout and its SPICE netlist are written by one generator.

The library's primitives are a transistor array, a common-centroid pair, a current mirror, a binary capacitor bank and a guard ring, each of which returns its layout and its subcircuit together (doc/primitives.md). A gallery of their sizes is signed off on its own, with benches of mirror ratio, capacitor-bank step and pair offset.

The first block is `bitcell_9t`, a 9T bit-interleaved cell, and `row_driver` and `column_driver` turn the tile's address and control pins into its word lines (doc/drivers.md), and `precharge`, `column_mux` and `write_driver` form the bitline periphery with its calibration path, through which a search does not yet find the trim code, because the amplifier's kickback pulls MBL through the VCAL switches (doc/bitline_periphery.md). `sense_amp` is a trimmed StrongARM sense amplifier with its calibration bench and our own guard-ring and dummy check (doc/sense_amp.md). `tile_16x16` places all of them as instances, adds the wiring, the power grid, the pins and our own fill, and carries the hold-leakage bench (doc/tile.md). As built it reads a 1 as 0 when the other bitline of its mirrored column pair discharges in the same read, so it fails its pattern row. Its pattern and read-current benches and its hand-over views (LEF, Verilog, Liberty and a datasheet) follow.

## Building and testing

On a fresh machine two commands are enough.

```
make
make test
```

`make` creates .venv, cuts every template and writes every layout and netlist into build/, the tile with its fill and the gallery's included. `make pictures` renews doc/tile.png from the built tile. `make test` runs in three steps, and make stops at the first that fails.

1. pytest on our own code.
2. `signoff run signoff/tile.toml`, which writes build/signoff/tile/report.json and build/signoff/tile/spec/values.csv, and `signoff run signoff/primitives.toml` for the gallery.
3. pytest on tests/figures, the tests of our own figures, which read the tile's report and values. The first is the trim-seed test of the sense amplifier, another compares the extracted amplifier's trim reach with a hand figure, and a third holds the committed residual offsets of samples 1 to 200 (doc/runs/trim_residual.csv) against the offset rows' 10 mV, refusing them once signoff's extracted sense_amp or the sense_trim bench differs from the one they were made with.

The tile's run simulates the benches of benches/ on the extracted cells and drivers at every short-form corner, and plants the faults of tests/faults in a copy of the project.
The gallery's run has limits of our own and no pending rows, so it must end in SIGNOFF PASS.
A bench's post script (`python3 -m oshen_tile.benches.NAME`) reads what the deck wrote and prints its figures.
It runs on the machine's python3, outside .venv, so oshen_tile/benches imports only the standard library, and a test holds it to that.

The checks belong to signoff, and we do not test them again. The tests of our own figures in the third step read the report through oshen_tile/report.py, which raises ReportError when a file is missing or cannot be read and marks a file as stale when it is older than build/gds and build/spice.

CI runs .ci/run, which installs the Debian packages it uses where they are missing, checks that the machine tools are on PATH, calls `make test` and then prints signoff/pending.

Only a last line of SIGNOFF PASS from signoff is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list, and it exits 0. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

## Python example

The code below draws a two-row common-centroid pair of 0.5 um by 0.26 um nMOS fingers, four units a device, and the bit cell with its read driver MDR at 0.26 um, the widest its slot holds, and writes the GDS and SPICE of each into build/example.
`loader.cut` writes the variants that the cells name and runs the template cutter on them, so any size that the primitives accept can be drawn.
The bit cell takes a size for every device, but only MDR's width can differ from the signed-off set, from 0.15 to 0.26 um.
The cells drawn here are not signed off; a size is signed off once it is in the gallery (oshen_tile/primitives/gallery.py) or the cell list and passes `make test`.
tests/test_readme_example.py runs this block as printed.

```python
from pathlib import Path

import klayout.db as db

from oshen_tile.cells import bitcell
from oshen_tile.export import writer
from oshen_tile.primitives.transistors import common_centroid_pair
from oshen_tile.templates import loader

out = Path("build/example")
pair = common_centroid_pair("pair_n_2d", "nmos", 0.5, 0.26, units=4, rows=2)
sizes = {**bitcell.SIZES, "MDR": (0.26, 0.13)}
templates = loader.cut(pair.variants() + bitcell.variants(sizes), out / "templates")

views = {
    "pair_n_2d": pair.generate(templates),
    "bitcell_9t": (bitcell.layout(templates, sizes), bitcell.netlist(sizes)),
}
for name, (design, netlist) in views.items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = writer.add_design(layout, design, writer.read_templates(layout, templates))
    writer.write(layout, cell, out / f"{name}.gds")
    (out / f"{name}.spice").write_text(netlist)
```

## Tools

These come with the machine and are not installed by the project.

| Tool | Use |
|---|---|
| python3 (3.11) | creates .venv, and runs the benches' post scripts under signoff |
| klayout | cuts the templates from the kit's PCells (`klayout -zz`) |
| ngspice | benches and studies |
| magic | extraction, run by signoff |
| netgen | LVS, run by signoff |
| IHP SG13G2 kit | under PDK_ROOT (default /opt/pdk), with KLAYOUT_PATH set to its klayout folder |
| signoff | the project's sign-off command |

The Python packages come from PyPI into .venv, as pyproject.toml lists them: laygo2 0.6.9 with the pyyaml it needs, klayout, numpy, scipy, matplotlib and pytest. PyPI serves every one of them, so no substitute was needed.

## Open items

signoff/pending is the one list of what is not met or not built yet. Each row names a specification row, a cell, a fault, a view or a study, with its reason, and CI prints the list at the end of every run.

## Characterisation and studies

`make characterise` runs the full form, `signoff run signoff/tile_full.toml`, with every process at -40, 27 and 125 C and 40 samples for each statistical row. It takes far longer than CI allows, so CI never runs it.

| Target | Study | Note |
|---|---|---|
| `make thresholds` | Vt and off current of sg13_lv nmos and pmos against channel length, at every corner | doc/thresholds.md |
| `make sizing` | bit-cell sizing from write and hold margin at every corner | doc/bitcell_sizing.md |
| `make cell-studies` | write margin of the extracted cell against the schematic, hold leakage, the DC write flip point against the timed margin, and the half-select study with WL along the column | doc/bitcell_9t.md, doc/dc_write.md, doc/column_wordline.md |
| `make bench-studies` | the write sweep's judge at 3, 50 and 300 ns after the pulse, and a scan of every WWL level from 0 to 1.5 V in 10 mV for windows in which a higher level fails to write, at the bench's pulses and at 10 ns at ss_cold | doc/bitcell_benches.md |
| `make fill-coupling` | the tile's bitline and muxed-line loads with the metal fill extracted as drawn metal tied to VSS, against the tile as drawn | doc/tile.md |
| `make trim-reach` | the sense amplifier's trim reach without its MSB at tt against a hand figure from the unit and node capacitance, on the schematic and the extracted cell | doc/sense_amp.md |
| `make trim-residual` | the sense_trim bench on the extracted sense_amp over samples 1 to 200 at tt, ss_cold and ff_hot, written to doc/runs/trim_residual.csv with the fingerprints of the netlist and the bench; about 3 CPU-hours | doc/sense_amp.md |

`make cell-studies` and `make bench-studies` first run `signoff extract signoff/tile.toml bitcell_9t`, `make trim-reach` and `make trim-residual` the same for sense_amp, and `make fill-coupling` runs `signoff extract` on the tile and on its copy, which writes Magic's netlist to build/extracted. All of them leave their decks and ngspice output under build/studies/.

## Repository

| Path | Contents |
|---|---|
| `oshen_tile/` | library: tech (kit reader), templates (variants, cutter, loader), primitives (row engine, transistors, capacitor bank, guard ring, gallery), cells, export (GDS writer), benches (post scripts), studies, report reader |
| `benches/` | ngspice decks: butterfly and write_sweep for the bit cell, mirror_ratio, mirror_ratio_p, cap_bank and pair_offset for the gallery, which signoff runs, and the threshold study's bench |
| `signoff/` | tile.toml and tile_full.toml, which include the locked limits copies and blocks.toml (cells, benches and faults), primitives.toml (the gallery, with limits of our own), and pending |
| `tests/` | pytest, with our own inputs under tests/cases, files from signoff under tests/fixtures and the fault patches under tests/faults |
| `doc/` | the cell note, study notes, the review table (design_review.rst) and the CI ledger |
| `.ci/run` | CI entry |
| `build/` | all that make and signoff write, not committed |
