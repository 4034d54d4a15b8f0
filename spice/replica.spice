* Essquad replica integrator around the drawn core
.subckt replica rop ron rbp rbn rip rin stepp stepn refp refn vcm
+ preset presetb window windowb chop chopb vdd vss

* NODE 1'S CAPACITANCE
* Load 1's gates and the drains on node 1 are copied by devices that put no current
* into the bank. Only the transconductor's drains sit behind the chopper, so the swap
* moves almost no charge, and only its own offset is integrated.
xcopy rbp rbn vdd vss node_copy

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

* STEP CHOPPER AND WINDOW
* The transconductor inverts, so the step goes in crossed while chop is low. The window
* is off around the swap, and the gates settle to vcm through the two tie gates before the
* chopper moves. The step's path, twice four gates in parallel, has the resistance of the
* two tie gates, so each input pulse keeps its area whatever the switch resistance.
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
