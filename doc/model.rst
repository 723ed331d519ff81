Loop model
==========

The loop model in ``tayra/model.py`` is a sampled loop that takes one step at every reference edge, at f_ref = 400 MHz and T = 2.5 ns. ``Plant`` holds everything but the accumulator: the phase, the PFD's range and hold, the proportional path, the sampler with its sign limit, the feedback clock and the tuning F(B, C, T_j). ``Integrator`` is a bit-exact twin of ``rtl/tayra_integrator.sv``, and ``Loop`` closes the two for the step comparison, the limit cycle and the short runs of the unit tests. The model bench and the logic bench put the RTL itself in place of ``Integrator`` and drive ``Plant`` from cocotb, one call of ``Plant.update`` a reference edge.

Equations
---------

At reference edge k the logic drives band B_k and code C_k, which may carry a fraction (the delta-sigma mean). With e_k the feedback edge minus the reference edge (positive late), the model computes:

.. code-block:: text

   P(e)    = K_p clip(e - e_pfd, -linear, +linear)        K_p = kp_late above e_pfd, kp_early below
   f_k     = F(B_k, C_k, T_j) + (1 - d) P(e_k) + d P(e_(k-1))
   e_(k+1) = e_k + N / f_k - T
   b_k     = +1 if the feedback is low at t_k - sampler_offset (late), else -1;  q = 1 is early, b_k = 1 - 2 q
   A_(k+1) = A_k + K_i b_(k-2)
   C_k     = dsm(A_k), clamped to 0 .. 1023

The tuning and both proportional terms are taken with the band and code of update k, so that a code change acts from its reference edge, like the proportional current of the pair that has just sampled. With the pump disabled both pairs sit at ``v_cm`` and P is zero, and after the pump is enabled the held term d P(e_(k-1)) starts from zero.

The loop gain is a = T K_p / f_0, with K_p the mean of ``kp_early`` and ``kp_late`` (``loop_gain``).

Feedback clock and slips
------------------------

Every rising edge of the feedback is an edge of the phase line, placed N / f_k after the edge compared at update k. After it the feedback stays high for ``high_fraction`` N / f_k, and the divider's design value of ``high_fraction`` is floor(N/2)/N. ``Plant.update`` returns the feedback's transitions in the period after each reference edge, falling edges included, so that a cocotb bench can drive a real clock into the logic's counter. The first update also returns the level at the reference edge.

The PFD covers e within +-T and is tri-state, so it holds its state through a slip:

* A slow feedback with e_k at or beyond T leaves the PFD up at the next reference edge, which it ignores. That update compares the same feedback edge against the next reference edge, e_(k+1) = e_k - T, and no feedback cycle passes.
* A fast feedback with e_(k+1) at or below -T brings an edge while the PFD holds down. That edge is ignored and the next one is compared, e_(k+1) = e_(k+1) + N / f_k.

The proportional path sees e_k clipped to +-T. After a slip the error restarts near zero with the same sign, so the proportional path keeps pulling towards the right frequency while the feedback slips. An ignored edge of a fast slip can lie before the reference edge at which the model learns of it. It is then sent at that reference edge, with transitions 5 ps apart, so that the count of feedback edges stays exact and only that edge's time is late.

The sampler reads the feedback's level, not the PFD. Its sign is right while a late error is shorter than the feedback's low time, (1 - high_fraction) N / f, and an early error shorter than its high time. Beyond that it reads the previous or next feedback pulse and decides the wrong way, as in the circuit.

Integrator
----------

``Integrator.clock`` takes the inputs seen at one reference edge and returns the code after it. The accumulator has 10 integer and 6 fraction bits, saturates at both rails, and moves only while ``enable`` is high. ``load`` sets it to the preset and clears the delta-sigma residue. The decision passes two synchroniser flops, so a decision taken at edge k reaches the code at edge k + 3.

K_i starts at step 0 after a reset or ``restart`` and steps down by one at each reversal of the synchronised decision while enabled, never past ``gain_floor``. The update that sees a step-down reversal sets the accumulator to the midpoint of the last two turning points, ``(turn + accumulator) >> 1`` on the accumulator's integers, which truncates it to 2^-6 LSB, and later updates move by the smaller gain. ``turn`` holds the accumulator as it stood at the update that saw the last reversal, or the start value (the code given, a preset, or the accumulator at a restart) before the first one. The residue is kept at the jump. ``Integrator(early=None)`` is the state after a reset, in which the synchroniser flops hold no decision, and a reversal is counted only once both hold one. ``Loop`` starts with both flops holding the decision of the start error, as after a run at that error, so that the first updates carry no reversal that the start did not cause. ``Loop(..., from_reset=True)`` starts instead from the reset state, as the RTL leaves its reset half an update after the phase step in the loop bench. The flops' reset value reads late, so the code rises for two updates before the first decision acts, and an early step lowers it only from the third.

=========  ========  ====================================
gain_step  K_i       Accumulator step (units of 2^-6 LSB)
=========  ========  ====================================
0          1 LSB     64
1          1/4 LSB   16
2          1/16 LSB  4
3          2^-5 LSB  2
=========  ========  ====================================

The table below gives the update at which ``Loop`` first reads gain step 1, 2 and 3, with d = 0.08, a linear range of 400 ps, 0.94 MHz a code at 3.2 GHz and the balance at code 512.37, from a start 50 ps late at code 508 (``test_gain_schedule_settles_at_balance``). The earlier schedule, in which the update that saw a reversal moved by the smaller gain, is run from the same start for comparison. The limit cycle at gain step 3 (``limit_cycle``, which holds the gain step and sees no step-down) is 0.434, 0.232 and 0.856 ps rms at the three values of a with either schedule.

=======  ==========================  ======================  =================================
a        Earlier schedule (1, 2, 3)  Midpoint (1, 2, 3)      Mean code at 200 to 299, midpoint
=======  ==========================  ======================  =================================
0.137    15, 63, 111                 15, 36, 41              512.37
0.212    13, 51, 87                  13, 28, 33              512.37
0.076    17, 79, 156                 17, 46, 52              512.38
=======  ==========================  ======================  =================================

The midpoint lands well only when the two turning points bracket the balance evenly. The older turning point was reached at four times the gain of the newer one, and a first sweep that the start's phase error drives away from the balance leaves the start value on the wrong side. Starts from 24 LSB below to 24 LSB above the balance (steps of 2 LSB, balance at 512, 512.37 and 512.71, start errors of +50 and -50 ps, 400 updates) show the cost at a = 0.137. Gain step 3 came at update 52 at the median and 128 at worst, against 125 and 182 with the earlier schedule. The mean code over the 20 updates from the 20th after it was 1.07 LSB off the balance at the median and 4.7 LSB at worst, against 0.10 and 0.15 LSB, and the slow gain walks that back at 2^-5 LSB an update.

Tuning
------

F(B, C, T_j) is built from block runs at the corner:

.. code-block:: text

   F(B, C, T_j) = f_zero (r_B / r_D) F_dac(C) g(T_j)

   S(C)     = 1 + sum over the bits i set in C of s_i
   F_dac(C) = F_dac(L) + (F_dac(U) - F_dac(L)) (S(C) - S(L)) / (S(U) - S(L))      L <= C <= U, neighbouring anchors

f_zero is the frequency at code 0 in the DAC's band D, r_B the band ratios at one code, and g a piecewise-linear factor through the runs at -40 C, the corner's own temperature and 125 C, equal to 1 at the corner's own temperature. F_dac(C) is the DAC curve over f_zero (``Tuning.dac``). At the anchor codes (``dac_codes``) it is the measured frequency over f_zero (``dac_shares``). The anchors must rise strictly from code 0 to code 1023, and the model bench takes both ends of every 32-code segment, 64 codes. Between two neighbouring anchors L and U, F_dac follows S, the superposition of the relative bit steps s_i (``bit_steps``), scaled to the two measured ends. Where S(U) = S(L) it is a straight line in the code, and a tuning without anchors has F_dac = S. Because the model bench's anchors hold both sides of every carry into the coarse units, and the shape between them comes from the bits that each code sets, a carry shows in F(C), and a DAC with its bits wired in reverse order gives a non-monotonic F(C), which the model carries into cold start. A fractional code interpolates between its two neighbouring integer codes. ``Tuning.local(f0, code0, hz_per_code)`` is a straight line through f0 at code0, with no band or temperature dependence, which the unit tests use.

Parameters
----------

``Parameters`` and ``Tuning`` are written and read as JSON (``to_json``, ``from_json``). A missing, unknown or non-numeric field raises ``ModelError``. ``Plant`` accepts any tuning object with ``frequency(band, code, temperature)``, so that a bench can scale or bend the tuning during a run, but only a ``Tuning`` is written as JSON.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Model bench, at the corner
     - Loop bench comparison
   * - ``tuning``
     - Hz
     - band ratios at one code, the DAC at its anchor codes and its fine bits alone on one band, runs at -40 and 125 C
     - the same band and DAC runs, without the temperature runs
   * - ``kp_early``, ``kp_late``
     - Hz/s
     - proportional run, each sign of the error, times the oscillator gain
     - the same proportional run
   * - ``linear``
     - s
     - proportional run, the error at which the held current leaves its line
     - the same proportional run
   * - ``e_pfd``
     - s
     - proportional run, the error that leaves the idle current
     - the same proportional run
   * - ``d``
     - 1
     - proportional run, the delay of the new current after the edge as a share of T
     - the same proportional run
   * - ``sampler_offset``
     - s
     - sampler run
     - the same sampler run
   * - ``high_fraction``
     - 1
     - floor(N/2)/N
     - floor(N/2)/N

The temperatures of the tuning must rise strictly. At a corner whose own temperature is -40 or 125 C, that point is given once.

Peaking and limit cycle
-----------------------

``peaking_db`` is the largest gain in dB of the closed-loop jitter transfer from the reference to the output edges, over 0 to f_ref/2. It is taken from the proportional path with its delay d:

.. code-block:: text

   H(z) = a ((1 - d) z + d) / (z^2 - (1 - a (1 - d)) z + a d)

The integral path is left out. It is a bang-bang path whose small-signal gain is set by the size of the error that it sees, and at the loop's own limit cycle a describing-function gain puts the linearised loop at its stability margin by construction, so it gives no transfer function to quote. H(1) = 1, so the result is never below 0 dB. For d = 0 the loop is first order, H = a / (z - 1 + a), with no peaking for a up to 1 and 20 log10(a / (2 - a)) at f_ref/2 above that.

``limit_cycle`` runs ``Loop`` from a zero error at the balance code (or a given code), with the gain step held (3 unless given), discards the settling updates and returns the phase error's rms and mean in ps and its largest tone. The tone's amplitude A comes from a flat-top window, which reads a tone between two bins to within 0.01 dB, and is given at the output as the sideband 20 log10(pi f_out A) dBc, the same formula as the loop bench's spur.

Limits it keeps and what it leaves out
--------------------------------------

The model keeps the PFD's +-T range and its hold through slips, the proportional path's clip and its offset, a separate gain for each sign, the sampler's window and offset, the accumulator's rails and the code's clamp, the measured DAC curve and band ratios, and the temperature factor. It raises ``ModelError`` on a code, band, N or temperature outside the tuning's range, and on a frequency at or below zero.

It leaves out device noise, so its rms figures are those of the deterministic limit cycle only. It also leaves out the sample pairs' mismatch (the f_ref/2 tone), the PFD's dead zone and reset delay other than e_pfd, the DAC's settling and glitches, the sampler's aperture and metastability, a temperature dependence of K_p, and the kit buffers' delays. A band change acts at once.

Tests
-----

``tests/test_model.py`` runs in about two seconds.

.. list-table::
   :header-rows: 1

   * - Test
     - Known answer
   * - ``test_linear_decay``, ``test_delay_share``
     - e_0 (1 - a)^k at a = 0.1 and 0.3, and the recursion with d = 0.3, within 0.1 %
   * - ``test_gain_per_side``
     - each gain on its own side of e_pfd, with the two gains swapped, the clip, and no current with the pump disabled
   * - ``test_pfd_holds_through_slips``
     - a feedback 10 and 40 % slow, and 10 and 60 % fast: every error and every proportional term keeps the sign of the frequency error
   * - ``test_feedback_transitions``
     - alternating levels inside each period, and a count of rising edges within 1.5 of the mean frequency
   * - ``test_sampler_window``, ``test_sampler_offset_sign``
     - right sign inside the high and low times (0.4 T and 0.6 T), wrong beyond, and the offset's sign
   * - ``test_dac_superposition_and_bit_order``
     - bit weights add, reversed bits give a non-monotonic F(C), fractions interpolate
   * - ``test_anchored_dac_*``, ``test_anchored_tuning_through_json``
     - exact at anchors 0, 31, 32 and 1023, codes 3 and 100 on the superposed bits' shape between them, anchors that miss code 0 or 1023, do not rise, are not whole codes or have a missing, negative or non-numeric share raise, and the anchors survive a JSON round trip
   * - ``test_late_raises_code_within_latency``, ``test_loop_moves_code_towards_balance``
     - a held late decision raises the code at the third update, an early one lowers it
   * - ``test_gain_schedule``, ``test_gain_floor_and_restart``
     - steps of 64, 16, 4 and 2, a jump to the turning points' midpoint at each step-down two updates after the input, stopping at the floor
   * - ``test_step_down_midpoint_truncates``, ``test_first_decision_after_reset_is_no_reversal``
     - an odd sum of turning points truncated, and an early start from reset that keeps step 0
   * - ``test_gain_schedule_settles_at_balance``
     - gain step 3 within 45, 38 and 58 updates at a = 0.137, 0.212 and 0.076, and a mean code within 0.1 LSB of the balance over updates 200 to 299
   * - ``test_integrator_matches_rtl``
     - 3000 updates of mixed inputs against ``rtl/tayra_integrator.sv`` in Icarus (``tests/cases/integrator_twin.sv``)
   * - ``test_bang_bang_limit_cycle``
     - 1 LSB at 1 MHz a code with a = 1: codes 593 to 600, 14 updates a period, 5.469 ps peak to peak, 1.611 ps rms
   * - ``test_first_order_peaking``, ``test_transfer_matches_step_response``
     - 0, 3.52 and 9.54 dB at a = 0.2, 1.2 and 1.5 with d = 0, and H(z) against the plant's own step response
   * - ``test_json_*``
     - round trip, and a missing, unknown or garbled field raises
