Essquad whole circuit: untrimmed step, calibration, trimmed step and idle current
.include ../spice/essquad.spice

.param vstep=0.05 vref=0.152 vin_step=0.04
.param period=100n

* SUPPLY AND CONTROL
vsup vdd 0 pwl(0 0 100n {vdd})
vclk clksrc 0 pulse(0 {vdd} 1.05u 100p 100p {period/2-100p} {period} 24)
vrst rstsrc 0 pwl(0 0 1u 0 1.0001u {vdd})
rclk clksrc clk 50
rrst rstsrc rst_n 50

* INPUT, STEP AND REFERENCE AROUND VCM
vdiff vdiff 0 pwl(0 0 400n 0 401n {vin_step} 3.5u {vin_step} 3.501u 0)
binp insp 0 v = v(vcm) + 0.5*v(vdiff)
binn insn 0 v = v(vcm) - 0.5*v(vdiff)
rinp insp inp 200
rinn insn inn 200
bstepp stepsp 0 v = v(vcm) + {vstep/2}
bstepn stepsn 0 v = v(vcm) - {vstep/2}
rstepp stepsp stepp 100
rstepn stepsn stepn 100
brefp refsp 0 v = v(vcm) + {vref/2}
brefn refsn 0 v = v(vcm) - {vref/2}
rrefp refsp refp 100
rrefn refsn refn 100

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm stepp stepn refp refn clk rst_n done
+ code0 code1 code2 code3 code4 code5 vdd 0 essquad
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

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
