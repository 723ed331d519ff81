Loop run at ff stopped by the solver
=====================================  =====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================

In the clean-clone sign-off of b8e9b82 the ff loop bench's main run stopped with "Timestep too small; time = 4.63837e-08, timestep = 5e-24: cause unrecorded". That run is the +50 ps step in band 5 from start code 500. The stop came about 16 updates after the integrator's reset was released. The control block then resumed a transient that the co-simulated integrator could not run again, so the log held no halt marker. The bench exited, and the seven loop rows at ff had no value. The tt and ss runs ran through, and so did the ff runs of the -50 ps and frequency steps.

The deferred step-down of ``doc/failures/integrator-registered-count-lag.rst`` changes the code's course from the first reversal on. The ff run of 6ccfce4, with the step-down in the reversal's own update, ran through at the same corner.

Runs
----

Each run below is ngspice on its own, outside the sign-off and beside other runs, on the main-run deck of that sign-off (``/tmp/ffrep``) with one change.

=====================================  =====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Deck                                   Result
=====================================  =====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
as in the sign-off (4 ps, gear)        stopped at 46.3837 ns, the same time again
4 ps, gear, ``itl4=100``               stopped at 46.3837 ns
4 ps, trapezoidal rule                 stopped at 0.528 ns
5 ps, gear                             stopped at 1.467 ns
3 ps, gear                             past 60 ns in a short run; the whole run stopped at 117.703 ns
2 ps, gear                             the whole run, halted at 197.686 ns at the final gain step and ended at 299.187 ns, in about 70 minutes beside the sign-off
=====================================  =====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================

In the last 3 ns before the 4 ps stop, neither the sampler's decision nor any code or gain bit moved. No event of the logic therefore fell inside a rejected step, as in ``doc/failures/loop-cosim-timestep.rst``. The stop came 18 ps after a feedback edge and 6.4 ps before a reference edge began. The 3 ps stop lay 43 ps after a reference edge, so the stops follow no one edge. More Newton iterations did not move the 4 ps stop, so the equations fail to converge there at any step. Only the operating point shows "singular matrix" (at ``n.xcore.xpfd.ndrn1#t``), and it does so at tt as well.

Status
------

Not fixed. A second run at 3 ps was tried as the fix (commit d344806) and withdrawn, because the whole 3 ps run stopped as well. The seven loop rows at ff are listed in ``signoff/pending`` until a fix holds at every corner. The next step is to find the node that fails to converge around 46.38 ns, starting in the PFD, whose operating point is singular. A 2 ps step ran the whole deck through, but at about twice the time of a loop bench that already takes 56 minutes a corner in the sign-off, and coarser steps only moved the stop.
