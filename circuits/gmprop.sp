.subckt gmprop vdd vss in_p in_n i_gm ctl

* tail mirror, 20 uA in and 30 uA a side
Ngd i_gm i_gm vss vss nmos_lvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ngtp sp i_gm vss vss nmos_lvt l=40n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
Ngtn sn i_gm vss vss nmos_lvt l=40n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9

* input pair, wide so it runs in weak inversion and leaves the tails 0.15 V
Ngip ctl in_p sp vss nmos_slvt l=20n nfin=48 asej=57.02e-15 adej=57.02e-15 psej=2680e-9 pdej=2680e-9
Ngin dmy in_n sn vss nmos_slvt l=20n nfin=48 asej=57.02e-15 adej=57.02e-15 psej=2680e-9 pdej=2680e-9
* 7.4 kohm: about 0.12 mS at tt
rdeg sp sn {7.4k*rscale}

* idle drain held near the ctl voltage
* 4 fins: at 27 uA the idle drain sits 19 mV above ctl
Ngdl dmy dmy vdd vdd pmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9

* wire loads
cw1 sp vss {wire_cap}
cw2 sn vss {wire_cap}
cw3 dmy vss {wire_cap}
cw4 ctl vss {wire_cap}
.ends gmprop
