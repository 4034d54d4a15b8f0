* Essquad, self-calibrating 10 MHz Gm-C channel-select filter
.include biquad.spice
.include replica.spice
.include sequencer.spice

* ANALOG BLOCKS
.subckt essquad_analog inp inn outp outn vcm stepp stepn refp refn b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5
+ preset presetb window windowb chop chopb strobe q vdd vss
xcore inp inn outn outp rip rin b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 n1p n1n rop ron rbp rbn vdd vss gm_core
xfilter n1p n1n outp outn vcm b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss biquad
xreplica rop ron rbp rbn rip rin stepp stepn refp refn vcm
+ preset presetb window windowb chop chopb vdd vss replica
xvcm vcm vdd vss vcm_ref
xcmp rbp rbn refp refn strobe q vdd vss strongarm
.ends essquad_analog

* WHOLE IP
.subckt essquad inp inn outp outn vcm stepp stepn refp refn clk rst_n done
+ code0 code1 code2 code3 code4 code5 vdd vss
xanalog inp inn outp outn vcm stepp stepn refp refn code0 code1 code2 code3 code4 code5
+ bb0 bb1 bb2 bb3 bb4 bb5 preset presetb window windowb chop chopb strobe q vdd vss essquad_analog

* INPUTS TO THE LOGIC
xbclk clkin clk vdd vss sg13g2_buf_2
xbrst rstin rst_n vdd vss sg13g2_buf_1
xbcmp cmpin q vdd vss sg13g2_buf_1
aclk [clkin rstin cmpin] [clk_d rst_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SEARCH LOGIC
asar [clk_d rst_d cmp_d] [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 preset_d window_d chop_d strobe_en_d done_d] cal_sar
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
adrive [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 preset_d window_d chop_d strobe_en_d done_d]
+ [codea0 codea1 codea2 codea3 codea4 codea5 preseta windowa chopa strobe_ena donea] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* CODE DRIVERS
* The code ports are the bank's own select lines.
xbc0 code0 codea0 vdd vss sg13g2_buf_2
xbc1 code1 codea1 vdd vss sg13g2_buf_2
xbc2 code2 codea2 vdd vss sg13g2_buf_2
xbc3 code3 codea3 vdd vss sg13g2_buf_2
xbc4 code4 codea4 vdd vss sg13g2_buf_2
xbc5 code5 codea5 vdd vss sg13g2_buf_2
xic0 bb0 codea0 vdd vss sg13g2_inv_2
xic1 bb1 codea1 vdd vss sg13g2_inv_2
xic2 bb2 codea2 vdd vss sg13g2_inv_2
xic3 bb3 codea3 vdd vss sg13g2_inv_2
xic4 bb4 codea4 vdd vss sg13g2_inv_2
xic5 bb5 codea5 vdd vss sg13g2_inv_2
xodone done donea vdd vss sg13g2_buf_1

* SWITCH SEQUENCE
xseq clkin preseta windowa chopa strobe_ena preset presetb window windowb chop chopb strobe vdd vss sequencer
.ends essquad
