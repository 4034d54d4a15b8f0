Essquad replica ramp and filter response at one code, for the long runs' code tables
.include replica_sequence.spice

.csparam target_mv={2000*vref}
.csparam step_mv={1000*vstep}

.control
set num_threads=1
alterparam supply_ramp=0
reset

* RAMP OF THE SECOND WINDOW
save v(xdut.rbp) v(xdut.rbn) v(preset) v(strobe) v(vdd)
tran 1n 620n 0 $&step_cap
let ramp = v(xdut.rbp) - v(xdut.rbn)
let middle = 0.5 * v(vdd)[0]
meas tran release when v(preset)=$&middle fall=2
meas tran strobe when v(strobe)=$&middle rise=2
meas tran start find ramp at=release
meas tran end find ramp at=strobe
let ramp_mv = 1000 * (end - start)
print ramp_mv
destroy $curplot
setplot const
print target_mv step_mv

* FILTER RESPONSE
save v(inp) v(inn) v(outp) v(outn)
ac dec 200 100k 100meg
write ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
