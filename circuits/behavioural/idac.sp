.subckt idac_behav vdd vss i_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ctl
+ params: lsb=0.17578125u imid=90u iref=10u vdiode=0.35 cin=0.3f

* reference diode, the output scales with the current it receives
rdiode i_dac vss {vdiode/iref}
bratio ratio vss v = v(i_dac,vss)/vdiode

* code from the bit levels, each smoothed over 20 mV
bcode code vss v = 1*(0.5 + 0.5*tanh((v(code0,vss) - 0.5*v(vdd,vss))/20m))
+ + 2*(0.5 + 0.5*tanh((v(code1,vss) - 0.5*v(vdd,vss))/20m))
+ + 4*(0.5 + 0.5*tanh((v(code2,vss) - 0.5*v(vdd,vss))/20m))
+ + 8*(0.5 + 0.5*tanh((v(code3,vss) - 0.5*v(vdd,vss))/20m))
+ + 16*(0.5 + 0.5*tanh((v(code4,vss) - 0.5*v(vdd,vss))/20m))
+ + 32*(0.5 + 0.5*tanh((v(code5,vss) - 0.5*v(vdd,vss))/20m))
+ + 64*(0.5 + 0.5*tanh((v(code6,vss) - 0.5*v(vdd,vss))/20m))
+ + 128*(0.5 + 0.5*tanh((v(code7,vss) - 0.5*v(vdd,vss))/20m))
+ + 256*(0.5 + 0.5*tanh((v(code8,vss) - 0.5*v(vdd,vss))/20m))
+ + 512*(0.5 + 0.5*tanh((v(code9,vss) - 0.5*v(vdd,vss))/20m))

* sink from ctl, imid at code 512
bout ctl vss i = max(imid + lsb*(v(code,vss) - 512), 0)*v(ratio,vss)*tanh(max(v(ctl,vss), 0)/50m)

* input loads
ccode0 code0 vss {cin}
ccode1 code1 vss {cin}
ccode2 code2 vss {cin}
ccode3 code3 vss {cin}
ccode4 code4 vss {cin}
ccode5 code5 vss {cin}
ccode6 code6 vss {cin}
ccode7 code7 vss {cin}
ccode8 code8 vss {cin}
ccode9 code9 vss {cin}
.ends idac_behav
