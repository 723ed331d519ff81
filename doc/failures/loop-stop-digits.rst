Loop run rejected at its stop
=============================

The ff loop run of the first clean-clone sign-off after the 4 ps step was adopted ran all 72 updates to its stop of 186.6484 ns, and the bench then rejected it with "the transient stopped at 1.866480e-07 s of 1.866484e-07 s". The stop time lies half a step off the 4 ps grid, and ngspice's ``echo`` prints the last time point to six significant digits, 0.4 ps short of the stop, while the check allowed a relative shortfall of 1e-6, 0.19 ps at that time. The tt run passed by the rounding of its own stop.

The check now compares the printed time with the stop rounded to six digits, less half of the last digit (``tayra/spice.py``), so a run that stops a single 4 ps step short is still caught at any stop below 1 us, and ``tests/test_spice.py`` holds both cases.
