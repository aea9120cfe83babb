* column_driver with 16 bitcell_9t on column 15
xdriver addr0 addr1 we wlen
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd_driver vss_driver column_driver

* SUPPLIES
* The driver has supplies of its own, so that the current out of its VSS pin is its own hold current.
vdd_driver vdd_driver 0 {vdd}
vss_driver vss_driver 0 0
vvdd vdd 0 {vdd}

* COLUMN 15
* WWL runs one Metal2 segment a cell, 3.035 um long and 0.2 um wide. The sheet resistance is the kit's
* typical 88 mOhm a square (resist (allm2)/metal2 in
* $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech).
.param sheet=0.088
.param rcolumn={sheet * 3.035 / 0.2}
rwwl0 wwl15 wwl15_0 {rcolumn}
rwwl1 wwl15_0 wwl15_1 {rcolumn}
rwwl2 wwl15_1 wwl15_2 {rcolumn}
rwwl3 wwl15_2 wwl15_3 {rcolumn}
rwwl4 wwl15_3 wwl15_4 {rcolumn}
rwwl5 wwl15_4 wwl15_5 {rcolumn}
rwwl6 wwl15_5 wwl15_6 {rcolumn}
rwwl7 wwl15_6 wwl15_7 {rcolumn}
rwwl8 wwl15_7 wwl15_8 {rcolumn}
rwwl9 wwl15_8 wwl15_9 {rcolumn}
rwwl10 wwl15_9 wwl15_10 {rcolumn}
rwwl11 wwl15_10 wwl15_11 {rcolumn}
rwwl12 wwl15_11 wwl15_12 {rcolumn}
rwwl13 wwl15_12 wwl15_13 {rcolumn}
rwwl14 wwl15_13 wwl15_14 {rcolumn}
rwwl15 wwl15_14 wwl15_15 {rcolumn}

xcell0 bl wl wwl15_0 wwlb vvss q0 qb0 vdd 0 bitcell_9t
xcell1 bl wl wwl15_1 wwlb vvss q1 qb1 vdd 0 bitcell_9t
xcell2 bl wl wwl15_2 wwlb vvss q2 qb2 vdd 0 bitcell_9t
xcell3 bl wl wwl15_3 wwlb vvss q3 qb3 vdd 0 bitcell_9t
xcell4 bl wl wwl15_4 wwlb vvss q4 qb4 vdd 0 bitcell_9t
xcell5 bl wl wwl15_5 wwlb vvss q5 qb5 vdd 0 bitcell_9t
xcell6 bl wl wwl15_6 wwlb vvss q6 qb6 vdd 0 bitcell_9t
xcell7 bl wl wwl15_7 wwlb vvss q7 qb7 vdd 0 bitcell_9t
xcell8 bl wl wwl15_8 wwlb vvss q8 qb8 vdd 0 bitcell_9t
xcell9 bl wl wwl15_9 wwlb vvss q9 qb9 vdd 0 bitcell_9t
xcell10 bl wl wwl15_10 wwlb vvss q10 qb10 vdd 0 bitcell_9t
xcell11 bl wl wwl15_11 wwlb vvss q11 qb11 vdd 0 bitcell_9t
xcell12 bl wl wwl15_12 wwlb vvss q12 qb12 vdd 0 bitcell_9t
xcell13 bl wl wwl15_13 wwlb vvss q13 qb13 vdd 0 bitcell_9t
xcell14 bl wl wwl15_14 wwlb vvss q14 qb14 vdd 0 bitcell_9t
xcell15 bl wl wwl15_15 wwlb vvss q15 qb15 vdd 0 bitcell_9t
vbl bl 0 {vdd}
vwl wl 0 0
vwwlb wwlb 0 {vdd}
vvvss vvss 0 {vdd}

* HELD 0
.ic v(q0)=0 v(qb0)={vdd}
.ic v(q1)=0 v(qb1)={vdd}
.ic v(q2)=0 v(qb2)={vdd}
.ic v(q3)=0 v(qb3)={vdd}
.ic v(q4)=0 v(qb4)={vdd}
.ic v(q5)=0 v(qb5)={vdd}
.ic v(q6)=0 v(qb6)={vdd}
.ic v(q7)=0 v(qb7)={vdd}
.ic v(q8)=0 v(qb8)={vdd}
.ic v(q9)=0 v(qb9)={vdd}
.ic v(q10)=0 v(qb10)={vdd}
.ic v(q11)=0 v(qb11)={vdd}
.ic v(q12)=0 v(qb12)={vdd}
.ic v(q13)=0 v(qb13)={vdd}
.ic v(q14)=0 v(qb14)={vdd}
.ic v(q15)=0 v(qb15)={vdd}

* INPUTS
* Step k lasts one step time and ends at (k + 1) step, where it is sampled, 0.1 ns before the next edge.
* ADDR[1:0] counts down from 3 and (WE, WLEN) counts up within each address, so steps 0 to 3 hold, enable,
* hold with WE and write column 15.
.param step=10n
vwlen wlen 0 PWL(0 0 {step - 0.1n} 0 {step} {vdd} {2 * step - 0.1n} {vdd} {2 * step} 0) r=0 td=0.2n
vwe we 0 PWL(0 0 {2 * step - 0.1n} 0 {2 * step} {vdd} {4 * step - 0.1n} {vdd} {4 * step} 0) r=0 td=0.2n
vaddr0 addr0 0 PWL(0 {vdd} {4 * step - 0.1n} {vdd} {4 * step} 0 {8 * step - 0.1n} 0 {8 * step} {vdd}) r=0 td=0.2n
vaddr1 addr1 0 PWL(0 {vdd} {8 * step - 0.1n} {vdd} {8 * step} 0 {16 * step - 0.1n} 0 {16 * step} {vdd}) r=0 td=0.2n

.option gmin=1e-15 klu
.csparam step={step}

.control
set wr_singlescale
set wr_vecnames

* EDGES OF COLUMN 15
* The 50 ps limit keeps the crossing times within 2% of a 20 ps run. Steps 0 to 4 end at 5 step, so the
* run holds the falling edges after the write too.
let stop = 5 * step
tran 50p $&stop 0 50p
wrdata edges.txt v(wwl15_15) i(vss_driver) i(vdd_driver)
destroy all

* DECODE
let stop = 16 * step
* Steps of 0.5 ns at most, since a solver left to take 10 ns steps runs into the input edges and aborts.
tran $&step $&stop 0 0.5n
linearize
wrdata decode.txt v(addr0) v(addr1) v(we) v(wlen)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.endc
.end
