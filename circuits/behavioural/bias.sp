.subckt bias_behav vdd vss en ref i_base i_cp i_dac i_gm v_cm
+ params: ibase=50u icp=25u idac=10u igm=20u cin=0.3f

* enable, smoothed over 20 mV of en
bon on vss v = 0.5 + 0.5*tanh((v(en,vss) - 0.5*v(vdd,vss))/20m)

* reference currents into the receiving diodes
* the tanh term is the source's compliance, so an open output settles at vdd instead of running away
bbase vdd i_base i = ibase*v(on,vss)*tanh(max(v(vdd,i_base), 0)/50m)
bcp vdd i_cp i = icp*v(on,vss)*tanh(max(v(vdd,i_cp), 0)/50m)
bdac vdd i_dac i = idac*v(on,vss)*tanh(max(v(vdd,i_dac), 0)/50m)
bgm vdd i_gm i = igm*v(on,vss)*tanh(max(v(vdd,i_gm), 0)/50m)

* common-mode level, decoupled
bcm cm vss v = 0.5*v(vdd,vss)
rcm cm v_cm 1k
ccm v_cm vss 1p

* input loads
cen en vss {cin}
cref ref vss {cin}
.ends bias_behav
