Loop run stopped near a decision at a 4 ps step
===============================================

The tt loop run at a 4 ps step (``/tmp/loop2/whole4_tt_0p70v_25c``, 83 updates planned) stopped with "Timestep too small; time = 9.27248e-08, timestep = 5e-24: cause unrecorded" after 922 s, in the 36th update. The stop came 76 ps after a reference edge at the source, while the sampler's buffered output ``early`` fell through the integrator's input threshold, about 30 ps after the code's bit 0 had finished its 15 ps ramp out of the output bridge. The ff loop run at 4 ps (``/tmp/loop2/whole4_ff_0p735v_m40c``, 72 updates planned) stopped the same way at 115.18 ns after 1320 s, in the 44th update, 30 ps after a reference edge at the source and exactly where bits 0 and 1 of the code ended their ramps (code 541 to 542). An earlier ff run at 4 ps stopped at 10.17 ns, 29 ps after a reference edge, also at the end of the ramps of bits 0 and 1. The PFD's start state does not enter, because the last ff run had its latches started idle.

The log of the tt run holds "XSPICE time is behind vtime" from the integrator's instance four times before the stop, and the completed 4 ps tt run of 141 updates held it 29 times. The message comes when the analog solver rejects a step after Icarus has already advanced past it, and Icarus can't go back. The slices of ``doc/step_size.rst``, where the integrator was held in reset and its outputs never moved, never stopped and never showed it. The stops therefore come from the integrator's events meeting rejected steps, and they are more likely at a coarse step, where more steps near an edge are rejected.

The inverted-sampler run at tt, with the same preset and a different trajectory, ran its whole 83 updates at 4 ps without a stop, so the stop does not come at every run.

The tt loop deck was run again unchanged but for Gear integration in place of the trapezoidal rule (``/tmp/loop2/var_gear``, ngspice alone on the deck from the stopped run, 1515 s). It ran all 83 updates to 214.2 ns without a stop, with "behind vtime" six times. The bench's analysis of that record (``/tmp/loop2/gear_tt``) read a first compared error of 53.03 ps, step-downs at updates 16, 33 and 40 against 14, 38 and 43 in the model, a worst error of 2.56 ps and a drift of -1.75 ps in the window, every cycle count exactly 8, a spur of -65.5 dBc and step_error_pct 23.1. It judged locked 0, because the code settled at 603.2, above the balance of 599.9 that the trapezoidal preset gave. Gear integration slows the ring by about 3 LSB (2.8 MHz), so its runs need a preset and a step comparison of their own, and the start error read 53 ps because the start runs were trapezoidal.

The ff loop deck with Gear integration (``/tmp/loop2/var_gear_ff``, 1090 s) stopped the same way at 145.17 ns, later than the trapezoidal run but short of its 72 updates, so Gear integration is no fix.

The integrator's bridges and ``d_cosim`` had delays of 1 ps, shorter than the 4 ps step, so an event of the logic could fall inside a step that the analog solver later rejected. The delays of the input bridge and of ``d_cosim`` are now 5 ps (``tayra/integrator.py``), longer than the step, and the output bridge keeps its 15 ps ramps. The stopped tt and ff decks were run again with that change alone (``/tmp/coord/tt_delay`` to 100 ns and ``/tmp/coord/ff_delay`` to 120 ns, past both stops). Neither stopped, and neither printed "behind vtime". Over the 39 updates that both tt runs hold, the phase errors differ by 1.4 ps at most, most of it the 4 ps of extra delay on the integrator's clock. ``.options minbreak=1e-13`` alone was tried first (``/tmp/coord/tt_minbreak``, ``ff_minbreak``): the tt deck ran through, but the ff deck stopped earlier, at 85.19 ns.
