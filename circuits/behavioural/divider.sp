.subckt divider_behav vdd vss clk n0 n1 n2 n3 fb
+ params: delay=40p tq=5p tgate=1p tedge=10p cin=0.3f

* inputs as fractions of the supply
bclk xclk 0 v = v(clk,vss)/v(vdd,vss)
bn0 xn0 0 v = v(n0,vss)/v(vdd,vss)
bn1 xn1 0 v = v(n1,vss)/v(vdd,vss)
bn2 xn2 0 v = v(n2,vss)/v(vdd,vss)
bn3 xn3 0 v = v(n3,vss)/v(vdd,vss)
ain [xclk xn0 xn1 xn2 xn3] [dclk dn0 dn1 dn2 dn3] inbridge
.model inbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

.model inv d_inverter(rise_delay={tgate} fall_delay={tgate})
.model and d_and(rise_delay={tgate} fall_delay={tgate})
.model or d_or(rise_delay={tgate} fall_delay={tgate})
.model xor d_xor(rise_delay={tgate} fall_delay={tgate})
.model xnor d_xnor(rise_delay={tgate} fall_delay={tgate})
.model count d_dff(clk_delay={tq} set_delay={tq} reset_delay={tq} rise_delay=1p fall_delay=1p ic=0)
.model retime d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} rise_delay=1p fall_delay=1p ic=0)
alow dlow low
.model low d_pulldown(load=1f)

* down counter c from N to 1, reloaded with N after 1
* from its reset state 0 it runs 15 to 1 first, so fb first rises on the 16th clk edge
anc0 dc0 dnc0 inv
anc1 dc1 dnc1 inv
anc2 dc2 dnc2 inv
anc3 dc3 dnc3 inv
ab2 [dnc0 dnc1] db2 and
ab3 [dnc0 dnc1 dnc2] db3 and
adec1 [dc1 dnc0] ddec1 xor
adec2 [dc2 db2] ddec2 xor
adec3 [dc3 db3] ddec3 xor
aload [dc0 dnc1 dnc2 dnc3] dload and
anload dload dnload inv

* next count: N on load, c - 1 otherwise
al0 [dload dn0] dl0 and
al1 [dload dn1] dl1 and
al2 [dload dn2] dl2 and
al3 [dload dn3] dl3 and
ad0 [dnload dnc0] dd0 and
ad1 [dnload ddec1] dd1 and
ad2 [dnload ddec2] dd2 and
ad3 [dnload ddec3] dd3 and
anext0 [dl0 dd0] dnext0 or
anext1 [dl1 dd1] dnext1 or
anext2 [dl2 dd2] dnext2 or
anext3 [dl3 dd3] dnext3 or
ac0 dnext0 dclk dlow dlow dc0 dc0b count
ac1 dnext1 dclk dlow dlow dc1 dc1b count
ac2 dnext2 dclk dlow dlow dc2 dc2b count
ac3 dnext3 dclk dlow dlow dc3 dc3b count

* fb high from the load down to floor(N/2) + 1, so it falls when c - 1 equals floor(N/2)
ah0 [dnc0 dn1] dh0 xnor
ah1 [ddec1 dn2] dh1 xnor
ah2 [ddec2 dn3] dh2 xnor
ah3 ddec3 dh3 inv
ahalf [dh0 dh1 dh2 dh3] dhalf and
anhalf dhalf dnhalf inv
akeep [dfb dnhalf] dkeep and
afbnext [dload dkeep] dfbnext or
afb dfbnext dclk dlow dlow dfb dfbb retime

* output at the rails
aout [dfb] [xfb] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
bfb fb 0 v = v(vss) + v(vdd,vss)*v(xfb)

* input loads
cclk clk vss {cin}
cn0 n0 vss {cin}
cn1 n1 vss {cin}
cn2 n2 vss {cin}
cn3 n3 vss {cin}
.ends divider_behav
