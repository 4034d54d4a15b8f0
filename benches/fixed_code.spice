* Essquad's analog blocks held as after calibration, with the code as a parameter
.include code_source.spice

.subckt essquad_fixed inp inn outp outn vcm vdd vss code=32
xcode b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss code_source code={code}
vpre preset vss {vdd}
vpreb presetb vss 0
vwin window vss 0
vwinb windowb vss {vdd}
vchop chop vss 0
vchopb chopb vss {vdd}
vstb strobe vss 0
rstepp vcm stepp 100
rstepn vcm stepn 100
rrefp vcm refp 100
rrefn vcm refn 100
xanalog inp inn outp outn vcm stepp stepn refp refn b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5
+ preset presetb window windowb chop chopb strobe q vdd vss essquad_analog
xnext qnext q vdd vss sg13g2_buf_1
.ends essquad_fixed
