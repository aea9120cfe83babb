* sense amplifier trim search, residual offset and resolve time
xamp inp inn sae trim0 trim1 trim2 trim3 dout latch_p latch_n vdd vss sense_amp
vvdd vdd 0 {vdd}
vvss vss 0 0
.param vref={vdd - 0.1}
cdout dout 0 5f


* INPUTS
* INP is vbase plus vstep. vstep is 0 for every comparison and steps the input by +20 mV over the second of the
* resolve run's three SAE pulses. The control block sets both sources' timing from the pulse width.
vinn inn 0 {vref}
vbase base 0 {vref}
vstep inp base pulse(0 0 7.9n 10p 10p 8n 16n)
vsae sae 0 pulse(0 0 0.1n 30p 30p 4n 8n)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* TEMPERATURE
bcelsius celsius 0 v = temper

.csparam supply={vdd}
.csparam reference={vref}

.control
set noaskquit
let limit = 0.15
let fine = 1e-4
let coarse = 5e-4
let failed = 0

* SAE WIDTH BY TEMPERATURE
* signoff gives the deck its temperature but not its corner, so every -40 C corner takes the 10 ns that the
* extracted latch needs at ss to settle. A comparison reads the latch nodes 50 ps before SAE starts to fall,
* the state that the latch has resolved to by then.
op
let celsius = v(celsius)
set celsius = $&celsius
destroy all
setplot const
if $celsius < -20
  let width = 10n
else
  let width = 4n
end
let period = width + 4e-9
let read = 0.1e-9 + 30e-12 + width - 50e-12
let stop = read + 20e-12
let step_at = period - 0.1e-9
let step_period = 2 * period
let resolve_stop = 2 * period + width + 0.9e-9
let low_at = period - 0.1e-9
let high_at = 2 * period - 0.1e-9
let last_at = 2 * period + width + 0.8e-9

* HOLD CURRENT
* SAE and the input step stay low for 20 ns. The output latch starts on its metastable point, where the
* operating point lands, and mostly falls to a rail within a few ns, so each pin's current is averaged over
* the last 5 ns. At ss and -40 C it can stay near that point for longer, and the post script then leaves the
* current out.
tran 0.5n 20n
meas tran hold_vdd avg i(vvdd) from=15n to=20n
meas tran hold_vss avg i(vvss) from=15n to=20n
meas tran hold_inp avg i(vbase) from=15n to=20n
meas tran hold_inn avg i(vinn) from=15n to=20n
meas tran hold_sae avg i(vsae) from=15n to=20n
meas tran hold_trim0 avg i(vtrim0) from=15n to=20n
meas tran hold_trim1 avg i(vtrim1) from=15n to=20n
meas tran hold_trim2 avg i(vtrim2) from=15n to=20n
meas tran hold_trim3 avg i(vtrim3) from=15n to=20n
meas tran hold_level find v(dout) at=20n
echo "sense hold_vdd = $&hold_vdd"
echo "sense hold_vss = $&hold_vss"
echo "sense hold_inp = $&hold_inp"
echo "sense hold_inn = $&hold_inn"
echo "sense hold_sae = $&hold_sae"
echo "sense hold_trim0 = $&hold_trim0"
echo "sense hold_trim1 = $&hold_trim1"
echo "sense hold_trim2 = $&hold_trim2"
echo "sense hold_trim3 = $&hold_trim3"
echo "sense hold_level = $&hold_level"
destroy all
setplot const
alter @vsae[pulse] = [ 0 $&supply 0.1n 30p 30p $&width $&period ]

* SEARCH FROM THE MSB
let code = 0
let weight = 8
while weight >= 1
  let trial = code + weight
  let rest = trial
  let bit = 0
  while bit < 4
    let on = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = on * supply
    alter vtrim$&bit dc=$&level
    let bit = bit + 1
  end
  alter vbase dc=$&reference
  tran 25p $&stop
  meas tran fell_n find v(latch_n) at=$&read
  meas tran fell_p find v(latch_p) at=$&read
  set above = 0
  if fell_p < fell_n
    set above = 1
  end
  destroy all
  setplot const
  if $above = 1
    let code = trial
  end
  let weight = weight / 2
end
echo "sense search_code = $&code"

* BISECTIONS
* Jobs 0 and 1 are the two codes that bracket the search's result, over the whole bracket to 0.1 mV. Jobs 2
* to 5 are codes 7, 8, 0 and 15 to 0.5 mV, for the untrimmed offset and the reach with and without the MSB.
* They start from a narrow bracket about the value that the first two jobs' step predicts, and widen it to the
* whole bracket when its ends do not differ.
let lower = code
if lower > 14
  let lower = 14
end
let codes = vector(6)
let codes[0] = lower
let codes[1] = lower + 1
let codes[2] = 7
let codes[3] = 8
let codes[4] = 0
let codes[5] = 15
let offsets = vector(6)
let job = 0
while job < 6
  let now = codes[job]
  let rest = now
  let bit = 0
  while bit < 4
    let on = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = on * supply
    alter vtrim$&bit dc=$&level
    let bit = bit + 1
  end

  let low_end = -limit
  let high_end = limit
  let target = fine
  let known = 0
  if job >= 2
    let target = coarse
    if now = codes[0]
      let offsets[job] = offsets[0]
      let known = 1
    end
    if now = codes[1]
      let offsets[job] = offsets[1]
      let known = 1
    end
    let pitch = offsets[1] - offsets[0]
    if known = 0
      if pitch > 0
        let centre = offsets[0] + (now - codes[0]) * pitch
        let width = 0.3 * abs(now - codes[0]) * pitch
        if width < 0.004
          let width = 0.004
        end
        let low_end = centre - width
        let high_end = centre + width
      end
    end
  end

  let low = low_end
  let high = high_end
  let low_seen = 0
  let high_seen = 0
  let whole = 0
  if low_end = -limit
    let whole = 1
  end
  while known = 0
    let probe = 0
    if high - low > target
      let x = (low + high) / 2
    else
      if low = low_end
        if low_seen = 0
          let x = low
          let probe = -1
        end
      end
      if probe = 0
        if high = high_end
          if high_seen = 0
            let x = high
            let probe = 1
          end
        end
      end
      if probe = 0
        break
      end
    end

    let level = reference + x
    alter vbase dc=$&level
    tran 25p $&stop
    meas tran fell_n find v(latch_n) at=$&read
    meas tran fell_p find v(latch_p) at=$&read
    set above = 0
    if fell_p < fell_n
      set above = 1
    end
    destroy all
    setplot const
    let above = $above

    if probe = 0
      if above = 1
        let high = x
      else
        let low = x
      end
    else
      let agrees = 0
      if probe = -1
        if above = 0
          let agrees = 1
          let low_seen = 1
        end
      else
        if above = 1
          let agrees = 1
          let high_seen = 1
        end
      end
      if agrees = 0
        if whole = 1
          let failed = failed + 1
          break
        end
        let low_end = -limit
        let high_end = limit
        let low = low_end
        let high = high_end
        let low_seen = 0
        let high_seen = 0
        let whole = 1
      end
    end
  end
  if known = 0
    let offsets[job] = (low + high) / 2
  end
  let value = offsets[job]
  echo "sense offset_$&job = $&value"
  let job = job + 1
end
echo "sense failed = $&failed"

* CHOSEN CODE
let chosen = codes[0]
let residual = offsets[0]
if abs(offsets[1]) < abs(offsets[0])
  let chosen = codes[1]
  let residual = offsets[1]
end
echo "sense trim_code = $&chosen"
echo "sense offset = $&residual"
let value = codes[0]
echo "sense lower_code = $&value"

* RESOLVE TIME
* The chosen code is held. SAE's first pulse at -10 mV sets DOUT low, the second at +10 mV raises it, and the
* third at -10 mV lowers it, so both edges are timed and DOUT is read after each pulse ends.
* A failed bracket leaves no code to time, so the run stops before it. A DOUT edge that does not come within
* the pulse leaves its delay at -1.
if failed = 0
  let rest = chosen
  let bit = 0
  while bit < 4
    let on = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = on * supply
    alter vtrim$&bit dc=$&level
    let bit = bit + 1
  end
  let level = reference - 0.01
  alter vbase dc=$&level
  alter @vstep[pulse] = [ 0 0.02 $&step_at 10p 10p $&period $&step_period ]
  let half = supply / 2
  let rise_delay = -1
  let fall_delay = -1
  tran 50p $&resolve_stop
  meas tran rise_delay trig v(sae) val=$&half rise=2 targ v(dout) val=$&half rise=1 td=$&period
  meas tran fall_delay trig v(sae) val=$&half rise=3 targ v(dout) val=$&half fall=1 td=$&step_period
  meas tran held_low find v(dout) at=$&low_at
  meas tran held_high find v(dout) at=$&high_at
  meas tran held_last find v(dout) at=$&last_at
  echo "sense rise_delay = $&rise_delay"
  echo "sense fall_delay = $&fall_delay"
  echo "sense held_low = $&held_low"
  echo "sense held_high = $&held_high"
  echo "sense held_last = $&held_last"
end
.endc
.end
