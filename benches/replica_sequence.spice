* Essquad replica sequence at a fixed code: three preset, integrate and compare cycles after a supply ramp
.include ../spice/essquad.spice
.include code_source.spice

.include reference.spice
.param code=25 supply_ramp=1
.param period=100n duty=0.5 t_first=200n t_logic=0.2n t_buffer=70p

* CALIBRATION SOURCES
* Common mode of each pin pair from vcm, and the source resistance of each pin.
.param step_cm=0 ref_cm=0 rstep=100 rref=100

.csparam step_volts={vstep}
.csparam period_seconds={period}

* TIME STEP CAP
* Every transient of this sequence caps its step at 0.5 ns (tran 1n ... 0 $&step_cap). With
* the header's own steps, runs stopped on time steps of 1e-21 s at the preset buffer's output,
* in the supply ramp at typical, at a preset edge at ss 0C and at the chopper's swap back
* (code 3 of the ss 85C table).
.csparam step_cap=0.5n

* SUPPLY AND CODE
* The supply ramps from zero for the start-up checks. Benches that read only the later ramps
* set supply_ramp=0, because the ramp starts from an operating point taken at full supply,
* and that jump stopped one code of the ss 85C table on a time step of 1e-21 s.
vsup vdd 0 dc {vdd} pwl(0 {vdd*(1-supply_ramp)} 100n {vdd})
xcode b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 code_source code={code}

* CLOCK
* Through 50 ohm and the IP's own clock buffer (xbclk, below), which drives the sequencer as
* in the IP.
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p {duty*period-100p} {period})
rclk clksrc clkpin 50

* SEARCH LOGIC OUTPUTS
* Three bits from t_first on, each an integrate, a compare and a preset cycle, with the
* edges that cal_sar gives them a little after the clock. t_buffer is the buffered clock's
* delay from the source at typical (50 to 100 ps over the corners), so the edges keep
* t_logic after the buffered clock. chop follows the clock's falling edge, which duty places.
* The DC values hold the preset off, the window open and chop low for AC runs, because a
* closed preset would add the reference's node to the replica's.
vpre preseta 0 dc 0 pulse({vdd} 0 {t_first+t_buffer+t_logic} 100p 100p {2*period-100p} {3*period} 3)
vwin windowa 0 dc {vdd} pulse(0 {vdd} {t_first+t_buffer+t_logic} 100p 100p {period-100p} {3*period} 3)
vchop chopa 0 dc 0 pulse(0 {vdd} {t_first+duty*period+t_buffer+t_logic} 100p 100p {period-100p} {3*period} 3)
vstb strobe_ena 0 dc 0 pulse(0 {vdd} {t_first+t_buffer+t_logic} 100p 100p {period-100p} {3*period} 3)
xseq clk preseta windowa chopa strobe_ena preset presetb window windowb chop chopb strobe vdd 0 sequencer

* STEP, REFERENCE AND INPUT AROUND VCM
bstepp stepsp 0 v = v(vcm) + {step_cm} + {vstep/2}
bstepn stepsn 0 v = v(vcm) + {step_cm} - {vstep/2}
vacp stepap stepsp dc 0 ac 0.5
vacn stepan stepsn dc 0 ac 0.5 180
rstepp stepap stepp {rstep}
rstepn stepan stepn {rstep}
brefp refsp 0 v = v(vcm) + {ref_cm} + {vref/2}
brefn refsn 0 v = v(vcm) + {ref_cm} - {vref/2}
rrefp refsp refp {rref}
rrefn refsn refn {rref}
bincm incm 0 v = v(vcm)
vinp insp incm dc 0 ac 0.5
vinn insn incm dc 0 ac 0.5 180
rinp insp inp 200
rinn insn inn 200

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm stepp stepn refp refn b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5
+ preset presetb window windowb chop chopb strobe q vdd 0 essquad_analog
xnext qnext q vdd 0 sg13g2_buf_1
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* CLOCK BUFFER AND VCM LOAD
* Each driver that reads vcm (input, step and reference) takes it on the gate of one input
* pair device. Source, drain and bulk sit at ground, so the gate is in inversion and loads
* vcm with its whole channel capacitance, more than a pair device in saturation would. The
* bench's own devices come after the device under test, so that a mismatch sample draws the
* same values for the IP's devices as before they were added.
xbclk clk clkpin vdd 0 sg13g2_buf_2
xvcmin 0 vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xvcmstep 0 vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xvcmref 0 vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
