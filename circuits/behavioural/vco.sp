.subckt vco_behav vdd vss ctl i_base band0 band1 band2 band3 out
+ params: f0=3.2g iref=0.6m dfdi=5.3333333e12 bandstep=0.075 bandref=8 phase0=0.25
+ mirror=10 ibase=50u vdiode=0.35 vknee=0.25 rdiode=173.1 cctl=100f sharp=10 cin=0.3f

* base mirror from i_base
rbase i_base vss {vdiode/ibase}
bbase ctl vss i = mirror*ibase*v(i_base,vss)/vdiode*tanh(max(v(ctl,vss), 0)/50m)

* control diode, a hyperbolic knee at vknee that carries 0.6 mA at 0.35 V below vdd
bdiode vdd ctl i = (v(vdd,ctl) - vknee + sqrt((v(vdd,ctl) - vknee)*(v(vdd,ctl) - vknee) + 1.6m))/(2*rdiode)
cctl ctl vss {cctl}

* control current in mA, the sum of the sinks on ctl
bcurrent current vss v = 1000*(v(vdd,ctl) - vknee + sqrt((v(vdd,ctl) - vknee)*(v(vdd,ctl) - vknee) + 1.6m))/(2*rdiode)

* band code from the bit levels
bband band vss v = 1*(0.5 + 0.5*tanh((v(band0,vss) - 0.5*v(vdd,vss))/20m))
+ + 2*(0.5 + 0.5*tanh((v(band1,vss) - 0.5*v(vdd,vss))/20m))
+ + 4*(0.5 + 0.5*tanh((v(band2,vss) - 0.5*v(vdd,vss))/20m))
+ + 8*(0.5 + 0.5*tanh((v(band3,vss) - 0.5*v(vdd,vss))/20m))

* frequency in GHz, linear in the current and stepped by a ratio for each band
bfreq freq vss v = max(f0 + dfdi*(v(current,vss)*1m - iref), 0)*exp((v(band,vss) - bandref)*ln(1 + bandstep))/1g

* phase in cycles: 1 mA for each GHz into 1 pF
* the source is held off at the operating point, where the capacitor is open
bphase vss phase i = (time > 0) ? v(freq,vss)*1m : 0
cphase phase vss 1p
rphase phase vss 1t

* output, rising where the phase passes a whole cycle
bout out 0 v = v(vss) + v(vdd,vss)*(0.5 + 0.5*tanh(sharp*sin(6.283185307179586*(v(phase,vss) + phase0))))

* input loads
cband0 band0 vss {cin}
cband1 band1 vss {cin}
cband2 band2 vss {cin}
cband3 band3 vss {cin}
.ends vco_behav
