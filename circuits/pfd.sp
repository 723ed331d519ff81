.subckt pfd vdd vss ref fb up dn rst

* input inverters
* 2 fins, as every gate here: about 5 ps a stage with the wire load, 7 ps at 1 fin
Nrefn refb ref vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nrefp refb ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfbn fbb fb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfbp fbb fb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* ref side armed latch, set while ref is low, cleared by rst
* 2 fins: arm clears 11 ps into the 40 ps reset pulse, before the state latch is released
Narn1 arm rst vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Narn2 arm armb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Narp1 arx rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Narp2 arm armb arx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nabn1 armb refb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nabn2 armb arm vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nabp1 abx refb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nabp2 armb arm abx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* ref side state latch, set by ref while armed
* 2 fins: up follows ref by 41 ps at tt
Nusn1 upb ref usx vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nusn2 usx arm vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nusn3 upb upi vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nusp1 usy ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nusp2 usy arm vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nusp3 upb upi usy vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nurn1 upi rst vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nurn2 upi upb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nurp1 urx rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nurp2 upi upb urx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* fb side armed latch
* 2 fins: afm clears 11 ps into the reset pulse, as arm does
Nafn1 afm rst vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nafn2 afm afmb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nafp1 afx rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nafp2 afm afmb afx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfbn1 afmb fbb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfbn2 afmb afm vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfbp1 fbx fbb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfbp2 afmb afm fbx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* fb side state latch
* 2 fins: dn follows fb within 0.5 ps of the up delay
Ndsn1 dnb fb dsx vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndsn2 dsx afm vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndsn3 dnb dni vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndsp1 dsy fb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndsp2 dsy afm vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndsp3 dnb dni dsy vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndrn1 dni rst vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndrn2 dni dnb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndrp1 drx rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ndrp2 dni dnb drx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* reset, both states high through a delay line
* 2 fins: rs0 falls 11 ps after the later state
Nrsn1 rs0 upi rsx vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nrsn2 rsx dni vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nrsp1 rs0 upi vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nrsp2 rs0 dni vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
* 1 fin: the line sets the 40 ps reset
Nd1n rs1 rs0 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd1p rs1 rs0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd2n rs2 rs1 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd2p rs2 rs1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
* 2 fins into the 26 gate fins on rst, 11 ps; a 4-fin driver shortens the reset by only 3 ps
Nd3n rst rs2 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nd3p rst rs2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* output drivers
* 2 then 3 fins: 12 to 15 ps edges into the pump's switch inverter and pass gate
Nu1n upm upi vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nu1p upm upi vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nu2n up upm vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nu2p up upm vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nd1on dnm dni vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nd1op dnm dni vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nd2on dn dnm vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nd2op dn dnm vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9

* wire loads
cw1 refb vss {wire_cap}
cw2 fbb vss {wire_cap}
cw3 arm vss {wire_cap}
cw4 armb vss {wire_cap}
cw5 upb vss {wire_cap}
cw6 upi vss {wire_cap}
cw7 afm vss {wire_cap}
cw8 afmb vss {wire_cap}
cw9 dnb vss {wire_cap}
cw10 dni vss {wire_cap}
cw11 rs0 vss {wire_cap}
cw12 rs1 vss {wire_cap}
cw13 rs2 vss {wire_cap}
cw14 rst vss {wire_cap}
cw15 upm vss {wire_cap}
cw16 dnm vss {wire_cap}
cw17 up vss {wire_cap}
cw18 dn vss {wire_cap}
cw19 arx vss {wire_cap}
cw20 abx vss {wire_cap}
cw21 usx vss {wire_cap}
cw22 usy vss {wire_cap}
cw23 urx vss {wire_cap}
cw24 afx vss {wire_cap}
cw25 fbx vss {wire_cap}
cw26 dsx vss {wire_cap}
cw27 dsy vss {wire_cap}
cw28 drx vss {wire_cap}
cw29 rsx vss {wire_cap}
.ends pfd
