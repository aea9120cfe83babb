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
* An off switch leaves its bottom plate floating at a level that leakage sets, and both tones lie far above
* the corner of that leakage with the plate's capacitance (a few MHz at ff and 125 C). 100 MHz gives the
* bank's capacitance with the switches' resistance unseen. 2 GHz is near a latch's working speed, where an
* on switch's resistance in series with its units shows: the extracted bank's step is 7% lower there at tt
* and 9% lower at ss and -40 C, and a switch that is too weak lowers it much more.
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

  * ngspice takes a linear sweep of two points as one point at its start, so the sweep takes three and the
  * middle one goes unused.
  ac lin 3 100e6 2e9
  let tone = real(frequency)
  let ca = -imag(i(vna)) / (2 * pi * tone)
  let cb = real(i(vnb)) / (2 * pi * tone)
  if code = 0
    let slow = tone[0]
    let fast = tone[2]
    echo "bank tone = $&slow"
    echo "bank tone_fast = $&fast"
  end
  let slow = ca[0]
  let fast = ca[2]
  echo "bank na_$&code = $&slow"
  echo "bank na_fast_$&code = $&fast"
  let slow = cb[0]
  let fast = cb[2]
  echo "bank nb_$&code = $&slow"
  echo "bank nb_fast_$&code = $&fast"
  destroy all

  setplot const
  let code = code + 1
end
.endc
.end
