Threshold and off-current bench for sg13_lv_nmos and sg13_lv_pmos

.param vdd = 0.8
.csparam vdd = {vdd}

* NMOS, COMMON GATE, ONE DRAIN SOURCE PER LENGTH
vgn gn 0 0
vdn130 dn130 0 {vdd}
vdn180 dn180 0 {vdd}
vdn260 dn260 0 {vdd}
vdn500 dn500 0 {vdd}
vdn1000 dn1000 0 {vdd}
vdn2000 dn2000 0 {vdd}
xn130 dn130 gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xn180 dn180 gn 0 0 sg13_lv_nmos w=1u l=0.18u ng=1
xn260 dn260 gn 0 0 sg13_lv_nmos w=1u l=0.26u ng=1
xn500 dn500 gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xn1000 dn1000 gn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xn2000 dn2000 gn 0 0 sg13_lv_nmos w=1u l=2u ng=1

* PMOS, SOURCE AND BULK AT VDD, GATE AT VDD MINUS VGP
vsup sup 0 {vdd}
vgp sup gp 0
vdp130 dp130 0 0
vdp180 dp180 0 0
vdp260 dp260 0 0
vdp500 dp500 0 0
vdp1000 dp1000 0 0
vdp2000 dp2000 0 0
xp130 dp130 gp sup sup sg13_lv_pmos w=1u l=0.13u ng=1
xp180 dp180 gp sup sup sg13_lv_pmos w=1u l=0.18u ng=1
xp260 dp260 gp sup sup sg13_lv_pmos w=1u l=0.26u ng=1
xp500 dp500 gp sup sup sg13_lv_pmos w=1u l=0.5u ng=1
xp1000 dp1000 gp sup sup sg13_lv_pmos w=1u l=1u ng=1
xp2000 dp2000 gp sup sup sg13_lv_pmos w=1u l=2u ng=1

.control
* No node may be named vdd. A node vdd would shadow the parameter vdd in the
* sweep commands once the first analysis has run.

* NMOS SWEEP
dc vgn 0 $&vdd 5m
let vgs = v(gn)
echo vgs_nmos = $&vgs
foreach length 130 180 260 500 1000 2000
  let id = -i(vdn$length)
  let ioff = id[0]
  echo id_nmos_l$length = $&id
  echo ioff_nmos_l$length = $&ioff
end

* PMOS SWEEP
dc vgp 0 $&vdd 5m
let vgs = v(sup) - v(gp)
echo vgs_pmos = $&vgs
foreach length 130 180 260 500 1000 2000
  let id = i(vdp$length)
  let ioff = id[0]
  echo id_pmos_l$length = $&id
  echo ioff_pmos_l$length = $&ioff
end
.endc

.end
