Transient stopped at its last point
===================================

The first oscillator run of a 1 ps preset (band 8, codes 512, 256 and 768 at tt) stopped with "Timestep too small" at 10.0005 ns, which was exactly its stop time, on the branch of the DAC's current meter. The record held every point up to the stop and the completion marker gave the stop time, but the log check failed the run on the error line.

The loop bench already moved every stop half a maximum step off the step grid, after the same failure at a stop on the grid. In this run the accepted points lay at 9.9985, 9.9995 and 10.0005 ns, half a step off the grid, so the moved stop fell on a point again. Where the steps fall depends on the sources' breakpoints, so no fixed offset avoids it.

The log check in ``tayra/spice.py`` now accepts a "Timestep too small" line, and the "simulation(s) aborted" line after it, only when its time is the transient's stop. Such a failure elsewhere still fails the run, and so does every other error line.
