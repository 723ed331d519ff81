tayra proportional path, phase error sweep

* supplies, the path alone on vdd
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference at 400 MHz, feedback in step for 16 cycles while the pump reference settles,
* then stepping through the phase errors
vref ref0 0 pulse(0 {vdd} 5n 20p 20p 1.23n 2.5n)
vfb fb0 0 pwl(0 0
+ 5.000n {0*vdd} 5.020n {1*vdd} 6.250n {1*vdd} 6.270n {0*vdd} 7.500n {0*vdd} 7.520n {1*vdd}
+ 8.750n {1*vdd} 8.770n {0*vdd} 10.000n {0*vdd} 10.020n {1*vdd} 11.250n {1*vdd} 11.270n {0*vdd}
+ 12.500n {0*vdd} 12.520n {1*vdd} 13.750n {1*vdd} 13.770n {0*vdd} 15.000n {0*vdd} 15.020n {1*vdd}
+ 16.250n {1*vdd} 16.270n {0*vdd} 17.500n {0*vdd} 17.520n {1*vdd} 18.750n {1*vdd} 18.770n {0*vdd}
+ 20.000n {0*vdd} 20.020n {1*vdd} 21.250n {1*vdd} 21.270n {0*vdd} 22.500n {0*vdd} 22.520n {1*vdd}
+ 23.750n {1*vdd} 23.770n {0*vdd} 25.000n {0*vdd} 25.020n {1*vdd} 26.250n {1*vdd} 26.270n {0*vdd}
+ 27.500n {0*vdd} 27.520n {1*vdd} 28.750n {1*vdd} 28.770n {0*vdd} 30.000n {0*vdd} 30.020n {1*vdd}
+ 31.250n {1*vdd} 31.270n {0*vdd} 32.500n {0*vdd} 32.520n {1*vdd} 33.750n {1*vdd} 33.770n {0*vdd}
+ 35.000n {0*vdd} 35.020n {1*vdd} 36.250n {1*vdd} 36.270n {0*vdd} 37.500n {0*vdd} 37.520n {1*vdd}
+ 38.750n {1*vdd} 38.770n {0*vdd} 40.000n {0*vdd} 40.020n {1*vdd} 41.250n {1*vdd} 41.270n {0*vdd}
+ 42.500n {0*vdd} 42.520n {1*vdd} 43.750n {1*vdd} 43.770n {0*vdd} 45.000n {0*vdd} 45.020n {1*vdd}
+ 46.250n {1*vdd} 46.270n {0*vdd} 47.500n {0*vdd} 47.520n {1*vdd} 48.750n {1*vdd} 48.770n {0*vdd}
+ 50.000n {0*vdd} 50.020n {1*vdd} 51.250n {1*vdd} 51.270n {0*vdd} 52.400n {0*vdd} 52.420n {1*vdd}
+ 53.650n {1*vdd} 53.670n {0*vdd} 54.900n {0*vdd} 54.920n {1*vdd} 56.150n {1*vdd} 56.170n {0*vdd}
+ 57.300n {0*vdd} 57.320n {1*vdd} 58.550n {1*vdd} 58.570n {0*vdd} 59.600n {0*vdd} 59.620n {1*vdd}
+ 60.850n {1*vdd} 60.870n {0*vdd} 61.900n {0*vdd} 61.920n {1*vdd} 63.150n {1*vdd} 63.170n {0*vdd}
+ 65.100n {0*vdd} 65.120n {1*vdd} 66.350n {1*vdd} 66.370n {0*vdd} 67.600n {0*vdd} 67.620n {1*vdd}
+ 68.850n {1*vdd} 68.870n {0*vdd} 70.200n {0*vdd} 70.220n {1*vdd} 71.450n {1*vdd} 71.470n {0*vdd}
+ 72.900n {0*vdd} 72.920n {1*vdd} 74.150n {1*vdd} 74.170n {0*vdd} 75.600n {0*vdd} 75.620n {1*vdd}
+ 76.850n {1*vdd} 76.870n {0*vdd} 77.600n {0*vdd} 77.620n {1*vdd} 78.850n {1*vdd} 78.870n {0*vdd}
+ 80.000n {0*vdd} 80.020n {1*vdd} 81.250n {1*vdd} 81.270n {0*vdd} 82.500n {0*vdd} 82.520n {1*vdd}
+ 83.750n {1*vdd} 83.770n {0*vdd})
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

* bias block on the driver supply, on from the start, with NMOS diodes standing in for the oscillator and DAC inputs
xbias vdrv 0 vdrv ref i_base i_cp i_dac i_gm_out v_cm bias
vmgm i_gm_out i_gm 0
Nbased i_base i_base 0 0 nmos_lvt l=40n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Ndacd i_dac i_dac 0 0 nmos_lvt l=40n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9

* ctl held at the diode voltage of the oscillator, used as an ammeter
vctl ctl 0 {vdd-0.35}

* proportional path
xpfd vdd 0 ref fb up dn rst pfd
xsrctl vdd 0 rst en samp_e samp_o hold_e hold_o shr_e shr_o cmr srctl
xcp vdd 0 up dn en i_cp out_p out_n cp
xsrfilt vdd 0 out_p out_n samp_e samp_o hold_e hold_o shr_e shr_o cmr v_cm in_p in_n srfilt
xgmprop vdd 0 in_p in_n i_gm ctl gmprop

* the operating point at ff and -40 C needs more than the default 100 dc iterations
.options itl1=1000

* both state latches are bistable while ref and fb are low, so the pfd starts idle
.ic v(xpfd.upi)=0 v(xpfd.dni)=0

.tran 1p 85.0n

* held current at the end of each update, i(vctl) is minus the sunk current
.meas tran i_idle find i(vctl) at=3n
.meas tran i_m600 find i(vctl) at=64.800n
.meas tran i_m400 find i(vctl) at=62.300n
.meas tran i_m200 find i(vctl) at=59.800n
.meas tran i_m100 find i(vctl) at=57.300n
.meas tran i_p0 find i(vctl) at=52.300n
.meas tran i_p100 find i(vctl) at=69.800n
.meas tran i_p200 find i(vctl) at=72.300n
.meas tran i_p400 find i(vctl) at=74.800n
.meas tran i_p600 find i(vctl) at=77.300n
.meas tran q_step integ i(vctl) from=80.000n to=82.400n
.meas tran i_old find i(vctl) at=79.800n
.meas tran i_new find i(vctl) at=82.300n

* proportional gain from the +-100 ps points, in nA/ps
.meas tran gain_na_per_ps param='(i_m100 - i_p100) / 200 * 1e9'
.meas tran i_mid param='-(i_p100 + i_m100) / 2'

* offset against the idle current with the path disabled
.meas tran e_pfd_ps param='(i_p0 - i_idle) / (gain_na_per_ps * 1e-9)'

* share of the period before the new current acts
.meas tran d_frac param='(i_new * 2.4e-9 - q_step) / ((i_new - i_old) * 2.5e-9)'

* deviation from the line through the +-100 ps points
.meas tran dev_p200 param='abs((-i_p200 - i_mid) / (gain_na_per_ps * 1e-9 * 200) - 1)'
.meas tran dev_m200 param='abs((-i_m200 - i_mid) / (-gain_na_per_ps * 1e-9 * 200) - 1)'
.meas tran dev_p400 param='abs((-i_p400 - i_mid) / (gain_na_per_ps * 1e-9 * 400) - 1)'
.meas tran dev_m400 param='abs((-i_m400 - i_mid) / (-gain_na_per_ps * 1e-9 * 400) - 1)'
.meas tran dev_p600 param='abs((-i_p600 - i_mid) / (gain_na_per_ps * 1e-9 * 600) - 1)'
.meas tran dev_m600 param='abs((-i_m600 - i_mid) / (-gain_na_per_ps * 1e-9 * 600) - 1)'
.meas tran lin_late_ps param='(dev_p200 < 0.1 ? (dev_p400 < 0.1 ? (dev_p600 < 0.1 ? 600 : (400 + (600 - 400) * (0.1 - dev_p400) / (dev_p600 - dev_p400))) : (200 + (400 - 200) * (0.1 - dev_p200) / (dev_p400 - dev_p200))) : (100 + (200 - 100) * (0.1 - 0) / (dev_p200 - 0)))'
.meas tran lin_early_ps param='(dev_m200 < 0.1 ? (dev_m400 < 0.1 ? (dev_m600 < 0.1 ? 600 : (400 + (600 - 400) * (0.1 - dev_m400) / (dev_m600 - dev_m400))) : (200 + (400 - 200) * (0.1 - dev_m200) / (dev_m400 - dev_m200))) : (100 + (200 - 100) * (0.1 - 0) / (dev_m200 - 0)))'
.meas tran lin_range_ps param='min(lin_late_ps, lin_early_ps)'

* supply current of the path and the idle sink current
.meas tran i_supply_ua avg par('-i(vsup) * 1e6') from=45.000n to=52.500n
.meas tran i_idle_ua param='-i_idle * 1e6'

* transconductor tail at balance and over the sweep, and the share of its mirrored current that reaches ctl at balance
.meas tran tail_mv find par('min(v(xgmprop.sp), v(xgmprop.sn)) * 1e3') at=52.300n
.meas tran tail_min_mv min par('min(v(xgmprop.sp), v(xgmprop.sn)) * 1e3') from=55.000n to=78.000n
.meas tran tail_share find par('-i(vctl) / (1.5 * i(vmgm))') at=52.300n
.end
