Charge kicks that missed a third of the cycle
=============================================

The first ISF run at ``ss_0p665v_125c`` spaced 24 kicks of 2 fC by 2 + 1/24 cycles of the frequency that the tuning runs predict, so that they would step once through the cycle. The ring in the kick deck ran about 0.5 % slower than predicted (312.9 ps against 311.3 ps), so each kick landed about 0.01 of a cycle earlier than planned, and the kicks covered only the phases from 0.03 to 0.68 and from 0.97 to 1. The linearity check, which compares the larger kicks with the main curve interpolated at their phases, read 19 %.

The kicks are now spaced by 2.382 cycles. The fractional step of 0.382 is the golden section, whose multiples spread evenly over the cycle. Each kick's phase is read on the run, after the unkicked twin's rising crossing of the kicked node and corrected by the delay that the earlier kicks left. The kick was also cut to 0.5 fC. A run of the same deck with the new spacing covered the cycle with no gap wider than 0.07 of it, and the check read 3.3 %. Both runs used the bench's decks on the circuits of the working tree at the time.

At ``tt_0p70v_25c`` the same spacing still bunched the kicks into three groups of the cycle (0.08 to 0.23, 0.39 to 0.57 and 0.74 to 0.91), and the check read 26.6 %. The ring ran at 3.180 GHz against the 3.230 GHz that the tuning runs' sum of single-bit steps predicts for its code, 1.6 % slower, which moved the step's fraction from 0.382 to about 0.34, close to a third. The spacing now comes from a short run of one copy of the same deck at the kicks' own time step (``free``, 2.6 ns, read from 1.2 ns), and the tuning's prediction is no longer used for it.
