tayra behavioural loop, proportional path settling a 50 ps phase step

* run from a folder prepared by python3 -m tayra.swap, which writes the two copies included here
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include kit_cells.sp
.include pll_core_swapped.sp
.include ../../circuits/behavioural/bias.sp
.include ../../circuits/behavioural/pfd.sp
.include ../../circuits/behavioural/srctl.sp
.include ../../circuits/behavioural/cp.sp
.include ../../circuits/behavioural/srfilt.sp
.include ../../circuits/behavioural/gmprop.sp
.include ../../circuits/behavioural/idac.sp
.include ../../circuits/behavioural/vco.sp
.include ../../circuits/behavioural/divider.sp
.include ../../circuits/behavioural/sampler.sp
.include ../../circuits/behavioural/outbuf.sp

.param vdd=0.7 rscale=1 cscale=1 wire_cap=0.15f
.param tref=2.5n
* source edge placed so that the first reference edge at the PFD leads the divider's first edge,
* on the 16th oscillator cycle, by 50 ps
.param tstart=4.8885n
.temp 25
* the kit cells' OSDI devices never meet the default 1 pA current tolerance when static, and crawl or fail
.options method=trap abstol=1e-10

vdd vdd 0 {vdd}

* 400 MHz reference, 20 ps edges through 1 kohm of source resistance
vref ref_src 0 pulse(0 {vdd} {tstart} 20p 20p {tref/2 - 20p} {tref})
rref ref_src ref_in 1k

* static codes from tie cells: N = 8, band 8, DAC code 512, bias and pump enabled
xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
xlow 0 vdd low TIELOx1_ASAP7_75t_R

xcore vdd 0 ref_in
+ low low low low low low low low low high
+ low low low high
+ low low low high
+ high high early fb_out clk_out pll_core

* next-stage loads
cearly early 0 0.3f
cfb_out fb_out 0 0.3f
cclk clk_out 0 30f

.tran 0.5p 130n 0 0.25p

.meas tran phase_error_first trig v(xcore.ref) val={vdd/2} rise=1 targ v(xcore.fb) val={vdd/2} rise=1
.meas tran phase_error_final trig v(xcore.ref) val={vdd/2} rise=50 targ v(xcore.fb) val={vdd/2} rise=50

.control
run
let k = 1
while k <= 50
  meas tran error trig v(xcore.ref) val=0.35 rise=$&k targ v(xcore.fb) val=0.35 rise=$&k
  let error_ps = error*1e12
  echo update $&k phase error $&error_ps ps
  let k = k + 1
end
quit
.endc
.end
