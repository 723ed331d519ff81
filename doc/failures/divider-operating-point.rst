Divider operating point without a solution
==========================================

The first cut of the TSPC divider had no operating point in ngspice: gmin and source stepping failed, and the transient fallback then stopped with a time step too small once the wire loads were in. The cause is the dynamic nodes of the TSPC flops, which float at either clock level and are held only by the BSIM-CMG leakage, too small a conductance for Newton to converge on the whole counter. A 1 Gohm resistor from each precharged or latched node (x, y and the flop outputs, 18 in all) to ``vss`` gives every node a dc path, and the operating point then converges at the tt, ss and ff models with the clock held high or low. The resistors take about 0.1 mV from a dynamic node over a clock phase, which leaves the timing unchanged.
