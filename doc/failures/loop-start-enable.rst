Start error moved by the pump enable
====================================

The first transistor loop run measured 151 ps at its first compared edge instead of the 50 ps that the preset asked for. The start run that found the feedback edges had the pump disabled throughout, while the loop run enabled it 0.35 ns before the first compared edge. Enabling srctl moves the pairs, and the transient at the transconductor shifted the oscillator's phase by about 100 ps before that edge. The start run now enables the pump at the same time as the loop run (2.6 ns), with no reference edge, so that srctl never swaps the pairs and the oscillator runs exactly as in the loop run. The first compared error was then 33 to 35 ps, and the rest of the difference is explained in loop-start-error.rst.
