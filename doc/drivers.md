# Row and column drivers

row_driver turns ADDR[5:2], WE and WLEN into the array's sixteen WL, WWLb and VVSS lines, and column_driver turns ADDR[1:0], WE and WLEN into its sixteen WWL lines.
Both are our own static CMOS gates, written as a gate list in oshen_tile/cells/drivers.py, which gives the netlist, and drawn by oshen_tile/cells/driver_layout.py.
`make` writes both into build/gds and build/spice.

## Function

| Output | Runs along | Level |
|---|---|---|
| WL[r] | row, Metal3 | high when WLEN and row r is addressed (ADDR[5:2]) |
| WWLb[r] | row, Metal3 | low when WLEN, WE and row r is addressed, high otherwise |
| VVSS[r] | row, Metal3 | pulled to VSS when WLEN, not WE, and row r is addressed, at VDD otherwise |
| WWL[c] | column, Metal2 | high when WLEN, WE and c mod 4 equals ADDR[1:0], low otherwise |

In hold every WL and WWL is low and every WWLb and VVSS is at VDD.

The row predecoder splits the address into four group lines and four block lines.
P(g) is WLEN and ADDR[3:2] equal to g, a NAND3 and an inverter, and R(b) is ADDR[5:4] equal to b, a NAND2 and an inverter.
WE is buffered by two inverters into WE_ROW, which runs through every slice.
Slice r takes P(r mod 4) and R(r div 4):

| Net | Gate |
|---|---|
| SELECT_B | NAND2 of P(r mod 4) and R(r div 4) |
| WL[r] | inverter of SELECT_B |
| SELECT | inverter of SELECT_B |
| WWLb[r] | NAND2 of SELECT and WE_ROW |
| READ | NOR2 of SELECT_B and WE_ROW |
| VVSS[r] | inverter of READ |

Only WLEN gates the group lines, so the block lines follow the address in hold and every slice output stays at its hold level.
The column driver forms ENABLE, the AND of WLEN and WE, and one NAND3 of ENABLE and ADDR[1:0] a word.
Column c is driven by an inverter of word c mod 4's NAND3, since the tile interleaves its four words bit by bit.

## Ports

| Block | Port | Direction | Layer and place |
|---|---|---|---|
| row_driver | ADDR2 to ADDR5, WE, WLEN | input | Metal2, on the lower edge |
| row_driver | WL0 to WL15, WWLb0 to WWLb15, VVSS0 to VVSS15 | output | Metal3, on the right edge at the y of the cell's own row line |
| row_driver | VDD, VSS | supply | Metal2 straps, joined to the Metal1 rails of every row |
| column_driver | ADDR0, ADDR1, WE, WLEN | input | Metal2, on the lower edge |
| column_driver | WWL0 to WWL15 | output | Metal2, on the upper edge at the x of the cell's WWL column |
| column_driver | VDD, VSS | supply | Metal1 rails, VSS shared with the array's lowest row |

## Sizes

Every length is 0.13 um. A device of several fingers has its fingers side by side on shared contacts, and a series stack is folded back and forth once a finger.

| Gate | Where | nMOS, fingers x width (um) | pMOS, fingers x width (um) |
|---|---|---|---|
| address inverter | both predecoders | 1 x 0.30 | 1 x 0.50 |
| group NAND3 | row predecoder | 1 x 0.60 | 1 x 0.50 |
| block NAND2 | row predecoder | 1 x 0.50 | 1 x 0.50 |
| group and block line inverters | row predecoder | 1 x 0.50 | 1 x 1.00 |
| WE buffer, two inverters | row predecoder | 1 x 0.50 | 1 x 1.00 |
| SELECT_B NAND2 | row slice | 1 x 0.50 | 1 x 0.50 |
| SELECT inverter | row slice | 1 x 0.30 | 1 x 0.50 |
| WL inverter | row slice | 2 x 0.50 | 3 x 0.70 |
| WWLb NAND2 | row slice | 4 x 0.75 | 1 x 0.50 |
| READ NOR2 | row slice | 1 x 0.30 | 1 x 0.60 |
| VVSS inverter | row slice | 8 x 2.00 | 1 x 1.00 |
| ENABLE NAND2 and inverter | column predecoder | 1 x 0.50 | 1 x 0.50 and 1 x 1.00 |
| word NAND3 | column predecoder | 2 x 0.75 | 1 x 0.50 |
| WWL inverter | column slice | 2 x 0.50 | 4 x 1.00 |

The VVSS pull-down carries the read current of all sixteen cells of its row.
We sized it on the schematic with sixteen extracted cells holding 0 and BL at VDD, where a row reads about 200 uA at tt and 320 uA at ff and 125 C.
At 8 um the settled VVSS rose to 51 mV at ff_hot, at 12 um to 35 mV and at 16 um to 26 mV, and we kept 16 um for margin against the 50 mV target after extraction.
The WL pMOS of 2.1 um gives a rise of 0.7 ns at ss and -40 C on the schematic, and the WWL pMOS of 4 um drives the column's sixteen WWL gates.
Every other gate is near the least width that the one-finger templates hold, so the drivers' leakage stays small.

## Layout

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| row_driver | 40.3 | 48.9 | 1970.3 |
| column_driver | 101.8 | 4.5 | 461.2 |

The areas are those that `signoff run signoff/tile.toml --only drc,lvs,pex` gives.
Each gate is drawn from the transistor-array primitive's one-finger templates, placed in a standard-cell row between a VSS rail at the bottom and a VDD rail at the top, with its inputs on poly and its output on Metal2.
The primitive's own array routing needs more height than the cell's row pitch of 3.035 um, so the driver places the templates itself.
The row driver holds one slice a row at the cell's pitch, mirrored in pairs as the array is, so the rails are shared in the same way.
The slice's gates run from the array edge leftwards, with the VVSS pull-down split into its pMOS and its 16 um nMOS, which sits nearest the array.
The predecoder's thirteen rows lie to the left of the slices, one gate group a row, with the address inputs and their complements on Metal2 columns and the group, block and WE_ROW lines on Metal2 columns between predecoder and slices.
Every active, poly, implant and well keeps 1 um from the edge that the array abuts.

The column driver's slices sit below the columns at the cell's pitch of 4.36 um, mirrored as the array is, each WWL leaving on Metal2 at the x of the cell's own WWL column.
Its predecoder lies to the left of the first column, under the row driver's lowest rows.
Its row is 4 um high, because its nMOS keep 1 um below the VSS rail that it shares with the array.

Both blocks carry their own substrate and well ties, on every rail pair of the row driver and every second column of the column driver, and both netlists repeat every device and give none an m=.
tests/test_driver_layout.py holds the pins' layers and places, the row lines at the cell's y, the WWL at the cell's x, and every gate's fingers against its netlist.

## Benches

Each bench instantiates the extracted driver with sixteen extracted bitcell_9t, all holding 0, on row 15 or column 15, the far ends of the lines.
The deck adds each line's wire resistance, one segment a cell, from the kit's typical Metal2 and Metal3 sheet resistance of 88 mOhm a square, because the extraction of the cells gives capacitance only.
BL is held at VDD, so the read current of the sixteen cells flows through VVSS.
The driver has supply sources of its own, so that the current out of its VSS pin is its own hold current.

The inputs step through every address with (WE, WLEN) counting up within each address, ten nanoseconds a step.
A first transient of five steps at 50 ps steps holds the hold, read, hold with WE and write of row 15 and the step after it, and gives the edges and levels at the far end.
A second transient runs all 64 row states, or 16 column states, and decode_errors counts every output that is wrong or between 10% and 90% of VDD 0.1 ns before the next input edge.
oshen_tile/benches/drive.py does the arithmetic for both benches, and tests/test_driver_benches.py holds it.

| Figure | Meaning |
|---|---|
| wl_rise_ns, wl_fall_ns | WL 10% to 90% and back, the slower of the read and the write |
| vvss_drop_mv | VVSS settled at the end of the read step |
| vvss_fall_ns, vvss_rise_ns | VVSS 90% to 10% as the read starts and 10% to 90% after it |
| wwlb_fall_ns, wwlb_rise_ns | WWLb 90% to 10% as the write starts and 10% to 90% after it |
| wwl_rise_ns, wwl_fall_ns | WWL 10% to 90% as the write starts and back after it |
| wwl_high_mv | VDD less WWL's level at the end of the write step |
| decode_errors | outputs wrong at the end of a step, over every state |
| i_hold_na | current out of the VSS pin at the end of the hold step |
| i_supply_na | current into the VDD pin at the end of the hold step |

## Results

The figures below come from `signoff run signoff/tile.toml` at 872a0d4 on 2026-12-24, which ran both benches on the extracted drivers and cells at every short-form corner.
Every gating row was met, and the run ended SIGNOFF OPEN only for the rows of blocks not built yet.

| row_drive | Target | tt | ss_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| WL rise (ns) | at most 1 | 0.595 | 0.905 | 0.422 | 0.531 | 0.481 | 0.789 | 0.727 |
| WL fall (ns) | printed | 0.585 | 0.973 | 0.421 | 0.797 | 0.633 | 0.580 | 0.499 |
| VVSS drop (mV) | at most 50 | 25.5 | 16.7 | 35.4 | 20.3 | 25.6 | 27.5 | 32.1 |
| VVSS fall (ns) | printed | 0.810 | 1.193 | 0.566 | 0.638 | 0.566 | 1.166 | 0.956 |
| VVSS rise (ns) | printed | 0.909 | 1.418 | 0.632 | 0.794 | 0.728 | 1.150 | 0.988 |
| WWLb fall (ns) | at most 1 | 0.518 | 0.800 | 0.400 | 0.656 | 0.542 | 0.509 | 0.459 |
| WWLb rise (ns) | printed | 1.913 | 3.113 | 1.315 | 1.956 | 1.601 | 2.228 | 1.892 |
| decode errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

| column_drive | Target | tt | ss_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| WWL rise (ns) | at most 1 | 0.589 | 0.882 | 0.441 | 0.673 | 0.588 | 0.629 | 0.549 |
| WWL fall (ns) | printed | 0.735 | 1.145 | 0.547 | 0.872 | 0.736 | 0.762 | 0.689 |
| WWL below VDD (mV) | at most 5 | 0.000 | 0.000 | 0.004 | 0.000 | 0.000 | 0.000 | 0.003 |
| decode errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The slowest edge with a target is WL's rise at ss_cold, 0.905 ns against 1 ns, and the next is WWL's rise there, 0.882 ns.
WWL's rise is set mostly by word NAND3, which drives the four WWL inverters of its word; the hand check below gives 0.52 ns for that NAND3's fall at tt against 0.13 ns for the WWL inverter's own step.
WWL's settled level is within 5 uV of VDD at every corner, since it drives only gates.
The drop on VVSS is largest at ff_hot, 35.4 mV against 50 mV, where the row's read current is largest.
The trailing edges have no target. WWLb's rise after a write is the slowest of them, 3.113 ns at ss_cold, through the single 0.5 um pMOS of its NAND2, and the next access must wait for it (see Open points).

## Hold current

The same run printed the hold currents at tt and 27 C, with the address at row 15 and WE and WLEN low.

| Block | Out of VSS, i_hold_na (nA) | Into VDD, i_supply_na (nA) |
|---|---|---|
| row_driver | 8.666 | 10.438 |
| column_driver | 2.184 | 2.174 |

The drivers' own hold current is 10.85 nA, a quarter of the 40 nA that the architecture's budget gives the periphery; precharge, multiplexer, write driver and sense amplifier share the rest.
Most of the row driver's is the off current of its sixteen 16 um VVSS pull-downs.
The row driver takes 1.77 nA more at VDD than it gives at VSS: that is the leakage of the sixteen loaded cells, which flows from VDD through the VVSS15 and WWLb15 pull-ups into the cells and out at the cells' VSS.
The hold leakage study counts that current as the cell's, so the tile note must not count it again as the driver's.

## Hand checks

tests/test_driver_hand_checks.py runs both benches on the schematic at tt and compares four of their figures with a hand model built from simulations of single devices and stages.
Each must fall within 0.7 to 1.4 times the hand figure, and the hold currents within 1.5 times either way, which a factor of 2 either way or a swapped edge would leave.
The figures are from `pytest -s` on the tree of 872a0d4.

| Figure | Hand model | Hand | Bench, schematic, tt | Ratio |
|---|---|---|---|---|
| WWL rise | word NAND3 falling into the four WWL inverters, then the WWL inverter rising into 16 cells, each the integral of C dV / I with C from the charge that a ramp puts on the load; stages in quadrature, wire by Elmore | 0.537 ns (0.521 and 0.127 ns) | 0.477 ns | 0.89 |
| WL rise | the same, SELECT_B's NAND2 falling, then the WL inverter | 0.333 ns (0.297 and 0.149 ns) | 0.220 ns | 0.66, a miss |
| VVSS drop | one read cell's current into VVSS, 15.9 uA, times 16 through the 16 um pull-down's I-V, plus the wire's drop, one cell's current times a segment's resistance times 136 | 30.3 mV (26.1 and 4.1 mV) | 25.5 mV | 0.84 |
| row_driver hold | off current of every off finger in hold from its own device run; a stack with one input off counted as that input's fingers, one with two or more off as nothing | 8.20 nA | 8.74 nA | 1.07 |
| column_driver hold | the same | 2.10 nA | 2.20 nA | 1.05 |

The WL case misses: SELECT_B's fall is the slower stage, and WL's inverter, whose gain sharpens a slow input, turns it into a faster rise than the quadrature sum gives.
It stays in as a listed miss, plan:miss:driver_wl_rise_hand on signoff/pending.
The decode count's second method is the switch-level model of tests/test_drivers.py, which settles every device of both netlists for every state of the function table.

## Open points

- The trailing edges have no target yet. WWLb rises in up to 3.1 ns after a write at ss_cold, and on the schematic at tt a WWLb still low 2 ns into the next write's WWL flips a half-selected cell holding 0. The least time WLEN stays low between accesses must cover WWLb's rise; the pattern bench of the tile will judge it.
- WE reaches WE_ROW through two inverters, which on the schematic at ss_cold is 0.4 to 1.1 ns slower than the address reaches the slice. WE must therefore settle about 0.4 ns or more before WLEN rises, or a write starts as a read and pulls VVSS low; the Liberty view will state it as a setup time.
- At the end of a write WL falls before WWL, and on the schematic at tt Q of the written cell bumps to 0.30 V and recovers. We have not run it with mismatch on the cell; the pattern bench with mismatch samples will.
- The array's cell boundary starts 255 nm left of its origin, so the tile must place the array at x 255 nm to abut the row driver.
- A glitch within a step on an unselected line is not counted by decode_errors, which samples at the end of each step.
