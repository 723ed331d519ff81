Model agreement at ss
=====================

The specification's row model_agreement compares the phase-step responses of the sampled model (``tayra.model.Loop``) and the transistor loop in the loop bench, from the 50 ps step through the first reversal of either sampler decision plus the latency of two updates. ``step_error_pct`` is their largest difference in percent of the step, and the limit is 20 %. The model takes its tuning, proportional gains, offset, linear range and delay from the bench's own block runs at the same corner (``doc/loop.rst``).

Starting point
--------------

In the clean-clone sign-off of commit 833be41 at ``ss_0p665v_125c`` (loop bench, schematic loop, trapezoidal integration), the figure was 21.4 % over a window of 15 updates. The model's error fell faster than the circuit's by 0.2 ps after the first update and by about 0.8 ps more in each update after it, to 10.7 ps at update 14, while both codes rose by 1 LSB an update from the start code 493.

The cause was traced in that run's ``loop.data``. The circuit's frequency in each update was read from the oscillator's rising edges between two reference edges, and the proportional part, (1 - d) kp (e_k - e_pfd) + d kp (e_(k-1) - e_pfd) with the bench's measured kp, e_pfd and d, was taken off. What remains is the tuning that the circuit ran at each code.

.. list-table:: tuning during the step, ss, run of commit 833be41
   :header-rows: 1

   * - Code
     - Circuit (MHz)
     - Model (MHz)
     - Difference (MHz)
   * - 494
     - 3192.76
     - 3193.82
     - -1.06
   * - 497
     - 3196.71
     - 3198.10
     - -1.39
   * - 500
     - 3200.34
     - 3202.38
     - -2.05
   * - 503
     - 3203.90
     - 3206.66
     - -2.77
   * - 507
     - 3209.01
     - 3212.37
     - -3.37

Over updates 1 to 14 the circuit's tuning rose by 1.24 MHz a code, and the model's by 1.43 MHz a code. The proportional gain was checked over updates 17 to 29, where the code stayed at 497 to 500 and the error moved by 28 ps. A fit with one tuning value for each code gives 1.93e17 Hz/s, against the bench's kp_early of 1.93e17 and kp_late of 1.98e17 Hz/s, so the gain is not the cause.

Both parts of the tuning's error come from the preset's runs. The code run reads the preset code in its first segment, 1.5 to 3 ns after the oscillator starts, while the oscillator still runs 2 to 3 MHz fast with its control node already settled. The tuning slope is the chord from code 256 to 512 of the band run, which holds the DAC's carry steps into the coarse group at the multiples of 32, while the codes of the step (493 to 508) cross none. A copy of the code-run deck at the corner, with the codes 497, 493, 497, 509 and 497 for 3 ns each and the trapezoidal integration of that run, read 3198.10 MHz at 497 in the first segment, the bench's own figure, and 3195.93 and 3194.97 MHz in the third and fifth. It read 3190.90 MHz at 493 and 3210.48 MHz at 509. The least-squares line through the settled readings at 493, 497 and 509 rises by 1.221 MHz a code.

Each attempt below was scored on saved traces with ``tayra.loop.model_run`` and ``measure.step_error_pct``, the circuit's record unchanged. Every figure compares the model with the schematic loop.

Attempt 1: the flop's mean offset in the model
----------------------------------------------

The loop bench's flop runs read a mean offset of 1.93 ps over 16 seeds, where a positive offset means that a feedback edge that much late still reads early. The model's ``sampler_offset`` was then added to the error before the decision, so the flop's offset entered as -1.93 ps. That sign was the model's error (design-review finding LR-1), and the model now reads early for an error below the offset, the sign of the record. On the trace of commit 833be41 the figure became 19.5 % over 14 updates. The differences of updates 0 to 13 did not change (9.8 ps at update 13), and the figure fell only because the model's decision reversed one update earlier, at update 11, which shortened the window. The flop's hysteresis of 3.5 ps also puts its flip after a run of late decisions near 0.2 ps, not 1.93 ps, and the model holds no hysteresis. The change was not adopted.

Attempt 2: settled readings through the step's codes
----------------------------------------------------

The code run was made four segments long, at the preset code (a warm-up), the start code, the preset code again and 16 LSB above the start code. The preset's frequency and idle currents came from the third segment, and the model's tuning was the least-squares line through the three settled readings. On the trace of commit 833be41, with the readings of the deck copy above, the figure became 9.3 % over 16 updates.

The whole bench was then run with this change on a working tree of commit 0bcbeed, whose decks use gear integration (``signoff sim signoff/tayra.toml loop --corner ss_0p665v_125c``). It read 3191.36 MHz at the start code 497, 3196.39 MHz at the preset code 501 and 3213.54 MHz at 513, against 3198.5 MHz in the first segment, and ``step_error_pct`` was 13.6 % over 15 updates. The model built as before, from the first segment's reading and the chord, gives 8.4 % on the same transistor trace. The loop's own tuning in that run, read as above, rose by 1.22 MHz a code from 498 to 511 and lay at 3197.9 MHz at code 501, 1.5 MHz above the settled reading and 0.6 MHz below the first segment's. The code 513 lies past the carry at 512, which the step did not reach, so the line's slope was 1.40 MHz a code. The change was not adopted.

Attempt 3: the slope alone
--------------------------

The level was left at the code run's first segment, as before, and only the slope was taken between the settled readings at the start code and the preset code, a pair that a carry splits only where a multiple of 32 lies in the 4 LSB between them. Both integration methods read 1.258 MHz a code there. The figure became 13.5 % on the trace of commit 833be41 and 2.2 % on the trace of attempt 2's run. The whole bench with this change was stopped after its band runs, to free the core for the core runs under State, and its transistor deck is the same as attempt 2's, so the figure on that trace stands for it.

At ``tt_0p70v_25c`` the sign-off of commit 0bcbeed read 33.4 % over 12 updates. There the loop's own tuning lay 2.4 to 5.3 MHz above the model's (preset code 571, 3198.43 MHz in the code run's first segment, 1.55 MHz a code), and the chord's steep slope hid part of that offset. With a slope of 1.30 MHz a code, the loop's own from code 568 to 575, which stands in for the block reading that was not run at tt, the figure becomes 39.1 %. The change would help ss and harm tt, so it was not adopted.

State
-----

Nothing was adopted, and ``tayra/loop.py`` builds the model as before. At commit 0bcbeed the sign-off reads 8.8 % at ss, within the limit, 33.4 % at tt and 27.2 % at ``ff_0p735v_m40c``, beyond it.

The slope is understood. The chord from code 256 to 512 is 15 to 20 % steeper than the tuning over the step's codes at both corners. The level is not. The loop's tuning at the preset code differs from the code run's reading by -1.4 MHz at ss with trapezoidal integration, -0.5 MHz at ss with gear integration and +3.1 MHz at tt with gear integration, which is 0.02 to 0.1 % of the frequency. In the oscillator deck alone, the same code reads 2 to 3 MHz lower 5 ns after the start than 1.5 ns after it, and 4 to 5 MHz lower with gear integration than with trapezoidal. A fix of the slope alone moves the figure by whichever sign the level error has at a corner, so the level must come first, from a run whose oscillator sees the loop deck's own surroundings and time steps.

The level was read in the loop deck's own surroundings by a copy of the bench's ``free`` deck of commit 0bcbeed (gear integration), the whole core with the integrator held at the start code and the pump never enabled, run to 10 ns at ss and ff and 12 ns at tt. The oscillator read 3192.7 MHz at code 497 at ss, still falling by about 0.2 MHz a ns at 9 ns, 3195.0 MHz at code 567 at tt and 3194.5 MHz at code 500 at ff, both flat from 3 ns. The loop's tuning at these codes in its first updates lay 0.8 to 1.5 MHz higher at ss, 0.5 to 1.6 MHz higher at tt and 0.3 MHz higher at ff, while the code run's line lay 3.3 MHz lower at ff and 3.3 to 4.4 MHz lower at tt. Why the core's oscillator runs faster than the oscillator deck's at one code was not found.

.. list-table:: step_error_pct on the traces of commit 0bcbeed with the level from the core run
   :header-rows: 1

   * - Tuning of the model
     - ss (%)
     - tt (%)
     - ff (%)
   * - as built (code run's first segment, chord)
     - 8.8
     - 33.4
     - 27.2
   * - core run's level, chord
     - 7.4
     - 9.2
     - 5.1
   * - core run's level, the loop's own slope over the step (1.258, 1.30 and 1.56 MHz a code)
     - 6.2
     - 23.8
     - 13.0

At tt the step crosses the carry at code 576, where the loop's tuning rose by about 3.4 LSB in one code, and the chord's average of the carries stands in for it. A line without the carry misses it, so a slope read over the step's codes needs the DAC's carries as well, as ``model.Tuning`` holds them in its bit steps. The next attempt is the level from a held-code run of the core at the start code, which the bench does not make yet, with the chord kept. It was scored on the sign-off's traces only, not through the whole bench at any corner.
