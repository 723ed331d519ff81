.subckt outbuf vdd vss in out

* input stage
* 18 and 20 fins: 4.9 mV sigma of trip point, 15 mV at 3 sigma
Npin mid in vdd vdd pmos_lvt l=20n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
Nnin mid in vss vss nmos_lvt l=20n nfin=18 asej=2.138e-14 adej=2.138e-14 psej=1.06e-06 pdej=1.06e-06

* output stage
* fanout of about 4 into 30 fF, pmos to nmos ratio set for equal edges
Npout out mid vdd vdd pmos_lvt l=20n nfin=70 asej=8.316e-14 adej=8.316e-14 psej=3.868e-06 pdej=3.868e-06
Nnout out mid vss vss nmos_lvt l=20n nfin=68 asej=8.078e-14 adej=8.078e-14 psej=3.76e-06 pdej=3.76e-06

* wire loads
cw_mid mid vss {wire_cap}
cw_out out vss {wire_cap}
.ends outbuf
