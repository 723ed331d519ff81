Slip guard outrun by a decision that leads its count
====================================================

Design-review finding LR-5 showed that a slip whose decision turned one update before the registered count showed it stepped the gain down once. The reversal was counted, then dropped unconfirmed, and ``skip`` stayed clear, so the slip's other turn about 128 updates later counted and was confirmed. An irregular count now sets ``skip`` as a blocked reversal does, and the logic bench's ``slip_guard`` case (one edge more or less in 256 updates, sampler offsets of 0 and +-2.5 ps, 24 runs) never steps down. The same case on the earlier integrator missed 22 of its 97 checks.

The new case ``slip_guard_wide`` runs the same loop with offsets of +-25 ps, and with no offset but the counted edges 70 ps late. There the decision leads its count by 2 or 3 updates in one direction of the slip, the reversal is confirmed before the count shows the slip, and every slip steps the gain down once until each acquisition reaches the final step (logic bench, ``signoff sim`` on the present RTL, RTL with the model on the tt plant).

Cause
-----

The step-down waits one update for its confirmation, so the guard reaches one update of decision lead. The lead is the skew between the sampler's and the counter's view of the same falling edge over the phase's drift in one update, and a slow slip drifts little: 9.8 ps an update at one edge in 256 updates, less for slower slips. The flow's bound of one feedback period on the Gray crossing keeps a sudden hit within one update but bounds nothing for a slow slip. In the routed logic of a flow bench run on this RTL, a falling edge reaches the counter's samples only when it comes about 50 to 95 ps before the reference edge at the logic's ``clk`` at the slow Liberty and about 10 to 35 ps before it at the fast Liberty (OpenSTA on the routed netlist with the flow's extracted parasitics). At one edge in 256 that is up to 10 updates of lead where the feedback runs fast, before the sampler's offset is added.

The logic bench's ``tr2_beyond_hold`` still steps the gain down in 3 of its 16 starts. There the count showed the slip during the DAC search, whose restart clears ``skip``, and the slip's other turn came 11 to 20 updates after the integrator's enable.

Fix
---

None in the logic yet. ``slip_guard_wide`` and ``tr2_beyond_hold`` run as listed misses with these reasons. A confirmation that waits as many regular updates as the largest lead, or a guard that keeps ``skip`` through the DAC search's restart, would each cost acquisition time and were not tried.
