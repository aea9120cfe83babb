# Layout primitives

The primitives are drawn from the sg13_lv templates that the cutter takes from the kit's PCells, one finger a template, on the placement grid of oshen_tile/tech.
Each primitive is a Primitive (oshen_tile/primitives), whose `generate(templates)` returns the laygo2 design and the SPICE subcircuit together, and whose `variants()` names the templates it needs, so the build step cuts them.
Both views come from one list of fingers, so a change reaches the layout and the netlist at once.

## Rows

A row holds islands of fingers side by side, 0.21 um apart (Act.b).
Within an island neighbouring fingers share their source or drain contact, so the fingers are placed one contact pitch apart and their diffusions merge.
Contacts alternate between the common source and a drain, and two fingers meet on a drain only when they belong to one device, so a multi-device diffusion is built of units of two fingers about a shared drain.
Dummy fingers end each island with their gate on the bulk net, which holds them off, and both their contacts on the net of the contact they continue, so they are shorted.
The schematic lists them too, so LVS matches them as devices and the simulated netlist loads the end contacts as the layout does.
Islands of different templates may share a row, and the row's tracks then start above the tallest of them.

| Level | Runs | Carries |
|---|---|---|
| Metal1 | vertical, one strip a contact or gate | each source and drain strip up to its track, each gate pad down to its track |
| Metal2 | horizontal, 0.41 um pitch | one track a net: sources and drains above the row, gates and the dummy gates below |
| Metal3 | vertical, left of the rows | one column a net, joining that net's tracks over every row; the port labels |

Every gate is contacted 0.3 um below the active, where its Metal1 pad keeps 0.18 um (M1.b) from the source and drain strips at the corner as well.
The short pitch of L = 0.13 um, W >= 0.3 um fingers leaves only 95 nm along x there.
A finger under 0.3 um is drawn as the PCell's dogbone, and a strip of gate poly joins its gate to the pad.
One NWell covers every pMOS row, so rows drawn apart share a well.

A diode connection needs no wire of its own, since the net's gate track and drain track meet on its column.
A net that no port names and that stays within one row gets no column, and its track runs only between its own vias, which keeps its load small.

## Primitives

| Primitive | Call | Ports | Refuses |
|---|---|---|---|
| transistor array | `transistor_array(name, kind, width, length, fingers, devices, dummies, shared)` | D G S B, or D0.. G0.. S B for several devices | a finger that the PCell draws broken, several devices with an odd finger count on one diffusion |
| common-centroid pair | `common_centroid_pair(name, kind, width, length, units, rows, dummies)` | DA DB GA GB S B | an odd unit count, rows other than 1 or 2 |
| current mirror | `current_mirror(name, kind, width, length, ratio, reference, dummies)` | IN OUT S B | a ratio or reference count that is not whole, an odd reference with an odd output |
| binary capacitor bank | `capacitor_bank(name, bits, unit, switch, split)` | NA NB T0.. TB0.. VSS, or NA T0.. VSS unsplit | zero bits, more than 6 |
| guard ring | `rings.ring(kind, net, box, width, clearance)` | the ring's net, on Metal1 | a box of no area, a side too narrow for a contact or not a multiple of 10 nm, a clearance under Act.b, a box off the grid |

Sizes are in um, W is the width of one finger, and every count must be a whole number.
A finger is refused when the kit's PCell would draw it broken: under 0.3 um a width must be a multiple of 10 nm, or the PCell leaves out its contacts.
The length must also be a multiple of 10 nm, because the gate contact is centred on the gate, and neither may pass the kit's 10 um maximum.

The common-centroid pair is drawn in units of two fingers.
In one row the units run ABBA, repeated, and in two rows AB.. over BA.., so both devices share one centre in x, and in two rows in y as well.
The current mirror places the output's units in two halves on either side of the reference, which is diode-connected inside.
Both share a centre only when one of the two unit counts is even, so an odd reference with an odd ratio is refused (a 1:1 mirror takes a reference of 2).

The capacitor bank holds 2^i unit nMOS capacitors in bit i, gate on the node and source and drain joined as the bottom plate, and 2^i switch fingers that ground the plate.
With split, side NA switches on Ti and side NB on TBi, so code k leaves 2k - (2^bits - 1) units between the nodes, as the sense amplifier's trim needs.
An off switch leaves its plate floating, and the node then sees the unit in series with whatever loads the plate, so a unit switches C^2 / (C + Cp) and not C.
A load on the plate that does not scale with the bit's weight therefore takes most from the small bits.
Each side is one row in which every bit's capacitors and its switch sit on neighbouring islands, the plate is a short track of its own, and no dummy sits on a plate.
Each net of one side takes the column beside its twin's on the other, so both sides' tracks run alike to the columns and the bank stays centred.
The two sides lie in separate rows, so a vertical gradient shifts the code that balances the nodes, which the calibration takes up as part of the offset.

A guard ring is a closed frame of Activ around its box, contacted at a 0.36 um pitch along every side and at every corner, with Metal1 over the contacts.
A substrate ring is p+ (pSD over the Activ) and ties the substrate.
A well ring is n+ in an NWell that covers the ring and everything inside it.
Every primitive is ringed by default, with a substrate ring for nMOS and a well ring for pMOS, and the ring is its bulk port.
The bulk column joins the ring at its bottom side through Via2, a Metal2 pad and Via1, which ties the dummy gates.
A primitive drawn without a ring has nothing that reaches its bulk, so the cell that places it must tie the substrate or well.

## Gallery

signoff/primitives.toml signs off ten sizes at tt 27 C, ss -40 C and ff 125 C, each ringed so that it stands alone in DRC and LVS.
Its limits are our own and it has no pending rows, so `make test` passes only while it ends in SIGNOFF PASS.

| Cell | Primitive | Size | Area (um2) |
|---|---|---|---|
| array_n_f4 | transistor array, nMOS | 4 fingers of 1.0 / 0.13 um, 1 dummy a side | 31.2 |
| array_p_f3 | transistor array, pMOS | 3 fingers of 0.5 / 0.13 um, 2 dummies a side | 38.5 |
| array_p_w305 | transistor array, pMOS | 2 fingers of 0.305 / 0.26 um | 32.1 |
| array_n_narrow | transistor array, nMOS | 2 devices of 2 fingers of 0.15 / 0.13 um, one diffusion | 37.9 |
| array_n_islands | transistor array, nMOS | 3 devices of 1 finger of 0.3 / 0.26 um, a diffusion each | 68.5 |
| pair_n_abba | common-centroid pair, nMOS | 2 units a device of 1.0 / 0.26 um, one row | 60.2 |
| pair_p_2d | common-centroid pair, pMOS | 4 units a device of 0.5 / 0.5 um, two rows, 2 dummies | 141.5 |
| mirror_n_1to4 | current mirror, nMOS | 1.0 / 1.0 um fingers, 2 in, 8 out | 105.4 |
| mirror_p_1to2 | current mirror, pMOS | 1.0 / 0.5 um fingers, 2 in, 4 out | 65.9 |
| capbank_4b | capacitor bank, split | 4 bits, unit 0.5 / 0.26 um, switch 0.3 / 0.13 um | 325.2 |

Four benches measure the extracted cells.

| Bench | Cell | Deck | Figures |
|---|---|---|---|
| mirror_ratio | mirror_n_1to4 | benches/mirror_ratio.sp | ratio_error_pct with OUT at V(IN), ratio_error_half_pct with OUT at VDD/2, output_slope_pct_v, vgs_mv, i_out_ua |
| mirror_ratio_p | mirror_p_1to2 | benches/mirror_ratio_p.sp | the same |
| cap_bank | capbank_4b | benches/cap_bank.sp | cap_step_ff, cap_step_min_lsb, cap_dnl_max_lsb, cap_centre_lsb, cap_range_ff, cap_unit_ff, cap_load_max_ff, cap_step_min_fast_lsb, cap_step_fast_ratio |
| pair_offset | pair_n_abba | benches/pair_offset.sp | offset_mv, vgs_mv |

The mirror benches feed 10 uA through the reference and hold OUT at V(IN) with a controlled source, then 0.1 V to either side, then at VDD/2.
Each deck prints its ratio and its sense, the side of V(IN) on which OUT has the larger drain-source voltage, so one post script serves both types.
A ratio taken with OUT at V(IN) cannot see a fault between IN and OUT, such as an output gate on OUT or a short, so the output slope over the 0.2 V about V(IN) is bound as well.
The bank bench holds both nodes at VDD, steps all 16 codes in one run, and takes C(NA) and C(NB) from an AC analysis at 100 MHz and 2 GHz, with NB driven a quarter period ahead of NA so that each node's capacitance lies in its own part of the current.
At 100 MHz the switches' resistance is not seen, and at 2 GHz, near a latch's speed, a weak switch lowers its bit's step.
The least step, the DNL and the centre are in units of the mean step, and cap_unit_ff is what bit 0 switches, its on capacitance less its off capacitance.
The centre is the imbalance midway between codes 7 and 8, which is 0 for a bank that splits its units evenly, and it catches a one-sided bank or a stray unit that the steps alone do not.
The pair bench diode-connects both halves at 20 uA each and reads the difference of the gate levels.

## Results

`signoff run signoff/primitives.toml` at 4eb4d5b ended in SIGNOFF PASS, with DRC, LVS and extraction clean on all ten cells.

| Row | Limit | Result | Where |
|---|---|---|---|
| mirror_ratio | -1 to 1 % | -0.0005 to 0 % | every corner |
| mirror_ratio_mismatch | -15 to 15 %, mean +- 3 sigma | -9.9 to 11.7 % | tt, 16 samples |
| mirror_output_slope | 0 to 60 %/V | 37.1 to 38.5 %/V | every corner |
| mirror_p_ratio | -1 to 1 % | 0 % | every corner |
| mirror_p_ratio_mismatch | -15 to 15 %, mean +- 3 sigma | -7.1 to 6.9 % | tt, 16 samples |
| mirror_p_output_slope | 0 to 60 %/V | 10.8 to 12.2 %/V | every corner |
| bank_dnl | at most 0.5 LSB | greatest 0.195 LSB | ff_hot |
| bank_dnl_mismatch | at most 0.5 LSB, mean + 3 sigma | 0.416 LSB | tt, 16 samples |
| bank_centre | -0.25 to 0.25 LSB | -0.050 to -0.043 LSB | every corner |
| bank_centre_mismatch | -0.25 to 0.25 LSB, mean +- 3 sigma | -0.193 to 0.123 LSB | tt, 16 samples |
| bank_least_step_fast | at least 0.5 LSB | least 0.787 LSB | ff_hot |
| mirror_ratio_half (stretch) | | -3.58 % at ss_cold, -0.90 % at tt, 1.74 % at ff_hot | |
| mirror_vgs, mirror_p_vgs (stretch) | | 350 to 491 mV, 509 to 651 mV | |
| bank_least_step (stretch) | mean - 3 sigma | 0.568 LSB | tt, 16 samples |
| bank_fast_ratio (stretch) | | 0.912 to 0.943 | |
| bank_step (stretch) | | 1.35 fF at tt, 1.32 to 1.98 fF | |
| bank_unit (stretch) | | 0.61 fF at tt, 0.60 to 0.97 fF | |
| bank_range (stretch) | | 20.3 fF at tt, 19.8 to 29.7 fF | |
| bank_load (stretch) | | 26.6 to 27.7 fF | |
| pair_offset (stretch) | | sigma 6.94 mV | tt, 16 samples |

The whole run took 50 s of user and 10 s of system CPU time, against the gallery's budget of 3 CPU-minutes.
Each mirror run takes under 0.25 CPU-seconds and each bank run under 0.6, from `common.run_bench` on the extracted cells.
The extracted step is 0.57 of the schematic's 2.38 fF at tt, because the plates' junctions and wiring (0.89 fF from plate PA0 to VSS alone) lie in series with every off unit.

The bank was drawn three times before this one.
With dummies on every island, the schematic alone gave bit 0 a step of 0.61 of the mean and a DNL of 1.33 LSB at tt (`signoff sim --schematic` on the netlist of 0309c04).
Without dummies, but with the switches in a row of their own and the plates carried over the Metal3 columns, the extracted bank gave 0.60 and 0.52 LSB at tt, in a `signoff sim` on a working tree that was not committed.
With each bit's switch beside its capacitors, the extracted bank met its steps (DNL 0.19 LSB at ff_hot) but sat 0.58 LSB off centre at tt (7860632). The NB side's columns lay beyond all of the NA side's, so its tracks ran further beside their control lines, and NB coupled 1.23 fF to TB0 where NA coupled 0.67 fF to T0. Each net's column now lies beside its twin's, and the centre is within 0.05 LSB.

## Hand checks

Each kind of figure that our benches give is compared once with a hand calculation or a second simulation, in tests that run the schematic outside signoff.

| Figure | Check | Test |
|---|---|---|
| on capacitance of a unit | C(NA) at code 15 over 15 lies within 0.80 to 0.95 of Cox W L, with Cox from the model's toxo and epsroxo (2.004 fF), where the inversion layer's depth and the gate's depletion keep it near 0.88 | tests/test_primitive_hand_checks.py |
| cap_unit_ff | within 3% of a transient run that integrates the charge of a 10 mV step on each node at codes 0 and 1 | tests/test_primitive_hand_checks.py |
| ratio_error_half_pct | within 10% of (VDD/2 - V(IN)) gds / Id of an output finger from a separate operating point, negative at tt | tests/test_primitive_hand_checks.py |
| offset_mv | the sigma of 40 samples within 35% of sqrt(2) A_VT / sqrt(W L) of each half, 5.41 mV from the kit's delvto mismatch parameter | tests/test_pair_offset.py |

The 40 schematic samples of the pair give a sigma of 4.61 mV, and 40 extracted samples in `signoff sim --samples 40` give 6.05 mV, both within 35% of the hand figure.
The steps, least step and DNL are arithmetic on the sixteen capacitances, and tests/test_cap_bank.py checks them against hand-worked values.

## Limits of the gallery

- The bank bench holds the nodes at VDD and takes small-signal capacitance, while a StrongARM's latch nodes fall during evaluation and the off plates float at a level that leakage sets. A review's runs on the extracted bank at tt gave 1.35 fF at the bench, 0.80 fF with the nodes at 0.4 V, and 1.18 fF as charge over a fall from 0.8 to 0.4 V in 100 ps, and the off plates sat at 0.154, 0.419 and 0.002 V at tt, ss_cold and ff_hot. The sense amplifier's trim bench measures the trim on the latch itself, so the bank's figures here are for comparing sizes, not for the trim step in mV.
- The extracted netlist gives the bank 23.4 um2 of n+ source and drain area against 11.0 um2 drawn, and 351 um of perimeter against 116 um. The excess is largest where a device has source and drain on one net, and we take it for regions counted on both terminals. The bank's figures are therefore pessimistic, by about 19% in the step at tt in the review's run with the areas scaled to the drawn ones. Nothing fails because of it, so no pending row is kept.
- The arrays and pair_p_2d are signed off by DRC, LVS and extraction only, as no bench measures them, and the mirrors are measured at one current with S and B on the rail.
- A primitive without a ring must be tied by the cell that places it, as the bulk column then carries only the dummy gates.
