* timed write margin of bitcell_9t
xcell bl wl wwl wwlb vvss q qb vdd 0 bitcell_9t
vvdd vdd 0 {vdd}

* ROW AND COLUMN LINES
* Every line moves between a low and a high level that the control section sets, on one shared pulse.
vshape shape 0 PULSE(0 1 1n 0.1n 0.1n 9.9n 1)
vwl_lo wl_lo 0 0
vwl_hi wl_hi 0 0
bwl wl 0 v = v(wl_lo) + (v(wl_hi) - v(wl_lo)) * v(shape)
vwwlb_lo wwlb_lo 0 0
vwwlb_hi wwlb_hi 0 0
bwwlb wwlb 0 v = v(wwlb_lo) + (v(wwlb_hi) - v(wwlb_lo)) * v(shape)
vvvss_lo vvss_lo 0 0
vvvss_hi vvss_hi 0 0
bvvss vvss 0 v = v(vvss_lo) + (v(vvss_hi) - v(vvss_lo)) * v(shape)
vwwl_lo wwl_lo 0 0
vwwl_hi wwl_hi 0 0
bwwl wwl 0 v = v(wwl_lo) + (v(wwl_hi) - v(wwl_lo)) * v(shape)
vbl_lo bl_lo 0 0
vbl_hi bl_hi 0 0
bbl bl 0 v = v(bl_lo) + (v(bl_hi) - v(bl_lo)) * v(shape)

* HELD STATE
* The switch sets Q for the first 0.5 ns of a transient and stays closed in a DC sweep.
vrelease release 0 PULSE(1 0 0.5n 10p 10p 1 2)
vforce force 0 0
sforce q force release 0 force
.model force sw vt=0.5 vh=0 ron=0.01 roff=1e15

* TEMPERATURE
bcelsius celsius 0 v = temper

.option gmin=1e-15
.csparam supply={vdd}

.control
let top = 1.5
let steps = 12
let edge = 0.1n
let settle = 50n

* PULSE WIDTH BY TEMPERATURE
* signoff gives the deck its temperature but not its corner, so every -40 C corner takes the 20 ns that ss needs.
op
let celsius = v(celsius)
set celsius = $&celsius
destroy all
setplot const
if $celsius < -20
  let width = 20n
else
  let width = 10n
end
let flat = width - edge
let stop = 1n + width + edge + settle
let judged = stop - 0.05n
let released = 1n + width
alter @vshape[pulse] = [ 0 1 1n $&edge $&edge $&flat 1 ]
echo "write pulse = $&width"

* HOLD LEVELS
alter vwl_lo dc=0
alter vwwlb_lo dc=$&supply
alter vvvss_lo dc=$&supply
alter vwwl_lo dc=0
alter vbl_lo dc=$&supply

* SWITCHING POINT OF INVERTER 1
dc vforce 0 $&supply 2m
meas dc trip when v(qb)=v(q)
echo "write trip = $&trip"
destroy all

* WRITE LEVELS
alter vwl_hi dc=$&supply
alter vwwlb_hi dc=0
alter vvvss_hi dc=$&supply

* WRITE 1 INTO A HELD 0
* A last run at WWL = VDD must agree with the sign of the margin, or the post script refuses the run,
* because a cell that writes only in windows of WWL level would mislead the bisection.
alter vbl_hi dc=$&supply
alter vforce dc=0
let lo = 0
let hi = top
alter vwwl_hi dc=$&hi
tran 20p $&stop 0 200p
meas tran qend find v(q) at=$&judged
meas tran qbend find v(qb) at=$&judged
meas tran qpulse find v(q) at=$&released
echo "write wm1_qpulse = $&qpulse"
if qend > qbend
  destroy all
  let count = 0
  while count < steps
    setplot const
    let mid = (lo + hi) / 2
    alter vwwl_hi dc=$&mid
    tran 20p $&stop 0 200p
    meas tran qend find v(q) at=$&judged
    meas tran qbend find v(qb) at=$&judged
    if qend > qbend
      setplot const
      let hi = mid
    else
      setplot const
      let lo = mid
    end
    destroy all
    let count = count + 1
  end
  setplot const
  echo "write wm1_level = $&hi"
else
  echo "write wm1_level = none"
  destroy all
end
setplot const
alter vwwl_hi dc=$&supply
tran 20p $&stop 0 200p
meas tran qend find v(q) at=$&judged
meas tran qbend find v(qb) at=$&judged
if qend > qbend
  echo "write wm1_at_supply = 1"
else
  echo "write wm1_at_supply = 0"
end
destroy all

* WRITE 0 INTO A HELD 1
alter vbl_hi dc=0
alter vforce dc=$&supply
let lo = 0
let hi = top
alter vwwl_hi dc=$&hi
tran 20p $&stop 0 200p
meas tran qend find v(q) at=$&judged
meas tran qbend find v(qb) at=$&judged
meas tran qpulse find v(q) at=$&released
echo "write wm0_qpulse = $&qpulse"
if qend < qbend
  destroy all
  let count = 0
  while count < steps
    setplot const
    let mid = (lo + hi) / 2
    alter vwwl_hi dc=$&mid
    tran 20p $&stop 0 200p
    meas tran qend find v(q) at=$&judged
    meas tran qbend find v(qb) at=$&judged
    if qend < qbend
      setplot const
      let hi = mid
    else
      setplot const
      let lo = mid
    end
    destroy all
    let count = count + 1
  end
  setplot const
  echo "write wm0_level = $&hi"
else
  echo "write wm0_level = none"
  destroy all
end
setplot const
alter vwwl_hi dc=$&supply
tran 20p $&stop 0 200p
meas tran qend find v(q) at=$&judged
meas tran qbend find v(qb) at=$&judged
if qend < qbend
  echo "write wm0_at_supply = 1"
else
  echo "write wm0_at_supply = 0"
end
destroy all
.endc
.end
