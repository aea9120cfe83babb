# Bit cell sizing

We size the 9T bit cell, bitcell_9t, a cross-coupled pair whose feedback runs through the transmission gate MNP and MNN, with the access pair MAR and MAW and the read driver MDR on a single bitline.
The layout draws one nMOS diffusion chain, `QB|MN1|VSS|MN2|QI|MNN|Q|MAW|X|MAR|BL`, and above it a pMOS chain, `QB|MP1|VDD|MP2|QI|MNP|Q`.
MDR sits on a diffusion of its own.
Only MP2 and MN2 share one straight poly gate, so they must have one length.
The 0.13 um gate of MP1 joins the 0.5 um gate of MN1 through a poly bridge, so those two take lengths of their own, as do the other devices.
The chosen sizes are SIZES in oshen_tile/studies/bitcell_sizing.py, which the layout generator imports.

Every figure here comes from schematic runs of that netlist in ngspice with the sg13_lv corner models and, for the statistics, their mismatch models.
None of them is a run of the extracted cell.
The specification rows, hsnm of at least 26 mV and wm1 above 0, both taken as mean - 3 sigma, are judged later by signoff on the extracted cell, and this note does not judge them.

## Sizes

SG13G2 has one threshold flavour, so we set thresholds by channel length.
In this kit a longer nMOS has a lower threshold, 0.390 V at 0.13 um, 0.279 V at 0.26 um and 0.226 V at 0.5 um at tt, 27 C.
A longer pMOS keeps much the same threshold but leaks less, 31.7 pA/um at 0.13 um against 8.36 pA/um at 0.26 um and 4.46 pA/um at 0.5 um.
These figures come from docs/thresholds.md, made with `python -m oshen_tile.studies.thresholds`.
MN2 and MDR stay at the minimum length, which gives them the high threshold and the least leakage, and MP2 shares the 0.13 um gate of MN2.
MAW, MN1 and MNN are long, so they have the low threshold and are strong.
MAR is at 0.26 um, the length that docs/thresholds.md maps to the paper's regular threshold.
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
| MNN | n | 0.30 | 0.50 | feedback pass | 0.226 | 195 | low Vt, long n, strong |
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
It is a placeholder for the tile's own write pulse width, which the next issue fixes per corner.
hsnm is the least of a sample's four butterfly SNMs, in hold, in row half-select, and in column half-select with BL at 0 and at VDD.
wm1 and wm0 are VDD less the least WWL level that writes a 1 or a 0 into the cell within the pulse.
The level is found by bisection up to 1.5 V and judged after WWL falls and WWLb rises, so the cell must hold the new state with its loop closed.
The first table gives mean - 3 sigma for each corner, and the tables after it give mean, sigma, mean - 3 sigma and the least sample of each figure.
The least margins are both at ss, -40 C, hsnm at 106.6 mV and wm1 at 46.9 mV.
There the row half-select SNM spreads widely, with a sigma of 29.6 mV, and it sets hsnm.

| Corner | Pulse (ns) | hsnm (mV) | Least mode | wm1 (mV) | wm0 (mV) |
|---|---|---|---|---|---|
| tt | 10 | 187.1 | column half-select, BL at VDD | 224.5 | 478.8 |
| ss_cold | 10 | 106.6 | row half-select | 46.9 | 397.5 |
| ff_hot | 10 | 146.1 | column half-select, BL at VDD | 373.2 | 524.5 |
| sf_cold | 10 | 225.8 | row half-select | 66.5 | 421.5 |
| sf_hot | 10 | 182.4 | column half-select, BL at VDD | 262.7 | 479.4 |
| fs_cold | 10 | 168.2 | column half-select, BL at VDD | 220.4 | 478.4 |
| fs_hot | 10 | 127.7 | column half-select, BL at VDD | 417.8 | 543.5 |

### SNM, hold

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 284.5 | 6.0 | 266.3 | 274.0 |
| ss_cold | 10 | 290.0 | 6.7 | 269.8 | 277.2 |
| ff_hot | 10 | 249.8 | 7.1 | 228.4 | 236.9 |
| sf_cold | 10 | 314.8 | 11.3 | 281.0 | 287.3 |
| sf_hot | 10 | 266.5 | 9.5 | 237.9 | 245.5 |
| fs_cold | 10 | 268.8 | 6.3 | 249.8 | 256.7 |
| fs_hot | 10 | 237.0 | 6.1 | 218.8 | 225.4 |

### SNM, row half-select

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 249.0 | 9.2 | 221.4 | 229.4 |
| ss_cold | 10 | 195.3 | 29.6 | 106.6 | 148.7 |
| ff_hot | 10 | 220.1 | 7.6 | 197.4 | 205.1 |
| sf_cold | 10 | 250.1 | 7.7 | 227.1 | 235.6 |
| sf_hot | 10 | 236.0 | 8.0 | 212.0 | 221.2 |
| fs_cold | 10 | 237.9 | 10.1 | 207.7 | 216.3 |
| fs_hot | 10 | 195.3 | 9.1 | 167.9 | 175.3 |

### SNM, column half-select, BL at 0

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 248.3 | 23.8 | 176.7 | 191.4 |
| ss_cold | 10 | 260.0 | 26.9 | 179.4 | 195.2 |
| ff_hot | 10 | 201.9 | 18.8 | 145.4 | 159.5 |
| sf_cold | 10 | 279.7 | 13.2 | 240.0 | 239.0 |
| sf_hot | 10 | 234.9 | 20.3 | 174.0 | 186.1 |
| fs_cold | 10 | 235.4 | 25.9 | 157.8 | 172.5 |
| fs_hot | 10 | 185.7 | 21.6 | 120.9 | 135.9 |

### SNM, column half-select, BL at VDD

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 248.3 | 23.8 | 176.7 | 191.4 |
| ss_cold | 10 | 260.0 | 26.9 | 179.4 | 195.2 |
| ff_hot | 10 | 201.7 | 18.8 | 145.2 | 159.3 |
| sf_cold | 10 | 280.8 | 13.6 | 240.0 | 239.0 |
| sf_hot | 10 | 234.9 | 20.3 | 174.0 | 186.0 |
| fs_cold | 10 | 235.4 | 25.9 | 157.8 | 172.5 |
| fs_hot | 10 | 185.6 | 21.6 | 120.7 | 135.6 |

### hsnm, least of the four

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 238.9 | 17.3 | 187.1 | 191.4 |
| ss_cold | 10 | 195.3 | 29.6 | 106.6 | 148.7 |
| ff_hot | 10 | 201.4 | 18.4 | 146.1 | 159.3 |
| sf_cold | 10 | 249.8 | 8.0 | 225.8 | 235.6 |
| sf_hot | 10 | 229.0 | 15.5 | 182.4 | 186.0 |
| fs_cold | 10 | 225.7 | 19.2 | 168.2 | 172.5 |
| fs_hot | 10 | 181.1 | 17.8 | 127.7 | 135.6 |

### wm1

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 257.5 | 11.0 | 224.5 | 238.6 |
| ss_cold | 10 | 75.3 | 9.5 | 46.9 | 59.5 |
| ff_hot | 10 | 408.3 | 11.7 | 373.2 | 384.7 |
| sf_cold | 10 | 99.4 | 11.0 | 66.5 | 80.0 |
| sf_hot | 10 | 296.6 | 11.3 | 262.7 | 275.2 |
| fs_cold | 10 | 251.3 | 10.3 | 220.4 | 236.8 |
| fs_hot | 10 | 451.2 | 11.1 | 417.8 | 432.0 |

### wm0

| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |
|---|---|---|---|---|---|
| tt | 10 | 494.9 | 5.3 | 478.8 | 486.2 |
| ss_cold | 10 | 419.6 | 7.4 | 397.5 | 409.6 |
| ff_hot | 10 | 540.5 | 5.3 | 524.5 | 533.0 |
| sf_cold | 10 | 437.7 | 5.4 | 421.5 | 428.7 |
| sf_hot | 10 | 495.5 | 5.4 | 479.4 | 487.6 |
| fs_cold | 10 | 495.1 | 5.6 | 478.4 | 486.9 |
| fs_hot | 10 | 559.4 | 5.3 | 543.5 | 552.1 |

Each run took 1.20 CPU-seconds on average and 1.32 at most, for four butterfly modes and two write bisections together.
The tables were made with `python -m oshen_tile.studies.bitcell_sizing --samples 16`.

## Alternatives

Each alternative changes the chosen sizes as its row says and keeps the rest.
We ran every set at the seven corners with the same 16 seeds and the same 10 ns pulse.
The table gives, for each figure, the mean - 3 sigma of the worst corner and names that corner.
The sets are ALTERNATIVES in the module.

The set long_pull_ups holds the previous sizes, with long MP1, MNP and MAR.
It keeps a little more wm1, 53.0 against 46.9 mV at ss, -40 C, but its hsnm falls to 80.6 mV at ff, 125 C against 106.6 mV for the chosen set, and its pMOS row does not leave room for MDR in the new floorplan.
With MAW at 0.26 um as well, in short_access, wm1 falls to -3.2 mV, so the long MAW carries the write of 1.
With MN1 at 0.26 um, in short_pull_down, hsnm rises to 128.8 mV but wm1 falls to -141.4 mV, so the long MN1 is needed to lower the switching point.
Narrowing MAW to 0.3 um, in narrow_access, cuts wm1 to 22.0 mV, and every length at 0.13 um, in all_short, leaves wm1 at -449.9 mV.
Widening MAW to 0.9 um, in wide_write_access, gains on both figures, with wm1 at 61.9 mV and hsnm at 111.7 mV.
These runs do not show whether a 0.9 um MAW fits the nMOS chain within the cell area row, so the chosen set keeps 0.6 um.
These figures are from the table below.

| Set | Change from the chosen sizes | hsnm (mV) | Corner | wm1 (mV) | Corner | wm0 (mV) | Corner |
|---|---|---|---|---|---|---|---|
| chosen | none | 106.6 | ss_cold | 46.9 | ss_cold | 397.5 | ss_cold |
| long_pull_ups | previous sizes, MP1, MNP and MAR at L 0.5 um, MN1 0.45 um and MAW 0.9 um wide | 80.6 | ff_hot | 53.0 | ss_cold | 420.0 | ss_cold |
| short_access | MAW and MAR at L 0.26 um | 101.0 | ss_cold | -3.2 | ss_cold | 348.8 | ss_cold |
| short_pull_down | MN1 at L 0.26 um | 128.8 | ss_cold | -141.4 | ss_cold | 408.4 | ss_cold |
| narrow_access | MAW 0.3 um wide | 100.7 | ss_cold | 22.0 | ss_cold | 359.6 | ss_cold |
| all_short | every L 0.13 um | 100.6 | ss_cold | -449.9 | ss_cold | 264.5 | ss_cold |
| wide_write_access | MAW 0.9 um wide | 111.7 | ss_cold | 61.9 | ss_cold | 416.7 | ss_cold |

The table was made with `python -m oshen_tile.studies.bitcell_sizing --samples 16 --alternatives`.

## What was not run

We did not run the extracted cell, a read access, the cell's leakage or area, the tile's own write pulse widths or a supply other than 0.8 V.
The specification rows wait for signoff on the extracted cell.
