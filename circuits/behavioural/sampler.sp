.subckt sampler_behav vdd vss clk d q
+ params: tq=20p offset=0 tedge=10p cin=0.3f

* inputs as fractions of the supply
bclk xclk 0 v = v(clk,vss)/v(vdd,vss)
bd xd 0 v = v(d,vss)/v(vdd,vss)
aclk [xclk] [dclk] clkbridge
ad [xd] [dd] dbridge
* a positive offset delays the clock, so q turns late only with the feedback that much after the reference
.model clkbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={1p + max(offset, 0)} fall_delay={1p + max(offset, 0)})
.model dbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={1p + max(-offset, 0)} fall_delay={1p + max(-offset, 0)})

alow dlow low
.model low d_pulldown(load=1f)
aflop dd dclk dlow dlow dq dqb flop
.model flop d_dff(clk_delay={tq} set_delay={tq} reset_delay={tq} rise_delay=1p fall_delay=1p ic=0)

* output at the rails
aout [dq] [xq] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
bq q 0 v = v(vss) + v(vdd,vss)*v(xq)

* input loads
cclk clk vss {cin}
cd d vss {cin}
.ends sampler_behav
