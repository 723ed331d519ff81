Common-mode reference pulled down at ss
=======================================

At ss, 0.665 V and 125 C the loop bench's proportional run measured a held current of 2 to 5 uA instead of the 25 uA idle current, and a loop gain of 0.014. A run that saved the filter's nodes showed ``v_cm`` at 71 mV instead of 333 mV, from the operating point on, with the transconductor's inputs there too and its tail starved. The divider of two 100 kOhm resistors has a 50 kOhm source, and about 5 uA is drawn from ``v_cm`` through the sample-reset path at that corner. The divider was changed to two 10 kOhm resistors, which held ``v_cm`` at 305 mV at ss for 25 uW more, and the held current returned to 22 uA in the same run. A later run of the same deck with a 1 GOhm shunt on every node for the operating point gave 332 mV, so the current drawn is most likely set by a node that floats at the operating point rather than by a real load. It was not traced further.
