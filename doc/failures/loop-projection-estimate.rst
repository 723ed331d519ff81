Loop bench stopped by its projection before the loop ran
========================================================

In the first clean-clone sign-off of the loop bench that ends on the decision's turn at the final step (commit a36f201, ``.ci/run`` in ``/tmp/ci2``, stopped once this was seen), the bench at ``ff_0p735v_m40c`` projected 35.3 minutes at its cap of 101 updates before its loop runs, from 6.98 minutes of block runs and the processor seconds of the start run less the free run, and failed there. No loop ran at ff, so every ff loop row had no figure.

The estimate was not fit to judge. The start run and the free run differ by 4.2 ns of the loop deck after the pump is enabled, which holds the pump reference's and the proportional path's first transients, and at tt the same difference read 11 s and 6.6 s an update in two runs, where the +50 ps run then took 8.3 s an update of processor time.

The estimate was first kept as a printed figure, and is now taken out. The bench judges the corner on the +50 ps run's own processor seconds an update once it has run (``projected_minutes``), failing above 30 minutes.
