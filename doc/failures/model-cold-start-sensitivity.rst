Cold start and limit cycle near a boundary
==========================================

With the ring's bias leg at half of I_ctl (jitter attempt 3), the model bench of the release run of commit 1f48b44 (schematic parameters, model with the RTL) found one cold start at tt that never locked. The start at N = 9, 125 C and the third start phase settled at band 11, code 525, and was still not locked after 20 us, where the same start at the other three phases locked within 7.2 us, and the same start on the design before the change locked after 5.5 us at code 533. At -40 C the third phase took 12.7 us. The locked limit cycle at the DAC's low end rose at the same time, from 0.74 to 1.58 ps rms at tt (band 12, code 24) and from 1.06 to 1.40 ps rms at ff (band 15, code 41), where its tone reached -34.08 dBc against the project's -35 dBc.

The parameters that the model bench measured moved by less than 0.5 % (DAC step 1.724 to 1.728 MHz, oscillator gain 6.19 to 6.21 GHz/mA, a 0.1625 to 0.1628 at tt), so the cause is not the change itself but how near these cases already lay to a boundary. Both cases sit where the DAC's measured steps are uneven: the carry steps of 2.9 to 4.3 LSB at every multiple of 32 (``dac_carry_steps`` in ``signoff/pending``) are within a few codes of codes 24, 41 and 525, and the limit cycle at 2^-5 LSB and the lock detector's balanced window both see them.

The change was withdrawn, so the sign-off judges the design of jitter attempt 2 again. The sensitivity itself is not mended: the cold start over finer start phases and the limit cycle at every code near a carry are not run, and the DAC's carry steps are not matched.

The boundary was met again on the committed oscillator, in the doubled-wire-load run of commit 48356e1: ``signoff sim`` with 0.3 fF on every local net, schematic parameters, model with the RTL. One cold start of 40 at tt, at N = 7, -40 C and the second start phase, locked in band 6 at code 447 after 12.675 us. The other three phases locked in band 5 at code 551 after 5.49 us, so the 10 us row is missed there. In the same run, the limit cycle at the highest balance code (N = 9, band 6, code 991) read -36.63 dBc, against -49.2 dBc at code 988 at 0.15 fF. The cause is not traced beyond this boundary, and it is not mended. ``signoff/pending`` lists it under ``doubled_wire_loads`` and ``cold_start_sensitivity``.
