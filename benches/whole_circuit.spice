* Essquad whole-circuit fixture: supply, clock and reset, step and reference around vcm, next stage
.include ../spice/essquad.spice

.include reference.spice
.param period=100n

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
