sampler balance point against the divider output

.param fref=400meg fvco=3.2g shift=0

* supplies
vsup vdd 0 {vdd}
vsampler vdd_s 0 {vdd}

* 3.2 GHz clock, two inverters into the divider
vosc osc 0 pulse(0 {vdd} 0 10p 10p {0.5/fvco-10p} {1/fvco})
Npo1 osc1 osc vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nno1 osc1 osc 0 0 nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Npo2 vco_out osc1 vdd vdd pmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
Nno2 vco_out osc1 0 0 nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
cw_osc1 osc1 0 {wire_cap}
cw_vco_out vco_out 0 {wire_cap}

* divide by 8 from constant levels
xdiv vdd 0 vco_out 0 0 0 vdd fb divider
cw_fb fb 0 {wire_cap}

* 400 MHz reference, two inverters as the reference buffer, moved by shift
vref refsrc 0 pulse(0 {vdd} {shift} 20p 20p {0.5/fref-20p} {1/fref})
Npr1 ref1 refsrc vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nnr1 ref1 refsrc 0 0 nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Npr2 ref ref1 vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nnr2 ref ref1 0 0 nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
cw_ref1 ref1 0 {wire_cap}
cw_ref ref 0 {wire_cap}

* flop under test
xflop vdd_s 0 ref fb early sampler
* q into the logic: the input stage of the kit buffer that takes it there (BUFx2_ASAP7_75t_R)
Nlogicp earlyb early vdd vdd pmos_rvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nlogicn earlyb early 0 0 nmos_rvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
cw_early early 0 {wire_cap}
cw_earlyb earlyb 0 {wire_cap}

* the counter's outputs float while clk is low, so the operating point starts from a cleared count
.ic v(xdiv.q1)=0 v(xdiv.r2)=0 v(xdiv.r3)=0 v(xdiv.q4)=0 v(xdiv.r5)=0 v(xdiv.r6)=0

.tran 1p 5.8n

* offset_ps is the time of the d edge minus that of the clk edge, both at vdd/2 on the
* flop's ports, at which q flips. A d edge up to offset_ps after the clk edge still gives
* q high (early), so a positive offset means the loop settles with fb later than ref.
.control
run
meas tran vlevel find v(vdd) at=1n
let half = vlevel / 2
set half = "$&half"
set vlevel = "$&vlevel"
meas tran tfb when v(fb)=$half rise=1 td=4.3n
meas tran tclk when v(ref)=$half rise=2 td=2n
let low = tfb - tclk - 40p
let high = low + 80p
set low = "$&low"
set high = "$&high"
set early_gap = 0
set late_gap = 0
let step = 0
set step = 0
while $step < 11
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  alterparam shift = $mid
  reset
  run
  meas tran tfb when v(fb)=$half rise=1 td=4.3n
  meas tran tclk when v(ref)=$half rise=1 td=4.3n
  meas tran qend find v(early) at=5.75n
  let gap = tfb - tclk
  if qend > $half
    set high = "$mid"
    set early_gap = "$&gap"
  else
    set low = "$mid"
    set late_gap = "$&gap"
  end
  let step = $step + 1
  set step = "$&step"
end
let offset = 1e12 * ($early_gap + $late_gap) / 2
let resolution = 1e12 * ($high - $low)
meas tran idd avg i(vsampler) from=0.5n to=5.5n
let power = -1e6 * idd * $vlevel
echo "offset_ps = $&offset"
echo "resolution_ps = $&resolution"
echo "sampler_power_uw = $&power"
.endc
.end
