Transistor loop
===============

The loop bench closes the whole PLL in ngspice with every analog block as a transistor schematic, the integrator in SystemVerilog through ``d_cosim`` and Icarus, and the kit's buffer and tie cells at the inputs. ``tayra/loop.py`` is the bench's command (``[[bench]] loop`` in ``signoff/tayra.toml``, run as ``python3 -m tayra.bench loop``). It reads the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs every simulation in ``$SIGNOFF_DIR`` on one core, and prints its figures. It shares no result with another bench and keeps nothing between runs. It measures its own preset first, runs the sampled model (``tayra.model``) from that preset to fix the run's length, runs the loop on transistors, and compares the two phase-step responses.

Every transient runs with a maximum step of 4 ps (``doc/step_size.rst``). No run has a time-out, so a figure never depends on the machine's speed. The length of every run is fixed by the count of updates or cycles it needs.

Preset
------

The preset holds what the loop run and the model need at the corner: the band, the DAC code for 3.2 GHz, the tuning slope, the proportional path's gains, offset, linear range and timing.

1. Band runs (``osc_b*``). The bias, DAC, transconductor with both inputs at ``v_cm``, oscillator, divider and output buffer run open loop at one band, with the DAC code at 512, 256 and 768 for 3 ns each, after 1 ns of start. The frequency is read over the last 1.5 ns of each segment, and the currents that the DAC and the transconductor sink from the control node are averaged over exactly the cycles that the frequency counts. The first run is at band 8, and the band steps by the measured ratio to 3.2 GHz at about 7 % a band, at most three runs.
2. Code run (``osc_b*_c*``). The band nearest 3.2 GHz at code 512 is kept, and the code for 3.2 GHz is interpolated between the two codes that bracket it. A run at that code alone gives the frequency at the preset code and the transconductor's idle current there, both over the same cycles. The oscillator gain in Hz/A comes from the frequencies and DAC currents of the bracketing codes.
3. Pump reference warm-up (``pump_start``). The pump current comes from a switched-capacitor reference in the bias, whose filter takes about ten reference cycles to settle (``doc/failures/loop-pump-reference-start.rst``). The bias and the pump, enabled and idle, run with the reference for 24 cycles, and the means of ``vd``, ``vf1``, ``vf2`` and ``vf`` over the last cycle are the start states of these nodes in every later deck. A node that moved by more than 1 mV from the cycle before fails the bench.
4. Proportional run (``proportional``). The bias, PFD, srctl, pump, sample-reset filter and transconductor drive the oscillator's control node at the preset code. The reference and feedback come from two sources through 200 Ohm and kit buffers, with errors of 0, 0, +-50, +-100, +-200 and +-400 ps, one update each. The current held from 0.55 T to 0.95 T after each reference edge gives the path's gains and offset (``measure.proportional_fit``), and its timing gives d (``measure.delay_fraction``).
5. Held run (``held``). The whole core runs for 8 ns at the start code with the pump never enabled and no reference edge, and the oscillator's frequency is read from its rising edges after 3 ns. This is the model's tuning level at the start code. In the core, with the divider, the buffer and their loads, and with the closed loop's integration steps, the ring ran 2 to 4 MHz away from the oscillator deck at the same code, which is a phase drift of 2 to 3 ps an update and was most of the model's difference from the transistors on the phase step (``doc/failures/loop-model-agreement-ss.rst``, ``doc/attempts/model_agreement.rst``).

The proportional fit is two lines through the point (e_pfd, idle current), one for early and one for late errors, fitted to the points within 110 ps. The offset e_pfd is the one that leaves the least squared residue. A side's linear range ends before its first tested error more than 10 % off its line, and the smaller side is reported. That test is fragile on this path. The path is mildly expansive, so its +-50 ps points lie 7 to 12 % short of the line at every corner, and whether they are judged depends on the fitted offset. With the wire loads doubled, tt read 1.99 ps in the ``signoff sim`` run of commit 48356e1 (schematic), and the bench stopped before its closed-loop deck (``doc/failures/loop-linear-range-measure.rst``, listed in ``signoff/pending`` as ``proportional_linear_measure``). The gains in Hz/s are the fitted A/s times the oscillator gain, and a = T (kp_early + kp_late) / 2 / f. The delay d is the share of the period after the reference edge during which the previous update's current still acts, so that the mean current over update k is (1 - d) i_k + d i_(k-1). It is averaged over the updates whose held current steps by at least a quarter of the largest step.

.. list-table:: preset figures
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``preset_band``, ``preset_code``
     -
     - band and code for 3.2 GHz
   * - ``start_code``
     -
     - code at the start of the loop run, 4 LSB below the preset
   * - ``hz_per_code``
     - Hz
     - tuning slope at the preset
   * - ``start_f_mhz``, ``preset_f_mhz``
     - MHz
     - frequency of the core at the start code (held run) and of the oscillator deck at the preset code
   * - ``kp_early``, ``kp_late``
     - Hz/s
     - proportional gain below and above e_pfd
   * - ``kp_asymmetry_pct``
     - %
     - their difference in percent of their mean
   * - ``e_pfd_ps``
     - ps
     - error that leaves the transconductor's idle current
   * - ``prop_linear_ps``
     - ps
     - linear range around e_pfd
   * - ``prop_delay_fraction``
     -
     - d
   * - ``a_loop``
     -
     - loop gain of the proportional path

``Bench.proportional`` returns these as a dict with ``kp_early``, ``kp_late``, ``e_pfd`` and ``linear`` in s and Hz/s, ``d``, ``g_p`` (the fitted A/s of both sides together), and the measured ``errors`` and held ``current``.

Start
-----

Every deck starts the ring with one node low and the divider from a cleared count, and every deck that holds the PFD starts its state latches idle, because they are bistable at the operating point (``doc/failures/loop-pfd-start-state.rst``). Every deck that runs the reference starts the pump reference's filter from the warm-up run of the preset. The reference is a piecewise-linear source with 20 ps edges behind 200 Ohm and the kit buffer in the core. The start error is placed where the PFD and the sampler see it (``xcore.ref`` and ``xcore.fb``).

1. Free run (``free``). The loop deck runs without reference edges until 0.2 ns after the pump enable at 2.6 ns. Each feedback edge in it gets a reference edge 50 ps ahead, so that the PFD is idle when the pump comes on.
2. Start run (``start``). The loop deck runs with those reference edges to 7 ns, and ends with one reference edge at 6.5 ns that times the reference buffer with its loads. Up to the first compared edge this run is the loop run.

The first compared reference edge leads the first feedback edge after the enable by 50 ps plus the buffer's delay, and the reference is regular from there. ``ref_buffer_delay_ps`` is printed.

Integral path in the run
------------------------

The integrator's enable is tied high, because the run stands for the loop after the sequencer's hold of 128 updates, and its restart is tied low. The integrator is held in reset, at the start code, until half an update after the first compared edge, so that no decision before the step reaches its gain schedule. Its synchroniser's reset value counts as no decision. K_i then starts at 1 LSB an update and steps down at each reversal of the synchronised decision (1/4, 1/16, then 2^-5 LSB), as the RTL does, and at each step-down the accumulator lands on the midpoint of the last two turning points (``doc/logic.rst``). The gain step is brought out through the output bridge to ``gain0`` and ``gain1``.

The start code is 4 LSB below the preset, so the integral path must raise the code by about 4 LSB to reach its balance. That is more than the preset's interpolation error and the limit cycle at 2^-5 LSB, so the code's movement shows the integral path's sign. The static phase that 4 LSB leave (about 20 ps) stays within the proportional path's linear range and the sampler's sign window.

The run's length comes from the model. ``tayra.model.Loop`` runs with the preset's parameters (``Tuning.local`` through the held run's frequency at the start code with the preset's slope, both gains, the linear range, e_pfd, d, a sampler offset of 0 and a feedback high time of half the period) from the start code and a 50 ps error, and the run lasts the updates until its gain step reaches 3, plus a margin of 20 updates, plus the lock window of 20 updates. The margin covers the transistor loop's third step-down coming later than the model's, by 15 updates in the tt run below.

Lock
----

Lock is judged on the final 20 updates. The run is locked when all of these hold:

* every update holds exactly N output cycles, taken from the output's phase interpolated between its edges,
* every phase error lies within +-31 ps,
* the least-squares drift over the window stays within 5 ps,
* the gain step has reached 3 no later than the window's first update, and
* the code's mean over the window lies nearer its balance than the start code, where the balance is the code for 3.2 GHz from the held run's frequency at the start code and the tuning slope.

The code, the gain step and the sampler's decision of each update are read half an update after its reference edge. The bench prints the share of late decisions in the window (``late_share``), the code's movement from the start code to its mean in the window (``code_change_lsb``), and the update at which the gain step last changed (``gain_settled_update``). The spur is the larger of the f_ref and f_ref/2 tones of the output's edge times over the window, and the power is the mean supply power over the window with the output buffer loaded by 30 fF.

Static phase error
------------------

The static phase error is taken at the sampling flop, whose clock and data are the core's ``ref`` and ``fb``. ``spe_ps`` is the magnitude of the mean phase error over the lock window plus three standard deviations of the flop's offset over seeds of threshold mismatch. The mean error already holds the nominal flop's offset and every skew of the transistor loop, so only the random part is added.

The flop's offsets come from ``tayra/flop_offset.py``, which the loop bench runs after its proportional run, in ``flop/`` under its folder. Each of 16 seeds (1 to 16) is a copy of the sampler with a Gaussian delvtrand on every device, with a sigma of 30 mV / sqrt(nfin L / 20 nm) (``tayra.mismatch``). A copy runs in a deck of its own at a 1 ps step (``doc/failures/sampler-seeded-deck.rst``). The reference and the feedback come from sources through 200 Ohm and a kit buffer each, and q drives a kit buffer, as in the core. Decisions come 0.3 ns apart, and q is read just before the next reference edge, where a level within a quarter of the supply of its midpoint fails the run.

The flop's decision depends on the one before it (``doc/failures/sampler-decision-memory.rst``), so every measured decision follows a conditioning one with the feedback 20 ps early or 20 ps late. For each seed two flips are found by bisection of the feedback offset over +-8 ps in five rounds, one after an early decision and one after a late one, each to within 0.25 ps. A flip outside that range, a conditioning decision of the wrong sign, or decisions that change more than once with the gap fail the run. A seed's offset is the midpoint of its two flips. A positive offset means that a feedback edge that much after the reference edge still reads early, so the loop settles with its feedback late by about that much.

.. list-table:: figures of the flop offset run
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``flop_offset_mean_ps``
     - ps
     - mean of the seeds' offsets
   * - ``flop_offset_3sigma_ps``
     - ps
     - three sample standard deviations of the seeds' offsets
   * - ``flop_hysteresis_ps``
     - ps
     - mean over seeds of the flip after an early decision less the flip after a late one
   * - ``flop_seeds``
     -
     - number of seeds
   * - ``spe_ps``
     - ps
     - magnitude of the mean error in the lock window plus ``flop_offset_3sigma_ps``

``tayra.flop_offset.run`` was run alone at each corner on the corner's header and the circuits' netlist, one core each, while other simulations filled the machine (about seven runs on eight cores). The figures come from the schematic.

.. list-table:: sampling flop over 16 seeds of threshold mismatch
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - flop_offset_mean_ps
     - 1.19
     - 1.93
     - 0.94
   * - flop_offset_3sigma_ps
     - 1.49
     - 2.32
     - 0.98
   * - flop_hysteresis_ps
     - 2.16
     - 3.51
     - 1.43
   * - wall time (s)
     - 150
     - 172
     - 132

Model agreement
---------------

After the loop run the model runs again from the same preset, start code and gain step, with the first compared error of the transistor run as its step. ``step_error_pct`` is the largest difference between the two phase-error sequences, paired update by update from the step, in percent of the 50 ps step. The comparison runs from the step through the first reversal of the sampler's decision in either sequence plus the synchroniser's latency of L = 2 updates. After that, a decision flipped by a few ps of sampler offset moves the two codes apart by whole LSB. A record that ends before that window's end, or in which neither decision reverses, fails the measurement. The number of compared updates is printed as ``step_window``.

Inverted decision
-----------------

``tests/faults/inverted_sampler.patch`` is a deliberate test bug that drives the sampler's q from the slave node instead of its complement, so that the logic reads every decision inverted. ``python -m tayra.fault tests/faults/inverted_sampler.patch loop --corner tt_0p70v_25c --expect locked=0`` applies it to a copy of the project in ``build/faults/inverted_sampler``, runs the loop bench there once at tt, and exits non-zero unless the bench prints ``locked = 0``.

Run time
--------

The bench's time is the preset, the flop offset run, the two start runs and the loop run. In the runs of the Results below, made side by side at a load of 9 to 11 on 8 cores, the whole bench took 2151 s at tt, 2134 s at ss and 2611 s at ff, of which the flop offset run took 221 to 304 s and the loop run 1281 to 1592 s. At that load the loop deck ran at 6.9 to 8.8 s a simulated ns, so a corner's bench then came within a few minutes of the 45 that ``signoff/tayra.toml`` gave it at the time (60 since).

Before the pump reference, with the step-down to the midpoint of the last two turning points, the model's gain step reaches 3 after 43 updates at tt and 32 at ff, so the loop run lasts 83 updates at tt and 72 at ff, with the margin and the window. At the 4 ps step the preset and start runs took 4.7 minutes at tt and 7.4 minutes at ff, and the loop deck ran at 6.9 s a simulated ns at tt and 7.6 s at ff, three runs side by side with other simulations on the machine. A whole bench would therefore take about 29 minutes at tt (a loop run of 213 ns) and about 31 minutes at ff (186 ns). At the 1 ps step the loop deck ran at 21 s a simulated ns, so the same run would take about 1.5 hours at tt.

The proportional run alone (``Bench.proportional``), which the model bench also calls, took 85 to 109 s at tt and 108 to 130 s at ff at the 4 ps step, against 284 s at tt at 1 ps.

Results
-------

The figures below come from the schematic at commit 8bdf159, with the switched-capacitor pump reference and the oscillator's capacitor bands. The three corners ran side by side, each started as ``signoff sim signoff/tayra.toml loop --corner CORNER --out /tmp/loop/final_CORNER``, while other benches kept the machine's load between 9 and 11 on 8 cores. At the loop deck's rate then (the tt deck had 1.1 minutes of processor time after 1.9 minutes) the loop runs were expected to pass the bench's 45 minutes, so the tt and ss benches were stopped early in their loop runs and its loop deck was run again by ngspice alone in a copy of the folder (``/tmp/loop/direct_tt_0p70v_25c`` and ``direct_ss_0p665v_125c``). The figures are the bench's own analysis of those records, with every deck's log read back and nothing simulated again. At ff the free run found no operating point (``doc/failures/loop-bias-enable-tie.rst``), so the bench was run again in a copy of its folder (``/tmp/loop/resume_ff``) with the preset, warm-up, proportional and flop runs read back and the free, start and loop runs made anew with the bias enable on a kit buffer. The tt and ss loop decks had the enable on a tie cell.

.. list-table:: loop bench at the three corners, 4 ps step
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - locked
     - 1
     - 1
     - 1
   * - preset band, code, start code
     - 8, 568, 564
     - 12, 497, 493
     - 5, 501, 497
   * - tuning slope (MHz a code)
     - 1.564
     - 1.429
     - 1.747
   * - kp_early, kp_late (Hz/s), kp_asymmetry_pct
     - 1.908e+17, 1.964e+17, 2.91
     - 1.930e+17, 1.987e+17, 2.92
     - 2.052e+17, 2.176e+17, 5.84
   * - a, e_pfd (ps), d
     - 0.151, 1.30, 0.129
     - 0.153, 0.43, 0.158
     - 0.165, 1.63, 0.110
   * - linear range (ps)
     - 198
     - 399
     - 398
   * - updates run, gain step 3 reached at update
     - 76, 39
     - 74, 36
     - 72, 34
   * - first compared error (ps)
     - 49.87
     - 50.10
     - 50.04
   * - mean, worst and drift in the window (ps)
     - 2.34, 4.08, 3.36
     - 3.52, 5.65, 4.31
     - 2.86, 4.47, 0.51
   * - largest cycle-count error in the window
     - 0.003
     - 0.003
     - 0.004
   * - share of late decisions in the window, code movement (LSB)
     - 0.70, +4.30
     - 0.50, +6.35
     - 0.90, +4.30
   * - flop offset mean, 3 sigma, hysteresis (ps), seeds
     - 1.19, 1.49, 2.16, 16
     - 1.93, 2.32, 3.51, 16
     - 0.94, 0.98, 1.43, 16
   * - spe_ps
     - 3.83
     - 5.85
     - 3.84
   * - spur at f_ref and f_ref/2 (dBc)
     - -61.7, -68.5
     - -62.2, -63.1
     - -68.9, -62.2
   * - supply power in lock (mW)
     - 2.60
     - 2.22
     - 3.06
   * - step_error_pct (updates compared)
     - 9.6 (14)
     - 21.7 (14)
     - 14.6 (13)

At every corner the gain step reached 3 before the lock window, the code rose from its start, and the window held both decisions. The model planned 76, 74 and 72 updates at tt, ss and ff, within the 85 of ``LONGEST_UPDATES``, so no corner needs the two-run form. At ss the transistor loop's phase fell about 0.8 ps an update more slowly than the model's from the step onwards, and the difference reached 10.9 ps (21.7 % of the step) at the last compared update, against the specification's 20 %. The cause was not traced.

.. list-table:: wall time of the runs, three benches side by side at a load of 9 to 11
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - preset, warm-up, proportional and start runs (s)
     - 485
     - 586
     - 715
   * - flop offset run (s)
     - 221
     - 267
     - 304
   * - loop run (s)
     - 1445
     - 1281
     - 1592

Clean-clone sign-off before the pump reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the schematic, in the clean-clone sign-off of commit 7aff6b9 (``.ci/run``, whole ``signoff run signoff/tayra.toml``, every corner and bench side by side on 8 cores), with the integrator's bridges at 5 ps delays (``doc/failures/loop-cosim-timestep.rst``). The tt column is the loop bench's output in that run. The ff run reached its stop but was rejected by the completion check's rounding (``doc/failures/loop-stop-digits.rst``), so its column is the bench's own analysis of that run's records, repeated afterwards on a copy of its folder with every deck's log read back and nothing simulated again (``/tmp/coord/reanalyse_ff.py``). At ss the model planned 95 updates, beyond the 85 that fit in 30 minutes, and the bench stopped after its preset.

.. list-table:: loop bench in the clean-clone sign-off, 4 ps step
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - locked
     - 1
     - 1
   * - preset band, code, start code
     - 7, 601, 597
     - 6, 542, 538
   * - kp_early, kp_late (Hz/s), kp_asymmetry_pct
     - 1.798e17, 1.809e17, 0.60
     - 2.747e17, 2.775e17, 1.03
   * - a, e_pfd (ps), d
     - 0.141, 1.17, 0.117
     - 0.216, 0.69, 0.099
   * - updates run, gain step 3 reached at update
     - 83, 44
     - 72, 34
   * - first compared error (ps)
     - 50.31
     - 49.99
   * - mean, worst and drift in the window (ps)
     - 2.03, 3.42, 3.41
     - 1.04, 2.31, 2.59
   * - largest cycle-count error in the window
     - 0.002
     - 0.003
   * - share of late decisions in the window, code movement (LSB)
     - 0.6, +3.2
     - 0.5, +3.25
   * - spur at f_ref and f_ref/2 (dBc)
     - -63.0, -82.0
     - -62.6, -68.1
   * - supply power in lock (mW)
     - 2.04
     - 2.44
   * - step_error_pct (updates compared)
     - 4.3 (14)
     - 12.6 (12)
   * - wall time of the bench (s)
     - 1740
     - 1807, from the folder's file times (preset and start 444)
   * - loop run (s)
     - 1451
     - about 1360

Runs stopped early
~~~~~~~~~~~~~~~~~~

The figures below come from the schematic. They were made with ``tayra.loop.main`` at a 4 ps step, run outside signoff on the corner header and netlist that ``signoff sim signoff/tayra.toml loop`` wrote for tt and ff, one core each, with the tt run, the ff run and the inverted-sampler run side by side (run folders ``/tmp/loop2/whole4_tt_0p70v_25c`` and ``whole4_ff_0p735v_m40c``). Both loop runs stopped with "timestep too small" before their planned length (``doc/failures/loop-cosim-timestep.rst``), at 92.7 ns in the 35th of 83 updates at tt and at 115.2 ns in the 44th of 72 updates at ff. The figures of the loop runs were read by the bench's own analysis from the records up to the last whole update, so their lock windows are the last 20 updates read, not the planned window, and locked = 0 says nothing about lock.

.. list-table:: loop bench at a 4 ps step, runs stopped early
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - preset band, code, start code
     - 7, 601, 597
     - 6, 542, 538
   * - tuning slope (MHz a code)
     - 0.863
     - 0.934
   * - kp_early, kp_late (Hz/s)
     - 1.798e17, 1.809e17
     - 2.747e17, 2.775e17
   * - kp_asymmetry_pct
     - 0.60
     - 1.03
   * - e_pfd (ps)
     - 1.17
     - 0.69
   * - linear range (ps), d
     - 399, 0.117
     - 399, 0.099
   * - a
     - 0.141
     - 0.216
   * - reference buffer delay (ps)
     - 12.8
     - 11.0
   * - updates planned, updates read
     - 83, 34
     - 72, 43
   * - gain step 1, 2, 3 at update (model)
     - 14, not reached, not reached (14, 38, 43)
     - 12, 29, 34 (14, 27, 32)
   * - first compared error (ps)
     - 50.28
     - 49.95
   * - mean, worst error in the last 20 updates read (ps)
     - -9.71, 18.7
     - -1.74, 6.63
   * - drift over those updates (ps)
     - 20.9
     - -6.85
   * - share of late decisions in them
     - 0
     - 0.25
   * - code movement (LSB)
     - +4.1
     - +4.0
   * - spur, larger of f_ref and f_ref/2 (dBc)
     - -63.4
     - -54.2
   * - supply power (mW)
     - 2.04
     - 2.44
   * - step_error_pct (updates compared)
     - 3.8 (14)
     - 12.8 (12)
   * - largest difference from the model over the updates read (ps)
     - 2.2
     - 6.7
   * - wall time of the bench (s)
     - 922, stopped
     - 1320, stopped
   * - preset and start runs (s)
     - 282
     - 446
   * - loop run until the stop (s)
     - 640
     - 874

At tt the code rose by 1 LSB an update from 597 to 610 until the sampler reversed at update 11, and at update 14, as in the model, the gain step went to 1 and the code fell to 603, the midpoint of 597 and 610. It then walked down at 1/4 LSB to 599 by update 34 while the phase rose from -18.7 ps towards zero, and the run stopped four updates before the model's second step-down. The model followed the transistors to within 2.2 ps over the 34 updates (``doc/loop_lock_tt.png``).

At ff the three step-downs came at updates 12, 29 and 34, against 14, 27 and 32 in the model, and from update 34 on the code stayed at 541 and 542. The transistor loop's phase fell faster than the model's from the step, by 6.1 ps at update 8, and step_error_pct was 12.8 over the 12 compared updates. The largest difference over the run, 6.7 ps at update 29, came after the two loops' decisions had parted.

A rerun of the stopped tt loop deck with Gear integration ran all 83 updates and settled with a worst error of 2.56 ps in its window, 3.3 LSB above the trapezoidal preset's balance, but the same rerun at ff stopped at 145.2 ns (``doc/failures/loop-cosim-timestep.rst``).

``doc/loop_lock_tt.png`` shows the tt run up to its stop, made by ``python -m tayra.plots --trace /tmp/loop2/partial_tt/loop_trace.json`` from the trace that the bench's analysis wrote from that record. The top panel has the transistor and model phase errors, the middle one the DAC code and the gain step, and the bottom one the drain current of the oscillator's control diode, whose spikes are the DAC code's bits toggling through the kit buffers.

The inverted-sampler run (``python -m tayra.fault tests/faults/inverted_sampler.patch loop --corner tt_0p70v_25c --expect locked=0 --copy /tmp/loop2/fault_copy``, through ``signoff sim`` in the patched copy at the 4 ps step) ran its whole 83 updates beside the two runs above and printed locked 0 for four reasons: a worst error of 335.8 ps and a drift of 92.8 ps in the window, a gain step that stayed at 0, and a code that fell by 68.5 LSB from 597, away from its balance at 599.9. Its preset and first compared error (50.28 ps) were those of the sound tt run, every decision in the window was early (late share 0), and step_error_pct was 102.8 over 14 updates. The bench took 1685 s, of which 275 s were the preset and start runs and 1410 s the loop run.

Earlier run
-----------

Before the step-down to the midpoint, a whole tt run at a 4 ps step (``/tmp/loop/x_tt_0p70v_25c``, 141 updates, 2506 s, of which 2190 s was the loop run) stepped down at updates 14, 63 and 126, against 14, 63 and 111 in the model. It settled with its code 4.45 LSB above the start, a mean error of -2.10 ps and a worst of 3.02 ps in its window, and printed locked 0 only because the gain step reached 3 five updates after its window began. With the inverted sampler, in a run of that time, the code fell from 597 to 564 while the phase drifted late to 172.6 ps, and the bench printed locked 0.
