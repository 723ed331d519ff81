Lock window too soon after the final gain step
==============================================

The loop bench's +50 ps run ends ``TAIL`` updates after the transistor loop's own final gain step, through ngspice's ``stop when`` halt (``spice.run(..., halt=...)``), and no later than the model's plan. The first tail was the lock window plus 2 updates, on the assumption that the updates after the final step only wait. They do not. Every figure here comes from the schematics, in ``signoff sim`` runs of the loop bench at tt.

With a tail of the window plus 2 (``/tmp/new_tt2``), lock failed on a drift of 7.78 ps in the window, against the limit of 5 ps. The final gain step came at update 34 with a step-down from code 486 to 484, and the phase read -10.2 ps at update 34, -5.0 ps at update 40 and -1.5 ps at update 50. With a tail of the window plus 12 (``/tmp/new_tt3``), the window drifted 6.29 ps, and every window of 20 updates that began within 12 updates of the final step drifted 5 to 9 ps.

After the last step-down the accumulator lands on the midpoint of the last two turning points, a fraction of an LSB from its balance, and at 2^-5 LSB an update the integral path takes about 20 updates to remove that. The model from the same run's parameters shows it too: windows that begin 12 updates after its final step drift 4.4 to 5.5 ps, and those that begin 20 or more updates after it drift 1.9 ps at most.

The tail is now the window plus 20 updates (``TAIL`` in ``tayra/loop.py``), and the margin of the model's plan, which caps the run, is 28 updates. At tt (``/tmp/new_tt4``) the final gain step came at update 36, the run ended after 76 updates, and the window drifted 2.20 ps.
