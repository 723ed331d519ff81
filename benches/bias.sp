bias bench: four reference currents into receiver diodes, v_cm, start-up and supply current

* supplies; the twin stays enabled and gives the settled current for the start-up figure
vsup vdd 0 {vdd}
vtwin vddtwin 0 {vdd}

* enable through a kit buffer, rising at 5 ns
ven enraw 0 pulse(0 {vdd} 5n 20p 20p 1u 2u)
xenbuf 0 vdd enraw en BUFx2_ASAP7_75t_R
xtiebuf 0 vdd vdd entwin BUFx2_ASAP7_75t_R
cwen en 0 {wire_cap}

* device under test, ref unused in this cut
xbias vdd 0 en 0 i_base i_cp i_dac i_gm v_cm bias

* receiver diodes behind zero-volt ammeters
vmbase i_base dbase 0
vmcp i_cp dcp 0
vmdac i_dac ddac 0
vmgm i_gm dgm 0
* 10 fins: 5 uA a fin, as the oscillator's base mirror input
Nrxbase dbase dbase 0 0 nmos_rvt l=40n nfin=10 asej=11.88e-15 adej=11.88e-15 psej=628e-9 pdej=628e-9
Nrxcp dcp dcp 0 0 nmos_rvt l=40n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
* the current dac's own reference diode
Nrxdac ddac ddac 0 0 nmos_rvt l=200n nfin=7 asej=8.316e-15 adej=8.316e-15 psej=466e-9 pdej=466e-9
Nrxgm dgm dgm 0 0 nmos_rvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9

* twin with the same loads
xtwin vddtwin 0 entwin 0 tbase tcp tdac tgm tcm bias
vmtwin tbase tdbase 0
Ntwbase tdbase tdbase 0 0 nmos_rvt l=40n nfin=10 asej=11.88e-15 adej=11.88e-15 psej=628e-9 pdej=628e-9
Ntwcp tcp tcp 0 0 nmos_rvt l=40n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=358e-9 pdej=358e-9
Ntwdac tdac tdac 0 0 nmos_rvt l=200n nfin=7 asej=8.316e-15 adej=8.316e-15 psej=466e-9 pdej=466e-9
Ntwgm tgm tgm 0 0 nmos_rvt l=40n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
bsettle settle 0 v=i(vmbase)/i(vmtwin)

.tran 1p 60n

* settled currents and common mode
.meas tran i_base_ua find par('i(vmbase)*1e6') at=60n
.meas tran i_cp_ua find par('i(vmcp)*1e6') at=60n
.meas tran i_dac_ua find par('i(vmdac)*1e6') at=60n
.meas tran i_gm_ua find par('i(vmgm)*1e6') at=60n
.meas tran v_cm_mv find par('v(v_cm)*1e3') at=60n
.meas tran v_cm_share find par('v(v_cm)/v(vdd)') at=60n

* start-up, enable edge to i_base within 1 % of the twin for good
.meas tran t_enable when v(en)={vdd/2} rise=1
.meas tran t_settled when v(settle)=0.99 cross=last
.meas tran startup_ns param='(t_settled-t_enable)*1e9'
.meas tran i_base_peak_share max v(settle) from=5n to=60n

* supply, disabled and enabled
.meas tran i_supply_off_ua avg par('-i(vsup)*1e6') from=1n to=5n
.meas tran i_supply_ua avg par('-i(vsup)*1e6') from=50n to=60n
.meas tran power_uw param='i_supply_ua*{vdd}'
.end
