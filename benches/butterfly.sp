* butterfly of bitcell_9t in hold and both half-selects
xcell bl wl wwl wwlb vvss q qb vdd 0 bitcell_9t
vvdd vdd 0 {vdd}

* ROW AND COLUMN LINES
vbl bl 0 {vdd}
vwl wl 0 0
vwwl wwl 0 0
vwwlb wwlb 0 {vdd}
vvvss vvss 0 {vdd}

* NODE FORCING
* A forcing resistor is altered to 1 mOhm to force its node and back to 1e15 Ohm to release it.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q q force_q 1e15
rforce_qb qb force_qb 1e15

.option gmin=1e-15
.csparam supply={vdd}

.control
set wr_singlescale
let step = 2m

* HOLD
alter rforce_q = 1m
dc vforce_q 0 $&supply $&step
wrdata hold_q.txt v(qb)
destroy all
alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $&supply $&step
wrdata hold_qb.txt v(q)
destroy all
alter rforce_qb = 1e15

* ROW HALF-SELECT
alter vwl dc=$&supply
alter vwwlb dc=0
alter rforce_q = 1m
dc vforce_q 0 $&supply $&step
wrdata row_q.txt v(qb)
destroy all
alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $&supply $&step
wrdata row_qb.txt v(q)
destroy all
alter rforce_qb = 1e15
alter vwl dc=0
alter vwwlb dc=$&supply

* COLUMN HALF-SELECT, BL AT 0
alter vwwl dc=$&supply
alter vbl dc=0
alter rforce_q = 1m
dc vforce_q 0 $&supply $&step
wrdata column_bl0_q.txt v(qb)
destroy all
alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $&supply $&step
wrdata column_bl0_qb.txt v(q)
destroy all
alter rforce_qb = 1e15

* COLUMN HALF-SELECT, BL AT VDD
alter vbl dc=$&supply
alter rforce_q = 1m
dc vforce_q 0 $&supply $&step
wrdata column_bl1_q.txt v(qb)
destroy all
alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $&supply $&step
wrdata column_bl1_qb.txt v(q)
destroy all
.endc
.end
