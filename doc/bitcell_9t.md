# Bit cell layout

bitcell_9t is the tile's 9T bit cell, a cross-coupled pair whose feedback runs through the transmission gate MNP and MNN, with the access pair MAR and MAW and the read driver MDR on a single bitline.
The devices and modes are those of the oshen-tile architecture, section Bit cell, and the sizes are those of Bit cell sizing, section Sizes.

One generator, oshen_tile/cells/bitcell.py, gives both the layout and the SPICE subcircuit, so the two views share one source.
The layout is a laygo2 design of native templates cut from the kit's SG13_dev PCells, and our klayout.db writer exports it to GDS.
`make` runs oshen_tile/cells/build.py, which writes bitcell_9t and the four-cell array bitcell_9t_2x2 into build/gds and build/spice.

## Floorplan

Every nMOS device but MDR sits on one diffusion chain along the bottom of the cell, `QB|MN1|VSS|MN2|QI|MNN|Q|MAW|X|MAR|BL`, where neighbouring devices share the diffusion between their gates.
Above it, in the n-well, the pMOS chain `QB|MP1|VDD|MP2|QI|MNP|Q` is placed.
MDR has a diffusion of its own beside the n-well at the upper right, and connects X to VVSS with its gate on QB.

MP2 and MN2 share one straight poly gate.
MP1's 0.13 um gate joins MN1's 0.5 um gate through a poly bridge.
The gate contacts of MNN (WWLb) and of the QB gate sit on Metal1 tracks between the two chains, and MNP's WWL contact and MDR's gate contact sit above the pMOS chain.

MNN is 0.6 um wide, as wide as MAW, because the two share the Q diffusion.
A narrower MNN beside MAW's wider diffusion broke the 0.07 um poly-to-active rule (Gat.d) at the step.
Both rows sit 120 nm higher than in the first plan, so that the pSD of the substrate tie keeps 0.3 um from every nMOS gate (pSD.j).

## Wiring

Metal1 carries the local wiring and the two supply rails, VSS along the bottom edge and VDD along the top edge.
Each rail is shared with the mirrored neighbour.
QI crosses between the chains on a Metal2 jumper.
WWL runs along the column on Metal2 and BL along the column on Metal4.
WWLb, WL and VVSS run along the row on Metal3.
A Metal4 jumper carries QB to the gate of MDR, kept off Metal3 so that it does not run beside the VVSS line, because QB's load sets the write time at ss and -40 C.

| Port | Layer | Runs along | Function |
|---|---|---|---|
| BL | Metal4 | column | read and write bitline |
| WL | Metal3 | row | read and write access, gate of MAR |
| WWL | Metal2 | column | write word line, gates of MAW and MNP |
| WWLb | Metal3 | row | gate of MNN |
| VVSS | Metal3 | row | source of MDR, at VDD except in the row being read |
| VDD | Metal1 | row | supply rail on the top edge |
| VSS | Metal1 | row | ground rail on the bottom edge |
| Q | Metal1 | | storage node, port for the butterfly bench |
| QB | Metal1 | | storage node, port for the butterfly bench |

Q and QB connect to nothing in the tile.
bitcell_9t_2x2 brings out BL0, BL1, WWL0 and WWL1 for its two columns, WL0, WL1, WWLb0, WWLb1, VVSS0 and VVSS1 for its two rows, and VDD and VSS.

## Ties

The cell carries its own substrate and well ties, because the kit's deck holds every N+ device within 20 um of a substrate tie (LU.b) and every P+ device within 20 um of a well tie (LU.a).
A ptap1 of 0.72 x 0.30 um is centred on the bottom edge and an ntap1 of 0.78 x 0.30 um on the top edge.
Each is shared with the neighbour mirrored about that edge, and a lone cell still carries both.

Our ntap1 template has the nBuLay removed.
The kit's PCell draws that layer, which would bring a 1 um width rule and a 1 um space to unrelated N+.
Without it the tap is N+ active in the n-well, which is how the kit's standard cells tie their wells.

## Sizes

The generator draws the cell and writes its netlist at a mapping of device name to W and L in um, `bitcell.layout(templates, sizes)` and `bitcell.netlist(sizes)`, and takes the signed-off set (SIZES in oshen_tile/cells/bitcell.py) when none is given.
The studies import that set and pass their own sets to `bitcell.subckt`, which does not check the frame, because some of their sets do not fit it.
A size that its slot cannot hold is refused with the device and the room of the slot.

Both diffusion chains are packed.
Neighbours share their contacts, and the nMOS chain ends 0.105 um, half of Act.b, from both cell edges, so every chain device holds exactly its drawn W and L.
MDR has a diffusion of its own and can be widened.
Its contact Metal1 is centred 0.15 um above the bottom of the pMOS row and grows with a width over 0.26 um, while the Metal1 pad of its gate contact starts 0.46 um above that bottom, so M1.b (0.18 um) stops the width at 0.26 um.

| Device | Slot holds W (um) | Slot holds L (um) |
|---|---|---|
| MP1, MP2, MN2, MNP, MNN, MAR, MAW, MN1 | the signed-off W only | the signed-off L only |
| MDR | 0.15 to 0.26, on a 10 nm step | 0.13 |

We drew MDR at 0.20, 0.25, 0.26, 0.27, 0.28 and 0.29 um wide, with the other devices at their signed-off sizes, and ran `signoff run CONFIG --only drc,lvs` (signoff 1.6c) on bitcell_9t and bitcell_9t_2x2 of each.
CONFIG named the two cells of that set and was written for the run under build/sizes/, and it is not committed.
Up to 0.26 um both cells passed DRC and LVS.
From 0.27 um both failed M1.b between the contact Metal1 of MDR and its gate pad, and LVS passed.
The slot's limit of 0.26 um follows that result.

MAR at 0.5 um long, as in the sizing study's long_pull_ups set, does not fit, because the nMOS chain has no room to grow.
That case stays in tests/test_bitcell_generator.py as a listed miss, plan:miss:bitcell_long_access on signoff/pending.

## Tiling and area

Cells abut with mirroring about the right edge (MY) and about the top edge (MX), and bitcell_9t_2x2 is four cells placed this way.
The abutment pitch, set by the cell frame in the generator, is 4.36 um by 3.035 um, so a cell in an array takes 13.2 um2.
A lone cell's bounding box over every layer is larger, because it holds the outer halves of the shared ties and the n-well's 0.24 um overhang above the well tie.
That box is 15.718 um2, within the specification's 16 um2 but over the 12 um2 we planned.

## Results

Every figure below comes from `signoff run signoff/tile.toml` at commit f4f6576, which ended SIGNOFF OPEN.
Extraction is Magic with the kit's tech file, run by signoff.

| Item | bitcell_9t | bitcell_9t_2x2 | Limit |
|---|---|---|---|
| DRC | pass | pass | |
| LVS | pass | pass | |
| Extraction (pex) | pass | pass | |
| Wiring capacitance (wiring_fF) | 7.47 fF | 29.58 fF | |
| Bounding box (area_um2) | 15.718 um2 | | 16 um2, planned 12 um2 |
| hsnm, least corner, mean - 3 sigma | 138.2 mV at fs_hot | | at least 26 mV |
| wm1, least corner, mean - 3 sigma | 71.8 mV at ss_cold | | at least 0.001 mV |

## Extracted cell against the schematic

We ran the sizing testbench of Bit cell sizing once on the schematic and once on Magic's extracted netlist, 16 mismatch samples a corner, for three write pulse widths.
The extracted netlist comes from `signoff extract signoff/tile.toml bitcell_9t`.
The rows below are those of these corners and widths in `python -m oshen_tile.studies.extracted_write --corners tt ss_cold ff_hot sf_cold sf_hot fs_cold fs_hot --pulses 5 10 15 20` at commit f4f6576, whose deck judges the cell 50 ns after the pulse.

| Corner | Pulse (ns) | Schematic least wm1 (mV) | Schematic mean - 3 sigma (mV) | Extracted least wm1 (mV) | Extracted mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 10 | 251.8 | 238.2 | 232.0 | 221.7 |
| tt | 15 | 267.2 | 253.6 | 248.9 | 238.6 |
| tt | 20 | 277.4 | 263.9 | 260.2 | 249.9 |
| ss_cold | 10 | 84.4 | 77.9 | -282.1 | -220.6 |
| ss_cold | 15 | 107.9 | 101.1 | 65.4 | 53.3 |
| ss_cold | 20 | 122.5 | 115.4 | 82.2 | 71.5 |
| sf_cold | 10 | 84.8 | 70.6 | 73.4 | 61.9 |
| sf_cold | 15 | 99.1 | 84.8 | 89.2 | 78.5 |
| sf_cold | 20 | 108.2 | 94.0 | 99.1 | 88.5 |

At ss and -40 C the extracted cell writes more slowly than the schematic.
The wiring adds 1.93 fF to QB (the sum of its coupling capacitances in the extracted netlist), which MN1 must discharge while Q is still rising through MAR and MAW.
With a 10 ns pulse, sample 11 of the extracted cell is found written only at 1.08 V, above a window of WWL levels in which it does not write (Bit-cell benches, section Write pulse).
An earlier version of the deck judged the cell 3 ns after the pulse, when slow cells were still near the middle, and counted two samples as unwritten at 10 ns.
With that deck, removing any one of QB's larger couplings from the netlist (to Q, to VVSS, or to the supplies) let all sixteen samples write, and we have not repeated that test with the 50 ns judge.
A pulse of 15 ns leaves 53.3 mV and one of 20 ns leaves 71.5 mV at mean - 3 sigma, and the write_sweep bench takes 20 ns at every -40 C corner (Bit-cell benches, section Write pulse).
This study runs the sizing study's deck, not that bench.

## Hold leakage

We took the cell's hold current from every supply and line that sits at VDD in hold (VDD, BL, VVSS and WWLb), with WL and WWL at 0, once for each stored state.
The table comes from `python -m oshen_tile.studies.hold_leakage`, one operating point a state and corner, on the schematic and on the extracted netlist.

| Corner | Schematic, Q = 0 (pA) | Schematic, Q = 1 (pA) | Extracted, Q = 0 (pA) | Extracted, Q = 1 (pA) |
|---|---|---|---|---|
| tt | 222.4 | 23.1 | 222.2 | 22.7 |
| ss_cold | 2.9 | 2.8 | 2.9 | 2.7 |
| ff_hot | 45843.3 | 3917.7 | 45841.0 | 3914.5 |
| sf_cold | 6.7 | 6.3 | 6.5 | 6.1 |
| sf_hot | 6045.0 | 691.2 | 6044.3 | 690.0 |
| fs_cold | 31.1 | 22.2 | 30.9 | 22.0 |
| fs_hot | 22544.5 | 799.7 | 22543.5 | 798.5 |

A stored 0 is the worse state, because the two long nMOS MN1 and MAW then each hold 0.8 V across them while off.
By hand, from the off currents at tt and 27 C in Thresholds of the sg13_lv devices, section Results at tt, 27 °C, MN1 and MAW leak 0.6 um x 195 pA/um = 117 pA each and MP2 leaks 0.15 um x 31.7 pA/um = 4.8 pA, 239 pA in all, against 222 pA simulated.
The tile row binds at tt and 27 C only, and 256 cells that all hold 0 draw 56.9 nA, within the 60 nA that the architecture's budget gives the array.
At 222 pA the cell uses 97% of its 230 pA share, so the long nMOS that make writing 1 possible leave little room here.

## What was run and what was not

We ran `make` and `signoff run signoff/tile.toml` on both cells, and the checks above passed.
The device sizes come from schematic runs, described in Bit cell sizing.
We also ran `make cell-studies`, which gave the extracted write check above at three short-form corners with 16 mismatch samples each, and the hold leakage at the seven short-form corners with the nominal models.
The specification rows hsnm and wm1 are measured by the butterfly and write_sweep benches on the extracted cell, and both are met at every short-form corner (Bit-cell benches, section Results).
The planned area of 12 um2 is not met, by the lone cell or by a cell in an array.
