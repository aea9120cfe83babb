* row_driver with 16 bitcell_9t on row 15
xdriver addr2 addr3 addr4 addr5 we wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ vvss0 vvss1 vvss2 vvss3 vvss4 vvss5 vvss6 vvss7 vvss8 vvss9 vvss10 vvss11 vvss12 vvss13 vvss14 vvss15
+ vdd_driver vss_driver row_driver

* SUPPLIES
* The driver has supplies of its own, so that the current out of its VSS pin is its own hold current.
vdd_driver vdd_driver 0 {vdd}
vss_driver vss_driver 0 0
vvdd vdd 0 {vdd}

* ROW 15
* Each row line runs one Metal3 segment a cell, 4.36 um long and 0.2 um wide. The sheet resistance is
* the kit's typical 88 mOhm a square (resist (allm3)/metal3 in
* $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech).
.param sheet=0.088
.param rrow={sheet * 4.36 / 0.2}
rwl0 wl15 wl15_0 {rrow}
rwl1 wl15_0 wl15_1 {rrow}
rwl2 wl15_1 wl15_2 {rrow}
rwl3 wl15_2 wl15_3 {rrow}
rwl4 wl15_3 wl15_4 {rrow}
rwl5 wl15_4 wl15_5 {rrow}
rwl6 wl15_5 wl15_6 {rrow}
rwl7 wl15_6 wl15_7 {rrow}
rwl8 wl15_7 wl15_8 {rrow}
rwl9 wl15_8 wl15_9 {rrow}
rwl10 wl15_9 wl15_10 {rrow}
rwl11 wl15_10 wl15_11 {rrow}
rwl12 wl15_11 wl15_12 {rrow}
rwl13 wl15_12 wl15_13 {rrow}
rwl14 wl15_13 wl15_14 {rrow}
rwl15 wl15_14 wl15_15 {rrow}
rwwlb0 wwlb15 wwlb15_0 {rrow}
rwwlb1 wwlb15_0 wwlb15_1 {rrow}
rwwlb2 wwlb15_1 wwlb15_2 {rrow}
rwwlb3 wwlb15_2 wwlb15_3 {rrow}
rwwlb4 wwlb15_3 wwlb15_4 {rrow}
rwwlb5 wwlb15_4 wwlb15_5 {rrow}
rwwlb6 wwlb15_5 wwlb15_6 {rrow}
rwwlb7 wwlb15_6 wwlb15_7 {rrow}
rwwlb8 wwlb15_7 wwlb15_8 {rrow}
rwwlb9 wwlb15_8 wwlb15_9 {rrow}
rwwlb10 wwlb15_9 wwlb15_10 {rrow}
rwwlb11 wwlb15_10 wwlb15_11 {rrow}
rwwlb12 wwlb15_11 wwlb15_12 {rrow}
rwwlb13 wwlb15_12 wwlb15_13 {rrow}
rwwlb14 wwlb15_13 wwlb15_14 {rrow}
rwwlb15 wwlb15_14 wwlb15_15 {rrow}
rvvss0 vvss15 vvss15_0 {rrow}
rvvss1 vvss15_0 vvss15_1 {rrow}
rvvss2 vvss15_1 vvss15_2 {rrow}
rvvss3 vvss15_2 vvss15_3 {rrow}
rvvss4 vvss15_3 vvss15_4 {rrow}
rvvss5 vvss15_4 vvss15_5 {rrow}
rvvss6 vvss15_5 vvss15_6 {rrow}
rvvss7 vvss15_6 vvss15_7 {rrow}
rvvss8 vvss15_7 vvss15_8 {rrow}
rvvss9 vvss15_8 vvss15_9 {rrow}
rvvss10 vvss15_9 vvss15_10 {rrow}
rvvss11 vvss15_10 vvss15_11 {rrow}
rvvss12 vvss15_11 vvss15_12 {rrow}
rvvss13 vvss15_12 vvss15_13 {rrow}
rvvss14 vvss15_13 vvss15_14 {rrow}
rvvss15 vvss15_14 vvss15_15 {rrow}

xcell0 bl wl15_0 wwl wwlb15_0 vvss15_0 q0 qb0 vdd 0 bitcell_9t
xcell1 bl wl15_1 wwl wwlb15_1 vvss15_1 q1 qb1 vdd 0 bitcell_9t
xcell2 bl wl15_2 wwl wwlb15_2 vvss15_2 q2 qb2 vdd 0 bitcell_9t
xcell3 bl wl15_3 wwl wwlb15_3 vvss15_3 q3 qb3 vdd 0 bitcell_9t
xcell4 bl wl15_4 wwl wwlb15_4 vvss15_4 q4 qb4 vdd 0 bitcell_9t
xcell5 bl wl15_5 wwl wwlb15_5 vvss15_5 q5 qb5 vdd 0 bitcell_9t
xcell6 bl wl15_6 wwl wwlb15_6 vvss15_6 q6 qb6 vdd 0 bitcell_9t
xcell7 bl wl15_7 wwl wwlb15_7 vvss15_7 q7 qb7 vdd 0 bitcell_9t
xcell8 bl wl15_8 wwl wwlb15_8 vvss15_8 q8 qb8 vdd 0 bitcell_9t
xcell9 bl wl15_9 wwl wwlb15_9 vvss15_9 q9 qb9 vdd 0 bitcell_9t
xcell10 bl wl15_10 wwl wwlb15_10 vvss15_10 q10 qb10 vdd 0 bitcell_9t
xcell11 bl wl15_11 wwl wwlb15_11 vvss15_11 q11 qb11 vdd 0 bitcell_9t
xcell12 bl wl15_12 wwl wwlb15_12 vvss15_12 q12 qb12 vdd 0 bitcell_9t
xcell13 bl wl15_13 wwl wwlb15_13 vvss15_13 q13 qb13 vdd 0 bitcell_9t
xcell14 bl wl15_14 wwl wwlb15_14 vvss15_14 q14 qb14 vdd 0 bitcell_9t
xcell15 bl wl15_15 wwl wwlb15_15 vvss15_15 q15 qb15 vdd 0 bitcell_9t
vbl bl 0 {vdd}
vwwl wwl 0 0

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
* ADDR[5:2] counts down from 15 and (WE, WLEN) counts up within each address, so steps 0 to 3 hold, read,
* hold with WE and write row 15.
.param step=10n
vwlen wlen 0 PWL(0 0 {step - 0.1n} 0 {step} {vdd} {2 * step - 0.1n} {vdd} {2 * step} 0) r=0 td=0.2n
vwe we 0 PWL(0 0 {2 * step - 0.1n} 0 {2 * step} {vdd} {4 * step - 0.1n} {vdd} {4 * step} 0) r=0 td=0.2n
vaddr2 addr2 0 PWL(0 {vdd} {4 * step - 0.1n} {vdd} {4 * step} 0 {8 * step - 0.1n} 0 {8 * step} {vdd}) r=0 td=0.2n
vaddr3 addr3 0 PWL(0 {vdd} {8 * step - 0.1n} {vdd} {8 * step} 0 {16 * step - 0.1n} 0 {16 * step} {vdd}) r=0 td=0.2n
vaddr4 addr4 0 PWL(0 {vdd} {16 * step - 0.1n} {vdd} {16 * step} 0 {32 * step - 0.1n} 0 {32 * step} {vdd}) r=0 td=0.2n
vaddr5 addr5 0 PWL(0 {vdd} {32 * step - 0.1n} {vdd} {32 * step} 0 {64 * step - 0.1n} 0 {64 * step} {vdd}) r=0 td=0.2n

.option gmin=1e-15 klu
.csparam step={step}

.control
set wr_singlescale
set wr_vecnames

* EDGES OF ROW 15
* The 50 ps limit keeps the crossing times within 2% of a 20 ps run. Steps 0 to 4 end at 5 step, so the
* run holds the falling edges after the write too.
let stop = 5 * step
tran 50p $&stop 0 50p
wrdata edges.txt v(wl15_15) v(wwlb15_15) v(vvss15_15) i(vss_driver) i(vdd_driver)
destroy all

* DECODE
let stop = 64 * step
* Steps of 0.5 ns at most, since a solver left to take 10 ns steps runs into the input edges and aborts.
tran $&step $&stop 0 0.5n
linearize
wrdata decode.txt v(addr2) v(addr3) v(addr4) v(addr5) v(we) v(wlen)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(wwlb0) v(wwlb1) v(wwlb2) v(wwlb3) v(wwlb4) v(wwlb5) v(wwlb6) v(wwlb7) v(wwlb8) v(wwlb9) v(wwlb10) v(wwlb11) v(wwlb12) v(wwlb13) v(wwlb14) v(wwlb15)
+ v(vvss0) v(vvss1) v(vvss2) v(vvss3) v(vvss4) v(vvss5) v(vvss6) v(vvss7) v(vvss8) v(vvss9) v(vvss10) v(vvss11) v(vvss12) v(vvss13) v(vvss14) v(vvss15)
.endc
.end
