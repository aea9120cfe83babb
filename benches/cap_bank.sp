* capacitance of capbank_4b at every code
xbank na nb t0 t1 t2 t3 tb0 tb1 tb2 tb3 0 capbank_4b
vvdd vdd 0 {vdd}

* LATCH NODES
* NB is driven a quarter period ahead of NA, so one analysis gives both: the capacitance of NA lies in the
* imaginary part of its current and that of NB in the real part of its own. This needs no conductance
* between NA and NB, and the bank joins them only through capacitance.
vna na 0 dc {vdd} ac 1 0
vnb nb 0 dc {vdd} ac 1 90

* CODE
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vtb0 tb0 0 {vdd}
vtb1 tb1 0 {vdd}
vtb2 tb2 0 {vdd}
vtb3 tb3 0 {vdd}

.csparam supply={vdd}

.control
* An off switch leaves its bottom plate floating at a level that leakage sets. 100 MHz lies far above the
* corner of that leakage with the plate's capacitance (a few MHz at ff and 125 C) and far below the pole
* of an on switch with its units (some 10 GHz at ss and -40 C).
let tone = 100e6
let code = 0
while code < 16
  setplot const
  let rest = code
  let bit = 0
  while bit < 4
    let on = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let high = on * supply
    let low = supply - high
    alter vt$&bit dc=$&high
    alter vtb$&bit dc=$&low
    let bit = bit + 1
  end

  ac lin 1 $&tone $&tone
  let ca = -imag(i(vna)) / (2 * pi * tone)
  let cb = real(i(vnb)) / (2 * pi * tone)
  echo "bank na_$&code = $&ca"
  echo "bank nb_$&code = $&cb"
  destroy all

  setplot const
  let code = code + 1
end
.endc
.end
