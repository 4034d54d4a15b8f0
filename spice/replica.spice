* Essquad replica integrator around the drawn core
.subckt replica rop ron rbp rbn rip rin stepp stepn refp refn vcm
+ preset presetb window windowb chop chopb vdd vss

* LOAD 1 COPY
xload rop ron vdd vss load_int

* NODE 1 DUMMIES
* Gm_fb's drains and output conductance come from a real transconductor with its
* inputs at vcm. Its offset sits on the chopped side, so it cancels with the rest.
xdfb vcm vcm rop ron vdd vss gm_cell
* Gm_2's gates, with the Miller swing of node 2, come from a copy of the second
* integrator without its banks.
xdgm2 rop ron dop don vdd vss gm_cell
xdload dop don vdd vss load_damp

* OUTPUT CHOPPER
xco1 chopb chop rop rbp vdd vss tgate
xco2 chopb chop ron rbn vdd vss tgate
xco3 chop chopb rop rbn vdd vss tgate
xco4 chop chopb ron rbp vdd vss tgate

* STEP CHOPPER
* The transconductor inverts, so the step goes in crossed while chop is low.
xci1 chopb chop stepn sp vdd vss tgate
xci2 chopb chop stepp sn vdd vss tgate
xci3 chop chopb stepp sp vdd vss tgate
xci4 chop chopb stepn sn vdd vss tgate

* WINDOW
xw1 window windowb sp rip vdd vss tgate
xw2 window windowb sn rin vdd vss tgate
xv1 windowb window vcm rip vdd vss tgate
xv2 windowb window vcm rin vdd vss tgate

* PRESET
xp1 preset presetb rbp refn vdd vss tgate
xp2 preset presetb rbn refp vdd vss tgate

.ends replica
