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
| INPUT_P, INPUT_N | 4 each | 2.0 / 0.5 | INP and INN, ABBA on one diffusion |
| INPUT_DUMMY | 2 | 2.0 / 0.5 | gate on VSS, one at each end of the pair |
| LATCH_NP, LATCH_NN | 4 each | 1.0 / 0.5 | cross-coupled nMOS |
| LATCH_PP, LATCH_PN | 2 each | 0.5 / 0.5 | cross-coupled pMOS |
| RESET_* | 1 each | 1.0 / 0.13 | pMOS to VDD on both latch and both drain nodes |
| UNIT_P*, UNIT_N* | 15 each side | 0.28 / 0.2 | trim units |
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
The unit is 0.28 / 0.2 um, drawn as the PCell's dogbone.
A plate must also stay still while the latch decides, because an on unit carries any swing of its plate onto the latch node.
The plates' Metal3 columns therefore lie side by side between the TRIM columns, and no net that switches during a decision runs beside them (section Layout).

## Layout

The cell is 17.44 um wide, the width of its four columns, and 40.8 um tall (711.9 um2 from LVS).
It is mirrored about x = 8.72 um, where INP runs on Metal4 to the top edge.

| y (um) | Block | Contents |
|---|---|---|
| 0 | VSS rail, Metal1 | |
| 0.40 to 6.58 | p+ guard ring on VSS | input pair, dummy, P P N N N N P P, dummy, on one diffusion |
| 7.08 to 24.49 | p+ ring on VSS | latch nMOS and tail, the unit rows (P side left, N side mirrored), the nMOS of the logic |
| 25.49 to 30.67 | n+ ring on VDD, own n-well | reset pMOS and latch pMOS |
| 31.91 to 40.16 | n+ ring on VDD, own n-well | pMOS of the logic |
| 40.56 | VDD rail, Metal1 | |

Each net that leaves its row takes a Metal3 column on slots 0.41 um apart about the axis, and LATCH_P and LATCH_N take mirrored columns with empty slots beside them.
Some slots are fixed, counted from the axis with the P side negative:

| Slot | Net | Reason |
|---|---|---|
| 0 | INP | the muxed line arrives on Metal4 at the axis |
| -7 and -12, 7 and 12 | TRIM0 and TRIM2, TRIM1 and TRIM3 | static, so they shield the plates |
| -8 to -11, 8 to 11 | PLATE_P3 to PLATE_P0, PLATE_N3 to PLATE_N0 | side by side between TRIM columns |
| -14 and 14 | SAE | clear of the tile's Metal4 over DOUT and TRIM either side of its Metal4 pad |
| -16 | DOUT | |

The other ports are labelled on their Metal3 columns inside the cell, so the tile reaches them by Via3.

Our layout check, oshen_tile/checks/guard_ring.py, reads the GDS and runs in `make test` (tests/test_guard_ring.py) and as `make check-guard-ring`.
It extracts the connectivity from GatPoly to Metal5 with KLayout, finds the input gates by the INP and INN labels, and requires:

- a p+ frame (Activ under pSD, outside any n-well) with a hole that holds every input gate, so a gap of one database unit fails,
- contacts along every side of the frame, with no stretch over 1.0 um without one, under Metal1 on the net labelled VSS,
- on every diffusion that an input gate crosses, an outermost gate at each end that is no input and sits on VSS.

Its tests hold a good layout, a rotated one, gaps of 5 nm and 1 nm, a side short of its corner by 5 nm, a side with no contacts, a ring on VDD, a missing dummy on either side, a dummy on a signal net or floating, a pair outside the ring, and a missing or garbled GDS or label, which must exit 2.

## Bench

benches/sense_trim.sp runs a sample in one ngspice run.
It averages every pin's current over 5 ns after 15 ns with SAE low, searches the code from the MSB with both inputs at VREF, bisects the input at the two codes that bracket the search's result over +-150 mV to 0.1 mV, keeps the code with the smaller offset, bisects codes 7, 8, 0 and 15 to 0.5 mV, and times DOUT.
A comparison reads the latch nodes 50 ps before SAE starts to fall, and the side that has fallen further decides, so the decision is the one that the latch has resolved to by then.
SAE is 4 ns wide, and 10 ns at -40 C, where the extracted latch takes longer to settle.
A bracket whose ends give the same decision fails the run, and a narrow bracket about a predicted value is widened to the whole bracket before that.
The resolve run holds the chosen code and fires SAE three times with the same width, at -10, +10 and -10 mV, and DOUT is read after each pulse ends.

| Figure | Meaning |
|---|---|
| offset_mv | residual offset at the chosen code |
| offset_untrimmed_mv | mean of the offsets at codes 7 and 8, the imbalance of zero units |
| trim_code | chosen code |
| trim_reach_half_mv | half the offset span of codes 0 to 7, the three lower bits with the MSB held at 0 |
| trim_reach_mv | half the offset span of codes 0 to 15, the whole bank |
| trim_step_mv | offset step between the two bracketing codes |
| resolve_ns | SAE at 50% to DOUT at 50%, the slower of the two edges |
| output_errors | DOUT reads after SAE falls that differ from the input's sign |
| i_hold_na | half the sum of every pin's hold current, left out when the output latch has not settled |

The output latch is bistable while SAE is low, and the operating point lands on its metastable point.
The hold run therefore waits 15 ns, and at ss and -40 C the latch can still sit near that point, so the hold figure is read at tt only, where the stretch row sense_hold takes it.

trim_reach_half_mv is measured with the MSB's units still on the nodes, which is the load in use but not the load of the trim_msb_dropped fault.
trim_reach_mv is the whole bank's reach, and the fault's own run measures it with the fault's load, so the fault is aimed at the row trim_reach_cold on that figure (section Results).

## Sizing

VREF was fixed at 0.7 V before sizing.
Two bounds set the bank.
With the nearer of the two bracketing codes the residual is at most half a step, and a uniform residual gives 3 sigma = 0.87 steps, so the step may not pass about 10 mV at ff_hot, where it is largest.
At ss_cold, where it is least, the 7.5 steps either side of mid-scale must reach past the untrimmed offset of the outer samples.
On the extracted cell the step at ff_hot is about four times the step at ss_cold, so the range at ss_cold can be no wider than about +-17 mV, and the untrimmed sigma there must stay near 4 mV.

The untrimmed offset is the threshold mismatch of the input pair and of the latch nMOS pair, and the latter reaches the input multiplied.
On the extracted cell without mismatch, a 10 mV rise of LATCH_NP's threshold moves the trip point at code 7 by 12.1 mV at tt, 8.1 mV at ss_cold and 17.7 mV at ff_hot.
At ss_cold the kit's threshold mismatch of 3.9 mV um then gives 2.8 mV for the input pair and 0.81 times 3.9 mV for the latch pair, 4.2 mV together, which is the sigma of the 200 samples below.
The trim acts on the same latch nodes, so its step moves with the corner and with the sizes much as this gain does, and a larger unit or a smaller latch mismatch is what widens the range in units of sigma.
The latch nMOS therefore take four fingers of 1.0 / 0.5 um on each side, four times the area of 2 fingers of 0.5 / 0.5 um, the input pair fingers of 2.0 / 0.5 um, and the unit 0.28 / 0.2 um, whose 0.2 um channel has the lower threshold and stays in inversion further down the latch node's fall.

The gains above and the nominal trip points below come from ngspice runs of our own outside the project, a copy of the bench's comparison bisected to 0.1 mV at each code on the extracted cell without mismatch; the script is not committed.

| Corner | Code 0 (mV) | Code 7 (mV) | Code 8 (mV) | Code 15 (mV) | Step between codes (mV) |
|---|---|---|---|---|---|
| tt | -27.0 | -0.4 | 3.9 | 34.8 | 3.6 to 4.8 |
| ss_cold | -13.9 | 0.2 | 2.6 | 18.0 | 1.9 to 2.4 |
| ff_hot | -50.6 | -1.6 | 6.0 | 67.1 | 6.6 to 9.7 |

Every step is positive, so a higher code raises the offset at every code, and the steps grow toward code 15 because the imbalance weighs more as it grows.
The halved range is smallest at ss_cold, where the fault's row sits.

## Results

These figures come from `signoff run signoff/tile.toml` on the working tree of the commit that mends the trim, before it was committed, at each corner with the rows' samples and sample 0 for the rows without mismatch.
DRC, LVS and extraction were clean in the same run, and it ended SIGNOFF OPEN with only the tile's pattern rows open and the four faults caught.

| Row | Limit | tt (40 samples) | ss_cold (20) | ff_hot (20) |
|---|---|---|---|---|
| offset, offset_cold, offset_hot (abs(mean) + 3 sigma) | 10 mV | 3.86 mV | 1.94 mV | 7.20 mV |
| residual, each sample | | -2.01 to 2.16 mV | -1.06 to 0.99 mV | -3.77 to 3.55 mV |
| untrimmed offset, each sample | | -7.19 to 13.61 mV | -6.09 to 10.45 mV | -9.11 to 18.70 mV |
| reach without the MSB, each sample | | 12.63 to 13.88 mV | 6.68 to 7.51 mV | 23.72 to 25.89 mV |
| trim_reach_cold, reach of the whole bank, each sample | 13 mV or more | | 15.01 to 17.25 mV | |
| trim code | | 4 to 9 | | |
| step between bracketing codes, sample 0 | | 4.32 mV | 2.05 mV | 7.69 mV |
| resolve, sample 0 | | 3.68 ns | 6.27 ns | 3.22 ns |
| sense_output, DOUT reads wrong, sample 0 | 0 | 0 | 0 | 0 |
| hold current, sample 0 | | 0.34 nA | | |

The residual rows hold at every corner, and at ff_hot, where the step is largest, with 2.8 mV to spare.
Every sample's code lies well inside 0 to 15, so the range is no longer spent at any corner.
The wider pulse at -40 C gives the extracted latch time to resolve 10 mV, which it does in 6.3 ns at ss_cold, and sense_output now holds at all three corners.

The trim_msb_dropped fault leaves the three lower bits, whose reach at ss_cold is 6.7 to 7.5 mV, and all but one of seeds 1 to 20 lie within it. A review's run of the fault's layout gave 6.43 mV for offset_cold, which passes.
The fault is therefore aimed at trim_reach_cold, where the same review found at most 8.1 mV in every one of the 20 samples, and the faults check of the run above caught it.
From the clean run's per-sample values, oshen_tile/studies/trim_seeds.py predicts 2.84 mV for offset_cold with the MSB removed, with one of 20 samples beyond the halved reach, and tests/figures/test_trim_range_seeds.py keeps that prediction as a listed miss (plan:miss:trim_seeds_msb_prediction).

Our guard-ring check passes on the drawn cell, and each of the patches guard_ring_removed and input_dummies_removed makes it fail while DRC and LVS still pass, in the same run's faults check.

## Residual over 200 samples

The offset rows take 40 samples at tt and 20 at ss_cold and ff_hot, which hold few of the samples whose untrimmed offset lies past the trim's range.
oshen_tile/studies/trim_residual.py (`make trim-residual`) runs the sense_trim bench itself on the extracted cell over samples 1 to 200 at each of the three corners, with the seeds that signoff gives, and writes each sample's figures to doc/runs/trim_residual.csv with the sha256 of the netlist and of the bench.
tests/figures/test_trim_residual.py refuses that file unless both fingerprints match signoff's extraction and the bench of the same run, and holds |mean| + 3 sigma at each corner against the rows' 10 mV.
A comment or a blank line in either file leaves the fingerprint as it was.
On the working tree of the commit that mends the trim it gave:

| Corner | Samples 1 to 200 (mV) | 1 to 40 | 41 to 80 | 81 to 120 | 121 to 160 | 161 to 200 | Least and greatest (mV) | At code 0 or 15 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.60 | 3.86 | 3.74 | 3.40 | 3.72 | 3.76 | -2.09 to 2.16 | 0 |
| ss_cold | 1.94 | 1.80 | 2.08 | 2.08 | 1.95 | 1.97 | -1.28 to 1.35 | 0 |
| ff_hot | 6.95 | 7.32 | 6.71 | 6.86 | 7.52 | 7.27 | -4.14 to 3.85 | 0 |

Every block of 40 meets 10 mV at every corner, and no sample ends on code 0 or 15.
The untrimmed offset over the 200 samples has a sigma of 5.6 mV at tt, 4.2 mV at ss_cold and 7.9 mV at ff_hot, the codes chosen run from 3 to 10, 2 to 11 and 4 to 9, and at ss_cold the untrimmed offset spans -8.4 to +12.9 mV against a reach of 14.5 to 17.3 mV.
Samples 1 to 40 at tt and 1 to 20 at the other corners are the offset rows' samples, and the study gives the rows' figures for them.
The longest sample took 24.8 CPU-seconds with three other runs on the machine, and the study about three CPU-hours.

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
`make trim-reach` prints the table below, and on the working tree of the commit that mends the trim it gave:

| View | dC (fF) | C (fF) | Id / gm (V) | Hand (mV) | Measured (mV) | Ratio |
|---|---|---|---|---|---|---|
| schematic | 0.4027 | 18.06 | 0.1251 | 19.53 | 28.52 | 1.46 |
| extracted | 0.4027 | 28.43 | 0.1251 | 12.40 | 13.35 | 1.08 |

The extracted node carries 10.4 fF more than the schematic's, which the hand figure turns into the drop from 28.5 to 13.4 mV of reach, so the wiring alone accounts for the weaker extracted trim.
The hand figure lies 7 to 32% below the measured one. It takes Id / gm at the start of the decision, and as the drains fall the input devices leave saturation, their gm / Id falls and the capacitance imbalance weighs more, most of all on the schematic's lighter nodes, whose ratio lies near the band's edge.
tests/test_trim_reach_hand.py makes the schematic comparison in `make test`'s first step, and tests/figures/test_trim_reach_extracted.py makes the extracted one on signoff's own extraction in the third step.


## Weaknesses

- A floating input moves the trip point by far more than the trim's range: at tt on the extracted cell, INP on 25 fF fed through 1 GOhm moved it from -0.39 to +156 mV, and the wider input pair makes this about 40 mV worse than the narrower one did (plan:miss:sense_kickback, design review A11). The bench drives both inputs from ideal sources.
- Near the trip point DOUT can keep the previous decision while the latch nodes have resolved the other way, within 1.5 mV at tt, because the extracted output latch is slow (design review A12). A calibration in use that reads DOUT can land that far from the bench's code.
- At tt the slower DOUT edge comes 3.5 to 3.8 ns into the 4 ns pulse over samples 1 to 20 (design review A13).
- Each comparison starts with the output latch on its metastable point, which moved the trip point by up to 0.37 mV at ff_hot against a start from a rail (design review A14).
- Samples 1 and 2 of sense_trim on the extracted cell took 11.3 and 9.8 CPU-seconds at tt with the machine otherwise idle, against a budget of 10, and samples at ss_cold, where every pulse is 10 ns, take about twice as long (plan:miss:sense_trim_cpu).
- At ss_cold the output latch can sit near its metastable point for over 10 ns after a decision within a mV of the trip point.
