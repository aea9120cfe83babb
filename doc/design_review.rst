Review table
============

We follow every review finding on the tile to the test or run that covers it today. R1 to R10 come from Design review of the first plan, and S1 to S5 from its section Review of the second revision. The cases Weak cell read and Calibration VREF were found later, by reading the oshen-tile architecture. The rows Study sets outside the frame and LU.b stricter than the deck are notes that the review of the second revision made beside its findings, and their inputs are kept under tests/cases/review. The row Column word line is the first review's confirmation that WL must run along the row. B1 to B6 come from a review of the bit-cell benches, which ran its own cases on the extracted cell, and carry the severity it gave them. G1 to G8 come from a review of the layout primitives, which drew 38 accepted and 22 refused parameter sets and ran DRC and LVS on them, and it gave no severity. V1 to V8 come from a review of the gallery's benches, which ran broken copies of the cells through them, and carry the severity it gave them. M1 to M8 come from a mutation review of the post scripts under oshen_tile/benches at e5f37a1, which drew 40 single-token mutations with seed 20261225, applied each to a copy and ran the tests that name the module; 32 were caught and these 8 survived, and it gave no severity. D1 to D9 come from an adversarial review of the row and column drivers, which ran its own cases on the schematic; we kept its findings and cases but not a grading, and the rows read not graded. P1 to P6 come from an adversarial review of the bitline periphery's plan, which ran its own cases on the schematic and carry the severity it gave them; P7 is a hand check of ours that misses. D10 is the one survivor of our own mutation runs on the driver benches' post scripts, and D11 a hand check of ours that misses. A1 to A9 come from an adversarial review of the sense amplifier and its sense_trim bench, which ran its own cases on the schematic and carry the severity it gave them. A10 is the residual offset over 200 samples, found once the bench decided on the latch's final state. A11 to A14 come from an adversarial review of the mended sense amplifier, which ran its own cases on the extracted cell and carry the severity it gave them. T1 to T5 come from the section Review of the third revision of Design review of the first plan and carry the severity it gave them. T6 to T14 come from an adversarial review of the assembled tile, which read the tile as built before its fill existed, ran its own cases on the schematic and the GDS, and carry the severity it gave them. T15 comes from a write-and-read run on the extracted tile outside our benches, and was given no severity. The failing cases are given as the reviews state them. Their figures come from the reviewers' own runs and models, and for the two later cases from hand estimates.

The first review listed only the findings it judged serious and graded them no further, so every R row reads serious. The S rows carry the severity that the review of the second revision gave them. The two later cases, the two notes and the confirmation were given no severity, and their rows read not graded. Where no cover exists yet, the row reads not built yet and names the part whose issue will build it. The cell area in R9 comes from ``signoff run signoff/tile.toml``.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1 Pattern ignores read data
     - At ss and -40 C, SAE fires before the bitline has developed and DOUT is wrong, while errors stays 0 because only stored bits are counted.
     - serious
     - errors counts every DOUT bit of every read as well as every stored bit. SAE fires at one fixed delay after WLEN at every corner, stated in the Liberty view. t_wl_sense runs from WL at 50% to DOUT at 50% on a read whose DOUT changes, and bl_swing_mv is printed. A case with SAE fired too early must give errors above 0.
     - Not built yet, tile issue (the pattern bench and its early-SAE case).
   * - R2 Trim window
     - With the range at 3.5 sigma of the untrimmed offset and a plain search, the residual row passes only for a small sigma, and the MSB fault is then caught in under half of the seed sets. The trim step also moves by about 0.6x to 1.6x across corners, which narrows the window further.
     - serious
     - The calibration ends on the nearer bracketing code. The step is measured at every corner first, taken from the residual budget where it is largest, and the range is taken from where it is smallest. The reach without the MSB is measured. The MSB fault is tried with the fixed seeds before it lands, and the trim-seed test predicts the faulted figure of the offset row with the smallest halved range and lists a miss where it cannot exceed 10 mV. The seeds of offset_cold now lie within the halved reach, so the fault is aimed at trim_reach_cold, a row on the whole bank's reach at ss_cold.
     - sense_trim and the offset rows in ``signoff run signoff/tile.toml``, the fault trim_msb_dropped aimed at trim_reach_cold, tests/figures/test_trim_residual.py, and tests/figures/test_trim_range_seeds.py with tests/test_trim_seeds.py (Sense amplifier, sections Sizing and Results). On the mended cell a review's run of the fault's layout left offset_cold at 6.43 mV and trim_reach_cold at 8.1 mV or less in every sample, and the faults check of ``signoff run signoff/tile.toml`` catches it on trim_reach_cold.
   * - R3 DC write margin
     - A DC sweep of WWL flips the cell at 0.3 to 0.4 V at every corner, a margin near 450 mV, while a cell of trial sizing did not write a 1 in a 10 ns pulse at full WWL at ss and -40 C.
     - serious
     - wm1 is the least WWL level, found by bisection, at which a write pulse of the tile's width leaves the cell flipped after the loop closes again. The DC figure is kept as a study.
     - The write_sweep bench (benches/write_sweep.sp) gives wm1 from a timed pulse of 20 ns at -40 C and 10 ns warm, judged after the loop closes, and ``signoff run signoff/tile.toml`` at f4f6576 met the wm1 row at every short-form corner, least 71.8 mV at ss_cold (Bit-cell benches). The DC write study (``make cell-studies``, DC write study) ran the DC sweep beside it: the DC margin is 403 to 517 mV with the nominal models and exceeds the timed one at every corner, by 352 mV at ss_cold. tests/test_dc_write.py holds the DC flip level below the timed one at tt.
   * - R4 Fault caught as an error
     - With MNP and MNN held on, no sample flips by 1.5 V and every sample prints the same clipped value. signoff then raises an error for a statistic over equal samples, which is no catch.
     - serious
     - A cell that does not flip at 1.5 V prints VDD - 1.5 V less the shortfall of Q below inverter 1's switching point. The figure stays negative and moves with mismatch. A test runs the patched cell with samples and asserts negative, unequal values.
     - The [[fault]] write_feedback_kept (tests/faults/write_feedback_kept.patch) was caught by spec:wm1 in ``signoff run signoff/tile.toml`` at f4f6576, with every wm1 negative and all 16 distinct at each corner (Bit-cell benches, section Planted fault). tests/test_write_feedback_fault.py runs the patched cell at tt with seeds 1 to 3 and holds the values negative and unequal. tests/test_write_sweep.py checks the shortfall figure on both sides of the switching point.
   * - R5 Test order
     - The trim-seed test reads the short run's values, but ``make test`` ran pytest before signoff, and signoff empties its folder on every run. On a fresh clone the input is missing, and on a used tree it is stale.
     - serious
     - ``make test`` runs pytest, then signoff, then the tests that read report.json and values.csv, which fail on a missing or stale report.
     - ``make test`` runs pytest on our own code and then ``signoff run signoff/tile.toml``. The third step, the tests of our own figures that read build/signoff/tile/report.json and spec/values.csv and fail on a missing or stale report, returns with the first such test (the trim-seed test of the sense amplifier). Until then R5 is covered only in its order, not by any test. The reader of our own figures (oshen_tile/report.py, tested in tests/test_report_reader.py) refuses a missing or garbled file and marks a stale one. Nothing of ours judges signoff's checks or verdict.
   * - R6 CI budget
     - The plan's own per-run figures summed to about 95 CPU-minutes before build and extraction, over 45 minutes on two cores and near the hard 60. Scaled from the measured array transient, a 16-access pattern on the extracted tile takes 13 to 26 CPU-minutes, near signoff's 30-minute time-out.
     - serious
     - The 0.6 V rows moved to the full form, and the short form has seven corners with 16 samples for the bit cell. Each bench has a CPU budget (the pattern 8 CPU-minutes, under 200 ns simulated, with only its probed nodes saved). A ledger of every CI stage, measured with two cores, is kept and renewed.
     - In part. CI ledger, section Stages, times ``taskset -c 0,1 bash .ci/run`` on a clean clone for the stages built so far, now with the butterfly and write_sweep benches and the write_feedback_kept fault. A butterfly run took at most 0.80 CPU-seconds and a write_sweep run at most 1.37, against budgets of 2 and 4 (Bit-cell benches, section Run time). The sense_trim, pattern and leakage budgets are not built yet, and each issue that adds a bench adds its own.
   * - R7 Gallery cannot be open
     - signoff/primitives.toml has no locked pending rows, so any failing gallery item fails CI, and an analog configuration with no row is an error.
     - serious
     - The gallery joins ``make test`` only once it passes whole, with at least one binding row measured by a bench, and its runs stay under 3 CPU-minutes.
     - ``make test`` runs ``signoff run signoff/primitives.toml`` after the tile's run. At 7860632 it ended in SIGNOFF PASS, with its five binding rows measured by the mirror_ratio and cap_bank benches, and took 38 s of user CPU time (Layout primitives, section Results).
   * - R8 Full form unbudgeted
     - All 15 corners with 40 samples and 15 pattern runs come to many CPU-hours, which no CI run can hold.
     - serious
     - The full form runs by ``make characterise`` (about 90 minutes on eight cores). Its results are committed with their commit under doc/runs/, and a release needs a full-form run on the release commit.
     - Not built yet, characterisation issue. The ``make characterise`` target exists, but the full form has not been run and nothing is committed under doc/runs/.
   * - R9 Latch-up rules and area
     - A lone bit cell without ties breaks LU.b (N+ within 20 um of a substrate tie) and LU.a, and an area budget of exactly 16 um2 left no room for ties or for well overhang in the bounding box.
     - serious
     - The cell carries its own ties, shared with its mirrored neighbour at the edge. We plan 12 um2 for the bounding box over every layer, with shared diffusion and no end dummies.
     - DRC passes for bitcell_9t alone and in bitcell_9t_2x2 in ``signoff run signoff/tile.toml``, and tests/test_bitcell_generator.py::test_layout_places_every_device_and_tap checks that both taps are placed. The same run gives bitcell_9t.area_um2 as 15.718 um2 against the specification's 16 um2 limit, so the 12 um2 plan is missed. Our own LU.b measurement is not built yet, characterisation issue.
   * - R10 Bench start states
     - The column half-select lobe reads high unless BL is set to its worst value. A 256-latch leakage run with no initial state can settle anywhere, while leakage depends on the data.
     - serious
     - The butterfly runs the column half-select with BL at 0 and at VDD. The leakage bench preloads all 0 and all 1 and prints both, so the worse is judged.
     - Butterfly part: benches/butterfly.sp runs the column half-select with BL at 0 and at VDD, and snm_col_mv is the lesser of the two. tests/test_butterfly.py::test_column_figure_is_the_lesser_bitline_case checks the pick in both orders, and in the run at f4f6576 BL at 0 gave the lower SNM in 7 of 112 samples and the same in 30, at most 4.0 mV apart (Bit-cell benches, section Results). Leakage part: benches/leakage.sp preloads every Q to 0 and then to 1 by .ic in one run and prints i_hold_zero_na, i_hold_one_na and the greater as i_hold_na; tests/test_leakage.py checks the pick in both orders, and the leakage row in ``signoff run signoff/tile.toml`` judges the greater (16x16 tile, section Leakage).
   * - S1 Calibration in use is a plain search
     - With both inputs at VREF the tile reads only the offset's sign, so it cannot pick the nearer bracketing code. In the reviewer's quantisation model (untrimmed sigma 20 mV, 40 samples, an 8 mV step) the offset row passes in 99% of seed sets with the nearer code and in 8% with the plain search.
     - high
     - CAL puts a separate level VCAL on the muxed bitlines, and the procedure bisects VCAL at both bracketing codes, as sense_trim does.
     - Not built yet, periphery issue and tile issue, with the procedure in the datasheet.
   * - S2 Tile code check compares nothing
     - The pattern run has nominal amplifiers, whose code is a tie between 7 and 8, so a swapped bank or a doubled step still lands within one code.
     - medium
     - The check imposes VCAL = VREF + 2.5 steps and compares the code with a nominal sense_trim run at the same input, within one code and on the same side of mid-scale, in ``make characterise``.
     - Not built yet, tile issue.
   * - S3 Weak-cell swing clips
     - At ss and -40 C the sampled swing reaches the rail by 4 ns, so mean - 4.26 sigma of the swing gives 781 mV, while a cell at the 4.26 sigma read current gives 360 mV. A VREF set from the former misreads the weak cell.
     - medium
     - The read-current bench extrapolates the current, not the swing, and tests both the weak 0 and the 1 level against VREF with 10 mV each.
     - Not built yet, tile issue (the read-current bench).
   * - S4 VREF chosen after the trim is sized
     - The trim step follows the input overdrive (7.4 mV at 0.75 V against 3.6 mV at 0.55 V at ss and -40 C in a simple StrongARM), so a VREF chosen later can halve the trim range after the offset rows are met.
     - medium
     - VREF is fixed now at VDD - 100 mV within 10 mV. The trim is measured there, and both ends of the tolerance run in ``make characterise``.
     - The sizing part: the step and untrimmed offset at VREF = 0.7 V on the schematic at every short-form corner (Sense amplifier, section Sizing). The tolerance ends: not built yet, characterisation issue.
   * - S5 Passive crossing changes nothing
     - The kit's res and cap corners set only the resistor and MIM models, which no block uses, and extracted wiring has no corner. The crossing would then repeat ss and -40 C, while the wiring (1.93 fF on QB) decides wm1 there.
     - medium
     - The wiring crossing scales extracted C and R by the kit's metal tolerance, or by 20% with that reason where the kit states none, and runs write_sweep at ss and -40 C first.
     - Not built yet, characterisation issue.
   * - Weak cell read
     - A cell whose read current is low under mismatch can leave BL above VREF when SAE fires, so the tile misreads a stored 0 while every row passes. No row covers read current, and bl_swing has no limit. In the case's hand estimate at ss and -40 C, a cell 40% below nominal current drops BL by 90 mV, which leaves it 10 mV above VREF.
     - not graded
     - The tile gets a read-current bench at every short-form corner that extrapolates the cell's read current to 4.26 sigma. Our test fails unless the weak 0 level and the 1 level each lie 10 mV clear of VREF, and the SAE delay is set from it. This case overlaps S3, which fixes how the weak cell's level is taken.
     - Not built yet, tile issue (pending row plan:cell:tile_16x16).
   * - Calibration VREF
     - The amplifier is calibrated with VREF on both inputs, but the tile has no path that puts VREF on the muxed bitline, so the calibration that signoff signs off cannot be done in use. Calibrating at another level leaves a residual of about 9 mV plus half a trim step in the case's hand estimate.
     - not graded
     - This case was found before S1, and the plan now answers it with the CAL input and a separate VCAL level (S1). With CAL high, VCAL drives every muxed bitline with the precharge, column switches and write drivers off, while VREF stays on the other input. The datasheet gives the procedure, and ``make characterise`` checks it once through the tile's pins (S2).
     - Not built yet, periphery issue for the CAL and VCAL path (pending row plan:cell:periphery) and tile issue for the check through the pins.
   * - Study sets outside the frame
     - The sizing study's long_pull_ups set (MAR, MP1 and MNP at 0.5 um long) does not fit the cell's frame, so a study that draws its netlist through the generator cannot run it.
     - not graded
     - The generator refuses a size that its slot cannot hold, and the studies write their netlists through ``bitcell.subckt``, which does not check the frame. MAR at 0.5 um stays a listed miss, because the packed nMOS chain leaves MAR no room.
     - tests/test_bitcell_generator.py::test_size_past_its_slot_is_refused and the listed miss test_long_access_reaches_netlist (plan:miss:bitcell_long_access). The sizing study ran long_pull_ups through ``bitcell.subckt`` (Bit cell sizing, section Alternatives).
   * - LU.b stricter than the deck
     - The specification holds every part of an N+ area outside a well within 20 um of a substrate tie, while the kit's deck passes an area that only touches the 20 um zone, so the deck alone can pass a long N+ strip that the specification refuses.
     - not graded
     - Our own KLayout measurement follows the specification's wording, and keeps a long N+ strip that the deck passes and ours refuses as a test of the difference.
     - Not built yet, characterisation issue (pending row plan:check:latchup_tie_distance).
   * - Column word line
     - The requirement draws WL along the column. A write of 0 then turns on MAR and MAW in every cell of the written column, and each half-selected cell of that column that holds 1 loses it.
     - not graded
     - WL is drawn along the row with WWLb and VVSS, as the oshen-tile architecture gives in its section Bit cell.
     - The column word-line study (``make cell-studies``, Column word line) lost the held 1 with WL along the column at every short-form corner, nominal and 16 of 16 samples, and kept both values with WL along the row. tests/test_column_wordline.py runs the case of tests/cases/column_wordline at tt on the schematic and expects the loss.
   * - B1 Early write judge
     - The write_sweep deck judged the cell 3 ns after the pulse. At ss and -40 C cells left near their switching boundary by the bisection were still near the middle then and counted as unwritten, so wm1 read 58.9 mV at mean - 3 sigma against 72.8 mV with a judge at 300 ns. The error only lowered the figure.
     - medium
     - The deck judges 50 ns after the pulse, where ss and -40 C gives 71.8 mV, every sample there lies at or below its figure at 300 ns by at most 6.23 mV, and no sample of the six other corners moves by more than 0.005 mV. A write_sweep run then takes at most 2.50 CPU-seconds.
     - benches/write_sweep.sp, and the settle-time study ``python -m oshen_tile.studies.write_settle`` (``make bench-studies``) at 60bd745, 16 samples at every short-form corner on the extracted cell (Bit-cell benches, section Write sweep). tests/test_write_settle.py holds the bench's judge at the 50 ns that the study compares.
   * - B2 Write windows in WWL
     - The bisection assumes that a higher WWL level writes at least as well. With a 10 ns pulse at ss and -40 C one sample writes from 0.75 to 0.91 V, fails from 0.92 to 1.07 V and writes again above, so the bisection can land above the window and print a negative figure for a cell that writes at VDD.
     - medium
     - After each bisection the deck runs once at WWL = VDD, and the post script fails the run unless that run writes exactly when the level found lies at or below VDD. The window study scans both write modes from 0 to 1.5 V in 10 mV steps. At the bench's widths it found no window in 112 samples, and at 10 ns at ss and -40 C it found samples 11 and 15 writing 1 only in a window.
     - tests/test_write_sweep.py (test_supply_run_that_agrees_passes, test_supply_run_that_disagrees_raises and test_window_in_the_log_fails_the_run), tests/test_write_window.py, the run at f4f6576, in which every run agreed, and the window study's runs at a679c9a.
   * - B3 Pulse reason from the early judge
     - The stated reason for 20 ns at ss and -40 C, two of sixteen samples unwritten at 10 ns, came from the 3 ns judge and not from the cell.
     - medium
     - The reason now rests on the extracted-write table judged at 50 ns: at 10 ns sample 11 writes only in a window, and 15 and 20 ns leave 53.3 and 71.5 mV. 20 ns is kept for the wiring crossing.
     - Bit-cell benches, section Write pulse, and Bit cell layout, section Extracted cell against the schematic, from ``python -m oshen_tile.studies.extracted_write`` at f4f6576.
   * - B4 Pulse ignores the supply
     - The deck picks the pulse from the temperature alone, so the full form's 0.6 V stretch rows run with the 0.8 V widths. At 0.6 V, ss and 27 C gives wm1 -449.7 mV at mean - 3 sigma with 10 ns and writes with 40 ns, while ss and -40 C does not write even with 100 ns.
     - low
     - The widths are stated to hold at 0.8 V. A width for 0.6 V, and the statement that ss and -40 C cannot be written there, belong to the full characterisation.
     - Not built yet, characterisation issue (the rows hsnm_0v6 and wm1_0v6 of the full form are stretch rows and gate nothing). The 0.6 V figures come from the review's own runs, whose scripts are not kept.
   * - B5 One crossing passes the butterfly
     - The post script failed only curves that never cross. Two inverters of gain 0.5 cross once, hold one state, and still gave two lobes of 133 mV.
     - low
     - The script takes the loop gain at every crossing and fails the run unless one crossing has a loop gain above 1. It passed all 7800 curve pairs of the cell's 0.8 V runs kept on the build machine and refused every mode of the review's runs at 0.15 V and below.
     - tests/test_butterfly.py (test_single_crossing_raises, and test_loop_gain_just_past_one at 0.98 and 1.02).
   * - B6 A count in the bench note
     - The note said that BL at 0 gave the lower column SNM in 37 of 112 samples. It was strictly lower in 7, and equal to the printed 0.001 mV in 30.
     - low
     - The note gives both counts.
     - Bit-cell benches, section Results, from the run at f4f6576.
   * - G1 Odd widths crash
     - A finger of 0.305 um, an odd multiple of 5 nm from 0.3 um up, passed the size checks and then stopped with an off-grid error, because the source strip started at the pin's centre, 152 nm up.
     - not graded
     - The strip starts at the pin's lower edge. The gallery holds array_p_w305.
     - tests/test_primitives.py (test_ring_encloses_everything[array_p_w305] and the other gallery cases), and ``signoff run signoff/primitives.toml`` at 7860632.
   * - G2 Odd ring widths crash
     - A ring 305 nm wide was accepted and then stopped with an off-grid error, because its centre line falls on 2.5 nm.
     - not graded
     - A ring width must be a multiple of 10 nm.
     - tests/test_primitives.py (test_ring_width_keeps_its_centre_line_on_the_grid at 305 and 310 nm).
   * - G3 Unringed cells are open
     - Every primitive drawn without a ring failed LU.a or LU.b and left its body untied in LVS, while B was labelled on the dummy-gate column.
     - not graded
     - Kept as designed. A primitive without a ring is placed inside a cell that ties it, and the note says so.
     - Layout primitives, sections Primitives and Limits of the gallery. No test places an unringed primitive in a cell yet.
   * - G4 Two pMOS rows, two wells
     - A two-row pMOS pair without a ring drew a well per row, over 1 um apart, and LVS found six devices against three.
     - not graded
     - One NWell covers every pMOS row.
     - tests/test_primitives.py (test_rows_of_pmos_share_one_well).
   * - G5 Odd mirrors off centre
     - A mirror with both an odd reference and an odd output count (1:1, 1:3, 1:5 with a reference of 1) put the output's centre up to 2 finger pitches off the reference's.
     - not graded
     - Such a mirror is refused, and a reference of 2 gives a centred one.
     - tests/test_primitives.py (test_mirror_needs_one_even_count_to_share_a_centre, test_mirror_holds_its_ratio_and_centre).
   * - G6 Sizes over the kit maximum
     - Fingers of 12 um and lengths of 12 um were accepted and drawn, past the kit's 10 um maximum.
     - not graded
     - The variant check refuses a finger width or length over the kit's maximum.
     - tests/test_primitives.py (test_sizes_over_the_kit_maximum_are_refused at 10 and just over).
   * - G7 Ring tie outside the ring
     - The Metal2 pad that joins the bulk column to the ring reached 0.1 um below the ring's outer edge.
     - not graded
     - The pad lies along the ring, 0.52 by 0.29 um, inside its Activ.
     - tests/test_primitives.py (test_ring_encloses_everything, every gallery cell).
   * - G8 Dummies on the bank's plates
     - The switch island's end dummies continued bit 0's plate, and the two sides lie in separate rows, so a vertical gradient shifts the balancing code.
     - not graded
     - The bank now draws no dummies, and each bit's switch sits beside its capacitors. The gradient is left to the calibration, which takes it up with the rest of the offset.
     - ``signoff run signoff/primitives.toml`` at 7860632 (rows bank_least_step and bank_dnl). The gradient was not measured.
   * - V1 Mirror blind between IN and OUT
     - With OUT forced to V(IN), an output gate on OUT, every output diode-connected, or IN shorted to OUT through 1 Ohm all gave a ratio error of 0 at every corner, and their 16-sample band matched the good cell.
     - high
     - The mirror benches also hold OUT 0.1 V to either side of V(IN) and bind the output slope to 0 to 60 %/V. The good nMOS mirror gives 37.1 %/V; the three faults gave 165, 1063 and 1.3e7 %/V at tt on the schematic.
     - Rows mirror_output_slope and mirror_p_output_slope in ``signoff run signoff/primitives.toml`` at 4eb4d5b (Layout primitives, section Results). tests/test_mirror_ratio.py, and tests/test_primitive_hand_checks.py (the slope against gds/Id within 2%).
   * - V2 Bank blind to a one-sided bank
     - With NB's switches gated on VSS, or one extra unit always on NA, every binding row passed, since the steps were judged only against their own mean. The extracted bank itself sat 0.58 LSB off centre.
     - high
     - cap_centre_lsb, the imbalance midway between codes 7 and 8 in steps, is bound to within 0.25 LSB at every corner and at mean +- 3 sigma. Each bank net's column lies beside its twin's, which brought the centre to -0.05 LSB. The one-sided bank gave 7.5 LSB and the extra unit 0.74 LSB on the schematic.
     - Rows bank_centre and bank_centre_mismatch at 4eb4d5b. tests/test_cap_bank.py.
   * - V3 Bank step moves with the latch
     - The bench takes small-signal capacitance with the nodes at VDD. With the nodes at 0.4 V the step at tt fell from 1.35 to 0.80 fF, over a fall from 0.8 to 0.4 V it was 1.18 fF, and the off plates float at a level that leakage sets (0.154, 0.419 and 0.002 V at tt, ss_cold and ff_hot), which at ff_hot climbs to 0.21 V over 100 reads.
     - high
     - Kept as stated in Layout primitives, section Limits of the gallery. The sense amplifier's bank drives every plate with an inverter, so no plate floats, and its step in mV is measured on the latch by sense_trim.
     - sense_trim in ``signoff run signoff/tile.toml`` (Sense amplifier, section Trim bank).
   * - V4 Switch resistance unseen
     - A 5 kOhm resistance in series with bit 3's switch passed every row at 100 MHz, and the deck's comment put the on switch's pole near 10 GHz, where the step is in fact 7% lower at 2 GHz and 32% lower at 5 GHz at tt.
     - medium
     - The bench also reads the bank at 2 GHz and binds its least step there to at least 0.5 LSB. The 5 kOhm case gave -2.22 LSB there on the schematic.
     - Row bank_least_step_fast at 4eb4d5b, and the stretch row bank_fast_ratio. tests/test_cap_bank.py.
   * - V5 Junction area counted twice
     - The extracted bank holds 23.4 um2 of n+ source and drain area and 351 um of perimeter against 11.0 um2 and 116 um drawn, and scaling the areas to the drawn ones raised the step at tt by 19%.
     - medium
     - Not mended, since it is in the extraction that signoff runs and makes every bank figure pessimistic. Nothing fails, so no 'tool:' row can be kept, and the note states it.
     - Layout primitives, section Limits of the gallery. No test holds it.
   * - V6 Bank limits redundant and thin
     - A DNL of at most 0.5 already implies a least step of at least 0.5, the largest step, which sets the residual after calibration, had no mismatch row, and the least step at mean - 3 sigma sat at 0.569 against 0.5.
     - medium
     - The row on the least step at every corner is gone, DNL is bound at mean + 3 sigma as well (0.416 LSB), and the least step with mismatch is a stretch row. The DNL limit of 0.5 LSB, a largest step of 1.5 LSB, is ours for the gallery; the sense amplifier takes its own from the residual budget.
     - Rows bank_dnl and bank_dnl_mismatch at 4eb4d5b.
   * - V7 Pair offset at the wrong current
     - The pair bench reads the offset with each half diode-connected at 20 uA, where a StrongARM input pair at the start of evaluation carries 271 uA a half; there the sigma over the same 16 seeds was 7.44 mV against 6.94 mV.
     - low
     - The row's text states the current. The sense amplifier's own offset comes from its trim bench, at the latch's own current.
     - Row pair_offset (stretch) at 4eb4d5b, and the rows offset_untrimmed, offset_untrimmed_cold and offset_untrimmed_hot of sense_trim.
   * - V8 Sizes with no bench
     - mirror_p_1to2, the arrays and pair_p_2d had no bench, the mirror ran at one current with S and B on the rail, and the hand checks ran only at tt.
     - low
     - The pMOS mirror now has a bench of its own (mirror_ratio_p) and three binding rows. The arrays and pair_p_2d stay with DRC, LVS and extraction.
     - Rows mirror_p_ratio, mirror_p_ratio_mismatch and mirror_p_output_slope at 4eb4d5b.
   * - M1 Sense of the held-1 shortfall
     - In figures() of write_sweep.py, the wm0 line's data 0 changed to 1 passed every test, so no test held the sense of the shortfall when a held 1 is not written at the top level.
     - not graded
     - A log in which neither write succeeds gives wm1 from the shortfall of Q below the switching point and wm0 from its excess above it, each 0.8 - 1.5 V less that shortfall.
     - tests/test_write_sweep.py, test_unwritten_cell_in_the_log_counts_its_shortfall (wm0 with Q 0.05 V above the switching point). On the mutated copy it fails.
   * - M2 Data 1 to 2 on the wm1 line
     - In figures() of write_sweep.py, the wm1 line's data 1 changed to 2 passed every test.
     - not graded
     - None, since margin() reads data only as true or false, so every true value takes the same branch and no result can change. The mutation is equivalent.
     - Nothing to cover. On the mutated copy tests/test_write_sweep.py passes, as expected of an equivalent mutation.
   * - M3 Skip of segments that do not cross
     - In lobes() of butterfly.py, ``or`` changed to ``and`` in the skip of segments whose gap does not change sign passed every test, so a steep segment away from the crossing could be taken for one.
     - not graded
     - Two curves whose first five points fall 20.5 times as fast as elsewhere, far from their one crossing, must still raise for a loop gain of at most 0.25, for a steep segment on either inverter.
     - tests/test_butterfly.py, test_steep_segment_away_from_the_crossing_raises (both inverters), which fail on the mutated copy, as test_lobe_cut_at_the_high_end does.
   * - M4 Low end taken from max
     - In lobes() of butterfly.py, ``low = max(...)`` changed to min passed every test, so the square at the low end could come from extrapolating the curve that starts later.
     - not graded
     - Two cases of curves whose diagonal ranges start at different offsets, one with each inverter starting later, with the lobes worked by hand: 0.075 and 0.15 V.
     - tests/test_butterfly.py, test_lobe_cut_at_the_low_end, and test_lobe_cut_at_the_high_end for the same cut at the other end. On the mutated copy both low-end cases fail.
   * - M5 First index of the low end
     - In lobes() of butterfly.py, the first index 0 changed to 1 in ``low = max(...)`` passed every test.
     - not graded
     - As M4, with inverter 1 starting later.
     - tests/test_butterfly.py, test_lobe_cut_at_the_low_end (inverter 1 starts later), which fails on the mutated copy.
   * - M6 Second index of the low end
     - In lobes() of butterfly.py, the second index 0 changed to 1 in ``low = max(...)`` passed every test.
     - not graded
     - As M4, with inverter 2 starting later.
     - tests/test_butterfly.py, test_lobe_cut_at_the_low_end (inverter 2 starts later), which fails on the mutated copy.
   * - M7 Touching curves
     - In lobes() of butterfly.py, ``hold_0 <= 0 or hold_1 <= 0`` with ``<=`` changed to ``<`` passed every test, so curves that touch with a gap of exactly 0 on one side could pass as crossing.
     - not graded
     - Curves that meet only at one end of the sweep, with a gap of exactly 0 there, must raise, with either inverter the one whose output stays at 0.
     - tests/test_butterfly.py, test_curves_that_touch_without_crossing_raise (inverter 1 and inverter 2). Each fails on the copy with the matching side mutated; the review's draw changed one side, and we ran both.
   * - M8 Sweep half a step off
     - In read_sweep() of butterfly.py, ``>`` changed to ``>=`` in the range check passed every test, so a sweep that starts or ends exactly half a step off would be refused.
     - not graded
     - Sweeps in quarter-volt steps with a supply of 0.875 V that start exactly half a step above or below 0, or end exactly half a step short of or past the supply, must pass. test_sweep_end_just_past_half_a_step already held that an end 10 uV beyond half a step fails, on both sides of the supply.
     - tests/test_butterfly.py, test_sweep_exactly_half_a_step_off_passes. The start case fails on the copy with the start's ``>=`` and the end case on the copy with the end's.
   * - D1 Trailing edges unmeasured
     - The benches measured only the edges that open a read or a write, so a driver with a weak pull-up on WWLb or a weak VVSS pull-up passed. On the schematic at tt, WWLb still low for 2 ns into the next write's WWL flips a half-selected cell holding 0.
     - not graded
     - The row bench now runs five steps and prints wl_fall_ns, vvss_fall_ns, vvss_rise_ns and wwlb_rise_ns, and the column bench prints wwl_fall_ns, as stretch rows at every short-form corner. wwlb_rise_ns is 3.1 ns on the extracted driver at ss_cold, which sets the least time WLEN must stay low between a write and the next access.
     - Figures printed by ``signoff run signoff/tile.toml`` (Row and column drivers, Results). The least WLEN low time is judged by the pattern bench: not built yet, tile issue.
   * - D2 WE slower than the select path
     - At ss and -40 C on the schematic, WE to WE_ROW takes 1.36 ns rising and 2.05 ns falling against 0.97 ns from the address to the selected slice, so WE that changes with WLEN lets a write start as a read and VVSS pulse low.
     - not graded
     - WE must lead WLEN by about 0.4 ns or more. This is a setup constraint of the tile, stated in its Liberty view.
     - Not built yet, tile issue (the Liberty view's setup of WE to WLEN).
   * - D3 WWL high level cannot fail
     - WWL drives only gates, so its settled level is VDD within microvolts whatever the pull-up, and wwl_high_mv cannot fail.
     - not graded
     - We keep the figure as the issue defines it. wwl_rise_ns bounds the pull-up, and the level that the write margin meets is the settled one.
     - wwl_high_mv and wwl_rise_ns in ``signoff run signoff/tile.toml`` (Row and column drivers, Results).
   * - D4 Hold current from VSS only
     - i_hold_na reads the current out of the VSS pin, which misses current that leaves the driver through an output into the cells.
     - not graded
     - The benches also print i_supply_na, the current into the VDD pin. The row driver's excess at its VDD pin is the loaded cells' leakage through VVSS15 and WWLb15, which the hold leakage study books to the cell.
     - i_supply_na in both benches, and the section Hold current of Row and column drivers. tests/test_driver_hand_checks.py holds i_hold_na within 1.5 times of the off currents summed by hand.
   * - D5 Decode sampled at the step end
     - decode_errors samples every output 0.1 ns before the next input edge, so a glitch within a step goes unseen.
     - not graded
     - The edge figures cover the loaded row and column. A glitch on an unselected line that flips a cell is judged by the pattern bench.
     - Edge figures in both benches; glitches on unselected lines: not built yet, tile issue (the pattern bench).
   * - D6 WL falls before WWL at the end of a write
     - On the schematic at tt, WL falls while WWL is still high at the end of a write, and Q of the written cell bumps to 0.30 V and recovers. Whether a mismatched cell flips back is not known.
     - not graded
     - The end of a write is judged with mismatch on the cell.
     - Not built yet, tile issue (the pattern bench with mismatch samples).
   * - D7 Decode transient aborts
     - A decode transient left to take 10 ns steps ran into the input edges and aborted with timestep too small.
     - not graded
     - The decode transient takes steps of at most 0.5 ns.
     - The column bench at ss_cold on the extracted driver, which aborted before the change, ran in ``signoff run signoff/tile.toml``.
   * - D8 Margins after extraction
     - The sizes were set on the schematic, and the extracted driver's wiring adds load to every edge.
     - not graded
     - The benches run the extracted driver with extracted cells.
     - ``signoff run signoff/tile.toml`` at every short-form corner (Row and column drivers, Results).
   * - D9 Array offset at the row driver
     - The cell's boundary starts 255 nm left of its origin, so an array placed at x 0 overlaps the row driver.
     - not graded
     - The tile places the array at x 255 nm when it abuts the row driver.
     - tests/test_driver_layout.py, test_row_driver_sits_left_of_the_array_rows, holds the driver's right edge at x 0; oshen_tile/tile.py places the array at x 255 nm, tests/test_tile.py checks the row lines against the row driver's labels, and LVS of tile_16x16 in ``signoff run signoff/tile.toml`` passes.
   * - D10 Crossing at a threshold
     - In crossings() of drive.py, ``v0 < level <= v1`` changed to ``v0 <= level < v1`` passed every test.
     - not graded
     - None: when a sample sits exactly on the threshold and the line goes on rising, both give the same time. They differ only when the line touches the threshold at a sample and turns back, which a simulated edge does not give, and either answer is then defensible, so we hold the mutation equivalent.
     - No test; the mutated copy was run against tests/test_driver_benches.py and passed.
   * - D11 WL rise by hand
     - The hand model of WL's rise, SELECT_B's fall and WL's rise added in quadrature, gives 0.333 ns against the bench's 0.220 ns at tt on the schematic.
     - not graded
     - None yet: WL's inverter sharpens the slower SELECT_B edge, which the quadrature sum does not hold. The same model of WWL's rise falls within the band.
     - tests/test_driver_hand_checks.py, test_wl_rise_matches_hand, listed as plan:miss:driver_wl_rise_hand; test_wwl_rise_matches_hand passes.
   * - P1 CAL hold-off unseen
     - cal_path held WE and WLEN low and PRE_B high through calibration, so netlists with the CAL gating removed from the write enable, the word select or the precharge each passed it, with the write driver's case moving MBL by 598 to 656 mV once exercised.
     - medium
     - While CAL is high the bench now holds PRE_B low and WE and WLEN high, runs the address through every word and toggles DIN, and cal_error is read after the inputs rest. The precharge's hold-off moves no MBL, since the switches are off.
     - cal_path in ``signoff run signoff/tile.toml`` (Bitline periphery, Results); the precharge's hold-off by tests/test_periphery.py, test_precharge_pulls_every_bitline_up_only_with_pre_b_and_cal_low.
   * - P2 Periphery load on the read node
     - On the schematic at tt the periphery nearly triples the load that a reading cell discharges, 27.2 fF against 9.9 fF for the column and precharge alone, and no bench reported it.
     - medium
     - None yet. A first figure, the charge from the precharge's VDD pin over the far end's swing, gave 117 fF at tt on the schematic against 22.4 fF from a ramp on the column alone, because that pin also gives the sixteen precharge devices' own channel charge, so we dropped it. The read-current bench must discharge the column with the periphery's switch, MBL and drains.
     - Not built yet, pattern issue (the read-current bench's load).
   * - P3 Write margin without wire capacitance
     - With 0.8 fF of wire a segment added to the schematic, write_settle at ss_cold rose from 1.66 to 2.08 ns, past 2 ns.
     - medium
     - The signed-off runs use the extracted cells and periphery, whose column load is far above the schematic's. The write path was resized on them: the write enable's NAND3 drives one inverter, the pull-down's gate comes from a NAND2 and an inverter, and the column switches and pull devices grew.
     - bl_write in ``signoff run signoff/tile.toml`` on the extracted cells (Bitline periphery, Results).
   * - P4 Half-selected columns droop the 1 level
     - At ff_hot on the schematic, with BL12 to BL14 pulled to 0 by their own cells, MBL3 holding a 1 fell from 819 to 794 mV in 9 ns, against 823 to 811 mV with them precharged.
     - low
     - The 1-level bench at ff and 125 C must hold this pattern.
     - Not built yet, pattern issue (the weak-cell read bench's 1 level).
   * - P5 Hold current booked to the wrong cell
     - At ff_hot the precharge takes 51 nA at VDD, of which about 41 nA leaves through the bitlines and the write driver's VSS, and with CAL low the VCAL pin sinks 91 nA from the ties.
     - low
     - Each cell's hold current is what leaves at its own VSS pin, and at VCAL for the multiplexer, so nothing is counted twice. The VCAL pin's current is stated in the note; the datasheet and Liberty view must state it too.
     - cal_path's hold figures and the section Hold current of Bitline periphery; the datasheet: not built yet, tile issue.
   * - P6 Late PRE_B fights the write driver
     - PRE_B held low 2 ns into a write of 0 leaves the far end of BL15 at 329 to 578 mV.
     - low
     - PRE_B must rise before WE and WLEN; the Liberty view states the setup.
     - Not built yet, tile issue (the Liberty view).
   * - P7 Precharge by a step model
     - The step model of the precharge, the 50% delay to the precharge gates plus the pMOS charging the column with its gate fully on, gives 0.651 ns against the bench's 1.169 ns at tt on the schematic.
     - not graded
     - None yet: the pMOS charges while its gate still falls, which the step model leaves out. A second run of the gates and one pMOS into the column's capacitance as one capacitor gives 0.806 ns, which misses too and is not analysed yet.
     - tests/test_periphery_hand_checks.py, test_precharge_matches_step_model and test_precharge_matches_lumped_column, listed as plan:miss:precharge_step_hand and plan:miss:precharge_lumped_hand.
   * - A1 Kickback from a floating bitline
     - At tt, sample 5, code 7, INP on 25 fF fed through 1 GOhm moved the trip point from +2.35 mV to +124 mV, because INP fell from 0.700 to 0.498 V within 400 ps of SAE rising while INN stayed stiff. With 25 fF on INN as well it was 0.01 mV.
     - high
     - None yet. The bench drives both inputs from ideal sources, while a read leaves INP floating on the column, and in a calibration through CAL the kickback pulls MBL through the two VCAL switches when SAE fires, so a search through CAL and VCAL does not find the trim code while plan:miss:sense_kickback stands. The fix must present matched impedances to both inputs, or cut the input gate area, or calibrate in the read's own state, and the read-current and pattern benches must show the result.
     - tests/test_sense_trim_bench.py, test_floating_input_keeps_the_trip_point, listed as plan:miss:sense_kickback. Not built yet, tile and pattern issues.
   * - A2 Offset at ff_hot near the limit
     - With the 0.2 / 0.13 um unit, ff_hot gave 11.61 mV over 20 samples with steps of 10.6 to 16.2 mV. With the 0.15 / 0.13 um unit it gave 9.73 mV, 0.27 mV inside the row.
     - high
     - The step at ff_hot is the bound on the unit: with the 0.28 / 0.2 um unit it is 6.6 to 9.7 mV on the extracted cell (Sense amplifier, section Sizing).
     - offset_hot in ``signoff run signoff/tile.toml`` (Sense amplifier, Results), and tests/figures/test_trim_residual.py over samples 1 to 200.
   * - A3 Trim reach at ss_cold about 2 sigma
     - With the 0.15 um unit, ss_cold sample 9 has an untrimmed offset of 23.3 mV, ends on code 0 and keeps 2.97 mV. The halved reach is 8 to 9 mV against an untrimmed sigma of 10.6 mV.
     - medium
     - The step still moves by about four times between ss_cold and ff_hot, so the range is widened in units of sigma by cutting the untrimmed sigma: the latch nMOS take four times the area and the input pair twice (Sense amplifier, section Sizing).
     - offset_cold, trim_reach_cold and the stretch rows offset_untrimmed_cold and trim_reach_half_cold in ``signoff run signoff/tile.toml``, and tests/figures/test_trim_residual.py over samples 1 to 200.
   * - A4 CPU time over 10 s a sample
     - Two runs at a time, the bench of 15:07 took up to 17.3 s a sample at ff_hot and 15.9 s at ss_cold.
     - high
     - The resolve run now takes 50 ps steps and the hold run 0.5 ns steps, and codes 7, 8 and 0 start from a bracket that the step predicts.
     - The CI ledger's sense_trim stage (doc/ci-ledger.md). A sample on the extracted cell still took 16.4 CPU-seconds at tt with other runs on the machine, listed as plan:miss:sense_trim_cpu.
   * - A5 Decision rule against DOUT
     - At ss_cold, sample 0, code 7, the bench's rule (the latch node that has fallen further 0.8 ns after SAE rises) put the trip point at -1.22 mV, and DOUT after SAE falls at +0.58 mV. At ff_hot the gap was 0.42 mV and at tt 0.09 mV.
     - medium
     - Every comparison reads the latch nodes 50 ps before SAE starts to fall, and SAE is 10 ns wide at -40 C, so the decision is the latch's final state. DOUT can still lag it near the trip point (A12).
     - benches/sense_trim.sp in ``signoff run signoff/tile.toml`` and in the residual study.
   * - A6 DOUT mid-rail after a small input at ss_cold
     - At ss_cold, sample 9, a decision at -0.77 mV of offset left DOUT at 0.252 V 10 ns after SAE fell.
     - medium
     - None yet. The bench's hold run now keeps SAE low and leaves the hold current out when DOUT has not settled. The output latch must regenerate faster, or SET and CLEAR must act only once a latch node is well below threshold.
     - Not built yet, tile issue (the pattern's read timing).
   * - A7 Hold current was a settling transient
     - The bench's first hold run, one decision and then 10 ns with SAE low, gave 61.3 nA at tt while the TAIL node still charged. The DC operating point gives 0.34 nA.
     - not graded
     - The hold run keeps SAE low for 20 ns and averages the last 5 ns, which gives 0.34 nA at tt.
     - sense_hold (stretch) in ``signoff run signoff/tile.toml``.
   * - A8 Stuck amplifier refused for the wrong reason
     - With INP's gates on VDD the run was refused for a line printed twice, not for the bracket.
     - low
     - The bench prints the count of failed brackets once and skips the resolve run after a failure, and the post script reads that count first.
     - tests/test_sense_trim_bench.py, test_stuck_amplifier_is_refused.
   * - A9 SAE edge moves the offset
     - At tt, sample 5, code 7, the trip point was 2.35 mV with a 30 ps SAE edge, 2.15 mV with 300 ps and 1.00 mV with 1 ns.
     - low
     - None yet. The pattern bench drives SAE with the edge of its own source, and the Liberty view must state the edge the calibration assumes.
     - Not built yet, tile issue (the Liberty view).
   * - A10 Trim range spent over 200 samples
     - With the latch's final state deciding, samples 1 to 200 gave 12.90, 12.13 and 13.78 mV at tt, ss_cold and ff_hot, and 64, 84 and 42 samples ended on code 0 or 15.
     - high
     - The plates lie between static columns, and the latch nMOS, the input pair and the unit are larger, so the range at ss_cold is about four untrimmed sigma (Sense amplifier, section Sizing).
     - tests/figures/test_trim_residual.py on doc/runs/trim_residual.csv (``make trim-residual``), and the offset rows and trim_reach_cold in ``signoff run signoff/tile.toml``.
   * - A11 Floating bitline with the wider pair
     - On the extracted cell at tt, sample 0, code 7, INP fed through 1 GOhm onto 25 fF moved the trip point from -0.39 mV to +156 mV. On the schematic the 2.0 / 0.5 um pair gave +174.8 mV against +135.5 mV for the 1.0 / 0.5 um pair. With 100 fF the shift was +56 mV and with 400 fF +15.5 mV.
     - high
     - None yet, as A1. The wider pair's gate charge makes the kickback about 40 mV worse. The fix must present matched impedances to both inputs, isolate the pair's gates or calibrate in the read's own state, and a bench must drive INP through the bitline's own source impedance.
     - tests/test_sense_trim_bench.py, test_floating_input_keeps_the_trip_point, listed as plan:miss:sense_kickback. Not built yet, pattern issue.
   * - A12 DOUT lags the latch near the trip point
     - At tt, sample 0, code 7, with the output latch preset by .ic, DOUT tripped at -0.28 mV after a 0 and at -1.74 mV after a 1, while the latch nodes 50 ps before SAE fell tripped at -0.39 mV. The band was 1.42 and 1.60 mV at tt samples 10 and 15, 0.51 mV at ss_cold sample 17 and 0.18 to 0.26 mV at ff_hot.
     - medium
     - None yet. HOLD and HOLD_B carry about 4 fF each from the TRIM2 and TRIM3 columns and about 2 fF from SAE and two plates, so the output latch is slow. They need columns away from SAE and the TRIM columns, or stronger pull-ups, and a check that DOUT follows the latch from either preset.
     - Not built yet. The offset rows read the latch, as the specification asks; a calibration in use that reads DOUT can be 1.5 mV off at tt.
   * - A13 DOUT fall close to the pulse end at tt
     - Over tt samples 1 to 20 of the full bench the fall delay ran 3.46 to 3.83 ns against the 4 ns pulse, and the rise delay 2.36 to 2.80 ns. The delay measures have no upper bound, so an edge after SAE falls is still timed.
     - medium
     - None yet. The output latch of A12 sets the fall delay. The measures need a bound at the pulse's end, or the deck's comment must say that a late edge is timed.
     - sense_resolve (stretch) in ``signoff run signoff/tile.toml``. The bound: not built yet.
   * - A14 Comparisons start from a metastable output latch
     - At ff_hot, sample 0, code 7, the latch read tripped at -1.68 mV from the bench's start, where the output latch sits on its metastable point, at -1.51 mV from DOUT = 0 and at -1.31 mV from DOUT = 1. The spread was 0.06 mV at tt and 0.05 mV at ss_cold.
     - low
     - None yet. The bench should preset the output latch by .ic, or fire a settling pulse before each comparison, as the tile always starts from a rail.
     - Not built yet.
   * - T1 Leakage counted twice
     - Summing the magnitudes of every pin's current counts VSS's return as well, so the all-0 array alone scores 113.8 nA.
     - high
     - i_hold_na is half the sum of the magnitudes of every pin's current, VDD and VSS included.
     - tests/test_leakage.py, the two-pin case in which VDD supplies what VSS returns; the leakage row in ``signoff run signoff/tile.toml``, 70.74 nA against a hand sum of 70.7 nA (16x16 tile, section Leakage).
   * - T2 Early-SAE case cannot fail
     - A delay set from the weak cell still reads a nominal cell correctly at ss and -40 C, so the case gives 0 errors.
     - medium
     - A one-read bench sae_early fires SAE before the nominal cell reaches VREF - 10 mV, with a row of its own.
     - Not built yet, pattern issue.
   * - T3 Read energy loses the amplifiers
     - A hold share with only WLEN low still fires the amplifiers and removes about 40% of the figure.
     - medium
     - The hold share is a cycle with every control pin at its hold level, and the hand sum includes the latch nodes, trim banks and output latches.
     - Not built yet, pattern issue.
   * - T4 Extraction does not see the fill
     - Magic extracts nothing on the filler purpose, while a Metal5 fill grid on the drawing purpose raised BL0 of the 2x2 array by 6.7%.
     - medium
     - The tile note bounds the fill's coupling from a copy with the fill on the drawing purpose and every fill net counted as tied to VSS, and the read-current bench takes the larger load.
     - oshen_tile/studies/fill_coupling.py with tests/test_fill_coupling.py; 16x16 tile, section Fill coupling, worst muxed column 64.36 fF with the fill against 48.64 fF. The read-current bench: not built yet, pattern issue.
   * - T5 Weak-cell check at one VREF
     - The check held the weak 0 below VREF = 0.70 V only, while VREF may lie at 0.69 V.
     - low
     - The weak 0 level plus 10 mV lies below VREF - 10 mV and the 1 level minus 10 mV above VREF + 10 mV.
     - Not built yet, pattern issue.
   * - T6 Density cannot pass
     - The unfilled tile failed nine density rules (Activ 13.7%, Metal5 3.3%), and the kit's filler.py drew nothing on a tile without a seal ring.
     - serious
     - Our own klayout.db fill, oshen_tile/fill.py, on the kit's filler purpose.
     - tests/test_fill.py; DRC of tile_16x16 with density = true in ``signoff run signoff/tile.toml`` (16x16 tile, section Fill).
   * - T7 Weak power grid
     - Each via stack has one cut a level, the tile had 8 TopVia1 cuts, and the column circuits reach the grid only through the spines, about 20 Ohm on VSS and 27 Ohm on VDD, so the precharge's 0.69 mA peak after a read droops their rails by about 20 mV.
     - moderate
     - Each Metal5 strap now meets its TopMetal1 strap through four TopVia1 cuts. Straps over the column circuits, with stacks into their rails, are not drawn, and no bench sees the droop.
     - The read path's drop by hand in 16x16 tile, section Power grid's drop. The column circuits' droop: not built yet, pattern issue (the pattern bench runs the extracted tile from its pins).
   * - T8 Simulation time over budget
     - The reviewer's leakage run on the schematic tile took 18.2 CPU-minutes, and an extracted run was still finding its operating point after 12.75.
     - moderate
     - The bench preloads only Q, runs one tile twice with alterparam and reset, and starts the operating point with gmin stepping.
     - ``signoff sim signoff/tile.toml leakage`` took 99 CPU-seconds with its extraction (16x16 tile, section Leakage), and the CI ledger times the run.
   * - T9 Hold leakage near the array's share
     - On the schematic at tt the tile drew 70.99 nA holding 0 and 19.87 nA holding 1, about 228 pA a cell against the 230 pA share.
     - minor
     - None; the row's 100 nA holds with 29 nA to spare.
     - The leakage row in ``signoff run signoff/tile.toml``, 70.74 nA on the extracted tile.
   * - T10 DOUT couples to TRIM
     - Each DOUT runs beside two TRIM lines with about 12 fF between them, and the TRIM lines couple 4 to 5 fF into the output latch.
     - minor
     - None yet. TRIM is static in a read, so the coupling loads DOUT and does not move the trim; a shield or a wider pitch would remove it.
     - Not built yet, pattern issue (DOUT's edge in the pattern bench).
   * - T11 ADDR0 and ADDR1 couple in the channel
     - The two trunks couple 15.9 fF, about half of each line's wiring.
     - minor
     - None yet; both are driven inputs that settle before WLEN.
     - Not built yet, pattern issue.
   * - T12 Small load differences
     - MBL3 carries 1.7 fF less than the other three, and QB carries 0.08 to 0.17 fF more in the columns with via stacks.
     - minor
     - None; both are within what the benches take from the extraction.
     - 16x16 tile, section Fill coupling, lists each line's load.
   * - T13 A written 1 completes late
     - A written 1 reaches 0.50 V by the end of WLEN on the schematic at tt and completes about 3 ns later.
     - minor
     - The pattern bench must leave that time before the next access.
     - Not built yet, pattern issue.
   * - T14 Tile note incomplete
     - The note lacked the RC figures, the grid's drop, the fill's reason and coupling bound, and the statement that signoff does not run antenna rules.
     - minor
     - The note now has each, and plan:check:antenna stands in signoff/pending.
     - 16x16 tile, sections Fill, Fill coupling, Power grid's drop and Line RC.
   * - T15 Mirrored bitlines couple
     - A 1 reads as 0 when the pair's other bitline discharges in the same read; BL0 and BL1 couple 15.22 of BL0's 24.92 fF.
     - not graded
     - None yet; the pair's bitlines need space or a shield.
     - Not built yet, pattern issue (tile:spec:pattern).

