Integrator wrapper reading its reset value as a decision
=========================================================

Once the +50 ps run started at the final gain step (commit 7d38bac), the bench wrapper ``benches/tayra_integrator_run.sv`` took the first decision it saw at that step from its own synchroniser's reset value, which reads late. A run at the final step whose first sampled decisions were early would have counted that reset value as a late decision and its first real one as a reversal, and settled on a window with no real turn. No run showed it, since the +50 ps step starts late; it was found by reading the wrapper against its twin ``loop.settled_update``.

Cause: the wrapper had no record of whether its synchroniser held a sampled decision, which a run that reached the final step only after tens of updates never needed.

Fix: the wrapper and its twin take no decision until one sampled decision has come through the synchroniser. ``tests/cases/tb_integrator_run.sv`` runs a second wrapper from the final step with early decisions alone, which must not settle; it fails on the old wrapper.
