.subckt divider vdd vss clk n0 n1 n2 n3 fb

* tap enables, valid for n = 6 to 10
* 1 fin: static levels, set with the divide ratio
Nde3p e3 n3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde3n e3 n3 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd0bp n0b n0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd0bn n0b n0 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde4pa e4 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde4pb e4 n0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde4na e4 n1 de4 vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde4nb de4 n0b vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd01pa d01a n0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd01pb d01 n1 d01a vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd01na d01 n0 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nd01nb d01 n1 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde5pa de5 e3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde5pb e5 d01 de5 vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde5na e5 e3 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nde5nb e5 d01 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* stage 1, q1 = nor(e3 q3, e4 q4, e5 q5) merged into the tspc input
* 2 fins: the counter runs to 18.4 GHz at tt, against the 6.6 GHz it needs
* 3 fins on the four-high pmos stack
Np1a u1a e3 vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np1b u1a q3 vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np1c u1b e4 u1a vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np1d u1b q4 u1a vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np1e u1c e5 u1b vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np1f u1c q5 u1b vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np1g x1 clk u1c vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nn1a x1 q3 v1a vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1b v1a e3 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1c x1 q4 v1b vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1d v1b e4 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1e x1 q5 v1c vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1f v1c e5 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np1y y1 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1y y1 x1 w1 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1k w1 clk vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np1q q1 y1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1q q1 clk z1 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn1z z1 y1 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* stage 2, r2 = not q2
* 2 fins, as stage 1
Np2a u2 q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np2b x2 clk u2 vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn2a x2 q1 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np2y y2 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn2y y2 x2 w2 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn2k w2 clk vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np2q r2 y2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn2q r2 clk z2 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn2z z2 y2 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np2i q2 r2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn2i q2 r2 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* stage 3, r3 = not q3 with q3 = q2 and (q1 or q3), which clears the lock-up states of the twisted ring
* 3 fins on the pmos stack, up to three high
Np3a x3 clk u3a vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np3b u3a q2 vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np3c u3b q1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Np3d u3a q3 u3b vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nn3a x3 q2 v3 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn3b v3 q1 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn3c v3 q3 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np3y y3 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn3y y3 x3 w3 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn3k w3 clk vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np3q r3 y3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn3q r3 clk z3 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn3z z3 y3 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np3i q3 r3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn3i q3 r3 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* stage 4 from r3, so q4 comes out true
* 2 fins, as stage 1
Np4a u4 r3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np4b x4 clk u4 vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn4a x4 r3 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np4y y4 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn4y y4 x4 w4 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn4k w4 clk vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np4q q4 y4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn4q q4 clk z4 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn4z z4 y4 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* stage 5, r5 = not q5
* 2 fins, as stage 1
Np5a u5 q4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np5b x5 clk u5 vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn5a x5 q4 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np5y y5 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn5y y5 x5 w5 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn5k w5 clk vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np5q r5 y5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn5q r5 clk z5 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn5z z5 y5 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np5i q5 r5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn5i q5 r5 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* retiming flop and output driver
* 2 fins, as stage 1
Np6a u6 q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np6b x6 clk u6 vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn6a x6 q1 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np6y y6 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn6y y6 x6 w6 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn6k w6 clk vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np6q r6 y6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn6q r6 clk z6 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn6z z6 y6 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Np6i fbb r6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nn6i fbb r6 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
* 4 fins: fb drives 14 fins in the pfd and the sampler, 29 ps after clk at tt
Np6o fb fbb vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nn6o fb fbb vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9

* wire loads
Cw_e3 e3 vss {wire_cap}
Cw_n0b n0b vss {wire_cap}
Cw_e4 e4 vss {wire_cap}
Cw_de4 de4 vss {wire_cap}
Cw_d01a d01a vss {wire_cap}
Cw_d01 d01 vss {wire_cap}
Cw_de5 de5 vss {wire_cap}
Cw_e5 e5 vss {wire_cap}
Cw_u1a u1a vss {wire_cap}
Cw_u1b u1b vss {wire_cap}
Cw_u1c u1c vss {wire_cap}
Cw_x1 x1 vss {wire_cap}
Cw_v1a v1a vss {wire_cap}
Cw_v1b v1b vss {wire_cap}
Cw_v1c v1c vss {wire_cap}
Cw_y1 y1 vss {wire_cap}
Cw_w1 w1 vss {wire_cap}
Cw_q1 q1 vss {wire_cap}
Cw_z1 z1 vss {wire_cap}
Cw_u2 u2 vss {wire_cap}
Cw_x2 x2 vss {wire_cap}
Cw_y2 y2 vss {wire_cap}
Cw_w2 w2 vss {wire_cap}
Cw_r2 r2 vss {wire_cap}
Cw_z2 z2 vss {wire_cap}
Cw_q2 q2 vss {wire_cap}
Cw_x3 x3 vss {wire_cap}
Cw_u3a u3a vss {wire_cap}
Cw_u3b u3b vss {wire_cap}
Cw_v3 v3 vss {wire_cap}
Cw_y3 y3 vss {wire_cap}
Cw_w3 w3 vss {wire_cap}
Cw_r3 r3 vss {wire_cap}
Cw_z3 z3 vss {wire_cap}
Cw_q3 q3 vss {wire_cap}
Cw_u4 u4 vss {wire_cap}
Cw_x4 x4 vss {wire_cap}
Cw_y4 y4 vss {wire_cap}
Cw_w4 w4 vss {wire_cap}
Cw_q4 q4 vss {wire_cap}
Cw_z4 z4 vss {wire_cap}
Cw_u5 u5 vss {wire_cap}
Cw_x5 x5 vss {wire_cap}
Cw_y5 y5 vss {wire_cap}
Cw_w5 w5 vss {wire_cap}
Cw_r5 r5 vss {wire_cap}
Cw_z5 z5 vss {wire_cap}
Cw_q5 q5 vss {wire_cap}
Cw_u6 u6 vss {wire_cap}
Cw_x6 x6 vss {wire_cap}
Cw_y6 y6 vss {wire_cap}
Cw_w6 w6 vss {wire_cap}
Cw_r6 r6 vss {wire_cap}
Cw_z6 z6 vss {wire_cap}
Cw_fbb fbb vss {wire_cap}
Cw_fb fb vss {wire_cap}
.ends divider
