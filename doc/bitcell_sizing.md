# Bit cell sizing

We size the 9T bit cell, bitcell_9t, a cross-coupled pair whose feedback runs through the transmission gate MNP and MNN, with the access pair MAR and MAW and the read driver MDR on a single bitline.
The layout draws one nMOS diffusion chain, `QB|MN1|VSS|MN2|QI|MNN|Q|MAW|X|MAR|BL`, and above it a pMOS chain, `QB|MP1|VDD|MP2|QI|MNP|Q`.
MDR sits on a diffusion of its own.
Only MP2 and MN2 share one straight poly gate, so they must have one length.
The 0.13 um gate of MP1 joins the 0.5 um gate of MN1 through a poly bridge, so those two take lengths of their own, as do the other devices.
The chosen sizes are SIZES in oshen_tile/cells/bitcell.py, the layout generator's signed-off set, which this study imports.
The tables of this note are written by oshen_tile/studies/bitcell_sizing.py when it runs, and the text around them is kept.

Every figure here comes from schematic runs of that netlist in ngspice with the sg13_lv corner models and, for the statistics, their mismatch models.
None of them is a run of the extracted cell.
The specification rows, hsnm of at least 26 mV and wm1 above 0, both taken as mean - 3 sigma, are judged later by signoff on the extracted cell, and this note does not judge them.

## Sizes

SG13G2 has one threshold flavour, so we set thresholds by channel length.
In this kit a longer nMOS has a lower threshold, 0.390 V at 0.13 um, 0.279 V at 0.26 um and 0.226 V at 0.5 um at tt, 27 C.
A longer pMOS keeps much the same threshold but leaks less, 31.7 pA/um at 0.13 um against 8.36 pA/um at 0.26 um and 4.46 pA/um at 0.5 um.
These figures come from the note Thresholds of the sg13_lv devices, made with `python -m oshen_tile.studies.thresholds`.
MN2 and MDR stay at the minimum length, which gives them the high threshold and the least leakage, and MP2 shares the 0.13 um gate of MN2.
MAW, MN1 and MNN are long, so they have the low threshold and are strong.
MNN is 0.6 um wide because it shares the Q diffusion with MAW, which is 0.6 um wide, and a narrower MNN beside that wider diffusion broke the kit's 0.07 um poly-to-active rule (Gat.d) at the step.
MAR is at 0.26 um, the length that the same note maps to the paper's regular threshold.
MP1 is at 0.13 um and MNP at 0.26 um.
Longer pull-ups would leak less, but the pMOS row must be short enough to leave room for MDR beside the n-well within the 16 um2 that the cell area row allows.
The cost is small, since a 0.15 um wide pMOS at 0.13 um leaks about 4.8 pA at tt, 27 C against the leakage budget of 230 pA a cell.

| Device | Type | W (um) | L (um) | Role | Vt at tt 27 C (V) | Ioff at tt 27 C (pA/um) | Mapping |
|---|---|---|---|---|---|---|---|
| MP1 | p | 0.15 | 0.13 | inverter 1 pull-up | 0.398 | 31.7 | minimum length |
| MN1 | n | 0.60 | 0.50 | inverter 1 pull-down | 0.226 | 195 | low Vt, long n, strong |
| MP2 | p | 0.15 | 0.13 | inverter 2 pull-up | 0.398 | 31.7 | minimum length |
| MN2 | n | 0.15 | 0.13 | inverter 2 pull-down | 0.390 | 19.1 | high Vt, minimum length |
| MNP | p | 0.15 | 0.26 | feedback pass | 0.381 | 8.36 | longer p, less leakage |
| MNN | n | 0.60 | 0.50 | feedback pass | 0.226 | 195 | low Vt, long n, strong |
| MAR | n | 0.60 | 0.26 | access, read and write | 0.279 | 96.6 | regular Vt |
| MAW | n | 0.60 | 0.50 | access, write only | 0.226 | 195 | low Vt, long n, strong |
| MDR | n | 0.15 | 0.13 | read driver | 0.390 | 19.1 | high Vt, minimum length |

The table was made with `python -m oshen_tile.studies.bitcell_sizing --samples 16`, which runs the threshold bench at tt, 27 C for the Vt and Ioff columns.

## Writing 1

Writing 1 sets the sizes.
The 1 on BL reaches Q through MAR and MAW, two nMOS in series, and they pass it only up to about a threshold below their gates.
The cell flips when Q rises past the switching point of inverter 1 before the pulse ends.
A long MAW passes a higher level to Q, because in this kit the longer nMOS has the lower threshold.
A long and wide MN1 against a short and narrow MP1 lowers the switching point of inverter 1, so a lower level on Q is enough.
The same low switching point narrows the lobe that holds a 0, and the alternatives below show a shorter MN1 gaining hsnm and losing wm1.
Writing 0 pulls Q down through the same pair and keeps a wide margin at every corner.

## Results

We ran the chosen sizes at the seven corners with 16 mismatch samples each, seeds 1 to 16.
The write pulse is 10 ns at every corner.
The tile's write pulse is 20 ns at -40 C and 10 ns at 27 C and 125 C (Bit-cell benches, section Write pulse), so at the cold corners these tables are pessimistic.
On the extracted cell 10 ns is too short at ss and -40 C, where one of the sixteen samples writes only in a window of WWL levels, while 15 ns and 20 ns write them all (Bit cell layout, section Extracted cell against the schematic).
hsnm is the least of a sample's four butterfly SNMs, in hold, in row half-select, and in column half-select with BL at 0 and at VDD.
wm1 and wm0 are VDD less the least WWL level that writes a 1 or a 0 into the cell within the pulse.
The level is found by bisection up to 1.5 V and judged 50 ns after WWL falls and WWLb rises, so the cell must hold the new state with its loop closed.
Before commit f4f6576 the deck judged the cell 3 ns after the pulse, which read slow cells at ss and -40 C as unwritten, and the tables here come from the 50 ns judge.
The first table gives mean - 3 sigma for each corner, and the tables after it give mean, sigma, mean - 3 sigma and the least sample of each figure.
The least hsnm is 125.1 mV at fs, 125 C, and the least wm1 is 70.6 mV at sf, -40 C.
The column half-select sets hsnm at every corner, and its figures with BL at 0 and at VDD lie within 1 mV of each other.
With MNN at 0.3 um wide, the same command had given hsnm 106.6 mV at ss, -40 C, where the row half-select SNM spread with a sigma of 29.6 mV.
With MNN at 0.6 um that sigma is 11.0 mV.

| Corner | Pulse (ns) | hsnm (mV) | Least mode | wm1 (mV) | wm0 (mV) |
|---|---|---|---|---|---|
| tt | 10 | 184.3 | column half-select, BL at VDD | 238.2 | 478.2 |
| ss_cold | 10 | 190.0 | column half-select, BL at VDD | 77.9 | 396.0 |
| ff_hot | 10 | 148.3 | column half-select, BL at VDD | 381.2 | 524.1 |
| sf_cold | 10 | 231.5 | column half-select, BL at VDD | 70.6 | 421.0 |
| sf_hot | 10 | 178.2 | column half-select, BL at VDD | 272.2 | 479.0 |
| fs_cold | 10 | 166.7 | column half-select, BL at VDD | 233.6 | 477.4 |
| fs_hot | 10 | 125.1 | column half-select, BL at VDD | 429.1 | 542.9 |

### SNM, hold

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 284.5 | 6.0 | 266.3 | 274.0 |
| ss_cold | 10 | 290.0 | 6.7 | 269.8 | 277.2 |
| ff_hot | 10 | 249.9 | 7.1 | 228.4 | 236.9 |
| sf_cold | 10 | 314.8 | 11.3 | 281.0 | 287.3 |
| sf_hot | 10 | 266.5 | 9.5 | 237.9 | 245.5 |
| fs_cold | 10 | 268.8 | 6.3 | 249.8 | 256.7 |
| fs_hot | 10 | 237.1 | 6.1 | 218.8 | 225.4 |

### SNM, row half-select

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 259.0 | 7.5 | 236.5 | 241.7 |
| ss_cold | 10 | 252.9 | 11.0 | 220.0 | 231.0 |
| ff_hot | 10 | 224.7 | 7.0 | 203.6 | 210.8 |
| sf_cold | 10 | 277.6 | 11.7 | 242.7 | 260.0 |
| sf_hot | 10 | 245.0 | 8.1 | 220.8 | 229.5 |
| fs_cold | 10 | 244.8 | 8.3 | 219.9 | 225.4 |
| fs_hot | 10 | 204.0 | 7.7 | 180.8 | 185.8 |

### SNM, column half-select, BL at 0

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 248.5 | 23.9 | 176.8 | 191.4 |
| ss_cold | 10 | 260.0 | 26.9 | 179.4 | 195.1 |
| ff_hot | 10 | 204.8 | 18.8 | 148.5 | 161.6 |
| sf_cold | 10 | 287.9 | 17.3 | 235.9 | 239.0 |
| sf_hot | 10 | 235.8 | 20.4 | 174.6 | 186.5 |
| fs_cold | 10 | 235.5 | 25.9 | 157.8 | 172.5 |
| fs_hot | 10 | 187.2 | 21.7 | 122.1 | 136.6 |

### SNM, column half-select, BL at VDD

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 248.5 | 23.9 | 176.8 | 191.4 |
| ss_cold | 10 | 260.0 | 26.9 | 179.4 | 195.1 |
| ff_hot | 10 | 204.7 | 18.8 | 148.3 | 161.4 |
| sf_cold | 10 | 288.8 | 17.9 | 235.1 | 239.0 |
| sf_hot | 10 | 235.7 | 20.4 | 174.5 | 186.4 |
| fs_cold | 10 | 235.5 | 25.9 | 157.8 | 172.5 |
| fs_hot | 10 | 187.1 | 21.7 | 121.9 | 136.4 |

### hsnm, least of the four

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 244.1 | 19.9 | 184.3 | 191.4 |
| ss_cold | 10 | 244.4 | 18.1 | 190.0 | 195.1 |
| ff_hot | 10 | 204.7 | 18.8 | 148.3 | 161.4 |
| sf_cold | 10 | 275.6 | 14.7 | 231.5 | 239.0 |
| sf_hot | 10 | 233.6 | 18.5 | 178.2 | 186.4 |
| fs_cold | 10 | 229.6 | 21.0 | 166.7 | 172.5 |
| fs_hot | 10 | 185.5 | 20.1 | 125.1 | 136.4 |

### wm1

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 269.8 | 10.5 | 238.2 | 251.8 |
| ss_cold | 10 | 105.2 | 9.1 | 77.9 | 84.4 |
| ff_hot | 10 | 416.2 | 11.6 | 381.2 | 392.4 |
| sf_cold | 10 | 105.1 | 11.5 | 70.6 | 84.8 |
| sf_hot | 10 | 306.4 | 11.4 | 272.2 | 284.7 |
| fs_cold | 10 | 262.1 | 9.5 | 233.6 | 247.4 |
| fs_hot | 10 | 461.9 | 10.9 | 429.1 | 442.9 |

### wm0

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 494.2 | 5.3 | 478.2 | 485.4 |
| ss_cold | 10 | 418.1 | 7.4 | 396.0 | 408.2 |
| ff_hot | 10 | 540.2 | 5.4 | 524.1 | 532.7 |
| sf_cold | 10 | 437.1 | 5.4 | 421.0 | 428.3 |
| sf_hot | 10 | 494.9 | 5.3 | 479.0 | 487.3 |
| fs_cold | 10 | 494.3 | 5.6 | 477.4 | 485.8 |
| fs_hot | 10 | 558.7 | 5.3 | 542.9 | 551.3 |

Each run took 4.21 CPU-seconds on average and 7.23 at most, for four butterfly modes and two write bisections together.
The tables were made with `python -m oshen_tile.studies.bitcell_sizing --samples 16`.

## Alternatives

Each alternative changes the chosen sizes as its row says and keeps the rest.
We ran every set at the seven corners with the same 16 seeds and the same 10 ns pulse.
The table gives, for each figure, the mean - 3 sigma of the worst corner and names that corner.
The sets are ALTERNATIVES in the module.

The set long_pull_ups holds the earlier sizes of MP1, MNP, MAR, MN1 and MAW, with long MP1, MNP and MAR, and takes MNN at 0.6 um from the chosen set.
Its wm1 is 55.6 mV at ss, -40 C against 70.6 mV at sf, -40 C for the chosen set, its hsnm falls to 82.3 mV at ff, 125 C against 125.1 mV, and its pMOS row does not leave room for MDR in the new floorplan.
With MAW at 0.26 um like MAR, in short_access, wm1 falls to 20.9 mV, so the long MAW carries the write of 1.
With MN1 at 0.26 um, in short_pull_down, hsnm rises to 133.9 mV but wm1 falls to -529.8 mV, so the long MN1 is needed to lower the switching point.
Narrowing MAW to 0.3 um, in narrow_access, cuts wm1 to 57.8 mV, and every length at 0.13 um, in all_short, leaves wm1 at -754.0 mV.
Widening MAW to 0.9 um, in wide_write_access, gains on both figures, with wm1 at 75.6 mV and hsnm at 127.4 mV.
These runs do not show whether a 0.9 um MAW fits the nMOS chain within the cell area row, so the chosen set keeps 0.6 um.
These figures are from the table below.

| Set | Change from the chosen sizes | hsnm (mV) | Corner | wm1 (mV) | Corner | wm0 (mV) | Corner |
|---|---|---|---|---|---|---|---|
| chosen | none | 125.1 | fs_hot | 70.6 | sf_cold | 396.0 | ss_cold |
| long_pull_ups | previous sizes, MP1, MNP and MAR at L 0.5 um, MN1 0.45 um and MAW 0.9 um wide | 82.3 | ff_hot | 55.6 | ss_cold | 417.9 | ss_cold |
| short_access | MAW and MAR at L 0.26 um | 119.7 | fs_hot | 20.9 | sf_cold | 347.2 | ss_cold |
| short_pull_down | MN1 at L 0.26 um | 133.9 | fs_hot | -529.8 | ss_cold | 406.2 | ss_cold |
| narrow_access | MAW 0.3 um wide | 127.9 | fs_hot | 57.8 | sf_cold | 357.9 | ss_cold |
| all_short | every L 0.13 um | 104.6 | ss_cold | -754.0 | ss_cold | 259.5 | ss_cold |
| wide_write_access | MAW 0.9 um wide | 127.4 | fs_hot | 75.6 | ss_cold | 414.6 | ss_cold |

The table was made with `python -m oshen_tile.studies.bitcell_sizing --samples 16 --alternatives`.

## What was not run

We did not run the extracted cell, a read access, the cell's leakage or area, the tile's own write pulse widths or a supply other than 0.8 V.
The specification rows wait for signoff on the extracted cell.
