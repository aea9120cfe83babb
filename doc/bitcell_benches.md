# Bit-cell benches

Two benches sign off bitcell_9t on Magic's extracted netlist, at the seven corners of the short form with 16 mismatch samples each.
`butterfly` gives the half-selected hold SNM (row hsnm) and `write_sweep` the timed write margin (row wm1).
Both are plain ngspice decks in benches/, fed from {vdd}, and each has a post script in oshen_tile/benches that reads what the deck wrote and prints the figures.
signoff runs the post scripts with the machine's python3, so they use the standard library alone.

| Bench | Deck | Post script | Figures |
|---|---|---|---|
| butterfly | benches/butterfly.sp | `python3 -m oshen_tile.benches.butterfly` | hsnm_mv, snm_hold_mv, snm_row_mv, snm_col_mv, snm_col_bl0_mv, snm_col_bl1_mv |
| write_sweep | benches/write_sweep.sp | `python3 -m oshen_tile.benches.write_sweep` | wm1_mv, wm0_mv, pulse_ns, trip_mv |

## Butterfly

The deck forces Q through a resistor of 1 mOhm and sweeps it from 0 to VDD in 2 mV steps while it reads QB, and then forces QB and reads Q.
The forcing resistor of the other node is set to 1e15 Ohm, and gmin is 1e-15 S, so that neither holds a node that only off devices hold.
It repeats this in four modes.

| Mode | WL | WWLb | VVSS | WWL | BL |
|---|---|---|---|---|---|
| hold | 0 | VDD | VDD | 0 | VDD |
| row half-select | VDD | 0 | VDD | 0 | VDD |
| column half-select, BL at 0 | 0 | VDD | VDD | VDD | 0 |
| column half-select, BL at VDD | 0 | VDD | VDD | VDD | VDD |

The post script takes each mode's largest square from its two curves.
On every line Q - QB = c, the side of the square between the curves is their distance in Q there, so the script walks both curves along c and takes the greatest distance on each side of the crossing.
The curves are straight between sweep points, so the distance is straight in c between the points of either curve, and its greatest value lies on one of them, where the script evaluates it.
A mode's SNM is the lesser of its two lobes, snm_col_mv is the lesser of the two BL cases, and hsnm_mv is the least of hold, row and column.
A missing or garbled sweep, a sweep that does not run from 0 to VDD, a curve that rises, or a pair of curves that do not cross fails the run.
Two curves can also cross only once and still leave a positive gap on both sides, for example two inverters of gain 0.5, which hold one state.
The script therefore takes the loop gain, the product of the two curves' slopes, at every crossing, and fails the run unless one crossing is unstable, with a loop gain above 1.
The check passed for all 7800 curve pairs of the cell's 0.8 V runs kept on the build machine, from signoff, the studies and the review, and it refused every mode of the review's runs at a supply of 0.15 V and below.

## Write sweep

Every line moves on one shared pulse with 0.1 ns edges, starting at 1 ns.
A switch holds Q for the first 0.5 ns and then opens.
During the pulse WL is at VDD, WWLb at 0, VVSS at VDD and BL at the data, and WWL goes to the level under test.
After the pulse every line returns to hold, and the cell is judged 50 ns later, when WWL has fallen and WWLb has risen, so the new state must stand with the loop closed.
The bisection leaves the cell close to its switching boundary, where it resolves slowly.
The settle-time study (`make bench-studies`, `python -m oshen_tile.studies.write_settle`) runs the bench with its judge 3, 50 and 300 ns after the pulse, on the extracted cell with 16 samples at every short-form corner.
At ss and -40 C a judge 3 ns after the pulse reads cells that are still near the middle as unwritten.
The table is its run at 60bd745, with every figure in mV.

| Corner | Pulse (ns) | wm1 at 3 ns | wm1 at 50 ns | wm1 at 300 ns | Largest change of a sample, 50 to 300 ns | wm0 at 50 ns |
|---|---|---|---|---|---|---|
| tt | 10 | 222.2 | 222.2 | 222.2 | 0.00 | 469.1 |
| ss_cold | 20 | 58.9 | 71.8 | 72.8 | 6.23 | 410.4 |
| ff_hot | 10 | 368.6 | 368.6 | 368.6 | 0.00 | 515.4 |
| sf_cold | 20 | 88.7 | 88.6 | 88.6 | 0.00 | 422.7 |
| sf_hot | 10 | 258.6 | 258.6 | 258.6 | 0.00 | 469.8 |
| fs_cold | 20 | 238.8 | 238.7 | 238.7 | 0.00 | 482.5 |
| fs_hot | 10 | 409.2 | 409.2 | 409.2 | 0.00 | 533.5 |

wm1 and wm0 are mean - 3 sigma, and the change is the larger of wm1's and wm0's.
At ss and -40 C every sample's wm1 at 50 ns lies at or below its figure at 300 ns, by at most 6.23 mV (sample 12), and wm0 moves by at most 0.37 mV, so the 50 ns judge can only understate the margin.
At the other six corners no sample moves by more than 0.005 mV between 50 and 300 ns.
The longest write_sweep run at 50 ns took 2.50 CPU-seconds, with six runs sharing the machine.

For wm1 the cell holds 0 and BL is at VDD.
The deck first tries WWL at 1.5 V, the lv devices' rated maximum, and if the cell flips it bisects 12 times between 0 and 1.5 V, to 0.37 mV.
wm1_mv is VDD less the least level that flips the cell.
A cell that does not flip at 1.5 V gives VDD - 1.5 V less the shortfall of Q below inverter 1's switching point at the end of that pulse, so the figure stays negative and moves with mismatch.
The switching point (trip_mv) comes from a DC sweep of Q in hold in the same run.
wm0_mv is found the same way for writing 0 into a cell that holds 1, with BL at 0.
After each bisection the deck runs once more with WWL at VDD, and the post script fails the run unless that run writes exactly when the level found lies at or below VDD.
The bisection assumes that a higher level writes at least as well, and a cell that writes only in a window of levels would break it.
The window study (`make bench-studies`, `python -m oshen_tile.studies.write_window`) runs the bench's deck with the bisection replaced by a scan of WWL from 0 to 1.5 V in 10 mV steps, for both write modes, on the extracted cell with 16 samples.
In its run at a679c9a, at the widths below no sample at any of the seven corners wrote in a window, and the least writing level of the scan lay -0.27 to 9.88 mV above the bench's bisection level, within one scan step and the bisection's 0.37 mV.
With a 10 ns pulse at ss and -40 C (`--corners ss_cold --pulse 10`) two samples wrote 1 only in a window, as the table gives, and writing 0 had no window.
The longest scan took 14.2 CPU-seconds.

| Corner | Pulse (ns) | Sample | wm1 writes at WWL (V) | wm0 writes at WWL (V) |
|---|---|---|---|---|
| ss_cold | 10 | 11 | 0.75 to 0.90, 1.08 to 1.50 | 0.39 to 1.50 |
| ss_cold | 10 | 15 | 0.76 to 0.97, 1.02 to 1.50 | 0.40 to 1.50 |

The transient's largest step is 200 ps.
At ss and -40 C with the nominal models, 50, 100 and 200 ps gave the same two levels to 0.1 mV, while 500 ps moved wm1 by one bisection step.

## Write pulse

The tile's write pulse is the width of WLEN during a write, timed outside the tile.
signoff gives a deck its temperature but not its corner, so the deck takes the pulse from the temperature.
The widths hold at 0.8 V only.

| Corner | Pulse (ns) | Reason |
|---|---|---|
| tt | 10 | wm1 222 mV at mean - 3 sigma with 10 ns |
| ss_cold | 20 | at 10 ns one sample writes only in a window of WWL levels; 15 ns leaves 53.3 mV and 20 ns 71.5 mV, kept for the wiring crossing |
| ff_hot | 10 | 368 mV with 10 ns |
| sf_cold | 20 | every -40 C corner takes the ss width |
| sf_hot | 10 | 259 mV with 10 ns |
| fs_cold | 20 | every -40 C corner takes the ss width |
| fs_hot | 10 | 409 mV with 10 ns |

The table below, wm1 mean - 3 sigma over 16 samples on the extracted cell, is the ground for these widths.
It comes from `python -m oshen_tile.studies.extracted_write --corners tt ss_cold ff_hot sf_cold sf_hot fs_cold fs_hot --pulses 5 10 15 20` at commit f4f6576, which runs the sizing study's deck, judged 50 ns after the pulse as the bench is, on the netlist of `signoff extract signoff/tile.toml bitcell_9t`.
That deck has no run at VDD after its bisection.

| Corner | 5 ns (mV) | 10 ns (mV) | 15 ns (mV) | 20 ns (mV) |
|---|---|---|---|---|
| tt | 188.4 | 221.7 | 238.6 | 249.9 |
| ss_cold | -742.3 | -220.6 | 53.3 | 71.5 |
| ff_hot | 337.0 | 368.3 | 382.5 | 390.6 |
| sf_cold | 8.2 | 61.9 | 78.5 | 88.5 |
| sf_hot | 219.5 | 258.5 | 278.5 | 291.6 |
| fs_cold | 175.3 | 211.5 | 228.2 | 238.6 |
| fs_hot | 372.3 | 408.8 | 426.2 | 436.8 |

At ss and -40 C, MN1 must pull QB down through its wiring load while Q rises through MAR and MAW in series.
With 10 ns sample 11 there gives -282.1 mV, because its bisection ends at 1.08 V, above a window of levels in which the cell does not write.
It is one of the two samples that the window study of the section Write sweep finds writing only from 0.75 to 0.90 V and from 1.08 V up.
The bench's run at VDD would fail such a run rather than print it, and at 20 ns, the bench's width, the window study found no window.
We did not scan 15 ns.
The read's WL-to-output budget at the same corner is also 20 ns.

## Results

The tables come from `signoff run signoff/tile.toml` at commit f4f6576, which ended SIGNOFF OPEN with both rows met.
Mean, sigma and the least sample are taken from the per-sample figures of that run (build/signoff/tile/spec), and mean - 3 sigma is the row's figure.

| Corner | hsnm mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) | Least mode (samples) |
|---|---|---|---|---|---|
| tt | 246.7 | 17.0 | 195.6 | 210.4 | row 8, column 8 |
| ss_cold | 250.1 | 16.0 | 202.2 | 213.7 | row 12, column 4 |
| ff_hot | 205.5 | 13.9 | 163.7 | 182.5 | column 15, row 1 |
| sf_cold | 283.3 | 14.5 | 239.9 | 254.0 | row 13, column 3 |
| sf_hot | 236.6 | 13.9 | 194.9 | 209.3 | column 10, row 6 |
| fs_cold | 232.7 | 17.6 | 179.7 | 192.4 | row 8, column 8 |
| fs_hot | 187.7 | 16.5 | 138.2 | 156.9 | column 14, row 2 |

| Corner | Pulse (ns) | wm1 mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) | wm0 mean - 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 10 | 258.0 | 11.9 | 222.2 | 232.4 | 469.1 |
| ss_cold | 20 | 110.5 | 12.9 | 71.8 | 82.6 | 410.4 |
| ff_hot | 10 | 408.6 | 13.3 | 368.6 | 383.6 | 515.4 |
| sf_cold | 20 | 120.8 | 10.7 | 88.6 | 99.4 | 422.7 |
| sf_hot | 10 | 296.1 | 12.5 | 258.6 | 272.3 | 469.8 |
| fs_cold | 20 | 273.2 | 11.5 | 238.7 | 246.3 | 482.5 |
| fs_hot | 10 | 447.2 | 12.7 | 409.2 | 421.3 | 533.5 |

The least hsnm is 138.2 mV at fs and 125 C against the limit of 26 mV, and the least wm1 is 71.8 mV at ss and -40 C against 0.001 mV.
The hold SNM is never the least mode.
The two BL cases of the column half-select differ by at most 4.0 mV in any sample. BL at 0 gave the lower SNM in 7 of the 112 samples, all at sf and -40 C, and the same to the printed 0.001 mV in 30.
MAR is off in that mode, so BL reaches X only through MAR's off current.

## Cross-checks

- The SNM arithmetic is checked against a hand calculation on straight-line inverter curves in tests/test_butterfly.py. With the curves falling from VDD at a1 to 0 at b1 and from a2 to b2, gain k, the lobe that holds Q at 0 has the side a1 + (VDD - a1 - b2) / (k + 1). The curves (0.2, 0.4) against (0.3, 0.5) give 0.22 and 0.32 V, and the script gives the same to 1 nV in both orders.
- The sizing study's deck forces its nodes with switches and writes its bisection from Python, apart from the benches. On the schematic at tt with the nominal models, it gives hsnm 248.39 mV against the bench's 248.39 mV and wm1 274.49 mV against 274.85 mV (tests/test_bench_second_simulation.py, which holds them within 0.5 and 2 mV).
- Our runner for the benches outside signoff (`common.run_bench`) gave the figures that signoff printed for ss_cold sample 1 of the extracted cell, to the last printed digit.
- The DC write study puts the DC flip point beside the timed figure (DC write study).

## Run time

One run of each deck took the CPU times below, measured with `common.run_bench` on the extracted cell at f4f6576, samples 1 and 2 at every short-form corner, one thread each, while another study ran on four other cores.

| Bench | Least (s) | Greatest (s) | Budget (s) |
|---|---|---|---|
| butterfly | 0.42 | 0.83 | 2 |
| write_sweep | 1.18 | 2.12 | 4 |

A whole `signoff run signoff/tile.toml` holds 224 bench runs and the fault's 112, and the CI ledger gives its time on two cores.

## Planted fault

tests/faults/write_feedback_kept.patch ties the gate of MNP to VSS and the gate of MNN to VVSS in the generator, in layout and netlist together.
MNP is then always on and MNN is on except in the row being read, so the feedback pass gate stays closed during a write.
Its first lines say that it is a deliberate test bug.
With the patch applied, `signoff run signoff/tile.toml --only drc,lvs` passed DRC and LVS on bitcell_9t and bitcell_9t_2x2.

In the run at f4f6576, signoff planted the fault in a copy, rebuilt it with `make layouts`, and reported it caught by spec:wm1.
Every sample of every corner gave a negative and distinct wm1.

| Corner | Least wm1 (mV) | Greatest wm1 (mV) | Mean - 3 sigma (mV) | Samples that flipped below 1.5 V |
|---|---|---|---|---|
| tt | -819.6 | -780.7 | -834.2 | 0 |
| ss_cold | -836.8 | -797.3 | -855.5 | 0 |
| ff_hot | -788.1 | -584.6 | -933.2 | 6 |
| sf_cold | -886.1 | -845.5 | -901.7 | 0 |
| sf_hot | -837.0 | -798.7 | -851.0 | 0 |
| fs_cold | -794.5 | -755.8 | -810.0 | 0 |
| fs_hot | -618.0 | -141.9 | -777.2 | 16 |

Where no sample flips, the figure is VDD - 1.5 V less Q's shortfall, so it still spreads with mismatch.
tests/test_write_feedback_fault.py applies the patch to a copy of the generator and runs the bench on its schematic netlist at tt with seeds 1 to 3, and holds the three wm1 values negative and unequal.

## What was run and what was not

We ran `signoff run signoff/tile.toml` at f4f6576, the extracted-write study at four pulse widths, the CPU measurement above, and the tests named here.
The full form (`make characterise`) has not been run, so its hsnm and wm1 rows stay pending.
The wiring crossing of the studies has not been run, and ss and -40 C, with 71.8 mV, is the corner it must check first.
wm0 is printed and has no row.
