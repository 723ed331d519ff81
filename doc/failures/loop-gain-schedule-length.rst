Integral gain schedule outlasting the loop run
==============================================

The loop bench starts the integrator at K_i = 1 LSB an update and lets it step down at each reversal of the sampler's decision, and the lock window may only begin once the gain step has reached 3 (2^-5 LSB). With the sampled model at a = 0.137 and 1 MHz a code, the gain step reached 3 after 106 updates from the bench's start (50 ps late, code 4 LSB below balance). No start was faster: code offsets from -24 to +24 LSB with start errors of +50 and -50 ps all gave 106 updates or more. At a = 0.212 it took 82 updates, and at a = 0.076 it took 149.

The cause is the phase's lag behind a moving code. While the code slews at K_i, the phase that holds the proportional path in balance moves by about 5.7 ps an update for each LSB an update, and the loop follows it with a lag of about K_i / a LSB. The sampler therefore reverses only once the code has passed its balance by about K_i (1 / a + L + 1) LSB. The next gain is a quarter of this one, so the walk back to the balance takes about 4 (1 / a + L + 1) updates, about 41 at tt, whatever K_i is. Three step-downs cost about 10 + 2 x 48 updates.

A transistor loop run at tt (4 ps step) stepped down at updates 14, 63 and 126, the model at 14, 63 and 111. The loop run therefore lasts about 151 updates at tt (380 ns, with a margin of 20 and the window of 20) instead of the 40 to 50 updates that the budget of 15 minutes a corner was planned for. The bench runs the length that the model gives and reports its wall time. The fix lies in the gain schedule (for example, setting the accumulator to the midpoint of the codes at the last two reversals when K_i steps down), which would bring each step down within a few updates. It is not made here.
