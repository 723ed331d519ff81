Model bench
===========

The model bench measures the blocks that set the loop model's parameters at one corner, builds ``model.Parameters`` from them, and then runs the model with the RTL of ``tayra_logic`` through cocotb and Verilator. ``tayra/model_bench.py`` is the bench's command (``[[bench]] model`` in ``signoff/tayra.toml``, run as ``python3 -m tayra.bench model``). Every deck includes the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and runs in ``$SIGNOFF_DIR``. The bench writes the parameters to ``model_parameters.json`` there for the log. Every figure of the bench comes from the model, with parameters from the schematics on the ASAP7 models at the same corner.

The bench runs at the divide ratio N given by the environment variable ``TAYRA_DIVIDE`` (``parameters.divide_ratio``, a whole number from 6 to 10, 8 when unset) and prints it as ``divide``. The DAC, temperature and proportional runs take the band nearest N f_ref, and ``a``, the peaking runs and ``f0_ghz`` take f_0 = N f_ref. The cold starts, worse-band starts, ramps and limit cycles run at every N from 6 to 10 whatever the ratio.

Block runs
----------

The block runs are in ``tayra/parameters.py``. The oscillator decks hold the bias, the DAC, the transconductor with both inputs at ``v_cm``, the pump with its switches off as the load of ``i_cp``, and the oscillator, loaded by the divider at N = 8 with the sampler on its output, and by the output buffer into 30 fF. The sampler's output also drives an ``adc_bridge`` like the integrator's input bridge in the core. Static bits come from kit tie cells. Stepped bits come from piecewise-linear sources with 20 ps edges through 200 Ohm and a kit buffer, with the wire load on each bit. In the band and DAC runs the code bits come from sources through kit buffers and hold code 0 at the operating point and the run's first code from 25 ps on (``CODE_START``). The temperature runs take their code from tie cells, because with kit buffers no operating point was found at ss and -40 C in band 15 (``doc/failures/model-temperature-operating-point.rst``), and their factors are ratios of those runs alone. The ring starts from ``ring1`` low and the divider from a cleared count (``.ic``), and every other node from the operating point. Each step of a stepped run lasts 1.7 ns, and the first starts after 1 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Length
     - Gives
   * - ``bands0`` to ``bands3``
     - band bits stepped through four adjacent bands every 1.7 ns (0 to 3, 4 to 7, 8 to 11, 12 to 15), code 512
     - 7.8 ns each, 4 ps steps
     - the band ratios
   * - ``dac_fine``
     - on the band nearest N f_ref, code 0 and then each of the five fine bits alone (codes 1, 2, 4, 8 and 16), 6 codes
     - 11.2 ns, 4 ps steps
     - the steps of the fine bits
   * - ``dac_anchors0`` to ``dac_anchors5``
     - on the same band, the 64 anchor codes 32k and 32k + 31, every sixth of them in each part (11 or 10 codes)
     - 19.7 or 18.0 ns, 4 ps steps
     - f_zero, the DAC curve at the anchors, the steps of the coarse bits and the oscillator gain in Hz/A
   * - ``temperature_m40``, ``temperature_25``, ``temperature_125``
     - the same band at code 512, at -40, 25 and 125 C
     - 2.7 ns each, 4 ps steps
     - the temperature factors
   * - ``sampler``
     - the sampler behind two kit buffers, feedback swept from -16 to +16 ps against the reference, one decision an update
     - 19 updates, 1 ps steps
     - the sampler's offset
   * - ``pump_start``
     - the bias and the pump with the reference running
     - 24 reference cycles, 4 ps steps
     - the levels of the pump reference's filter that start the proportional run
   * - ``proportional``
     - ``Runs.proportional`` on the same band at code 512, one phase error an update
     - 10 updates, 4 ps steps
     - kp_early, kp_late, e_pfd, the linear range and d

Each step of the band and DAC runs is read from 0.35 ns after its start to its end. The window of 1.35 ns holds two rising edges of the oscillator down to 1.5 GHz, which a DAC with its bits reversed reaches in band 0. The frequency of a step is the number of whole cycles between the first and the last rising crossing in that window, over the time between them. With about 3 to 7 cycles a step, a frequency is resolved to about 0.05 %, which is finer than a count of 64 reference cycles in the band search but coarser than the DAC's least significant bits (0.03 % each). The control diode's drain current is therefore averaged over the same windows.

The DAC curve is measured at the anchor codes, both ends of every 32-code segment, and not summed from single bits, because a sum of single bits overstates mid codes and the frequency is not a line in the control current (``doc/failures/model-dac-superposition.rst``). The model's F(C) is exact at the 64 anchors (``parameters.tuning_from``). Between two anchors it follows the shape of the superposed bits, scaled to the two measured ends, so that a carry into the coarse units and a DAC with its bits in the wrong order still show in F(C). The step of each fine bit is its change of control current in the ``dac_fine`` run times the oscillator gain at code 0. The steps of the coarse bits are read at their own anchors (codes 32, 64, 128, 256 and 512). The fine run and the three anchor runs are made side by side, each in a folder of its own, and the transconductor's idle current is the mean over the four.

The proportional run holds the bias, the PFD, ``srctl``, the pump, ``srfilt``, the transconductor, the DAC and the oscillator with its output buffer. The reference and the feedback come from sources through kit buffers, with phase errors of 0, 0, +-50, +-100, +-200 and +-400 ps, one an update. It runs with gear integration at a maximum step of 4 ps (``PROPORTIONAL_STEP``), and the pump reference's filter starts where the ``pump_start`` run left it. The path works in current, and the code only sets the control node's bias, so the run takes code 512 and goes beside the DAC runs. The transconductor's current is converted to frequency with the oscillator gain in Hz/A at the preset, the code nearest N f_ref on the model's tuning (``parameters.proportional_path``), the slope of a least-squares line of frequency against control current through the anchors within 128 codes of it (``parameters.local_gain``). The two anchors of one segment alone read 7.5 GHz/mA at tt where the segments around them read 6.2 to 6.5 GHz/mA (``signoff sim`` of the loop bench in ``/tmp/new_tt3``, schematic), because the control current read in a stepped run carries a few uA of error from the DAC's switching.

The oscillator decks run as the core does in the loop bench, because the way ngspice integrates and steps moves the ring by a few MHz, which is more than the DAC's steps (``doc/failures/model-oscillator-deck-level.rst``). They use gear integration in place of the header's trapezoidal rule. The ``adc_bridge`` on the sampler's output makes ngspice take shorter steps after each edge, as the integrator's event-driven instances make it do in the core. The code's step from 0 at 25 ps charges the DAC's gate filter as the integrator's bridges do in the core, and that charge holds for microseconds. Traced by runs of the schematic at tt on band 8 (``/tmp/level``), the decks read within 0.1 MHz of the whole core with the pump off at codes 256, 567 and 768. The core at a 1 ps maximum step runs 5.1 MHz above the core at 4 ps, so the agreement holds only while the core and the decks keep the same step control.

The temperature is set inside each deck by a ``.temp`` line after the header, because the last ``.temp`` of a deck wins and an ``.options temp`` after the header's ``.temp`` is ignored. Each run records the value of ``temper`` in a behavioural source on a node of its own and fails unless that reads the temperature asked for. The factors are the frequencies at -40, 25 and 125 C over the one at the corner's own temperature.

The sampler's offset is the mean of the two feedback offsets at the flop's ports between which the decision changes, so it is resolved to 1 ps within +-8 ps. The offsets alternate in sign, so that no decision follows one of its own kind. A sweep that never changes its decision, or changes it more than once, fails the run.

The maximum step of 4 ps keeps 42 steps in a cycle of the fastest band at tt. It was checked once against a 1 ps maximum step on an earlier ``bands`` deck at tt, with trapezoidal integration and steps of 1.5 ns: the 4 ps run read every band 0.01 to 0.13 % slower, the band ratios to the DAC's band moved by 0.09 % at most, and the run took 76 s against 312 s. That check was not repeated on the present decks. The 4 ps step is kept because the loop bench runs the core at 4 ps too, and the core at a 1 ps step runs 5.1 MHz above the core at 4 ps, so the decks and the core must share the step. The sampler's run keeps a 1 ps step, since it resolves offsets of 1 ps.

Runs side by side
-----------------

Every ngspice run has a folder of its own and one thread. The four band runs, the pump reference and the sampler start together. Once the bands are known, the fine DAC run, the six anchor parts, the three temperature runs and the proportional run start on the band nearest N f_ref. The loop bench makes the same runs in the same way, so that its model is this bench's model (``tayra/loop.py``). The bench prints its stage with the minutes since it began on standard error and in ``progress.log``, and ``make model`` shows those lines as they come.

Cold start and temperature ramps
--------------------------------

``tayra/model_cocotb.py`` holds the cocotb tests. ``benches/tayra_harness.sv`` wraps ``tayra_logic`` for them. It makes the 400 MHz clock itself and takes the bus, the sampler's decision and the feedback's transitions of one update in one input vector, and it gives every output of the logic in one output vector. ``HarnessDriver`` in ``tayra/rtl_sim.py`` waits for one timer an update, 1 ps after the rising edge, reads the output vector, calls ``Plant.update`` and writes the input vector. Verilator builds the harness once, and one run for each N from 6 to 10 goes side by side on that build, each in its own folder. Each cold start resets the logic, writes N into the divide register during the bias wait, and runs until ``locked`` is asserted or for 8000 updates (20 us). The time to lock counts from the release of ``rst_n``. The feedback's high time is floor(N/2)/N of its period, which is the divider's design rule.

The lock detector can claim lock on a slow slip, so a claim is only the logic's word. After the claim every cold start and worse-band start runs on for 100 updates (``HOLD_UPDATES``), and its plant (``model_cocotb.WatchedPlant``) records each update's phase error and the feedback rises that lie nearest that update's reference edge. A rise is counted at its nearest edge, not in the period that starts at the edge, because in lock the error crosses zero and a period would then hold two rises and the next none. The start counts as locked at its claim only if in every one of the 100 updates the error stays within 31 ps, the ramp row's limit, and exactly one rise is counted (``model_bench.lock_time``). Any other start reads 20 us. ``unheld_claims`` counts the claims that this rule turned into misses, and the bench prints the errors and rise counts of each. The hold adds nothing to the time to lock. The ramps keep the claim of their own start, since their phase error is read through both ramps.

.. list-table::
   :header-rows: 1

   * - Test
     - Cases, at each N from 6 to 10
     - Figure
   * - ``cold_starts``
     - at -40 and 125 C, start errors of -0.375, -0.125, 0.125 and 0.375 T (40 cases a corner)
     - ``lock_us``, the worst time to lock over these and the worse-band starts. A start that never claims lock, or whose claim does not hold, reads 20 us. ``never_locked`` counts the first kind and ``unheld_claims`` the second.
   * - ``worse_band_starts``
     - at -40 and 125 C, start error -0.125 T, with the band search led onto the worse of the two bands that bracket N f_ref (10 cases a corner)
     - ``worse_band_lock_us``, ``worse_band_misses``, the starts whose search did not end on the worse band, and ``worse_band_unbracketed``, the starts at an N f_ref that no two bands bracket at mid code, which run unforced
   * - ``temperature_ramps``
     - cold start at -40 C, 1024 updates in lock, then -40 to 125 C in 1 ms and back in 1 ms (5 ramps a corner)
     - ``ramp_error_ps``, the largest phase error through both ramps at every N, and ``band_changes``, counted on the logic's ``band`` output. A ramp whose start does not lock is not run and reads one reference period (2500 ps).

During a worse-band start the better of the two bracketing bands reads two band steps away from the target while the status register shows the band search, as in the logic bench's case ``worse_band``, so the search ends on the other band, and the DAC search, acquisition and lock must then work from there. During the ramps the tuning follows the temperature through the factors of the block runs, interpolated linearly between -40, 25 and 125 C. The bench prints the driver's rate, the slowest of the five ramps in updates a second (``updates_per_s``).

Every start and ramp also records the longest run of one-sided decisions at the final gain step (2^-6 LSB), which covers the first run after the last step-down and, on the ramps, the drift that the code must follow. The limit cycles record theirs too. ``longest_run_n6`` to ``longest_run_n10`` give the longest over each N's starts, ramp and limit cycles, and ``longest_run`` the longest of all, beside ``gear_run``, the run of one-sided decisions after which the integrator gears K_i up to 1/16 LSB (design-review finding SP-2). ``gear_ups_in_lock`` counts the gear-ups in the ramps' locked updates and in the limit cycles, which must stay 0 on a healthy loop. The sampler's decision hysteresis is not in the model yet (``signoff/pending``, ``sampler_offset_stimulus``), so these runs leave it out.

Loop figures
------------

``a`` is T K_p / f_0 at f_0 = N f_ref with the mean of the two gains, and ``a_early`` and ``a_late`` take each gain alone.

``peaking_db`` is measured on the sign-off model with the logic's integrator (``model.jitter_transfer``, Loop model reference), at N, on the band whose balance code for N f_ref lies nearest code 512, at that code, at the corner's temperature and at the final gain step. The reference's phase is modulated by a sinusoid at 21 frequencies (0.2, 0.5, 1 to 5 in steps of 0.5, 6 to 10 in steps of 1, 12, 15, 20, 30 and 50 MHz), which cover the integral path's zero near 3 to 4 MHz and the 10 MHz bandwidth, each in a run of its own of 2048 settling updates and 4000 read ones. The integral path's gain depends on the size of the error, so the runs are made at amplitudes of 1, 2, 5, 10 and 20 ps. The bench prints the transfer in dB at every frequency and amplitude, each amplitude's peak and gear-ups, and then ``peaking_db``, the largest of the peaks with no clamp at 0 dB, with the amplitude (``peaking_amplitude_ps``) and frequency (``peaking_mhz``) where it came. The 105 runs take a few seconds (``peaking_run_s``).

The limit cycle is run at the final gain step 4 (2^-6 LSB), with the gear-up on, for 8192 updates after 2048 (``model.limit_cycle``), at the lowest and the highest balance code over every N from 6 to 10 and every band that reaches N f_ref at least 16 codes inside the DAC's rails, which are the two ends of the DAC. Closer to a rail the accumulator's clamp stops the limit cycle. ``lc_rms_ps`` and ``lc_tone_dbc`` are the larger of the two.

Results
-------

The clean-clone sign-off of commit 1a75667 (``.ci/run``, SIGNOFF OPEN) ran the bench at every corner beside every other bench. Its figures are below, from the model with parameters from the schematics and, for the starts and ramps, the logic's RTL.

.. list-table:: model bench in the clean-clone sign-off of 1a75667
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - a
     - 0.163
     - 0.155
     - 0.168
   * - lock_us, worst of 40 cold starts and 10 worse-band starts (none failed to lock)
     - 6.57 (N = 6, 125 C)
     - 6.32 (N = 7, 125 C, worse band)
     - 6.27 (N = 10, -40 C, worse band)
   * - worse-band starts led onto the worse band, and their largest residual at mid code
     - 10 of 10, 4.26 %
     - 8 of 10, 6.20 %
     - 7 of 10, 3.52 %
   * - ramp_error_ps, worst over N = 6 to 10, and band_changes
     - 6.86, 0
     - 12.59, 0
     - 13.95, 0
   * - peaking_db
     - 0
     - 0
     - 0
   * - lc_rms_ps, lc_tone_dbc
     - 0.97, -38.4
     - 0.68, -39.9
     - 1.00, -36.7
   * - slowest ramp (updates a second)
     - 7017
     - 7792
     - 8482
   * - whole bench (minutes)
     - 11.2
     - 8.8
     - 9.5

The worse-band starts that were not led onto a worse band had none: at ss 4.0 GHz (N = 10) lies above band 15 at mid code, and at ff 2.4 GHz (N = 6) and 2.8 GHz at 125 C (N = 7) below band 0, so one band alone reaches the target and those starts ran unforced. Every start locked. The driver's rate in the sign-off was a third of its rate alone, since every bench ran beside it.

A run of ``signoff sim signoff/tayra.toml model --corner tt_0p70v_25c`` (``/tmp/model14``), with a loop bench at tt beside it, took 2.90 minutes: 2.0 minutes of block runs, the limit cycles, and 0.7 minutes for the five logic runs side by side, whose slowest ramp ran 19 259 updates a second. Its figures equal those of the sign-off at tt. On commit 6a84446, alone on the machine, the bench took 2.14 minutes at tt with the same figures, and its slowest ramp ran 21 186 updates a second (``/tmp/model14c``).

The peaking row of that sign-off read 0 dB at every corner because it was then the closed form of the proportional path alone, clamped at 0 dB. It is now measured with the integrator.

A run of ``signoff sim signoff/tayra.toml model --corner tt_0p70v_25c`` at N = 8 (``/tmp/model-helper/tt``, 2.83 minutes, with ngspice runs of other benches beside it) was made on commit 16e0465 with uncommitted changes to the model, the bench, the parameters and the RTL. Its figures, from the model with parameters from the schematics and, for the starts and ramps, the logic's RTL, are below.

.. list-table:: model bench at tt, N = 8, ``/tmp/model-helper/tt``
   :header-rows: 1

   * - Figure
     - tt
   * - a
     - 0.1625
   * - lock_us, worst of 40 cold starts and 10 worse-band starts, every claim held for 100 updates
     - 5.808 (N = 6, 125 C), never_locked 0, unheld_claims 0, largest error after a claim 4.9 ps
   * - ramp_error_ps, worst over N = 6 to 10, and band_changes
     - 6.542, 0
   * - lc_rms_ps, lc_tone_dbc
     - 0.743, -48.17
   * - peaking_db, at its amplitude and frequency
     - 4.917 dB at 1 ps and 8 MHz
   * - peak at 2, 5, 10 and 20 ps
     - 3.66 dB at 6 MHz, 2.31 dB at 4.5 MHz, 1.64 dB at 3.5 MHz, 1.12 dB at 2.5 MHz

The peak moves down in frequency and falls as the amplitude grows, because the integral path's linearised gain falls with the error that the sampler sees. At 10 and 20 ps it lies near 3 to 4 MHz, where the integral path's zero lies, and lifts the transfer by about 1 to 1.6 dB. At 1 ps, which is about the size of the limit cycle (0.74 ps rms), the integral path's gain is largest and the transfer peaks by 4.9 dB at 8 MHz. No run left the final gain step. The peaking runs took 4.4 s.

Fault
-----

``tests/faults/dac_bits_reversed.patch`` declares the DAC's code pins in reverse order, so that every instance drives the largest current source from ``code0``. The model bench sees it in the DAC runs, where each fine bit alone drives one of the largest units and code 31 runs above code 32, and the model carries the wrong F(C) into the searches and the integrator. In the clean-clone sign-off of 1a75667 the fault was caught, and its model bench took 4.3, 6.8 and 5.1 minutes at tt, ss and ff, one corner after another. In a run at tt in a copy with the patch applied (``signoff sim``, ``/tmp/fault14_out``), every one of the 40 cold starts failed to lock (``lock_us`` = 20.0 us), four ramps were not run because their starts did not lock, and the ramp at N = 9, whose start locked, reached 544 ps, so the cold-start, ramp and limit-cycle rows all failed. That run first stopped on a worse-band start at N = 9 and 10, where no two bands bracket the target on the reversed DAC's tuning; such a start now runs unforced.

Tests
-----

``tests/test_parameters.py`` checks the measurements of ``tayra/parameters.py``, and ``tests/test_model_bench.py`` the figures of ``tayra/model_bench.py``.

.. list-table::
   :header-rows: 1

   * - Test
     - Known answer
   * - ``test_step_frequencies_*``
     - a clock stepping through 2.0, 3.3, 2.6 and 5.1 GHz read within 0.02 %, a window with one edge and a record that ends early both fail
   * - ``test_dac_curve_*``
     - binary bit weights at 5e12 Hz/A recovered exactly, reversed bits give the largest step at bit 0, low bits recovered through 2 MHz of frequency noise, wrong length, flat current, falling gain and NaN all fail
   * - ``test_temperature_factors_*``
     - factors 1.1, 3.2/3.0 and 1 against 125 C, a missing own point, a lone point and NaN fail
   * - ``test_decision_offset_*``
     - offsets of +2.6 and -3.4 ps read as +2.5 and -3.5 ps, decisions all one way, inverted decisions and a missing edge fail
   * - ``test_a_missing_or_garbled_record_fails``
     - a missing and a ragged wrdata file fail
   * - ``test_worst_lock_*``, ``test_a_start_that_never_locks_fails_the_row``
     - the worst of 4.2 and 7.9 us in either order, a start that never locked reads the 20 us cap, garbled results fail
   * - ``test_a_claim_that_does_not_hold_reads_the_cap_in_either_order``, ``test_the_hold_is_judged_at_its_edges``
     - a claim at 4.0 us followed by an error growing 0.4 ps an update, or by one update without a rise, reads 20 us and counts one unheld claim beside a clean hold at 6.1 us, in either order. Errors of exactly +-31 ps hold, -31.05 ps and a count of 2 rises do not
   * - ``test_a_missing_or_garbled_hold_record_fails``
     - a missing record, 99 or 101 updates, a NaN or text error, and a rise count that is a boolean, a float or negative fail
   * - ``test_watched_plant_counts_each_rise_at_its_nearest_edge``
     - a reference that jumps 5 ps either way at every edge gives errors of -8 and +2 ps and one rise at every edge, a feedback 2 % slow with the pump off gives an edge with no rise and an error beyond 31 ps, and nothing is kept while not watching
   * - ``test_worst_ramp_*``, ``test_a_ramp_that_starts_unlocked_fails_the_row``
     - the worst of 12.5 and 18 ps in either order, band changes summed, an unlocked start reads 2500 ps
   * - ``test_worst_peaking_*``, ``test_peaking_runs_at_the_balance_nearest_mid_code``
     - the largest of 4.6, 1.6 and -0.2 dB with its amplitude and frequency in either order, -0.2 dB kept unclamped, no runs or a NaN or infinite figure fail, and the peaking runs at the balance code nearest 512 for N with one transfer a frequency, below -6 dB at 50 MHz
   * - ``test_balance_points_*``
     - every balance point within 0.2 % of N f_ref, a tuning out of reach fails
   * - ``test_tuning_from_*``, ``test_local_gain_*``
     - the anchored tuning exact at every anchor and between them, reversed bits kept, a missing anchor fails, the slope over the anchors near a code
   * - ``test_proportional_preset_*``, ``test_proportional_path_*``
     - the code nearest 3.2 GHz, also on a DAC that never reaches it, gains of 2e17 and 1.6e17 Hz/s from held currents of two slopes, an idle current 5 uA off reads as an offset, a garbled run fails
   * - ``test_worse_band_misses_*``
     - the starts whose search ended off the worse band named in order, none when every search ended on it, no starts fails
   * - ``test_every_divide_runs_its_starts_and_ramp``
     - five runs, N = 6 to 10, 40 cold starts and 10 worse-band starts with distinct names, a ramp in each, a hold of 100 updates in each

``tests/test_harness.py`` checks the harness and its driver: every field of both vectors placed bit by bit, transitions scheduled to the picosecond and past the period's end, transitions 0.3 ps apart kept apart and in order, transitions out of order refused, a feedback of fixed frequency read back as exactly 80 and 320 edges in the count register, the outputs equal to the logic's own ports through lock and loss of lock, two runs side by side on one build, and a missing, garbled or outdated build and a broken RTL refused.
