Bias: a CTAT shunt inside the PTAT core cannot flatten the current
==================================================================

The first bias core placed the CTAT resistor across the NMOS diode of the PTAT beta multiplier, so that the loop current was the sum of the diode current and Vgs/R2. Swept over both resistors at the typical corner, the current either rose with temperature by 60 to 250 % or fell back onto the start-up device, which then held the core. The cause is the sign of the coupling: as Vgs/R2 falls with temperature, the diode takes a larger share of the loop current, which raises the delta-Vgs term and makes the current more PTAT, never less. The fix is a separate CTAT branch, the Vgs of a PTAT-biased device across its own resistor with a follower, whose current is added to the PTAT current at each output mirror. With the resistors set for a flat current, that form drifts under 1.2 % from -40 to 125 C at all three process corners, and the resistor ratio then sets the slope freely.
