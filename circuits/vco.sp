.subckt vco vdd vss ctl i_base band0 band1 band2 band3 out

* control diode and base mirror
* 280 fins at 80 nm: 0.6 mA at 0.385 V, long for flicker and mirror accuracy
Npctl ctl ctl vdd vdd pmos_lvt l=80n nfin=280 asej=3.326e-13 adej=3.326e-13 psej=1.521e-05 pdej=1.521e-05
* 20 fins at 160 nm: 50 uA at moderate inversion for low noise
Nnbase i_base i_base vss vss nmos_lvt l=160n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
* base mirror gate filter, pole near 40 khz
* the bias core's shot noise reaches the control current through this mirror; the resistor's own
* noise on the gate falls as 1/(sqrt(r) c) above the pole, so the capacitor is large and r small
rbasef i_base basef {100k*rscale}
cbasef basef vss {40p*cscale}
* 145 fins: about 0.36 mA, which leaves the dac about +-27 % of I_ctl around mid code; 150 put the
* lowest band above 2.4 GHz with the passives at 0.85 once the transconductor idled at 40 uA a side
Nnbm ctl basef vss vss nmos_lvt l=160n nfin=145 asej=1.723e-13 adej=1.723e-13 psej=7.918e-06 pdej=7.918e-06

* current clamp
* a quarter of I_ctl is compared with the limit and the excess is taken back out of the
* ring leg, 1.2 times over, so that the frequency rises only slowly past the knee
Npsense excess ctl vdd vdd pmos_lvt l=80n nfin=70 asej=8.316e-14 adej=8.316e-14 psej=3.868e-06 pdej=3.868e-06
* 90 fins: knee at I_ctl of 0.9 mA, a quarter above the dac's top and the proportional swing
Nnlimit excess i_base vss vss nmos_lvt l=160n nfin=90 asej=1.069e-13 adej=1.069e-13 psej=4.948e-06 pdej=4.948e-06
Nnexcess excess excess vss vss nmos_lvt l=40n nfin=10 asej=1.188e-14 adej=1.188e-14 psej=6.28e-07 pdej=6.28e-07
* 12 against 10 fins: the 1.2 times return
Nnreturn nbias excess vss vss nmos_lvt l=40n nfin=12 asej=1.426e-14 adej=1.426e-14 psej=7.36e-07 pdej=7.36e-07

* ring bias legs, both sides of the ring from the one leg current
* 70 fins: a quarter of I_ctl
Npleg nbias ctl vdd vdd pmos_lvt l=80n nfin=70 asej=8.316e-14 adej=8.316e-14 psej=3.868e-06 pdej=3.868e-06
* 47 fins: the starve devices carry 11.9 times the leg, which centres the band plan between the corners
Nnleg nbias nbias vss vss nmos_lvt l=40n nfin=47 asej=5.584e-14 adej=5.584e-14 psej=2.626e-06 pdej=2.626e-06
* pmos side leg, matched by ratio to the nmos starve devices
Nnpleg pbias nbias vss vss nmos_lvt l=40n nfin=52 asej=6.178e-14 adej=6.178e-14 psej=2.896e-06 pdej=2.896e-06
Nppleg pbias pbias vdd vdd pmos_lvt l=40n nfin=56 asej=6.653e-14 adej=6.653e-14 psej=3.112e-06 pdej=3.112e-06

* ring stages
* starve devices at 40 nm for flicker, and 560 and 600 fins for a low current density, because
* with half the fins they left saturation at ss and 0.665 V and cut the dac's upper span to 13 %
* slvt inverters at 20 nm: at 40 nm band 15 gains only 1.76 times from 0.4 to 0.8 mA, against 1.93
Npstarve1 top1 pbias vdd vdd pmos_lvt l=40n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Npring1 ring1 ring3 top1 vdd pmos_slvt l=20n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Nnring1 ring1 ring3 bot1 vss nmos_slvt l=20n nfin=500 asej=5.94e-13 adej=5.94e-13 psej=2.709e-05 pdej=2.709e-05
Nnstarve1 bot1 nbias vss vss nmos_lvt l=40n nfin=560 asej=6.653e-13 adej=6.653e-13 psej=3.033e-05 pdej=3.033e-05
Npstarve2 top2 pbias vdd vdd pmos_lvt l=40n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Npring2 ring2 ring1 top2 vdd pmos_slvt l=20n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Nnring2 ring2 ring1 bot2 vss nmos_slvt l=20n nfin=500 asej=5.94e-13 adej=5.94e-13 psej=2.709e-05 pdej=2.709e-05
Nnstarve2 bot2 nbias vss vss nmos_lvt l=40n nfin=560 asej=6.653e-13 adej=6.653e-13 psej=3.033e-05 pdej=3.033e-05
Npstarve3 top3 pbias vdd vdd pmos_lvt l=40n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Npring3 ring3 ring2 top3 vdd pmos_slvt l=20n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Nnring3 ring3 ring2 bot3 vss nmos_slvt l=20n nfin=500 asej=5.94e-13 adej=5.94e-13 psej=2.709e-05 pdej=2.709e-05
Nnstarve3 bot3 nbias vss vss nmos_lvt l=40n nfin=560 asej=6.653e-13 adej=6.653e-13 psej=3.033e-05 pdej=3.033e-05

* band capacitors
* a set bit opens its switch, binary weights on every stage node
* unit of 10.8 fF: the step into band 15 is 6 % at tt and largest at ss, -40 C and cscale = 1.15
* switches at 22 fins a unit, exactly binary so that the off-state residue keeps the weights
cfix1 ring1 vss {52f*cscale}
cband10 ring1 sw10 {10.8f*cscale}
Npband10 sw10 band0 vdd vdd pmos_lvt l=20n nfin=22 asej=2.614e-14 adej=2.614e-14 psej=1.276e-06 pdej=1.276e-06
cband11 ring1 sw11 {21.6f*cscale}
Npband11 sw11 band1 vdd vdd pmos_lvt l=20n nfin=44 asej=5.227e-14 adej=5.227e-14 psej=2.464e-06 pdej=2.464e-06
cband12 ring1 sw12 {43.2f*cscale}
Npband12 sw12 band2 vdd vdd pmos_lvt l=20n nfin=88 asej=1.045e-13 adej=1.045e-13 psej=4.84e-06 pdej=4.84e-06
cband13 ring1 sw13 {86.4f*cscale}
Npband13 sw13 band3 vdd vdd pmos_lvt l=20n nfin=176 asej=2.091e-13 adej=2.091e-13 psej=9.592e-06 pdej=9.592e-06
cfix2 ring2 vss {52f*cscale}
cband20 ring2 sw20 {10.8f*cscale}
Npband20 sw20 band0 vdd vdd pmos_lvt l=20n nfin=22 asej=2.614e-14 adej=2.614e-14 psej=1.276e-06 pdej=1.276e-06
cband21 ring2 sw21 {21.6f*cscale}
Npband21 sw21 band1 vdd vdd pmos_lvt l=20n nfin=44 asej=5.227e-14 adej=5.227e-14 psej=2.464e-06 pdej=2.464e-06
cband22 ring2 sw22 {43.2f*cscale}
Npband22 sw22 band2 vdd vdd pmos_lvt l=20n nfin=88 asej=1.045e-13 adej=1.045e-13 psej=4.84e-06 pdej=4.84e-06
cband23 ring2 sw23 {86.4f*cscale}
Npband23 sw23 band3 vdd vdd pmos_lvt l=20n nfin=176 asej=2.091e-13 adej=2.091e-13 psej=9.592e-06 pdej=9.592e-06
cfix3 ring3 vss {52f*cscale}
cband30 ring3 sw30 {10.8f*cscale}
Npband30 sw30 band0 vdd vdd pmos_lvt l=20n nfin=22 asej=2.614e-14 adej=2.614e-14 psej=1.276e-06 pdej=1.276e-06
cband31 ring3 sw31 {21.6f*cscale}
Npband31 sw31 band1 vdd vdd pmos_lvt l=20n nfin=44 asej=5.227e-14 adej=5.227e-14 psej=2.464e-06 pdej=2.464e-06
cband32 ring3 sw32 {43.2f*cscale}
Npband32 sw32 band2 vdd vdd pmos_lvt l=20n nfin=88 asej=1.045e-13 adej=1.045e-13 psej=4.84e-06 pdej=4.84e-06
cband33 ring3 sw33 {86.4f*cscale}
Npband33 sw33 band3 vdd vdd pmos_lvt l=20n nfin=176 asej=2.091e-13 adej=2.091e-13 psej=9.592e-06 pdej=9.592e-06

* output tap, into the divider clock input and the first buffer stage
* 20 and 18 fins: 3-sigma trip offset of 14.6 mV, near the 9 against 8 ratio that centres the duty
Nptap tap ring3 vdd vdd pmos_lvt l=20n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
Nntap tap ring3 vss vss nmos_lvt l=20n nfin=18 asej=2.138e-14 adej=2.138e-14 psej=1.06e-06 pdej=1.06e-06
Npout out tap vdd vdd pmos_lvt l=20n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
Nnout out tap vss vss nmos_lvt l=20n nfin=16 asej=1.901e-14 adej=1.901e-14 psej=9.52e-07 pdej=9.52e-07

* wire loads
cw_ctl ctl vss {wire_cap}
cw_basef basef vss {wire_cap}
cw_excess excess vss {wire_cap}
cw_nbias nbias vss {wire_cap}
cw_pbias pbias vss {wire_cap}
cw_top1 top1 vss {wire_cap}
cw_ring1 ring1 vss {wire_cap}
cw_bot1 bot1 vss {wire_cap}
cw_top2 top2 vss {wire_cap}
cw_ring2 ring2 vss {wire_cap}
cw_bot2 bot2 vss {wire_cap}
cw_top3 top3 vss {wire_cap}
cw_ring3 ring3 vss {wire_cap}
cw_bot3 bot3 vss {wire_cap}
cw_sw10 sw10 vss {wire_cap}
cw_sw11 sw11 vss {wire_cap}
cw_sw12 sw12 vss {wire_cap}
cw_sw13 sw13 vss {wire_cap}
cw_sw20 sw20 vss {wire_cap}
cw_sw21 sw21 vss {wire_cap}
cw_sw22 sw22 vss {wire_cap}
cw_sw23 sw23 vss {wire_cap}
cw_sw30 sw30 vss {wire_cap}
cw_sw31 sw31 vss {wire_cap}
cw_sw32 sw32 vss {wire_cap}
cw_sw33 sw33 vss {wire_cap}
cw_tap tap vss {wire_cap}
cw_out out vss {wire_cap}
.ends vco
