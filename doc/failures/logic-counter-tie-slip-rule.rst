Slip guard with the counted edge on the sampling edge
=====================================================

With the slip guard of design-review finding TR-2 in the integrator, the logic bench's ``counter_delay`` case found no lock within 10 us at counter delays of 1249, 1250 and 1251 ps at N = 8, where the earlier logic locked and held (``doc/failures/integrator-counter-delay-edge.rst``). The other delays of the sweep locked, and scratch runs at 1225 and 1275 ps locked too (logic bench on the measured tt plant, ``/tmp/logicplants``).

The guard counts a reversal only when the feedback count rose by exactly one at each of the last 64 updates. The count is taken on the feedback's falling edge, H = floor(N/2) / N of a period after the rising edge, so that a locked loop keeps the counted edge half a reference period from the sampling edge. A delay of T - H on the way to the counter puts the counted edge on the sampling edge at the loop's balance. Every zero crossing of the phase error then moves that edge across the sampling edge, the count rises by 0 and 2 in turn, and the reversal that the crossing causes looks exactly like a slip's. No reversal counts, the gain stays at 1 LSB and lock is never claimed. The logic cannot tell these reversals from those of a slip, since at that delay the two events are the same crossing.

Fix
---

None in the logic. The delay from the divider's output to the counter's flops must stay well below T - H, which is 1250 ps at N = 6, 8 and 10, 1429 ps at N = 7 and 1389 ps at N = 9, less the phase that the proportional path holds during acquisition (up to its linear range of about 400 ps). The datasheet gives the limit as 0.8 ns. On the chip that path is ``fb_out``'s kit buffer (11 ps at tt) and the logic's clock tree on ``fb``, three BUFx8 stages in the flow. The case stays in the logic bench as a listed miss at those three delays.
