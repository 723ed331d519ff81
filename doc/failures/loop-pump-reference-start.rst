Pump current still rising in the proportional run
=================================================

With the switched-capacitor pump reference in the bias, the proportional run at ``ss_0p665v_125c`` gave a = 0.097, kp_asymmetry_pct 13.1 and a linear range of 0.96 ps. The held current moved by 0.5 uA at +-50 ps and by 11.8 uA at +-400 ps, 0.010 against 0.030 uA a ps, and the larger errors come later in the run. The pump reference draws charge only while ``ref`` runs, and its filter (``cvd`` and three RC sections into ``vf``) needs about ten reference cycles to reach its level, so the pump current was still rising through the ten updates of the run, which start 1 ns after the operating point.

Every deck that runs the reference (the proportional deck and the loop's free, start and loop decks) now starts ``vd``, ``vf1``, ``vf2`` and ``vf`` of the bias where a warm-up run leaves them. The warm-up holds the bias and the pump alone, with the pump enabled and idle, and the reference through 200 Ohm and a kit buffer for 24 cycles. A node whose mean over the last cycle differs from that over the cycle before by more than 1 mV fails the bench. The same proportional run then gave a = 0.137, kp_asymmetry_pct 2.4 and a linear range of 399 ps, and the model planned 82 updates for the loop run.

Both runs were made on the circuits of the working tree while the pump reference was being finished, with ``tayra.loop.Bench`` on the corner's header and the circuits' netlist, so their figures show the cause and the fix, not the final design.
