# DC write study

The write margin wm1 is a timed figure.
The write_sweep bench finds, by bisection, the least WWL level at which a write pulse of the tile's own width writes a 1 into a cell that holds 0, and judges the cell after WWL falls and WWLb rises.
The oshen-tile architecture, section Bit cell, does not accept a DC sweep as a measure, because with the pass gate open the held 0 is kept only by off devices.
In this study we put the DC figure beside the timed one on the extracted cell, so that the reason can be read from the numbers.

## Design

We hold the write levels in DC (WL = VDD, WWLb = 0, VVSS = VDD, BL = VDD) and sweep WWL from 0 to 1.5 V in 1 mV steps.
A nodeset of Q = 0 and QB = VDD guides the first operating point, and ngspice releases it once that point has converged, so the first point is a true solution of the circuit.
The study refuses any sweep whose first point does not have Q below QB.
Over all 119 runs, Q at the first point lay between 15 and 96 mV, and QB was never below 0.799 V.
In 19 of these runs, ngspice's dynamic gmin stepping failed on the first point and true gmin stepping converged, and the check passed on all of them.
The flip level is the first WWL at which Q crosses QB, interpolated between steps.
A sweep that never crosses is reported as no flip and gives no DC margin.
The DC margin is VDD less the flip level.
gmin is 1e-15 S, as in the bench, because the default of 1 pS would hold Q about as firmly as the off devices do.

The timed figure comes from the write_sweep bench itself, run on the same netlist.
The bench uses a 20 ns pulse below -20 C and a 10 ns pulse otherwise.

Both figures are taken on Magic's extracted netlist of bitcell_9t at the seven short-form corners, with the nominal models and with the mismatch models at seeds 1 to 16.
Mean - 3 sigma uses the sample standard deviation over the 16 samples.
Both columns use the same seeds, but we compare only their statistics, not the samples one by one.

## Results

The tables come from `PDK_ROOT=/opt/pdk .venv/bin/python -m oshen_tile.studies.dc_write`, run from the repository root at commit f4f6576, whose write_sweep bench judges the cell 50 ns after the pulse.
The flip level and the margins in the first five columns are those of the nominal models, and the last two columns are taken over the 16 samples.

| Corner | Pulse (ns) | DC flip level (V) | DC margin (mV) | Timed wm1 (mV) | DC margin mean - 3 sigma (mV) | Timed wm1 mean - 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 10 | 0.341 | 458.8 | 259.5 | 417.3 | 222.2 |
| ss_cold | 20 | 0.335 | 464.8 | 113.0 | 422.6 | 71.8 |
| ff_hot | 10 | 0.342 | 457.8 | 409.6 | 414.0 | 368.6 |
| sf_cold | 20 | 0.397 | 402.8 | 121.4 | 360.3 | 88.6 |
| sf_hot | 10 | 0.377 | 422.8 | 297.6 | 379.5 | 258.6 |
| fs_cold | 20 | 0.308 | 491.8 | 274.9 | 450.4 | 238.7 |
| fs_hot | 10 | 0.283 | 516.8 | 449.2 | 474.7 | 409.2 |

At every corner the DC margin exceeds the timed one, both with the nominal models and at mean - 3 sigma.
Every sweep flipped, and the bench wrote every cell.

| Corner | Inverter 1 switching point (V) | DC flip level (V) | Timed flip level (V) |
|---|---|---|---|
| tt | 0.308 | 0.341 | 0.541 |
| ss_cold | 0.302 | 0.335 | 0.687 |
| ff_hot | 0.317 | 0.342 | 0.390 |
| sf_cold | 0.354 | 0.397 | 0.679 |
| sf_hot | 0.340 | 0.377 | 0.502 |
| fs_cold | 0.280 | 0.308 | 0.525 |
| fs_hot | 0.263 | 0.283 | 0.351 |

Each run took one thread.
A DC run took 0.3 to 0.4 s of CPU time and a timed run 1.5 to 2.0 s.

## Why the timed figure is the row's figure

With WWL at 0 V, Q sits at 25 to 56 mV with the nominal models.
There the subthreshold current of MNP, a pMOS with its gate at 0 V that passes QI's 0, balances the leakage of MAW from X.
As WWL rises, MAW feeds a node whose only load is the off current of MNP and MNN, so Q follows WWL and stays 30 to 49 mV below it until the flip, as the sweep files show.
The cell flips once Q reaches inverter 1's switching point.
At every corner the DC flip level is that point plus 20 to 43 mV, and across the corners it spreads over only 114 mV; ss and -40 C (0.335 V) comes out no worse than tt (0.341 V).
The DC figure therefore measures inverter 1's switching point and the balance of leakage on Q, not the drive of MAR and MAW.
The pulse adds time.
Within 10 or 20 ns, MAR and MAW in series must charge Q and its wiring while MN1 discharges QB's load, and the cell must then hold with the loop closed.
That needs WWL well above threshold, and the timed flip level moves with the nMOS corner, from 0.351 V at fs_hot to 0.687 V at ss_cold, even though ss_cold has a 20 ns pulse.
The DC margin overstates the timed one by 48 mV at ff_hot and by 352 mV at ss_cold, and it ranks ss_cold among the better corners where the timed figure ranks it worst.
Bit cell layout, section Extracted cell against the schematic, records that at ss and -40 C a 10 ns pulse leaves one of sixteen extracted cells written only at 1.08 V, at a corner where the DC figure claims 423 mV at mean - 3 sigma.
For these reasons the timed figure is the one the row reports.

## What was run and what was not

We ran the study above on the netlist from `signoff extract signoff/tile.toml bitcell_9t`.
The study's test makes one nominal run at tt on the schematic netlist and checks that the DC flip level lies below the timed level.
We did not run the schematic at other corners or with mismatch, or the full form's fifteen corners and 40 samples.
We did not sweep WWL down from a written cell, and we did not make a DC study of writing 0.
The bench also prints wm0, which this study does not report.
