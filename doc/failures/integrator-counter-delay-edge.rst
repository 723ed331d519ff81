Counter delay sweep missing at half the reference period
========================================================

After the integrator's step-down was changed to land on the midpoint of the last two turning points, the logic bench's ``counter_delay`` case missed at a delay of 1250 ps. The feedback counter read windows of 255, 256 and 257 edges, and the lock dropped for 259 updates. Every other delay of the sweep read 256, and the other ten cases passed.

The cause is the lock detector's rule in LOCK, which asked every window for exactly 256 edges. At N = 8 a delay of T/2 puts the counted falling edge on the reference edge that samples the count, and the bench rounds edge times to the picosecond, so the order of the two events in the simulator decides which window gets the edge. The Gray-coded sample is then off by one edge, so one window read 255 and the next 257 although no edge was lost, and two such windows in a row gave a loss of lock on a healthy loop. Any fixed delay of the feedback path near T/2, within the aperture of the sampling flops, does the same on silicon.

The integrator's change only moved the phase at which the window boundaries meet the limit cycle. The locked loop's phase error stayed between -0.85 and +0.9 ps in both versions, with a mean of 0.009 ps before the change and 0.001 ps after it, 0.356 ps rms in both, and 7.6 % and 7.9 % of updates below -0.5 ps. Whether a window boundary falls on such an update depends only on when lock was claimed, which the new schedule moved from update 2045 to 2224 in this case. A scratch run of the same case at 1248 to 1252 ps (``/tmp/gain/work``) read 255 at 1249 ps with the earlier integrator, and 257 at 1249 ps and the miss at 1250 ps with the new one. Both passed at 1248, 1251 and 1252 ps.

Fix
---

The claim is unchanged. It still needs a window of exactly 256 edges with 96 to 160 early decisions, the code off its rails and the gain step at 3. In LOCK, ``tayra_lock_detect`` keeps the running sum of (count - 256) over the windows since the claim, and a window fails on its count when that sum leaves -1 to +1. Each window boundary moves one edge at most, so a locked loop keeps the sum in that range at any sampling phase. The sum is cleared only at a claim and is kept through failed windows, and a sum that has left the range fails every window until the next claim. A loop that slips one edge a window in LOCK is therefore declared lost at the end of the fourth whole window of the slip at the latest. ``tb_lock_detect`` shows the loss after three windows from a sum of 0 and after four from the far end of the range, and no failed window on 255 and 257 in turn.

The ``counter_delay`` case keeps the rule of exactly 256 in every window wherever the counted edge stays more than 5 ps from the sampling edge. Within 5 ps it checks that lock holds, that every window reads 255 to 257 and that the running sum stays within -1 to +1, and it now runs 1249, 1250 and 1251 ps as well as the eight steps. The logic bench (``signoff sim signoff/tayra.toml logic``, RTL with the model) then gave failures = 0, with windows of 255 to 257 at 1249 and 1250 ps and sums of 0 to +1. With the lock-count fault applied to a copy of the repository it gave failures = 2, from ``slip_255`` and ``slip_257``.
