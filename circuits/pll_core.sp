.subckt pll_core vdd vss ref_in code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 band0 band1 band2 band3 n0 n1 n2 n3 en_bias en_pump_in early fb_out clk_out

* reference, enable and code inputs
xrefbuf vss vdd ref_in ref BUFx2_ASAP7_75t_R
xenbuf vss vdd en_pump_in en_pump BUFx2_ASAP7_75t_R
xcodebuf0 vss vdd code0 dac0 BUFx2_ASAP7_75t_R
xcodebuf1 vss vdd code1 dac1 BUFx2_ASAP7_75t_R
xcodebuf2 vss vdd code2 dac2 BUFx2_ASAP7_75t_R
xcodebuf3 vss vdd code3 dac3 BUFx2_ASAP7_75t_R
xcodebuf4 vss vdd code4 dac4 BUFx2_ASAP7_75t_R
xcodebuf5 vss vdd code5 dac5 BUFx2_ASAP7_75t_R
xcodebuf6 vss vdd code6 dac6 BUFx2_ASAP7_75t_R
xcodebuf7 vss vdd code7 dac7 BUFx2_ASAP7_75t_R
xcodebuf8 vss vdd code8 dac8 BUFx2_ASAP7_75t_R
xcodebuf9 vss vdd code9 dac9 BUFx2_ASAP7_75t_R

* bias
xbias vdd vss en_bias ref i_base i_cp i_dac i_gm v_cm bias

* proportional path
xpfd vdd vss ref fb up dn rst pfd
xsrctl vdd vss rst en_pump samp_e samp_o hold_e hold_o shr_e shr_o cmr srctl
xcp vdd vss up dn en_pump i_cp out_p out_n cp
xsrfilt vdd vss out_p out_n samp_e samp_o hold_e hold_o shr_e shr_o cmr v_cm in_p in_n srfilt
xgmprop vdd vss in_p in_n i_gm ctl gmprop

* integral path
xsampler vdd vss ref fb sampled sampler
* the logic's input buffer loads the flop, and its output is what the logic reads
xearlybuf vss vdd sampled early BUFx2_ASAP7_75t_R
xidac vdd vss i_dac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ctl idac

* oscillator, divider and output
xvco vdd vss ctl i_base band0 band1 band2 band3 vco_out vco
xdivider vdd vss vco_out n0 n1 n2 n3 fb divider
* the smallest buffer that the flow uses, to load fb least, since its edge times the pfd and the sampler
xfbbuf vss vdd fb fb_out BUFx2_ASAP7_75t_R
xoutbuf vdd vss vco_out clk_out outbuf

* wire loads of the nets between blocks
cw_ref ref vss {wire_cap}
cw_sampled sampled vss {wire_cap}
cw_early early vss {wire_cap}
cw_en_pump en_pump vss {wire_cap}
cw_dac0 dac0 vss {wire_cap}
cw_dac1 dac1 vss {wire_cap}
cw_dac2 dac2 vss {wire_cap}
cw_dac3 dac3 vss {wire_cap}
cw_dac4 dac4 vss {wire_cap}
cw_dac5 dac5 vss {wire_cap}
cw_dac6 dac6 vss {wire_cap}
cw_dac7 dac7 vss {wire_cap}
cw_dac8 dac8 vss {wire_cap}
cw_dac9 dac9 vss {wire_cap}
.ends pll_core
