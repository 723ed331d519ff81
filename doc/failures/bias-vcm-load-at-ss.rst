Common-mode reference pulled down at ss
=======================================

At ss, 0.665 V and 125 C the loop bench's proportional run measured a held current of 2 to 5 uA instead of the 25 uA idle current, and a loop gain of 0.014. A run that saved the filter's nodes showed ``v_cm`` at 71 mV instead of 333 mV from the operating point on, with the transconductor's inputs there too and its tail starved. The divider of two 100 kOhm resistors has a 50 kOhm source, so about 5 uA was being drawn from ``v_cm``. The divider was first changed to two 10 kOhm resistors without a trace.

Cause
-----

While ``en`` is low, ``srctl`` keeps the odd pair on the pump and returns it to ``v_cm``, so the pump's outputs hang on ``v_cm`` through the sample and common-mode switches. The pump was disabled by holding its mirror gates off, but the bias keeps driving its 25 uA into ``i_cp``, and the single fin that held ``i_cp`` low let it rise to 171, 237 and 134 mV at tt, ss and ff. A sink whose switch is on then conducts. With ``up`` held high and both outputs at ``vdd/2``, the disabled pump sank 0.23 uA from ``out_n`` at tt and 3.9 uA at ss.

``up`` or ``dn`` is high at the operating point whenever the PFD's state latch comes up set, which is one of its two stable states while both inputs are low (the other is the midpoint that Newton can also find). In a scratch copy of the proportional deck at ss with the 100 kOhm divider and the blocks of that revision, setting ``up`` by ``.ic`` gave ``v_cm`` = 133 mV at the operating point. With the divider's time constant of 130 ns, it would then stay low through the 25 ns run, as seen.

Fix
---

The pull-down on ``i_cp`` has 4 fins, which hold ``i_cp`` at 36 and 48 mV at tt and ss while disabled, and the sink's leakage with ``up`` high falls to 0.8 and 5 nA. The same stuck-``up`` deck then gives ``v_cm`` = 343 mV at ss. The pfd and prop benches also start the PFD idle (``.ic`` on ``upi`` and ``dni`` at 0 V), so that no run depends on which state Newton picks, and the loop bench's decks converge at every corner with the same lines.

The trace also showed that the pump's sources were weaker than its sinks at ``v_cm``: 44.4 against 49.0 uA at tt, 34.5 against 43.0 uA at ss and 53.6 against 56.3 uA at ff, with both outputs held at ``vdd/2``. The nmos mirror that feeds the source reference ran at a vds of 0.12 V at ss, because the 4-fin lvt diode above it took 0.41 V. That diode is now 8 slvt fins with 16-fin slvt sources, and the currents match within 3.2 % (48.6 against 49.0, 41.6 against 43.0 and 56.4 against 56.3 uA).

Common-mode divider
-------------------

In operation ``v_cm`` supplies the common-mode charge that each reset returns to a pair. In the proportional deck with the mended pump and no shunt on any node, the four common-mode switches drew 0.08 to 0.11 uA averaged over an update with no phase error, rising to 1.08, 0.91 and 1.24 uA at 400 ps at tt, ss and ff, as the errors of the earlier updates add up. Most of this charge does not come from the pump's current mismatch, since matching the currents lowered the draw at ss only from 1.1 to 0.91 uA. Through the 57.5 kOhm source of a 100 kOhm divider at ss, 0.91 uA would settle 52 mV low.

The divider stays at two 10 kOhm resistors, sized for this load: at the draw of a 400 ps error it settles about 5 mV low at every corner (5.4, 5.2 and 5.3 mV), for 25 uW. In the 25 ns proportional runs with this divider, ``v_cm`` moved by 0.7, 0.9 and 0.6 mV at tt, ss and ff.
