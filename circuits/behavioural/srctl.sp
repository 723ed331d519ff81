.subckt srctl_behav vdd vss rst en samp_e samp_o hold_e hold_o shr_e shr_o cmr
+ params: tnov=20p tshare=230p tcm=230p tq=20p tedge=10p cin=0.3f

* inputs as fractions of the supply
brst xrst 0 v = v(rst,vss)/v(vdd,vss)
ben xen 0 v = v(en,vss)/v(vdd,vss)
ain [xrst xen] [drst den] inbridge
.model inbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aenable den denb inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)

* pair select toggles on the reset edge, tq after it so that both pumps are off first
* select high: even pair holds, odd pair is shared, reset and sampling
ahigh dhigh high
.model high d_pullup(load=1f)
alow dlow low
.model low d_pulldown(load=1f)
aselect dhigh drst dlow dlow dselect dselectb toggle
.model toggle d_tff(clk_delay={tq} set_delay={tq} reset_delay={tq} rise_delay=1p fall_delay=1p ic=0)

* phase taps after each toggle
atap1 dselect dtap1 tap1
.model tap1 d_buffer(rise_delay={tnov} fall_delay={tnov})
atap2 dselect dtap2 tap2
.model tap2 d_buffer(rise_delay={tnov + tshare} fall_delay={tnov + tshare})
atap3 dselect dtap3 tap3
.model tap3 d_buffer(rise_delay={2*tnov + tshare} fall_delay={2*tnov + tshare})
atap4 dselect dtap4 tap4
.model tap4 d_buffer(rise_delay={2*tnov + tshare + tcm} fall_delay={2*tnov + tshare + tcm})
.model and d_and(rise_delay=1p fall_delay=1p)
.model nor d_nor(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)

* hold: break before make between the pairs
aholde [dselect dtap1 den] dholde and
aholdo0 [dselect dtap1] dholdo0 nor
aholdo [dholdo0 den] dholdo and

* share: the released pair shorts its plates
atap1b dtap1 dtap1b inv
atap2b dtap2 dtap2b inv
ashre0 [dtap1b dtap2] dshre0 and
ashro0 [dtap1 dtap2b] dshro0 and
ashre [dshre0 denb] dshre or
ashro [dshro0 denb] dshro or

* sample: the released pair rejoins the pump after sharing
asampe0 [dselect dtap3] dsampe0 nor
asampo0 [dselect dtap3] dsampo0 and
asampe [dsampe0 den] dsampe and
asampo [dsampo0 den] dsampo and

* common-mode reset at the start of each sample phase
acmr0 [dtap3 dtap4] dcmr0 xor
acmr [dcmr0 denb] dcmr or

* outputs at the rails
aout [dsampe dsampo dholde dholdo dshre dshro dcmr] [xsampe xsampo xholde xholdo xshre xshro xcmr] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
bsampe samp_e 0 v = v(vss) + v(vdd,vss)*v(xsampe)
bsampo samp_o 0 v = v(vss) + v(vdd,vss)*v(xsampo)
bholde hold_e 0 v = v(vss) + v(vdd,vss)*v(xholde)
bholdo hold_o 0 v = v(vss) + v(vdd,vss)*v(xholdo)
bshre shr_e 0 v = v(vss) + v(vdd,vss)*v(xshre)
bshro shr_o 0 v = v(vss) + v(vdd,vss)*v(xshro)
bcmr cmr 0 v = v(vss) + v(vdd,vss)*v(xcmr)

* input loads
crst rst vss {cin}
cen en vss {cin}
.ends srctl_behav
