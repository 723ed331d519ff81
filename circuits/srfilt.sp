.subckt srfilt vdd vss out_p out_n samp_e samp_o hold_e hold_o shr_e shr_o cmr v_cm in_p in_n

* switch gate complements
* 2 and 3 fins: samp_eb and samp_ob each drive 16 fins of pmos sample switch
Nsebn samp_eb samp_e vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsebp samp_eb samp_e vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nsobn samp_ob samp_o vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nsobp samp_ob samp_o vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
* 1 and 2 fins: hold_eb and hold_ob each drive 4 fins of pmos hold switch
Nhebn hold_eb hold_e vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nhebp hold_eb hold_e vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhobn hold_ob hold_o vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Nhobp hold_ob hold_o vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* sample capacitors, 200 fF: with the 40 uA tails, 6 kohm of degeneration and the pump reference, a near 0.157
cep cap_ep vss {200f*cscale}
cen cap_en vss {200f*cscale}
cop cap_op vss {200f*cscale}
con cap_on vss {200f*cscale}

* sample switches, 8 fins: about 0.7 kohm so the pump keeps its headroom
Nsepn out_p samp_e cap_ep vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsepp out_p samp_eb cap_ep vdd pmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsenn out_n samp_e cap_en vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsenp out_n samp_eb cap_en vdd pmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsopn out_p samp_o cap_op vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsopp out_p samp_ob cap_op vdd pmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsonn out_n samp_o cap_on vss nmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nsonp out_n samp_ob cap_on vdd pmos_slvt l=20n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9

* hold switches
* 2 fins: in_p and in_n follow the held pair with a 35 ps time constant
Nhepn in_p hold_e cap_ep vss nmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhepp in_p hold_eb cap_ep vdd pmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhenn in_n hold_e cap_en vss nmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhenp in_n hold_eb cap_en vdd pmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhopn in_p hold_o cap_op vss nmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhopp in_p hold_ob cap_op vdd pmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhonn in_n hold_o cap_on vss nmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nhonp in_n hold_ob cap_on vdd pmos_slvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* charge-sharing reset, 12 fins: 0.1 ns time constant against the 0.9 ns window
Nrse cap_ep shr_e cap_en vss nmos_slvt l=20n nfin=12 asej=14.26e-15 adej=14.26e-15 psej=736e-9 pdej=736e-9
Nrso cap_op shr_o cap_on vss nmos_slvt l=20n nfin=12 asej=14.26e-15 adej=14.26e-15 psej=736e-9 pdej=736e-9

* common-mode reset of both plates, through the sharing pair only
* 4 fins: 1.2 ns time constant, so each reset removes about half of a common-mode offset
Ncsep cap_ep shr_e cmep vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ncrep cmep cmr v_cm vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ncsen cap_en shr_e cmen vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ncren cmen cmr v_cm vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ncsop cap_op shr_o cmop vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ncrop cmop cmr v_cm vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ncson cap_on shr_o cmon vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ncron cmon cmr v_cm vss nmos_slvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9

* glitch capacitors hold the transconductor input between pairs
cgp in_p vss {8f*cscale}
cgn in_n vss {8f*cscale}

* wire loads
cw1 samp_eb vss {wire_cap}
cw2 samp_ob vss {wire_cap}
cw3 hold_eb vss {wire_cap}
cw4 hold_ob vss {wire_cap}
cw5 cap_ep vss {wire_cap}
cw6 cap_en vss {wire_cap}
cw7 cap_op vss {wire_cap}
cw8 cap_on vss {wire_cap}
cw9 cmep vss {wire_cap}
cw10 cmen vss {wire_cap}
cw13 cmop vss {wire_cap}
cw14 cmon vss {wire_cap}
cw11 in_p vss {wire_cap}
cw12 in_n vss {wire_cap}
.ends srfilt
