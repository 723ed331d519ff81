Time step of the loop bench
===========================

Every transient of the loop bench runs with one maximum time step (``STEP`` in ``tayra/loop.py``), given as ``.tran STEP STOP 0 STEP``. The step is 1 ps, because neither 2 ps nor 4 ps kept the loop's phase errors within 1 ps of a 1 ps run.

Comparison
----------

The comparison ran a slice of the loop deck at tt three times side by side, at maximum steps of 1, 2 and 4 ps, each on one core in its own folder (``/tmp/loop/step/s1``, ``s2`` and ``s4``), while other simulations shared the machine. Each run was the bench's start run and a loop run of 24 updates from a 50 ps start error at band 7 and code 596, with the deck and circuits of the repository before the changes recorded in ``doc/loop.rst`` (the 1 GOhm shunt in the prelude, one start run). The integrator's load input was held high, so the code stayed at 596 and only the proportional path moved the phase. A slice of at least 3 / a updates (22 at a = 0.137) covers the settling of that path.

The phase errors were compared update by update with those of the 1 ps run. The frequency is the output's mean over the last eight updates, from the interpolated cycle counts.

.. list-table:: loop slice at tt, 24 updates, code held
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

The first compared error was 35.0 ps in all three runs. The difference grew through the slice and ended as a static offset, which the proportional path holds against a slower oscillator. The coarser steps lengthen the ring's period slightly, and the loop turns that into a late phase of about 5.7 ps for each MHz. The decay of the error from one update to the next was the same within the readings' scatter. The 1 ps step is therefore kept for the preset runs and the loop run, and the oscillator, proportional, start and loop decks all use it.

A coarser step would be usable for a loop run whose preset is measured at the same step, because the integral path then takes up the frequency offset, but that was not shown here. At 1 ps the 66.7 ns loop run took 21 s for each simulated ns with the machine shared, against 11.7 s at 2 ps and 7.5 s at 4 ps.
