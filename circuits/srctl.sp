.subckt srctl vdd vss rst en samp_e samp_o hold_e hold_o shr_e shr_o cmr

* clock and enable inverters
* 2 fins: ckb drives six fins of flop clock gates
Ncbn ckb rst vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ncbp ckb rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
* 1 fin: en is static
Nebn enb en vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nebp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* toggle flop, master open while rst is low
* 2 fins: not critical, the master has the 2.4 ns between reset pulses to follow sb
Ntmn sb ckb mst vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ntmp sb rst mst vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nmin mstb mst vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nmip mstb mst vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
* 1 fin: clocked keeper, off while the pass gate drives the node
Nmkp1 mkp mstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nmkp2 mst ckb mkp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nmkn2 mst rst mkn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nmkn1 mkn mstb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* slave open while rst is high, cleared while en is low
* 2 fins: s drives 27 fins of gates and settles 28 to 34 ps after rst
Ntsn mstb rst slv vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ntsp mstb ckb slv vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nqn1 s slv vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nqn2 s enb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nqp1 qx slv vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nqp2 s enb qx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
* 1 fin: clocked keeper, as in the master
Nskp1 skp s vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nskp2 slv rst skp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nskn2 slv ckb skn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nskn1 skn s vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nsbn sb s vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsbp sb s vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* short delay, four stages of non-overlap
* 1 fin: minimum, each stage adds delay
Ns1an s1a s vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns1ap s1a s vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns1cn0 s1c s1a vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns1cp0 s1c s1a vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns1dn s1d s1c vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns1dp s1d s1c vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
* 2 fins: s1 drives 16 fins of hold and share gates, 33 to 35 ps after s
Ns1n s1 s1d vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ns1p s1 s1d vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
* 1 fin: s1b drives only the odd share gate
Ns1bn s1b s1 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns1bp s1b s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* long delay, ends the share window near 1 ns, then three stages before sampling
* 1 fin throughout: the rc sets the delay, and the share lasts 0.91 ns at tt
Nrcn rca s vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nrcp rca s vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
rdly rca rcb {100k*rscale}
cdly rcb vss {14f*cscale}
Ns2n s2 rcb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns2p s2 rcb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns2bn s2b s2 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns2bp s2b s2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3an s3a s2b vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3ap s3a s2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3cn s3c s3a vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3cp s3c s3a vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3n s3 s3c vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3p s3 s3c vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3bn s3b s3 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ns3bp s3b s3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* even sample, en and s and s3
* 2-fin stack and 1-fin pull-ups: sen drives only the output inverter
Nsen1 sea en vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsen2 seb s sea vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsen3 sen s3 seb vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsep1 sen en vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nsep2 sen s vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nsep3 sen s3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
* 2 and 3 fins: 14 ps edges on samp_e into 21 fins of sample switch gates
Nseon samp_e sen vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nseop samp_e sen vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9

* odd sample, not en or (not s and not s3)
* while disabled the odd pair stays on the pump and shares with v_cm, so the pump outputs keep a dc path
* 2-fin stack and 1-fin pull-ups: son drives only the output gate
Nson1 sob sb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nson2 son s3b sob vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsop1 son sb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nsop2 son s3b vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
* 3 fins: samp_o rises in 13 ps and falls in 18 ps into the same 21 fins
Nsoon1 soa en vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nsoon2 samp_o son soa vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nsoop1 samp_o en vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nsoop2 samp_o son vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9

* even hold, not en or (not s and not s1), driven straight from the gate
* 3-fin nmos and 5-fin pmos pair: hold_e rises in 12 ps, falls in 27 ps, with no inverter
Nhen1 hea en vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nhen2 hold_e s hea vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nhen3 hold_e s1 hea vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nhep1 heb s vdd vdd pmos_lvt l=20n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
Nhep2 hold_e s1 heb vdd pmos_lvt l=20n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
Nhep3 hold_e en vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* odd hold, en and s and s1
* 2-fin stack and 1-fin pull-ups: hon drives only the output inverter
Nhon1 hoa en vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhon2 hob s hoa vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhon3 hon s1 hob vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhop1 hon en vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nhop2 hon s vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nhop3 hon s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
* 2 and 3 fins: hold_o edges of 10 and 11 ps into 7 fins of hold switch gates
Nhoon hold_o hon vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhoop hold_o hon vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9

* even share, not en or (s and s1 and not s2)
* 2 fins: share edges of 18 to 21 ps into 23 fins of sharing and common-mode switch gates
Nren1 rea s vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nren2 reb s1 rea vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nren3 ren s2b reb vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nrep1 ren s vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nrep2 ren s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nrep3 ren s2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nreon1 rec en vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nreon2 shr_e ren rec vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nreop1 shr_e en vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nreop2 shr_e ren vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* odd share, not en or (not s and not s1 and s2)
* 2 fins, as the even share
Nron1 roa sb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nron2 rob s1b roa vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nron3 ron s2 rob vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nrop1 ron sb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nrop2 ron s1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nrop3 ron s2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nroon1 roc en vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nroon2 shr_o ron roc vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nroop1 shr_o en vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nroop2 shr_o ron vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* common-mode reset while either pair shares
* 1 and 2 fins: cmr edges of 12 and 15 ps, ample for a 0.9 ns reset
Ncmn1 cmb shr_e vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ncmn2 cmb shr_o vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ncmp1 cmx shr_e vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ncmp2 cmb shr_o cmx vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Ncmon cmr cmb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ncmop cmr cmb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* wire loads
cw1 ckb vss {wire_cap}
cw2 enb vss {wire_cap}
cw3 mst vss {wire_cap}
cw4 mstb vss {wire_cap}
cw5 mkp vss {wire_cap}
cw6 mkn vss {wire_cap}
cw7 slv vss {wire_cap}
cw8 s vss {wire_cap}
cw9 qx vss {wire_cap}
cw10 skp vss {wire_cap}
cw11 skn vss {wire_cap}
cw12 sb vss {wire_cap}
cw13 s1a vss {wire_cap}
cw52 s1c vss {wire_cap}
cw53 s1d vss {wire_cap}
cw54 s3a vss {wire_cap}
cw55 s3c vss {wire_cap}
cw14 s1 vss {wire_cap}
cw15 s1b vss {wire_cap}
cw16 rca vss {wire_cap}
cw17 rcb vss {wire_cap}
cw18 s2 vss {wire_cap}
cw19 s2b vss {wire_cap}
cw20 s3 vss {wire_cap}
cw21 s3b vss {wire_cap}
cw22 sea vss {wire_cap}
cw23 seb vss {wire_cap}
cw24 sen vss {wire_cap}
cw25 soa vss {wire_cap}
cw26 sob vss {wire_cap}
cw27 son vss {wire_cap}
cw28 hea vss {wire_cap}
cw30 heb vss {wire_cap}
cw32 hoa vss {wire_cap}
cw33 hob vss {wire_cap}
cw34 hon vss {wire_cap}
cw35 rea vss {wire_cap}
cw36 reb vss {wire_cap}
cw37 ren vss {wire_cap}
cw38 rec vss {wire_cap}
cw39 roa vss {wire_cap}
cw40 rob vss {wire_cap}
cw41 ron vss {wire_cap}
cw42 roc vss {wire_cap}
cw43 cmb vss {wire_cap}
cw44 cmx vss {wire_cap}
cw45 samp_e vss {wire_cap}
cw46 samp_o vss {wire_cap}
cw47 hold_e vss {wire_cap}
cw48 hold_o vss {wire_cap}
cw49 shr_e vss {wire_cap}
cw50 shr_o vss {wire_cap}
cw51 cmr vss {wire_cap}
.ends srctl
