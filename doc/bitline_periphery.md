# Bitline periphery

Three cells sit below the column driver, pitch-matched to the array's sixteen columns: `precharge` pulls every bitline to VDD, `column_mux` connects one column of each bit, or VCAL, to the bit's muxed line MBL, and `write_driver` drives each MBL to its data bit.
All three are our own static CMOS gates and switches, written as gate and switch lists in oshen_tile/cells/periphery.py, which gives the netlists, and drawn by oshen_tile/cells/periphery_layout.py.
`make` writes them into build/gds and build/spice.

## Function

| Cell | Output | Level |
|---|---|---|
| precharge | BL[c] | pulled to VDD while PRE_B and CAL are low, floating otherwise |
| column_mux | MBL[b] | joined to BL[4b + ADDR[1:0]] while CAL is low, to VCAL while CAL is high |
| write_driver | MBL[b] | driven to DIN[b] while WE and WLEN are high and CAL is low, floating otherwise |

CAL holds the precharge, the column switches and the write driver off inside the cells, whatever PRE_B, ADDR, WE and WLEN do, and puts VCAL on each MBL.
When SAE fires, the input pair's kickback pulls MBL through the two VCAL switches while VREF stays stiff, so a search through CAL and VCAL does not find the trim code while plan:miss:sense_kickback stands.
The multiplexer does not wait for WLEN, so the addressed column's MBL is precharged through its switch together with the bitline.

VCAL reaches MBL through two transmission gates in series.
While CAL is low a small pMOS ties the node between them to VDD, so the gate next to MBL has nothing across it while a precharged line is read, and the line does not leak into VCAL.
A single gate would have had to be small to keep that leakage within 1 mV in a read window at ff and 125 C, and large to keep VCAL's error within 0.1 mV in calibration, and no width did both.

| Net | Gate |
|---|---|
| PRECHARGE | NOR2 of PRE_B and CAL |
| PRECHARGE_B | inverter of PRECHARGE, to the sixteen precharge gates |
| CAL_B, CAL_ON | inverters of CAL and CAL_B, in the multiplexer |
| SEL_B[w] | NAND3 of CAL_B and ADDR[1:0] equal to w |
| SEL[w] | inverter of SEL_B[w] |
| ENABLE_B | NAND3 of WE, WLEN and CAL_B, in the write driver |
| ENABLE | inverter of ENABLE_B |
| UP_B[b] | NAND2 of ENABLE and DIN[b], to the pull-up |
| DOWN[b] | inverter of the NAND2 of ENABLE and DIN_B[b], to the pull-down |

The pull-down's gate comes from a NAND2 and an inverter rather than a NOR2, because a NOR2's stacked pMOS was the slowest stage of the write of 0 after extraction.

## Ports

| Cell | Port | Direction | Layer |
|---|---|---|---|
| precharge | PRE_B, CAL | input | Metal2, left edge |
| precharge | BL0 to BL15 | inout | Metal4, through the cell at the x of the cell's BL |
| column_mux | ADDR0, ADDR1, CAL, VCAL | input | Metal2, left edge |
| column_mux | BL0 to BL15 | inout | Metal4, upper edge |
| column_mux | MBL0 to MBL3 | inout | Metal4, lower edge |
| write_driver | WE, WLEN, CAL | input | Metal2, left edge |
| write_driver | DIN0 to DIN3 | input | Metal2, lower edge, inside each bit |
| write_driver | MBL0 to MBL3 | inout | Metal4, through the cell |
| all | VDD, VSS | supply | Metal1 rails, shared where the cells abut |

## Sizes

Every length is 0.13 um.

| Part | Cell | nMOS, fingers x width (um) | pMOS, fingers x width (um) |
|---|---|---|---|
| precharge device, a column | precharge | | 2 x 1.50 |
| PRECHARGE NOR2 | precharge | 1 x 0.30 | 2 x 0.50 |
| PRECHARGE_B inverter | precharge | 5 x 1.00 | 1 x 0.50 |
| column switch, a column | column_mux | 2 x 1.00 | 2 x 1.00 |
| VCAL switches, two in series a bit | column_mux | 1 x 0.30 each | 6 x 1.00 each |
| tie, a bit | column_mux | | 1 x 0.30 |
| CAL_B and CAL_ON inverters | column_mux | 2 x 0.50 | 3 x 1.00 |
| word NAND3 and SEL inverter | column_mux | 1 x 0.75 and 1 x 0.50 | 1 x 0.50 and 1 x 1.00 |
| ENABLE_B NAND3 and ENABLE inverter | write_driver | 2 x 0.75 and 2 x 0.50 | 2 x 0.50 and 3 x 1.00 |
| UP_B and DOWN_B NAND2, a bit | write_driver | 2 x 0.75 | 1 x 0.50 |
| DOWN inverter, a bit | write_driver | 1 x 0.50 | 2 x 1.00 |
| pull-down and pull-up, a bit | write_driver | 3 x 1.00 | 4 x 1.00 |

We sized on the extracted cells at ss_cold, where the column, with the extracted bit cells and the periphery's own drains and wiring, loads the write and precharge paths far more than the schematic does.
The column switch and the VCAL switches grow together: the switches' off leakage into MBL sets cal_error at ff and 125 C, and the VCAL switches' resistance carries it.

## Layout

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| precharge | 79.75 | 4.255 | 339.34 |
| column_mux | 108.34 | 7.10 | 783.7 |
| write_driver | 83.07 | 3.86 | 320.63 |

The areas are the bounding boxes that `signoff run signoff/tile.toml` gave; the logic of each cell lies left of x = 0, under the row driver.
From the column driver down the cells stack as precharge, column_mux and write_driver, sharing a VDD rail between the first two and a VSS rail between the last two, and the precharge keeps every active, poly, implant and well 1 um from its upper edge.
BL runs on Metal4 at the x of the cell's BL column through the precharge into the multiplexer, and MBL on Metal4 at x 8.72, 26.16, 43.60 and 61.04 um through the multiplexer's lower edge and the write driver.
Each cell carries its own substrate and well ties, and every device is a repeated instance.
tests/test_periphery_layout.py holds the pins' layers and places and every device's fingers against the netlist.

## Benches

Each bench holds all three cells with sixteen bitcell_9t on column 15, all holding 0, at every short-form corner, and the deck adds the Metal4 bitline's resistance, one segment a cell.
Word 3 is addressed, so bit 3 reaches column 15.
Each cell has supply sources of its own.

| Bench | Figure | Meaning | Target |
|---|---|---|---|
| bl_write | write_settle_ns | far end of column 15 within 10% of the data rail after WE rises, the slower of a write of 0 and a write of 1 | at most 2 ns |
| bl_precharge | precharge_ns | far end of column 15 from 0 to VDD - 10 mV after PRE_B falls | at most 3 ns |
| bl_precharge | mux_loss_mv | VDD less MBL3 at the end of the precharge, switch on | at most 5 mV |
| cal_path | cal_error_mv | largest gap between VCAL and any MBL at the end of each step, VCAL at VREF and VREF +- 20 mV | at most 0.1 mV |
| cal_path | cal_leak_mv | drift of the precharged MBL3 in 10 ns with VCAL at VREF less its drift with VCAL at VDD | at most 1 mV |
| cal_path | precharge_hold_na, mux_hold_na, write_hold_na | each cell's current out of its VSS pin, and for the multiplexer out of VCAL, in hold | printed |

In cal_path PRE_B stays low, WE and WLEN are high, the address runs through every word and DIN toggles while CAL is high, so a cell that CAL does not hold off moves MBL away from VCAL.
The two read windows of cal_leak each follow a precharge, and the difference of their drifts leaves what the VCAL switches add.
oshen_tile/benches/bitline.py holds the shared arithmetic, and tests/test_periphery_benches.py tests every post script with waveforms of known answer.

## Results

The figures below come from `signoff run signoff/tile.toml` on 2026-12-24 on the tree committed as 3a007fc, with the extracted cells at every short-form corner, before bl_precharge stopped printing a load figure that over-counted (see the review table, P2). Every row was met.

| Figure | Target | tt | ss_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| write_settle_ns | at most 2 | 1.1 | 1.955 | 0.656 | 1.21 | 0.89 | 1.327 | 0.977 |
| precharge_ns | at most 3 | 1.301 | 2.2095 | 0.794 | 1.2545 | 0.9993 | 1.6498 | 1.2601 |
| mux_loss_mv | at most 5 | 0.0002 | 0 | 0.0364 | 0 | 0.004 | 0 | 0.0267 |
| cal_error_mv | at most 0.1 | 0.0014 | 0 | 0.0626 | 0.0002 | 0.0504 | 0 | 0.0047 |
| cal_leak_mv | at most 1 | 0.0014 | 0.0033 | 0.0348 | 0.0256 | 0.0156 | 0.003 | 0.009 |

The write settles within 1.955 ns at ss_cold, 2% inside its target, and that margin is the thinnest of the cells.
The precharge takes 2.21 ns at ss_cold against 3 ns.
cal_error is largest at ff_hot, 0.063 mV against 0.1 mV, and cal_leak stays below 0.04 mV at every corner because of the tie.

## Hold current

The same run printed each cell's hold current at tt and 27 C.

| Cell | Current (nA) | Pins |
|---|---|---|
| precharge | 0.199 | VSS |
| column_mux | 0.757 | VSS and VCAL |
| write_driver | 0.799 | VSS |

The three take 1.75 nA, and with the drivers' 10.85 nA the periphery built so far takes 12.6 nA of the 40 nA that the architecture gives it.
Current that the precharge feeds into a bitline and that leaves at the write driver's or the cells' VSS is booked there, so nothing is counted twice.
With CAL low the ties feed current from VDD into the VCAL pin, which the source of VCAL must sink; on the schematic at ff_hot that was 91 nA.

## Hand checks

tests/test_periphery_hand_checks.py runs the benches on the schematic and compares their figures with models built from runs of single devices and stages; each must fall within 0.7 to 1.4 times the model, the hold currents within 1.5 times.
The figures are from `pytest -s` on the tree of 3a007fc.

| Figure | Model | Model gives | Bench, schematic | Result |
|---|---|---|---|---|
| cal_error_mv at ff_hot | off currents into MBL from the column switches and pull devices, 58.2 nA, and the tie's 2.3 nA, through the two VCAL switches of 677 ohm each | 0.080 mV | 0.086 mV | met |
| hold current, precharge | off current of every off finger and gate current of every on finger, from device runs | 0.238 nA | 0.231 nA | met |
| hold current, column_mux | the same, with the VCAL switch's leakage at VDD - VREF | 0.768 nA | 0.770 nA | met |
| hold current, write_driver | the same, with the pull-downs at the whole supply | 0.745 nA | 0.806 nA | met |
| precharge_ns at tt | 50% delay to the precharge gates plus the pMOS charging 22.4 fF with its gate fully on | 0.651 ns | 1.169 ns | missed, plan:miss:precharge_step_hand |
| precharge_ns at tt | the gates and one precharge pMOS into 22.4 fF as one capacitor | 0.806 ns | 1.169 ns | missed, plan:miss:precharge_lumped_hand |

The two precharge models both come out fast and we have not found why; the time kind of figure is therefore not yet held by a model that meets its band.
The switch-level model of tests/test_periphery.py settles every device of the three netlists for every state of the function table.

## Open points

- The write's margin at ss_cold is 2%, which leaves no room for the tile's own wiring; the write path wants more drive before the tile lands.
- The column's load as the read sees it is not printed yet, and the read-current bench must discharge the column with the periphery's switch, MBL and drains (review P2).
- PRE_B must rise before WE and WLEN, or the precharge fights the write driver; the Liberty view will state the setup (review P6).
- Half-selected columns pulled low by their own cells droop a held 1 at ff and 125 C, which the 1-level bench must hold (review P4).
- The two precharge hand models miss and are not analysed yet.
