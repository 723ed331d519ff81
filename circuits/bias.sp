.subckt bias vdd vss en ref i_base i_cp i_dac i_gm v_cm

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
Ndacp i_dac pg vdd vdd pmos_rvt l=60n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ndacc i_dac pc vdd vdd pmos_lvt l=60n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ngmp i_gm pg vdd vdd pmos_rvt l=60n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Ngmc i_gm pc vdd vdd pmos_lvt l=60n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* pump reference, i_cp = k (c_ref v_r f_ref)
* rref is of the kind of rptat and rctat, and rdeg in gmprop too, so v_r carries no resistor spread
* and i_cp over the control current depends on resistor and capacitor ratios only

* v_r across rref, and the follower's gate one vgs above it
* 18 ptat fins and 1 ctat fin: 19 uA at tt, rising 25 % more than the other outputs from 25 to 125 C,
* which makes up for the transconductor's weak-inversion gm and the pump's loss when hot
Nvrp vg pg vdd vdd pmos_rvt l=60n nfin=18 asej=21.38e-15 adej=21.38e-15 psej=1060e-9 pdej=1060e-9
Nvrc vg pc vdd vdd pmos_lvt l=60n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nrep vg vg vset vss nmos_slvt l=40n nfin=10 asej=11.88e-15 adej=11.88e-15 psej=628e-9 pdej=628e-9
rref vset vss {9.75k*rscale}

* rest current of the follower, the same 19 uA through an nmos mirror
* the diode's drain is held at v_r by a cascode on vg, the follower's own bias, so that the
* sink at vx and the output's sink below all see the same drain voltage
Nsnp sn pg vdd vdd pmos_rvt l=60n nfin=18 asej=21.38e-15 adej=21.38e-15 psej=1060e-9 pdej=1060e-9
Nsnc sn pc vdd vdd pmos_lvt l=60n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nsncas sn vg snd vss nmos_slvt l=40n nfin=10 asej=11.88e-15 adej=11.88e-15 psej=628e-9 pdej=628e-9
Nsnd snd sn vss vss nmos_lvt l=200n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsnx vx sn vss vss nmos_lvt l=200n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* follower holding vx at v_r, its drain current summed in a pmos diode
* 10 slvt fins as the replica, so vx sits at v_r whenever the follower carries its rest current
Nfol vd vg vx vss nmos_slvt l=40n nfin=10 asej=11.88e-15 adej=11.88e-15 psej=628e-9 pdej=628e-9
Nsum vd vd vdd vdd pmos_slvt l=40n nfin=32 asej=38.02e-15 adej=38.02e-15 psej=1816e-9 pdej=1816e-9
cvd vd vdd {1p*cscale}

* c_ref charged from vx for most of the period and emptied in a short pulse after ref falls
* 8 fins: about 0.5 kohm into 100 fF, small beside the follower's own 1/gm
cref cr vss {100f*cscale}
Nchg cr phc vx vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Ndis cr phd vss vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* empty pulse, ref low and its copy through rdly not yet risen
* rdly and cdly set the pulse near 0.4 ns, seven time constants of the empty switch
Nckan refb ref vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nckap refb ref vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
rdly refb rslow {20k*rscale}
cdly rslow vss {25f*cscale}
Nckbn rsq rslow vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nckbp rsq rslow vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nckcn rdel rsq vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nckcp rdel rsq vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Npln1 pulse ref vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Npln2 pulse rdel vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nplp1 plx ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nplp2 pulse rdel plx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Npbn pulseb pulse vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Npbp pulseb pulse vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* break before make between the charge and empty switches
* 2 fins: each phase drives 8 fins of switch gate
Nphcn1 phc pulse vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nphcn2 phc phd vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nphcp1 phcx pulse vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nphcp2 phc phd phcx vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nphdn1 phd pulseb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nphdn2 phd phc vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nphdp1 phdx pulseb vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nphdp2 phd phc phdx vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9

* ripple filter into the output mirror, three sections
rfil1 vd vf1 {2.7k*rscale}
cfil1 vf1 vdd {200f*cscale}
rfil2 vf1 vf2 {2.7k*rscale}
cfil2 vf2 vdd {200f*cscale}
rfil3 vf2 vf {2.7k*rscale}
cvf vf vdd {200f*cscale}

* output, twice the follower's current less twice its rest current
Ncpo1 i_cp vf vdd vdd pmos_slvt l=40n nfin=32 asej=38.02e-15 adej=38.02e-15 psej=1816e-9 pdej=1816e-9
Ncpo2 i_cp vf vdd vdd pmos_slvt l=40n nfin=32 asej=38.02e-15 adej=38.02e-15 psej=1816e-9 pdej=1816e-9
Ncpcas i_cp vg cps vss nmos_slvt l=40n nfin=20 asej=23.76e-15 adej=23.76e-15 psej=1168e-9 pdej=1168e-9
Ncps1 cps sn vss vss nmos_lvt l=200n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Ncps2 cps sn vss vss nmos_lvt l=200n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* held off while disabled
Noffg vg enb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Noffx vx enb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Noffsn sn enb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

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
cwvg vg vss {wire_cap}
cwvset vset vss {wire_cap}
cwsn sn vss {wire_cap}
cwsnd snd vss {wire_cap}
cwcps cps vss {wire_cap}
cwvx vx vss {wire_cap}
cwvd vd vss {wire_cap}
cwcr cr vss {wire_cap}
cwrefb refb vss {wire_cap}
cwrslow rslow vss {wire_cap}
cwrsq rsq vss {wire_cap}
cwrdel rdel vss {wire_cap}
cwpulse pulse vss {wire_cap}
cwpulseb pulseb vss {wire_cap}
cwplx plx vss {wire_cap}
cwphc phc vss {wire_cap}
cwphd phd vss {wire_cap}
cwphcx phcx vss {wire_cap}
cwphdx phdx vss {wire_cap}
cwvf1 vf1 vss {wire_cap}
cwvf2 vf2 vss {wire_cap}
cwvf vf vss {wire_cap}
cwdac i_dac vss {wire_cap}
cwgm i_gm vss {wire_cap}
cwcm v_cm vss {wire_cap}
.ends bias
