Loop bench stopped by its own projection in the project's CI
============================================================

The project's CI ran commit 155c300 and the loop bench gave no figure at any corner, so ``lock_typical`` failed and the sign-off ended SIGNOFF FAIL after 2403 s. Only the last lines of that log were available here, and they do not name the cause. The clean-clone runs of a1a8c82 on this machine had projected 25.8, 22.7 and 26.0 minutes at the caps (schematic, ``/tmp/ci4``), and the bench fails a corner projected past 30 (design-review finding LR-2), so a machine some 15 to 30 % slower, or more loaded, would stop the corners there. The same commit's loop bench at tt, run alone here, locked after 90 updates (``make loop`` in ``/tmp/s1``, schematic).

Cause, as far as it is known: the projection is the block runs' minutes and the cap times the +50 ps run's processor seconds an update, all measured beside the other benches, and the cap is the model's own plan and 48 updates for the flop's band, so it lies well above the run's own length.

Not mended. Attempt 2 of ``doc/attempts/ci_time.rst`` shortened the runs and the block phase's duplicates, but the projections of its two clean-clone runs were 28.5, 23.0 and 26.1 minutes (5f4153c, ``/tmp/ci6``) 26.6, 21.2 and 23.8 (790f655, ``/tmp/ci7``) and 22.1, 18.6 and 19.8 (6cf9525, ``/tmp/ci8``), the same benches on the same machine, so at tt the projection stands no lower than before: starting at the final step made the model's plan walk from the start to its lock at the sampler offset of 2.51 ps, and the cap rose from 79 to 120 once reversals during the step's decay stopped counting. The levers that would lower it, a plan that holds the flop's measured band and the specification's two-run form, are listed in that record.
