.subckt gmprop_behav vdd vss in_p in_n i_gm ctl
+ params: gm=63u i0=10u ilin=30u offset=0 iref=20u vdiode=0.35

* reference diode, the standing and limiting currents scale with the tail it sets
rdiode i_gm vss {vdiode/iref}
bratio ratio vss v = v(i_gm,vss)/vdiode

* sink from ctl, linear in the held difference and limited by tanh at ilin
* offset is referred to the input, and the 1 nA floor keeps the limit finite with the bias off
bout ctl vss i = (i0*v(ratio,vss) + (ilin*v(ratio,vss) + 1n)*tanh(gm*(v(in_p,in_n) - offset)/(ilin*v(ratio,vss) + 1n)))*tanh(max(v(ctl,vss), 0)/50m)
.ends gmprop_behav
