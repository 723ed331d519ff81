divider counts, timing, supply and maximum clock

.param fclk=3.2g tstop=12n fref=400meg b0=0 b1=0 b3=1

* supplies, one source for the divider under test
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* clock source and an inverter pair
vosc osc 0 pulse(0 {vdd} 0 10p 10p {0.5/fclk-10p} {1/fclk})
Npo osc1 osc vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nno osc1 osc 0 0 nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Npc clk osc1 vdd vdd pmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
Nnc clk osc1 0 0 nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=412e-9 pdej=412e-9
cw_osc1 osc1 0 {wire_cap}
cw_clk clk 0 {wire_cap}

* divide ratio from constant levels, n = 8 unless a run below changes it
vn0 n0 0 {vdd*b0}
vn1 n1 0 {vdd*b1}
vn2 n2 0 {vdd*(1-b3)}
vn3 n3 0 {vdd*b3}
xdiv vdd_div 0 clk n0 n1 n2 n3 fb divider
cw_fb fb 0 {wire_cap}

* reference buffer and the sampling flop as the load on fb
vref refsrc 0 pulse(0 {vdd} 0 20p 20p {0.5/fref-20p} {1/fref})
Npr ref refsrc vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
Nnr ref refsrc 0 0 nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=304e-9 pdej=304e-9
cw_ref ref 0 {wire_cap}
xflop vdd 0 ref fb early sampler
* q into the logic: the input stage of the kit buffer that takes it there (BUFx2_ASAP7_75t_R)
Nlogicp earlyb early vdd vdd pmos_rvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
Nlogicn earlyb early 0 0 nmos_rvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=196e-9 pdej=196e-9
cw_early early 0 {wire_cap}
cw_earlyb earlyb 0 {wire_cap}

* the counter's outputs float while clk is low, so the operating point starts from a cleared count
.ic v(xdiv.q1)=0 v(xdiv.r2)=0 v(xdiv.r3)=0 v(xdiv.q4)=0 v(xdiv.r5)=0 v(xdiv.r6)=0

.tran 1p {tstop}

.control
run
meas tran vlevel find v(vdd) at=1n
let half = vlevel / 2
set half = "$&half"
set vlevel = "$&vlevel"
let tclk = 1 / 3.2g
set tclk = "$&tclk"

* start-up from the operating point, in clk cycles from t = 0
meas tran tfirst when v(fb)=$half rise=1
let first_edge_cycles = tfirst / tclk
echo "first_edge_cycles = $&first_edge_cycles"
set settle = 0
let k = 1
while k < 4
  set k = "$&k"
  meas tran ta when v(fb)=$half rise=$k
  set ta = "$&ta"
  meas tran tb when v(fb)=$half rise=1 td=$ta
  let period = (tb - ta) / tclk
  if $settle = 0
    if abs(period - 8) < 0.1
      let settle = ta / tclk
      set settle = "$&settle"
    end
  end
  let k = k + 1
end
echo "regular_from_cycles = $settle"

* n = 8: period, high time, clk to fb delay, supply
meas tran t8a when v(fb)=$half rise=1 td=6n
meas tran t8b when v(fb)=$half rise=2 td=6n
set t8a = "$&t8a"
meas tran t8f when v(fb)=$half fall=1 td=$t8a
let before = t8a - tclk
set before = "$&before"
meas tran tck when v(clk)=$half rise=1 td=$before
let ratio_n8 = (t8b - t8a) / tclk
let high_cycles_n8 = (t8f - t8a) / tclk
let f_n8_mhz = 1e-6 / (t8b - t8a)
let delay_ps = 1e12 * (t8a - tck)
meas tran idd avg i(vdiv) from=6n to=11n
let idd_ua = -1e6 * idd
let power_uw = idd_ua * $vlevel
echo "ratio_n8 = $&ratio_n8"
echo "high_cycles_n8 = $&high_cycles_n8"
echo "f_n8_mhz = $&f_n8_mhz"
echo "delay_ps = $&delay_ps"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"

* n = 6 and 10
alterparam tstop = 8n
alterparam b3 = 0
alterparam b1 = 1
reset
run
meas tran t6a when v(fb)=$half rise=1 td=4n
meas tran t6b when v(fb)=$half rise=2 td=4n
set t6a = "$&t6a"
meas tran t6f when v(fb)=$half fall=1 td=$t6a
let ratio_n6 = (t6b - t6a) / $tclk
let high_cycles_n6 = (t6f - t6a) / $tclk
let f_n6_mhz = 1e-6 / (t6b - t6a)
echo "ratio_n6 = $&ratio_n6"
echo "high_cycles_n6 = $&high_cycles_n6"
echo "f_n6_mhz = $&f_n6_mhz"
alterparam tstop = 10n
alterparam b3 = 1
reset
run
meas tran t10a when v(fb)=$half rise=1 td=3.5n
meas tran t10b when v(fb)=$half rise=2 td=3.5n
set t10a = "$&t10a"
meas tran t10f when v(fb)=$half fall=1 td=$t10a
let ratio_n10 = (t10b - t10a) / $tclk
let high_cycles_n10 = (t10f - t10a) / $tclk
let f_n10_mhz = 1e-6 / (t10b - t10a)
echo "ratio_n10 = $&ratio_n10"
echo "high_cycles_n10 = $&high_cycles_n10"
echo "f_n10_mhz = $&f_n10_mhz"

* maximum clock at n = 10: scan up by 40 % from 4.8 GHz, then halve the bracket twice.
* a clock passes when the last 24 cycles hold two fb edges exactly 10 cycles apart
* with fb high for more than 4.5 of them; edges are counted on the vectors, so that a
* stalled divider fails the trial without a failed measure.
set pass = 0
set fail = 0
set f = 4.8e9
set trial = 0
while $trial < 6
  let stop = 36 / $f
  set stop = "$&stop"
  alterparam fclk = $f
  alterparam tstop = $stop
  reset
  run
  let tail = $stop - 24 / $f
  set tail = "$&tail"
  let n = length(time)
  let hi = v(fb) gt $half
  let late = time gt $tail
  let e = hi[1,n-1] * (1 - hi[0,n-2]) * late[1,n-1]
  let rises = mean(e) * (n - 1)
  set good = 0
  if rises > 1.5
    meas tran ta when v(fb)=$half rise=1 td=$tail
    meas tran tb when v(fb)=$half rise=2 td=$tail
    set ta = "$&ta"
    meas tran tf when v(fb)=$half fall=1 td=$ta
    let count = (tb - ta) * $f
    let high = (tf - ta) * $f
    if abs(count - 10) < 0.1
      if high > 4.5
        set good = 1
      end
    end
  end
  if $good = 1
    set pass = "$f"
    if $fail = 0
      let next = $f * 1.4
    else
      let next = ($f + $fail) / 2
    end
  else
    set fail = "$f"
    let next = ($pass + $f) / 2
  end
  set f = "$&next"
  let trial = $trial + 1
  set trial = "$&trial"
end
let fmax_ghz = $pass / 1e9
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
