Essquad replica sequence: first ramp after a supply ramp, filter common mode, settled ramp, offset and leak
.include replica_sequence.spice

.control
set num_threads=1
save v(xdut.rbp) v(xdut.rbn) v(outp) v(outn) v(vdd)
tran 1n 1u
let ramp = v(xdut.rbp) - v(xdut.rbn)
meas tran start1 find ramp at=199n
meas tran end1 find ramp at=304n
meas tran start3 find ramp at=799n
meas tran end3 find ramp at=904n
let replica_error_pct = 100 * abs((end1 - start1) / (end3 - start3) - 1)
print replica_error_pct
meas tran outp_avg avg v(outp) from=880n to=900n
meas tran outn_avg avg v(outn) from=880n to=900n
meas tran supply avg v(vdd) from=880n to=900n
let filter_cm_fraction = (outp_avg + outn_avg) / (2 * supply)
print filter_cm_fraction
let ramp_mv = 1000 * (end3 - start3)
print ramp_mv

* OFFSET
* With no step and a zero preset, what the chopped window leaves is offset, not leak.
alterparam vstep=0
alterparam vref=0
reset
tran 1n 1u
let ramp = v(xdut.rbp) - v(xdut.rbn)
meas tran zero_start find ramp at=799n
meas tran zero_end find ramp at=904n
let offset_mv = 1000 * (zero_end - zero_start)
print offset_mv

* LEAK
* The AC run holds the window open with chop low and the step at zero. The preset
* stays on, and the reference's 1 Mohm source then only fixes the operating point.
alterparam rref=1meg
reset
ac lin 1 1meg 1meg
let gain = mag(v(xdut.rbp) - v(xdut.rbn))
let predicted_mv = 1000 * 2 * pi * 1meg * gain * 0.05 * 100n
print predicted_mv
let ramp_error_pct = 100 * abs(tran1.ramp_mv / predicted_mv - 1)
print ramp_error_pct
.endc
