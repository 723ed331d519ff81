.subckt cp_behav vdd vss up dn en i_cp out_p out_n
+ params: icp=75u iref=25u vdiode=0.35 mismatch=0 cout=1f cin=0.3f

* reference diode, the pump scales with the current it receives
rdiode i_cp vss {vdiode/iref}
bratio ratio vss v = v(i_cp,vss)/vdiode

* switch levels, smoothed over 20 mV
bup gup vss v = 0.5 + 0.5*tanh((v(up,vss) - 0.5*v(vdd,vss))/20m)
bdn gdn vss v = 0.5 + 0.5*tanh((v(dn,vss) - 0.5*v(vdd,vss))/20m)
ben gen vss v = 0.5 + 0.5*tanh((v(en,vss) - 0.5*v(vdd,vss))/20m)

* mismatch is the relative excess of the up current over the down current
bup_p vdd out_p i = icp*(1 + 0.5*mismatch)*v(ratio,vss)*v(gup,vss)*v(gen,vss)*tanh(max(v(vdd,out_p), 0)/50m)
bup_n out_n vss i = icp*(1 + 0.5*mismatch)*v(ratio,vss)*v(gup,vss)*v(gen,vss)*tanh(max(v(out_n,vss), 0)/50m)
bdn_p out_p vss i = icp*(1 - 0.5*mismatch)*v(ratio,vss)*v(gdn,vss)*v(gen,vss)*tanh(max(v(out_p,vss), 0)/50m)
bdn_n vdd out_n i = icp*(1 - 0.5*mismatch)*v(ratio,vss)*v(gdn,vss)*v(gen,vss)*tanh(max(v(vdd,out_n), 0)/50m)

* output and input loads
cout_p out_p vss {cout}
cout_n out_n vss {cout}
cup up vss {cin}
cdn dn vss {cin}
cen en vss {cin}
.ends cp_behav
