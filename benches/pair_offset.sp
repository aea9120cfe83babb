* input offset of pair_n_abba at equal drain currents
xpair da db ga gb 0 0 pair_n_abba
vvdd vdd 0 {vdd}

* DIODE CONNECTIONS
* Each half is diode-connected and fed 20 uA, so the difference of the gate levels is the pair's input offset.
ia vdd da 20u
ib vdd db 20u
vshort_a da ga 0
vshort_b db gb 0

.control
op
let offset = v(ga) - v(gb)
let vgs = (v(ga) + v(gb)) / 2
echo "pair offset = $&offset"
echo "pair vgs = $&vgs"
.endc
.end
