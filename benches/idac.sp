idac bench: current sunk from a held control voltage over codes around the carries

vsup vdd 0 {vdd}

* reference current as the bias block delivers it
iref vdd i_dac 10u

* the control diode is stood in for by a source at its voltage, which also serves as the ammeter
vctl ctl 0 {vdd-0.35}

* code levels, one code every 4 ns, through kit buffers
vcode0 level0 0 pwl(0 0 4n 0 4.02n {vdd} 8n {vdd} 8.02n 0 12n 0 12.02n {vdd} 16n {vdd} 16.02n 0 20n 0 20.02n {vdd} 24n {vdd} 24.02n 0 28n 0 28.02n {vdd} 32n {vdd} 32.02n 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 64n 0 64.02n {vdd})
vcode1 level1 0 pwl(0 0 8n 0 8.02n {vdd} 16n {vdd} 16.02n 0 20n 0 20.02n {vdd} 24n {vdd} 24.02n 0 28n 0 28.02n {vdd} 32n {vdd} 32.02n 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})
vcode2 level2 0 pwl(0 0 12n 0 12.02n {vdd} 16n {vdd} 16.02n 0 20n 0 20.02n {vdd} 24n {vdd} 24.02n 0 28n 0 28.02n {vdd} 32n {vdd} 32.02n 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})
vcode3 level3 0 pwl(0 0 12n 0 12.02n {vdd} 16n {vdd} 16.02n 0 20n 0 20.02n {vdd} 24n {vdd} 24.02n 0 28n 0 28.02n {vdd} 32n {vdd} 32.02n 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})
vcode4 level4 0 pwl(0 0 16n 0 16.02n {vdd} 24n {vdd} 24.02n 0 28n 0 28.02n {vdd} 32n {vdd} 32.02n 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})
vcode5 level5 0 pwl(0 0 24n 0 24.02n {vdd} 32n {vdd} 32.02n 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})
vcode6 level6 0 pwl(0 0 32n 0 32.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})
vcode7 level7 0 pwl(0 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})
vcode8 level8 0 pwl(0 0 40n 0 40.02n {vdd} 48n {vdd} 48.02n 0 56n 0 56.02n {vdd})
vcode9 level9 0 pwl(0 0 48n 0 48.02n {vdd})

xcodebuf0 0 vdd level0 code0 BUFx2_ASAP7_75t_R
xcodebuf1 0 vdd level1 code1 BUFx2_ASAP7_75t_R
xcodebuf2 0 vdd level2 code2 BUFx2_ASAP7_75t_R
xcodebuf3 0 vdd level3 code3 BUFx2_ASAP7_75t_R
xcodebuf4 0 vdd level4 code4 BUFx2_ASAP7_75t_R
xcodebuf5 0 vdd level5 code5 BUFx2_ASAP7_75t_R
xcodebuf6 0 vdd level6 code6 BUFx2_ASAP7_75t_R
xcodebuf7 0 vdd level7 code7 BUFx2_ASAP7_75t_R
xcodebuf8 0 vdd level8 code8 BUFx2_ASAP7_75t_R
xcodebuf9 0 vdd level9 code9 BUFx2_ASAP7_75t_R

xidac vdd 0 i_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ctl idac

cwcode0 code0 0 {wire_cap}
cwcode1 code1 0 {wire_cap}
cwcode2 code2 0 {wire_cap}
cwcode3 code3 0 {wire_cap}
cwcode4 code4 0 {wire_cap}
cwcode5 code5 0 {wire_cap}
cwcode6 code6 0 {wire_cap}
cwcode7 code7 0 {wire_cap}
cwcode8 code8 0 {wire_cap}
cwcode9 code9 0 {wire_cap}
cwdac i_dac 0 {wire_cap}

.tran 1p 68n

* current at each code
.meas tran i_0 find par('-i(vctl)*1e6') at=3.9n
.meas tran i_1 find par('-i(vctl)*1e6') at=7.9n
.meas tran i_2 find par('-i(vctl)*1e6') at=11.9n
.meas tran i_15 find par('-i(vctl)*1e6') at=15.9n
.meas tran i_16 find par('-i(vctl)*1e6') at=19.9n
.meas tran i_31 find par('-i(vctl)*1e6') at=23.9n
.meas tran i_32 find par('-i(vctl)*1e6') at=27.9n
.meas tran i_63 find par('-i(vctl)*1e6') at=31.9n
.meas tran i_64 find par('-i(vctl)*1e6') at=35.9n
.meas tran i_255 find par('-i(vctl)*1e6') at=39.9n
.meas tran i_256 find par('-i(vctl)*1e6') at=43.9n
.meas tran i_511 find par('-i(vctl)*1e6') at=47.9n
.meas tran i_512 find par('-i(vctl)*1e6') at=51.9n
.meas tran i_767 find par('-i(vctl)*1e6') at=55.9n
.meas tran i_768 find par('-i(vctl)*1e6') at=59.9n
.meas tran i_1022 find par('-i(vctl)*1e6') at=63.9n
.meas tran i_1023 find par('-i(vctl)*1e6') at=67.9n

* steps across the carries, in lsb; positive is monotonic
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
