* Essquad filter around the drawn core: Load 1, the second integrator and node 2's banks
.subckt biquad n1p n1n outp outn vcm b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss

* NODE 1 LOAD
xload1 n1p n1n vdd vss load_int

* The replica's banks carry the comparator's input pair, so node 1 carries an idle copy.
xcmpdummy n1p n1n vcm vcm vss cmpdummy vdd vss strongarm

* SECOND INTEGRATOR
xgm2 n1p n1n outp outn vdd vss gm_cell
xload2 outp outn vdd vss load_damp
xb2p b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vss outp vdd vss bank
xb2n b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vss outn vdd vss bank

.ends biquad
