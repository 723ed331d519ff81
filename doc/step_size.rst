Time step of the loop bench
===========================

Every transient of the loop bench runs with one maximum time step (``STEP`` in ``tayra/loop.py``), given as ``.tran STEP STOP 0 STEP``. The step is 4 ps. At 4 ps the loop's response to a phase step followed that of a 1 ps run to within 0.26 ps once each run's own static phase was taken out, and the static phases differed by 1.4 ps, less than a quarter of one DAC code's worth.

Comparison with a preset at each step
-------------------------------------

Three slices of the loop bench ran side by side at tt (``tt_0p70v_25c``), at maximum steps of 1, 2 and 4 ps, each on one core in its own folder (``/tmp/loop2/slice_s1``, ``slice_s2`` and ``slice_s4``), on the corner header and netlist that ``signoff sim signoff/tayra.toml loop`` writes. Each slice measured its own preset at its own step with ``tayra.loop.Bench``: the oscillator runs for band and code, the proportional run and the two start runs. It then ran the loop deck for 24 updates from a 50 ps start error, with the integrator held in reset at that preset code. A slice of at least 3 / a updates (21 at a = 0.141) covers the settling of the proportional path. The runs used the circuits of the repository after the pump's source mirror was matched to its sinks, with the PFD's latches started idle.

The code was held so that the slices compare the proportional loop alone. With the integral path running, the first reversal of the sampler and every decision after it would depend on a few ps of static phase, and the codes would part by whole LSB.

.. list-table:: presets of the slices at tt
   :header-rows: 1

   * - Maximum step
     - Band, code
     - Frequency at the code (GHz)
     - kp_early, kp_late (Hz/s)
     - e_pfd (ps)
     - d
     - a
   * - 1 ps
     - 7, 599
     - 3.20040
     - 1.798e17, 1.812e17
     - 1.20
     - 0.116
     - 0.1410
   * - 2 ps
     - 7, 599
     - 3.20013
     - 1.798e17, 1.811e17
     - 1.21
     - 0.116
     - 0.1410
   * - 4 ps
     - 7, 601
     - 3.20096
     - 1.798e17, 1.809e17
     - 1.17
     - 0.117
     - 0.1409

Each sequence of phase errors was fitted as e_k = e_0 r^k + c (1 - r^k), with e_0 the measured first error, r the ratio by which the error decays in one update and c the static phase that the frequency at the held code leaves. The fitted line followed the readings to within 0.5 ps in every slice. The sequences were compared update by update with that of the 1 ps run, both as read and after each run's own term c (1 - r^k) was taken out.

.. list-table:: loop slices at tt, 24 updates, code held
   :header-rows: 1

   * - Maximum step
     - First, last error (ps)
     - r
     - c (ps)
     - Largest difference from 1 ps, as read (ps)
     - Largest difference from 1 ps, c removed (ps)
   * - 1 ps
     - 49.99, -0.52
     - 0.8496
     - -1.28
     - 0
     - 0
   * - 2 ps
     - 49.98, 7.44
     - 0.8466
     - 6.83
     - 7.96
     - 0.47
   * - 4 ps
     - 50.19, 1.02
     - 0.8489
     - 0.16
     - 1.54
     - 0.26

.. list-table:: run times of the slices, three side by side with other simulations on the machine
   :header-rows: 1

   * - Maximum step
     - Oscillator runs (s)
     - Proportional run (s)
     - Start runs (s)
     - Loop run, 24 updates (s)
     - Whole slice (s)
   * - 1 ps
     - 177
     - 284
     - 198
     - 1321
     - 1980
   * - 2 ps
     - 115
     - 154
     - 118
     - 717
     - 1105
   * - 4 ps
     - 71
     - 85
     - 80
     - 375
     - 611

As read, no step kept within 1 ps of the 1 ps run. At 4 ps the difference grew to 1.08 ps by the sixth update and to 1.54 ps at the end, along the curve c (1 - r^k), and the decay ratio was that of the 1 ps run within 0.0007. The difference is therefore a static phase of 1.44 ps, which the proportional path holds against a frequency 0.26 MHz away from that of the 1 ps run at its code. A DAC code moves the frequency by 0.86 MHz, so a preset, which holds a whole code, can't resolve such an offset, and in the bench the integral path takes it up. The 4 ps step is adopted on that ground. Note that this comparison does not show the sampler's balance point, which sets the phase in the lock window, to be the same at both steps.

The 2 ps slice decayed at a ratio within 0.003 of the 1 ps run, but held a static phase 8.1 ps later at the same code, 599. That is a frequency 1.46 MHz lower in the loop deck, while the oscillator runs at 2 ps read only 0.27 MHz less than at 1 ps at that code. The 4 ps loop deck was likewise about 2.0 MHz slower than the 1 ps one at equal code, against 1.2 MHz in its oscillator runs, which therefore chose code 601. The cause of the larger shift in the loop deck was not traced.

The first attempts of two slices failed on the simulator's last step, the 1 ps oscillator run with "timestep too small" at its stop and the 2 ps proportional run with a repeated last time point. Both were rerun after the fix in ``doc/failures/loop-last-step.rst``, and the times above are those of the reruns.

Comparison with the 1 ps preset
-------------------------------

An earlier comparison ran the same kind of slice at 1, 2 and 4 ps (``/tmp/loop/step/s1``, ``s2`` and ``s4``), all at band 7 and code 596 from a preset measured at 1 ps, with the deck and circuits before the start runs, the pump's matched source mirror and the PFD's start state. The integrator's load input was held high, so the code stayed at 596.

.. list-table:: earlier loop slice at tt, 24 updates, code 596 from a 1 ps preset
   :header-rows: 1

   * - Maximum step
     - Start run (s)
     - Loop run (s)
     - Largest difference from 1 ps (ps)
     - Last phase error (ps)
     - Frequency (GHz)
   * - 1 ps
     - 107
     - 1408
     - 0
     - -2.6
     - 3.20044
   * - 2 ps
     - 66
     - 781
     - 13.0
     - 10.3
     - 3.20026
   * - 4 ps
     - 41
     - 498
     - 16.2
     - 13.5
     - 3.20023

The first compared error was 35.0 ps in all three runs, and the difference grew to a static offset through the slice. The coarser steps slowed the ring, and with the code fixed from the 1 ps preset the loop turned that into a late phase of about 5.7 ps for each MHz. That comparison measured the preset's frequency error at the coarser steps, not the loop's dynamics, and it kept the bench at 1 ps until the comparison above was made.
