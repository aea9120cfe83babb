* current ratio of mirror_p_1to2
xmirror in out vdd vdd mirror_p_1to2
vvdd vdd 0 {vdd}

* REFERENCE
* The reference sinks 10 uA from IN, 5 uA a finger as in the nMOS bench.
iin in_sense 0 10u
vin_sense in in_sense 0

* OUTPUT
* OUT sits at V(IN) + vfixed while vfollow is 1 and at vfixed while vfollow is 0.
vfollow follow 0 1
vfixed fixed 0 0
bout out_force 0 v = v(in) * v(follow) + v(fixed)
vout_sense out out_force 0

.csparam supply={vdd}

.control
* RATIO AND SENSE
* sense gives the side of V(IN) on which OUT has the larger drain-source voltage
echo "mirror ratio = 2"
echo "mirror sense = -1"

* OUT AT V(IN)
op
let vin = v(in)
let iin = i(vin_sense)
let iout = i(vout_sense)
let vout = v(out)
echo "mirror v_in = $&vin"
echo "mirror i_in = $&iin"
echo "mirror i_out = $&iout"
echo "mirror v_out = $&vout"
destroy all

* OUT 0.1 V ABOVE AND BELOW V(IN)
* A fault between IN and OUT, such as an output gate on OUT or a short, still gives the right ratio with OUT
* at V(IN), so the post script also takes the output's slope across these two points.
alter vfixed dc=-0.1
op
let vin = v(in)
let iin = i(vin_sense)
let iout = i(vout_sense)
let vout = v(out)
echo "mirror v_in_more = $&vin"
echo "mirror i_in_more = $&iin"
echo "mirror i_out_more = $&iout"
echo "mirror v_out_more = $&vout"
destroy all

alter vfixed dc=0.1
op
let vin = v(in)
let iin = i(vin_sense)
let iout = i(vout_sense)
let vout = v(out)
echo "mirror v_in_less = $&vin"
echo "mirror i_in_less = $&iin"
echo "mirror i_out_less = $&iout"
echo "mirror v_out_less = $&vout"
destroy all

* OUT AT VDD / 2
let half = supply / 2
alter vfollow dc=0
alter vfixed dc=$&half
op
let vin = v(in)
let iin = i(vin_sense)
let iout = i(vout_sense)
let vout = v(out)
echo "mirror v_in_half = $&vin"
echo "mirror i_in_half = $&iin"
echo "mirror i_out_half = $&iout"
echo "mirror v_out_half = $&vout"
destroy all
.endc
.end
