Essquad code table: replica ramp from preset release to strobe, and the filter's -3 dB corner, for each code
.include replica_sequence.spice
.param code_first=0 code_last=63 code_step=21

.csparam first={code_first}
.csparam last={code_last}
.csparam stride={code_step}

.control
set num_threads=1
alterparam supply_ramp=0
let now = first
while now <= last
  alterparam code = $&now
  reset

  * RAMP OF THE SECOND BIT
  save v(xdut.rbp) v(xdut.rbn) v(preset) v(strobe)
  tran 1n 620n 0 $&step_cap
  let ramp = v(xdut.rbp) - v(xdut.rbn)
  meas tran release when v(preset)=0.6 fall=2
  meas tran strobe when v(strobe)=0.6 rise=2
  meas tran start find ramp at=release
  meas tran end find ramp at=strobe
  let ramp_mv = 1000 * (end - start)
  echo ramp_mv_$&now = $&ramp_mv
  destroy $curplot

  * FILTER CORNER
  save v(outp) v(outn)
  ac dec 400 1meg 40meg
  let gain_db = db(v(outp) - v(outn))
  let below = gain_db - gain_db[0] + 3
  meas ac corner when below=0 fall=1
  let fc_mhz = corner / 1e6
  echo fc_mhz_$&now = $&fc_mhz
  destroy $curplot
  setplot const
  let now = now + stride
end
.endc
