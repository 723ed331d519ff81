.subckt bias vdd vss en ref i_base i_cp i_dac i_gm v_cm

* the pump reference is taken from the bias current in this cut, so ref is left unconnected

* enable, every high-impedance node held when off
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nenn enb en vss vss nmos_rvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Noffp pg en vdd vdd pmos_rvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Noffc pc en vdd vdd pmos_rvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Noffn ng enb vss vss nmos_rvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Noffs start enb vss vss nmos_rvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nofff fb enb vss vss nmos_rvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* start-up
* two 1 um pull-ups in series: about 0.5 uA, overpowered by the sense device once the core runs
Nstup1 start enb stmid vdd pmos_rvt l=1u nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nstup2 stmid vss vdd vdd pmos_rvt l=1u nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
* 16 fins: sinks several times the pull-up at the core's operating density
Nstsense start ng vss vss nmos_rvt l=20n nfin=16 asej=19.01e-15 adej=19.01e-15 psej=952e-9 pdej=952e-9
* 200 nm kick: a few uA, so the outputs do not overshoot while the core comes up
Nstkick pg start vss vss nmos_rvt l=200n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* ptat core, delta vgs across r1
* 8 and 32 fins at 40 nm: weak inversion at about 0.3 uA a fin, 2.1 uA a branch
Nptp1 ng pg vdd vdd pmos_rvt l=60n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nptn1 ng ng vss vss nmos_rvt l=40n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nptp2 pg pg vdd vdd pmos_rvt l=60n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nptn2 pg ng deg vss nmos_rvt l=40n nfin=32 asej=38.02e-15 adej=38.02e-15 psej=1816e-9 pdej=1816e-9
* the two resistors tilt the output up by 7 % from -40 to 125 C, against the ring's fall at fixed current
rptat deg vss {18.9k*rscale}

* ctat, vgs of a ptat-biased device across r2, 3 uA
* slvt keeps vgs low, so the ctat branch fits under the lvt diode at 0.665 V
Nctp1 fb pg vdd vdd pmos_rvt l=60n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nctn1 fb vr vss vss nmos_slvt l=40n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nctfol pc fb vr vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
rctat vr vss {56.8k*rscale}
Nctp2 pc pc vdd vdd pmos_lvt l=60n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* outputs, each the ptat plus the ctat share
* a fin on each line gives 2.5 uA
Nbasep i_base pg vdd vdd pmos_rvt l=60n nfin=20 asej=23.76e-15 adej=23.76e-15 psej=1168e-9 pdej=1168e-9
Nbasec i_base pc vdd vdd pmos_lvt l=60n nfin=20 asej=23.76e-15 adej=23.76e-15 psej=1168e-9 pdej=1168e-9
Ncpp i_cp pg vdd vdd pmos_rvt l=60n nfin=10 asej=11.88e-15 adej=11.88e-15 psej=628e-9 pdej=628e-9
Ncpc i_cp pc vdd vdd pmos_lvt l=60n nfin=10 asej=11.88e-15 adej=11.88e-15 psej=628e-9 pdej=628e-9
Ndacp i_dac pg vdd vdd pmos_rvt l=60n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ndacc i_dac pc vdd vdd pmos_lvt l=60n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ngmp i_gm pg vdd vdd pmos_rvt l=60n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Ngmc i_gm pc vdd vdd pmos_lvt l=60n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* common mode, 35 uA
* 10k: each reset returns the pair's common-mode charge through v_cm, up to 1.2 uA at a 400 ps
* error, which moves v_cm by about 5 mV here against 55 mV with a 100k divider
rcmtop vdd v_cm {10k*rscale}
rcmbot v_cm vss {10k*rscale}
ccm v_cm vss {2p*cscale}

* wire loads
cwenb enb vss {wire_cap}
cwpg pg vss {wire_cap}
cwpc pc vss {wire_cap}
cwng ng vss {wire_cap}
cwdeg deg vss {wire_cap}
cwstart start vss {wire_cap}
cwstmid stmid vss {wire_cap}
cwfb fb vss {wire_cap}
cwvr vr vss {wire_cap}
cwbase i_base vss {wire_cap}
cwcp i_cp vss {wire_cap}
cwdac i_dac vss {wire_cap}
cwgm i_gm vss {wire_cap}
cwcm v_cm vss {wire_cap}
.ends bias
