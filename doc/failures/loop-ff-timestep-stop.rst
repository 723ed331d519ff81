Loop run at ff stopped by the solver
====================================

In the clean-clone sign-off of b8e9b82 the ff loop bench's main run (+50 ps step, band 5, start code 500) stopped with "Timestep too small; time = 4.63837e-08, timestep = 5e-24: cause unrecorded", about 16 updates after the integrator's reset was released. The control block then resumed a transient that the co-simulated integrator could not run again, so the log held no halt marker and the seven loop rows at ff had no value. The tt and ss runs, and the ff runs of the -50 ps and frequency steps, ran through.

The stop is the solver's. The same deck run alone again stopped at the same time (``/tmp/ffrep``, ngspice on the deck of the sign-off). In the last 3 ns before it, neither the sampler's decision nor any code or gain bit moved, so no event of the logic fell inside a rejected step as in ``doc/failures/loop-cosim-timestep.rst``. The stop came 18 ps after a falling feedback edge. The deferred step-down had changed the code's course from the 16th update on, which is why the ff run of 6ccfce4 never met this point. The same deck stopped at 0.53 ns with the trapezoidal rule and at 1.47 ns at a 5 ps step, and at a 3 ps step it ran past 60 ns.

Fix
---

A run that gives up before its end is kept as ``NAME.stopped.log`` and run again whole at a 3 ps step, and the bench prints the stop. The retry is only taken for this message. Every other failure still ends the bench. At 4 ps the loop's response followed that of a 1 ps run to within 0.26 ps (``doc/step_size.rst``), so a run at 3 ps is at least as close.
