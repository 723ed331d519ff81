Design review
=============

The plan was reviewed before design work began, by reviews that had only the requirements and the plan and worked concrete cases through it. Each finding below was fixed in the plan, and the table names the test or run that covers it. Where that test or run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The accumulator subtracted K_i on a late decision, so a late loop lowered the code and ran it to 0 within about 500 updates.
     - blocks every lock row
     - A late decision adds K_i after the two synchroniser cycles. A higher code gives a higher frequency, and the sampler's q is read as early.
     - ``tests/test_integrator.py`` and ``tests/test_rtl.py`` (a held late input raises the code within three updates, an early one lowers it), ``tests/test_model.py`` (the same rule in the model), and the logic bench's case ``decision_sign`` (RTL closed around the model). The loop bench prints the share of late decisions and the code's movement, and a deliberate test bug that inverts the sampler's decision is run once through the whole transistor loop (Transistor loop reference).
   * - DR-2
     - With K_i of 1 LSB in lock, the bang-bang limit cycle was 37 to 48 ps peak to peak with a 13 MHz tone.
     - puts jitter, spur and lock at risk
     - Six fraction bits and a first-order delta-sigma to the DAC, K_i of 1 LSB in acquisition and 2^-5 LSB in lock (2^-6 LSB since PR-4).
     - The integrator RTL has the gain schedule and the modulator. ``tests/test_model.py`` checks the limit cycle against a hand-worked case. The model bench prints the limit cycle's rms (``lc_rms_ps``) and largest tone (``lc_tone_dbc``) at each corner, and a project row holds the tone below -35 dBc. The run at both DAC ends is not made yet.
   * - DR-3
     - A loop gain set by 1/(R C_s) moved from 0.119 at ss to 0.217 at ff.
     - puts jitter at risk
     - Pump current from a switched-capacitor reference matched to C_s.
     - The bias makes ``i_cp`` as 2 C_ref V_R f_ref from a switched capacitor clocked by the buffered reference, with V_R across a resistor of the bias resistor's kind (``doc/pump_reference.rst``), and ``benches/pumpref.sp`` measures its current, ripple and settling. The loop bench prints ``a_loop`` at its preset, and the project rows ``loop_gain_low`` and ``loop_gain_high`` hold it within 0.126 to 0.188 at every corner (0.150, 0.152 and 0.165 at tt, ss and ff in the clean-clone sign-off of commit 0bcbeed, schematic). At the DAC ends a still moves as 1/I_ctl, from 0.129 to 0.230 at tt, because the DAC spans about +-27 % of I_ctl, which is listed in ``signoff/pending``.
   * - DR-4
     - A self-biased reference drifted 45 to 71 % in frequency over temperature, and the DAC hit its rail early in the ramp.
     - blocks the ramp rows
     - Bias from a PTAT plus CTAT sum through one resistor kind.
     - ``circuits/bias.sp`` has that form and a start-up path. The range bench prints the fixed-code drift from -40 to 125 C at each corner's process and supply (``drift_pct``), and the project row ``fixed_code_drift`` holds it at 8 % (0.23, 3.04 and 2.99 % at tt, ss and ff in ``doc/range.rst``, schematic).
   * - DR-5
     - The duty budget lines added to +-3.5 % against the +-3 % row.
     - puts duty at risk
     - Lines of 0.75, 0.75 and 1.25 %, with the buffer's first stage sized for a 3-sigma trip offset near 15 mV.
     - The duty bench measures the output duty at 2.4, 3.2 and 4.0 GHz over ten seeds of threshold mismatch on every device of the oscillator and the output buffer (``doc/duty.rst``). The rows hold at every corner (49.08 to 51.29 %) and at three of the four crossings. The seeds' 3 sigma, 1.35 to 1.72 %, is above the budget's 1.25 % mismatch line, mostly from the oscillator's tap and ring legs, and is listed in ``signoff/pending``. The duty bench finds no operating point at ff with passives at 1.15, which is listed too.
   * - DR-6
     - The band search left up to 5.6 % frequency error, beyond the pull-in range at ss, and an idealised model claimed lock.
     - puts cold start at risk
     - A four-step DAC search after the band search, and a model with the PFD range, the proportional clip and the sampler's window.
     - The DAC search is in ``rtl/tayra_search.sv``. The model keeps the PFD's range and hold, the proportional clip and the sampler's window (``tests/test_model.py``). The logic bench's case ``worse_band`` misleads the band search onto the worse band at N = 6, 8 and 10 and must still lock. The model bench's cold start over N, temperature and start phase uses the measured parameters at each corner, and its worse-band starts lead the band search onto the worse bracketing band at every N from 6 to 10, at -40 and 125 C, on each corner's measured tuning (Model bench reference, Cold start and temperature ramps). The loop bench compares the model with the transistor loop on a frequency step of 12 LSB (about 0.6 %) with no phase step, as well as on phase steps of both signs, all on the sign-off model itself (TR-8 below, Transistor loop reference, Model agreement).
   * - DR-7
     - Near pull-in the decisions stay balanced and the code stays off its rails, so lock was declared on a slipping loop.
     - puts cold start and relock at risk
     - A lock window must also count exactly 256 feedback edges.
     - ``rtl/tayra_lock_detect.sv`` requires exactly 256 feedback edges in the window. ``tests/test_rtl.py`` shows that 255 and 257 never lock, and the logic bench's cases ``slip_255`` and ``slip_257`` run a slipping plant with balanced decisions through the whole logic, which must never claim lock. Since TR-2 the slip guard keeps a slipping loop off the final gain step, so those cases never reach a lock window, and the count rule is a second line that only ``tb_lock_detect`` reaches. The planted logic fault that tolerated 255 to 257 edges in a claim was therefore no longer caught by the logic bench, and the sign-off's logic fault is now ``tests/faults/logic_tracked_window.patch`` (SP-1), which judges tracked windows on their decisions: ``sp1_frequency_step`` then loses lock and runs the DAC search again (4 of 8 checks missed, logic bench on a patched copy in ``/tmp/faultlogic``).
   * - DR-8
     - Temperature ramps in a bare model could not change band, so that row could not fail.
     - the ramp row could not fail
     - Ramps run with the RTL through cocotb, and the tuning is taken at -40, 25 and 125 C.
     - The model bench runs both ramps at every N from 6 to 10 with the RTL through cocotb and counts band changes on the RTL's band output, with the tuning interpolated between block runs at -40 C, the corner and 125 C. The planted circuit fault of this kind is a DAC with its bits in reverse order, which fails cold start at every corner (see RR-5).
   * - DR-9
     - The whole transistor loop at 1 ps steps could take 14 to 74 minutes a corner.
     - puts every loop row at risk
     - A deck near 400 devices, a preset that includes e_pfd, a fixed update count, a 20 ns slice timed first, and the two-run form where a corner would pass 30 minutes.
     - The loop bench's step was chosen from slices at 1, 2 and 4 ps, each with its own preset (Time step reference), and is 4 ps. The run length is a count of updates from the model, and a run the model plans beyond 85 updates (30 minutes at the measured rate) would go to the two-run form. With the pump reference every corner plans 72 to 76 updates, so the closed loop runs on transistors at tt, ss and ff and the two-run form is not built. Each bench's time at each corner is in the README beside the sign-off time.
   * - DR-10
     - Current noise of the base source, DAC and control diode came to 2.4 ps at ss, and the sum reached the 4 ps row.
     - puts jitter at risk
     - I_ctl of 0.4 to 0.8 mA from long-channel sources, and the jitter budget re-allocated.
     - The jitter bench gives noise by source at ss (``doc/jitter.rst``). It found the control current carrying the bias core's relative noise, 25.2 ps at ss, far beyond this finding's estimate. Gate filters on the mirrors into ``ctl`` brought the total to 4.55 ps (clean-clone sign-off of commit 0bcbeed), still above the 4 ps row, with the ring's leg devices now leading. A third attempt, the leg at half of I_ctl, reached 3.55 ps but was withdrawn because the model bench then found a cold start that never locked (``doc/attempts/jitter.rst``). The row stays in ``signoff/pending`` with three recorded attempts, and so does the filters' slow start-up.
   * - DR-11
     - With +15 % passives the top band fell to about 4.1 GHz at ss and near 3.2 GHz at the slow and cold crossing.
     - puts range at risk
     - A typical span of at least 1.7 to 5.7 GHz, and a current clamp below the divider's limit.
     - The range bench prints every band at the DAC ends at each corner, with the clamped maximum and a divider run at 1.1 times it (``divider_ok``, project row ``divider_limit``). The range rows hold at every corner and at the four crossings (``doc/range.rst``, ``doc/crossings.rst``). The passives against the other process corner are the real extremes, and the tightest margins there are 0.9 % at the low end and 1.4 % at the high end.

Second review
-------------

A second reading of the plan gave four more cases. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR-1
     - In acquisition the sampler can read early while the PFD pumps up, so the code falls, the loop slips, and each slip starts slower until the code reaches 0.
     - puts cold start at risk
     - Hold the accumulator for the first 128 updates after the pump is enabled, and keep the proportional path's linear range above the search residual at every corner.
     - ``rtl/tayra_sequencer.sv`` holds the integrator's enable low for 128 updates after ``pump_enable`` (``tests/test_rtl.py``). The logic bench's ``cold_start`` case runs N = 6, 8 and 10 at -40 and 125 C from four start phases each, and the model bench runs 40 cold starts (N = 6 to 10, both temperatures, four phases) with the parameters measured at each corner. The proportional path's linear range from the prop bench is 579 ps at tt, at least 600 ps at ss and 432 ps at ff (Blocks reference), which with the measured gains covers 3.3 %, 2.0 % and 3.7 % of f against the DAC search's 1.5 %.
   * - SR-2
     - The feedback edge counter is sampled where feedback and reference edges coincide, so a window reads 255, 256 or 257 and lock is lost on a healthy loop.
     - puts lock detection at risk
     - Count on the feedback's falling edge, half a reference period from the sampling edge, and cross into the reference domain in Gray code.
     - ``rtl/tayra_freq_count.sv`` and ``tests/test_rtl.py``. The logic bench's ``counter_delay`` case sweeps the counter's delay over the reference period. At a delay of T/2 the counted edge falls on the sampling edge, and two windows of 255 and 257 then dropped a healthy lock. In lock the detector now judges the running sum of the counts since the claim, which a single boundary sample cannot move beyond one edge, while a claim still needs exactly 256 (``doc/failures/integrator-counter-delay-edge.rst``).
   * - SR-3
     - A transistor run of about 40 updates is too short for the integral path to show its sign or the flop's offset, and the sampler's output was named late though q is high when the feedback is early.
     - hides a sign error
     - q = 1 is defined as early. The transistor run starts a few LSB off balance at 1 LSB and its lock window starts after the last step-down.
     - The loop bench starts 4 LSB below the preset code with K_i at 1 LSB, prints the share of late decisions and the code's movement, and fails a run whose code ends farther from balance than it started (``tests/test_loop.py``). The inverted-decision run is recorded in the Transistor loop reference.
   * - SR-4
     - Lock claimed at the fast integral gain leaves the code up to 8 LSB off, and the phase then settles outside +-31 ps.
     - puts the lock flag at risk
     - Step the gain down before the lock window, and claim lock only after a balanced window at 2^-5 LSB.
     - ``rtl/tayra_lock_detect.sv`` claims lock only on a window at the final gain step, 3 then and 4 since PR-4 (``tests/test_rtl.py``). The logic bench's ``lock_after_gain_change`` case checks that the claim follows a full balanced window at that gain and that the phase stays within +-31 ps after it.

Review of the revised plan
--------------------------

A review of the revised plan and the work that followed it, made by hand against the measured loop, gave five more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR-1
     - A model bench that repeats the loop bench's block runs and oscillator sweeps, followed by its fault at three corners, takes the sign-off far past 30 minutes.
     - puts CI at risk
     - Bench minutes set in the budget, the model bench takes only the runs its parameters need, and the loop bench measures only its preset.
     - ``tayra/parameters.py`` makes one band run, one code run, three temperature runs, one sampler run and the proportional run. The loop bench measures band, code, proportional gain and e_pfd only. Each bench's time at each corner is recorded in the Model bench and Transistor loop references and beside the sign-off time in the README. The model bench took 12.5 to 15.3 minutes a corner, against its 6 minutes, listed in ``signoff/pending``.
   * - RR-2
     - Switching K_i from 1 LSB to 2^-5 LSB at a fixed update parks the code at a random point of the fast limit cycle.
     - puts lock at risk
     - K_i steps down at each reversal (1, 1/4, 1/16, 2^-5 LSB, and 2^-6 LSB since PR-4), in the RTL and in the transistor run.
     - ``tests/test_rtl.py`` and ``tests/test_model.py`` (schedule and bit-exact twin). The loop bench runs the RTL integrator through ``d_cosim`` with the same schedule. Stepping down alone took the gain to 2^-5 LSB only after 106 to 156 updates, because each reversal overshoots the balance by about K_i (1/a + L + 1). A step-down now lands the accumulator on the midpoint of the last two turning points, which brings the gain step to 3 within 41 updates at a = 0.137 (model, ``doc/failures/loop-gain-schedule-length.rst``).
   * - RR-3
     - Near zero the phase moves about 5 ps an update, so a few ps of sampler offset flips one decision and leaves model and transistors 2 LSB apart.
     - puts the model agreement row at risk
     - Judge model agreement from the step until the sampler's first reversal plus its latency.
     - ``measure.step_error_pct`` with its known-answer tests in ``tests/test_measure.py``, defined in the Transistor loop reference.
   * - RR-4
     - An acquisition hold of 128 updates inside the integrator outlasts a transistor run of about 50 updates, so the code never moves.
     - blocks every lock row
     - The sequencer holds the integrator's enable. The transistor deck ties the enable on and states that the run starts after the hold.
     - ``rtl/tayra_sequencer.sv`` and the loop bench's deck.
   * - RR-5
     - A DAC span halved to +-7.5 % still covers the search residual and the ramp, so a planted fault of that kind moves no model row.
     - a fault that cannot fail
     - Plant a functional slip instead, the DAC's code bits wired in reverse order.
     - ``tests/faults/dac_bits_reversed.patch`` as a ``[[fault]]`` on ``cold_start_lock``. Run on patched copies with the model bench, lock_us read 20 us (never locked) at tt, ss and ff, with 35 to 38 of 40 starts never locking.

Review of the gain schedule and lock rules
------------------------------------------

The step-down midpoint of the integral gain schedule and the in-lock count rule of the lock detector changed the plan's Logic after the reviews above. A reviewer who had no part in either change was given only the requirements, the plan and the two changes, and worked cases by hand and in a simulator written from the plan's equations. Six findings came back.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - GR-1
     - The first step-down jumps to the midpoint of the start code and the first turning point, but the start is no turning point. At a = 0.137 from 51 codes below balance (the DAC search's 1.5 % residual), the third jump landed 10.4 codes (56 ps) off balance, and lock was claimed 937 updates after the integrator's enable against 417 without the jump. Cold start stays within the specification's 10 us (about 6.8 us), but the acquisition line of the cold-start budget is passed.
     - puts the cold-start budget at risk
     - The first step-down after a restart, a load or a gear-up makes no midpoint jump (TR-2).
     - ``tests/cases/tb_integrator.sv`` and the twin's tests. The model bench's cold starts over N, temperature and start phase give the worst lock time at each corner.
   * - GR-2
     - A loop that slips at gain step 3, possible where the proportional path's linear range is short of the search residual, stays in acquisition for ever, since a window never counts 256 and nothing restarts it.
     - blocks relock
     - An acquisition time-out in the sequencer: 1536 updates after the hold without a claim, whatever the gain step (TR-5), send the loop back to the DAC search at 1 LSB and set the sticky STATUS bit ``timed_out``. Four windows timed out a healthy loop in the counter-delay case at 1249 ps. The measured linear ranges (579, at least 600 and 432 ps at tt, ss and ff) exceed the 274, 469 and 177 ps that the residual needs.
     - ``tests/cases/tb_sequencer.sv`` and the logic-bench case ``acquisition_timeout`` (each acquisition ends 1536 updates after the enable, no claim, and the third time-out fails calibration at 21.6 us).
   * - GR-3
     - A loop slipping one edge in 512 updates sweeps its phase through the period, so its early count stays balanced and its windows count 256 and 257 in turn. One window of exactly 256 claimed lock, which was held for four to six windows.
     - claims lock on a slipping loop (DR-7)
     - A claim needs two consecutive passing windows of exactly 256 edges each.
     - ``tests/cases/tb_lock_detect.sv`` (256 alternating with 255 or 257 never claims, slips of one edge in 512, 768 and 1024 updates with the decisions of the sweep never claim). A window pattern of 256, 256, 257 with balanced decisions still claims under this rule, kept as an expected failure (``tb_lock_detect_slow_slip``) and listed in ``signoff/pending``. The logic-bench cases ``slip_512`` and ``slip_1024`` never claim, but they pass on the earlier detector too, because their windows start where the phase crosses and are never balanced.
   * - GR-4
     - A step of 4 DAC codes (3.8 MHz) in lock needs 128 net decisions at 2^-5 LSB, but a window fails beyond 64 from balance, so a healthy lock was lost with the phase within 13 to 41 ps.
     - loses a healthy lock
     - In lock the decisions are judged against 64 to 192 early of 256. The claim keeps 96 to 160, and the count sum stays the loss criterion for slips.
     - ``tests/cases/tb_lock_detect.sv`` (64 and 192 early hold lock, 63 and 193 lose it). The logic-bench case ``small_step`` (3.57 MHz in lock, phase within 17.2 ps, lock held) passes on the earlier detector too at the tt plant's loop gain, and ``frequency_jump`` (6 %) still loses lock and relocks.
   * - GR-5
     - With the pump disabled in the DAC search, decisions reverse 4 to 9 times a count, so a schedule that counted them would start acquisition at 2^-5 LSB.
     - would slow cold start
     - None needed. The RTL counts a reversal only between two decisions seen while the integrator is enabled, and the sequencer holds it disabled and at step 0 outside acquisition and lock.
     - ``rtl/tayra_integrator.sv`` and ``tests/test_rtl.py``.
   * - GR-6
     - The midpoint was described as truncated to 2^-7 LSB, which the 6 fraction bits cannot hold.
     - wording
     - The midpoint is truncated to 2^-6 LSB, as the RTL and the model compute it.
     - ``doc/logic.rst`` and the Loop model reference.

Corner sweep of the oscillator and the control current
------------------------------------------------------

Sweeping the oscillator and buffer band by band at the DAC ends over the three corners and two crossings, and the first jitter estimate, gave the cases below. They were found on the design as built, and each changed it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CS-1
     - The top band bit switched ring current, not capacitance, so at ss and -40 C band 8 ran 3.4 % below band 7 and a binary band search could end in the wrong band. At ff the step from band 7 to band 8 was 17.3 %.
     - puts cold start and range at risk
     - Four binary capacitor bits on every stage node and no ring-current step (``doc/failures/vco-band-current-step.rst``).
     - Range bench: ``band_reversals`` (project row ``band_order``) and ``band_step_max_pct`` (``band_step``, 7.5 %) at every corner, and once at the crossings (``doc/crossings.rst``).
   * - CS-2
     - The upper bands left the DAC about +-10.6 % of f at ss against the +-15 % that the temperature budget needs.
     - puts the ramp rows at risk
     - A DAC of about +-27 % of I_ctl and starving devices at half their former current density (``doc/failures/vco-dac-span-ss.rst``).
     - Range bench: ``dac_span_min_pct`` (project row ``dac_span``, 15 %) at every corner; 15.3 % at the slow-devices, fast-passives crossing.
   * - CS-3
     - A 3-sigma threshold offset of the 8- and 9-fin output tap moved the duty by about 2.7 %, taking ss to about 46 %.
     - puts duty at risk
     - The tap sized for a 3-sigma trip offset of 14.6 mV.
     - Duty bench with ten seeds on every device of the oscillator and buffer. The rows hold, but the tap's first stage still carries 0.47 % of duty sigma, which is listed in ``signoff/pending``.
   * - CS-4
     - The transconductor's tail sat at 0.123 V at ss and -40 C, carrying 22 of its 30 uA.
     - puts the loop gain at ss at risk
     - Tails in weak inversion at 100 nm with a level shift on their diode (``doc/failures/gmprop-tail-headroom.rst``).
     - Tail drain 132 mV at ss and -40 C and 194 mV at ss in the operating-point runs of ``doc/pump_reference.rst``. The prop bench did not run at the slow and cold crossing, which is listed.
   * - CS-5
     - The bias core's 2 uA branches in weak inversion carried their relative noise through every output mirror into ``ctl``, 25.2 ps of jitter at ss.
     - blocks the jitter row
     - RC gate filters on the base mirror, the DAC's sources and the transconductor's tails (``doc/attempts/jitter.rst``).
     - Jitter bench at ss: 4.55 ps after three recorded attempts, still above 4 ps, listed in ``signoff/pending`` with the filters' slow start-up.

Sign-off runs
-------------

The whole sign-off at the three corners, the release run and the runs with doubled wire loads gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SO-1
     - The model took its tuning level from the oscillator deck at the preset code, while the ring in the whole core ran 2 to 4 MHz away from it at the same code, a drift of 2 to 3 ps an update. step_error_pct read 21.4 % at ss with trapezoidal integration and 33.4 % at tt and 27.2 % at ff with gear integration.
     - blocks the model agreement row
     - A held run of the whole core at the start code with the pump off gave the model's tuning level (``doc/attempts/model_agreement.rst``, ``doc/failures/loop-model-agreement-ss.rst``). It was later withdrawn for the sign-off model's own tuning (TR-8).
     - Loop bench at every corner (``start_f_mhz``, ``step_error_pct``). The release run of commit 1f48b44 read 7.50, 15.7 and 7.64 % at tt, ss and ff, and the clean-clone sign-off of commit 2ae3dfd, on the committed circuits, 6.84 and 15.9 % at tt and ss, where its ff loop bench passed its then 60 minutes.
   * - SO-2
     - The closed-loop deck at ff stopped on "timestep too small" 77.7 ns in, on a sampler decision, with trapezoidal integration.
     - blocks every loop row at ff
     - Gear integration in every deck of the loop bench (``doc/failures/loop-ff-filter-operating-point.rst``).
     - Loop bench at ff: locked in the clean-clone sign-off of commit 0bcbeed and in the release run.
   * - SO-3
     - With the ring's bias leg at half of I_ctl (jitter attempt 3) the model bench found a cold start at tt that never locked and a limit-cycle tone of -34.08 dBc at ff, from parameters that moved by less than 0.5 %.
     - blocks cold start, puts the tone row at risk
     - The change was withdrawn (``doc/failures/model-cold-start-sensitivity.rst``). The sensitivity near the DAC's carry steps is not mended.
     - Model bench at every corner. The cold start over finer start phases and the limit cycle at every code near a carry are not run, which ``signoff/pending`` lists under ``dac_carry_steps``.
   * - SO-4
     - Under the load of the other benches the logic's flow passed its 15 minutes in the release run, so the flow rows had no figure there.
     - puts the flow rows at risk
     - The flow bench's minutes are 30 (``doc/flow.rst``).
     - Flow bench in CI, and its fault.
   * - SO-5
     - The analog core has no layout on this kit, so parasitic loads are not extracted.
     - puts every margin at risk
     - Every bench run again with wire_cap doubled to 0.3 fF on every local net (``doc/wire_loads.rst``).
     - The table of every row at 0.15 and 0.3 fF in ``doc/wire_loads.rst``, run on commit 48356e1, the committed circuits. With 0.3 fF, cold_start_lock at tt is missed at 12.675 us (SO-7). The tt loop bench stopped before its closed loop (SO-6). Every other row met at 0.15 fF is met wherever both runs gave a figure. An earlier run on commit 1f48b44, with the oscillator of jitter attempt 3, had missed no row.
   * - SO-6
     - With the loads doubled, the loop bench at tt read the proportional path's linear range as 1.99 ps, against 198 ps at 0.15 fF, from currents within 0.1 uA of each other. The model then planned 116 updates, and the bench stopped before its closed-loop deck. The measure's 10 % test on a mildly expansive path, with points near its 50 ps threshold, flips on sub-picosecond shifts of the fitted offset.
     - blocks the loop rows at tt with doubled loads, puts the loop, model and jitter benches at risk
     - Judge only shortfalls beyond the fit window (``doc/failures/loop-linear-range-measure.rst``), applied in ``measure.proportional_fit`` (TR-7).
     - The doubled-wire-load run of commit 48356e1 (schematic) found it. The measure's tests hold the shapes that broke it (``tests/test_measure.py``), and the loop bench at every corner in the sign-off. The doubled-wire-load run has not been repeated with the mended measure, which ``signoff/pending`` lists under ``doubled_wire_loads``.
   * - SO-7
     - With the loads doubled, one model-bench cold start of 40 at tt (N = 7, -40 C) locked one band off, after 12.675 us. The limit cycle at the highest balance code (N = 9, band 6, code 991) rose to -36.63 dBc, against -49.2 dBc at 0.15 fF.
     - blocks cold start at tt with doubled loads, puts the tone row at risk
     - Not mended. It is the boundary of SO-3, met again on the committed oscillator.
     - The doubled-wire-load run of commit 48356e1 (model with RTL, schematic parameters). ``signoff/pending`` lists it under ``doubled_wire_loads`` and ``cold_start_sensitivity``.

Third review, of the built design
---------------------------------

Three reviews read the landed design and worked cases through it with short block and logic runs, and two more reviewed the plan revised after them (PR-1 to PR-5, SP-1 to SP-4). TR-3, TR-4, PR-1, PR-2, PR-5, SP-3 and SP-4 are listed in ``signoff/pending`` until their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TR-7
     - The sign-off took 38 minutes on a quiet machine and 67 to 83 with other runs beside it. The loop bench was the longest at 23 to 26 minutes a corner, about 18 of its updates only waited after the final gain step, and its flop-offset runs went in series. With doubled wire loads tt planned 116 updates from a broken linear-range measure and stopped with no figure.
     - puts every loop row and CI time at risk
     - The whole loop stays in CI. Its run ended 40 updates after the transistors' own final gain step, with the model's plan as the cap, and since LR-3 it ends once the decision has turned at the final step. The flop seeds, the sampler, the pump reference and the DAC's runs go side by side, the start runs beside the proportional run, and the opposite step's run beside the main run. The linear-range measure judges only shortfalls beyond its fit window.
     - Loop bench at every corner, with its minutes in the README. The inverted-sampler patch is a ``[[fault]]`` on the row ``lock_typical``, which holds the lock rule at tt, since on ``lock`` its corners ran one after another, 28 minutes for tt and ss alone.
   * - TR-8
     - The model compared with the transistors took its tuning level from a held run of the core, while the model bench signed off with the oscillator deck's level, 2 to 4 MHz apart, so the comparison did not judge the model that signs off the model rows.
     - blocks the model agreement row as a check of the model
     - One parameter set a corner from block runs, shared by the loop and model benches. The oscillator decks run as the core does (``doc/failures/model-oscillator-deck-level.rst``). Comparing on that model showed its DAC 26 LSB off at tt (``signoff sim`` of the loop bench in ``/tmp/new_tt``, schematic), from superposed single bits, so the DAC is now taken at both ends of every 32-code segment (``doc/failures/model-dac-superposition.rst``). The model starts its integrator from the RTL's reset state (``doc/failures/loop-opposite-step-reset.rst``).
     - ``step_error_pct``, the worse of a +50 ps and a -50 ps step, in the loop bench at every corner.
   * - TR-1
     - The DAC search ended at the middle of its 64-code segment, up to 1.95 % off at tt, past the proportional path's hold of about 1.2 %, so the loop slipped in the hold and read the wrong sign.
     - blocks cold start
     - The final code is interpolated between the last segment's two boundary counts, code = 64 S + 64 (256 - c_S) / (c_(S+1) - c_S), by a six-cycle division, clamped inside the segment.
     - ``tests/cases/tb_search.sv`` (the formula's code for 168 targets, residual within 1/256, quotients 0 and 63, both end segments). Logic-bench case ``tr1_segment_middle`` on the measured tt plant scaled by -1.467 %, so that 3.2 GHz falls on band 9 at code 512, a segment boundary, from -938 and +938 ps: both searches handed over code 511, 0.136 % off, and lock came at 6.27 us. The cold starts over 200 target positions are issue 16's (``cold_start_sensitivity``).
   * - TR-2
     - Reversals from slips and from the start code stepped K_i down, and the first step-down jumped to the midpoint of the start code and the first turning point, which stranded the code 46 to 52 LSB off at 2^-5 LSB (GR-1).
     - puts cold start at risk
     - A reversal counts only when the feedback count rose by exactly one at each of the last 64 updates, a reversal blocked so also blocks the next one (a slip turns the decision twice, and the PFD's wrap shows in no count), and the first step-down after a restart, a load or a gear-up makes no midpoint jump. The registered count shows a sudden phase hit one update late, so the step-down is taken one update after the counted reversal and only if that update's count is regular too.
     - ``tests/cases/tb_integrator.sv`` and the bit-exact twin (``tests/test_model.py``). Logic-bench cases ``tr2_far_start`` (passes, 228 checks) and ``tr2_beyond_hold`` (a listed miss), see the logic bench reference.
   * - TR-5
     - With N = 10 and band 15 at code 1023 0.3 % short of 4.0 GHz, the search's one-count tolerance handed over code 992, the code railed, the gain never stepped down and the logic stayed in acquisition with ``cal_failed`` low.
     - leaves a failed calibration unflagged
     - No tolerance at an end code (a count below 256 at code 1023 or above 256 at code 0 fails). Acquisition times out 1536 updates after the hold whatever the gain step, and the third time-out in a row fails calibration.
     - ``tests/cases/tb_search.sv`` (255 and 257 at the end codes fail, 256 does not), ``tests/cases/tb_sequencer.sv`` and ``tb_logic.sv`` (three acquisitions of 1664 updates, then FAIL). Logic-bench case ``tr5_top_band_short`` (measured tt plant scaled by -27.83 %): the DAC search failed at code 1023, ``cal_failed`` came at 4.46 us, no acquisition and no claim.
   * - TR-6
     - ``pll_core`` had no feedback output, so the logic's edge counter was connected only in the benches.
     - blocks assembly
     - ``fb_out`` from the divider's output through a kit buffer (BUFx2) on ``pll_core``.
     - The loop bench loads ``fb_out`` with a BUFx8, the root of the logic's clock tree on ``fb`` in the flow's clock-tree synthesis, and that buffer with the clock pins of the counter's 24 flops. A free run of the loop deck at tt (schematic) gave ``fb_out`` at the divider's rate with 10.9 and 11.2 ps from ``fb``, and 0.5 ps more on ``fb`` from the buffer's input. The loop deck still runs the integrator alone, so nothing counts ``fb_out`` there.
   * - TR-9
     - The logic bench's typed plant was far from the measured one, and the reset test sampled twice in the bias state and passed with the counter's reset removed.
     - lets logic faults through
     - Plants generated from the model bench's block runs at each corner (``tayra/plants.py``, ``make plants``), and a reset test through every state.
     - The logic bench on ``tests/cases/plant_tt.json``, ``plant_ss.json`` and ``plant_ff.json``. The reset test runs 8000 reference cycles through all nine states and fails on any unknown bit or missed state. With the feedback counter's reset removed by a planted patch (``tests/cases/freq_count_no_reset.patch``, applied to a copy by ``tests/test_reset_test.py``) it reports 30 unknown bits and five states never reached.
   * - PR-4
     - The logic cannot know its corner, so a final gain of 2^-6 LSB only where the tone needs it had no mechanism, and 2^-5 LSB with a 1.5 LSB step gives about -31 dBc.
     - puts the spur row at risk
     - The final gain step is 2^-6 LSB at every corner.
     - Model bench ``lc_tone_dbc`` at both end balance codes (the sweep over fractions and carry codes is issue 16's, ``limit_cycle_budget``), and the ramps at every N.
   * - SP-1
     - A 1 % step held by the proportional path left the decisions one-sided for about 526 updates, so two windows failed, lock dropped and the relock moved the clock for about 5 us.
     - loses a healthy lock
     - After 256 one-sided decisions K_i goes back to 1/16 LSB and steps down at each counted reversal. While the gain is above its final step a window fails only on the count, a rail or K_i at 1 LSB, and ``tracking`` is set in STATUS.
     - ``tests/cases/tb_lock_detect.sv`` (tracked windows) and logic-bench case ``sp1_frequency_step``: lock held, ``tracking`` set 260 updates after a 1 % step and cleared 584 updates after it (1.46 us), gain steps 4, 2, 3, 4, peak phase error 155 ps.
   * - SP-2
     - A gear-up threshold taken at tt would trigger in every locked half-cycle at ss.
     - puts lock at risk
     - ``GEAR_RUN`` of 256, above the longest one-sided run of a locked loop in the model bench.
     - Model bench: ``longest_run`` for every N at every corner, over the cold starts, the ramps and the limit cycles, and ``gear_ups_in_lock``.
   * - PR-3
     - In the two-run form, a short transistor run at the locked K_i from a 50 ps step leaves 6 to 13 ps of the step, plus 4 to 6 ps for each MHz of the behavioural ring's fit error, none of it the flop's static offset.
     - puts the static phase error row at risk where the two-run form is used
     - The whole loop, which fits, stays in CI, so the static phase error is read in the transistor run's own lock window. The two-run form is not built.
     - Loop bench: ``spe_ps`` from the +50 ps run's window at every corner. A corner whose run at its cap would pass 30 minutes, projected from the bench's own rates (LR-2), fails and says that the two-run form is needed.

Fourth review, of the benches and the calibration logic
-------------------------------------------------------

Two reviews read the loop and model benches and the calibration logic as built, beside a clean-clone sign-off of 58.7 minutes, and checked each finding against the code, two of them with short RTL runs. LR-2 and the time of the whole sign-off are the subject of ``doc/attempts/ci_time.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-1
     - The sampler's offset is measured as the feedback-minus-reference gap at which the flop turns from early to late (+2.51 ps at tt, +3.51 at ss), but the model read early only for an error below minus the offset, so every model figure placed lock about twice the offset away, the ramp rows included.
     - puts the model rows and the agreement at risk
     - One sign: the model reads early for an error below ``sampler_offset``, the sign of the sampler's record, stated once beside ``model.Parameters.sampler_offset``.
     - ``tests/test_sampler_chain.py``: records that read early up to +2.6 ps (and a mirror at -3.4 ps) go through ``parameters.decision_offset``, ``flop_offset.flip_point``, the parameters' JSON and ``model.Plant``, which then reads +1 ps as early and +4 ps as late. The loop bench prints the model's window mean and late share beside the transistors' (``model_window_mean_ps``, ``final_error_ps``): 2.00 ps against 0.004 ps at tt (``signoff sim`` in ``/tmp/new3``, schematic), which shows the flop's band of 2 to 3 ps that the model lacks (``sampler_offset_stimulus`` in ``signoff/pending``).
   * - LR-2
     - The loop bench's guard against the two-run rule compared its planned updates with 190, a count typed from a quiet-machine rate, so it passed corners that took 30 to 39 minutes in the sign-off.
     - lets a corner pass the specification's 30 minutes unnoticed
     - The bench projects its own minutes at its cap from its measured block-phase minutes and the processor seconds of one update of its +50 ps run, prints the projection beside ``bench_minutes``, and fails above 30.
     - ``tests/test_loop.py`` (``projected_minutes`` with known rates, and bad inputs). ``projected_minutes`` at every corner in the sign-off (README, Results).
   * - LR-3
     - The lock window could hold decisions of one sign only: the late share was 1.00 at tt and ss with the code still walking at 2^-6 LSB, and the rule passed it.
     - lets a walking loop pass as locked
     - The window must hold decisions of both signs. The +50 ps run ends 12 updates after the integrator sees its decision reverse at the final step, so that the window lies about the phase's turn, and no sooner than 20 updates at that step, counted by the bench's integrator wrapper (``benches/tayra_integrator_run.sv``). Since the run starts at the final step, a reversal counts only where the window it ends starts after the proportional path has brought the 50 ps step below 1 ps (``doc/failures/loop-window-on-step-decay.rst``).
     - ``tests/test_measure.py`` (a one-sided window with a small drift reads not locked, in both signs), ``tests/test_loop.py`` (the settling rule), ``tests/cases/tb_integrator_run.sv`` (the wrapper). At tt the run settled after 80 updates with a late share of 0.25 (``/tmp/new3``, schematic).
   * - LR-4
     - The model bench's cold-start time was the logic's own claim, and nothing read the plant after it, while the lock detector can claim lock on a slow slip.
     - lets a slipping start pass the cold-start row
     - After the claim the start runs 100 more updates, and counts at its claim time only where every one keeps the plant's error within 31 ps and one feedback rise at the nearest reference edge. Otherwise it reads 20 us. ``unheld_claims`` is printed beside ``lock_us``.
     - ``tests/test_model_bench.py`` (a claim followed by a slip reads the cap and a clean hold the claim, in both orders, at the 31 ps edges, and a garbled record fails; the watched plant counts each rise at its nearest edge). Model bench at every corner.
   * - LR-5
     - The slip guard set ``skip`` only at a reversal that it blocked, so a slip whose decision turned one update before its count showed it stepped the gain down once, and a loop slipping 1 in 256 reached 2^-6 LSB.
     - puts lock and cold start at risk
     - An irregular count arms ``skip`` as a blocked reversal does. The guard reaches one update of decision lead. The flow bounds the Gray crossing to 770 ps, within one update for a sudden phase hit, but a slow slip's lead in the routed counter is 1 to 10 updates, which the guard does not reach (``doc/failures/integrator-slip-guard-reach.rst``).
     - ``tests/cases/tb_integrator.sv`` (an unconfirmed reversal followed 100 updates later by another is skipped) and the bit-exact twin. Logic-bench case ``slip_guard`` (sampler offsets 0 and +-2.5 ps, both slip directions, no step-down) passes. ``slip_guard_wide`` (+-25 ps, and 0 ps with the counter's edge 70 ps late) is a listed miss, kept in ``signoff/pending``.
   * - LR-6
     - In lock a window passed with the running sum of (count - 256) anywhere in -1 to +1, so one real cycle slip left the sum at -1 and was never flagged.
     - lets a slipped write clock read locked
     - At the final step a window needs a sum of exactly 0. Tracked windows keep the band of -1 to +1.
     - ``tests/cases/tb_lock_detect.sv`` (windows of 256, 255, 256 and 256 give a loss at the third window). Logic-bench case ``phase_hit_in_lock`` (a 2.9 ns hit loses one edge, ``lock_lost`` follows after 512 updates and the relock from the DAC search after 5.755 us).
   * - LR-7
     - While tracking, ``locked`` stayed 1 with the phase 179 ps off for 1.35 us after a 35 MHz step, and ``tracking`` was only a status bit.
     - misleads the PHY
     - ``tracking`` is a pin of the logic beside ``locked``, and the datasheet's pin and status tables define both as built.
     - Logic-bench case ``sp1_frequency_step`` (the pin high for 297 updates from update 258, lock held, no DAC search) and ``tests/cases/tb_logic.sv``. Still open: ``tracking`` rises only at the gear-up, 256 one-sided decisions after a step, so for about 0.65 us ``locked`` is high with ``tracking`` low and the phase up to 150 ps off (``lock_meaning_after_step`` in ``signoff/pending``).
   * - LR-8
     - The stretch row's peaking came from the proportional path's closed form with the integral path left out, clamped at 0 dB, so it read 0 dB.
     - hides peaking from the integral path
     - The jitter transfer is measured on the sign-off model with the integrator's twin at its final step, from a reference whose phase is modulated at 21 frequencies from 0.2 to 50 MHz at 1, 2, 5, 10 and 20 ps, read by a DFT over whole periods after 2048 settling updates. The row takes the largest peak, with no clamp.
     - ``tests/test_model.py`` (with the integrator held the measured transfer matches ``model.transfer`` within 0.1 %, for a loop that peaks by 2.386 dB and one that does not). Model bench at every corner.
