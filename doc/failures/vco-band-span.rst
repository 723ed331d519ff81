Oscillator band span from capacitors alone
==========================================

Binary band capacitors on the ring nodes could not give both the 2.5 span of band frequencies that the coverage budget needs and steps of at most 7.5 %. The largest step of an additive capacitor code falls where the capacitance is smallest, so with every step held to 7.5 % the sixteen codes can reach a span of about 2.2 at most, whatever the weights. The fix keeps capacitors for band[2:0], with weights that grow faster than binary, and lets band3 remove 16 of the 41 fins of the ring leg diode, which raises the ring current 1.64 times. The frequency then stays close to proportional to I_ctl in every band, and the span is 2.50 with a largest step of 7.4 % at tt.
