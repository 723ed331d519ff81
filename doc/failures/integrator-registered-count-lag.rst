Slip guard one update late on a phase hit
=========================================

In the clean-clone sign-off of 6ccfce4 the logic bench's ``tr2_far_start`` case missed 8 of its 228 checks. Eight of the 16 starts stepped the gain down to 1/4 LSB 9 updates after the integrator's enable, at the reversal that the case's phase hit had turned, and every start still locked.

The feedback count's ``regular`` had been registered in ``tayra_freq_count``, because the combinational form missed setup at the slow corner by 0.43 ns. For a slow slip the registered flag reaches the integrator in the update that sees the decision the slip turned. For a sudden phase hit it arrives one update after that update. The guard therefore passed the first reversal of the hit and blocked only the ones after it.

Fix
---

A counted reversal no longer steps the gain down in its own update. It sets ``pending`` and holds its turning point, and the next update takes the step-down only if ``regular`` is still asserted there. Otherwise the reversal and its turning point are dropped. This adds 17 flops and one update to every step-down. The routed logic then met setup with 0.0417 ns and hold with 0.0258 ns of slack (``signoff sim`` of the flow in ``/tmp/f16``). ``tr2_far_start`` passes with all 228 checks (logic bench, ``signoff sim`` in ``/tmp/lb16b``, RTL simulation). ``slip_255`` now reaches the final gain for only 613 updates, too few to try the lock window, and is listed with the other slip cases.
