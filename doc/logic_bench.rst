Logic bench
===========

The logic bench runs ``tayra_logic`` in Verilator under cocotb and closes its loops around ``Plant`` of the loop model. The RTL takes the place of the model's ``Integrator``, so the sequencer, both searches, the feedback counter, the integrator and the lock detector all act on a plant with the PFD's range and hold, the clipped proportional path, the sampler's sign window and the feedback clock of the divider. It is run by ``python3 -m tayra.logic_bench``, which signoff calls as the bench ``logic`` with no corners.

Plant driver
------------

``tayra/rtl_sim.py`` builds ``benches/tayra_harness.sv`` around ``tayra_logic`` from ``rtl/*.sv`` with the cocotb runner (Verilator with ``--timing``, 1 ps time scale) and runs a named cocotb test module. The harness makes the 400 MHz reference with a period of 2500 ps itself. It takes the bus, ``rst_n``, the sampler's decision and the feedback transitions of one update in one input vector, and gives every output of the logic in one output vector. The port widths are read from ``tayra_logic`` and passed to the harness as parameters. ``HarnessDriver`` in ``tayra/rtl_sim.py`` owns the plant and does the following once an update, 1 ps after each rising edge:

1. It reads the output vector, so that the plant sees ``band``, ``code``, ``pump_enable`` and ``divide`` as the logic drives them in the period after the edge.
2. It calls ``Plant.update(band, code, pump, temperature)``.
3. It writes the input vector, with the decision on ``early``, which the harness drives 20 ps after the edge, and the feedback transitions of the update, rounded to the picosecond and never reordered or merged, which the harness schedules on ``fb`` with delays.

The register bus and ``rst_n`` change at the falling edge of the reference. ``bus_read_data`` is registered, so the word read at an edge belongs to the address driven in the period before it.

The driver also takes a fixed extra delay on ``fb`` (the counter's delay for the SR-2 sweep and the routed counter's lag in slip_guard_wide), a temperature that may be a function of time (for the ramps of the model bench) and hooks that receive one record per update.

=============  ================================================================
Record field   Content
=============  ================================================================
index, time    update number and time of the reference edge (s)
band, code     logic outputs in the period after the edge
pump, divide   ``pump_enable`` and ``divide``
locked         ``locked``, ``tracking``, ``lock_lost``, ``cal_failed`` and ``gain_step``
temperature    temperature given to the plant (C)
read_address   bus address that the read word belongs to
read_data      ``bus_read_data`` after the edge
error, early   phase error at the edge as the PFD sees it (s) and the decision
frequency      oscillator frequency over the period (Hz)
=============  ================================================================

The harness stops the simulation on a transition out of order, merged with another or in the past. Transitions may lie past the end of the period (the counter's delay), and several updates' transitions may be outstanding. With one timer, one read and one write an update, cocotb's scheduler costs little, and the driver runs about 21 000 to 25 000 updates a second against 6 500 to 7 600 for the earlier Icarus driver with its several triggers an update (RTL closed around the model, a cold start and 40 000 locked updates at N = 8, three runs of each driver on this machine with a few other simulations beside them, scratch runs not kept). Both drivers gave the same samples, field by field, through 40 cold starts of the model bench's kind and through the 15 cases that the bench had then, in the same scratch runs. These rates and the comparison are from the plant that was typed in from the Blocks reference before the measured plants of the next section replaced it. On the measured plants the whole bench ran at 21 658 updates a second in the run of the Results section. The plant's arithmetic stays in Python floats.

Plant
-----

The plant is the loop model's ``Parameters`` as the model bench measured them on the schematics at a corner (see the model bench reference). The model bench writes them to ``model_parameters.json`` in its corner folder, and ``python -m tayra.plants CORNER_FOLDER...`` copies them into ``tests/cases/plant_tt.json``, ``plant_ss.json`` and ``plant_ff.json``, named by the corner's first field. Each file is a JSON object that says it is generated, names the generator's command, the corner and the run folder, and holds the parameters under ``parameters``. ``make plants`` runs ``signoff sim signoff/tayra.toml model --corner C --out build/plants/C`` at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c and then the generator.

The committed files were generated from model bench runs of the present circuits in ``/tmp/m15tt``, ``/tmp/m15ss_0p665v_125c`` and ``/tmp/m15ff_0p735v_m40c``. The ff run stopped in its logic stage, after it had written its parameters, because the RTL did not build at that moment. A later run (``/tmp/m15b_ff_0p735v_m40c``) ended normally and wrote the same file byte for byte, as did second runs at tt and ss.

``logic_bench.load_plant`` refuses a file that is missing, is not a JSON object, lacks a key or has an unknown one, or holds parameters that ``Parameters.from_dict`` refuses. The bench's ``--plant`` option names the tt file, which every case uses, and ``--plant-ss`` and ``--plant-ff`` name the files of the cases whose names end in ``_ss`` and ``_ff``. ``logic_cases.parameters`` takes the measured parameters with the divider's high fraction of (N // 2) / N. A case that needs another oscillator wraps the measured tuning: ``Stepped`` scales it (for one update, as a phase hit, in tr2_far_start and phase_hit_in_lock), ``Misleading`` moves a band while the band search counts, ``Shifted`` moves the code while the first DAC search counts, and ``Frozen`` holds one frequency while the pump is on.

=================================================  ===================  ===================  ===================
Figure                                             tt                   ss                   ff
=================================================  ===================  ===================  ===================
band and balance code for 3.2 GHz at 25 C          9, 482.8             12, 466.8            5, 485.0
mean code step over 64 codes at that balance       1.66 MHz             1.42 MHz             1.77 MHz
tuning range at 25 C (band 0 to band 15)           1.70 to 5.53 GHz     1.48 to 4.68 GHz     2.01 to 6.22 GHz
K_p, early and late                                0.206, 0.212 MHz/ps  0.196, 0.201 MHz/ps  0.208, 0.222 MHz/ps
linear range                                       398 ps               398 ps               397 ps
proportional hold (K_p over the linear range)      81.8, 84.3 MHz       77.9, 80.2 MHz       82.7, 88.2 MHz
d                                                  0.130                0.159                0.111
e_pfd                                              1.60 ps              0.89 ps              2.06 ps
sampler offset                                     2.52 ps              3.53 ps              1.50 ps
loop gain a = T K_p / f at 3.2 GHz                 0.163                0.155                0.168
=================================================  ===================  ===================  ===================

The figures are worked out from the committed files with ``tayra.model``.

Cases
-----

Every case is a cocotb test in ``tayra/logic_cases.py``. It resets the logic, writes N where it differs from the reset value of 8, and counts its own checks. Times are counted from the release of reset, and 4000 updates are the specification's 10 us. A case that raises is failed and counted as a case that could not run. A case that fails on the present RTL is listed in ``logic_bench.LISTED_MISSES`` with its reason. It still runs, its failed checks are counted apart from the failures, and the bench prints the reason on the case's line. A listed case that passes is a failure until it leaves the list.

.. list-table:: logic bench cases
   :header-rows: 1
   :widths: 20 65 15

   * - Case
     - Run and checks
     - Covers
   * - cold_start, cold_start_ss, cold_start_ff
     - On the tt, ss and ff plants, N = 6, 8 and 10 at -40 and 125 C, each from start errors of -938, -313, 313 and 938 ps (24 runs a plant). Lock within 10 us, held for two windows with no ``lock_lost``, ``divide`` equal to N, and the phase error within +-31 ps in lock.
     - SR-1, the 10 us row
   * - worse_band, worse_band_ss, worse_band_ff
     - On each plant, the better of the two bands around the target is moved two band steps away from the target while the band search counts, so that the search settles on the worse band (N = 6 and 8 at 25 C, N = 10 at -40 C). The search must end on the worse band, and the DAC search and acquisition must lock from there within 10 us and hold. A run whose target no two bands bracket at mid code is skipped and named in the figures, and at least two runs must remain.
     - DR-6
   * - range_too_slow, range_too_fast
     - Every band scaled to 0.55 (band 15 tops out at 3.04 GHz) or 2 (band 0 starts at 3.40 GHz), N = 8. ``cal_failed`` within 10 us and held, the failed state in STATUS, the pump never enabled and lock never claimed. A calibrate command clears ``cal_failed`` and the new search fails again.
     - calibration failure
   * - frequency_jump
     - Lock at N = 8, then the tuning steps up by 6 %, 2.3 times the proportional hold of 81.8 MHz. ``lock_lost`` must be set, and the relock must pass through the DAC search and not the band search, keep the band, and lock within 10 us of the jump. ``lock_lost`` stays set until a write of 1 to STATUS bit 1 clears it.
     - DR-7
   * - phase_hit_in_lock
     - Lock at N = 8 and two windows in lock, then the tuning runs at 2.5 / (2.5 + 2.9) of its frequency for one update, so every later feedback edge comes 2.9 ns later and the loop slips one edge. ``lock_lost`` must be set within three windows of the hit, with ``locked`` high until the loss. From a window before the hit to the loss the plant must have sent exactly one falling edge fewer than the updates, and the phase error must lie within +-31 ps over the half window before the loss, so the loop had settled from the hit. The relock must pass through the DAC search alone, keep the band and lock within 10 us of the hit.
     - LR-6
   * - slip_255, slip_257
     - The searches see the real tuning. While the pump is on, the oscillator sits at N f_ref (1 -+ 1/256) whatever the code and the proportional path clips at 1 fs, so every 256-update window holds 255 (or 257) feedback edges. Over 16 000 updates the gain must spend at least four windows at 2^-6 LSB, the early decisions of every whole window at that gain must number 96 to 160, lock must never be claimed, and calibration may fail only at the third time-out.
     - DR-7
   * - slip_512, slip_1024
     - As slip_257, with the oscillator at N f_ref (1 + 1/512) or (1 + 1/1024), so that the loop slips one edge in 512 or 1024 updates. The gain must spend at least four windows at 2^-6 LSB, lock must never be claimed, and calibration may fail only at the third time-out. The early decisions of each window are recorded.
     - lock claim on two windows
   * - slip_guard
     - The slipping loop of slip_255 and slip_257, one edge less and one edge more in 256 updates, with the plant's sampler offset set to 0, +2.5 and -2.5 ps, each from start errors of -938, -313, 313 and 938 ps (24 runs), for 16 000 updates. Every run must have three acquisitions, each with at least two slips and four turns of the decision while the integrator is enabled, the gain must never step down, and lock must never be claimed. At least one slip must turn its decision one update before the integrator sees the count that shows it (``decision_leads``), so that the guard's reach is tried.
     - LR-5
   * - slip_guard_wide
     - As slip_guard with offsets of +25 and -25 ps (16 runs), and at 0 ps with every feedback transition 70 ps late on the way to the counter, the routed counter's lag behind ``clk`` at the slow Liberty (8 runs). At least one slip must turn its decision more than one update before its count.
     - LR-5, beyond the reach
   * - acquisition_timeout
     - N = 8. The searches see the real tuning, and while the pump is on the oscillator sits at N f_ref (1 + 1/200) whatever the code, with the proportional path clipped at 1 fs, so no acquisition can lock. Lock is never claimed and ``lock_lost`` is never set. There are exactly three acquisitions, each starting at gain step 0 and ending 1536 +- 2 updates after the integrator's enable at the end of the 128-update hold. The first two time-outs lead to the DAC search and not the band search, with ``cal_failed`` low. The third leads to state 7 alone, with ``cal_failed`` held, read in STATUS bit 2, and the pump off. The band stays put, and STATUS bit 3 reads 0 before the first time-out, 1 at every read after it, and 0 after a write of 1.
     - acquisition time-out
   * - small_step
     - Lock at N = 8, then the tuning steps up by the ratio that 4 DAC codes give at the locked band and code, and back down, each held for eight windows. Lock must hold with no ``lock_lost``, and the phase error must stay within +-31 ps through both steps.
     - lock in a small step
   * - counter_delay
     - Lock at N = 8 with an extra delay on ``fb`` of 0 to 2188 ps in eight steps of T/8 rounded to the picosecond, and at 1249 and 1251 ps, then six windows with COUNT on the bus. At every delay lock holds with no ``lock_lost``. Where the counted falling edge stays more than 5 ps from the sampling edge at every update, every window reads 256. Where it comes within 5 ps, every window reads 255 to 257 and the running sum of (count - 256) over the five windows after the claim stays within -1 to +1. At 1249, 1250 and 1251 ps the edge must come within the 5 ps.
     - SR-2
   * - lock_after_gain_change
     - Lock at N = 8. The claim comes at least two windows after ``gain_step`` first reached 4, ``gain_step`` is 4 through the two windows before it, each of them holds 96 to 160 early decisions, and the phase error stays within +-31 ps after the claim.
     - SR-4
   * - decision_sign
     - Lock at N = 8, then a gain floor of 1 LSB and the sampler's decision held late, then early, for 11 updates each. After the synchroniser's two updates the code must move by one LSB an update on average in the direction that corrects the decision (late raises it), never the other way.
     - DR-1
   * - registers
     - Reset words (GAIN reads 0x0004), read-back of every writable field (DIVIDE 6 to 10 and three refused values, GAIN 0 to 4 and the refused values 5, 7 and 0xC, MANUAL with the override on and off, with band and code driven and the manual state in STATUS), and COMMAND reading 0. STATUS bits 15 to 8 and 2 to 0 and CODE are compared with the outputs at every update through a calibration and lock, and the ``tracking`` pin with ``locked`` and a gain step other than 4. The relock command passes through the DAC search only, and a gain floor of 1 holds ``gain_step`` at 1 with no lock.
     - register map
   * - tr1_segment_middle
     - N = 8 at 25 C. ``boundary_target`` finds the band that the band search ends in and one of its 64-code segment boundaries, where the middle of either segment lies 32 codes from the balance, and the tuning is scaled so that N f_ref falls on that boundary. Of all such boundaries it takes the scale nearest 1. Starts from -938 and +938 ps. The search must end in that band, and the loop must lock within 10 us and hold for two windows. The code that the DAC search hands over (the ``code`` output where STATUS first reads state 4 after state 3), its distance from the balance in LSB and as a frequency error, and the lock time are recorded.
     - TR-1
   * - tr2_far_start
     - N = 6 at 25 C, where 50 codes are 58.1 MHz above the balance and 64.0 MHz below it on the tt plant, inside the proportional hold of 81.8 and 84.3 MHz, which the case checks. ``Shifted`` reads the tuning 50 codes off while the first DAC search counts, so that the search hands over a code about 50 codes above or below the balance, each from eight start errors of -2188 to 2188 ps (16 runs). Eight updates after the integrator's enable the tuning runs at 2.5 / (2.5 + 2.9) = 0.463 of its frequency for one update, so every later feedback edge comes about 2.9 ns later, past the PFD's wrap, and the loop slips one feedback edge. Every run must lock within 10 us of reset and hold for two windows, and the feedback count must rise by other than one within the first 20 updates after the enable. Every step-down of ``gain_step`` must come four updates after a reversal of the plant's decision (two synchroniser flops, the update that sees the reversal and the update that confirms it), and that reversal must count under the slip rule (``ruled_reversals``): the integrator sees the count of the update before each decision, so the number of falling feedback edges must have been exactly one at each of the 64 updates before the reversal's update and at that update itself, and at every update since the reversal before it, or since the pump was enabled, and the reversal before it must not have been blocked. At the first step-down the code may move by 1 LSB at most, where a midpoint jump with the handed code would move it half way back. For each sign at least one run must have a reversal that the rule blocks within 64 updates of the hit. The gain step and the code's distance from the balance at each step-down, the blocked reversals, the phase errors around the hit and the lock time are recorded.
     - TR-2
   * - tr2_beyond_hold
     - The first form of tr2_far_start, at N = 10, where 50 codes are 104.8 MHz above the balance and 96.2 MHz below it, beyond the proportional hold, which the case checks. The same handover from the same 16 start errors, with no hit. A slip is an update at which the plant's phase error jumps by more than half a period. Every run must lock within 10 us, no step-down may come within 60 updates after a slip (the logic's 64 slip-free updates less the counter's synchroniser), and at least one run must slip in the first 20 updates after the 128-update hold. At each step-down the gain step, the code's distance from the balance, the updates since the last slip and since the last update with other than one falling feedback edge, and the slip rule's verdict on the reversal four updates before are recorded.
     - TR-2
   * - tr5_top_band_short
     - N = 10 at 25 C, with the tuning scaled so that band 15 at code 1023 runs 0.3 % short of 4.0 GHz. ``cal_failed`` must be raised within 16 000 updates and held with the pump off from then on, STATUS must read state 7 with bit 2 set, the search must end on band 15, and lock must never be claimed.
     - TR-5
   * - sp1_frequency_step
     - Lock at N = 8 and two windows in lock, then the tuning steps up by 1 %. Windows are run until the tracking bit (STATUS bit 11) has been set and cleared, at most 16, and then two more. ``locked`` must stay high at every update, ``lock_lost`` low, and the DAC search must not run. The tracking bit must be set and then read clear at every later read, and the mean code over the last window must lie within 2 codes of the new balance. The ``tracking`` pin must be set at some update, equal ``locked`` with a gain step other than 4 at every update, and read in the STATUS bit one update later. The time from the step to the tracking bit's clearing, the updates with the pin set, the peak phase error with the pin set and with ``locked`` high and the pin clear, and the gain steps passed are recorded.
     - SP-1, LR-7

The slip cases were written to catch a lock detector that accepts 255 to 257 edges in acquisition, and so was the time-out case, whose loop slips one edge in 200 updates. On the present RTL the gain stays at 1 LSB in slip_255 and slip_257 and reaches 1/4 LSB at most in slip_512 and slip_1024, so they no longer try the lock window (see Results). slip_guard and slip_guard_wide use the same loop to try the slip guard itself.

Beyond the proportional hold the sampler reads the wrong sign for about half of each slip cycle, so no bang-bang integrator can pull in, and the design relies on the DAC search to leave a residual inside the hold (see the architecture, Loop equations, and design-review finding DR-6). tr2_beyond_hold is kept as a listed miss to show that limit. On the plant of the design review, at 0.88 MHz a code, 50 codes lay inside the hold, and tr2_far_start tests the rule of TR-2 where they do so on the measured tt plant, at N = 6.

Reset test
----------

``tayra.reset_test`` compiles ``tests/cases/tb_reset.sv`` with ``rtl/*.sv`` in Icarus (``-g2012``) and counts the output bits of ``tayra_logic`` that were ever unknown. The testbench holds ``rst_n`` low for 4 reference cycles and then runs a fixed 8000 reference cycles. Every output is sampled at its full width a quarter period after each rising edge of the reference, in reset as well. The bus rests on STATUS, so that the state field is read for every cycle, and the other six registers are read in turn during the bias count, in lock, in the failed state and in the manual state.

A behavioural plant closes the loop. It turns ``band``, ``code`` and ``divide`` into a square wave on ``fb``, with bands 6.3 % apart around 3.248 GHz at band 8 and a DAC span of +-14 % about mid code. While ``pump_enable`` is high, the frequency is raised by 0.15 times the phase error in reference periods, clipped at 0.23 periods. ``early`` is ``fb`` sampled at the rising edge of the reference and driven 20 ps later. The plant keeps the last known value of an output that turns unknown, so that the loop keeps running and the unknown bits are still counted.

The states are reached as below. The first cycle in each state is from ``python -m tayra.reset_test`` on the present RTL, with the ``tracking`` output among those sampled.

=============  ============================================================================================  ===========
State          Reached by                                                                                    First cycle
=============  ============================================================================================  ===========
reset          release of ``rst_n``                                                                          0
bias           the next reference edge                                                                       1
band_search    end of the bias count                                                                         201
dac_search     end of the band search (band 8)                                                               478
acquisition    end of the DAC search                                                                         1529
lock           the plant at its nominal tuning                                                               2253
lost           a 6 % frequency step about 300 cycles into lock, beyond the clipped proportional path         3021
cal_failed     the tuning scaled to 0.5 and a calibrate command, the DAC search failing at code 1023          4630
manual         a MANUAL write with bit 15 set (band 9, code 600)                                             4662
=============  ============================================================================================  ===========

Clearing the override starts a new calibration at the nominal tuning, and the rest of the run passes through the searches and acquisition to lock again.

The testbench prints the lines below, and ``tayra.reset_test`` reads every one of them.

===========================================  ====================================================================
Line                                         Content
===========================================  ====================================================================
cycles N                                     reference cycles after reset
reset_cycles N                               samples taken in reset
state NAME CYCLE                             first cycle in each state, or ``never``
read REGISTER N                              cycles whose read word belongs to each register
unknown OUTPUT WIDTH BITS SAMPLES FIRST      bits ever unknown, samples with an unknown bit, first such cycle (0 in reset) or ``none``
unknown_bits N                               sum of the unknown bits
===========================================  ====================================================================

A line that cannot be read fails the test, and so does a missing or repeated line, a width that differs from the port in ``rtl/tayra_logic.sv``, fewer than 1000 cycles, reads that do not add up to the cycles, or a total that differs from its lines. ``reset_test.run`` raises when a state was never reached or a register never read, which the bench reports as a reset test that could not run, and otherwise returns the unknown bits as ``unknown_outputs``. ``reset_test.measure`` returns the whole report. The test takes about 4 s.

``tests/test_reset_test.py`` plants three faults on copies of the RTL. The feedback counter's fault is the patch ``tests/cases/freq_count_no_reset.patch``, applied with ``patch -p1``, which removes the reset of ``fb_count`` and ``fb_gray``.

===================================  ===================================================================================
Fault                                Result
===================================  ===================================================================================
``band`` not driven                  8 unknown bits (``band`` and STATUS[15:12]), every state reached
``divide`` not reset                 8 unknown bits (``divide`` and DIVIDE[3:0]), every state reached
feedback counter not reset           30 unknown bits: ``band`` from cycle 270, ``bus_read_data`` (16 bits) from 271 and ``code`` from 740. The logic stays in the DAC search, so acquisition, lock, lost, cal_failed and manual are never reached.
===================================  ===================================================================================

Figures
-------

The bench prints one line for each case (``case NAME: pass, N checks`` or the failed checks), the plant driver's rate and these figures:

===============  ==========================================================================================================================
Figure           Meaning
===============  ==========================================================================================================================
failures         failed checks over the cases that are not listed misses; a case that failed outside its checks, and a listed case that passes, count as one each
listed_misses    listed cases that failed, counted apart from the failures
cases            cases run
unknown_outputs  unknown output bits of ``tayra_logic`` in the Icarus reset test (``tayra.reset_test``)
===============  ==========================================================================================================================

The bench exits non-zero when the RTL does not build, cocotb leaves no results, a case does not run or raises, or the reset test cannot run.

Results
-------

The run of ``signoff sim signoff/tayra.toml logic`` on the present RTL, an RTL simulation of the logic with the model's plants, gave the figures below. Every figure in this section is from that run unless another run is named. 20 of the 27 cases passed, and the seven listed misses failed as listed. The bench took 75 s, within the architecture's budget of 3 minutes for the logic bench.

=============================  ===========================================================
Figure                         Value
=============================  ===========================================================
failures                       0
listed_misses                  7
cases                          27
unknown_outputs                0
checks                         952, of which 36 failed in the listed misses
updates simulated              1 288 347
plant driver rate              21 658 updates a second (1 288 347 updates in 59.5 s)
wall time                      75 s for the bench, with the RTL build and the reset test
cold-start lock                5.56 to 5.82 us (tt), 5.5375 to 5.7575 us (ss), 5.57 to 5.8225 us (ff), 24 runs each
lock from the worse band       5.5675 to 5.6675 us over 7 runs, residual 1.78 to 4.16 % at mid code
``cal_failed`` after reset     4.46 us (too slow), 4.6325 us (too fast)
``lock_lost`` after the jump   513 updates, relock 5.6225 us after the jump
phase hit in lock              one feedback edge lost, ``lock_lost`` 512 updates after the hit, phase error 3.3 ps at most in the half window before the loss, relock 5.755 us after the hit
phase error after the claim    3.35 ps worst (lock_after_gain_change), claim 514 updates after the gain reached step 4
acquisition time-outs          3, each 1536 updates after the enable, all at gain step 0, ``cal_failed`` at 21.5575 us
slip guard                     no step-down in the 24 runs of slip_guard, decision leads of -1, 0 and 1 update
small step                     6.40 MHz, phase error 31.0 ps worst (to 0.1 ps), code moved -3 and +3 LSB, first windows 252 and 2 early
counter delay windows          256 in every window at every delay that locked (0 to 2188 ps in steps of T/8, except 1250 ps), counted edge at least 308 ps from the sampling edge
tr1_segment_middle             tuning scaled by -1.467 %, code 511 handed over in band 9 (-1 LSB, -0.136 %), lock at 5.6075 us
tr5_top_band_short             tuning scaled by -27.83 %, ``cal_failed`` at 4.46 us with no acquisition
sp1_frequency_step             balance from code 569.55 to 547.63 of band 8, tracking bit set 259 updates after the step and cleared at 556 (1.39 us), ``tracking`` pin set for 297 updates from update 258, gain steps 4, 2, 3 and 4, phase error 150.4 ps peak (122.1 ps with the pin set, 150.4 ps with ``locked`` high and the pin clear), code settled at 547.52
=============================  ===========================================================

Lock times are counted in reference periods of 2.5 ns and are given to 0.01 us, or to 0.0001 us where the time does not fall on a hundredth. The worse-band runs at N = 10 and -40 C at ss and at N = 6 and 25 C at ff were skipped, since their targets lie beyond the bands at mid code.

small_step left the listed misses in this run. It passes with its worst phase error on the case's limit of 31 ps, on the model whose sampler offset reads a feedback edge up to the offset after the reference edge as early. The bench's earlier run on the model of the opposite sign (``signoff sim`` in ``/tmp/lb16b``, the committed RTL of that time) missed it at 31.88 ps.

In sp1_frequency_step the gain gears up 256 one-sided decisions after the step, so for the first 258 updates (0.645 us) ``locked`` is high with ``tracking`` low while the proportional path holds the step, and the phase error reaches 150.4 ps there. ``tracking`` marks the 297 updates after that, in which the error reaches 122.1 ps.

TR-2 cases
~~~~~~~~~~

In tr2_far_start every one of the 16 runs locked, in 5.8125 to 6.005 us, and held, and the case passed its 228 checks. The 128-update hold pulls every start onto the static phase error of its offset (-302 or -260 ps above the balance and +300 or +283 ps below it at the enable), so the eight start errors of each sign gave two courses, which differ in the handed code. The runs of one course differ in their lock times alone. The PFD's error stood at its limit of 2500 ps at the update after the hit and came back at +289 or +307 ps (above) or +502 or +511 ps (below). The count rose by other than one at updates 9, 10 and 11 after the enable. The rule blocked or skipped every turn of the decision in the 80 updates after the hit, and the reversal at update 9 above the balance, which the hit turned, was dropped unconfirmed or skipped. Every step-down came four updates after a reversal that the rule counts, the first of them 96 to 102 updates after the enable. At the first step-down the code moved by 0 or -1 LSB, where a midpoint jump with the handed code would have moved it by 20.5 to 29.5 LSB.

.. list-table:: step-downs in tr2_far_start (updates after the enable, code minus balance in LSB)
   :header-rows: 1

   * - Offset and start errors
     - Handed code
     - To 1/4 LSB
     - To 1/16 LSB
     - To 2^-5 LSB
     - To 2^-6 LSB
     - Lock
   * - +50 codes, +312, +1562 and +2188 ps
     - +53.5
     - 96, -5.5
     - 125, -2.5
     - 131, -0.5
     - 154, -0.5
     - 5.8125 to 5.985 us
   * - +50 codes, the other five
     - +46.5
     - 102, +4.5
     - 133, +2.5
     - 139, +0.5
     - 162, -0.5
     - 5.8325 to 6.005 us
   * - -50 codes, -1562 ps
     - -46.5
     - 96, -5.5
     - 125, -2.5
     - 131, -0.5
     - 154, -0.5
     - 5.985 us
   * - -50 codes, the other seven
     - -49.5
     - 99, -5.5
     - 128, -2.5
     - 134, -0.5
     - 157, -0.5
     - 5.82 to 5.9925 us

In tr2_beyond_hold four of the 16 runs locked, one from above the balance (5.8925 us) and three from below (5.8425, 5.8425 and 6.9875 us). In the other twelve the loop kept slipping, 33 to 144 updates apart over the first six slips after the enable, and the code ran further off, to +137 to +143 codes and -85 to -133 codes 1400 updates after the enable. In three runs from below, one of which locked later, the gain stepped down to 1/4 LSB four or five updates after a PFD wrap, 11 to 20 updates after the enable and 56.8 to 65.8 codes from the balance. At each of these step-downs the last update with other than one falling feedback edge lay 151 to 156 updates back, in the DAC search, whose restart clears the slip guard's skip. The run from above whose slip the count showed in the hold, which stepped down 14 updates after the enable before the slip guard took irregular counts in, no longer steps down there. The case missed 15 of its 54 checks, twelve for no lock within 10 us and three for these step-downs.

Slip guard
~~~~~~~~~~

In slip_guard each run slipped 5 or 6 times in each of its three acquisitions and turned its decision 12 times, the gain stayed at 1 LSB throughout, and lock was never claimed. The decisions led the counts that showed their slips by 1 update at -2.5 ps with one edge less, from start errors of 313 and 938 ps, by -1 update at +2.5 ps with one edge less from -938 ps, and by 0 in the other runs. The same case on the earlier integrator, whose skip only a blocked reversal set, missed 22 of its 97 checks, with up to seven step-downs in a run (``python3 -m tayra.logic_bench --case slip_guard`` on a copy of the repository with that integrator).

In slip_guard_wide the decisions led their counts by 2 or 3 updates at -25 ps with one edge less and at +25 ps with one edge more. Every one of those eight runs stepped the gain down once a slip until the final step, which each of its acquisitions reached, 12 step-downs a run. In the other direction the counts led by 2 or 3 updates and nothing stepped down. With the counted edges 70 ps late and no offset, the four runs with one edge more stepped down 12 times each and the four with one edge less not at all. The leads of those eight runs read 0, since ``decision_leads`` takes the plant's edges before the delay. Lock was never claimed.

Listed misses
~~~~~~~~~~~~~

The reasons below are those of ``logic_bench.LISTED_MISSES``, which the bench prints on each case's line.

.. list-table:: listed misses
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Reason
   * - slip_255, slip_257
     - The slip guard blocks the decision's turns at the count and at the PFD's wrap of each slip, so the gain stays at 1 LSB and the lock window is never tried.
   * - slip_512, slip_1024
     - The slip guard blocks the decision's turns at the count and at the PFD's wrap of each slip, and only the first turn of an acquisition, whose slip the count has not shown since the restart, steps the gain down, so the gain reaches 1/4 LSB at most and the lock window is never tried.
   * - slip_guard_wide
     - At a sampler offset of +-25 ps, and at 0 ps with the counted edges 70 ps late as in the routed counter at the slow corner, the decision turns two or more updates before the count shows its slip (9.8 ps an update at one edge in 256), beyond the slip guard's reach of one update, so every slip in that direction steps the gain down once and each acquisition reaches the final step.
   * - counter_delay
     - With the counted edge on the sampling edge the count rises by 0 and 2 in turn, so no reversal counts, the gain stays at 1 LSB and lock is never claimed.
   * - tr2_beyond_hold
     - At N = 10, 50 codes are 104.8 MHz above and 96.2 MHz below the balance, beyond the proportional path's hold of 81.8 and 84.3 MHz, so most starts slip on without lock, and a reversal at the PFD's wrap still steps the gain down where the count showed its slip during the DAC search, whose restart clears the slip guard's skip.

The highest gain steps of the three acquisitions were 0, 0 and 0 in slip_255 and slip_257, 0, 0 and 1 in slip_512, and 0, 1 and 1 in slip_1024. Each case timed out three times and never claimed lock, and none reached the final gain, so each missed its check of four windows there, and slip_255 and slip_257 also their check on balanced windows. The gain of acquisition_timeout stayed at 1 LSB (highest steps 0, 0 and 0), and the case passes.

``tests/cases/tb_lock_detect.sv`` still tries acquisition with 255 and 257 edges a window, since no slip case reaches the final gain. The sign-off's logic fault is ``tests/faults/logic_tracked_window.patch``, a deliberate test bug that judges every window in lock on its decisions, also while the gain is geared up. Applied with ``patch -p1`` to a copy of the repository with the present RTL, it failed sp1_frequency_step on 4 of its 11 checks (``locked`` dropped for 769 updates, ``lock_lost`` set, the DAC search ran again and the code settled at 645.5 against a balance of 547.6), with failures = 4 and every other case as in the table above (``python3 -m tayra.logic_bench`` on that copy).

In counter_delay no lock came within 10 us at 1249, 1250 and 1251 ps. Every other delay read 256 in every window. The other checks of the listed cases passed.

Limits
------

An event-driven simulator has no metastability, so the counter delay case shows the event order only. When the counted falling edge lands on the reference edge that samples the count (a delay near T/2 for N = 8), the order of the two events in the simulator decides which window gets the edge. This stands for a sample inside the flops' aperture, where silicon can give the edge to either window as well. Whether a window boundary meets such an update depends on the limit cycle's phase at that moment, so which of the delays near 1250 ps reads 255 or 257 changes from one version of the logic to the next.

The plants are the nominal schematics at each corner, with no mismatch, so the worse-band cases lead the search onto the worse band by moving the better one while the search counts rather than through a spread of the bands.
