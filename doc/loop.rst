Transistor loop
===============

The loop bench closes the whole PLL in ngspice with every analog block as a transistor schematic, the integrator in SystemVerilog through ``d_cosim`` and Icarus, and the kit's buffer and tie cells at the inputs. ``tayra/loop.py`` is the bench's command (``[[bench]] loop`` in ``signoff/tayra.toml``, run as ``python3 -m tayra.bench loop``). It reads the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs every simulation in ``$SIGNOFF_DIR`` on one core, and prints its figures. It shares no result with another bench and keeps nothing between runs. It measures its own preset first, runs the sampled model (``tayra.model``) from that preset to fix the run's length, runs the loop on transistors, and compares the two phase-step responses.

Every transient runs with a maximum step of 1 ps (``doc/step_size.rst``). No run has a time-out, so a figure never depends on the machine's speed. The length of every run is fixed by the count of updates or cycles it needs.

Preset
------

The preset holds what the loop run and the model need at the corner: the band, the DAC code for 3.2 GHz, the tuning slope, the proportional path's gains, offset, linear range and timing.

1. Band runs (``osc_b*``). The bias, DAC, transconductor with both inputs at ``v_cm``, oscillator, divider and output buffer run open loop at one band, with the DAC code at 512, 256 and 768 for 3 ns each, after 1 ns of start. The frequency is read over the last 1.5 ns of each segment, and the currents that the DAC and the transconductor sink from the control node are averaged over exactly the cycles that the frequency counts. The first run is at band 8, and the band steps by the measured ratio to 3.2 GHz at about 7 % a band, at most three runs.
2. Code run (``osc_b*_c*``). The band nearest 3.2 GHz at code 512 is kept, and the code for 3.2 GHz is interpolated between the two codes that bracket it. A run at that code alone gives the frequency at the preset code and the transconductor's idle current there, both over the same cycles. The oscillator gain in Hz/A comes from the frequencies and DAC currents of the bracketing codes.
3. Proportional run (``proportional``). The bias, PFD, srctl, pump, sample-reset filter and transconductor drive the oscillator's control node at the preset code. The reference and feedback come from two sources through 200 Ohm and kit buffers, with errors of 0, 0, +-50, +-100, +-200 and +-400 ps, one update each. The current held from 0.55 T to 0.95 T after each reference edge gives the path's gains and offset (``measure.proportional_fit``), and its timing gives d (``measure.delay_fraction``).

The proportional fit is two lines through the point (e_pfd, idle current), one for early and one for late errors, fitted to the points within 110 ps. The offset e_pfd is the one that leaves the least squared residue. A side's linear range ends before its first tested error more than 10 % off its line, and the smaller side is reported. The gains in Hz/s are the fitted A/s times the oscillator gain, and a = T (kp_early + kp_late) / 2 / f. The delay d is the share of the period after the reference edge during which the previous update's current still acts, so that the mean current over update k is (1 - d) i_k + d i_(k-1). It is averaged over the updates whose held current steps by at least a quarter of the largest step.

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

The reference is a piecewise-linear source with 20 ps edges behind 200 Ohm and the kit buffer in the core. The start error is placed where the PFD and the sampler see it (``xcore.ref`` and ``xcore.fb``).

1. Free run (``free``). The loop deck runs without reference edges until 0.2 ns after the pump enable at 2.6 ns. Each feedback edge in it gets a reference edge 50 ps ahead, so that the PFD is idle when the pump comes on.
2. Start run (``start``). The loop deck runs with those reference edges to 7 ns, and ends with one reference edge at 6.5 ns that times the reference buffer with its loads. Up to the first compared edge this run is the loop run.

The first compared reference edge leads the first feedback edge after the enable by 50 ps plus the buffer's delay, and the reference is regular from there. ``ref_buffer_delay_ps`` is printed.

Integral path in the run
------------------------

The integrator's enable is tied high, because the run stands for the loop after the sequencer's hold of 128 updates, and its restart is tied low. The integrator is held in reset, at the start code, until half an update after the first compared edge, so that no decision before the step reaches its gain schedule. Its synchroniser then holds its reset value (late), which is also the start error's decision. K_i then starts at 1 LSB an update and steps down at each reversal of the synchronised decision (1/4, 1/16, then 2^-5 LSB), as the RTL does, and the gain step is brought out through the output bridge to ``gain0`` and ``gain1``.

The start code is 4 LSB below the preset, so the integral path must raise the code by about 4 LSB to reach its balance. That is more than the preset's interpolation error and the limit cycle at 2^-5 LSB, so the code's movement shows the integral path's sign. The static phase that 4 LSB leave (about 20 ps) stays within the proportional path's linear range and the sampler's sign window.

The run's length comes from the model. ``tayra.model.Loop`` runs with the preset's parameters (``Tuning.local`` at the preset code, both gains, the linear range, e_pfd, d, a sampler offset of 0 and a feedback high time of half the period) from the start code and a 50 ps error, and the run lasts the updates until its gain step reaches 3, plus a margin of 20 updates, plus the lock window of 20 updates. The margin covers the transistor loop's third step-down coming later than the model's, by 15 updates in the tt run below.

Lock
----

Lock is judged on the final 20 updates. The run is locked when all of these hold:

* every update holds exactly N output cycles, taken from the output's phase interpolated between its edges,
* every phase error lies within +-31 ps,
* the least-squares drift over the window stays within 5 ps,
* the gain step has reached 3 no later than the window's first update, and
* the code's mean over the window lies nearer its balance than the start code, where the balance is the code for 3.2 GHz from the frequency at the preset code and the tuning slope.

The code, the gain step and the sampler's decision of each update are read half an update after its reference edge. The bench prints the share of late decisions in the window (``late_share``), the code's movement from the start code to its mean in the window (``code_change_lsb``), and the update at which the gain step last changed (``gain_settled_update``). The spur is the larger of the f_ref and f_ref/2 tones of the output's edge times over the window, and the power is the mean supply power over the window with the output buffer loaded by 30 fF.

Model agreement
---------------

After the loop run the model runs again from the same preset, start code and gain step, with the first compared error of the transistor run as its step. ``step_error_pct`` is the largest difference between the two phase-error sequences, paired update by update from the step, in percent of the 50 ps step. The comparison runs from the step through the first reversal of the sampler's decision in either sequence plus the synchroniser's latency of L = 2 updates. After that, a decision flipped by a few ps of sampler offset moves the two codes apart by whole LSB. A record that ends before that window's end, or in which neither decision reverses, fails the measurement. The number of compared updates is printed as ``step_window``.

Inverted decision
-----------------

``tests/faults/inverted_sampler.patch`` is a deliberate test bug that drives the sampler's q from the slave node instead of its complement, so that the logic reads every decision inverted. ``python -m tayra.fault tests/faults/inverted_sampler.patch loop --corner tt_0p70v_25c --expect locked=0`` applies it to a copy of the project in ``build/faults/inverted_sampler``, runs the loop bench there once at tt, and exits non-zero unless the bench prints ``locked = 0``.

Run time
--------

The bench's time is the preset, the two start runs and the loop run. With the gain schedule above, the model's gain step reaches 3 after about 111 updates at tt and 88 at ff, so the loop run lasts about 151 updates at tt (380 ns) and 128 at ff (``doc/failures/loop-gain-schedule-length.rst``). At the 1 ps step the loop deck ran at 21 s a simulated ns with the machine shared, against 6.1 s at 4 ps in the tt run below, so the loop run at tt would take about 2.2 hours and the whole bench about 2.5 hours, far beyond the 15 minutes a corner of the CI budget. The preset and start runs took 5.2 minutes at tt at 4 ps.

Results
-------

No run of the bench at its 1 ps step has been made. The figures below come from ``tayra.loop.main`` run outside signoff with ``STEP`` set to 4 ps, on the corner header and netlist that ``signoff sim signoff/tayra.toml loop`` wrote for tt and ff, one core each and three runs side by side (run folders ``/tmp/loop/x_tt_0p70v_25c``, ``/tmp/loop/x_ff_0p735v_m40c`` and ``/tmp/loop/fault/x``). They are transistor figures, with the model's where stated. These runs had a margin of 10 updates, and the integrator was held by its load input instead of its reset, both changed since (see below), and they lacked the 0.15 fF wire load that the core has since put on the sampler's buffered output.

.. list-table:: loop bench at a 4 ps step
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - tt, inverted sampler
   * - preset band, code, start code
     - 7, 601, 597
     - 6, 542, 538
     - 7, 601, 597
   * - tuning slope (MHz a code)
     - 0.863
     - 0.934
     - 0.863
   * - kp_early, kp_late (Hz/s)
     - 1.766e17, 1.728e17
     - 2.718e17, 2.714e17
     - as tt
   * - kp_asymmetry_pct
     - 2.2
     - 0.16
     - as tt
   * - e_pfd (ps)
     - 1.11
     - 0.57
     - as tt
   * - linear range (ps), d
     - 399, 0.117
     - 399, 0.099
     - as tt
   * - a
     - 0.137
     - 0.212
     - 0.137
   * - reference buffer delay (ps)
     - 12.8
     - 11.0
     - 12.8
   * - updates run (model's gain step 3 at)
     - 141 (111)
     - 118 (88)
     - 141 (111)
   * - gain step 1, 2, 3 at update (model)
     - 14, 63, 126 (14, 63, 111)
     - not run
     - 1 from the start, never 2
   * - locked
     - 0
     - not run
     - 0
   * - first compared error (ps)
     - 50.28
     -
     - 50.18
   * - mean, worst error in the window (ps)
     - -2.10, 3.02
     -
     - 161.3, 172.6
   * - drift over the window (ps)
     - -2.56
     -
     - 23.4
   * - share of late decisions in the window
     - 0.10
     -
     - 0
   * - code movement (LSB)
     - +4.45
     -
     - -32.65
   * - spur, larger of f_ref and f_ref/2 (dBc)
     - -66.7
     -
     - -63.4
   * - supply power in the window (mW)
     - 2.04
     -
     - 2.04
   * - step_error_pct (updates compared)
     - 4.2 (14)
     -
     - 88.9 (14)
   * - wall time of the bench (s)
     - 2506
     - 531, failed
     - 2474
   * - preset and start runs (s)
     - 314
     - 415
     - 311
   * - loop run (s)
     - 2190
     - failed at 10.2 ns
     - 2160

At tt the loop settled, its code rose by 4.45 LSB to its balance, and every window rule held but one: the gain step reached 3 at update 126, five updates after the window's start at 121, so the bench printed locked 0. The model's gain step had reached 3 at update 111, and its first two steps came at exactly the transistor loop's updates. The margin is now 20 updates. The model's phase error followed the transistors' to within 2.1 ps over the 14 compared updates, and within a few ps over the whole run (``doc/loop_lock_tt.png``).

At ff the loop run stopped with "timestep too small" at 10.17 ns, 29 ps after a reference edge at the source, so ff has no loop figures. That was at the 4 ps step, and it has not been tried at 1 ps.

With the inverted sampler the code fell from 597 to 564 while the phase drifted late, and the bench printed locked 0 for four reasons: the worst error, the drift, a gain step that ended at 1, and a code moving away from its balance. In that run the integrator had seen a reversal while its load input held it before the first compared edge, because the synchroniser's reset value (late) differed from the inverted decisions, so its gain started at 1/4 LSB. The integrator is now held in reset until half an update after the first compared edge. Two short checks of that start at tt (4 ps, the free and start runs and 8 updates, in ``/tmp/loop/start/reset_tt`` and ``reset_fault``) gave a first compared error of 50.24 ps and 50.26 ps and a gain step of 0 before the step in both. The sound loop then raised its code by 1 LSB an update, and with the inverted sampler the gain step went to 1 at update 3, when the first inverted decision left the synchroniser after its two late reset values.

``doc/loop_lock_tt.png`` shows the tt run, made by ``python -m tayra.plots --trace /tmp/loop/x_tt_0p70v_25c/run/loop_trace.json`` from the run's ``loop_trace.json``. The top panel has the transistor and model phase errors, the middle one the DAC code and the gain step, and the bottom one the drain current of the oscillator's control diode, whose spikes are the DAC code's bits toggling through the kit buffers.
