* Essquad whole-circuit fixture: supply, clock and reset, step and reference around vcm, next stage
.include ../spice/essquad.spice

.include reference.spice
.param period=100n

* CALIBRATION SOURCES
* Common mode of each pin pair from vcm, and the source resistance of each pin.
.param step_cm=0 ref_cm=0 rstep=100 rref=100

* SUPPLY AND CONTROL
vsup vdd 0 pwl(0 0 100n {vdd})
vclk clksrc 0 pulse(0 {vdd} {t_clock} 100p 100p {period/2-100p} {period} {clock_cycles})
vrst rstsrc 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rclk clksrc clk 50
rrst rstsrc rst_n 50

* INPUT, STEP AND REFERENCE AROUND VCM
binp insp 0 v = v(vcm) + 0.5*v(vdiff)
binn insn 0 v = v(vcm) - 0.5*v(vdiff)
rinp insp inp 200
rinn insn inn 200
bstepp stepsp 0 v = v(vcm) + {step_cm} + {vstep/2}
bstepn stepsn 0 v = v(vcm) + {step_cm} - {vstep/2}
rstepp stepsp stepp {rstep}
rstepn stepsn stepn {rstep}
brefp refsp 0 v = v(vcm) + {ref_cm} + {vref/2}
brefn refsn 0 v = v(vcm) + {ref_cm} - {vref/2}
rrefp refsp refp {rref}
rrefn refsn refn {rref}

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm stepp stepn refp refn clk rst_n done
+ code0 code1 code2 code3 code4 code5 vdd 0 essquad
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u
xnextdone donenext done vdd 0 sg13g2_buf_1
xnext0 codenext0 code0 vdd 0 sg13g2_buf_1
xnext1 codenext1 code1 vdd 0 sg13g2_buf_1
xnext2 codenext2 code2 vdd 0 sg13g2_buf_1
xnext3 codenext3 code3 vdd 0 sg13g2_buf_1
xnext4 codenext4 code4 vdd 0 sg13g2_buf_1
xnext5 codenext5 code5 vdd 0 sg13g2_buf_1

* VCM LOAD
* Each driver that reads vcm (input, step and reference) takes it on the gate of one input
* pair device. Source, drain and bulk sit at ground, so the gate is in inversion and loads
* vcm with its whole channel capacitance, more than a pair device in saturation would. The
* bench's own devices come after the device under test, so that a mismatch sample draws the
* same values for the IP's devices as before they were added.
xvcmin 0 vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xvcmstep 0 vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xvcmref 0 vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
