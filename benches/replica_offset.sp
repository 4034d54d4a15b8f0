Essquad replica offset left after chopping, second window with no step and a zero preset
.include replica_sequence.spice

.control
set num_threads=1
alterparam vstep=0
alterparam vref=0
reset

* NO STROBE
* With no step and no reference the comparator's inputs sit within a millivolt of each other,
* and its regeneration stopped one sample on a time step of 1e-21 s. The comparator plays no
* part here, so it stays in reset and the ramp is read at the second window's closing edge.
alter @vstb[pulse] = [ 0 0 0 100p 100p 1n 300n 1 ]
save v(xdut.rbp) v(xdut.rbn) v(preset) v(window)
tran 1n 620n 0 $&step_cap
let ramp = v(xdut.rbp) - v(xdut.rbn)
meas tran release when v(preset)=0.6 fall=2
meas tran close when v(window)=0.6 fall=4
meas tran start find ramp at=release
meas tran end find ramp at=close
let offset_mv = 1000 * (end - start)
print offset_mv
.endc
