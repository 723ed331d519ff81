Loop model
==========

The loop model in ``tayra/model.py`` is a sampled loop that takes one step at every reference edge, at f_ref = 400 MHz and T = 2.5 ns. ``Plant`` holds everything but the accumulator: the phase, the PFD's range and hold, the proportional path, the sampler with its sign limit, the feedback clock and the tuning F(B, C, T_j). ``Integrator`` is a bit-exact twin of ``rtl/tayra_integrator.sv``, and ``Loop`` closes the two for the step comparison, the limit cycle, the jitter transfer and the short runs of the unit tests. The model bench and the logic bench put the RTL itself in place of ``Integrator`` and drive ``Plant`` from cocotb, one call of ``Plant.update`` a reference edge.

Equations
---------

At reference edge k the logic drives band B_k and code C_k, which may carry a fraction (the delta-sigma mean). With e_k the feedback edge minus the reference edge (positive late) and phi_k the reference edge's own phase (zero unless ``Plant`` is given a ``reference``), the model computes:

.. code-block:: text

   P(e)    = K_p clip(e - e_pfd, -linear, +linear)        K_p = kp_late above e_pfd, kp_early below
   f_k     = F(B_k, C_k, T_j) + (1 - d) P(e_k) + d P(e_(k-1))
   e_(k+1) = e_k + N / f_k - T - (phi_(k+1) - phi_k)
   b_k     = -1 (early, q = 1) if the feedback is high at t_k + sampler_offset, else +1 (late);  b_k = 1 - 2 q
   A_(k+1) = A_k + K_i b_(k-2)
   C_k     = dsm(A_k), clamped to 0 .. 1023

``sampler_offset`` is the error at which the sampler's decision turns from early to late. An error below it reads early, so a positive offset means that a feedback edge that much after the reference edge still reads early. The sampler run of the model bench (``parameters.decision_offset``) and the flop seeds of the loop bench (``flop_offset.flip_point``) measure the offset with this sign, and ``Loop`` fills the integrator's synchroniser with the same rule.

The tuning and both proportional terms are taken with the band and code of update k, so that a code change acts from its reference edge, like the proportional current of the pair that has just sampled. With the pump disabled both pairs sit at ``v_cm`` and P is zero, and after the pump is enabled the held term d P(e_(k-1)) starts from zero.

The loop gain is a = T K_p / f_0, with K_p the mean of ``kp_early`` and ``kp_late`` (``loop_gain``).

Feedback clock and slips
------------------------

Every rising edge of the feedback is an edge of the phase line, placed N / f_k after the edge compared at update k. After it the feedback stays high for ``high_fraction`` N / f_k, and the divider's design value of ``high_fraction`` is floor(N/2)/N. ``Plant.update`` returns the feedback's transitions in the period after each reference edge, falling edges included, so that a cocotb bench can drive a real clock into the logic's counter. The first update also returns the level at the reference edge.

A ``reference`` given to ``Plant`` (or ``Loop``) maps the update's index k to phi_k in s. The phase of the output edges is then e_k + phi_k, and the feedback's transitions are given relative to the moved reference edge. The logic's harness makes its own reference, so the cocotb benches leave ``reference`` out.

The PFD covers e within +-T and is tri-state, so it holds its state through a slip:

* A slow feedback with e_k at or beyond T leaves the PFD up at the next reference edge, which it ignores. That update compares the same feedback edge against the next reference edge, e_(k+1) = e_k - T, and no feedback cycle passes.
* A fast feedback with e_(k+1) at or below -T brings an edge while the PFD holds down. That edge is ignored and the next one is compared, e_(k+1) = e_(k+1) + N / f_k.

The proportional path sees e_k clipped to +-T. After a slip the error restarts near zero with the same sign, so the proportional path keeps pulling towards the right frequency while the feedback slips. An ignored edge of a fast slip can lie before the reference edge at which the model learns of it. It is then sent at that reference edge, with transitions 5 ps apart, so that the count of feedback edges stays exact and only that edge's time is late.

The sampler reads the feedback's level, not the PFD. Its sign is right while a late error is shorter than the feedback's low time, (1 - high_fraction) N / f, and an early error shorter than its high time. Beyond that it reads the previous or next feedback pulse and decides the wrong way, as in the circuit.

Integrator
----------

``Integrator.clock`` takes the inputs seen at one reference edge and returns the code after it. The accumulator has 10 integer and 6 fraction bits, saturates at both rails, and moves only while ``enable`` is high. ``load`` sets it to the preset and clears the delta-sigma residue. The decision passes two synchroniser flops, so a decision taken at edge k reaches the code at edge k + 3.

K_i starts at step 0 after a reset or ``restart`` and steps down by one at the update after each counted reversal of the synchronised decision while enabled, never past ``gain_floor``, if that update's count is regular too. A reversal counts only when the feedback count rose by exactly one at each of the last 64 updates (``regular``, kept by a counter that is full after a reset), since a slip turns the decision without saying anything about the balance. A reversal that this rule blocks also blocks the next reversal (``skip``, cleared by ``restart``), because the slip turns the decision a second time where the PFD wraps, which the count does not show. ``Loop`` takes ``regular`` from the plant's falling feedback edges in the update two edges before, as the logic's synchroniser sees them. The first step-down after a restart, a load or a gear-up moves the accumulator by the new gain like any update. The last step-down, to 2^-6 LSB, does the same. Any other step-down sets it to the midpoint of the last two confirmed turning points, ``(turn + turn_new) >> 1`` on the accumulator's integers, which truncates it to 2^-6 LSB. ``turn_new`` holds the accumulator as it stood at the update that saw the last counted reversal (``pending``), and it moves into ``turn`` at the step-down. The residue is kept at the jump.

A run of ``GEAR_RUN`` (256) decisions of one sign at step 3 or 4 takes K_i straight back to step 2, after which it steps down again at each counted reversal, with no midpoint at the first. This follows a disturbance that the proportional path only holds, such as a frequency step in lock.

``Loop.run(updates, enable=False)`` holds the accumulator, so that only the proportional path acts, as the transfer test needs.

``Integrator(early=None)`` is the state after a reset, in which the synchroniser flops hold no decision, and a reversal is counted only once both hold one. ``Loop`` starts with both flops holding the decision of the start error, as after a run at that error, so that the first updates carry no reversal that the start did not cause. ``Loop(..., from_reset=True)`` starts instead from the reset state, as the RTL leaves its reset half an update after the phase step in the loop bench. The flops' reset value reads late, so the code rises for two updates before the first decision acts, and an early step lowers it only from the third.

=========  ========  ====================================
gain_step  K_i       Accumulator step (units of 2^-6 LSB)
=========  ========  ====================================
0          1 LSB     64
1          1/4 LSB   16
2          1/16 LSB  4
3          2^-5 LSB  2
4          2^-6 LSB  1
=========  ========  ====================================

From the loop bench's start (4 LSB below the balance, 50 ps late, from reset) on the parameters that the model bench measured at tt and ss (``signoff sim`` of the model bench in ``/tmp/m15tt`` and ``/tmp/m15ss_0p665v_125c``, schematic), ``Loop`` reached gain steps 1 to 4 at updates 13, 52, 57 and 82 at tt and 14, 55, 60 and 86 at ss, with the step-down still taken in the update of its reversal. In the clean-clone sign-off of 1a75667, with a midpoint jump at every step-down and step 3 as the final step, the loop bench's plan reached step 3 at update 33 to 35 (its cap of 81 to 83 less 48). The walk back at 1/4 LSB from the first reversal's overshoot of about K_i (1/a + L + 1) LSB now takes about 40 updates, the price of a first step-down that is safe after a start or a slip reversal. A midpoint at the last step-down landed about 2.4 LSB from the balance, because the older turning point was taken at four times the gain before a jump, and a window of 20 updates from the 10th after the final step then read a mean of -12.3 ps at tt and -12.1 ps at ss, walking back at 2^-6 LSB an update. Without that jump the same windows read -2.2 and -3.2 ps, and the final step came at the same update. Windows of 20 updates that began at the final step, or 4 or 10 updates after it, drifted 2.9 ps at most at the three corners.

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

Jitter transfer, peaking and limit cycle
----------------------------------------

``transfer`` is the closed-loop jitter transfer of the proportional path alone with its delay d, from the reference's phase to the output's:

.. code-block:: text

   H(z) = a ((1 - d) z + d) / (z^2 - (1 - a (1 - d)) z + a d)

H(1) = 1. For d = 0 the loop is first order, H = a / (z - 1 + a), with no peaking for a up to 1 and 20 log10(a / (2 - a)) at f_ref/2 above that. ``peaking_db`` is the largest gain of this H over 0 to f_ref/2, never below 0 dB. The jitter bench takes its transfer functions from ``transfer``.

The integral path is a bang-bang path. Its small-signal gain is set by the size of the error that the sampler sees, so it gives no transfer function to write down, and it has to be measured. ``jitter_transfer`` runs ``Loop`` once for each modulation frequency f_m, from a zero error at the balance code at the final gain step (2^-6 LSB, with the gear-up on), with the reference's phase phi_k = A_m sin(2 pi f_m k T). After ``TRANSFER_SETTLE`` (2048) updates it takes the output's phase e_k + phi_k over the next ``TRANSFER_UPDATES`` (4000), and ``tone_ratio`` divides the output's component at f_m by the reference's, a DFT over whole periods of the modulation. A frequency that does not fill whole periods of the 4000 updates (a multiple of 100 kHz), an amplitude outside 0 to T/8 and a non-numeric input raise ``ModelError``. ``transfer_peak`` gives the largest gain in dB of the measured transfer and its frequency, with no clamp at 0 dB. With the accumulator held (``integrate=False``) the measured transfer is the closed form above.

Because the integral path's gain falls as the error grows, the measured transfer depends on A_m. A small modulation leaves the sampler's decisions to the limit cycle, which makes the integral path's linearised gain large and the peaking large. The model bench therefore measures at several amplitudes and reports the largest peaking (Model bench reference, Loop figures). The model holds no device noise, so at the smallest amplitudes only its own limit cycle dithers the sampler, and the circuit's noise may lower the peaking there.

``limit_cycle`` runs ``Loop`` from a zero error at the balance code (or a given code), with the gain step held (4 unless given) and the gear-up on, discards the settling updates and returns the phase error's rms and mean in ps, its largest tone, the longest run of one-sided decisions (``longest_run``) and the number of gear-ups. The tone's amplitude A comes from a flat-top window, which reads a tone between two bins to within 0.01 dB, and is given at the output as the sideband 20 log10(pi f_out A) dBc, the same formula as the loop bench's spur.

Limits it keeps and what it leaves out
--------------------------------------

The model keeps the PFD's +-T range and its hold through slips, the proportional path's clip and its offset, a separate gain for each sign, the sampler's window and offset, the accumulator's rails and the code's clamp, the measured DAC curve and band ratios, and the temperature factor. It raises ``ModelError`` on a code, band, N or temperature outside the tuning's range, and on a frequency at or below zero.

It leaves out device noise, so its rms figures are those of the deterministic limit cycle only. It also leaves out the sample pairs' mismatch (the f_ref/2 tone), the PFD's dead zone and reset delay other than e_pfd, the DAC's settling and glitches, the sampler's aperture and metastability, a temperature dependence of K_p, and the kit buffers' delays. A band change acts at once.

Tests
-----

``tests/test_model.py`` runs in about three seconds, most of it in the comparison with the RTL.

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
   * - ``test_temperature_factor``, ``test_local_tuning``, ``test_tuning_outside_range``
     - factors 1.04 at -40 C, 1.02 at -7.5 C and 0.985 at 75 C between runs at -40, 25 and 125 C, and 130 C raises. A local tuning is 3.2 GHz at code 596 in every band at every temperature and 4.05 MHz higher 4.5 codes above, with its balance at 596. Codes 1024 and -1 and band 16 raise
   * - ``test_anchored_dac_*``, ``test_anchored_tuning_through_json``
     - exact at anchors 0, 31, 32 and 1023, codes 3 and 100 on the superposed bits' shape between them, anchors that miss code 0 or 1023, do not rise, are not whole codes or have a missing, negative or non-numeric share raise, and the anchors survive a JSON round trip
   * - ``test_late_raises_code_within_latency``, ``test_loop_moves_code_towards_balance``
     - a held late decision raises the code at the third update and an early one lowers it, and with the schedule the update that sees the first reversal still moves by 1 LSB, and the next steps down and moves by 1/4 LSB. The loop at +40 ps and -40 ps reads codes 512, 513, 514 and 512, 511, 510
   * - ``test_gain_schedule``
     - steps 0, 1, 2, 3 and 4 one update after the reversals, which come two updates after the input, with moves of 64, -64 at the first reversal, then -16 (no jump), the midpoints 32976 and 32954 of turning points 33024, 32928 and 32980, and +1 at the step to 4, which leaves the turning point at 32954
   * - ``test_step_down_midpoint_truncates``, ``test_first_step_down_has_no_jump``
     - turning points 32001 and 32832 give 32416 (an odd sum truncated) one update after the reversal, which itself moves by 1/4 LSB to 32816. With no turning point held the step-down moves by 1/16 LSB to 32812 and records 32832
   * - ``test_reversal_counts_after_64_regular_updates``
     - a reversal 0, 10 or 63 updates after an irregular count keeps step 0 and records no turning point, one 64 updates after it steps down to 1 at the next update
   * - ``test_irregular_count_after_reversal_keeps_gain``
     - a counted reversal whose next update carries an irregular count keeps step 0, drops its turning point and clears the quiet counter, and the reversals three and five updates later are blocked and set ``skip``
   * - ``test_blocked_reversal_blocks_the_next``
     - counted, blocked by an irregular count, skipped 80 updates later and counted give steps 1, 1, 1 and 2 with ``skip`` 0, 1, 0 and 0. Two blocked reversals in one slip skip only the next, and a restart clears ``skip``, so a reversal 80 updates later steps down to 1
   * - ``test_gear_up_after_the_run``
     - step 4 up to decision GEAR_RUN - 1 of a one-sided run, step 2 at decision GEAR_RUN with a move of +4 and no turning point held, step 2 through 768 more, then step-downs to 3 and 4 by -2 and +1 with no jump, each after a reversal that moved by the old gain. With a floor of 2 the run gears nothing up and keeps the turning point
   * - ``test_first_decision_after_reset_is_no_reversal``
     - from reset, early decisions give codes 513, 514, 513, 512, 511 and 510 at step 0, and the first reversal steps down to 1
   * - ``test_gain_floor_and_restart``
     - twelve alternating decisions stop at each floor from 0 to 4, and a restart returns to step 0
   * - ``test_hold_load_and_rails``, ``test_delta_sigma_mean``
     - code 1022 rising holds at 1023, enable low holds it, a load of 1 reads 1, code 1 falling holds at 0, and a held fraction of 16/64 gives a mean code of 100.25 over 64 updates
   * - ``test_gain_schedule_settles_at_balance``
     - gain step 3 at update 67, 53 and 83 and step 4 at update 102, 85 and 114 at a = 0.137, 0.212 and 0.076, step 4 kept to update 299, and a mean code within 0.1 LSB of the balance over updates 200 to 299
   * - ``test_integrator_matches_rtl``
     - 40 000 updates of random stimulus against ``rtl/tayra_integrator.sv`` in Icarus (``tests/cases/integrator_twin.sv``), with the code, gain step, accumulator, turning point and its valid flag, residue, quiet counter, run counter, ``skip``, ``pending`` and ``turn_new`` equal after every update. The stimulus must reach every floor from 0 to 4 and at least 5 each of gear-ups, step-downs with and without a jump, reversals blocked in a slip, reversals skipped after one and counted reversals dropped at their confirmation
   * - ``test_bang_bang_limit_cycle``
     - 1 LSB at 1 MHz a code with a = 1: codes 593 to 600, 14 updates a period, 5.469 ps peak to peak, 1.611 ps rms, and a tone at f_ref/14 of the size that the triangle of codes gives
   * - ``test_largest_tone``, ``test_largest_tone_bad_input``
     - a 1 ps tone at 3.37 MHz found beside one of 0.3 ps at 21.3 MHz in either order, within 0.05 dB, and an error sequence of zeros, of NaN or in two dimensions raises
   * - ``test_first_order_peaking``, ``test_transfer_matches_step_response``
     - 0, 3.52 and 9.54 dB at a = 0.2, 1.2 and 1.5 with d = 0, and H(z) against the plant's own step response
   * - ``test_reference_phase_moves_the_error_and_the_edges``, ``test_reference_phase_refuses_garbage``
     - a reference 10 ps late from update 5 on moves a 3 ps error to -7 ps and the decision from late to early, update 4's period of T + 10 ps holds two rises and the next ones one each at T - 7 ps, and a phase of NaN or text raises
   * - ``test_held_integrator_transfer_matches_the_closed_form``
     - with the accumulator held, the measured transfer at 11 frequencies from 1 to 150 MHz equals ``transfer`` within 0.1 %, and peaks by 2.386 dB at 65.8 MHz at a = 0.9, d = 0.4 and by -0.040 dB (no peaking) at 1 MHz at a = 0.15, d = 0
   * - ``test_integrator_lifts_the_transfer_below_the_bandwidth``
     - the integrator lifts the transfer at 2 and 5 MHz by more than 5 % over the held loop, and leaves it within 5 % at 40 MHz
   * - ``test_jitter_transfer_refuses_garbled_input``, ``test_tone_ratio_*``, ``test_transfer_peak_*``
     - a tone of 0.5 at -0.3 rad read back beside a harmonic and an offset, and 2 at +0.3 rad the other way round, the largest of 0, 1.58 and -3.1 dB in either order with nothing clamped, and a frequency off the whole periods or at f_ref/2, no frequency, a NaN, zero or too large amplitude, unequal lengths, NaN samples, a reference without the tone and a zero transfer raise
   * - ``test_loop_arrays``
     - five arrays of one value an update
   * - ``test_json_*``
     - round trip, and a missing, unknown or garbled field or a text that is no parameters raises
   * - ``test_other_tuning_runs_but_is_not_written``, ``test_model_inputs_outside_range``
     - a tuning object of another class runs and is refused by ``to_json``. N = 5 and 11, a start error of T, 130 C, and a balance that band 0 does not reach raise

``tests/test_sampler_chain.py`` follows the offset's sign from a record to the model's decision. Synthetic records of the sampler run and of a flop seed, with a flop that reads early up to +2.6 ps (and, mirrored, up to -3.4 ps), give +2.5 ps through ``parameters.decision_offset`` and through ``flop_offset.decisions`` and ``flip_point``. ``Parameters`` built from that offset and read back from JSON, as the model bench writes them for its cocotb runs, make both ``Plant`` and ``Loop``'s synchroniser read +1 ps as early and +4 ps as late (and -4 ps early, -3 ps late in the mirror). A record whose flop never flips fails.
