tayra proportional path, phase error sweep

* supplies, the path alone on vdd
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference at 400 MHz, feedback stepping through the phase errors
vref ref0 0 pulse(0 {vdd} 5n 20p 20p 1.23n 2.5n)
vfb fb0 0 pwl(0 0
+ 5.000n {0*vdd} 5.020n {1*vdd} 6.250n {1*vdd} 6.270n {0*vdd} 7.500n {0*vdd} 7.520n {1*vdd}
+ 8.750n {1*vdd} 8.770n {0*vdd} 10.000n {0*vdd} 10.020n {1*vdd} 11.250n {1*vdd} 11.270n {0*vdd}
+ 12.400n {0*vdd} 12.420n {1*vdd} 13.650n {1*vdd} 13.670n {0*vdd} 14.900n {0*vdd} 14.920n {1*vdd}
+ 16.150n {1*vdd} 16.170n {0*vdd} 17.300n {0*vdd} 17.320n {1*vdd} 18.550n {1*vdd} 18.570n {0*vdd}
+ 19.600n {0*vdd} 19.620n {1*vdd} 20.850n {1*vdd} 20.870n {0*vdd} 21.900n {0*vdd} 21.920n {1*vdd}
+ 23.150n {1*vdd} 23.170n {0*vdd} 25.100n {0*vdd} 25.120n {1*vdd} 26.350n {1*vdd} 26.370n {0*vdd}
+ 27.600n {0*vdd} 27.620n {1*vdd} 28.850n {1*vdd} 28.870n {0*vdd} 30.200n {0*vdd} 30.220n {1*vdd}
+ 31.450n {1*vdd} 31.470n {0*vdd} 32.900n {0*vdd} 32.920n {1*vdd} 34.150n {1*vdd} 34.170n {0*vdd}
+ 35.600n {0*vdd} 35.620n {1*vdd} 36.850n {1*vdd} 36.870n {0*vdd} 37.600n {0*vdd} 37.620n {1*vdd}
+ 38.850n {1*vdd} 38.870n {0*vdd} 40.000n {0*vdd} 40.020n {1*vdd} 41.250n {1*vdd} 41.270n {0*vdd}
+ 42.500n {0*vdd} 42.520n {1*vdd} 43.750n {1*vdd} 43.770n {0*vdd})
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
xbias vdrv 0 vdrv ref i_base i_cp i_dac i_gm v_cm bias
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

.tran 1p 45.0n

* held current at the end of each update, i(vctl) is minus the sunk current
.meas tran i_idle find i(vctl) at=3n
.meas tran i_m600 find i(vctl) at=24.800n
.meas tran i_m400 find i(vctl) at=22.300n
.meas tran i_m200 find i(vctl) at=19.800n
.meas tran i_m100 find i(vctl) at=17.300n
.meas tran i_p0 find i(vctl) at=12.300n
.meas tran i_p100 find i(vctl) at=29.800n
.meas tran i_p200 find i(vctl) at=32.300n
.meas tran i_p400 find i(vctl) at=34.800n
.meas tran i_p600 find i(vctl) at=37.300n
.meas tran q_step integ i(vctl) from=40.000n to=42.400n
.meas tran i_old find i(vctl) at=39.800n
.meas tran i_new find i(vctl) at=42.300n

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
.meas tran i_supply_ua avg par('-i(vsup) * 1e6') from=5n to=12.5n
.meas tran i_idle_ua param='-i_idle * 1e6'
.end
