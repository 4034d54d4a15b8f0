Essquad replica trim point from the second ramp at two neighbouring codes
.include replica_sequence.spice
.param code_low=25

.csparam first={code_low}
.csparam target_mv={2000*vref}

.control
set num_threads=1
alterparam supply_ramp=0
let now = first
while now <= first + 1
  alterparam code = $&now
  reset
  save v(xdut.rbp) v(xdut.rbn) v(preset) v(strobe)
  tran 1n 620n 0 $&step_cap
  let ramp = v(xdut.rbp) - v(xdut.rbn)
  meas tran release when v(preset)=0.6 fall=2
  meas tran strobe when v(strobe)=0.6 rise=2
  meas tran start find ramp at=release
  meas tran end find ramp at=strobe
  let ramp_mv = 1000 * (end - start)
  if now = first
    set ramp_low = $&ramp_mv
  else
    set ramp_high = $&ramp_mv
  end
  destroy $curplot
  setplot const
  let now = now + 1
end

* CROSSING ON THE 1/RAMP LINE
* fixed_codes is the capacitance that does not switch, in bank units, from the same line.
let ramp_low_mv = $ramp_low
let ramp_high_mv = $ramp_high
let slope = 1 / ramp_high_mv - 1 / ramp_low_mv
let trim_code = first + (1 / target_mv - 1 / ramp_low_mv) / slope
let fixed_codes = 1 / (ramp_low_mv * slope) - first
print ramp_low_mv ramp_high_mv
print trim_code fixed_codes
.endc
