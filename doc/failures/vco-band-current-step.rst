Oscillator band code not monotonic with a current step
======================================================

The band code once switched capacitors with ``band[2:0]`` and raised the ring current 1.64 times with ``band3``, by removing 16 of the 41 fins of the leg diode. The ratio of that current step depended on process, supply and temperature while the capacitor steps did not. At ss and -40 C band 8 ran 3.4 % below band 7, so a binary band search could end in the wrong band, and at ff the step from band 7 to 8 was 17.3 % (schematic, every band at DAC codes 0 and 1023).

All four band bits now switch binary capacitors, and no band changes the ring current. The capacitor code alone spans about 2.0, which is enough because the DAC was widened to about +-27 % of I_ctl and the frequency was planned from the measured corner spread (see the oscillator section of the block reference).
