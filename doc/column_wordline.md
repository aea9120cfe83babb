# Column word line

The requirement draws WL along the column, beside WWL.
We draw it along the row, with WWLb and VVSS, as the oshen-tile architecture gives in its section Bit cell.
With WL along the column, a write turns on MAR and MAW in every cell of the written column while BL is driven, so a half-selected cell of that column sees the written data through the same path as the written cell.
This study measures what that costs on the extracted cell.

## Design of the study

We take one cell of the written column, in a row that is not written, while a 0 is written to another row of that column.
Its row stays in hold, so WWLb and VVSS stay at VDD and its feedback pass gate stays closed through MNN.
The two arrangements differ only in WL during the write pulse.

| Line | Hold | Pulse, WL along the column | Pulse, WL along the row |
|---|---|---|---|
| WL | 0 | VDD | 0 |
| WWL | 0 | VDD | VDD |
| WWLb | VDD | VDD | VDD |
| VVSS | VDD | VDD | VDD |
| BL | VDD | 0 | 0 |

Every line starts at hold, takes the pulse level at 1 ns with edges of 0.1 ns, and returns to hold.
The pulse is the one that the write_sweep bench uses at the same temperature, 20 ns at -40 C and 10 ns at 27 C and 125 C.
A switch forces Q to the stored value for the first 0.5 ns, as in the write_sweep bench, with every line at hold so that the loop is closed.
Q and QB are checked just before the pulse, and a run whose cell does not hold the forced value there fails.
After the pulse the cell is left 20 ns to settle and is then judged by Q against VDD/2.
A run in which Q and QB lie on the same side of VDD/2 at either check, or which prints no value or a garbled one, fails instead of counting as kept or lost.

One ngspice run holds all four cases (two arrangements, each with a stored 1 and a stored 0) as four transients, so that a mismatch sample is the same cell in all four.
We ran Magic's extracted netlist of the cell, as described in Bit cell layout, section Extracted cell against the schematic, at the seven short-form corners.
Each corner has one run with the nominal models and sixteen with the mismatch models, samples 1 to 16 under fixed seeds.

## Results

The table comes from `PDK_ROOT=/opt/pdk .venv/bin/python -m oshen_tile.studies.column_wordline`, which made 119 ngspice runs in 30 CPU-seconds.
Each entry gives the nominal outcome, the number of the sixteen samples that lost their data, and Q of the nominal run at the end of the pulse.

| Corner | Pulse (ns) | WL along | Q = 1: nominal | Q = 1: samples lost | Q = 1: nominal Q at pulse end (mV) | Q = 0: nominal | Q = 0: samples lost | Q = 0: nominal Q at pulse end (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | column | lost | 16 of 16 | 34 | kept | 0 of 16 | 34 |
| tt | 10 | row | kept | 0 of 16 | 843 | kept | 0 of 16 | 98 |
| ss_cold | 20 | column | lost | 16 of 16 | 22 | kept | 0 of 16 | 22 |
| ss_cold | 20 | row | kept | 0 of 16 | 868 | kept | 0 of 16 | 74 |
| ff_hot | 10 | column | lost | 16 of 16 | 53 | kept | 0 of 16 | 53 |
| ff_hot | 10 | row | kept | 0 of 16 | 825 | kept | 0 of 16 | 132 |
| sf_cold | 20 | column | lost | 16 of 16 | 25 | kept | 0 of 16 | 25 |
| sf_cold | 20 | row | kept | 0 of 16 | 850 | kept | 0 of 16 | 82 |
| sf_hot | 10 | column | lost | 16 of 16 | 38 | kept | 0 of 16 | 38 |
| sf_hot | 10 | row | kept | 0 of 16 | 840 | kept | 0 of 16 | 105 |
| fs_cold | 20 | column | lost | 16 of 16 | 33 | kept | 0 of 16 | 33 |
| fs_cold | 20 | row | kept | 0 of 16 | 826 | kept | 0 of 16 | 98 |
| fs_hot | 10 | column | lost | 16 of 16 | 48 | kept | 0 of 16 | 48 |
| fs_hot | 10 | row | kept | 0 of 16 | 835 | kept | 0 of 16 | 122 |

## What it shows for the WL direction

With WL along the column, every half-selected cell of the written column that holds 1 loses it, at every corner, in the nominal run and in all sixteen samples.
By the end of the pulse its Q has fallen to between 22 and 53 mV, so MAR and MAW write the 0 on BL into the cell as fully as into the written cell, and the closed loop does not stop them.
In the nominal runs at tt and at ss and -40 C, which we also ran once with a crossing measure added to the deck, Q crossed VDD/2 0.22 ns and 0.24 ns after WL began to rise, so a shorter pulse would not save the cell.
A cell holding 0 keeps it, because the data on BL is its own.
With WL along the row, the same cell keeps both values everywhere.
MAR stays off, so BL never reaches the cell, and a held 0 rises only to between 74 and 132 mV through MDR and MAW from VVSS.
A held 1 stands above VDD during the pulse, lifted by the rising edge of WWL on the gates of MAW and MNP, and returns to VDD when WWL falls.
A column WL would therefore corrupt every 1 in the written column on each write of 0, and we keep WL along the row.

## What was run and what was not

We ran the study above on the extracted cell, 119 runs in all.
We also ran it on the schematic netlist of the generator (`--view schematic`, 27 CPU-seconds), which gave the same outcome in every entry, with the nominal Q at the end of the pulse within 3 mV of the extracted cell's.
tests/test_column_wordline.py runs the case of a held 1 at tt with the nominal models on the schematic netlist, because the extracted netlist is not made before pytest, and asserts that the cell with WL along the column loses its 1 and the cell with WL along the row keeps it.

We did not run a write of 1 into another row, in which a cell holding 0 in the written column would see BL at VDD through MAR and MAW with its loop closed.
We did not run the corners outside the short form, other supplies, or pulse widths other than the write_sweep bench's.
The cell was run alone with ideal line drivers, not in the tile with its bitline load, write driver and neighbouring cells.
