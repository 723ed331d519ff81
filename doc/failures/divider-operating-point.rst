Divider operating point without a solution
==========================================

The first cut of the TSPC divider had no operating point in ngspice: gmin and source stepping failed, and the transient fallback then stopped with a time step too small once the wire loads were in. While ``clk`` is low, the output node of every TSPC flop (``q1``, ``r2``, ``r3``, ``q4``, ``r5`` and ``r6``) has both its pull-up and its clocked pull-down off, so it is held by device leakage alone, and Newton does not converge on the whole counter from there.

The first fix was a 1 GOhm resistor from each dynamic node to ``vss``, 18 in all. No process builds such a resistor, so they were removed. Every deck that instantiates the divider now starts it from a cleared count instead, with ``.ic`` at 0 V on those six nodes. ``.nodeset`` on the same nodes, or on all the precharged nodes as well, did not converge. With the ``.ic`` lines the operating point converges at tt, ss and ff, with ``clk`` held low or high, in a scratch deck of the divider alone. The divider bench then gave the same figures as with the resistors at tt (29.1 ps from ``clk`` to ``fb``, 15.45 uA, ratios of 6, 8 and 10 exact).

The oscillator bench had started without an operating point (``uic``) because of the divider. It now starts from one with the same ``.ic`` lines, and the band ends, read within a few nanoseconds of the start, no longer include the settling of the bias nodes. At ss this lowered ``f_band0_400ua_ghz`` from 1.302 to 1.250 GHz, and the other figures moved by 0.3 % or less.
