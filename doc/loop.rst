Transistor loop
===============

The loop bench closes the whole PLL in ngspice with every analog block as a transistor schematic, the integrator in SystemVerilog through ``d_cosim`` and Icarus, and the kit's buffer and tie cells at the inputs. ``tayra/loop.py`` is the bench's command (``[[bench]] loop`` in ``signoff/tayra.toml``, run as ``python3 -m tayra.bench loop``). It reads the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and works in ``$SIGNOFF_DIR``, with every ngspice run on one thread and every run that goes beside another in a folder of its own. It measures the blocks that set the sign-off model, starts the loop from a phase step at the final gain step, stops it once the decision has turned there, and compares its response, that of a step of the opposite sign and that of a frequency step, each from the integrator's reset, with the model. The divide ratio is 8, or the ratio in ``TAYRA_DIVIDE`` (``make loop N=6``), and every figure below is taken at N f_ref.

Every transient runs with a maximum step of 4 ps (``doc/step_size.rst``) and gear integration (``doc/failures/loop-ff-filter-operating-point.rst``). No run has a time-out. The length of every run is fixed by a count of updates or cycles, and the one run whose end depends on the circuit ends at a count of updates after an event in it.

Block runs
----------

The bench's block runs are the model bench's (``tayra/parameters.py``, Model bench reference), so the model that the loop is compared with is the one that signs off the model rows at the corner. In the sign-off both benches name the same cache folder (``TAYRA_RUN_CACHE=build/run_cache`` in their commands), so each of these decks runs once a corner: ``tayra.run_cache`` keys a deck by its text with every included file replaced by the key of its content, and comment lines dropped, with its commands, the OSDI model and the ngspice program. The model bench, at nice 10, waits for a deck that the loop bench is running; the loop bench runs its own copy beside a deck that the model bench holds, and the first to end publishes. A run folder whose outputs were copied holds a note, ``NAME.cached.txt``, that names the folder where the deck ran. ``make signoff`` and ``.ci/run`` empty the cache first. They run in four groups side by side:

.. list-table::
   :header-rows: 1

   * - Group
     - Runs
     - Gives
   * - tuning (``bands0/`` to ``bands3/``, ``dac_fine/``, ``dac_anchors0/`` to ``dac_anchors5/``, ``tuning/``)
     - the bands at code 512 in four runs, then the DAC at its 64 anchor codes in six runs and the fine bits on the band nearest 3.2 GHz, with the proportional run at code 512 on that band beside them
     - band, preset code, the model's tuning, kp_early, kp_late, e_pfd, the linear range and d
   * - pump reference (``pump/``)
     - the bias and pump with the reference running for 24 cycles
     - the start levels of the pump reference's filter in every later deck
   * - sampler (``sampler/``)
     - the nominal sampler through a feedback sweep of -16 to +16 ps
     - the model's sampler offset
   * - flop seeds (``flop/``)
     - 16 seeded copies of the sampler, 5 bisection rounds each
     - the flop's offset over seeds for the static phase error

The oscillator decks run as the core does, with gear integration, the integrator's input bridge on the sampler's output, and the code held at 0 at the operating point and set 25 ps later, since each of these moved the ring by 1 to 5 MHz at a 4 ps step in runs of the schematic at tt (``/tmp/level``, ``doc/failures/model-oscillator-deck-level.rst``). The DAC is taken at both ends of every 32-code segment, because single bits superposed put 3.2 GHz 26 LSB away from where the loop balanced at tt (``signoff sim`` of the loop bench in ``/tmp/new_tt``, schematic, ``doc/failures/model-dac-superposition.rst``).

The proportional run drives the oscillator's control node through the bias, PFD, srctl, pump, sample-reset filter and transconductor at code 512 on the preset band, since the path works in current and the code only sets the control node's bias, with errors of 0, 0, +-50, +-100, +-200 and +-400 ps, one update each. The current held from 0.55 T to 0.95 T after each reference edge gives the path's gains and offset (``measure.proportional_fit``), and its timing gives d (``measure.delay_fraction``). The fit draws one line for early and one for late errors through the point (e_pfd, idle current), fitted to the points within 110 ps of zero error. Only the points beyond that window are judged for the linear range, and only a shortfall of more than 10 % against its line ends it, because the path is mildly expansive and its +-50 ps points lie 7 to 12 % short of the line at every corner (``doc/failures/loop-linear-range-measure.rst``). The gains in Hz/s are the fitted A/s times the oscillator's local gain in Hz/A at the preset code, and a = T (kp_early + kp_late) / 2 / f.

.. list-table:: preset figures
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``preset_band``, ``preset_code``
     -
     - band and code nearest 3.2 GHz on the model's tuning
   * - ``balance_code``
     -
     - the model's code for 3.2 GHz, with its fraction
   * - ``start_code``, ``start_gain_step``, ``start_f_mhz``
     - MHz
     - code and gain step at the start of the +50 ps run, the model's balance rounded, and the model's frequency there
   * - ``opposite_code``, ``frequency_code``
     -
     - start codes of the -50 ps run (the same) and of the frequency step (12 below the preset)
   * - ``hz_per_code``
     - Hz
     - tuning slope at the preset
   * - ``kp_early``, ``kp_late``, ``kp_asymmetry_pct``
     - Hz/s, %
     - proportional gain below and above e_pfd, and their difference in percent of their mean
   * - ``e_pfd_ps``, ``prop_linear_ps``, ``prop_delay_fraction``
     - ps, ps
     - offset, linear range and d of the proportional path
   * - ``a_loop``
     -
     - loop gain of the proportional path
   * - ``sampler_offset_ps``
     - ps
     - the nominal sampler's offset in the model
   * - ``reversal_skip``
     -
     - updates at the final step in which the +50 ps run's wrapper takes no decision, the 50 ps step's decay below 1 ps at the corner's a and 7
   * - ``updates_cap``, ``opposite_updates``, ``frequency_updates``
     -
     - the cap of the +50 ps run and the lengths of the -50 ps run and the frequency step's run
   * - ``block_minutes``, ``projected_minutes``, ``update_cpu_s``
     - min, s
     - the bench's minutes before its loop runs, its minutes at the cap projected from the +50 ps run, and the processor seconds of one update of that run

Start
-----

Every deck starts the ring with one node low and the divider from a cleared count, holds the PFD's state latches idle, and starts the pump reference's filter from the warm-up run. The reference is a piecewise-linear source with 20 ps edges behind 200 Ohm and the kit buffer in the core. The start error is placed where the PFD and the sampler see it (``xcore.ref`` and ``xcore.fb``).

1. Free run (``free``). The loop deck runs without reference edges until 0.2 ns after the pump enable at 2.6 ns. Each feedback edge in it gets a reference edge 50 ps ahead, so that the PFD is idle when the pump comes on.
2. Start run (``start``). The loop deck runs with those reference edges to 7 ns, and ends with one reference edge at 6.5 ns that times the reference buffer with its loads.

Both run beside the proportional run, and a second pair at the frequency step's start code runs beside them in ``frequency/``. The +50 ps and -50 ps runs start from the same code and share the first pair. The first compared reference edge leads the first feedback edge after the enable by 50 ps plus the buffer's delay in the +50 ps run, and follows it by 50 ps less the buffer's delay in the -50 ps run, and the reference is regular from there. In the frequency step's run it leads that feedback edge by 25 ps plus the buffer's delay. Up to that edge, each loop run repeats its start run.

Integral path in the run
------------------------

The integrator is the RTL (``rtl/tayra_integrator.sv``) inside a bench wrapper, ``benches/tayra_integrator_run.sv``, compiled with Icarus for ``d_cosim``. Its enable is tied high, because the run stands for the loop after the sequencer's hold of 128 updates, and its restart is tied low. The integrator is held in reset, at the start code, until half an update after the first compared edge. The feedback count is not built in the deck, so the integrator's ``regular`` input is tied high: a run that slips is cut by the runaway node below, and the slip guard is exercised in the logic and model benches. The synchroniser's reset value reads late and counts as no decision, and the model starts from the same state (``model.Loop(..., from_reset=True)``, ``doc/failures/loop-opposite-step-reset.rst``). The gain step is brought out through the output bridge to ``gain0``, ``gain1`` and ``gain2``.

Three runs go side by side:

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Shows
   * - ``loop`` (+50 ps)
     - gain step 4 (2^-6 LSB, the final step), the model's balance rounded to a whole code, 50 ps late
     - lock, spur, static phase error and power at the final gain step, and the model's response to a phase step
   * - ``loop_opposite`` (-50 ps)
     - the integrator's reset (1 LSB), the same code, 50 ps early
     - acquisition from reset, and the model's response to a step of the other sign
   * - ``loop_frequency``
     - the integrator's reset, 12 LSB below the preset, 25 ps late
     - acquisition from a frequency step that the proportional path holds near the end of its linear range (design-review finding DR-6), and the model's response to it

The wrapper holds the integrator's gain step at its start value through the reset with a ``force`` that it releases with the reset, after which the RTL's own schedule goes on from there. The +50 ps run starts at the final step, 2^-6 LSB, on the model's balance rounded to a code. The flop holds a band of 2 to 3 ps in which it repeats its last decision (``doc/failures/sampler-decision-memory.rst``), so each reversal at a small gain takes tens of updates. At tt a +50 ps run that started at 1/16 LSB one code below the model's balance stepped down at updates 37 and 72 and turned at the final step at update 114 (``signoff sim`` of the loop bench in ``/tmp/new2``, schematic). One that started at 2^-5 LSB on the balance stepped down at update 33 and turned at the final step at update 75, after 41 updates of the code's walk across the band, and settled at update 90 (``make loop`` of commit 155c300 in ``/tmp/s1``, schematic). From the final step on the same code it turned at update 40 and settled at update 55 (``make loop`` in ``/tmp/s2``, schematic). Because the run starts on the model's balance, the sign of the integral path is judged on the acquisition runs, which start from 1 LSB and step down in the RTL's schedule (1/4, 1/16, 2^-5, 2^-6 LSB). The synchroniser's reset value is no decision, so the wrapper takes its first seen decision at the final step only once a sampled one has come through; otherwise a run that starts at the final step with early decisions would count the reset value as a late one and its first real decision as a reversal. ``tests/cases/tb_integrator_run.sv`` checks the wrapper: the start step and code, 16 late updates raising the code by one at 1/16 LSB, the two step-downs, a run at the final step with early decisions alone that never settles, a run whose decision turns within its skip and settles only on the next turn, and the settling rule below.

Run length
----------

The +50 ps run ends where the wrapper's ``settled`` output rises, 0.6 of an update later (``stop when`` in ngspice, ``spice.run(..., halt=...)``). ``settled`` rises once 20 updates at the final step have passed, the synchronised decision has reversed at the final step, and 12 updates more have passed. The lock window of 20 updates, which ends there, therefore lies at the final step, holds decisions of both signs (design-review finding LR-3) and lies about the turn of the phase, which follows the decision's reversal by a few updates. Since the run starts at the final step, a reversal counts only where the window that it ends starts after the proportional path has brought the 50 ps step below 1 ps, (1 - a)^k 50 ps at the corner's a (``loop.decay_updates``): the wrapper takes no decision in its first ``reversal_skip`` updates, that count plus the 7 updates by which the window starts before the seen reversal. In the clean-clone ``.ci/run`` of commit 7d38bac (``/tmp/ci5``), which had no skip, the ss run started 0.7 LSB above the transistors' balance, its decision turned early at update 17 on the step's own decay, and the window from update 12 drifted 7.5 ps, so ss failed lock; tt and ff locked after 55 and 41 updates (``doc/failures/loop-window-on-step-decay.rst``). With two updates after the reversal the window lay on the code's walk towards the turn, and at ff it drifted 5.94 ps against the limit of 5 ps (``.ci/run`` of commit 6dc264d in ``/tmp/ci3``, stopped once this was seen); in that model with the band added, 10 and 14 updates after the reversal took the drift from 2.8 ps to 1.7 and 0.6 ps. The flop holds a band of 2 to 3 ps in which it repeats its last decision (``doc/failures/sampler-decision-memory.rst``), so at 2^-6 LSB an update the code walks for tens of updates after the final step before the decision turns. The model has no such band, so the run's cap is the update at which the model's own run settles by the same rule (``loop.settled_update``) and 48 updates more. A run that reaches its cap without settling fails lock.

Every run is cut where its code lies 24 LSB or more from the model's balance, since no lock can follow within the run: a bench node (``runaway``, a B source that reads the code bits) rises to 1 V, a ``stop when`` on it ends the transient, and the log says so (``tayra_aborted_at``). The frequency step starts 12 LSB below the balance and a sound loop overshoots it by less than 8 LSB at 1 LSB an update.

The -50 ps run lasts the model's compared window for its step (its first reversal, the latency of two updates and the reversal's own update) and 3 updates more, and the frequency step's run the model's compared window for that step and 3 updates more. Each is judged as an acquisition as soon as it ends: while the phase error keeps its first sign by more than 10 ps, the code must move with that sign three updates later, down for an early error and up for a late one (``loop.acquisition``). A cut or a wrongly signed acquisition stops the +50 ps run at once, and the bench prints ``locked = 0`` with the reason.

The frequency step starts 12 LSB below the preset (``FREQUENCY_CODE_OFFSET``), about 0.6 % low in frequency, and 25 ps late, the way the slow oscillator drifts. From zero phase error the first decision is a toss-up: in a run at tt that started there, the transistors' first decision read early and reversed at the next update, which stepped the gain down to 1/4 LSB, while the model's read late and kept 1 LSB, so the comparison ended after 4 updates (``signoff sim`` of the loop bench in ``/tmp/loop14``, schematic). The proportional path then holds the phase near the end of its linear range while the integral path raises the code at 1 LSB an update.

The bench projects its own minutes at the cap from the minutes its block runs took and the processor seconds of one update of its +50 ps run (``loop.projected_minutes``), prints the projection (``projected_minutes``) and fails where it passes 30 minutes, since the specification's two-run form would then take the whole run's place, and that form is not built. An estimate made before the loop runs, from the start run less the free run, read 6.6 to 11 s an update at tt where the +50 ps run then took 8.3 s, and in a sign-off it stopped ff, so it was taken out (``doc/failures/loop-projection-estimate.rst``).

Lock
----

Lock is judged on the final 20 updates of the +50 ps run, and on both acquisition runs. The loop is locked when all of these hold:

* every update of the window holds exactly N output cycles, taken from the output's phase interpolated between its edges,
* every phase error of the window lies within +-31 ps,
* the least-squares drift over the window stays within 5 ps,
* the gain step has reached the final step no later than the window's first update,
* the window holds decisions of both signs,
* both acquisition runs corrected with the right sign and were not cut.

The code, the gain step and the sampler's decision of each update are read half an update after its reference edge. The bench prints the share of late decisions in the window (``late_share``), the code's movement from the start code (``code_change_lsb``) and the update at which the gain step last changed (``gain_settled_update``). The spur is the larger of the f_ref and f_ref/2 tones of the output's edge times over the window, and the power is the mean supply power over the window with the output buffer loaded by 30 fF.

Static phase error
------------------

The static phase error is taken at the sampling flop, whose clock and data are the core's ``ref`` and ``fb``. ``spe_ps`` is the magnitude of the mean phase error over the lock window plus three standard deviations of the flop's offset over seeds of threshold mismatch. The mean error already holds the nominal flop's offset and every skew of the transistor loop, so only the random part is added.

The flop's offsets come from ``tayra/flop_offset.py``, run in ``flop/`` beside the block runs. Each of 16 seeds (1 to 16) is a copy of the sampler with a Gaussian delvtrand on every device, with a sigma of 30 mV / sqrt(nfin L / 20 nm) (``tayra.mismatch``), in a deck of its own at a 1 ps step. The reference and the feedback come from sources through 200 Ohm and a kit buffer each, and q drives a kit buffer, as in the core. The flop's decision depends on the one before it (``doc/failures/sampler-decision-memory.rst``), so every measured decision follows a conditioning one with the feedback 20 ps early or 20 ps late, and each seed's two flips are found by bisection over +-8 ps in five rounds, to within 0.25 ps. A seed's offset is the midpoint of its two flips.

Model agreement
---------------

The model is ``tayra.model.Loop`` with the sign-off model's parameters: the tuning of the bands and the DAC's anchors at the corner's own temperature, both proportional gains, e_pfd, the linear range, d, the sampler's offset and a feedback high time of floor(N/2)/N. No figure of the transistor loop enters it. For each step it runs from the start code, the start gain step and the first compared error of the transistor run. ``step_error_pct`` is the largest of ``step_error_plus_pct``, ``step_error_minus_pct`` and ``step_error_frequency_pct``. The first two are each the largest difference between the two phase-error sequences, paired update by update from the step, in percent of the 50 ps step. The frequency step has no step of phase to scale by, so its figure is the largest difference in percent of the transistor run's largest phase error in the same window (``measure.frequency_step_error_pct``), which the bench prints as ``frequency_step_peak_ps``. The comparison runs from the step through the first reversal of the sampler's decision in either sequence plus the synchroniser's latency of two updates, because after that a decision flipped by a few ps of offset moves the two codes apart by whole LSB. A record that ends before the window's end, or in which neither decision reverses, fails the measurement, and so does a run whose sampler offset could not be measured. Either leaves out ``step_error_pct``, so that its row fails. Beside each percentage the bench prints the largest difference in ps (``step_difference_plus_ps``, ``step_difference_minus_ps``, ``step_difference_frequency_ps``).

The model reads early for an error below the sampler's offset, the sign in which the sampler's record gives it (model reference, sampler). To show where each places the lock, the bench runs the model through the whole +50 ps run and prints the mean error and the share of late decisions over its last 20 updates (``model_window_mean_ps``, ``model_window_late_share``) beside the transistors' (``final_error_ps``, ``late_share``).

Inverted decision
-----------------

``tests/faults/inverted_sampler.patch`` is a deliberate test bug that drives the sampler's q from the slave node instead of its complement, so that the logic reads every decision inverted. It is a ``[[fault]]`` on the row ``lock_typical`` in ``signoff/tayra.toml``, so the sign-off runs the loop bench with it at tt and requires ``locked`` to fail there. The row ``lock`` holds the same rule at every corner, but the sign-off runs a fault's corners one after another, so at tt alone the fault costs a third. With the patch the acquisition runs move the code against the phase error, the first of them to end stops the +50 ps run, and the bench prints ``locked = 0``. The sampler's own runs find no single flip, so the bench also prints that the sampler offset and the flop offsets were not measured.

Console
-------

The bench writes a line at each stage, with the minutes since it began, to ``progress.log`` in its folder and to its standard error. ``make loop`` and ``make bench`` run the bench through ``python -m tayra.follow``, which prints those lines as they come, and otherwise names the run file written last once a minute. The bench prints each run's seconds (``*_run_s``) and its own minutes (``bench_minutes``).

Results
-------

The clean-clone sign-off of commit 5f4153c (``.ci/run`` in ``/tmp/ci6``, empty HOME, nothing else running, SIGNOFF OPEN) ran the bench with the +50 ps run from 2^-6 LSB, its reversals counted after the step's decay, and the acquisition runs from reset. The loop locked at every corner (schematic, and for the agreement the sign-off model against the schematic).

.. list-table:: loop bench in the clean-clone sign-off of 5f4153c
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - updates of the +50 ps run, its cap, reversal_skip
     - 55, 120, 30
     - 103, 116, 31
     - 63, 94, 29
   * - mean error and drift in the window (ps), late share
     - -0.97, -0.95, 0.25
     - 3.21, 1.09, 0.75
     - 0.58, 2.23, 0.75
   * - the model's window mean over the same run (ps)
     - 0.75
     - 3.16
     - 1.53
   * - spe_ps (flop's 3 sigma), spur_dbc
     - 2.65 (1.67), -65.7
     - 5.82 (2.62), -61.6
     - 1.69 (1.11), -63.3
   * - step_error_plus_pct, step_error_minus_pct
     - 8.8, 6.4
     - 10.5, 13.5
     - 8.4, 8.4
   * - step_error_frequency_pct, its difference (ps), frequency_step_peak_ps
     - 13.0, 8.1, 62.2
     - 14.6, 6.6, 45.1
     - 11.0, 6.1, 55.2
   * - block minutes, bench minutes, projected minutes at the cap (processor seconds an update)
     - 6.5, 18.6, 28.5 (11.0)
     - 6.0, 23.4, 23.0 (8.8)
     - 7.3, 21.9, 26.1 (12.0)

At ss the code walked down from the start code 503 for 70 updates of early decisions before the decision turned late at update 88: the window's mean code was 502.25 against the model's balance of 503.27, and the flop turned early at about -0.8 ps and late at about +3.1 ps. The window's mean code was 483.55 at tt against a balance of 482.84, and 503.20 at ff against 503.40. The caps come from the model's own runs, which settle at updates 71, 67 and 45, and the margin of 48; at tt the projection at the cap, 28.5 minutes, lies close to the 30 at which the bench fails (LR-2), so on a machine some 5 % slower beside the other benches, tt would fail there. A second clean-clone run of the same benches (commit 790f655 in ``/tmp/ci7``) gave the same figures in 17.4, 21.7 and 20.0 minutes, projected 26.6, 21.2 and 23.8 at the caps. A third, of 6cf9525 (``/tmp/ci8``), gave them in 14.6, 18.8 and 16.8 minutes, projected 22.1, 18.6 and 19.8. With the inverted sampler, as the fault on ``lock_typical`` in the same sign-off, the acquisition runs moved the code against the phase error, stopped the other runs, and the bench printed ``locked = 0`` after 5.9 minutes.

Plan over balance points
------------------------

A bench run sees one balance fraction and one step sign at a corner. ``python -m tayra.plan_sweep`` runs the +50 ps run's plan, in the sign-off model and by the wrapper's rule with its skip, at 100 balance points across one code, placed by shifting the model's tuning, for both step signs. It was run on the model bench's parameters from the clean-clone run of 790f655 (``/tmp/ci7``, model, parameters from the schematics; the balances found spanned 482.50 to 483.44 at tt, 502.32 to 503.49 at ss and 502.34 to 503.49 at ff). All 600 plans settled and locked by the bench's error rules, with window drifts within 2.62 ps and errors within 4.98 ps; the model's feedback count is not judged there.

.. list-table:: settling update and cap of the plan over 100 balance points (model)
   :header-rows: 1

   * - Corner
     - +50 ps: settled, cap
     - -50 ps: settled, cap
   * - tt
     - 43 to 85, 92 to 134
     - 43 to 73, 92 to 122
   * - ss
     - 57 to 104, 106 to 153
     - 44 to 80, 93 to 129
   * - ff
     - 42 to 76, 91 to 125
     - 42 to 81, 91 to 130

The sign-off's corners sat at caps of 120, 116 and 94. With the block minutes and processor seconds an update of the run of 790f655, the largest caps of the +50 ps plan would project to about 29.0 minutes at tt, 26.2 at ss and 29.6 at ff, within 0.4 to 4 minutes of the 30 at which the bench fails, so at some balance points, which another N or a small shift of the circuits would reach, a machine a few percent slower would stop tt and ff there (``signoff/pending``, ``loop_cap_over_balance``). The model has no decision band, so the sweep shows the rule and the cap, not the transistors' walk across the flop's band, which at ss took 36 updates more than the plan.

Earlier, the clean-clone sign-off of commit a1a8c82 (``.ci/run``, SIGNOFF OPEN) ran the bench with the +50 ps run from 2^-5 LSB and the acquisition runs from reset. The loop locked at every corner (schematic, and for the agreement the sign-off model against the schematic).

.. list-table:: loop bench in the clean-clone sign-off of a1a8c82
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - updates of the +50 ps run, its cap
     - 90, 134
     - 114, 127
     - 70, 111
   * - mean error and drift in the window (ps), late share
     - 1.29, 1.40, 0.75
     - 3.14, 1.00, 0.75
     - 0.72, 2.62, 0.75
   * - the model's window mean over the same run (ps)
     - 2.70
     - 3.78
     - 1.95
   * - spe_ps (flop's 3 sigma), spur_dbc
     - 2.97 (1.67), -62.0
     - 5.76 (2.62), -61.6
     - 1.83 (1.11), -60.9
   * - step_error_plus_pct, step_error_minus_pct
     - 8.0, 6.4
     - 11.2, 13.5
     - 8.7, 8.4
   * - step_error_frequency_pct, its difference (ps), frequency_step_peak_ps
     - 13.0, 8.1, 62.2
     - 14.6, 6.6, 45.1
     - 11.0, 6.1, 55.2
   * - block minutes, bench minutes, projected minutes at the cap
     - 5.5, 21.8, 25.8
     - 5.2, 23.6, 22.7
     - 5.9, 21.1, 26.0

With the inverted sampler, as the fault on ``lock_typical`` in the same sign-off, the -50 ps run moved the code against the phase error, stopped the other runs, and the bench printed ``locked = 0`` after 6.6 minutes.

Earlier results, from the bench that ran from the integrator's reset and ended 40 updates after the final gain step, follow.

The clean-clone sign-off of commit 1a75667 (``.ci/run``, SIGNOFF OPEN) ran the bench with the frequency step and the runaway cut. The loop locked at every corner, and the figures below are from that run (schematic, and for the agreement the sign-off model against the schematic).

.. list-table:: loop bench in the clean-clone sign-off of 1a75667
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - a_loop, kp_asymmetry_pct
     - 0.163, 2.93
     - 0.155, 2.96
     - 0.168, 6.36
   * - step_error_plus_pct, step_error_minus_pct (windows)
     - 10.3 (13), 7.4 (8)
     - 12.1 (13), 14.8 (9)
     - 10.1 (12), 13.4 (9)
   * - step_error_frequency_pct (window), frequency_step_peak_ps
     - 15.2 (21), 62.6
     - 18.0 (20), 45.1
     - 17.3 (20), 49.6
   * - spe_ps, spur_dbc, window_drift_ps
     - 4.01, -62.7, 3.56
     - 5.44, -59.2, 1.06
     - 2.57, -63.6, 2.07
   * - power_mw
     - 2.53
     - 2.23
     - 3.06
   * - bench minutes
     - 25.0
     - 24.2
     - 26.8

The frequency step is now the worst of the three at every corner. At tt the model's phase error rose to 69.7 ps against the transistors' 62.6 ps, and the model's pull-in ran about 10 % slower (``signoff sim`` in ``/tmp/loop14b``, which gave the same figures). With the inverted sampler the run was cut at update 35, once its code had run 32 LSB below its start, and the fault's bench took 11.4 minutes in that sign-off.

The figures below come from the schematic, in the earlier clean-clone sign-off of commit 65abf2e (``.ci/run`` with an empty HOME and nothing else running, the three corners side by side with the other benches on 8 cores).

.. list-table:: loop bench in the clean-clone sign-off of 65abf2e
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - locked
     - 1
     - 1
     - 1
   * - preset band, preset code, start code
     - 9, 484, 480
     - 12, 503, 499
     - 5, 502, 498
   * - model's balance code, tuning slope (MHz a code)
     - 483.68, 1.750
     - 503.30, 1.536
     - 502.32, 1.902
   * - kp_early, kp_late (Hz/s), kp_asymmetry_pct
     - 2.042e17, 2.106e17, 3.06
     - 1.945e17, 2.006e17, 3.12
     - 2.080e17, 2.192e17, 5.26
   * - a, e_pfd (ps), d, linear range (ps)
     - 0.162, 1.83, 0.130, 397
     - 0.154, 1.61, 0.159, 397
     - 0.167, 2.03, 0.111, 397
   * - sampler offset in the model (ps)
     - 2.52
     - 3.53
     - 1.50
   * - model's cap, updates run, final gain step at update
     - 83, 76, 36
     - 83, 80, 40
     - 81, 74, 34
   * - mean, worst and drift in the window (ps)
     - 1.89, 3.57, 2.20
     - 3.12, 4.09, 1.11
     - 1.91, 3.09, 4.12
   * - share of late decisions in the window, code movement (LSB)
     - 0.85, +3.25
     - 0.80, +3.30
     - 0.80, +5.00
   * - spe_ps (flop's 3 sigma)
     - 3.38 (1.49)
     - 5.45 (2.32)
     - 2.89 (0.98)
   * - spur at f_ref and f_ref/2 (dBc)
     - -66.8, -67.2
     - -60.5, -59.4
     - -62.3, -68.5
   * - supply power in lock (mW)
     - 2.53
     - 2.23
     - 3.06
   * - step_error_plus_pct (updates compared)
     - 6.16 (12)
     - 11.9 (13)
     - 14.8 (13)
   * - step_error_minus_pct (updates compared)
     - 12.4 (9)
     - 14.7 (9)
     - 1.86 (8)
   * - main run, opposite step's run (s)
     - 948, 421
     - 928, 421
     - 1000, 422
   * - bench (minutes)
     - 25.0
     - 23.9
     - 27.6

At every corner the gain step reached 3 at least 20 updates before the window, the code rose from its start, and the window held decisions of both signs. No corner's plan came near the 85 updates that fit in 30 minutes, so none needs the two-run form. The block runs, the start runs and the proportional run took 9.2, 8.4 and 10.9 minutes at tt, ss and ff with the other benches beside them, against 3.3 minutes at tt with nothing beside it (``signoff sim`` of the same circuits in ``/tmp/new_tt4``, which gave the same loop figures). The loop deck ran at about 12.5 s an update in the sign-off and 8.3 s alone. The same benches took 18.5, 17.8 and 20.4 minutes in the clean-clone ``.ci/run`` of commit 7e307b9, with the same loop figures, so a corner's bench takes about 14 minutes alone and 18 to 28 minutes beside the other corners and benches, above the 15 minutes of the CI budget.

With the inverted sampler, as the fault on ``lock`` in the clean-clone ``.ci/run`` of commit 0668955, the bench printed ``locked = 0`` at tt after its whole cap of 84 updates (14.8 minutes): the gain step stayed at 0, every decision in the window was early, the code fell 69.5 LSB from 480, and the worst error in the window was 524.6 ps. At ss it printed ``locked = 0`` after 85 updates (13.1 minutes) with the code 70.5 LSB below its start. The run at ff was stopped with the sign-off, before its end, when the fault was moved to ``lock_typical``. As the fault on ``lock_typical`` in the sign-off of 65abf2e, the bench printed the same figures at tt after 16.6 minutes. The sampler's offset and the flop's seeds were reported as not measured, since the flop then reads a feedback edge 20 ps early as late.

``doc/loop_lock_tt.png`` shows the tt run of that sign-off: the transistor and model phase errors, the DAC code and gain step, and the drain current of the oscillator's control diode.
