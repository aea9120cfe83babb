# 16x16 tile

`tile_16x16` holds 256 bit cells in 16 rows of four interleaved 4-bit words, with the row driver on the left and the column circuits below.
oshen_tile/tile.py places instances of the signed-off cells and draws only the wiring between them, the power grid and the pins.
The same call writes the netlist from the cells' own subcircuits, so LVS compares the whole hierarchy and no cell of ours is a black box.
`make` writes build/gds/tile_16x16.gds and build/spice/tile_16x16.spice, and `make pictures` draws doc/tile.png below from the GDS with oshen_tile/picture.py, with the fill hidden.

![tile_16x16](tile.png)

## Floorplan

The origin is the lower left corner of the array's first cell, where the row driver's right edge meets the column driver's VSS rail.

| Block | Origin (um) | Extent (um) |
|---|---|---|
| array, 16 x 16 bitcell_9t, mirrored in pairs of rows and of columns | 0.255, 0 | x 0 to 69.76, y 0 to 48.56 |
| row_driver | 0, 0 | x -40.28 to 0 |
| column_driver | 0, 0 | y -4.40 to 0.13 |
| precharge | 0, -4.40 | y -8.66 to -4.40 |
| column_mux | 0, -8.255 | y -14.96 to -7.86, sharing its VDD rail with the precharge |
| write_driver | 0, -14.825 | y -18.56 to -14.70, sharing its VSS rail with the multiplexer |
| sense_amp, four | 17.44 b, -58.985 | 17.44 um each, sharing the write driver's VDD rail |

Every block was drawn to abut its neighbours, so the row lines, WWL, BL, MBL and the amplifiers' INP meet by abutment.
The tile adds Metal4 bitlines across the column driver, which has none of its own, and an n-well across the 90 nm between the amplifiers' upper n-wells and the write driver's, which would otherwise break the well spacing rule.

As built, the tile fails its pattern row: it reads a 1 as 0 when the other bitline of its mirrored column pair (columns 2k and 2k+1) discharges in the same read, because the mirrored cells put the pair's Metal4 bitlines side by side along the whole array, and `signoff extract signoff/tile.toml tile_16x16` at 2a94bbb gives 15.22 fF between BL0 and BL1 of BL0's 24.92 fF, the same in every pair (tile:spec:pattern).

## Pins

| Pin | Direction | Edge | Layer |
|---|---|---|---|
| ADDR0 to ADDR5 | input | left | Metal3 |
| WE, WLEN, PRE_B, CAL, VCAL | input | left | Metal3 |
| SAE, VREF | input | left | Metal5 |
| DIN0 to DIN3 | input | lower | Metal2 |
| TRIM0_0 to TRIM3_3 (amplifier, bit) | input | lower | Metal4 |
| DOUT0 to DOUT3 | output | lower | Metal4 |
| VDD, VSS | supply | right, TopMetal1 straps across the tile | TopMetal1 |

Inputs that several blocks share (ADDR0, ADDR1, WE, WLEN and CAL) run on Metal4 trunks in a channel left of the column circuits, with Metal3 stubs from each block's pin.
SAE and VREF run on Metal5 across the four amplifiers, and each amplifier's DOUT and TRIM take Metal4 from its Metal3 column down to the lower edge, beside DIN on Metal2.
Magic's extraction joined the Via2 cuts of neighbouring pins 0.41 um apart, which the kit's rules allow, into one net, so those vias alternate between two places 0.6 um apart.

## Power grid

Metal5 straps, 1 um wide, run over the array in columns 0, 4, 8 and 12 for VSS and 2, 6, 10 and 14 for VDD, and each meets every rail of its net through a via stack from Metal1.
The VSS stacks sit left of the cell's read stack, where Metal2 to Metal4 are free for 0.6 um either side of the rail.
The VDD stacks sit between the storage node's Metal4 jumpers of the two rows that share the rail, where a 0.21 um tall Metal4 pad keeps exactly 0.21 um to each.
Two TopMetal1 straps, 4 um wide, cross the tile and meet each Metal5 strap of their net through four TopVia1 cuts, and they carry the VDD and VSS pins.
Every Metal1 rail of the array and of the column circuits also runs on past the array's right edge to a spine of its net, Metal2 for VSS and Metal3 for VDD, which joins the column circuits' rails to the grid.

## Fill

The tile is the only cell that carries fill, and it is drawn by our own klayout.db fill, oshen_tile/fill.py, into a cell `tile_16x16_fill` on the kit's filler purpose.
The kit's filler macros fill only inside an EdgeSeal ring, so on our tile, which has none, `klayout -zz -r filler.py` runs without error and draws nothing.
Each layer that the density deck checks gets the sparsest pattern that brings it 5 points over its minimum, keeping the filler spacings of the kit's decks, and 20 um windows already dense enough get none.
Metal3 to Metal5 fill also leaves a strip 2 um wide along every bitline, from the array to the write driver, and along every muxed line over the amplifiers, to keep the fill's coupling off the read path.
The kit's nofill layers would do the same for the fill, but Magic then drops most of a bitline's capacitance (BL0 fell from 24.8 to 7.2 fF in a trial extraction), so the strips are handed to the fill as keep-out regions instead.
The densities below are those that oshen_tile/fill.py reports for the tile on the working tree of the commit that mends the sense amplifier's trim, and DRC with density = true passed on it in `signoff run signoff/tile.toml` on the same tree.

| Layer | Limits (%) | Drawn (%) | With fill (%) |
|---|---|---|---|
| Activ | 35 to 55 | 14.4 | 36.5 |
| GatPoly | 15 or more | 9.5 | 19.0 |
| Metal1 | 35 to 60 | 17.6 | 40.1 |
| Metal2 | 35 to 60 | 10.9 | 40.8 |
| Metal3 | 35 to 60 | 14.5 | 42.3 |
| Metal4 | 35 to 60 | 4.5 | 41.2 |
| Metal5 | 35 to 60 | 3.4 | 43.1 |
| TopMetal1 | 25 to 70 | 7.3 | 31.4 |
| TopMetal2 | 25 to 70 | 0.0 | 30.1 |

The windowed density rules see the tile whole, because it is smaller than their 800 um window, so only the global figures bind here.
The kit's antenna deck is not run by signoff and has not run on the tile (plan:check:antenna); the long Metal4 bitlines and trunks are the likely places for it to find something.

## Fill coupling

Magic does not extract the filler purpose, so the extracted tile carries no fill coupling.
oshen_tile/studies/fill_coupling.py (`python -m oshen_tile.studies.fill_coupling`) bounds it once: it moves the metal fill of a copy onto the drawing purpose, extracts the copy with `signoff extract`, and takes each line's load as the sum of every extracted capacitor on it, which is the load with every fill net tied to VSS.
Activ and GatPoly fill stay on the filler purpose in the copy, because on the drawing purpose they would form transistors.
We did not simulate the copy.
On the working tree of the commit that mends the sense amplifier's trim it gave:

| Line | Without fill (fF) | Fill tied to VSS (fF) | Change |
|---|---|---|---|
| BL, least (BL13) | 24.81 | 25.30 | +2.0% |
| BL, worst (BL7) | 24.80 | 26.65 | +7.5% |
| MBL, least (MBL2) | 24.86 | 28.49 | +14.6% |
| MBL, worst (MBL0) | 24.82 | 28.67 | +15.5% |

The pattern and read-current benches must take the larger load. The worst muxed column is BL2 through MBL0, with 26.64 and 28.67 fF of wiring, 55.31 fF in all against 49.81 fF extracted.
Before the strips were kept free, the same study gave up to +22.9% on a bitline and +51.3% on a muxed line, and a worst column of 64.36 fF.
The muxed lines still gain the most, because below Metal3 the fill is not kept off them and they run 39 um over the amplifiers.

## Leakage

benches/leakage.sp, written by `python -m oshen_tile.benches.leakage --deck benches/leakage.sp`, holds the extracted tile at tt and 27 C with every control pin at its hold level (WLEN, WE, SAE and CAL low, PRE_B low so the bitlines stay precharged, VREF and VCAL at VDD - 100 mV, ADDR, DIN and TRIM at 0, DOUT open).
One ngspice run preloads every Q to 0 by .ic, runs 100 ns, then takes `alterparam preload=1` and `reset` and runs again with every Q at 1.
The post script takes half the sum of the magnitudes of every pin's current, VDD and VSS included, at the end of each window, and fails a window whose sum moves by more than 1% over its last 10 ns.
Only Q is preloaded, because ngspice clears the row of each .ic node against every node at each iteration of the operating point, and that made two instances with Q and QB preloaded take 411 CPU-seconds on a stand-in tile.

| Preload | i_hold_na (nA) | Hand (nA) | Ratio |
|---|---|---|---|
| all 0 | 70.86 | 70.9 | 1.00 |
| all 1 | 19.80 | 19.8 | 1.00 |

The figures come from the leakage bench in `signoff run signoff/tile.toml` on the working tree of the commit that mends the sense amplifier's trim, before it was committed.
The leakage row (100 nA at tt) is met with 29 nA to spare.
The hand figure adds the cell's hold current from the hold-leakage study (Bit cell layout, section Hold leakage), 222.2 pA holding 0 and 22.7 pA holding 1 on the extracted cell, 256 times, to each periphery block's own hold current from its bench.

| Block | Hold current (nA) | Source |
|---|---|---|
| 256 cells holding 0 | 56.88 | hold-leakage study |
| 256 cells holding 1 | 5.81 | hold-leakage study |
| row_driver | 8.67 | Row and column drivers, section Hold current |
| column_driver | 2.18 | the same |
| precharge | 0.20 | Bitline periphery, section Hold current |
| column_mux | 0.76 | the same |
| write_driver | 0.80 | the same |
| four sense_amp | 1.36 | Sense amplifier, section Results, 0.34 nA each |
| periphery | 13.97 | |

The array holding 0 takes 80% of the tile's hold current, almost all of it the off current of each cell's two long nMOS.

## Power grid's drop

A read draws the current of all sixteen cells of its row, about 200 uA at tt and 320 uA at ff and 125 C (Row and column drivers, section Sizes), through VVSS into the row driver's pull-down and out at the VSS rail of that row pair.
From the farthest row, row 15, that current runs along its Metal1 rail to the nearest VSS stack in column 0, down the Metal5 strap to the TopMetal1 VSS strap and along it to the pin.
By hand, at the kit's typical sheet resistance (Metal1 110, Metal5 88 and TopMetal1 18 mOhm a square, from the Magic extraction rules):

| Piece | Length (um) | Width (um) | Squares | R (Ohm) |
|---|---|---|---|---|
| Metal1 rail, from the middle of the pull-down (x -3.2) to the column 0 stack | 4.1 | 0.26 | 15.8 | 1.74 |
| Metal5 strap, y 48.56 to 12.14 | 36.4 | 1.0 | 36.4 | 3.20 |
| TopMetal1 strap, x 0.86 to the pin | 71.5 | 4.0 | 17.9 | 0.32 |
| total | | | | 5.26 |

At 320 uA that is 1.7 mV, within the 5 mV that the architecture allows, and the row driver's own Metal2 strap and the spine on the right only lower it.
The vias are left out; each stack holds one cut a level, and Magic's contact rules give 0.2 Ohm a cut.

## Line RC

Magic extracts capacitance only, and wire resistance matters only where a line is long.
The table takes each line's wiring capacitance from `signoff extract` of the tile on the working tree of b769d3d before its fill and TopVia1 cuts were added (the sum of the extracted capacitors on the net; the fill-coupling study's run at 21f530c gives the bitlines within 0.2 fF of these) and its resistance from the kit's typical sheet resistance of 88 mOhm a square on Metal2 to Metal4, and compares R times C, twice the distributed line's delay, with 2% of the time the line is given. MBL3's row is taken again from the fill-coupling study's extraction of the tile as drawn, on the working tree of the commit that mends the sense amplifier's trim, because the amplifiers' height changed with it.

| Line | Metal | Length (um) | R (Ohm) | Wiring C (fF) | R C (ps) | Time given | 2% (ps) |
|---|---|---|---|---|---|---|---|
| WL15 | Metal3 | 69.8 | 30.7 | 37.7 | 1.16 | WL rise, 1 ns | 20 |
| WWL15 | Metal2 | 48.6 | 21.4 | 21.2 | 0.45 | WWL rise, 1 ns | 20 |
| BL15 | Metal4 | 63.4 | 27.9 | 24.7 | 0.69 | precharge, 3 ns | 60 |
| VVSS15 | Metal3 | 69.8 | 30.7 | 23.4 | 0.72 | bitline development, 12 ns | 240 |
| MBL3 | Metal4 | 49.3 | 21.7 | 23.2 | 0.50 | write settle, 2 ns | 40 |

Every line stays below a tenth of its 2%. The gates that each line drives are not in the wiring figure, and they would have to add more than 16 times the wiring to bring WL15 to its 2%, while sixteen cells' gates come to a few tens of fF. The tile is therefore extracted with capacitance only (parasitics = "c").
VVSS15 also carries the row's read current, and its 30.7 Ohm give the far cell about 5 mV at 320 uA, which the row_drive bench already includes through its own wire resistors.

## Area

The tile's bounding box is 13020 um2 (tile_16x16.area_um2 in `signoff run signoff/tile.toml` on the working tree of the commit that mends the sense amplifier's trim), 50.9 um2 a bit.
The array alone is 69.76 um by 48.56 um, 13.2 um2 a bit, and the periphery takes three quarters of the tile, because a 16x16 tile carries a whole row driver, four sense amplifiers and the trunks for only 256 bits.
The kit's own 6T macros take 3.9 to 4.9 um2 a bit, so our tile is about ten times larger a bit; most of that is the periphery's share at this size and the rest the 9T cell at 15.7 um2.
