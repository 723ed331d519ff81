.subckt idac vdd vss i_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ctl

* reference diode
* 3 fins at 200 nm: 3.3 uA a fin, so a 3-fin unit gives 32 lsb of 0.31 uA and the full scale is
* about +-27 % of I_ctl around mid code, so that f still moves +-15 % at ss, where the ring bends over
Nref i_dac i_dac vss vss nmos_rvt l=200n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9

* gate filter, pole near 80 khz, against the bias core's noise
rdacf i_dac dacgate {200k*rscale}
cdacf dacgate vss {10p*cscale}

* coarse group, code9..code5, 10 uA a unit
Ncs5 cd5 dacgate vss vss nmos_rvt l=200n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Ncs6 cd6 dacgate vss vss nmos_rvt l=200n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
Ncs7 cd7 dacgate vss vss nmos_rvt l=200n nfin=12 asej=14.26e-15 adej=14.26e-15 psej=736e-9 pdej=736e-9
Ncs8 cd8 dacgate vss vss nmos_rvt l=200n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
Ncs9 cd9 dacgate vss vss nmos_rvt l=200n nfin=48 asej=57.02e-15 adej=57.02e-15 psej=2680e-9 pdej=2680e-9
* switch fins follow the bit weight, so every switch drops the same few mV
Nsw5 ctl code5 cd5 vss nmos_slvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nsw6 ctl code6 cd6 vss nmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsw7 ctl code7 cd7 vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nsw8 ctl code8 cd8 vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsw9 ctl code9 cd9 vss nmos_slvt l=20n nfin=16 asej=19.01e-15 adej=19.01e-15 psej=952e-9 pdej=952e-9

* fine bias, a quarter of one coarse unit into an 8-fin diode
* fine fins then run at 1/32 of the coarse unit current
Nfsink fsink dacgate vss vss nmos_rvt l=200n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nfmir fsink fsink vdd vdd pmos_rvt l=200n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nfout fine fsink vdd vdd pmos_rvt l=200n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfref fine fine vss vss nmos_rvt l=200n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* fine group, code4..code0, 0.31 uA a unit
Nfs0 fd0 fine vss vss nmos_rvt l=200n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nfs1 fd1 fine vss vss nmos_rvt l=200n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nfs2 fd2 fine vss vss nmos_rvt l=200n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nfs3 fd3 fine vss vss nmos_rvt l=200n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nfs4 fd4 fine vss vss nmos_rvt l=200n nfin=16 asej=19.01e-15 adej=19.01e-15 psej=952e-9 pdej=952e-9
Nfw0 ctl code0 fd0 vss nmos_slvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nfw1 ctl code1 fd1 vss nmos_slvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nfw2 ctl code2 fd2 vss nmos_slvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nfw3 ctl code3 fd3 vss nmos_slvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nfw4 ctl code4 fd4 vss nmos_slvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9

* wire loads
cwdacgate dacgate vss {wire_cap}
cwfsink fsink vss {wire_cap}
cwfine fine vss {wire_cap}
cwcd5 cd5 vss {wire_cap}
cwcd6 cd6 vss {wire_cap}
cwcd7 cd7 vss {wire_cap}
cwcd8 cd8 vss {wire_cap}
cwcd9 cd9 vss {wire_cap}
cwfd0 fd0 vss {wire_cap}
cwfd1 fd1 vss {wire_cap}
cwfd2 fd2 vss {wire_cap}
cwfd3 fd3 vss {wire_cap}
cwfd4 fd4 vss {wire_cap}
.ends idac
