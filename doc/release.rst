Release check
=============

``signoff run signoff/tayra.toml --release`` applies the release bars, under which nothing may be open: a row of ``signoff/pending`` counts as failed, and so does a fault that can catch nothing. It was run once, on a clean clone of commit 1f48b44 placed beside the locked limits, so that the lock check compared the project's copy of them, with an empty HOME and the project's own environment (``make setup``). It started at 10:05 UTC on 2026-12-21 and ended after 89.5 minutes, with the benches taking 3214 s and the faults 2136 s while other runs shared the machine. Commit 1f48b44 carried the ring's bias leg of jitter attempt 3 and the held run that gives the model its tuning level. A first start of the same run, in a clone with no locked limits beside it, was stopped after ten minutes, before any figure, and restarted as above.

Output
------

The whole output of the run follows, as it printed it.

.. code-block:: text

   signoff 1.6c: tayra (models, asap7); logs in build/signoff/tayra
   N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal, so the specification rows judge them and no Liberty is made
   N/A   rebuilt      no [[rebuilt]] view is listed
   N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal, so the specification rows judge them and no Liberty is made
   N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal, so the specification rows judge them and no Liberty is made
   N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal, so the specification rows judge them and no Liberty is made
   PASS  lock         2 of 2 items passed, 0 s
   FAIL  spec         25 of 30 items passed, 3214 s
           fail cold_start_lock: 20.005 us (at most 10) at tt_0p70v_25c; 3 values from 6.275 to 20.005, 1 outside
           error logic_route: 1 of 1 runs gave no value: at tt_0p70v_25c, the command of bench flow had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/tayra/spec/flow/tt_0p70v_25c/command.log
           error logic_setup: 1 of 1 runs gave no value: at tt_0p70v_25c, the command of bench flow had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/tayra/spec/flow/tt_0p70v_25c/command.log
           error logic_hold: 1 of 1 runs gave no value: at tt_0p70v_25c, the command of bench flow had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/tayra/spec/flow/tt_0p70v_25c/command.log
           fail limit_cycle_tone: -34.08 dBc (at most -35) at ff_0p735v_m40c; 3 values from -51.38 to -34.08, 1 outside
           note: bias, pfd, srctl, cp, srfilt and 6 more: simulated from the SPICE netlist, with no layout extracted
           note: jitter: the specification sets integrated jitter at the slow corner alone
           note: stretch row peaking, met on the schematic: 0 dB (at most 0.1) at tt_0p70v_25c; 3 values from 0 to 0
           note: power: the specification sets power at the typical corner alone
           note: stretch row logic_power, not measured: 1 of 1 runs gave no value: at tt_0p70v_25c, the command of bench flow had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/tayra/spec/flow/tt_0p70v_25c/command.log
           note: lock_typical: the first closed loop is held to lock at the typical corner before the corners are closed
           note: logic_bench: RTL simulation has no process, supply or temperature
           note: logic_cases: RTL simulation has no process, supply or temperature
           note: logic_reset: RTL simulation has no process, supply or temperature
           note: logic_route: the routed logic is timed and powered by the kit's Liberty, not by these corners
           note: logic_setup: the routed logic is timed and powered by the kit's Liberty, not by these corners
           note: logic_hold: the routed logic is timed and powered by the kit's Liberty, not by these corners
           note: limit_cycle_tone: the locked limit cycle's tone must stay below the spur row (design-review finding DR-2)
           note: fixed_code_drift: design-review finding DR-4: the temperature budget bounds the fixed-code drift at 8 %
           note: divider_limit: design-review finding DR-11: the divider must divide at the clamped ring maximum plus 10 %
           note: loop_gain_low: design-review finding DR-3: a within 0.157 +-20 % at every corner
           note: loop_gain_high: design-review finding DR-3: a within 0.157 +-20 % at every corner
           note: not run, as no row uses them: bias, pumpref, idac, vco, outbuf, divider, sampler, pfd and 1 more
           note: commands that simulate no corner: logic (RTL simulation has no process, supply or temperature)
           note: the project's own commands, whose figures are taken as printed: range, jitter, loop, model, duty, logic
   ERROR goals        0 of 1 items passed, 0 s
           error total_power_mw: this run measured no figure spec.logic_power; it has spec.band_order, spec.band_overlap, spec.band_step, spec.cold_start_lock, spec.dac_span, spec.divider_limit, spec.duty_high, spec.duty_low, spec.fixed_code_drift, spec.jitter, spec.kp_asymmetry, spec.limit_cycle_tone, spec.lock, spec.lock_typical, spec.logic_bench, spec.logic_cases, spec.logic_reset, spec.loop_gain_high, spec.loop_gain_low, spec.model_agreement, spec.peaking, spec.power, spec.ramp_band_changes, spec.ramp_phase_error, spec.range_high, spec.range_low, spec.spur, spec.static_phase_error
   FAIL  faults       2 of 4 items passed, 2136 s
           fail flow_feedback_period_ns: spec:logic_setup fails without the fault too, so it can catch nothing: list tayra:faults:flow_feedback_period_ns as pending until it passes
           fail dac_bits_reversed: spec:cold_start_lock fails without the fault too, so it can catch nothing: list tayra:faults:dac_bits_reversed as pending until it passes
   SIGNOFF FAIL tayra (not signed off): 1 passed; failed: spec, goals, faults; not applicable: logic, liberty, arcs, reference, rebuilt

The command exited with code 1.

Reading
-------

The lock check passed, and 25 of the 30 specification rows were met, jitter among them at 3.55 ps (ss). The run failed on these items:

* ``cold_start_lock`` at tt: one start of 40 (N = 9, 125 C, third phase) never locked in 20 us.
* ``limit_cycle_tone`` at ff: -34.08 dBc against the project's -35 dBc.
* ``logic_route``, ``logic_setup``, ``logic_hold``, the stretch row ``logic_power`` and the goal ``total_power_mw``: the flow bench had not finished within its 15 minutes under the other benches' load, so these had no figure.
* The faults ``dac_bits_reversed`` and ``flow_feedback_period_ns``: their rows failed without the fault, so they could catch nothing. ``band_msb_capacitor`` and ``logic_lock_count`` were caught.

What followed from it:

* Both model-bench misses came with the oscillator of jitter attempt 3, from parameters that moved by less than 0.5 %, so attempt 3 was withdrawn and the committed oscillator is that of attempt 2 again (Jitter attempts reference, ``doc/failures/model-cold-start-sensitivity.rst``). The jitter row is therefore open again at 4.55 ps.
* The flow bench's minutes are 30 since this run.
* ``model_agreement`` was met at every corner (7.50, 15.7 and 7.64 %) with the held run, after misses at tt and ff in the sign-off before it.

Open at the release
-------------------

Under the release bars every row of ``signoff/pending`` is a failure. After this run the open rows of the specification are:

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Attempts
     - State
   * - jitter (ss)
     - 3.55 ps with attempt 3 (withdrawn), 4.55 ps on the committed design, against 4 ps
     - three, in ``doc/attempts/jitter.rst``
     - not out of reach: attempt 3 meets it, and it waits on the cold start's sensitivity near the DAC's carry steps

No row is out of reach on the analysis so far, so no ``out_of_reach`` entry is proposed for the locked limits. The parts that the pending list names besides the rows (``ci_time``, ``cold_start_sensitivity``, ``core_feedback_pin``, ``doubled_wire_loads`` and the others) are open too, each with its reason there.
