.subckt outbuf_behav vdd vss in out
+ params: delay=25p tedge=12p cin=0.5f

bin xin 0 v = v(in,vss)/v(vdd,vss)
ain [xin] [din] inbridge
.model inbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
abuf din dout chain
.model chain d_buffer(rise_delay={delay} fall_delay={delay})

* output at the rails
aout [dout] [xout] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
bout out 0 v = v(vss) + v(vdd,vss)*v(xout)

cin in vss {cin}
.ends outbuf_behav
