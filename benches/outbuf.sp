outbuf bench: delay, duty and edges into the phy clock load at 3.2 GHz

vsup vdd 0 {vdd}
vsupsrc vddsrc 0 {vdd}

* ring-like source: 60 ps ramps at 3.2 GHz through a copy of the oscillator's output tap
vring ring 0 pulse(0 {vdd} 100p 60p 60p 96.25p 312.5p)
* 20 and 18 fins, then 20 and 16, as in the oscillator
Nptap tap ring vddsrc vddsrc pmos_lvt l=20n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
Nntap tap ring 0 0 nmos_lvt l=20n nfin=18 asej=2.138e-14 adej=2.138e-14 psej=1.06e-06 pdej=1.06e-06
Npdrv in tap vddsrc vddsrc pmos_lvt l=20n nfin=20 asej=2.376e-14 adej=2.376e-14 psej=1.168e-06 pdej=1.168e-06
Nndrv in tap 0 0 nmos_lvt l=20n nfin=16 asej=1.901e-14 adej=1.901e-14 psej=9.52e-07 pdej=9.52e-07
cwtap tap 0 {wire_cap}
cwin in 0 {wire_cap}

xbuf vdd 0 in out outbuf
cload out 0 30f

.tran 0.5p 4n

* tenth cycle, after the source has settled
.meas tran tin_rise when v(in)={vdd/2} rise=10
.meas tran tin_fall when v(in)={vdd/2} fall=10
.meas tran tin_next when v(in)={vdd/2} rise=11
.meas tran tout_rise when v(out)={vdd/2} rise=10
.meas tran tout_fall when v(out)={vdd/2} fall=10
.meas tran tout_next when v(out)={vdd/2} rise=11
.meas tran delay_rise_ps param='1e12*(tout_rise - tin_rise)'
.meas tran delay_fall_ps param='1e12*(tout_fall - tin_fall)'
.meas tran duty_in_pct param='100*(tin_fall - tin_rise)/(tin_next - tin_rise)'
.meas tran duty_out_pct param='100*(tout_fall - tout_rise)/(tout_next - tout_rise)'
.meas tran duty_shift_pct param='duty_out_pct - duty_in_pct'

* edges at the load, 20 to 80 %
.meas tran rise_s trig v(out) val={0.2*vdd} rise=10 targ v(out) val={0.8*vdd} rise=10
.meas tran fall_s trig v(out) val={0.8*vdd} fall=10 targ v(out) val={0.2*vdd} fall=10
.meas tran slew_rise_ps param='1e12*rise_s'
.meas tran slew_fall_ps param='1e12*fall_s'
.meas tran slew_in_s trig v(in) val={0.2*vdd} rise=10 targ v(in) val={0.8*vdd} rise=10
.meas tran slew_in_ps param='1e12*slew_in_s'

* buffer supply current over five cycles
.meas tran ibuf_avg avg i(vsup) from=2n to=3.5625n
.meas tran i_buf_ua param='-1e6*ibuf_avg'

.end
