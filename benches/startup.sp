Essquad replica sequence: first ramp after a supply ramp, filter common mode, settled ramp and leak
.include replica_sequence.spice

* CODE NEXT TO THE TRIM POINT
* The ramps run at code 29, next to the trim point at typical, where the ramp ends near +V_ref
* as in the search and the leak cancels to first order. At code 25 the ramp ends 27 mV past
* +V_ref, and the row read 0.60% there on the extracted core. A run at another corner can
* set the code next to its own trim point (signoff sim --at code=N).
.param code=29

.control
set num_threads=1
let step_and_period = step_volts * period_seconds
save v(xdut.rbp) v(xdut.rbn) v(outp) v(outn) v(vdd) v(preset) v(strobe)

tran 1n 1u 0 $&step_cap
let ramp = v(xdut.rbp) - v(xdut.rbn)

* RAMPS FROM PRESET RELEASE TO STROBE
meas tran release1 when v(preset)=0.6 fall=1
meas tran release3 when v(preset)=0.6 fall=3
meas tran strobe1 when v(strobe)=0.6 rise=1
meas tran strobe3 when v(strobe)=0.6 rise=3
meas tran start1 find ramp at=release1
meas tran end1 find ramp at=strobe1
meas tran start3 find ramp at=release3
meas tran end3 find ramp at=strobe3
let replica_error_pct = 100 * abs((end1 - start1) / (end3 - start3) - 1)
print replica_error_pct
let ramp_mv = 1000 * (end3 - start3)
print ramp_mv

* FILTER COMMON MODE BEFORE THE THIRD STROBE
let settled = strobe3 - 20n
meas tran outp_avg avg v(outp) from=settled to=strobe3
meas tran outn_avg avg v(outn) from=settled to=strobe3
meas tran supply avg v(vdd) from=settled to=strobe3
let filter_cm_fraction = (outp_avg + outn_avg) / (2 * supply)
print filter_cm_fraction

* LEAK
* The AC run holds the window open with chop low, the preset open and the step at zero.
* At 5 MHz the node's output conductance no longer shows in |H|, so |H| gives g/C. A DC
* step would drive the open integrator to a rail in the operating point.
alterparam vstep=0
alterparam vref=0
reset
ac lin 1 5meg 5meg
let gain = mag(v(xdut.rbp) - v(xdut.rbn))
let predicted_mv = 1000 * 2 * pi * 5meg * gain * const.step_and_period
print predicted_mv
let ramp_error_pct = 100 * abs(tran1.ramp_mv / predicted_mv - 1)
print ramp_error_pct
.endc
