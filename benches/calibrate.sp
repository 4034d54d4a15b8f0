Essquad whole circuit: untrimmed step, calibration, trimmed step and idle current
.include whole_circuit.spice

.param vin_step=0.04 t_release=1u t_clock=1.05u clock_cycles=24

* INPUT STEPS
vdiff vdiff 0 pwl(0 0 400n 0 401n {vin_step} 3.5u {vin_step} 3.501u 0)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(rst_n) v(done) i(vsup) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 2n 4.5u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
write calibrate.raw vin vout

meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let cycles = (t_done - t_release) / 100n
print cycles

meas tran c0 find v(code0) at=4.4u
meas tran c1 find v(code1) at=4.4u
meas tran c2 find v(code2) at=4.4u
meas tran c3 find v(code3) at=4.4u
meas tran c4 find v(code4) at=4.4u
meas tran c5 find v(code5) at=4.4u
let code = (c0 gt 0.6) + 2*(c1 gt 0.6) + 4*(c2 gt 0.6) + 8*(c3 gt 0.6) + 16*(c4 gt 0.6) + 32*(c5 gt 0.6)
print code

meas tran idle avg i(vsup) from=4.25u to=4.5u
let supply_ma = -1000 * idle
print supply_ma
.endc
