.subckt srfilt_behav vdd vss out_p out_n samp_e samp_o hold_e hold_o shr_e shr_o cmr v_cm in_p in_n
+ params: cs=250f ron=500 cglitch=2f rleak=100g cin=0.3f

* switch conductances in units of 1/ron, smoothed over 20 mV of the control
bgsampe gsampe vss v = 0.5 + 0.5*tanh((v(samp_e,vss) - 0.5*v(vdd,vss))/20m)
bgsampo gsampo vss v = 0.5 + 0.5*tanh((v(samp_o,vss) - 0.5*v(vdd,vss))/20m)
bgholde gholde vss v = 0.5 + 0.5*tanh((v(hold_e,vss) - 0.5*v(vdd,vss))/20m)
bgholdo gholdo vss v = 0.5 + 0.5*tanh((v(hold_o,vss) - 0.5*v(vdd,vss))/20m)
bgshre gshre vss v = 0.5 + 0.5*tanh((v(shr_e,vss) - 0.5*v(vdd,vss))/20m)
bgshro gshro vss v = 0.5 + 0.5*tanh((v(shr_o,vss) - 0.5*v(vdd,vss))/20m)
bgcmr gcmr vss v = 0.5 + 0.5*tanh((v(cmr,vss) - 0.5*v(vdd,vss))/20m)

* even pair
cpe pe vss {cs}
cne ne vss {cs}
bsampe_p out_p pe i = v(out_p,pe)*v(gsampe,vss)/ron
bsampe_n out_n ne i = v(out_n,ne)*v(gsampe,vss)/ron
bholde_p pe in_p i = v(pe,in_p)*v(gholde,vss)/ron
bholde_n ne in_n i = v(ne,in_n)*v(gholde,vss)/ron
bshre pe ne i = v(pe,ne)*v(gshre,vss)/ron

* odd pair
cpo po vss {cs}
cno no vss {cs}
bsampo_p out_p po i = v(out_p,po)*v(gsampo,vss)/ron
bsampo_n out_n no i = v(out_n,no)*v(gsampo,vss)/ron
bholdo_p po in_p i = v(po,in_p)*v(gholdo,vss)/ron
bholdo_n no in_n i = v(no,in_n)*v(gholdo,vss)/ron
bshro po no i = v(po,no)*v(gshro,vss)/ron

* common-mode reset of the pump outputs and the pair on them
bcmr_p out_p v_cm i = v(out_p,v_cm)*v(gcmr,vss)/ron
bcmr_n out_n v_cm i = v(out_n,v_cm)*v(gcmr,vss)/ron

* glitch capacitors
cgp in_p vss {cglitch}
cgn in_n vss {cglitch}

* dc paths for the operating point only
rlpe pe v_cm {rleak}
rlne ne v_cm {rleak}
rlpo po v_cm {rleak}
rlno no v_cm {rleak}
rlp in_p v_cm {rleak}
rln in_n v_cm {rleak}
rlout_p out_p v_cm {rleak}
rlout_n out_n v_cm {rleak}

* control loads
csampe samp_e vss {cin}
csampo samp_o vss {cin}
cholde hold_e vss {cin}
choldo hold_o vss {cin}
cshre shr_e vss {cin}
cshro shr_o vss {cin}
ccmr cmr vss {cin}
.ends srfilt_behav
