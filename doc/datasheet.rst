Datasheet
=========

tayra is a 3.2 GHz hybrid PLL that clocks the write path of a 6400 MT/s DDR PHY. It multiplies a 400 MHz reference by an integer N from 6 to 10, so the output clock ``clk_out`` covers 2.4 to 4.0 GHz. The loop bandwidth is 10 MHz, which needs a loop gain a = T K_p / f of 0.157, the share of a phase error that one update removes. It is a pre-layout design on the ASAP7 predictive FinFET PDK at 0.7 V. No layout is drawn, so every figure below comes from the schematics, the sampled model, the RTL or the routed netlist of the logic, never from an extracted layout.

The proportional path is a sample-reset filter. A PFD drives a differential charge pump onto one of two pairs of sample capacitors, and the pair that sampled the last phase error drives a transconductor into the oscillator's control node for the next reference period while the other pair is reset by charge sharing. The integral path is digital. A sampling flop decides early or late at every reference edge, and the logic's accumulator drives a 10-bit current DAC through a first-order delta-sigma modulator. The oscillator is a three-stage current-starved ring with 16 capacitor bands. The pump current comes from a switched-capacitor reference, so the loop gain depends on capacitor and resistor ratios only.

Block diagram
-------------

::

                     +------+  up/dn  +------+   pair e/o  +--------+ i_prop
     ref_in --buf-+->| pfd  |-------->|  cp  |------------>| srfilt |--------+
                  |  +------+         +------+             | gmprop |        |
                  |      | rst            srctl (even/odd, +--------+        v
                  |      +---------------> sample, hold, reset)         +---------+  out  +--------+
                  |                                                     |   vco   |------>| outbuf |--> clk_out
                  |  +---------+ early  +-----------------+ code[9:0]   | 3-stage |  |    +--------+
                  +->| sampler |------->| logic (SV):     |-----------> | ring,   |  |
                  |  +---------+        | integrator, dsm,|   idac      | bands,  |  |
                  |      ^              | searches, lock  |------------>| clamp   |  |
                  |      | fb           +-----------------+             +---------+  |
                  |  +---------+                                                     |
                  +--| divider |<----------------------------------------------------+
                     | TSPC /N |     bias: i_base, i_dac, i_gm, i_cp, v_cm
                     +---------+

The analog core is the subcircuit ``pll_core`` in ``circuits/pll_core.sp``, and the logic is the SystemVerilog module ``tayra_logic`` in ``rtl/``.

Pins
----

Analog core
^^^^^^^^^^^

The reference, the pump enable and the DAC code enter the core through kit buffer cells (``BUFx2_ASAP7_75t_R``), and the sampler's decision and the divider output leave it through one each. Every digital pin is a full-swing CMOS level on ``vdd``, with bit 0 the least significant.

=============  =========  ==========================  ================================================================
Pin            Direction  Domain or level             Function
=============  =========  ==========================  ================================================================
vdd            supply     0.7 V                       supply of every block
vss            supply     0 V                         ground
ref_in         in         400 MHz clock               reference to the PFD, the sampler and the pump reference
code0..code9   in         CMOS, reference domain      DAC code, a higher code gives a higher frequency
band0..band3   in         CMOS, static in lock        oscillator band, a higher band gives a higher frequency
n0..n3         in         CMOS, static                divide ratio N, 6 to 10
en_bias        in         CMOS, static                bias currents on, active high
en_pump_in     in         CMOS, reference domain      charge pump on, active high
early          out        CMOS, reference edge        sampler decision, high when the feedback edge came before the reference edge
fb_out         out        CMOS, feedback clock        divider output to the logic's edge counter, through a kit buffer
clk_out        out        2.4 to 4.0 GHz clock        output clock into the PHY clock load
=============  =========  ==========================  ================================================================

Logic
^^^^^

``tayra_logic`` runs on the reference (``clk``) except its feedback edge counter, which is clocked by the divider output (``fb``). One reference cycle is one update of the loop.

==============  =========  ====  =======================  ====================  ==========================================================
Pin             Direction  Bits  Domain                   Core pin              Function
==============  =========  ====  =======================  ====================  ==========================================================
clk             in         1     reference                ref_in (same net)     400 MHz reference
rst_n           in         1     asynchronous assert                            reset, active low, released synchronously to ``clk``
fb              in         1     feedback                 fb_out                divider output, counted on its falling edge
early           in         1     asynchronous             early                 sampler decision, synchronised by two flops
bus_write       in         1     reference                                      register write strobe
bus_address     in         4     reference                                      register address
bus_write_data  in         16    reference                                      register write data
bus_read_data   out        16    reference                                      register read data, one cycle after the address
bias_enable     out        1     reference                en_bias               bias block on
pump_enable     out        1     reference                en_pump_in            charge pump on
band            out        4     reference                band3..band0          oscillator band
code            out        10    reference                code9..code0          DAC code from the delta-sigma modulator
divide          out        4     reference                n3..n0                divide ratio N
locked          out        1     reference                                      lock claimed at the end of two passing windows of 256
                                                                                updates in a row at gain step 4, each with exactly 256
                                                                                feedback edges and 96 to 160 early decisions, and held
                                                                                until the second failed window in a row. A window in
                                                                                lock fails on a code rail, at step 4 on a running sum
                                                                                of (count - 256) other than 0 or on fewer than 64 or
                                                                                more than 192 early, and while ``tracking`` on a sum
                                                                                outside -1 to +1 or on step 0. ``locked`` does not
                                                                                bound the phase error while the proportional path
                                                                                holds a frequency step, which reached 150 ps on a 1 %
                                                                                step in the logic bench (RTL with the model, tt plant).
tracking        out        1     reference                                      ``locked`` with a gain step other than 4, that is with
                                                                                K_i above its final 2^-6 LSB: from the gear-up that
                                                                                256 one-sided decisions in lock cause until the
                                                                                schedule is back at step 4, or with a gain floor below
                                                                                step 4. It rises 256 updates after a frequency step
                                                                                begins, and its windows are not judged on decisions.
lock_lost       out        1     reference                                      a lock was lost, sticky until cleared in STATUS
cal_failed      out        1     reference                                      the DAC search ended off target
gain_step       out        3     reference                                      integrator gain step, 0 to 4
==============  =========  ====  =======================  ====================  ==========================================================

Every output comes from a register or from logic on registers, and every register has a reset value. ``clk`` and ``fb`` are asynchronous clock groups. The Gray copy of the feedback count reaches ``gray_stage`` within one feedback period (770 ps), and the sampler's decision reaches ``early_stage`` within 150 ps of the reference edge (see the logic reference, Clock domains and reset, and the logic flow reference, Constraints).

The transistor loop bench loads ``fb_out`` with the root buffer of the logic's ``fb`` clock tree (``BUFx8_ASAP7_75t_R`` in the flow's clock tree synthesis) and a wire, and loads that buffer with the clock pins of the counter's 24 flops (0.47 fF each, from the kit's Liberty), but it runs the integrator alone, without the feedback counter. The counter is exercised in the model and logic benches, where the model stands in for the core. The delay from ``fb_out`` to the counter's flops must stay below 0.8 ns, so that the counted falling edge stays clear of the sampling edge at the loop's balance, where the slip guard would block every reversal (``doc/failures/logic-counter-tie-slip-rule.rst``).

Registers
---------

The registers are 16-bit words on a synchronous bus in the reference domain. A write takes place at the rising edge of ``clk`` at which ``bus_write`` is high, and ``bus_read_data`` shows the word at the address of the previous edge. The register reference (``doc/registers.rst``) gives every field, its reset value and its side effects.

=======  =======  ======  ======  ======================================================================
Address  Word     Reset   Access  Fields
=======  =======  ======  ======  ======================================================================
0x0      DIVIDE   0x0008  RW      n (3:0), 6 to 10 only, and a change starts a calibration
0x1      MANUAL   0x2200  RW      code (9:0), band (13:10), enable (15) for the manual override
0x2      GAIN     0x0004  RW      gain_floor (2:0), the last step of the K_i schedule
0x3      COMMAND  0x0000  W       calibrate (0) from the band search, relock (1) from the DAC search
0x4      STATUS   0x8000  R, W1C  locked (0) and tracking (11), which read the pins of the update before,
                                  lock_lost (1), cal_failed (2), timed_out (3), state (7:4), gain_step
                                  (10:8), band (15:12)
0x5      CODE     0x0200  R       code (9:0)
0x6      COUNT    0x0000  R       feedback edges in the last finished count window (11:0)
=======  =======  ======  ======  ======================================================================

Operating conditions
--------------------

The conditions below are those of the specification and of the sign-off corners. Every figure under Results was taken at a corner of the second table.

=============================  ============================================================================
Condition                      Value
=============================  ============================================================================
supply ``vdd``                 0.665 to 0.735 V (0.7 V +-5 %)
temperature                    -40 to 125 C
reference ``ref_in``           400 MHz, driven in the benches by a source with 20 ps edges behind 200 Ohm
divide ratio N                 6 to 10
output frequency               2.4 to 4.0 GHz, 3.2 GHz at N = 8
output load                    30 fF on ``clk_out``, scaled with the corner's capacitors
resistors and capacitors       ideal elements, +-15 % over the corners
wire load                      0.15 fF on every local net and on every net between blocks
mismatch                       threshold offset of sigma 30 mV / sqrt(nfin L / 20 nm) on every FinFET
=============================  ============================================================================

==============  =======  =======  ===========  ========================
Corner          Process  Supply   Temperature  Resistors and capacitors
==============  =======  =======  ===========  ========================
tt_0p70v_25c    tt       0.70 V   25 C         x 1.00
ss_0p665v_125c  ss       0.665 V  125 C        x 1.15
ff_0p735v_m40c  ff       0.735 V  -40 C        x 0.85
==============  =======  =======  ===========  ========================

Start-up and calibration
------------------------

After ``rst_n`` is released, the sequencer of ``tayra_logic`` brings the core up in the steps below, one update being one reference cycle of 2.5 ns. The times are those of the logic's closed-loop testbench at N = 8 (see the logic reference, Timing).

#. BIAS. At the first edge after reset ``bias_enable`` is asserted, and the state lasts 200 updates (0.5 us), shorter than the bias's settling (see below).
#. BAND. The code is held at 512 with the pump disabled. Four binary trials of 64-cycle feedback counts, then the better of the two bracketing bands, take 277 updates (0.69 us).
#. DAC. In the chosen band, four binary trials of 256-cycle counts on ``code[9:6]`` find the target's segment, and the final code is interpolated between the segment's two boundary counts, within about 0.5 % of the target, in 1051 updates (2.63 us).
#. ACQUIRE. ``pump_enable`` is asserted. The integrator holds for 128 updates while the proportional path pulls the phase in, then starts at 1 LSB an update and steps down at each reversal of the sampler's decision that the feedback count shows free of slips, to 1/4, 1/16, 2^-5 and 2^-6 LSB.
#. LOCK. ``locked`` is asserted at the end of the second passing lock window of 256 updates in a row at gain step 4. The testbench at N = 8, on a behavioural oscillator that runs from reset, was locked 5.61 us after reset (logic reference, Timing).

Lock is watched in windows of 256 updates, and two failed windows in a row set ``lock_lost`` and start a relock from the DAC search in the same band. A write of a new N to DIVIDE, a calibrate command or the end of the manual override starts again from the band search, and a relock command from the DAC search. The band changes only in the band search. When the DAC search ends at an end of its range with the count on the unreachable side of the target, ``cal_failed`` is asserted, the pump stays disabled and lock is never claimed until a command succeeds. An acquisition without a claim 1536 updates after the hold, whatever the gain step, sets ``timed_out`` in STATUS and restarts from the DAC search, and the third such time-out in a row asserts ``cal_failed``. In lock, a run of 256 one-sided decisions takes K_i back to 1/16 LSB to follow a disturbance that the proportional path only holds, and ``tracking`` in STATUS is set until K_i is back at 2^-6 LSB.

The gate filters of the base mirror (100 kOhm, 40 pF), the DAC's sources and the transconductor's tails (200 kOhm, 10 pF) settle in microseconds, far beyond the 0.5 us of the BIAS state. The oscillator does not run during the band search, so every trial counts no feedback edge and reads the oscillator as too slow. A run of the bias, the DAC, the transconductor and the oscillator from the rise of ``en_bias`` found no edge of the ring through the band search at tt (schematic; ss and ff not run; ``doc/failures/cold-start-gate-filters.rst``). A cold start from reset therefore fails calibration: the band search ends on band 15, the DAC search ends at code 1023 with the count below its target, and the logic enters FAIL with ``cal_failed`` asserted, where it waits for a command. A calibration command written once the bias has settled starts the band search again, a path that has not been run on the transistors or in the model. No bypass of the filters during start-up is built (``signoff/pending``, ``control_filter_start``).

Results
-------

Every figure in the tables below but the ``peaking`` rows (note 5) comes from the clean-clone sign-off of commit 65abf2e (``.ci/run`` with an empty HOME and nothing else running beside it, the whole ``signoff run signoff/tayra.toml``), whose circuits, benches, model and logic are the ones committed. Every row with a limit was met except ``jitter``, which is listed in ``signoff/pending``, and the goal ``total_power_mw`` passed. The run ended SIGNOFF OPEN, and each of its five planted faults was caught: on ``logic_bench``, ``band_overlap``, ``logic_setup``, ``lock_typical`` (the inverted sampler, which left the code 69.5 LSB below its start at tt) and ``cold_start_lock`` (the DAC's bits reversed, 20.0 us at every corner, where 37, 39 and 35 of the 40 starts never locked at tt, ss and ff). The Run column names the bench, whose folder in that run is ``build/signoff/tayra/spec/BENCH/CORNER``. The Source column says what was simulated:

* schematic: the transistor schematics on the ASAP7 models, with junction areas and the wire loads of the corner,
* model: the sampled loop model, with parameters measured on the schematics at the same corner,
* model, RTL: the model with the logic's RTL in Icarus through cocotb,
* schematic, model: a jitter estimate from ``.noise`` and the ISF of the schematics through the model's transfer functions,
* model, schematic: the model's phase-step response against the transistor loop's,
* RTL: the logic's RTL in Icarus,
* flow: the routed netlist of the logic in the PDK's OpenROAD flow.

The margin is the distance from the limit, positive where the row is met, in the limit's unit. Rows that count events or read a flag are met with a margin of 0. The specification judges jitter at ss alone and power at tt alone. The RTL and flow rows are listed at tt because they have no process, supply or temperature of these corners.

Specification rows
^^^^^^^^^^^^^^^^^^

======================  =======================================  ======  ==========  ====================  ======  ================  ==========  ============
Row                     Meaning                                  Corner  Limit       Figure                Margin  Source            Run         Status
======================  =======================================  ======  ==========  ====================  ======  ================  ==========  ============
``range_low``           lowest frequency, band 0 at code 0       tt      <= 2.4 GHz  1.71                  0.694   schematic         range       met
                                                                 ss      <= 2.4 GHz  1.47                  0.934   schematic         range       met
                                                                 ff      <= 2.4 GHz  2.00                  0.404   schematic         range       met
``range_high``          highest frequency, band 15 at code 1023  tt      >= 4 GHz    5.52                  1.52    schematic         range       met
                                                                 ss      >= 4 GHz    4.62                  0.622   schematic         range       met
                                                                 ff      >= 4 GHz    6.19                  2.19    schematic         range       met
``band_overlap``        least overlap of adjacent bands          tt      >= 0 MHz    1132                  1132    schematic         range       met
                                                                 ss      >= 0 MHz    775                   775     schematic         range       met
                                                                 ff      >= 0 MHz    1456                  1456    schematic         range       met
``jitter``              integrated jitter, 100 kHz to 200 MHz    ss      <= 4 ps     4.51                  -0.513  schematic, model  jitter      missed (1)
``spur``                reference spur in lock                   tt      <= -35 dBc  -66.8                 31.8    schematic         loop        met
                                                                 ss      <= -35 dBc  -59.4                 24.4    schematic         loop        met
                                                                 ff      <= -35 dBc  -62.3                 27.3    schematic         loop        met
``peaking``             jitter peaking (stretch)                 tt      <= 0.1 dB   4.92                  -4.82   model             model (5)   missed (5)
                                                                 ss      <= 0.1 dB   4.89                  -4.79   model             model (5)   missed (5)
                                                                 ff      <= 0.1 dB   5.45                  -5.35   model             model (5)   missed (5)
``static_phase_error``  static phase error with flop mismatch    tt      <= 20 ps    3.38                  16.6    schematic         loop        met
                                                                 ss      <= 20 ps    5.45                  14.6    schematic         loop        met
                                                                 ff      <= 20 ps    2.89                  17.1    schematic         loop        met
``duty_low``            lowest output duty                       tt      >= 47 %     49.3                  2.32    schematic         duty        met
                                                                 ss      >= 47 %     49.1                  2.08    schematic         duty        met
                                                                 ff      >= 47 %     49.5                  2.45    schematic         duty        met
``duty_high``           highest output duty                      tt      <= 53 %     50.9                  2.10    schematic         duty        met
                                                                 ss      <= 53 %     50.5                  2.49    schematic         duty        met
                                                                 ff      <= 53 %     51.3                  1.71    schematic         duty        met
``cold_start_lock``     cold start to lock, worst of 40          tt      <= 10 us    6.42                  3.59    model, RTL        model       met (4)
                                                                 ss      <= 10 us    6.40                  3.61    model, RTL        model       met (4)
                                                                 ff      <= 10 us    6.31                  3.69    model, RTL        model       met (4)
``ramp_phase_error``    phase error in the ramps (N = 8)         tt      <= 31 ps    5.10                  25.9    model, RTL        model       met
                                                                 ss      <= 31 ps    11.0                  20.0    model, RTL        model       met
                                                                 ff      <= 31 ps    12.7                  18.3    model, RTL        model       met
``ramp_band_changes``   band changes in the ramps (N = 8)        tt      <= 0        0                     0       model, RTL        model       met
                                                                 ss      <= 0        0                     0       model, RTL        model       met
                                                                 ff      <= 0        0                     0       model, RTL        model       met
``power``               supply power in lock                     tt      <= 20 mW    2.53                  17.5    schematic         loop        met
``logic_power``         routed logic power (stretch)             tt      none        0.299                 none    flow              flow (3)    stretch
``total_power_mw``      power and routed logic power             tt      <= 20 mW    2.83                  17.2    schematic, flow   loop, flow  met
``lock_typical``        transistor loop locked at tt             tt      >= 1        1                     0       schematic         loop        met
``lock``                transistor loop locked                   tt      >= 1        1                     0       schematic         loop        met
                                                                 ss      >= 1        1                     0       schematic         loop        met
                                                                 ff      >= 1        1                     0       schematic         loop        met
``model_agreement``     model against transistors, +-50 ps step  tt      <= 20 %     12.4                  7.60    model, schematic  loop (2)    met
                                                                 ss      <= 20 %     14.7                  5.26    model, schematic  loop (2)    met
                                                                 ff      <= 20 %     14.8                  5.21    model, schematic  loop (2)    met
``logic_bench``         logic bench failures                     tt      <= 0        0                     0       RTL               logic       met
``logic_cases``         logic bench cases                        tt      >= 5        15                    10      RTL               logic       met
``logic_reset``         unknown outputs after reset              tt      <= 0        0                     0       RTL               logic       met
``logic_route``         routing violations                       tt      <= 0        0                     0       flow              flow (3)    met
``logic_setup``         worst setup slack, kit corners           tt      >= 0 ns     0.0405                0.0405  flow              flow (3)    met
``logic_hold``          worst hold slack, kit corners            tt      >= 0 ns     0.0251                0.0251  flow              flow (3)    met
======================  =======================================  ======  ==========  ====================  ======  ================  ==========  ============

(1) Missed at ss by 0.513 ps. The control current gives 4.31 ps of the 4.51 ps (``signoff/pending``, ``jitter``).

(2) The model takes the model bench's own parameters from block runs at the corner, and no figure of the transistor loop enters it. The loop bench compares it with the transistor loop for phase steps of +50 and -50 ps, and the row is the worse of the two (Transistor loop reference). The +50 and -50 ps steps read 6.16 and 12.4 % at tt, 11.9 and 14.7 % at ss, and 14.8 and 1.86 % at ff.

The temperature ramps ran at N = 8 only in that sign-off, and the model bench now runs them at every N from 6 to 10 (Model bench reference).

(3) The flow bench of that sign-off took 6.3 minutes beside the other benches, 6.1 of them in the kit's OpenROAD flow on 2 cores (Flow reference). The setup slack is the feedback counter's increment into its Gray copy at the slow corner against the 770 ps feedback period, the hold slack is at the fast corner, and the power is at the typical Liberty with OpenSTA's default activity, both clocks at 400 MHz.

(4) The cold start is the worst of 40 starts over N = 6 to 10 at -40 and 125 C, with the model's oscillator at its settled tuning from reset, so the figures leave out the bias's start-up. From reset the cold start fails calibration and ends in FAIL with ``cal_failed`` (Start-up and calibration; ``signoff/pending``, ``control_filter_start``).

(5) The ``peaking`` rows come from the clean-clone sign-off of commit 5f4153c, as in the README's Results. Peaking there is the jitter transfer of the model with the integrator at its final step, the largest over modulation amplitudes of 1 to 20 ps (design-review finding LR-8). The bang-bang integral path's gain grows as the modulation shrinks, and the largest peak comes at 1 ps, near 8 MHz. The stretch row is missed at every corner: the loop amplifies jitter near its bandwidth by about 5 dB. The sign-off of 65abf2e read 0 dB from the proportional path's transfer alone, clamped at 0 dB, the measure that LR-8 replaced.

Project rows
^^^^^^^^^^^^

The project adds the rows below, which the design review and the budgets of the architecture need.

====================  =====================================  ======  ==========  ======  ======  =========  =====  ======
Row                   Meaning                                Corner  Limit       Figure  Margin  Source     Run    Status
====================  =====================================  ======  ==========  ======  ======  =========  =====  ======
``limit_cycle_tone``  limit-cycle tone in lock               tt      <= -35 dBc  -38.8   3.83    model      model  met
                                                             ss      <= -35 dBc  -44.5   9.45    model      model  met
                                                             ff      <= -35 dBc  -37.8   2.83    model      model  met
``kp_asymmetry``      proportional gain, early against late  tt      <= 10 %     3.06    6.94    schematic  loop   met
                                                             ss      <= 10 %     3.12    6.88    schematic  loop   met
                                                             ff      <= 10 %     5.26    4.74    schematic  loop   met
``band_step``         largest band step at code 512          tt      <= 7.5 %    5.92    1.58    schematic  range  met
                                                             ss      <= 7.5 %    6.40    1.10    schematic  range  met
                                                             ff      <= 7.5 %    4.97    2.53    schematic  range  met
``band_order``        band reversals                         tt      <= 0        0       0       schematic  range  met
                                                             ss      <= 0        0       0       schematic  range  met
                                                             ff      <= 0        0       0       schematic  range  met
``dac_span``          least DAC span about code 512          tt      >= 15 %     25.0    9.98    schematic  range  met
                                                             ss      >= 15 %     20.2    5.21    schematic  range  met
                                                             ff      >= 15 %     27.2    12.2    schematic  range  met
``fixed_code_drift``  fixed-code drift, -40 to 125 C         tt      <= 8 %      0.210   7.79    schematic  range  met
                                                             ss      <= 8 %      2.98    5.02    schematic  range  met
                                                             ff      <= 8 %      2.97    5.03    schematic  range  met
``divider_limit``     divider at 1.1 times the clamp         tt      >= 1        1       0       schematic  range  met
                                                             ss      >= 1        1       0       schematic  range  met
                                                             ff      >= 1        1       0       schematic  range  met
``loop_gain_low``     loop gain a at the preset              tt      >= 0.126    0.162   0.0360  schematic  loop   met
                                                             ss      >= 0.126    0.154   0.0283  schematic  loop   met
                                                             ff      >= 0.126    0.167   0.0409  schematic  loop   met
``loop_gain_high``    loop gain a at the preset              tt      <= 0.188    0.162   0.0260  schematic  loop   met
                                                             ss      <= 0.188    0.154   0.0337  schematic  loop   met
                                                             ff      <= 0.188    0.167   0.0211  schematic  loop   met
====================  =====================================  ======  ==========  ======  ======  =========  =====  ======

Jitter by source
^^^^^^^^^^^^^^^^

The jitter row at ss is the root sum square of the groups below, each rms from 100 kHz to 200 MHz, from the jitter bench of the same sign-off (schematic estimate through the model). The budget lines are those of the architecture (Budgets).

=========================================  ===========  ===========
Source                                     Budget (ps)  Figure (ps)
=========================================  ===========  ===========
ring devices through the ISF               2.3          1.08
control current (bias, DAC, mirrors)       1.5          4.31
sample capacitors, pump, transconductor    0.5          0.547
divider, PFD and reference buffer          0.5          0.192
locked limit cycle (model)                 1.0          0.526
root sum square                            3.0          4.51
=========================================  ===========  ===========

The estimate leaves out the sampling flop's own noise, the switched-capacitor reference's own noise, the band switches and the clamp (``signoff/pending``, ``jitter_sources``).

Plots
-----

Every plot below is drawn by a committed command from a run folder of a clean-clone sign-off, named from the clone's root (``build/signoff/tayra/spec/BENCH/CORNER``). The lock transient comes from the sign-off of 65abf2e above. The tuning curves and the phase noise were not redrawn and come from the earlier clean-clone sign-off of 48356e1.

.. image:: tuning_curves.png

Tuning curves from the schematics, every band at DAC codes 0, 512 and 1023 at the three corners, with the specification's 2.4 and 4.0 GHz as dashed lines. The range bench of the 48356e1 sign-off at each corner made them, and ``python -m tayra.range_bench plot build/signoff/tayra/spec/range/tt_0p70v_25c build/signoff/tayra/spec/range/ss_0p665v_125c build/signoff/tayra/spec/range/ff_0p735v_m40c --out doc/tuning_curves.png`` drew them.

.. image:: loop_lock_tt.png

Lock transient of the closed loop on the schematics at tt, from the loop bench of the 65abf2e sign-off, against the sign-off model run from the same start. The loop starts at code 480 in band 9, 4 LSB below the preset code 484, with a +50 ps phase error, and the run ends 40 updates after the transistors' final gain step. The bench's -50 ps step is not drawn. The phase error swings to -21 ps, against -29 ps in the model, and ends at 1.9 ps. The code rises to 491 before the first step-down of the gain and ends toggling between 483 and 484. The top panel holds the phase error at the sampling flop with the +-31 ps (0.1 UI) that the lock check allows shaded, the middle one the DAC code and the gain step, and the bottom one the control diode's current, whose spikes are the code's bits toggling through the kit buffers. ``python -m tayra.plots --trace build/signoff/tayra/spec/loop/tt_0p70v_25c --out doc/loop_lock_tt.png --run "clean-clone sign-off of 65abf2e, loop bench, tt_0p70v_25c, schematic"`` drew it from the bench's ``loop_trace.json``.

.. image:: phase_noise.png

Phase noise at 3.2 GHz by source at ss, a schematic estimate from ``.noise`` and the ring's ISF through the model's transfer functions (ngspice has no periodic noise analysis). The jitter bench of the 48356e1 sign-off at ss_0p665v_125c made it, and ``python -m tayra.jitter_bench plot build/signoff/tayra/spec/jitter/ss_0p665v_125c --out doc/phase_noise.png`` drew it. The dashed sum covers the four noise groups. The locked limit cycle is a time-domain figure of the model and is not in the plot.

Wire loads doubled
------------------

The layout is not drawn, so the wire loads of 0.15 fF a net stand in for its parasitics. Every bench with corners was run once more with 0.3 fF on every local net (``signoff sim`` with ``--at wire_cap=0.3e-15`` on a clean clone of commit 48356e1, schematic). That run was not repeated on 65abf2e, so every figure in this section comes from the earlier runs of 48356e1. Its circuits and logic are the committed ones, but its benches and model are older than those of 65abf2e. The Wire loads reference (``doc/wire_loads.rst``) gives every row's figure and margin at both loads side by side, against the clean-clone sign-off of 48356e1 at 0.15 fF, and the comparisons below are with that sign-off, not with the tables above.

* ``cold_start_lock`` is missed at tt with the loads doubled: 12.675 us against 10 us (model with RTL, schematic parameters). One start of 40 (N = 7 at -40 C) locked in band 6 at code 447, where the other three N = 7 starts at -40 C locked in band 5 at code 551 after 5.49 us. The model bench's cold starts lie near a boundary in the band search (``signoff/pending``, ``doubled_wire_loads`` and ``cold_start_sensitivity``).
* ``limit_cycle_tone`` at tt keeps 1.63 dB of the 9.9 dB that it had at 0.15 fF (-36.63 dBc). The worst case is the limit cycle at the highest balance code of any N and band: N = 9 in band 6 at code 991. It read -36.6 dBc there, against -49.2 dBc at code 988 at 0.15 fF.
* The loop bench at tt stopped before its closed-loop deck, so lock, spur, static phase error, power, model agreement, kp asymmetry and loop gain have no figure at tt with 0.3 fF. Its fit of the proportional path read a linear range of 1.99 ps from currents within 0.1 uA of those at 0.15 fF, so this is a fault of the measure, not of the circuit. The measure has since been mended (``doc/failures/loop-linear-range-measure.rst``).
* Every other row met at 0.15 fF is met at 0.3 fF wherever both runs gave a figure. At ss and ff the static phase error rose by 1.6 and 1.1 ps, the spur fell by 4.3 and 4.9 dB, and the jitter estimate at ss read 4.51 ps, against 4.55 ps.

The vco block bench, which no row uses, finds no operating point at ff at either load on the committed oscillator (``doc/failures/vco-bench-ff-operating-point.rst``, ``signoff/pending``, ``vco_block_bench_ff``). No figure of the results above was taken with the wire loads doubled.
