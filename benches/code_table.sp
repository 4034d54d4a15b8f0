Essquad code table at the calibrated code: the search's code from the replica ramps, then the filter's .ac there and at the next code
.include replica_sequence.spice

.csparam target_mv={2000*vref}

.control
set num_threads=1
alterparam supply_ramp=0
let ramps = vector(64) * 0
let falling = 1
let known = vector(64) * 0
let code = 0
let wanted = 0
let guessed = 0
let settled = 0
let moves = 0

* CALIBRATED CODE
* The replica's ramp from the preset at -vref to the strobe runs against 2 vref, and goes
* as 1/(F + code), so 1/ramp is close to a line in the code. The ends give a first guess,
* and the pair around it the crossing x. The replica's bank lacks the filter's half unit,
* so the search keeps floor(x), the code nearest the filter's own x - 0.5. The pair moves
* a code at a time until it holds the crossing.
while settled = 0
  if known[wanted] = 0
    alterparam code = $&wanted
    reset
    save v(xdut.rbp) v(xdut.rbn) v(preset) v(strobe) v(vdd)
    tran 1n 620n 0 $&step_cap
    let ramp = v(xdut.rbp) - v(xdut.rbn)
    let middle = 0.5 * v(vdd)[0]
    meas tran release when v(preset)=$&middle fall=2
    meas tran strobe when v(strobe)=$&middle rise=2
    meas tran start find ramp at=release
    meas tran end find ramp at=strobe
    let ramp_mv = 1000 * (end - start)
    set ramp_text = $&ramp_mv
    destroy $curplot
    setplot const
    let ramps[wanted] = $ramp_text
    let known[wanted] = 1
    echo ramp at code $&wanted: $ramp_text mV
  end
  if known[0] = 0
    let wanted = 0
  else
    if known[63] = 0
      let wanted = 63
    else
      if guessed = 0
        let slope = (1 / ramps[63] - 1 / ramps[0]) / 63
        if slope <= 0
          let falling = 0
          let slope = 1
        end
        let first_guess = (1 / target_mv - 1 / ramps[0]) / slope
        let code = floor(first_guess)
        let code = code * (code > 0) * (code < 62) + 62 * (code >= 62)
        let guessed = 1
      end
      if known[code] = 0
        let wanted = code
      else
        if known[code + 1] = 0
          let wanted = code + 1
        else
          let slope = 1 / ramps[code + 1] - 1 / ramps[code]
          if slope <= 0
            let falling = 0
            let slope = 1
            let moves = 64
          end
          let trim_code = code + (1 / target_mv - 1 / ramps[code]) / slope
          let settled = 1
          if trim_code < code & code > 0 & moves < 64
            let code = code - 1
            let settled = 0
          end
          if trim_code >= code + 1 & code < 62 & moves < 64
            let code = code + 1
            let settled = 0
          end
          let moves = moves + 1
        end
      end
    end
  end
end
let calibrated = floor(trim_code)
let calibrated = calibrated * (calibrated > 0) * (calibrated < 63) + 63 * (calibrated >= 63)
if falling = 1
  print trim_code
  let code = calibrated
  print code
else
  echo error: the replica's ramp does not fall with the code, so no code is calibrated
end

* FILTER RESPONSE
* The bank step is taken from the calibrated code to the next; at code 63, where there is
* no next, from 62 to 63.
let following = calibrated + 1
let previous = calibrated
if following > 63
  let following = 63
  let previous = 62
end
let roles = 4 * (1 - falling)
while roles < 4
  if roles = 0
    alterparam code = $&previous
    set record = ac_code.raw
  end
  if roles = 1
    alterparam code = $&following
    set record = ac_next.raw
  end
  if roles = 2
    alterparam code = 0
    set record = ac_empty.raw
  end
  if roles = 3
    alterparam code = 63
    set record = ac_full.raw
  end
  reset
  save v(inp) v(inn) v(outp) v(outn)
  ac dec 200 100k 100meg
  write $record v(inp) v(inn) v(outp) v(outn)
  destroy $curplot
  setplot const
  let roles = roles + 1
end
.endc
