Counter delay sweep missing at half the reference period
========================================================

After the integrator's step-down was changed to land on the midpoint of the last two turning points, the logic bench's ``counter_delay`` case missed at a delay of 1250 ps. The feedback counter read windows of 255, 256 and 257 edges, and the lock dropped for 259 updates. Every other delay of the sweep read 256, and the other ten cases passed.

The cause is the event order in the simulator, not the integrator. At N = 8 a delay of T/2 puts the counted falling edge on the reference edge that samples the count, and the bench rounds edge times to the picosecond. The locked loop's phase error stayed between -0.85 and +0.9 ps in both versions, with a mean of 0.009 ps before the change and 0.001 ps after it, 0.356 ps rms in both, and 7.6 % and 7.9 % of updates below -0.5 ps. Whether a window boundary falls on such an update depends only on when lock was claimed, which the new schedule moved from update 2045 to 2224 in this case. A scratch run of the same case at 1248 to 1252 ps (``/tmp/gain/work``) read 255 at 1249 ps with the earlier integrator, and 257 at 1249 ps and the miss at 1250 ps with the new one. Both passed at 1248, 1251 and 1252 ps.

No fix is made here. The case and the bench are left as they are, and the miss stays in the logic bench's results.
