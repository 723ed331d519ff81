.subckt sampler vdd vss clk d q

* input buffers, one stage on d and four on clk, which centres the aperture on the clk edge
* 3 fins here and in the master: 0.2 ps offset at tt, against 1.4 ps with both at 2 fins
Npca clka clk vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nnca clka clk vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Npcb clkd clka vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nncb clkd clka vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Npdi db d vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nndi db d vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Npc1 clkb clkd vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nnc1 clkb clkd vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Npc2 clki clkb vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nnc2 clki clkb vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9

* master, transparent while clk is low
* 3 fins, as the input buffers
Nnm1 db clkb m vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Npm1 db clki m vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Npm2 mb m vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nnm2 mb m vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
* 1 fin: clocked keeper, off while the pass gate drives m
Npm3 mf1 mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Npm4 m clkb mf1 vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nnm4 m clki mf2 vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nnm3 mf2 mb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* slave, transparent while clk is high
* 2 fins: outside the aperture, which the master's closing sets
Nns1 mb clki s vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nps1 mb clkb s vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nps2 sb s vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nns2 sb s vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
* 1 fin: clocked keeper, as in the master
Nps3 sf1 sb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nps4 s clki sf1 vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nns4 s clkb sf2 vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nns3 sf2 sb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* output
* 2 fins: q drives one logic input
Npq q sb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nnq q sb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* wire loads
Cw_db db vss {wire_cap}
Cw_clka clka vss {wire_cap}
Cw_clkd clkd vss {wire_cap}
Cw_clkb clkb vss {wire_cap}
Cw_clki clki vss {wire_cap}
Cw_m m vss {wire_cap}
Cw_mb mb vss {wire_cap}
Cw_mf1 mf1 vss {wire_cap}
Cw_mf2 mf2 vss {wire_cap}
Cw_s s vss {wire_cap}
Cw_sb sb vss {wire_cap}
Cw_sf1 sf1 vss {wire_cap}
Cw_sf2 sf2 vss {wire_cap}
Cw_q q vss {wire_cap}
.ends sampler
