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
