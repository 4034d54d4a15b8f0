* Essquad replica sequence at a fixed code: three preset, integrate and chop cycles after a supply ramp
.include ../spice/essquad.spice
.include code_source.spice

.param code=25 vstep=0.05 vref=0.152 rref=100

* SUPPLY AND CODE
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xcode b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 code_source code={code}

* SEARCH SEQUENCE
* Three ramps at 200, 500 and 800 ns, each preset, integrated for 100 ns and chopped
* halfway, as the search logic drives them. The DC values hold the window open with
* the preset on and chop low, for AC runs.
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
