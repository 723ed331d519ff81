idac bench: current sunk from a held control voltage at codes around the carries

* supplies
vsup vdd 0 {vdd}
vlogic vddlogic 0 {vdd}

* code levels from two kit buffers, one held high and one held low
xhigh 0 vddlogic vddlogic high BUFx2_ASAP7_75t_R
xlow 0 vddlogic 0 low BUFx2_ASAP7_75t_R
cwhigh high 0 {wire_cap}
cwlow low 0 {wire_cap}

* the kit buffers' operating point converges only from their own side, and the dac's gate filter
* must start charged, so the run starts from the operating point
.nodeset v(high)={vdd} v(low)=0

* one dac a code, each with its own 10 uA reference as the bias block delivers it
* the control diode is stood in for by a source at its voltage, which also serves as the ammeter
iref0 vdd ref0 10u
vctl0 ctl0 0 {vdd-0.35}
xdac0 vdd 0 ref0 low low low low low low low low low low ctl0 idac
cwref0 ref0 0 {wire_cap}

iref1 vdd ref1 10u
vctl1 ctl1 0 {vdd-0.35}
xdac1 vdd 0 ref1 high low low low low low low low low low ctl1 idac
cwref1 ref1 0 {wire_cap}

iref2 vdd ref2 10u
vctl2 ctl2 0 {vdd-0.35}
xdac2 vdd 0 ref2 low high low low low low low low low low ctl2 idac
cwref2 ref2 0 {wire_cap}

iref15 vdd ref15 10u
vctl15 ctl15 0 {vdd-0.35}
xdac15 vdd 0 ref15 high high high high low low low low low low ctl15 idac
cwref15 ref15 0 {wire_cap}

iref16 vdd ref16 10u
vctl16 ctl16 0 {vdd-0.35}
xdac16 vdd 0 ref16 low low low low high low low low low low ctl16 idac
cwref16 ref16 0 {wire_cap}

iref31 vdd ref31 10u
vctl31 ctl31 0 {vdd-0.35}
xdac31 vdd 0 ref31 high high high high high low low low low low ctl31 idac
cwref31 ref31 0 {wire_cap}

iref32 vdd ref32 10u
vctl32 ctl32 0 {vdd-0.35}
xdac32 vdd 0 ref32 low low low low low high low low low low ctl32 idac
cwref32 ref32 0 {wire_cap}

iref63 vdd ref63 10u
vctl63 ctl63 0 {vdd-0.35}
xdac63 vdd 0 ref63 high high high high high high low low low low ctl63 idac
cwref63 ref63 0 {wire_cap}

iref64 vdd ref64 10u
vctl64 ctl64 0 {vdd-0.35}
xdac64 vdd 0 ref64 low low low low low low high low low low ctl64 idac
cwref64 ref64 0 {wire_cap}

iref255 vdd ref255 10u
vctl255 ctl255 0 {vdd-0.35}
xdac255 vdd 0 ref255 high high high high high high high high low low ctl255 idac
cwref255 ref255 0 {wire_cap}

iref256 vdd ref256 10u
vctl256 ctl256 0 {vdd-0.35}
xdac256 vdd 0 ref256 low low low low low low low low high low ctl256 idac
cwref256 ref256 0 {wire_cap}

iref511 vdd ref511 10u
vctl511 ctl511 0 {vdd-0.35}
xdac511 vdd 0 ref511 high high high high high high high high high low ctl511 idac
cwref511 ref511 0 {wire_cap}

iref512 vdd ref512 10u
vctl512 ctl512 0 {vdd-0.35}
xdac512 vdd 0 ref512 low low low low low low low low low high ctl512 idac
cwref512 ref512 0 {wire_cap}

iref767 vdd ref767 10u
vctl767 ctl767 0 {vdd-0.35}
xdac767 vdd 0 ref767 high high high high high high high high low high ctl767 idac
cwref767 ref767 0 {wire_cap}

iref768 vdd ref768 10u
vctl768 ctl768 0 {vdd-0.35}
xdac768 vdd 0 ref768 low low low low low low low low high high ctl768 idac
cwref768 ref768 0 {wire_cap}

iref1022 vdd ref1022 10u
vctl1022 ctl1022 0 {vdd-0.35}
xdac1022 vdd 0 ref1022 low high high high high high high high high high ctl1022 idac
cwref1022 ref1022 0 {wire_cap}

iref1023 vdd ref1023 10u
vctl1023 ctl1023 0 {vdd-0.35}
xdac1023 vdd 0 ref1023 high high high high high high high high high high ctl1023 idac
cwref1023 ref1023 0 {wire_cap}

.tran 1p 4n

* current at each code
.meas tran i_0 find par('-i(vctl0)*1e6') at=4n
.meas tran i_1 find par('-i(vctl1)*1e6') at=4n
.meas tran i_2 find par('-i(vctl2)*1e6') at=4n
.meas tran i_15 find par('-i(vctl15)*1e6') at=4n
.meas tran i_16 find par('-i(vctl16)*1e6') at=4n
.meas tran i_31 find par('-i(vctl31)*1e6') at=4n
.meas tran i_32 find par('-i(vctl32)*1e6') at=4n
.meas tran i_63 find par('-i(vctl63)*1e6') at=4n
.meas tran i_64 find par('-i(vctl64)*1e6') at=4n
.meas tran i_255 find par('-i(vctl255)*1e6') at=4n
.meas tran i_256 find par('-i(vctl256)*1e6') at=4n
.meas tran i_511 find par('-i(vctl511)*1e6') at=4n
.meas tran i_512 find par('-i(vctl512)*1e6') at=4n
.meas tran i_767 find par('-i(vctl767)*1e6') at=4n
.meas tran i_768 find par('-i(vctl768)*1e6') at=4n
.meas tran i_1022 find par('-i(vctl1022)*1e6') at=4n
.meas tran i_1023 find par('-i(vctl1023)*1e6') at=4n

* steps across the carries, in lsb, positive where monotonic
.meas tran lsb_ua param='(i_1023-i_0)/1023'
.meas tran step_0_1 param='(i_1-i_0)/lsb_ua'
.meas tran step_15_16 param='(i_16-i_15)/lsb_ua'
.meas tran step_31_32 param='(i_32-i_31)/lsb_ua'
.meas tran step_63_64 param='(i_64-i_63)/lsb_ua'
.meas tran step_255_256 param='(i_256-i_255)/lsb_ua'
.meas tran step_511_512 param='(i_512-i_511)/lsb_ua'
.meas tran step_767_768 param='(i_768-i_767)/lsb_ua'
.meas tran step_1022_1023 param='(i_1023-i_1022)/lsb_ua'
.meas tran step_min param='min(min(min(step_0_1,step_15_16),min(step_31_32,step_63_64)),min(min(step_255_256,step_511_512),min(step_767_768,step_1022_1023)))'

* span as a share of a 0.6 mA control current
.meas tran span_pct param='(i_1023-i_0)/600*100'
.end
