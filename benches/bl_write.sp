* periphery writing 0 and then 1 through column 15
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
* Word 3 is addressed throughout, so bit 3 reaches column 15. The precharge ends at 2 ns; WLEN rises 1 ns
* before WE, whose edge at 4 ns writes 0 and at 12 ns writes 1.
vaddr0 addr0 0 {vdd}
vaddr1 addr1 0 {vdd}
vcal cal 0 0
vvcal vcal 0 {vref}
vpre pre_b 0 PWL(0 0 2n 0 2.1n {vdd})
vwlen wlen 0 PWL(0 0 3n 0 3.1n {vdd} 9n {vdd} 9.1n 0 11n 0 11.1n {vdd} 17n {vdd} 17.1n 0)
vwe we 0 PWL(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
vdin0 din0 0 PWL(0 0 10n 0 10.1n {vdd})
vdin1 din1 0 PWL(0 0 10n 0 10.1n {vdd})
vdin2 din2 0 PWL(0 0 10n 0 10.1n {vdd})
vdin3 din3 0 PWL(0 0 10n 0 10.1n {vdd})

.control
set wr_singlescale
set wr_vecnames
tran 10p 18n 0 10p
wrdata write.txt v(we) v(bl15_15) v(mbl3)
.endc
.end
