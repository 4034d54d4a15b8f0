Essquad whole circuit: untrimmed step, calibration, trimmed step and idle current
.include whole_circuit.spice

.param vin_step=0.04 t_release=1u t_clock=1.05u clock_cycles=21
.param t_rise=400n t_fall=3.2u t_lead=5n t_untrimmed=600n t_trimmed=700n t_end=4.2u
.csparam end_time={t_end}
.csparam clock_period={period}

* STEPS ACROSS THE LOGIC'S EDGES
* The co-simulated logic's outputs ramp over 100 ps from 1.12 to 1.16 ns after each clock edge
* (ff to ss), and their bridges set no breakpoint that shortens the solver's first step there,
* as a source's corner does. At ff 85C one step of 74 ps across strobe_ena's edge into the
* strobe's clock gate diverged to NaN, and every shorter retry started from that NaN (sample 9
* of the seed-101 draw stopped on a time step of 2.5e-21 s). These sources put a corner every
* 20 ps from 1.00 to 1.30 ns after each clock edge, so the solver crosses the edges in steps
* of 20 ps at most.
vguide1 guide1 0 pulse(0 1m {t_clock+1.00n} 20p 20p 20p {period/2} {2*clock_cycles})
vguide2 guide2 guide1 pulse(0 1m {t_clock+1.08n} 20p 20p 20p {period/2} {2*clock_cycles})
vguide3 guide3 guide2 pulse(0 1m {t_clock+1.16n} 20p 20p 20p {period/2} {2*clock_cycles})
vguide4 guide4 guide3 pulse(0 1m {t_clock+1.24n} 20p 20p 20p {period/2} {2*clock_cycles})
rguide guide4 0 1meg

* INPUT STEPS
* The untrimmed step rises with the reset code held, the trimmed one falls after the
* code froze and the clock stopped.
vdiff vdiff 0 pwl(0 0 {t_rise} 0 {t_rise+1n} {vin_step} {t_fall} {vin_step} {t_fall+1n} 0)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(rst_n) v(done) i(vsup) v(xdut.window) v(xdut.strobe) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 2n $&end_time
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
write calibrate.raw vin vout

meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let cycles = (t_done - t_release) / const.clock_period
print cycles

* STROBE AFTER THE STEP'S SWITCH-OFF, LAST DECISION
meas tran t_step_off when v(xdut.window)=0.6 fall=last
meas tran t_strobe when v(xdut.strobe)=0.6 rise=last
let strobe_lead_ns = 1e9 * (t_strobe - t_step_off)
print strobe_lead_ns

* FROZEN CODE AND ITS HEADROOM
let read_time = const.end_time - const.clock_period
meas tran c0 find v(code0) at=read_time
meas tran c1 find v(code1) at=read_time
meas tran c2 find v(code2) at=read_time
meas tran c3 find v(code3) at=read_time
meas tran c4 find v(code4) at=read_time
meas tran c5 find v(code5) at=read_time
let code = (c0 gt 0.6) + 2*(c1 gt 0.6) + 4*(c2 gt 0.6) + 8*(c3 gt 0.6) + 16*(c4 gt 0.6) + 32*(c5 gt 0.6)
print code
let codes_below = code
let codes_above = 63 - code
print codes_below codes_above

* IDLE CURRENT, CLOCK STOPPED
let idle_start = const.end_time - 2.5 * const.clock_period
meas tran idle avg i(vsup) from=idle_start to=const.end_time
let supply_ma = -1000 * idle
print supply_ma
.endc
