* Essquad switch sequencer: kit cells between the search logic and the replica's switches
.subckt sequencer clk preseta windowa chopa strobe_ena preset presetb window windowb chop chopb strobe vdd vss

* PRESET
xbpre preset preseta vdd vss sg13g2_buf_2
xipre presetb preseta vdd vss sg13g2_inv_2

* WINDOW, OPENED TWO CELLS AFTER THE PRESET RELEASE
xdw1 windowd1 windowa vdd vss sg13g2_dlygate4sd3_1
xdw2 windowd2 windowd1 vdd vss sg13g2_dlygate4sd3_1

* PAUSE AROUND THE SWAP
* The step is off for eight delay cells around the mid-window swap. The choppers swap
* after six, once the gates have settled to vcm (five time constants at ss 85C), so no
* signal current flows in the chopper as it moves. The window's closing edge passes eight
* cells of the same kind, which gives the pause back and keeps the step on for one period.
xbc1 chop1 chopa vdd vss sg13g2_buf_1
xic1 chop1b chop1 vdd vss sg13g2_inv_1
xdc1 chopd1 chop1 vdd vss sg13g2_dlygate4sd3_1
xdc2 chopd2 chopd1 vdd vss sg13g2_dlygate4sd3_1
xdc3 chopd3 chopd2 vdd vss sg13g2_dlygate4sd3_1
xdc4 chopd4 chopd3 vdd vss sg13g2_dlygate4sd3_1
xdc5 chopd5 chopd4 vdd vss sg13g2_dlygate4sd3_1
xdc6 chopmid chopd5 vdd vss sg13g2_dlygate4sd3_1
xdc7 chopd7 chopmid vdd vss sg13g2_dlygate4sd3_1
xdc8 chop2 chopd7 vdd vss sg13g2_dlygate4sd3_1
xdw3 windowd3 windowd2 vdd vss sg13g2_dlygate4sd3_1
xdw4 windowd4 windowd3 vdd vss sg13g2_dlygate4sd3_1
xdw5 windowd5 windowd4 vdd vss sg13g2_dlygate4sd3_1
xdw6 windowd6 windowd5 vdd vss sg13g2_dlygate4sd3_1
xdw7 windowd7 windowd6 vdd vss sg13g2_dlygate4sd3_1
xdw8 windowd8 windowd7 vdd vss sg13g2_dlygate4sd3_1
xdw9 windowd9 windowd8 vdd vss sg13g2_dlygate4sd3_1
xdw10 windowd10 windowd9 vdd vss sg13g2_dlygate4sd3_1
xstep stepoffb windowd2 chop1b windowd10 chop2 vdd vss sg13g2_a22oi_1
xistep stepon stepoffb vdd vss sg13g2_inv_1
xbwin window stepon vdd vss sg13g2_buf_2
xiwin windowb stepon vdd vss sg13g2_inv_2

* CHOPPERS
xbchop chop chopmid vdd vss sg13g2_buf_4
xichop chopb chopmid vdd vss sg13g2_inv_4

* COMPARATOR STROBE
* Thirteen cells put the strobe three cells behind the window's closing edge and about
* as far from the swap as the preset release is on the other side.
xgate strobe0 clk strobe_ena vdd vss sg13g2_lgcp_1
xds1 strobe1 strobe0 vdd vss sg13g2_dlygate4sd3_1
xds2 strobe2 strobe1 vdd vss sg13g2_dlygate4sd3_1
xds3 strobe3 strobe2 vdd vss sg13g2_dlygate4sd3_1
xds4 strobe4 strobe3 vdd vss sg13g2_dlygate4sd3_1
xds5 strobe5 strobe4 vdd vss sg13g2_dlygate4sd3_1
xds6 strobe6 strobe5 vdd vss sg13g2_dlygate4sd3_1
xds7 strobe7 strobe6 vdd vss sg13g2_dlygate4sd3_1
xds8 strobe8 strobe7 vdd vss sg13g2_dlygate4sd3_1
xds9 strobe9 strobe8 vdd vss sg13g2_dlygate4sd3_1
xds10 strobe10 strobe9 vdd vss sg13g2_dlygate4sd3_1
xds11 strobe11 strobe10 vdd vss sg13g2_dlygate4sd3_1
xds12 strobe12 strobe11 vdd vss sg13g2_dlygate4sd3_1
xds13 strobe13 strobe12 vdd vss sg13g2_dlygate4sd3_1
xbstb strobe strobe13 vdd vss sg13g2_buf_2
.ends sequencer
