Pump reference: follower out of saturation at ss
================================================

In the first cut of the switched-capacitor reference, the follower's drain current was summed in an 8-fin slvt PMOS diode at 80 nm. At ss, 0.665 V and 125 C the diode took 0.375 V, which left the follower's drain at 0.29 V with its source at 0.22 V. The follower then ran in its linear region, its source fell as its current rose, and the reference capacitor ended each charge 8 to 10 % below ``v_r`` (221 mV against 246 mV in a scratch transient of the bias with the pump's receiver). At tt the shortfall was 2.5 %, so the error did not cancel over corners.

The sum diode is now 32 slvt fins at 40 nm, which runs in weak inversion and leaves the follower's drain near 0.48 V at every corner, and ``v_r`` was first lowered to 0.2 V and then set to 0.26 V once the headroom was known. In the same scratch transient the charge then ends within 1.4 to 2 % of ``v_r`` at tt, ss and ff, and the offset no longer grows as the current rises.
