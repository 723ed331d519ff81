.subckt gmprop vdd vss in_p in_n i_gm ctl

* tail mirror, 20 uA in and 40 uA a side
* 100 nm and 1 uA a fin: weak inversion, so the tails saturate near 0.09 V even at ss and -40 C
* nglv holds the diode's drain near 0.1 V, where the tails' drains sit, so the ratio holds over corners
Ngd gdd i_gm vss vss nmos_lvt l=100n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
Nglv i_gm i_gm gdd vss nmos_slvt l=40n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
* tail gate filter, pole near 80 khz, since the tail's idle current flows into ctl
rtailf i_gm tailgate {200k*rscale}
ctailf tailgate vss {10p*cscale}
* 42 fins against 24: 1.75 times, which the tails' higher vds lifts to about 2
Ngtp sp tailgate vss vss nmos_lvt l=100n nfin=42 asej=49.9e-15 adej=49.9e-15 psej=2356e-9 pdej=2356e-9
Ngtn sn tailgate vss vss nmos_lvt l=100n nfin=42 asej=49.9e-15 adej=49.9e-15 psej=2356e-9 pdej=2356e-9

* input pair, wide so it runs in weak inversion and lifts the tails' drains
Ngip ctl in_p sp vss nmos_slvt l=20n nfin=96 asej=114e-15 adej=114e-15 psej=5272e-9 pdej=5272e-9
Ngin dmy in_n sn vss nmos_slvt l=20n nfin=96 asej=114e-15 adej=114e-15 psej=5272e-9 pdej=5272e-9
* 6 kohm, of the bias resistor's kind, so gm tracks the control current over corners
rdeg sp sn {6k*rscale}

* idle drain held near the ctl voltage
* 6 fins: about 7 uA a fin with the 40 uA tail
Ngdl dmy dmy vdd vdd pmos_slvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9

* wire loads
cw1 sp vss {wire_cap}
cw2 sn vss {wire_cap}
cw3 dmy vss {wire_cap}
cw4 ctl vss {wire_cap}
cw5 gdd vss {wire_cap}
cw6 tailgate vss {wire_cap}
.ends gmprop
