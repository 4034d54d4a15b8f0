Essquad start-up: first replica ramp after a supply ramp, and the filter's common mode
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
.endc
