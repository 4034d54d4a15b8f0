* Essquad filter around the drawn core: Load 1, the second integrator and node 2's banks
.subckt biquad n1p n1n outp outn vcm b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss

* NODE 1 LOAD
xload1 n1p n1n vdd vss load_int

* The replica's banks carry the comparator's input pair, so node 1 carries an idle copy.
xcmpdummy n1p n1n vcm vcm vss cmpdummy vdd vss strongarm

* REPLICA SWITCH COPIES
* The replica node carries one closed chopper gate and two open ones (chopper and
* preset). Both filter nodes get the same, so C1 = C2 still holds.
xsw1p vdd vss n1p open1p vdd vss tgate
xsw2p vss vdd n1p vcm vdd vss tgate
xsw3p vss vdd n1p vcm vdd vss tgate
xsw1n vdd vss n1n open1n vdd vss tgate
xsw2n vss vdd n1n vcm vdd vss tgate
xsw3n vss vdd n1n vcm vdd vss tgate
xsw4p vdd vss outp open2p vdd vss tgate
xsw5p vss vdd outp vcm vdd vss tgate
xsw6p vss vdd outp vcm vdd vss tgate
xsw4n vdd vss outn open2n vdd vss tgate
xsw5n vss vdd outn vcm vdd vss tgate
xsw6n vss vdd outn vcm vdd vss tgate

* SECOND INTEGRATOR
xgm2 n1p n1n outp outn vdd vss gm_cell
xload2 outp outn vdd vss load_damp
xb2p b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 outp vdd vss bank
xb2n b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 outn vdd vss bank

.ends biquad
