Lock window on the phase step's decay at ss
===========================================

In the clean-clone ``.ci/run`` of commit 7d38bac (``/tmp/ci5``, loop bench on the schematics), the +50 ps run started at the final gain step, 2^-6 LSB, on the model's balance rounded to code 503. At ss the transistors balanced about 0.7 LSB lower, so the phase settled towards about -4 ps, and the flop's decision turned early at update 17, while the proportional path was still bringing the 50 ps step down. The wrapper counted that turn, the run ended 12 updates later at update 31, and its window from update 12 drifted 7.5 ps against the limit of 5 ps, so ss failed lock. Earlier runs started at 2^-5 LSB, where that first turn stepped the gain down and the window came only after a later turn at the final step.

Cause: the settling rule asked for a turn at the final step but not for one after the step's decay, and a run that starts at the final step can turn on the decay itself.

Fix: a turn counts only where the window that it ends starts after the proportional path has brought the step below 1 ps, (1 - a)^k 50 ps at the corner's a (``loop.decay_updates``, ``loop.reversal_skip``, the wrapper's ``SKIP``). The model's plan, and so the cap, follows the same rule. ``tests/cases/tb_integrator_run.sv`` has a run whose decision turns within its skip and must not settle on that turn. With the fix ss locked after 103 updates (``make loop`` in ``/tmp/s4`` and the clean-clone runs of 5f4153c and 790f655, schematic).
