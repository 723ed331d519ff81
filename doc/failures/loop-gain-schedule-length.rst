Integral gain schedule outlasting the loop run
==============================================

The loop bench starts the integrator at K_i = 1 LSB an update and lets it step down at each reversal of the sampler's decision, and the lock window may only begin once the gain step has reached 3 (2^-5 LSB). With the sampled model at a = 0.137 and 1 MHz a code, the gain step reached 3 after 106 updates from the bench's start (50 ps late, code 4 LSB below balance). No start was faster: code offsets from -24 to +24 LSB with start errors of +50 and -50 ps all gave 106 updates or more. At a = 0.212 it took 82 updates, and at a = 0.076 it took 149.

The cause is the phase's lag behind a moving code. While the code slews at K_i, the phase that holds the proportional path in balance moves by about 5.7 ps an update for each LSB an update, and the loop follows it with a lag of about K_i / a LSB. The sampler therefore reverses only once the code has passed its balance by about K_i (1 / a + L + 1) LSB. The next gain is a quarter of this one, so the walk back to the balance takes about 4 (1 / a + L + 1) updates, about 41 at tt, whatever K_i is. Three step-downs cost about 10 + 2 x 48 updates.

A transistor loop run at tt (4 ps step) stepped down at updates 14, 63 and 126, the model at 14, 63 and 111. The loop run therefore lasts about 151 updates at tt (380 ns, with a margin of 20 and the window of 20) instead of the 40 to 50 updates that the budget of 15 minutes a corner was planned for. The bench runs the length that the model gives and reports its wall time.

The integrator now sets its accumulator at every step-down to the midpoint of the last two turning points, the accumulator as it stood at the updates that saw the last two reversals, with the start value standing in for the older one before the first reversal. The code then lands near its balance and the next reversal comes within a few updates. With the model at d = 0.08, 0.94 MHz a code and the balance at code 512.37, from a start 50 ps late at code 508 (``test_gain_schedule_settles_at_balance``), the gain step reached 3 at these updates:

=======  ==============  =============
a        Before the fix  With the fix
=======  ==============  =============
0.137    111             41
0.212    87              33
0.076    156             52
=======  ==============  =============

The start value serves the first step-down better than no jump at all. Without a jump at the first step-down the model reached gain step 3 at updates 68, 56 and 85 from the same start, because the first walk back at 1/4 LSB remained. The limit cycle at gain step 3 is unchanged (0.434 ps rms at a = 0.137), since it arises after the last step-down.

The midpoint is not exact, because the older turning point was reached at four times the newer one's gain, and from starts that send the first sweep away from the balance the code can land a few LSB off (``doc/model.rst``, Integrator). In the logic bench the lock that follows acquisition came up to 0.55 µs later at some starts (worst cold start 5.70 µs, was 5.14 µs), when the first window at the slow gain was not balanced.

Since design-review findings TR-2 and PR-4 the first step-down makes no jump, since its older turning point may be the start code or a slip, and the schedule ends at 2^-6 LSB. The last step-down makes no jump either: a midpoint there landed about 2.4 LSB from the balance and read -12 ps in the window, against -2 to -3 ps from the turning point itself (``doc/model.rst``, Integrator). The walk back at 1/4 LSB after the first reversal brings the final step to update 82 to 86 in the model at the three corners, and the loop bench ends 40 updates after the transistors' own final step.
