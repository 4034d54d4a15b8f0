Essquad replica offset left after chopping, second window with no step and a zero preset
.include replica_sequence.spice

.control
set num_threads=1
alterparam vstep=0
alterparam vref=0
reset
save v(xdut.rbp) v(xdut.rbn) v(preset) v(strobe)
tran 1n 620n
let ramp = v(xdut.rbp) - v(xdut.rbn)
meas tran release when v(preset)=0.6 fall=2
meas tran strobe when v(strobe)=0.6 rise=2
meas tran start find ramp at=release
meas tran end find ramp at=strobe
let offset_mv = 1000 * (end - start)
print offset_mv
.endc
