.subckt cp vdd vss up dn en i_cp out_p out_n

* enable, pulls both mirror gates off
* 1 fin: en is static
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
* 16 fins: the bias keeps driving i_cp while the pump is off, about 60 uA from the pump reference's
* output mirror once its own sink has no drain voltage left. A sink with its switch on then draws
* from v_cm through the odd pair unless i_cp stays within tens of mV of vss.
Nkn i_cp enb vss vss nmos_lvt l=20n nfin=16 asej=19.01e-15 adej=19.01e-15 psej=952e-9 pdej=952e-9
* 1 fin: nrefm is off once i_cp is held low
Nkp pbias en vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* reference mirrors, 25 uA in and 50 uA out, l=40n for output resistance
* each reference leg has an always-on replica of the source switch at the same current density,
* because the switch drop comes straight off the gate drive of the current source
Nrefd i_cp i_cp nrs vss nmos_lvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
* 3 fins at 25 uA: the current density of the 6-fin switch at 50 uA
Nrefs nrs vdd vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nrefm pbias i_cp nms vss nmos_lvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nrems nms vdd vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
* 16 slvt fins: a low vsg leaves nrefm enough vds to copy nrefd, so the sources match the sinks
* within 4 % at v_cm at every corner
Npd pbias pbias prs vdd pmos_slvt l=40n nfin=16 asej=19.01e-15 adej=19.01e-15 psej=952e-9 pdej=952e-9
* 6 fins at 25 uA: the current density of the 12-fin source switch at 50 uA
Nprs prs vss vdd vdd pmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9

* switch drivers, the pass gates match the inverter delay
* 4-fin inverters into the 12-fin source switches and 2-fin pass gates into the 6-fin sink switches
Nuin upb up vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nuip upb up vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nupn up vdd upd vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nupp up vss upd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndin dnb dn vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ndip dnb dn vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ndpn dn vdd dnd vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndpp dn vss dnd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* up: source into out_p, sink from out_n
* 12 fins: half the drop of 6, which left the sources 11 % short at ss and 0.665 V, copied in the reference leg
Nsup1 sup upb vdd vdd pmos_lvt l=20n nfin=12 asej=14.26e-15 adej=14.26e-15 psej=736e-9 pdej=736e-9
* 32 fins: twice the reference leg, in weak inversion for a low saturation voltage
Nsup2 out_p pbias sup vdd pmos_slvt l=40n nfin=32 asej=38.02e-15 adej=38.02e-15 psej=1816e-9 pdej=1816e-9
Nkun1 kun upd vss vss nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
Nkun2 out_n i_cp kun vss nmos_lvt l=40n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* dn: source into out_n, sink from out_p
* 12-fin switches, 32-fin sources and 8-fin sinks, as on the up side
Nsdn1 sdn dnb vdd vdd pmos_lvt l=20n nfin=12 asej=14.26e-15 adej=14.26e-15 psej=736e-9 pdej=736e-9
Nsdn2 out_n pbias sdn vdd pmos_slvt l=40n nfin=32 asej=38.02e-15 adej=38.02e-15 psej=1816e-9 pdej=1816e-9
Nkdn1 kdn dnd vss vss nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
Nkdn2 out_p i_cp kdn vss nmos_lvt l=40n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* wire loads
cw1 enb vss {wire_cap}
cw2 pbias vss {wire_cap}
cw3 upb vss {wire_cap}
cw4 upd vss {wire_cap}
cw5 dnb vss {wire_cap}
cw6 dnd vss {wire_cap}
cw7 sup vss {wire_cap}
cw8 kun vss {wire_cap}
cw9 sdn vss {wire_cap}
cw10 kdn vss {wire_cap}
cw11 out_p vss {wire_cap}
cw12 out_n vss {wire_cap}
cw13 nrs vss {wire_cap}
cw14 nms vss {wire_cap}
cw15 prs vss {wire_cap}
.ends cp
