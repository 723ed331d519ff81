tayra pump reference: i_cp from the switched-capacitor reference, settling, ripple and supply

* supplies, the clock and enable drivers on their own supply
vsup vdd 0 {vdd}
vtwin vddtwin 0 {vdd}
vdrv vdrv 0 {vdd}

* reference static low until 5 ns, then 400 MHz through a source resistance and two inverters
* the kit buffer's netlist is left out because this deck found no operating point with it at tt
vref refsrc 0 pulse(0 {vdd} 5n 20p 20p 1.23n 2.5n)
rref refsrc refin 200
Nr1n ref1 refin 0 0 nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nr1p ref1 refin vdrv vdrv pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nr2n ref ref1 0 0 nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nr2p ref ref1 vdrv vdrv pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
cw1 ref1 0 {wire_cap}
cw2 ref 0 {wire_cap}

* device under test, enabled from the start
xbias vdd 0 vdrv ref i_base i_cp i_dac i_gm v_cm bias

* twin enabled at 5 ns through a series resistor, with the clock already running
ven enraw 0 pulse(0 {vdd} 5n 20p 20p 1u 2u)
ren enraw entwin 1k
cwen entwin 0 {wire_cap}
xtwin vddtwin 0 entwin ref tbase tcp tdac tgm tcm bias

* receivers: the pump's reference leg and one of its sinks with the switch on, drain at the common mode
vmcp i_cp dcp 0
Nrxd dcp dcp drs 0 nmos_lvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nrxs drs vdrv 0 0 nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Nrxk kout dcp ksw 0 nmos_lvt l=40n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Nrxw ksw vdrv 0 0 nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
vmsink vcmsink kout 0
vcm vcmsink 0 {vdd/2}
cwdcp dcp 0 {wire_cap}
cwdrs drs 0 {wire_cap}
cwksw ksw 0 {wire_cap}

Ntxd tcp tcp tdrs 0 nmos_lvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ntxs tdrs vdrv 0 0 nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=250e-9 pdej=250e-9
Ntxk tkout tcp tksw 0 nmos_lvt l=40n nfin=8 asej=9.504e-15 adej=9.504e-15 psej=520e-9 pdej=520e-9
Ntxw tksw vdrv 0 0 nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
vmtsink vcmtsink tkout 0
vtcm vcmtsink 0 {vdd/2}
cwtdrs tdrs 0 {wire_cap}
cwtksw tksw 0 {wire_cap}

* the other outputs into diodes like their receivers
Nrxbase i_base i_base 0 0 nmos_lvt l=160n nfin=20 asej=23.76e-15 adej=23.76e-15 psej=1168e-9 pdej=1168e-9
Nrxdac i_dac i_dac 0 0 nmos_rvt l=200n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
Nrxgm gms i_gm 0 0 nmos_lvt l=100n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
Nrxgmlv i_gm i_gm gms 0 nmos_slvt l=40n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
Ntxbase tbase tbase 0 0 nmos_lvt l=160n nfin=20 asej=23.76e-15 adej=23.76e-15 psej=1168e-9 pdej=1168e-9
Ntxdac tdac tdac 0 0 nmos_rvt l=200n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
Ntxgm tgms tgm 0 0 nmos_lvt l=100n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
Ntxgmlv tgm tgm tgms 0 nmos_slvt l=40n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9

.options itl1=1000
.tran 1p 68n

* pump current 0.1 ns after each reference edge, where the pump's pulse starts
.meas tran s0 find i(vmsink) at=5.100n
.meas tran s1 find i(vmsink) at=7.600n
.meas tran s2 find i(vmsink) at=10.100n
.meas tran s3 find i(vmsink) at=12.600n
.meas tran s4 find i(vmsink) at=15.100n
.meas tran s5 find i(vmsink) at=17.600n
.meas tran s6 find i(vmsink) at=20.100n
.meas tran s7 find i(vmsink) at=22.600n
.meas tran s8 find i(vmsink) at=25.100n
.meas tran s9 find i(vmsink) at=27.600n
.meas tran s10 find i(vmsink) at=30.100n
.meas tran s11 find i(vmsink) at=32.600n
.meas tran s12 find i(vmsink) at=35.100n
.meas tran s13 find i(vmsink) at=37.600n
.meas tran s14 find i(vmsink) at=40.100n
.meas tran s15 find i(vmsink) at=42.600n
.meas tran s16 find i(vmsink) at=45.100n
.meas tran s17 find i(vmsink) at=47.600n
.meas tran s18 find i(vmsink) at=50.100n
.meas tran s19 find i(vmsink) at=52.600n
.meas tran s20 find i(vmsink) at=55.100n
.meas tran s21 find i(vmsink) at=57.600n
.meas tran s22 find i(vmsink) at=60.100n
.meas tran s23 find i(vmsink) at=62.600n
.meas tran t0 find i(vmtsink) at=5.100n
.meas tran t1 find i(vmtsink) at=7.600n
.meas tran t2 find i(vmtsink) at=10.100n
.meas tran t3 find i(vmtsink) at=12.600n
.meas tran t4 find i(vmtsink) at=15.100n
.meas tran t5 find i(vmtsink) at=17.600n
.meas tran t6 find i(vmtsink) at=20.100n
.meas tran t7 find i(vmtsink) at=22.600n
.meas tran t8 find i(vmtsink) at=25.100n
.meas tran t9 find i(vmtsink) at=27.600n
.meas tran t10 find i(vmtsink) at=30.100n
.meas tran t11 find i(vmtsink) at=32.600n
.meas tran t12 find i(vmtsink) at=35.100n
.meas tran t13 find i(vmtsink) at=37.600n
.meas tran t14 find i(vmtsink) at=40.100n
.meas tran t15 find i(vmtsink) at=42.600n
.meas tran t16 find i(vmtsink) at=45.100n
.meas tran t17 find i(vmtsink) at=47.600n
.meas tran t18 find i(vmtsink) at=50.100n
.meas tran t19 find i(vmtsink) at=52.600n
.meas tran t20 find i(vmtsink) at=55.100n
.meas tran t21 find i(vmtsink) at=57.600n
.meas tran t22 find i(vmtsink) at=60.100n
.meas tran t23 find i(vmtsink) at=62.600n
.meas tran i_pump_ua param='((s20 + s21 + s22 + s23) / 4) * 1e6'
.meas tran settle_cycles param='max((abs(s0 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 1 : 0), max((abs(s1 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 2 : 0), max((abs(s2 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 3 : 0), max((abs(s3 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 4 : 0), max((abs(s4 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 5 : 0), max((abs(s5 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 6 : 0), max((abs(s6 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 7 : 0), max((abs(s7 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 8 : 0), max((abs(s8 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 9 : 0), max((abs(s9 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 10 : 0), max((abs(s10 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 11 : 0), max((abs(s11 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 12 : 0), max((abs(s12 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 13 : 0), max((abs(s13 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 14 : 0), max((abs(s14 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 15 : 0), max((abs(s15 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 16 : 0), max((abs(s16 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 17 : 0), max((abs(s17 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 18 : 0), max((abs(s18 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 19 : 0), (abs(s19 / ((s20 + s21 + s22 + s23) / 4) - 1) > 0.01 ? 20 : 0))))))))))))))))))))'
.meas tran settle_ns param='settle_cycles * 2.5'
.meas tran enable_settle_cycles param='max((abs(t0 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 1 : 0), max((abs(t1 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 2 : 0), max((abs(t2 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 3 : 0), max((abs(t3 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 4 : 0), max((abs(t4 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 5 : 0), max((abs(t5 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 6 : 0), max((abs(t6 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 7 : 0), max((abs(t7 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 8 : 0), max((abs(t8 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 9 : 0), max((abs(t9 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 10 : 0), max((abs(t10 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 11 : 0), max((abs(t11 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 12 : 0), max((abs(t12 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 13 : 0), max((abs(t13 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 14 : 0), max((abs(t14 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 15 : 0), max((abs(t15 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 16 : 0), max((abs(t16 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 17 : 0), max((abs(t17 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 18 : 0), max((abs(t18 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 19 : 0), (abs(t19 / ((t20 + t21 + t22 + t23) / 4) - 1) > 0.01 ? 20 : 0))))))))))))))))))))'
.meas tran twin_match param='((t20 + t21 + t22 + t23) / 4) / ((s20 + s21 + s22 + s23) / 4)'

* mean and ripple of i_cp over the last four cycles, and its value before the clock starts
.meas tran i_cp_ua avg par('i(vmcp) * 1e6') from=57.5n to=67.5n
.meas tran i_cp_max max i(vmcp) from=57.5n to=67.5n
.meas tran i_cp_min min i(vmcp) from=57.5n to=67.5n
.meas tran ripple_pct param='(i_cp_max - i_cp_min) / (i_cp_ua * 1e-6) * 100'
.meas tran i_static_ua find par('i(vmcp) * 1e6') at=4.9n
.meas tran i_pump_mean_ua avg par('i(vmsink) * 1e6') from=57.5n to=67.5n
.meas tran pump_seen_pct param='(i_pump_ua / i_pump_mean_ua - 1) * 100'

* supply current of the block with the clock running, and of the twin while disabled
.meas tran i_supply_ua avg par('-i(vsup) * 1e6') from=57.5n to=67.5n
.meas tran power_uw avg par('-i(vsup) * v(vdd) * 1e6') from=57.5n to=67.5n
.meas tran i_supply_off_ua avg par('-i(vtwin) * 1e6') from=1n to=5n

* running levels of the filter, the start states of a deck that must begin with the reference settled
.meas tran start_vd_mv avg par('v(xbias.vd) * 1e3') from=57.5n to=67.5n
.meas tran start_vf_mv avg par('v(xbias.vf) * 1e3') from=57.5n to=67.5n
.end
