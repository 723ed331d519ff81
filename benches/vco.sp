vco bench: frequency at mid band and at the band ends, supply current and duty, with the divider and output buffer as loads

.param ibase=50u
* the base mirror gives 7.3 times ibase at the control diode's voltage
.param isink_low={0.4m - 7.3*ibase}
.param isink_mid={0.6m - 7.3*ibase}
.param isink_high={0.8m - 7.3*ibase}

vsup vdd 0 {vdd}
vsupmid vddmid 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* one oscillator for each operating point, band 6 as the middle band, near 3.2 GHz at 0.6 mA (tt)
* I_ctl is the stimulus plus the 0.37 mA base mirror, so at 0.4 mA the stimulus sources into ctl
ibasemid vdd basemid {ibase}
isinkmid ctlmid 0 {isink_mid}
xvcomid vddmid 0 ctlmid basemid low high high low outmid vco

ibase0l vdd base0l {ibase}
isink0l ctl0l 0 {isink_low}
xvco0l vdd 0 ctl0l base0l low low low low out0l vco

ibase0h vdd base0h {ibase}
isink0h ctl0h 0 {isink_high}
xvco0h vdd 0 ctl0h base0h low low low low out0h vco

ibase15l vdd base15l {ibase}
isink15l ctl15l 0 {isink_low}
xvco15l vdd 0 ctl15l base15l high high high high out15l vco

ibase15h vdd base15h {ibase}
isink15h ctl15h 0 {isink_high}
xvco15h vdd 0 ctl15h base15h high high high high out15h vco

* loads: divider clock input at n = 8 and the output buffer into the phy clock load; the
* band-end oscillators drive the buffer only, since the tap isolates the ring from its load
xdivmid vdd 0 outmid low low low high fbmid divider
xbufmid vdd 0 outmid clkmid outbuf
cloadmid clkmid 0 {30f*cscale}
xbuf0l vdd 0 out0l clk0l outbuf
cload0l clk0l 0 {30f*cscale}
xbuf0h vdd 0 out0h clk0h outbuf
cload0h clk0h 0 {30f*cscale}
xbuf15l vdd 0 out15l clk15l outbuf
cload15l clk15l 0 {30f*cscale}
xbuf15h vdd 0 out15h clk15h outbuf
cload15h clk15h 0 {30f*cscale}

* wire loads of the nets between blocks
cwctlmid ctlmid 0 {wire_cap}
cwbasemid basemid 0 {wire_cap}
cwctl0l ctl0l 0 {wire_cap}
cwbase0l base0l 0 {wire_cap}
cwctl0h ctl0h 0 {wire_cap}
cwbase0h base0h 0 {wire_cap}
cwctl15l ctl15l 0 {wire_cap}
cwbase15l base15l 0 {wire_cap}
cwctl15h ctl15h 0 {wire_cap}
cwbase15h base15h 0 {wire_cap}

* start states: the first ring stage low, so that each ring leaves its balanced point at once,
* and a cleared count in the divider, whose outputs float while its clock is low
.ic v(xvcomid.ring1)=0 v(xvco0l.ring1)=0 v(xvco0h.ring1)=0 v(xvco15l.ring1)=0 v(xvco15h.ring1)=0
.ic v(xdivmid.q1)=0 v(xdivmid.r2)=0 v(xdivmid.r3)=0 v(xdivmid.q4)=0 v(xdivmid.r5)=0 v(xdivmid.r6)=0
.tran 1p 7n

* mid band at 0.6 mA over ten periods; a fall may come before the first rise, hence the wrap
.meas tran tmid_start when v(outmid)={vdd/2} rise=8
.meas tran tmid_end when v(outmid)={vdd/2} rise=18
.meas tran tmid_fall when v(outmid)={vdd/2} fall=18
.meas tran f_mid_ghz param='10e-9/(tmid_end - tmid_start)'
.meas tran tmid_high param='tmid_fall - tmid_end + (tmid_end - tmid_start)/10'
.meas tran duty_out_pct param='100*(tmid_high > (tmid_end - tmid_start)/10 ? tmid_high - (tmid_end - tmid_start)/10 : tmid_high)*10/(tmid_end - tmid_start)'
.meas tran tclk_start when v(clkmid)={vdd/2} rise=8
.meas tran tclk_end when v(clkmid)={vdd/2} rise=18
.meas tran tclk_fall when v(clkmid)={vdd/2} fall=18
.meas tran tclk_high param='tclk_fall - tclk_end + (tclk_end - tclk_start)/10'
.meas tran duty_clk_pct param='100*(tclk_high > (tclk_end - tclk_start)/10 ? tclk_high - (tclk_end - tclk_start)/10 : tclk_high)*10/(tclk_end - tclk_start)'

* oscillator supply at mid band: control diode, legs, ring and tap
.meas tran ivco_avg avg i(vsupmid) from=3n to=7n
.meas tran i_vco_ma param='-1e3*ivco_avg'

* band ends at 0.4 and 0.8 mA, after the bias nodes have settled
.meas tran t0l_start when v(out0l)={vdd/2} rise=4
.meas tran t0l_end when v(out0l)={vdd/2} rise=8
.meas tran f_band0_400ua_ghz param='4e-9/(t0l_end - t0l_start)'
.meas tran t0h_start when v(out0h)={vdd/2} rise=6
.meas tran t0h_end when v(out0h)={vdd/2} rise=16
.meas tran f_band0_800ua_ghz param='10e-9/(t0h_end - t0h_start)'
.meas tran t15l_start when v(out15l)={vdd/2} rise=8
.meas tran t15l_end when v(out15l)={vdd/2} rise=18
.meas tran f_band15_400ua_ghz param='10e-9/(t15l_end - t15l_start)'
.meas tran t15h_start when v(out15h)={vdd/2} rise=12
.meas tran t15h_end when v(out15h)={vdd/2} rise=32
.meas tran f_band15_800ua_ghz param='20e-9/(t15h_end - t15h_start)'

.end
