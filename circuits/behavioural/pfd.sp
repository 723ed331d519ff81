.subckt pfd_behav vdd vss ref fb up dn rst
+ params: tq=15p treset=40p offset=0 tedge=10p cin=0.3f

* inputs as fractions of the supply
bref xref 0 v = v(ref,vss)/v(vdd,vss)
bfb xfb 0 v = v(fb,vss)/v(vdd,vss)
aref [xref] [dref] refbridge
afb [xfb] [dfb] fbbridge
* a positive offset delays the reference side, so the outputs balance with the feedback that much late
.model refbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={1p + max(offset, 0)} fall_delay=1p)
.model fbbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={1p + max(-offset, 0)} fall_delay=1p)

* tri-state phase-frequency detector
ahigh dhigh high
.model high d_pullup(load=1f)
alow dlow low
.model low d_pulldown(load=1f)
aup dhigh dref dlow dreset dup dupb flop
adn dhigh dfb dlow dreset ddn ddnb flop
.model flop d_dff(clk_delay={tq} set_delay={tq} reset_delay=10p rise_delay=1p fall_delay=1p ic=0)

* reset once both are up, after the reset delay so that both pumps fire
areset [dup ddn] dreset resetgate
.model resetgate d_and(rise_delay={treset} fall_delay={treset})

* outputs at the rails
aout [dup ddn dreset] [xup xdn xrst] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
bup up 0 v = v(vss) + v(vdd,vss)*v(xup)
bdn dn 0 v = v(vss) + v(vdd,vss)*v(xdn)
brst rst 0 v = v(vss) + v(vdd,vss)*v(xrst)

* input loads
cref ref vss {cin}
cfb fb vss {cin}
.ends pfd_behav
