* periphery with CAL on and then off
xprecharge pre_b cal bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd_precharge vss_precharge precharge
xmux addr0 addr1 cal vcal bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 mbl0 mbl1 mbl2 mbl3 vdd_mux vss_mux column_mux
xwrite we wlen cal din0 din1 din2 din3 mbl0 mbl1 mbl2 mbl3 vdd_write vss_write write_driver

* SUPPLIES
* Each block has supplies of its own, so that its pins' currents are its own.
vdd_precharge vdd_precharge 0 {vdd}
vss_precharge vss_precharge 0 0
vdd_mux vdd_mux 0 {vdd}
vss_mux vss_mux 0 0
vdd_write vdd_write 0 {vdd}
vss_write vss_write 0 0
vvdd vdd 0 {vdd}
.param vref={vdd - 0.1}

* COLUMN 15
* BL runs one Metal4 segment a cell, 3.035 um long and 0.2 um wide, at the kit's typical 88 mOhm a square
* (resist (allm4)/metal4 in $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech).
.param sheet=0.088
.param rcolumn={sheet * 3.035 / 0.2}
rbl0 bl15 bl15_0 {rcolumn}
rbl1 bl15_0 bl15_1 {rcolumn}
rbl2 bl15_1 bl15_2 {rcolumn}
rbl3 bl15_2 bl15_3 {rcolumn}
rbl4 bl15_3 bl15_4 {rcolumn}
rbl5 bl15_4 bl15_5 {rcolumn}
rbl6 bl15_5 bl15_6 {rcolumn}
rbl7 bl15_6 bl15_7 {rcolumn}
rbl8 bl15_7 bl15_8 {rcolumn}
rbl9 bl15_8 bl15_9 {rcolumn}
rbl10 bl15_9 bl15_10 {rcolumn}
rbl11 bl15_10 bl15_11 {rcolumn}
rbl12 bl15_11 bl15_12 {rcolumn}
rbl13 bl15_12 bl15_13 {rcolumn}
rbl14 bl15_13 bl15_14 {rcolumn}
rbl15 bl15_14 bl15_15 {rcolumn}

xcell0 bl15_0 wl wwl wwlb vvss q0 qb0 vdd 0 bitcell_9t
xcell1 bl15_1 wl wwl wwlb vvss q1 qb1 vdd 0 bitcell_9t
xcell2 bl15_2 wl wwl wwlb vvss q2 qb2 vdd 0 bitcell_9t
xcell3 bl15_3 wl wwl wwlb vvss q3 qb3 vdd 0 bitcell_9t
xcell4 bl15_4 wl wwl wwlb vvss q4 qb4 vdd 0 bitcell_9t
xcell5 bl15_5 wl wwl wwlb vvss q5 qb5 vdd 0 bitcell_9t
xcell6 bl15_6 wl wwl wwlb vvss q6 qb6 vdd 0 bitcell_9t
xcell7 bl15_7 wl wwl wwlb vvss q7 qb7 vdd 0 bitcell_9t
xcell8 bl15_8 wl wwl wwlb vvss q8 qb8 vdd 0 bitcell_9t
xcell9 bl15_9 wl wwl wwlb vvss q9 qb9 vdd 0 bitcell_9t
xcell10 bl15_10 wl wwl wwlb vvss q10 qb10 vdd 0 bitcell_9t
xcell11 bl15_11 wl wwl wwlb vvss q11 qb11 vdd 0 bitcell_9t
xcell12 bl15_12 wl wwl wwlb vvss q12 qb12 vdd 0 bitcell_9t
xcell13 bl15_13 wl wwl wwlb vvss q13 qb13 vdd 0 bitcell_9t
xcell14 bl15_14 wl wwl wwlb vvss q14 qb14 vdd 0 bitcell_9t
xcell15 bl15_15 wl wwl wwlb vvss q15 qb15 vdd 0 bitcell_9t
vwl wl 0 0
vwwl wwl 0 0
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
* At 0 every input is at its hold level of the architecture: PRE_B low, WE, WLEN and CAL low, VCAL at VREF.
* CAL is high from 3 ns to 33 ns with VCAL stepped to VREF, VREF + 20 mV and VREF - 20 mV, 10 ns each. PRE_B
* stays low and WE and WLEN are high until 28 ns, and within each step the address runs through every word and
* DIN toggles, all of which CAL must hold off; the inputs then rest for at least 4 ns before the step is read. Two read windows follow, each
* from 2 ns after a precharge ends: 40 to 50 ns with VCAL at VREF, 100 mV below the precharged line, and
* 56 to 66 ns with VCAL at VDD, where the VCAL switch has nothing across it. Word 3 is addressed in both.
vaddr0 addr0 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0 7n 0 7.1n {vdd} 14n {vdd} 14.1n 0
+ 15n 0 15.1n {vdd} 16n {vdd} 16.1n 0 17n 0 17.1n {vdd} 24n {vdd} 24.1n 0 25n 0 25.1n {vdd} 26n {vdd} 26.1n 0
+ 27n 0 27.1n {vdd})
vaddr1 addr1 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 14n {vdd} 14.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n
+ 0 26n 0 26.1n {vdd})
vcal cal 0 PWL(0 0 3n 0 3.1n {vdd} 33n {vdd} 33.1n 0)
vvcal vcal 0 PWL(0 {vref} 13n {vref} 13.1n {vref + 0.02} 23n {vref + 0.02} 23.1n {vref - 0.02} 33n {vref - 0.02}
+ 33.1n {vref} 50.5n {vref} 50.6n {vdd})
vpre pre_b 0 PWL(0 0 38n 0 38.1n {vdd} 50.5n {vdd} 50.6n 0 54n 0 54.1n {vdd})
vwlen wlen 0 PWL(0 0 4n 0 4.1n {vdd} 28n {vdd} 28.1n 0)
vwe we 0 PWL(0 0 4n 0 4.1n {vdd} 28n {vdd} 28.1n 0)
vdin0 din0 0 PWL(0 0 4.5n 0 4.6n {vdd} 6.5n {vdd} 6.6n 0 14.5n 0 14.6n {vdd} 16.5n {vdd} 16.6n 0 24.5n 0 24.6n
+ {vdd} 26.5n {vdd} 26.6n 0)
vdin1 din1 0 PWL(0 {vdd} 4.5n {vdd} 4.6n 0 6.5n 0 6.6n {vdd} 14.5n {vdd} 14.6n 0 16.5n 0 16.6n {vdd} 24.5n
+ {vdd} 24.6n 0 26.5n 0 26.6n {vdd})
vdin2 din2 0 PWL(0 0 4.5n 0 4.6n {vdd} 6.5n {vdd} 6.6n 0 14.5n 0 14.6n {vdd} 16.5n {vdd} 16.6n 0 24.5n 0 24.6n
+ {vdd} 26.5n {vdd} 26.6n 0)
vdin3 din3 0 PWL(0 {vdd} 4.5n {vdd} 4.6n 0 6.5n 0 6.6n {vdd} 14.5n {vdd} 14.6n 0 16.5n 0 16.6n {vdd} 24.5n
+ {vdd} 24.6n 0 26.5n 0 26.6n {vdd})

* The error is a tenth of a millivolt on 0.7 V, below what the default tolerances resolve.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames

* HOLD CURRENTS
op
echo "RESULT vss_precharge = $&i(vss_precharge)"
echo "RESULT vss_mux = $&i(vss_mux)"
echo "RESULT vvcal = $&i(vvcal)"
echo "RESULT vss_write = $&i(vss_write)"
destroy all

* CALIBRATION AND READ WINDOWS
tran 10p 67n 0 50p
wrdata cal.txt v(cal) v(pre_b) v(vcal) v(mbl0) v(mbl1) v(mbl2) v(mbl3)
.endc
.end
