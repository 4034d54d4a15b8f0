* Essquad's analog blocks held as after calibration, with the code as a parameter
.subckt essquad_fixed inp inn outp outn vcm vdd vss code=32
vb0 b0 vss {vdd * (floor(code / 1) % 2)}
vbb0 bb0 vss {vdd * (1 - floor(code / 1) % 2)}
vb1 b1 vss {vdd * (floor(code / 2) % 2)}
vbb1 bb1 vss {vdd * (1 - floor(code / 2) % 2)}
vb2 b2 vss {vdd * (floor(code / 4) % 2)}
vbb2 bb2 vss {vdd * (1 - floor(code / 4) % 2)}
vb3 b3 vss {vdd * (floor(code / 8) % 2)}
vbb3 bb3 vss {vdd * (1 - floor(code / 8) % 2)}
vb4 b4 vss {vdd * (floor(code / 16) % 2)}
vbb4 bb4 vss {vdd * (1 - floor(code / 16) % 2)}
vb5 b5 vss {vdd * (floor(code / 32) % 2)}
vbb5 bb5 vss {vdd * (1 - floor(code / 32) % 2)}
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
