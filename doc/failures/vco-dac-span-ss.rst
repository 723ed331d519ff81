Oscillator DAC span short at the slow corner
============================================

With the DAC widened to +-22 % of I_ctl, band 15 still moved only +14.6 % from mid code to code 1023 at ss, 0.665 V and 125 C, against 17.9 % downwards (schematic, scratch runs of every band at three codes). The starve devices (280 and 300 fins at 40 nm) ran at a current density that put them near the edge of saturation at the low supply, so the ring's frequency bent over as the current rose. At ff the same ring stayed linear (+23 % and -24 %).

The starve devices and their bias legs were doubled in fins at the same ratios, which halves their current density. Band 15 at ss then moves +17.7 % and -20.1 %, and the mid-code frequency of every band rose by about 10 % at ss. The leg diode took two fins more than double (52), and the fixed capacitors were raised to 52 fF, to bring the band plan back to its centre.
