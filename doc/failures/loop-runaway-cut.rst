Loop bench: the runaway cut stopped every run at its start
==========================================================

The loop bench cuts a halted run once the integrator's code lies 32 LSB from its start code, through a B source that reads the code bits and a second ``stop when`` on its node. The first version stopped every run at the first time point, and the bench failed on the control block's lines that read the last point (``indexing a scalar (time)`` in a run at tt in ``/tmp/loop14b``, since overwritten). The integrator's bridges hold code 0 at the operating point, and 0 lies more than 32 LSB below any start code. The node now reads 0 up to the integrator's release, half an update after the first compared edge, and its test drives the code bits from 0 to the code at 5 ps.

A version before that never fired its cut and failed at the end of the transient with ``v(runaway): no such node``, because the loop deck saves only the vectors it records, and the check of the abort node after the stop reads the saved vector. ``spice.run`` now adds a ``.save`` of the abort node to a deck that has ``.save`` lines, and the test of the cut runs with and without them.
