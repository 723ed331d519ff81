Common-mode reference pulled down at ss
=======================================

At ss, 0.665 V and 125 C the loop bench's proportional run measured a held current of 2 to 5 uA instead of the 25 uA idle current, and a loop gain of 0.014. A run that saved the filter's nodes showed ``v_cm`` at 71 mV instead of 333 mV, from the operating point on, with the transconductor's inputs there too and its tail starved. The divider of two 100 kOhm resistors has a 50 kOhm source, and about 5 uA is drawn from ``v_cm`` through the sample-reset path at that corner. Where that current goes was not traced. The divider was changed to two 10 kOhm resistors, which holds ``v_cm`` at 305 mV at ss for 25 uW more, and the held current returned to 22 uA in the same run.
