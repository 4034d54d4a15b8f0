Essquad replica ramp against its transconductance over capacitance from an AC run
.include ../spice/essquad.spice

.param code=25 vstep=0.05 vref=0.152 rref=100


* SUPPLY AND CODE
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vb0 b0 0 {vdd * (floor(code / 1) % 2)}
vbb0 bb0 0 {vdd * (1 - floor(code / 1) % 2)}
vb1 b1 0 {vdd * (floor(code / 2) % 2)}
vbb1 bb1 0 {vdd * (1 - floor(code / 2) % 2)}
vb2 b2 0 {vdd * (floor(code / 4) % 2)}
vbb2 bb2 0 {vdd * (1 - floor(code / 4) % 2)}
vb3 b3 0 {vdd * (floor(code / 8) % 2)}
vbb3 bb3 0 {vdd * (1 - floor(code / 8) % 2)}
vb4 b4 0 {vdd * (floor(code / 16) % 2)}
vbb4 bb4 0 {vdd * (1 - floor(code / 16) % 2)}
vb5 b5 0 {vdd * (floor(code / 32) % 2)}
vbb5 bb5 0 {vdd * (1 - floor(code / 32) % 2)}

* SEARCH SEQUENCE
* Three ramps at 200, 500 and 800 ns, the last one settled, each preset, integrated for 100 ns and chopped
* halfway, as the search logic drives them.
vpre preset 0 dc {vdd} pwl(0 0 100n {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0)
vpreb presetb 0 dc 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd})
vwin window 0 dc {vdd} pwl(0 0 202n 0 202.1n {vdd} 302n {vdd} 302.1n 0 502n 0 502.1n {vdd} 602n {vdd} 602.1n 0 802n 0 802.1n {vdd} 902n {vdd} 902.1n 0)
vwinb windowb 0 dc 0 pwl(0 0 100n {vdd} 202n {vdd} 202.1n 0 302n 0 302.1n {vdd} 502n {vdd} 502.1n 0 602n 0 602.1n {vdd} 802n {vdd} 802.1n 0 902n 0 902.1n {vdd})
vchop chop 0 dc 0 pwl(0 0 252n 0 252.1n {vdd} 352n {vdd} 352.1n 0 552n 0 552.1n {vdd} 652n {vdd} 652.1n 0 852n 0 852.1n {vdd} 952n {vdd} 952.1n 0)
vchopb chopb 0 dc {vdd} pwl(0 0 100n {vdd} 252n {vdd} 252.1n 0 352n 0 352.1n {vdd} 552n {vdd} 552.1n 0 652n 0 652.1n {vdd} 852n {vdd} 852.1n 0 952n 0 952.1n {vdd})
vstb strobe 0 0

* STEP, REFERENCE AND INPUT AROUND VCM
bstepp stepsp 0 v = v(vcm) + {vstep/2}
bstepn stepsn 0 v = v(vcm) - {vstep/2}
vacp stepap stepsp dc 0 ac 0.5
vacn stepan stepsn dc 0 ac 0.5 180
rstepp stepap stepp 100
rstepn stepan stepn 100
brefp refsp 0 v = v(vcm) + {vref/2}
brefn refsn 0 v = v(vcm) - {vref/2}
rrefp refsp refp {rref}
rrefn refsn refn {rref}
rinp vcm inp 200
rinn vcm inn 200

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm stepp stepn refp refn b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5
+ preset presetb window windowb chop chopb strobe q vdd 0 essquad_analog
xnext qnext q vdd 0 sg13g2_buf_1
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
save v(xdut.rbp) v(xdut.rbn)
tran 1n 1u
let ramp = v(xdut.rbp) - v(xdut.rbn)
meas tran start3 find ramp at=799n
meas tran end3 find ramp at=904n
let ramp_mv = 1000 * (end3 - start3)
print ramp_mv

* OFFSET
* With no step and a zero preset, what the chopped window leaves is offset, not leak.
alterparam vstep=0
alterparam vref=0
reset
tran 1n 1u
let ramp = v(xdut.rbp) - v(xdut.rbn)
meas tran zero_start find ramp at=799n
meas tran zero_end find ramp at=904n
let offset_mv = 1000 * (zero_end - zero_start)
print offset_mv

* LEAK
* The AC run holds the window open with chop low and the step at zero. The preset
* stays on, and the reference's 1 Mohm source then only fixes the operating point.
alterparam rref=1meg
reset
ac lin 1 1meg 1meg
let gain = mag(v(xdut.rbp) - v(xdut.rbn))
let predicted_mv = 1000 * 2 * pi * 1meg * gain * 0.05 * 100n
print predicted_mv
let ramp_error_pct = 100 * abs(tran1.ramp_mv / predicted_mv - 1)
print ramp_error_pct
.endc
