bias bench: reference currents into receiver diodes, v_cm, start-up and supply current

* supplies, with a twin enabled throughout as the settled reference
vsup vdd 0 {vdd}
vtwin vddtwin 0 {vdd}

* enable through a series resistor, rising at 5 ns
* kit buffers are left out because the operating point with two of them in this deck fails at tt and ff
ven enraw 0 pulse(0 {vdd} 5n 20p 20p 1u 2u)
ren enraw en 1k
cwen en 0 {wire_cap}
rtwinen vddtwin entwin 1k

* device under test, ref held low, so i_cp carries only the pump reference's rest error (see the pumpref bench)
xbias vdd 0 en 0 i_base i_cp i_dac i_gm v_cm bias

* receiver diodes behind zero-volt ammeters
vmbase i_base dbase 0
vmcp i_cp dcp 0
vmdac i_dac ddac 0
vmgm i_gm dgm 0
* diodes as drawn in vco, cp, idac and gmprop
Nrxbase dbase dbase 0 0 nmos_lvt l=160n nfin=20 asej=23.76e-15 adej=23.76e-15 psej=1168e-9 pdej=1168e-9
Nrxcp dcp dcp 0 0 nmos_lvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nrxdac ddac ddac 0 0 nmos_rvt l=200n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
Nrxgm dgms dgm 0 0 nmos_lvt l=100n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
Nrxgmlv dgm dgm dgms 0 nmos_slvt l=40n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9

* twin with the same loads
xtwin vddtwin 0 entwin 0 tbase tcp tdac tgm tcm bias
vmtwin tbase tdbase 0
Ntwbase tdbase tdbase 0 0 nmos_lvt l=160n nfin=20 asej=23.76e-15 adej=23.76e-15 psej=1168e-9 pdej=1168e-9
Ntwcp tcp tcp 0 0 nmos_lvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Ntwdac tdac tdac 0 0 nmos_rvt l=200n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
Ntwgm tgms tgm 0 0 nmos_lvt l=100n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
Ntwgmlv tgm tgm tgms 0 nmos_slvt l=40n nfin=24 asej=28.51e-15 adej=28.51e-15 psej=1384e-9 pdej=1384e-9
bsettle settle 0 v=i(vmbase)/i(vmtwin)
bsettleerr settleerr 0 v=abs(i(vmbase)/i(vmtwin)-1)

.tran 1p 30n

* settled currents and common mode
.meas tran i_base_ua find par('i(vmbase)*1e6') at=30n
.meas tran i_cp_static_ua find par('i(vmcp)*1e6') at=30n
.meas tran i_dac_ua find par('i(vmdac)*1e6') at=30n
.meas tran i_gm_ua find par('i(vmgm)*1e6') at=30n
.meas tran v_cm_mv find par('v(v_cm)*1e3') at=30n
.meas tran v_cm_share find par('v(v_cm)/v(vdd)') at=30n

* start-up, enable edge to i_base within 1 % of the twin for good
.meas tran t_enable when v(en)={vdd/2} rise=1
.meas tran t_settled when v(settleerr)=0.01 cross=last
.meas tran startup_ns param='(t_settled-t_enable)*1e9'
.meas tran i_base_peak_share max v(settle) from=5n to=30n

* supply, disabled and enabled
.meas tran i_supply_off_ua avg par('-i(vsup)*1e6') from=1n to=5n
.meas tran i_supply_ua avg par('-i(vsup)*1e6') from=25n to=30n
.meas tran power_uw avg par('-i(vsup)*v(vdd)*1e6') from=25n to=30n
.end
