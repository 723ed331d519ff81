.subckt vco vdd vss ctl i_base band0 band1 band2 band3 out

* control diode and base mirror
* 280 fins at 80 nm: 0.6 mA at 0.385 V, long for flicker and mirror accuracy
Npctl ctl ctl vdd vdd pmos_lvt l=80n nfin=280 asej=3.326e-13 adej=3.326e-13 psej=1.521e-05 pdej=1.521e-05
* 20 fins at 160 nm: 50 uA at moderate inversion for low noise
Nnbase i_base i_base vss vss nmos_lvt l=160n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
* 205 fins, not 200: ctl sits below the i_base diode voltage, and the extra 2.5 % gives 0.5 mA there
Nnbm ctl i_base vss vss nmos_lvt l=160n nfin=205 asej=2.435e-13 adej=2.435e-13 psej=1.116e-05 pdej=1.116e-05

* current clamp
* a quarter of I_ctl is compared with the limit and the excess is taken back out of the
* ring leg, 1.2 times over, so that the frequency stays flat past the knee
Npsense excess ctl vdd vdd pmos_lvt l=80n nfin=70 asej=8.316e-14 adej=8.316e-14 psej=3.868e-06 pdej=3.868e-06
* 79 fins: 0.2 mA, the ring current of about 6 GHz in band 15
Nnlimit excess i_base vss vss nmos_lvt l=160n nfin=79 asej=9.385e-14 adej=9.385e-14 psej=4.354e-06 pdej=4.354e-06
* band3 low raises the limit by the leg ratio, so the lower bands never reach it
Nnlimitb limsw i_base vss vss nmos_lvt l=160n nfin=51 asej=6.059e-14 adej=6.059e-14 psej=2.842e-06 pdej=2.842e-06
Nnlimsw excess band3_b limsw vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=5.2e-07 pdej=5.2e-07
Nnexcess excess excess vss vss nmos_lvt l=40n nfin=10 asej=1.188e-14 adej=1.188e-14 psej=6.28e-07 pdej=6.28e-07
* 12 against 10 fins: the 1.2 times return
Nnreturn nbias excess vss vss nmos_lvt l=40n nfin=12 asej=1.426e-14 adej=1.426e-14 psej=7.36e-07 pdej=7.36e-07

* ring bias legs, both sides of the ring from the one leg current
* 70 fins: a quarter of I_ctl
Npleg nbias ctl vdd vdd pmos_lvt l=80n nfin=70 asej=8.316e-14 adej=8.316e-14 psej=3.868e-06 pdej=3.868e-06
Nnleg nbias nbias vss vss nmos_lvt l=40n nfin=25 asej=2.97e-14 adej=2.97e-14 psej=1.438e-06 pdej=1.438e-06
* band3 high drops 16 of the 41 leg diode fins and runs the ring 1.64 times faster,
* since binary capacitors alone cannot give a 2.5 span in steps below 7.5 %
Nnlegb legsw nbias vss vss nmos_lvt l=40n nfin=16 asej=1.901e-14 adej=1.901e-14 psej=9.52e-07 pdej=9.52e-07
Nnlegsw nbias band3_b legsw vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=5.2e-07 pdej=5.2e-07
Npb3 band3_b band3 vdd vdd pmos_rvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
Nnb3 band3_b band3 vss vss nmos_rvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
* pmos side leg, matched by ratio to the nmos starve devices
Nnpleg pbias nbias vss vss nmos_lvt l=40n nfin=26 asej=3.089e-14 adej=3.089e-14 psej=1.492e-06 pdej=1.492e-06
Nppleg pbias pbias vdd vdd pmos_lvt l=40n nfin=28 asej=3.326e-14 adej=3.326e-14 psej=1.6e-06 pdej=1.6e-06

* ring stages
* starve devices at 40 nm for flicker, 6.8 times the leg current (11 times with band3 high)
* slvt inverters at 20 nm: at 40 nm band 15 gains only 1.76 times from 0.4 to 0.8 mA, against 1.93
Npstarve1 top1 pbias vdd vdd pmos_lvt l=40n nfin=300 asej=3.564e-13 adej=3.564e-13 psej=1.629e-05 pdej=1.629e-05
Npring1 ring1 ring3 top1 vdd pmos_slvt l=20n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Nnring1 ring1 ring3 bot1 vss nmos_slvt l=20n nfin=500 asej=5.94e-13 adej=5.94e-13 psej=2.709e-05 pdej=2.709e-05
Nnstarve1 bot1 nbias vss vss nmos_lvt l=40n nfin=280 asej=3.326e-13 adej=3.326e-13 psej=1.521e-05 pdej=1.521e-05
Npstarve2 top2 pbias vdd vdd pmos_lvt l=40n nfin=300 asej=3.564e-13 adej=3.564e-13 psej=1.629e-05 pdej=1.629e-05
Npring2 ring2 ring1 top2 vdd pmos_slvt l=20n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Nnring2 ring2 ring1 bot2 vss nmos_slvt l=20n nfin=500 asej=5.94e-13 adej=5.94e-13 psej=2.709e-05 pdej=2.709e-05
Nnstarve2 bot2 nbias vss vss nmos_lvt l=40n nfin=280 asej=3.326e-13 adej=3.326e-13 psej=1.521e-05 pdej=1.521e-05
Npstarve3 top3 pbias vdd vdd pmos_lvt l=40n nfin=300 asej=3.564e-13 adej=3.564e-13 psej=1.629e-05 pdej=1.629e-05
Npring3 ring3 ring2 top3 vdd pmos_slvt l=20n nfin=600 asej=7.128e-13 adej=7.128e-13 psej=3.249e-05 pdej=3.249e-05
Nnring3 ring3 ring2 bot3 vss nmos_slvt l=20n nfin=500 asej=5.94e-13 adej=5.94e-13 psej=2.709e-05 pdej=2.709e-05
Nnstarve3 bot3 nbias vss vss nmos_lvt l=40n nfin=280 asej=3.326e-13 adej=3.326e-13 psej=1.521e-05 pdej=1.521e-05

* band capacitors
* a set bit opens its switch, and the weights grow faster than binary to hold each step near 7 %
* switches at 2 fins a fF
cfix1 ring1 vss {37.6f*cscale}
cband10 ring1 sw10 {11.53f*cscale}
Npband10 sw10 band0 vdd vdd pmos_lvt l=20n nfin=23 asej=2.732e-14 adej=2.732e-14 psej=1.33e-06 pdej=1.33e-06
cband11 ring1 sw11 {23.91f*cscale}
Npband11 sw11 band1 vdd vdd pmos_lvt l=20n nfin=48 asej=5.702e-14 adej=5.702e-14 psej=2.68e-06 pdej=2.68e-06
cband12 ring1 sw12 {49.48f*cscale}
Npband12 sw12 band2 vdd vdd pmos_lvt l=20n nfin=99 asej=1.176e-13 adej=1.176e-13 psej=5.434e-06 pdej=5.434e-06
cfix2 ring2 vss {37.6f*cscale}
cband20 ring2 sw20 {11.53f*cscale}
Npband20 sw20 band0 vdd vdd pmos_lvt l=20n nfin=23 asej=2.732e-14 adej=2.732e-14 psej=1.33e-06 pdej=1.33e-06
cband21 ring2 sw21 {23.91f*cscale}
Npband21 sw21 band1 vdd vdd pmos_lvt l=20n nfin=48 asej=5.702e-14 adej=5.702e-14 psej=2.68e-06 pdej=2.68e-06
cband22 ring2 sw22 {49.48f*cscale}
Npband22 sw22 band2 vdd vdd pmos_lvt l=20n nfin=99 asej=1.176e-13 adej=1.176e-13 psej=5.434e-06 pdej=5.434e-06
cfix3 ring3 vss {37.6f*cscale}
cband30 ring3 sw30 {11.53f*cscale}
Npband30 sw30 band0 vdd vdd pmos_lvt l=20n nfin=23 asej=2.732e-14 adej=2.732e-14 psej=1.33e-06 pdej=1.33e-06
cband31 ring3 sw31 {23.91f*cscale}
Npband31 sw31 band1 vdd vdd pmos_lvt l=20n nfin=48 asej=5.702e-14 adej=5.702e-14 psej=2.68e-06 pdej=2.68e-06
cband32 ring3 sw32 {49.48f*cscale}
Npband32 sw32 band2 vdd vdd pmos_lvt l=20n nfin=99 asej=1.176e-13 adej=1.176e-13 psej=5.434e-06 pdej=5.434e-06

* output tap, sized to the divider clock input and the first buffer stage
* 9 against 8 fins centres the duty at the clock output
Nptap tap ring3 vdd vdd pmos_lvt l=20n nfin=9 asej=1.069e-14 adej=1.069e-14 psej=5.74e-07 pdej=5.74e-07
Nntap tap ring3 vss vss nmos_lvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=5.2e-07 pdej=5.2e-07
Npout out tap vdd vdd pmos_lvt l=20n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
Nnout out tap vss vss nmos_lvt l=20n nfin=16 asej=1.901e-14 adej=1.901e-14 psej=9.52e-07 pdej=9.52e-07

* wire loads
cw_ctl ctl vss {wire_cap}
cw_excess excess vss {wire_cap}
cw_limsw limsw vss {wire_cap}
cw_nbias nbias vss {wire_cap}
cw_legsw legsw vss {wire_cap}
cw_band3_b band3_b vss {wire_cap}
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
cw_sw20 sw20 vss {wire_cap}
cw_sw21 sw21 vss {wire_cap}
cw_sw22 sw22 vss {wire_cap}
cw_sw30 sw30 vss {wire_cap}
cw_sw31 sw31 vss {wire_cap}
cw_sw32 sw32 vss {wire_cap}
cw_tap tap vss {wire_cap}
cw_out out vss {wire_cap}
.ends vco
