Sign-off time
=============

The sign-off's aim is 30 minutes on a quiet 8-core machine for the whole ``.ci/run`` (setup, the tests and ``signoff run signoff/tayra.toml``), and at most 200 core-minutes of processor time, read as the user plus system time of ``.ci/run`` with ``/usr/bin/time -v``, so that a 2-core machine finishes within two hours. ``signoff run`` starts every bench at every corner at once, and then the faults, side by side, each rerunning its row's bench at that row's corners one after another.

Starting point
--------------

A clean-clone ``.ci/run`` of commit 16e0465, alone on the machine with an empty HOME, took 58.7 minutes: the spec rows 39.3 and the faults 18.0. A second such run took 322 core-minutes. The loop bench took 35.3, 33.7 and 39.3 minutes at tt, ss and ff, its block runs 12 to 14 minutes beside every other bench and then 123 to 132 updates from the integrator's reset. The inverted-sampler fault reran the whole loop bench at tt, and the DAC and band-capacitor faults reran the model and range benches at all three corners, one after another.

Single benches at one corner, alone on the machine apart from other short runs, on commit 16e0465 (``/usr/bin/time -v signoff sim``, ``/tmp/base``): the loop bench at tt 20.9 minutes, of which 2.2 minutes of block runs with about 10 core-minutes in them; the model bench at tt 2.7 minutes and 13 core-minutes; the range bench at tt 0.7 minutes and 3.6 core-minutes; the duty bench at tt 1.6 minutes and 1.5 core-minutes; the jitter bench at ss 5.3 minutes and 5.0 core-minutes.

Attempt 1
---------

Levers, all in commit a1a8c82:

* every bench but the loop bench runs at ``nice -n 10``, so the loop bench's chain gets the cores first;
* the loop bench's +50 ps run starts at 2^-5 LSB on the model's balance and ends once the decision has turned at the final gain step, 80 updates at tt against 123, while the -50 ps and frequency-step runs show the acquisition from the integrator's reset with 3 updates beyond their compared window, not 10, and share their start runs where they start from the same code;
* a failed or wrongly signed acquisition run stops the other loop runs, so the inverted-sampler fault's bench at tt took 4.6 minutes and 17.3 core-minutes alone (``/tmp/fault1``);
* the DAC and band-capacitor faults are held by rows of their benches at tt alone (``cold_start_lock_typical``, ``band_overlap_typical``).

No block run was taken out of the loop bench, since each one's figure is used. The loop bench alone at tt then took 13.9 minutes and 30.6 core-minutes (``/tmp/new3``).

Results are in the section below, from the clean-clone ``.ci/run`` of that commit. Two earlier clean-clone runs of this attempt were stopped once a fault in the bench was seen: in that of a36f201 the loop bench's projection before its loop runs stopped ff (``doc/failures/loop-projection-estimate.rst``), and in that of 6dc264d the ff window drifted 5.94 ps. In the second, with the spec phase whole, the loop bench took 21.2, 22.5 and 19.9 minutes at tt, ss and ff (block runs 5.5 to 6.5 minutes, then 80, 104 and 60 updates at 9.7 to 11.2 processor seconds an update, against 8.3 alone), the jitter bench 22.3 minutes at ss, the model bench 18.4, 8.1 and 8.5 minutes, the range bench about 11.5 minutes a corner and the duty bench 2.2 to 6.6 minutes, all at nice 10 beside the three loop benches.

Result of attempt 1
-------------------

The clean-clone ``.ci/run`` of commit a1a8c82, alone on the machine with an empty HOME, ended SIGNOFF OPEN in 36.5 minutes, with 230 core-minutes of processor time (user 13 644 s, system 157 s). Setup and the tests took about 2.5 minutes, the spec rows 1540 s and the five faults 571 s.

.. list-table:: benches in the clean-clone sign-off of a1a8c82 (minutes)
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop
     - 21.8
     - 23.6
     - 21.1
   * - loop's block runs
     - 5.5
     - 5.2
     - 5.9
   * - loop's +50 ps run (updates, processor seconds an update)
     - 90, 9.1
     - 114, 8.3
     - 70, 10.9
   * - model
     - 17.9
     - 7.8
     - 8.2
   * - range
     - 11.1
     - 11.0
     - 11.2
   * - duty
     - 6.0
     - 2.3
     - 2.3
   * - jitter
     -
     - 21.2
     -
   * - flow (no corners)
     - 6.6
     -
     -

The faults' benches took 6.6 minutes (inverted sampler, loop at tt), 4.9 (DAC bits, model at tt), 3.3 (band capacitor, range at tt) and 6.6 (flow), beside each other.

Neither aim was reached. The loop bench's chain is 21 to 24 minutes against its line of 15: its block runs take 5 to 6 minutes with the three corners' runs at once, and at the final gain step each reversal of the flop's decision takes tens of updates through its band of 2 to 3 ps, which the lock window must wait for (LR-3). The processor time is 230 core-minutes, of which the three loop benches hold about 95 and the duplicated block runs of the loop and model benches about 70. A 2-core machine would take at least 115 minutes. Ways not yet tried: the loop bench measuring only the DAC anchors near the codes that its comparison crosses, with a test that its model equals the model bench's there; one deck for all flop seeds of a bisection round; a flop with a narrower decision band, which shortens every walk at a small gain step.

Attempt 2
---------

The clean-clone sign-off of commit 155c300 run by the project's CI failed after 2403 s: the loop bench gave no figure at any corner. That run's whole log was not available here, only its last lines. The bench fails by itself where its projection at the cap passes 30 minutes (LR-2), and in the clean-clone run of a1a8c82 on this machine the projections were 25.8, 22.7 and 26.0 minutes, so a machine some 15 % slower, or a more loaded one, would stop every corner. This cause was not confirmed; the same commit's loop bench at tt ran alone here and locked after 90 updates (``make loop`` in ``/tmp/s1``).

Levers, in commits 7d38bac and 5f4153c:

* the +50 ps run starts at the final gain step, 2^-6 LSB, on the model's balance rounded to a code, so that no reversal at 2^-5 LSB and no walk after it come before the window: at tt 55 updates against 90 (``make loop`` in ``/tmp/s2``), and a cap of 79 against 134, which brings the projection down with it;
* a reversal at the final step ends the run only where its window starts after the 50 ps step's decay below 1 ps (``doc/failures/loop-window-on-step-decay.rst``), which the first of these sign-offs showed to be needed at ss;
* the loop and model benches run each identical block deck once a corner (``tayra/run_cache.py``, Transistor loop reference): in a ``signoff sim`` of both benches at tt (``/tmp/s3``) the model bench took its bands, DAC anchors, fine bits, pump reference, sampler and proportional runs, 14 decks, from the loop bench's runs, and printed the same figures as the clean-clone run of a1a8c82.

The first clean-clone ``.ci/run`` of this attempt, of commit 7d38bac (``/tmp/ci5``, empty HOME), ended SIGNOFF FAIL in 34.4 minutes with 178 core-minutes (user 10 538 s, system 151 s). The spec rows took 1191 s: the loop bench 15.3, 11.4 and 14.8 minutes at tt, ss and ff (55, 32 and 41 updates, block runs 5.0 to 5.8 minutes), the model bench 12.2, 2.9 and 3.0 minutes, the range bench about 10.4 minutes a corner, and the flow bench, which the sign-off started 13.3 minutes in, after the benches before it in its queue, ended the spec rows 6.5 minutes later. The ss run failed lock on the step's decay, which the second lever mends. Its faults took 796 s, but a loop bench at ss ran beside them on this machine from their start, so that figure is not the sign-off's own.

Result of attempt 2
-------------------

The clean-clone ``.ci/run`` of commit 5f4153c (``/tmp/ci6``), alone on the machine with an empty HOME, ended SIGNOFF OPEN in 34.6 minutes, with 214 core-minutes of processor time (user 12 689 s, system 163 s). Setup and the tests took about 1.6 minutes, the spec rows 1407 s and the five faults 570 s.

.. list-table:: benches in the clean-clone sign-off of 5f4153c (minutes)
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop
     - 18.6
     - 23.4
     - 21.9
   * - loop's block runs
     - 6.5
     - 6.0
     - 7.3
   * - loop's +50 ps run (updates, cap, processor seconds an update)
     - 55, 120, 11.0
     - 103, 116, 8.8
     - 63, 94, 12.0
   * - loop, projected at the cap
     - 28.5
     - 23.0
     - 26.1
   * - model
     - 14.8
     - 3.8
     - 3.8
   * - range
     - 12.5
     - 12.6
     - 12.8
   * - duty
     - 3.8
     - 2.4
     - 1.9
   * - jitter
     -
     - 20.1
     -
   * - flow (no corners)
     - 6.7
     -
     -

The faults' benches took 5.9 minutes (inverted sampler, loop at tt), 4.5 (DAC bits, model at tt), 2.9 (band capacitor, range at tt), 3.9 (logic bench) and 9.5 (flow), beside each other.

A second clean-clone ``.ci/run`` of the final commit of the attempt, 790f655, which changes only documents and ``signoff/pending`` since 5f4153c (``/tmp/ci7``, alone on the machine, empty HOME), ended SIGNOFF OPEN in 31.3 minutes with 196 core-minutes (user 11 590 s, system 148 s): the spec rows 1300 s and the faults 492 s. Its loop bench gave the same figures in 17.4, 21.7 and 20.0 minutes, with block runs of 6.0, 5.5 and 6.5 minutes, 10.3, 8.1 and 11.1 processor seconds an update and projections of 26.6, 21.2 and 23.8 minutes at the caps. The model bench took 14.1, 3.9 and 3.9 minutes, the range bench about 11.8 a corner, the jitter bench 18.7 and the flow bench 5.9; the faults' benches 5.0 (inverted sampler), 3.8 (DAC bits), 2.5 (band capacitor), 3.4 (logic) and 8.2 minutes (flow). The two runs of the same benches differ by 3.3 minutes and 18 core-minutes, so the 200 core-minutes that the second met are not held with any margin.

A third, of the review commit 6cf9525 (``/tmp/ci8``, alone, empty HOME), which adds the plan sweep, a fix of the run cache's key for relative includes and library sections that changes no key of these decks, and documents, ended SIGNOFF OPEN in 28.6 minutes with 174 core-minutes (user 10 276 s, system 141 s): the spec rows 1131 s and the faults 504 s. Its loop bench gave the same figures in 14.6, 18.8 and 16.8 minutes, with block runs of 5.0, 4.9 and 5.3 minutes, 8.6, 7.1 and 9.2 processor seconds an update, and projections of 22.1, 18.6 and 19.8 minutes; the model bench took 11.5, 2.9 and 2.9 minutes, the range bench about 10.0 a corner, and the flow fault 8.3 minutes.

In three clean-clone runs of the same benches alone on this machine the sign-off took 34.6, 31.3 and 28.6 minutes and 214, 196 and 174 core-minutes, and the processor seconds of one update of the +50 ps run at tt were 11.0, 10.3 and 8.6. Both aims were met in the third run only, so they are not held: the machine's own speed moves the sign-off by a fifth, and the loop bench's 15 minutes a corner and the faults' 8 minutes were missed in all three. Against attempt 1 the sign-off is 1.9 minutes and 16 core-minutes shorter, the model bench no longer repeats the loop bench's block runs, and the tt run is 35 updates shorter, but the ss run, which must now turn after the step's decay, walked 103 updates across the flop's band from a start code 0.75 LSB above its window's mean code. The loop bench's chain is still 19 to 23 minutes against its line of 15, and its block runs took 6.0 to 7.3 minutes with the three corners' runs at once, against 2.3 to 2.9 alone. The processor time per update of the +50 ps run was 8.8 to 12.0 s in the sign-off against 8.3 to 9.1 alone. The faults' 9.5 minutes is the flow fault's, which reruns the whole stock flow.

The caps are the model's own settling update (71, 67 and 45 at tt, ss and ff) and 48 updates for the flop's band, which the model lacks, so the projection at the cap, 28.5 minutes at tt, stands close to the 30 at which the bench fails (LR-2). At tt the transistors settled 16 updates before the model; at ss 36 after it. The model reads early below the sampler offset of the model bench's sweep (2.51, 3.51 and 1.52 ps), where the flop's seeded runs put the middle of the band at 1.15, 1.80 and 0.93 ps on average (``sampler_offset_stimulus`` in ``signoff/pending``), so the model's plan walks further than the transistors at tt.

Not tried: the final-step run from a -50 ps step, during whose decay the code walks down by about 0.25 LSB instead of up, which at ss would start the walk nearer the window's mean code and at tt and ff farther from it (483.55 and 503.20 against the start codes 483 and 503), though it might shorten the model's plan at tt, and so its cap, since in that plan the phase walks up to the sampler offset before the decision turns (not run), with the +50 ps step taken from the reset as the acquisition; a start code from the transistors' own frequency at the start code, which a free run long enough to measure it to 0.1 LSB would cost about two minutes of the chain; a plan whose decision holds the flop's measured band; the loop bench measuring only the DAC anchors near its codes; fewer runs at once in the benches at nice 10, which would lower the load beside the loop bench's chain; the specification's two-run form for a corner past 30 minutes.
