Duty: control runs without an operating point at two crossings
===============================================================

At slow and cold (``--corner ss_0p665v_125c --at temp=-40``) the control run at mid code found no operating point, with the ring's first node held at 0 V by the start state that the model bench's oscillator deck gives it. The same deck without that start state converged. The control current is set by the bias, the DAC and the transconductor, not by the ring, so the control runs now leave the ring free, and the bench then ran to the end at that crossing.

At fast transistors with slow passives (``--corner ff_0p735v_m40c --at rscale=1.15 --at cscale=1.15``) the control run at code 0 still finds no operating point, while the one at mid code does. Gmin and source stepping failed in every form tried: with and without the tie cells' start states, with the ring and divider free, without the divider, sampler and buffer, without the pump and transconductor, and with ideal sources in place of the tie cells. The fault is in the blocks that remain (bias, DAC and oscillator) and is open.
