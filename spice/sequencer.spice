* Essquad switch sequencer: kit cells between the search logic and the replica's switches
.subckt sequencer clk preseta windowa chopa strobe_ena preset presetb window windowb chop chopb strobe vdd vss

* PRESET
xbpre preset preseta vdd vss sg13g2_buf_2
xipre presetb preseta vdd vss sg13g2_inv_2

* WINDOW, OPENED TWO CELLS AFTER THE PRESET RELEASE
xdw1 windowd1 windowa vdd vss sg13g2_dlygate4sd3_1
xdw2 windowd2 windowd1 vdd vss sg13g2_dlygate4sd3_1
xbw3 windowd3 windowd2 vdd vss sg13g2_buf_1

* PAUSE AROUND THE SWAP
* The step is off from chop1 to chop2 around the mid-window swap. The choppers swap one RC
* stage after chop1, once the gates have settled to vcm (five time constants at ss 85C with
* low passives), so no signal current flows in the chopper as it moves. The window's closing
* edge passes the same two RC stages, rising as the chop edge does, which gives the pause
* back and keeps the step on for exactly one period.
xbc1 chop1 chopa vdd vss sg13g2_buf_1
xic1 chop1b chop1 vdd vss sg13g2_inv_1
xrca chop1 chopra vss rppd w=0.5e-6 l=42e-6 b=0 m=1 $ 3.0 ns pause at ss 85C with bcs passives
xcca chopra vss cap_cmim w=10e-6 l=10e-6 m=1
xbcm chopmid chopra vdd vss sg13g2_buf_1
xrcb chopmid choprb vss rppd w=0.5e-6 l=10e-6 b=0 m=1 $ about 1 ns after the swap
xccb choprb vss cap_cmim w=10e-6 l=10e-6 m=1
xbc2 chop2 choprb vdd vss sg13g2_buf_1
xiw3 windowd3b windowd3 vdd vss sg13g2_inv_1
xrwa windowd3b windowra vss rppd w=0.5e-6 l=42e-6 b=0 m=1
xcwa windowra vss cap_cmim w=10e-6 l=10e-6 m=1
xbwm windowmid windowra vdd vss sg13g2_buf_1
xrwb windowmid windowrb vss rppd w=0.5e-6 l=10e-6 b=0 m=1
xcwb windowrb vss cap_cmim w=10e-6 l=10e-6 m=1
xbw10 windowd10b windowrb vdd vss sg13g2_buf_1
xiw10 windowd10 windowd10b vdd vss sg13g2_inv_1
xstep stepoffb windowd3 chop1b windowd10 chop2 vdd vss sg13g2_a22oi_1
xistep stepon stepoffb vdd vss sg13g2_inv_1
xbwin window stepon vdd vss sg13g2_buf_2
xiwin windowb stepon vdd vss sg13g2_inv_2

* CHOPPERS
xbchop chop chopmid vdd vss sg13g2_buf_4
xichop chopb chopmid vdd vss sg13g2_inv_4

* COMPARATOR STROBE
* The gated clock passes only once the window's edge has left the window's first three cells
* (windowd3), so the strobe starts from that edge whatever the search logic's delay. It then
* crosses the same two RC stages as the step's switch-off and three delay cells more.
xgate strobeg clk strobe_ena vdd vss sg13g2_lgcp_1
xsw strobe3 windowd3 strobeg vdd vss sg13g2_nor2b_1 $ strobe3 = strobeg and not windowd3
xrsa strobe3 strobera vss rppd w=0.5e-6 l=42e-6 b=0 m=1
xcsa strobera vss cap_cmim w=10e-6 l=10e-6 m=1
xbsm strobemid strobera vdd vss sg13g2_buf_1
xrsb strobemid stroberb vss rppd w=0.5e-6 l=10e-6 b=0 m=1
xcsb stroberb vss cap_cmim w=10e-6 l=10e-6 m=1
xbs10 strobe10 stroberb vdd vss sg13g2_buf_1
xds11 strobe11 strobe10 vdd vss sg13g2_dlygate4sd3_1
xds12 strobe12 strobe11 vdd vss sg13g2_dlygate4sd3_1
xds13 strobe13 strobe12 vdd vss sg13g2_dlygate4sd3_1
xbstb strobe strobe13 vdd vss sg13g2_buf_2
.ends sequencer
