Pump reference: two half capacitors disturbed each other
========================================================

To halve the ripple at the reference frequency, the reference capacitor was split into two 50 fF halves, one emptied after each edge of ``ref``, so that the charge pulses came at twice the reference frequency. Both halves charged from the same follower for most of the period, so their charge phases overlapped. When the second half was connected, the follower's source fell by about 70 mV and the first half, still connected, gave part of its charge back. At ss the first half ended its charge 8.6 % below ``v_r``, against 2 % at tt, in a scratch transient of the bias.

The reference went back to one 100 fF capacitor, charged for about 2 ns of each period and emptied in a 0.4 ns pulse. The ripple is taken down by the three-section filter in front of the output mirror instead.
