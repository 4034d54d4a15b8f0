* Essquad replica integrator around the drawn core
.subckt replica rop ron rbp rbn rip rin stepp stepn refp refn vcm
+ preset presetb window windowb chop chopb vdd vss

* LOAD 1 COPY AND GM_FB DUMMY
* Both carry no signal current, so they sit behind their own chopper. The charge on
* the transconductor's side is what the swap moves, and it is kept to its drains and
* switches.
xload rlp rln vdd vss load_int
xdfb vcm vcm rlp rln vdd vss gm_cell

* GM_2 DUMMY
* Gm_2's gates, with the Miller swing of node 2, come from a copy of the second
* integrator without its banks.
xdgm2 rbp rbn dop don vdd vss gm_cell
xdload dop don vdd vss load_damp

* OUTPUT CHOPPERS
xco1 chopb chop rop rbp vdd vss tgate
xco2 chopb chop ron rbn vdd vss tgate
xco3 chop chopb rop rbn vdd vss tgate
xco4 chop chopb ron rbp vdd vss tgate
xcl1 chopb chop rlp rbp vdd vss tgate
xcl2 chopb chop rln rbn vdd vss tgate
xcl3 chop chopb rlp rbn vdd vss tgate
xcl4 chop chopb rln rbp vdd vss tgate

* STEP CHOPPER AND WINDOW
* The transconductor inverts, so the step goes in crossed while chop is low. Four
* gates in parallel shorten the input's settling at the mid-window swap, because that
* time is lost from the integral. They do not load the replica node.
xci1a chopb chop stepn sp vdd vss tgate
xci1b chopb chop stepn sp vdd vss tgate
xci1c chopb chop stepn sp vdd vss tgate
xci1d chopb chop stepn sp vdd vss tgate
xci2a chopb chop stepp sn vdd vss tgate
xci2b chopb chop stepp sn vdd vss tgate
xci2c chopb chop stepp sn vdd vss tgate
xci2d chopb chop stepp sn vdd vss tgate
xci3a chop chopb stepp sp vdd vss tgate
xci3b chop chopb stepp sp vdd vss tgate
xci3c chop chopb stepp sp vdd vss tgate
xci3d chop chopb stepp sp vdd vss tgate
xci4a chop chopb stepn sn vdd vss tgate
xci4b chop chopb stepn sn vdd vss tgate
xci4c chop chopb stepn sn vdd vss tgate
xci4d chop chopb stepn sn vdd vss tgate
xw1a window windowb sp rip vdd vss tgate
xw1b window windowb sp rip vdd vss tgate
xw1c window windowb sp rip vdd vss tgate
xw1d window windowb sp rip vdd vss tgate
xw2a window windowb sn rin vdd vss tgate
xw2b window windowb sn rin vdd vss tgate
xw2c window windowb sn rin vdd vss tgate
xw2d window windowb sn rin vdd vss tgate
xv1a windowb window vcm rip vdd vss tgate
xv1b windowb window vcm rip vdd vss tgate
xv2a windowb window vcm rin vdd vss tgate
xv2b windowb window vcm rin vdd vss tgate

* PRESET
xp1 preset presetb rbp refn vdd vss tgate
xp2 preset presetb rbn refp vdd vss tgate

.ends replica
