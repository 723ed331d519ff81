Oscillator band span from capacitors alone
==========================================

Binary band capacitors on the ring nodes could not give both the 2.5 span of band frequencies that the coverage budget needs and steps of at most 7.5 %. The largest step of an additive capacitor code falls where the capacitance is smallest, so with every step held to 7.5 % the sixteen codes can reach a span of about 2.2 at most, whatever the weights. The first fix kept capacitors for band[2:0], with weights that grow faster than binary, and let band3 remove 16 of the 41 fins of the ring leg diode, which raised the ring current 1.64 times. That current step broke the band order at slow and cold corners (see the note on the band current step). The span of 2.5 is no longer needed, because the DAC now covers about +-20 % of f and the bands are placed from the measured corner spread, so four binary capacitor bits with a span of about 2.0 are used.
