tayra pfd and srctl timing, feedback 100 ps late with one missing edge

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference at 400 MHz, feedback 100 ps late, the edge at 15.1 ns left out
vref ref0 0 pulse(0 {vdd} 5n 20p 20p 1.23n 2.5n)
vfb fb0 0 pwl(0 0
+ 5.100n {0*vdd} 5.120n {1*vdd} 6.350n {1*vdd} 6.370n {0*vdd} 7.600n {0*vdd} 7.620n {1*vdd}
+ 8.850n {1*vdd} 8.870n {0*vdd} 10.100n {0*vdd} 10.120n {1*vdd} 11.350n {1*vdd} 11.370n {0*vdd}
+ 12.600n {0*vdd} 12.620n {1*vdd} 13.850n {1*vdd} 13.870n {0*vdd} 17.600n {0*vdd} 17.620n {1*vdd}
+ 18.850n {1*vdd} 18.870n {0*vdd} 20.100n {0*vdd} 20.120n {1*vdd} 21.350n {1*vdd} 21.370n {0*vdd}
+ 22.600n {0*vdd} 22.620n {1*vdd} 23.850n {1*vdd} 23.870n {0*vdd})
ven en0 0 pwl(0 0 3.5n 0 3.52n {vdd})

* input inverter pairs
Nr1n ref1 ref0 0 0 nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nr1p ref1 ref0 vdrv vdrv pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nr2n ref ref1 0 0 nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nr2p ref ref1 vdrv vdrv pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nf1n fb1 fb0 0 0 nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nf1p fb1 fb0 vdrv vdrv pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nf2n fb fb1 0 0 nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nf2p fb fb1 vdrv vdrv pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Ne1n en1 en0 0 0 nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ne1p en1 en0 vdrv vdrv pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ne2n en en1 0 0 nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
Ne2p en en1 vdrv vdrv pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=142e-9 pdej=142e-9
cw1 ref1 0 {wire_cap}
cw2 ref 0 {wire_cap}
cw3 fb1 0 {wire_cap}
cw4 fb 0 {wire_cap}
cw5 en1 0 {wire_cap}
cw6 en 0 {wire_cap}

xpfd vdd 0 ref fb up dn rst pfd
xsrctl vdd 0 rst en samp_e samp_o hold_e hold_o shr_e shr_o cmr srctl

* next stages, the pump inputs and the filter with its transconductor
xcp vdd 0 up dn en i_cp out_p out_n cp
icp vdd i_cp 25u
vop out_p 0 {vdd/2}
von out_n 0 {vdd/2}
xsrfilt vdd 0 fp fn samp_e samp_o hold_e hold_o shr_e shr_o cmr v_cm in_p in_n srfilt
vcm v_cm 0 {vdd/2}
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}
xgmprop vdd 0 in_p in_n i_gm ctl gmprop
igm vdd i_gm 20u
vctl ctl 0 {vdd-0.35}

* the operating point at ff and -40 C needs more than the default 100 dc iterations
.options itl1=1000

* both state latches are bistable while ref and fb are low, so the pfd starts idle
.ic v(xpfd.upi)=0 v(xpfd.dni)=0

.tran 1p 25n

* pfd at the 10 ns edge
.meas tran t_ref_to_rst trig v(ref) val={vdd/2} rise=1 td=9.9n targ v(rst) val={vdd/2} rise=1 td=9.9n
.meas tran t_rst_width trig v(rst) val={vdd/2} rise=1 td=9.9n targ v(rst) val={vdd/2} fall=1 td=9.9n
.meas tran t_up_width trig v(up) val={vdd/2} rise=1 td=9.9n targ v(up) val={vdd/2} fall=1 td=9.9n
.meas tran t_dn_width trig v(dn) val={vdd/2} rise=1 td=9.9n targ v(dn) val={vdd/2} fall=1 td=9.9n

* srctl at the 10 ns edge, odd pair to hold, even pair reset
.meas tran t_gap_samp_hold_o trig v(samp_o) val={vdd/2} fall=1 td=9.9n targ v(hold_o) val={vdd/2} rise=1 td=9.9n
.meas tran t_gap_hold_eo trig v(hold_e) val={vdd/2} fall=1 td=9.9n targ v(hold_o) val={vdd/2} rise=1 td=9.9n
.meas tran t_gap_hold_share_e trig v(hold_e) val={vdd/2} fall=1 td=9.9n targ v(shr_e) val={vdd/2} rise=1 td=9.9n
.meas tran t_share_e trig v(shr_e) val={vdd/2} rise=1 td=9.9n targ v(shr_e) val={vdd/2} fall=1 td=9.9n
.meas tran t_gap_share_samp_e trig v(shr_e) val={vdd/2} fall=1 td=9.9n targ v(samp_e) val={vdd/2} rise=1 td=9.9n
.meas tran t_ref_to_hold_o trig v(ref) val={vdd/2} rise=1 td=9.9n targ v(hold_o) val={vdd/2} rise=1 td=9.9n
.meas tran t_rst_to_samp_e trig v(rst) val={vdd/2} rise=1 td=9.9n targ v(samp_e) val={vdd/2} rise=1 td=9.9n
.meas tran t_samp_e_margin trig v(samp_e) val={vdd/2} rise=1 td=9.9n targ v(ref) val={vdd/2} rise=1 td=12.4n
.meas tran t_cmr trig v(cmr) val={vdd/2} rise=1 td=9.9n targ v(cmr) val={vdd/2} fall=1 td=9.9n

* srctl at the 12.5 ns edge, even pair to hold, odd pair reset
.meas tran t_gap_samp_hold_e trig v(samp_e) val={vdd/2} fall=1 td=12.4n targ v(hold_e) val={vdd/2} rise=1 td=12.4n
.meas tran t_gap_hold_oe trig v(hold_o) val={vdd/2} fall=1 td=12.4n targ v(hold_e) val={vdd/2} rise=1 td=12.4n
.meas tran t_gap_hold_share_o trig v(hold_o) val={vdd/2} fall=1 td=12.4n targ v(shr_o) val={vdd/2} rise=1 td=12.4n
.meas tran t_gap_share_samp_o trig v(shr_o) val={vdd/2} fall=1 td=12.4n targ v(samp_o) val={vdd/2} rise=1 td=12.4n
.meas tran t_ref_to_hold_e trig v(ref) val={vdd/2} rise=1 td=12.4n targ v(hold_e) val={vdd/2} rise=1 td=12.4n

* slip, the up state held over the missing feedback edge, then the pairs still alternate
.meas tran t_slip_up trig v(up) val={vdd/2} rise=1 td=14.9n targ v(up) val={vdd/2} fall=1 td=14.9n
.meas tran t_slip_gap_hold trig v(hold_o) val={vdd/2} fall=1 td=17.4n targ v(hold_e) val={vdd/2} rise=1 td=17.4n
.meas tran t_after_slip_hold trig v(hold_e) val={vdd/2} fall=1 td=19.9n targ v(hold_o) val={vdd/2} rise=1 td=19.9n

* figures in ps and ns
.meas tran rst_width_ps param='t_rst_width * 1e12'
.meas tran up_width_ps param='t_up_width * 1e12'
.meas tran dn_width_ps param='t_dn_width * 1e12'
.meas tran ref_to_rst_ps param='t_ref_to_rst * 1e12'
.meas tran gap_hold_min_ps param='min(t_gap_hold_eo, t_gap_hold_oe) * 1e12'
.meas tran gap_samp_hold_min_ps param='min(t_gap_samp_hold_o, t_gap_samp_hold_e) * 1e12'
.meas tran gap_hold_share_min_ps param='min(t_gap_hold_share_e, t_gap_hold_share_o) * 1e12'
.meas tran gap_share_samp_min_ps param='min(t_gap_share_samp_e, t_gap_share_samp_o) * 1e12'
.meas tran share_len_ps param='t_share_e * 1e12'
.meas tran cmr_len_ps param='t_cmr * 1e12'
.meas tran ref_to_hold_ps param='max(t_ref_to_hold_o, t_ref_to_hold_e) * 1e12'
.meas tran rst_to_sample_ps param='t_rst_to_samp_e * 1e12'
.meas tran sample_margin_ps param='t_samp_e_margin * 1e12'
.meas tran slip_up_ns param='t_slip_up * 1e9'
.meas tran slip_gap_hold_ps param='min(t_slip_gap_hold, t_after_slip_hold) * 1e12'
.end
