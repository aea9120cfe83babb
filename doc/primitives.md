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
A pMOS row carries an NWell over the whole row.

A diode connection needs no wire of its own, since the net's gate track and drain track meet on its column.
A net that no port names and that stays within one row gets no column, and its track runs only between its own vias, which keeps its load small.

## Primitives

| Primitive | Call | Ports | Refuses |
|---|---|---|---|
| transistor array | `transistor_array(name, kind, width, length, fingers, devices, dummies, shared)` | D G S B, or D0.. G0.. S B for several devices | a finger that the PCell draws broken, several devices with an odd finger count on one diffusion |
| common-centroid pair | `common_centroid_pair(name, kind, width, length, units, rows, dummies)` | DA DB GA GB S B | an odd unit count, rows other than 1 or 2 |
| current mirror | `current_mirror(name, kind, width, length, ratio, reference, dummies)` | IN OUT S B | a ratio or reference count that is not whole, an odd reference with an odd output |
| binary capacitor bank | `capacitor_bank(name, bits, unit, switch, split, dummies)` | NA NB T0.. TB0.. VSS, or NA T0.. VSS unsplit | zero bits, more than 6 |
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
The first drawing, with the switches in a row of their own, dummies on every island and the plates carried over the Metal3 columns, left bit 0 at 0.60 of the mean step and a DNL of 0.52 LSB at tt on the extracted bank; the drawing now used is in the results below.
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

Three benches measure the extracted cells.

| Bench | Cell | Deck | Figures |
|---|---|---|---|
| mirror_ratio | mirror_n_1to4 | benches/mirror_ratio.sp | ratio_error_pct with OUT at V(IN), ratio_error_half_pct with OUT at VDD/2, vgs_mv, i_out_ua |
| cap_bank | capbank_4b | benches/cap_bank.sp | cap_step_ff, cap_step_min_lsb, cap_dnl_max_lsb, cap_range_ff, cap_unit_ff, cap_load_max_ff |
| pair_offset | pair_n_abba | benches/pair_offset.sp | offset_mv, vgs_mv |

The mirror bench feeds 10 uA into IN and holds OUT at V(IN) with a controlled source, then at VDD/2.
The bank bench holds both nodes at VDD, steps all 16 codes in one run, and takes C(NA) and C(NB) from one AC point at 100 MHz each, with NB driven a quarter period ahead of NA so that each node's capacitance lies in its own part of the current.
The least step and the DNL are in units of the mean step, and cap_unit_ff is what bit 0 switches, its on capacitance less its off capacitance.
The pair bench diode-connects both halves at 20 uA each and reads the difference of the gate levels.

## Results

`signoff run signoff/primitives.toml` at 7860632 ended in SIGNOFF PASS, with DRC, LVS and extraction clean on all ten cells.

| Row | Limit | Result | Where |
|---|---|---|---|
| mirror_ratio | -1 to 1 % | -0.0005 to 0 % | every corner |
| mirror_ratio_mismatch | -15 to 15 %, mean +- 3 sigma | -9.9 to 11.7 % | tt, 16 samples |
| bank_least_step | at least 0.5 LSB, mean - 3 sigma | 0.569 LSB | tt, 16 samples |
| bank_least_step_corners | at least 0.5 LSB | least 0.806 LSB | ff_hot |
| bank_dnl | at most 0.5 LSB | greatest 0.194 LSB | ff_hot |
| mirror_ratio_half (stretch) | | -3.58 % at ss_cold, -0.90 % at tt, 1.74 % at ff_hot | |
| mirror_vgs (stretch) | | 350 to 491 mV | |
| bank_step (stretch) | | 1.35 fF at tt, 1.32 to 1.98 fF | |
| bank_unit (stretch) | | 0.61 fF at tt, 0.59 to 0.97 fF | |
| bank_range (stretch) | | 20.3 fF at tt, 19.8 to 29.7 fF | |
| bank_load (stretch) | | 27.4 to 28.5 fF | |
| pair_offset (stretch) | | sigma 6.94 mV | tt, 16 samples |

The whole run took 38 s of user and 7 s of system CPU time, against the gallery's budget of 3 CPU-minutes.
The extracted step is 0.57 of the schematic's 2.38 fF at tt, because the plates' junctions and wiring (0.89 fF from plate PA0 to VSS alone) lie in series with every off unit.

The bank was drawn twice before this one.
With dummies on every island, the schematic alone gave bit 0 a step of 0.61 of the mean and a DNL of 1.33 LSB at tt (`signoff sim --schematic` on the netlist of 0309c04).
Without dummies, but with the switches in a row of their own and the plates carried over the Metal3 columns, the extracted bank gave 0.60 and 0.52 LSB at tt, in a `signoff sim` on a working tree that was not committed.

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

- mirror_p_1to2 and the arrays are signed off by DRC, LVS and extraction only, as no bench measures them.
- The bank bench holds the nodes at VDD, where a StrongARM's latch nodes start, and does not follow them down during evaluation.
- A primitive without a ring must be tied by the cell that places it, as the bulk column then carries only the dummy gates.
