# Sense amplifier

`sense_amp` is a StrongARM latch that compares the muxed read bitline (INP) with VREF (INN).
SAE high turns on the tail, the input pair discharges its drain nodes, and the cross-coupled nMOS and pMOS pairs regenerate the latch nodes LATCH_P and LATCH_N to the rails.
INP above INN discharges LATCH_P first, and DOUT is then 1.
SAE low resets both latch nodes and both drain nodes to VDD through four pMOS.
Two inverters turn a falling latch node into SET or CLEAR, and a NOR latch holds DOUT while both are low, so DOUT keeps the last decision after SAE falls.
The netlist comes from oshen_tile/cells/sense_amp.py and the layout from oshen_tile/cells/sense_amp_layout.py, both from the same device lists.

| Port | Direction | Function |
|---|---|---|
| INP | input | muxed read bitline |
| INN | input | VREF, VDD - 100 mV |
| SAE | input | sense enable, decides on the rising edge |
| TRIM0 to TRIM3 | input | trim code |
| DOUT | output | 1 when INP lies above INN plus the residual offset, held after SAE falls |
| LATCH_P, LATCH_N | output | latch nodes, for the benches only; the tile leaves them open |
| VDD, VSS | supply | 0.8 V and ground |

| Device | Fingers | W / L (um) | Net |
|---|---|---|---|
| TAIL | 2 | 2.0 / 0.13 | SAE to VSS |
| INPUT_P, INPUT_N | 4 each | 1.0 / 0.5 | INP and INN, ABBA on one diffusion |
| INPUT_DUMMY | 2 | 1.0 / 0.5 | gate on VSS, one at each end of the pair |
| LATCH_NP, LATCH_NN | 2 each | 0.5 / 0.5 | cross-coupled nMOS |
| LATCH_PP, LATCH_PN | 2 each | 0.5 / 0.5 | cross-coupled pMOS |
| RESET_* | 1 each | 1.0 / 0.13 | pMOS to VDD on both latch and both drain nodes |
| UNIT_P*, UNIT_N* | 15 each side | 0.15 / 0.13 | trim units |
| SET, CLEAR | inverters | n 0.3, p 0.6 | latch node to the output latch |
| HOLD, HOLD_B | NOR2 | n 0.3, p 0.5 | output latch |
| DOUT | inverter | n 0.5, p 1.0 | output |

The input pair and the latch take L = 0.5 um because the longer channel has the lower threshold in this kit (0.34 V against 0.50 V for an nMOS at ss and -40 C, from the threshold study), and at VDD = 0.8 V the latch regenerates only where the nMOS and pMOS thresholds together stay near VDD.

## Trim bank

Bit i holds 2^i unit nMOS capacitors on each latch node, gate on the node and drain and source on a plate.
Each plate is driven by an inverter: PLATE_Pi is TRIMi inverted and PLATE_Ni is PLATE_Pi inverted.
A plate at VSS leaves its units in inversion, which adds their gate capacitance to the node, and a plate at VDD turns them off.
Code k therefore puts k units on LATCH_P and 15 - k on LATCH_N, an imbalance of 2k - 15 units, and a higher code raises the offset.
The gallery's capbank_4b grounds a plate through a switch and lets an off plate float, and its review (V3) found the float level set by leakage and by past reads.
Every plate here is driven, so no plate floats and the step that sense_trim measures is the step in use.
The unit is the kit's least width, 0.15 / 0.13 um, drawn as the PCell's dogbone.

## Layout

The cell is 17.44 um wide, the width of its four columns, and 43.1 um tall (751.7 um2 from LVS).
It is mirrored about x = 8.72 um, where INP runs on Metal4 to the top edge.

| y (um) | Block | Contents |
|---|---|---|
| 0 | VSS rail, Metal1 | |
| 0.40 to 5.58 | p+ guard ring on VSS | input pair, dummy, P P N N N N P P, dummy, on one diffusion |
| 6.08 to 25.13 | p+ ring on VSS | latch nMOS and tail, the unit rows (P side left, N side mirrored), the nMOS of the logic |
| 26.13 to 31.31 | n+ ring on VDD, own n-well | reset pMOS and latch pMOS |
| 32.55 to 42.44 | n+ ring on VDD, own n-well | pMOS of the logic |
| 42.84 | VDD rail, Metal1 | |

Each net that leaves its row takes a Metal3 column, and LATCH_P and LATCH_N take mirrored columns with empty slots beside them.
The other ports are labelled on their Metal3 columns inside the cell, so the tile reaches them by Via3.

Our layout check, oshen_tile/checks/guard_ring.py, reads the GDS and runs in `make test` (tests/test_guard_ring.py) and as `make check-guard-ring`.
It extracts the connectivity from GatPoly to Metal5 with KLayout, finds the input gates by the INP and INN labels, and requires:

- a p+ frame (Activ under pSD, outside any n-well) with a hole that holds every input gate, so a gap of one database unit fails,
- contacts along every side of the frame, with no stretch over 1.0 um without one, under Metal1 on the net labelled VSS,
- on every diffusion that an input gate crosses, an outermost gate at each end that is no input and sits on VSS.

Its tests hold a good layout, a rotated one, gaps of 5 nm and 1 nm, a side short of its corner by 5 nm, a side with no contacts, a ring on VDD, a missing dummy on either side, a dummy on a signal net or floating, a pair outside the ring, and a missing or garbled GDS or label, which must exit 2.

## Bench

benches/sense_trim.sp runs a sample in one ngspice run.
It averages every pin's current over 5 ns after 15 ns with SAE low, searches the code from the MSB with both inputs at VREF, bisects the input at the two codes that bracket the search's result over +-150 mV to 0.1 mV, keeps the code with the smaller offset, bisects codes 7, 8 and 0 to 0.5 mV, and times DOUT.
A comparison reads the latch nodes 50 ps before SAE starts to fall, and the side that has fallen further decides, so the decision is the one that the latch resolves to and DOUT takes.
SAE is 4 ns wide, and 10 ns at -40 C, where the extracted latch takes longer to settle.
A bracket whose ends give the same decision fails the run, and a narrow bracket about a predicted value is widened to the whole bracket before that.
The resolve run holds the chosen code and fires SAE three times with the same width, at -10, +10 and -10 mV, and DOUT is read after each pulse ends.

| Figure | Meaning |
|---|---|
| offset_mv | residual offset at the chosen code |
| offset_untrimmed_mv | mean of the offsets at codes 7 and 8, the imbalance of zero units |
| trim_code | chosen code |
| trim_reach_half_mv | half the offset span of codes 0 to 7, the three lower bits with the MSB held at 0 |
| trim_step_mv | offset step between the two bracketing codes |
| resolve_ns | SAE at 50% to DOUT at 50%, the slower of the two edges |
| output_errors | DOUT reads after SAE falls that differ from the input's sign |
| i_hold_na | half the sum of every pin's hold current, left out when the output latch has not settled |

The output latch is bistable while SAE is low, and the operating point lands on its metastable point.
The hold run therefore waits 15 ns, and at ss and -40 C the latch can still sit near that point, so the hold figure is read at tt only, where the stretch row sense_hold takes it.

trim_reach_half_mv is measured with the MSB's units still on the nodes, which is the load in use but not the load of the trim_msb_dropped fault.
Removing the MSB pair takes 8 units off each node, so the lower bits' step grows and the true reach without the MSB is larger than this figure.
The trim-seed prediction below is therefore optimistic about catching the fault, and the fault's own run in signoff is what decides.

## Sizing

VREF was fixed at 0.7 V before sizing.
We measured the trim step and the untrimmed offset on the schematic with `signoff sim signoff/tile.toml sense_trim --schematic` on the working tree before the first commit of this cell, and then with our own runs of the same bench (oshen_tile/studies/common.py, run_bench, seeds 1 to 20).

| Attempt | Unit | Corner | Step between bracketing codes (mV) | Untrimmed sigma (mV) | Residual, abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|
| 1 | 0.2 / 0.13 | tt, 40 samples | 5.27 to 9.45 | 15.5 | 5.76 |
| 1 | 0.2 / 0.13 | ss_cold, 19 samples | 2.71 to 5.05 | 10.2 | within 1.5 in every sample; the twentieth failed in the bench's earlier hold run |
| 1 | 0.2 / 0.13 | ff_hot, 20 samples | 10.62 to 16.19 | 23.3 | 11.61 |
| 2 | 0.15 / 0.13 | ss_cold, 20 samples | 2.59 mean | 10.6 | 2.82 |
| 2 | 0.15 / 0.13 | ff_hot, 20 samples | 10.25 mean | 23.8 | 9.73 |

With the nearer of the two bracketing codes the residual is at most half a step, and a uniform residual gives 3 sigma = 0.87 steps, so the step may not pass about 11 mV at the corner where it is largest, ff_hot.
The range is 7.5 steps each way at the corner where the step is smallest, ss_cold, where the first attempt's unit gave 7.5 x 3.1 = 23 mV against an untrimmed offset of up to 21.6 mV.
The step moves by a factor of 3.5 between ss_cold and ff_hot, more than the architecture's first estimate of 0.6 to 1.6 times the tt step, so a 4-bit bank leaves little room at either end.
We took the least unit, the second attempt, which brings ff_hot under 10 mV at the cost of the range at ss_cold.

The nominal steps of the chosen design on the schematic, sample 0 of our own runs:

| Corner | tt | ss_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| step at codes 7 and 8 (mV) | 5.57 | 2.71 | 10.18 | 3.30 | 6.52 | 4.91 | 8.42 |
| mean step, codes 0 to 8 (mV) | 4.86 | 2.47 | 8.82 | 2.89 | 5.80 | 4.44 | 7.99 |
| reach without the MSB (mV) | 16.65 | 8.51 | 30.20 | 9.91 | 19.93 | 15.32 | 27.75 |
| resolve, 10 mV (ns) | 1.92 | 3.18 | 1.80 | 2.09 | 2.24 | 2.21 | 2.02 |

The halved range is smallest at ss_cold, so the trim_msb_dropped fault is aimed at offset_cold.

## Results

These figures come from `signoff sim signoff/tile.toml sense_trim` on the extracted cell, at each corner with the rows' samples, on the working tree of commit 3ffa00c before it was committed. The clean-clone CI run of 3ffa00c (CI ledger) gave the same three offset figures and the same sense_output, sense_step and sense_hold figures.
DRC, LVS and extraction were clean in `signoff run signoff/tile.toml --only drc,lvs,pex` on the same layout.

| Row | Limit | tt (40 samples) | ss_cold (20) | ff_hot (20) |
|---|---|---|---|---|
| offset, offset_cold, offset_hot (abs(mean) + 3 sigma) | 10 mV | 6.33 mV | 5.06 mV | 5.24 mV |
| residual, each sample | | -5.46 to 6.48 mV | -1.87 to 4.36 mV | -2.09 to 5.09 mV |
| untrimmed offset, each sample | | -18.6 to 21.4 mV | -8.9 to 12.0 mV | -18.8 to 31.2 mV |
| reach without the MSB, each sample | | 6.13 to 7.53 mV | 3.49 to 4.38 mV | 10.4 to 12.8 mV |
| trim code | | 0 to 15 | 0 to 15 | 0 to 13 |
| step between bracketing codes, sample 0 | | 1.17 mV | 0.51 mV | 2.64 mV |
| resolve, sample 0 | | 4.66 ns | not measured | 3.09 ns |
| DOUT reads wrong, sample 0 | 0 (stretch) | 0 | 2 of 3 | 0 |
| hold current, sample 0 | | 0.31 nA | | 88.9 nA |

The extracted trim is far weaker than the schematic's: its reach without the MSB at tt is 7 mV against 17 mV, and the step between codes 7 and 8 is 1.2 mV against 5.6 mV.
The extraction gives LATCH_P and LATCH_N 14.09 and 13.90 fF of wiring, because their Metal3 columns run the cell's height from the latch rows to the output logic at the top, and that load dilutes the units' capacitance.
The weaker trim narrows the steps, so the residual rows pass with room at ff_hot, but samples at codes 0 and 15 show that the range is spent at tt and ss_cold, and the residual reaches 6.5 mV there.
The same load makes the amplifier slow: 10 mV resolves in 4.7 ns at tt, and at ss_cold two of the three 4 ns pulses ended with DOUT on the wrong side (plan:miss:sense_output_extracted).
A shorter floorplan with the output logic beside the latch is the next change, and it will move the step back toward the schematic's, so the three offset rows must be run again with it.
One such floorplan was drawn and not kept: it put the reset and latch pMOS just above the pair and SET and CLEAR beside the units, and cut LATCH_P and LATCH_N to 9.01 and 9.15 fF. With it the search never chose a code above 7 at any corner, and offset gave 29.9 mV at tt, 26.4 mV at ss_cold and 35.5 mV at ff_hot in `signoff sim` on the extracted cell, so the MSB had lost its effect there. We have not found why yet.

The trim_msb_dropped fault was tried before it landed, on a patched copy of this tree with `signoff sim` at ss_cold and 20 samples: offset_cold gave 21.8 mV, so the fault fails its row.
From the clean run's per-sample values, oshen_tile/studies/trim_seeds.py predicts 10.8 mV at ss_cold with the MSB removed, with 14 of 20 samples beyond the halved reach.
tests/figures/test_trim_range_seeds.py makes the same prediction from each CI run's values.

Our guard-ring check passes on the drawn cell, and each of the patches guard_ring_removed and input_dummies_removed makes it fail while DRC and LVS still pass, on a patched copy.

## Residual over 200 samples

The offset rows take 40 samples at tt and 20 at ss_cold and ff_hot, which hold few of the samples whose untrimmed offset lies past the trim's range.
oshen_tile/studies/trim_residual.py (`make trim-residual`) runs the sense_trim bench itself on the extracted cell over samples 1 to 200 at each of the three corners, with the seeds that signoff gives, and writes each sample's figures to doc/runs/trim_residual.csv with the sha256 of the netlist and of the bench.
tests/figures/test_trim_residual.py refuses that file unless both fingerprints match signoff's extraction and the bench of the same run, and holds |mean| + 3 sigma at each corner against the rows' 10 mV.
On the working tree of the commit that adds the study it gave:

| Corner | Samples 1 to 200 (mV) | 1 to 40 | 41 to 80 | 81 to 120 | 121 to 160 | 161 to 200 | Least and greatest (mV) | At code 0 or 15 |
|---|---|---|---|---|---|---|---|---|
| tt | 12.90 | 8.54 | 9.12 | 13.92 | 13.08 | 19.39 | -18.86 to 23.91 | 64 |
| ss_cold | 12.13 | 8.12 | 10.49 | 12.02 | 13.11 | 17.38 | -14.25 to 19.23 | 84 |
| ff_hot | 13.78 | 9.46 | 6.65 | 16.62 | 13.16 | 21.32 | -23.99 to 29.19 | 42 |

Every corner misses 10 mV (plan:miss:trim_residual_200), and a third of the samples end on code 0 or 15, because the range is about one untrimmed sigma each way.
The longest sample took 41.5 CPU-seconds, and the study about three CPU-hours.

## Trim reach by hand

When SAE rises, each latch node falls at the current of its input device over the node's capacitance, and the side that falls first wins.
A capacitance C + dC on LATCH_P against C on LATCH_N is balanced by the input at which I_P / (C + dC) = I_N / C, so the offset is (dC / C) times Id / gm of one input device.
Half the span of codes 0 to 7 is 7 units of imbalance, so the hand figure is 7 dC / C x Id / gm.
oshen_tile/studies/trim_reach.py takes each part from a small ngspice run at tt without mismatch:

- dC, the unit's gate charge as its gate falls 20 mV from VDD with its plate at VSS, less the same with its plate at VDD, over 20 mV,
- C, the charge that each latch node gives up as both fall 20 mV from VDD together, at code 7 with SAE high and both inputs at VSS so that no path conducts, over 20 mV, the mean of the two nodes,
- Id / gm of the input pair and its tail with SAE high, both drains at VDD and the inputs 1 mV either side of VREF.

Each charge is taken from ramps of 1 and 2 ns, and twice the first less the second drops any conducted charge.
The measured figure is trim_reach_half_mv of sense_trim at tt, sample 0, on the same netlist.
The comparison fails when measured over hand lies outside 1/1.5 to 1.5, which catches a factor of 2 and a bank wired in the wrong sense.
`make trim-reach` prints the table below, and on the working tree of the commit that adds this section it gave:

| View | dC (fF) | C (fF) | Id / gm (V) | Hand (mV) | Measured (mV) | Ratio |
|---|---|---|---|---|---|---|
| schematic | 0.1019 | 9.05 | 0.1536 | 12.10 | 16.65 | 1.38 |
| extracted | 0.1019 | 19.64 | 0.1536 | 5.58 | 6.79 | 1.22 |

The extracted node carries 10.6 fF more than the schematic's, which the hand figure turns into the drop from 17 to 7 mV of reach, so the wiring alone accounts for the weaker extracted trim.
The hand figure lies 18 to 28% below the measured one in both views. It takes Id / gm at the start of the decision, and as the drains fall the input devices leave saturation, their gm / Id falls and the capacitance imbalance weighs more.
tests/test_trim_reach_hand.py makes the schematic comparison in `make test`'s first step, and tests/figures/test_trim_reach_extracted.py makes the extracted one on signoff's own extraction in the third step.

One more reading bears on the compact floorplan that was not kept. Before we rebuilt the cells for this section, build/extracted still held that floorplan's extraction, and the same study gave C = 14.94 fF there, a hand figure of 7.33 mV and a measured 5.76 mV, a ratio of 0.79.
So that floorplan lost more trim than its node capacitance explains, which points at coupling of the plates or of the drain nodes onto the latch nodes rather than at the load. We have not checked this.

## Weaknesses

- A floating input moves the trip point by far more than the trim's range: at tt, INP on 25 fF fed through 1 GOhm moved it from +2.35 to +124 mV (plan:miss:sense_kickback). The bench drives both inputs from ideal sources.
- A sample of sense_trim on the extracted cell took 16.4 CPU-seconds at tt while other runs shared the machine, against a budget of 10 (plan:miss:sense_trim_cpu).
- At ss_cold the output latch can sit near its metastable point for over 10 ns after a decision within a mV of the trip point.
