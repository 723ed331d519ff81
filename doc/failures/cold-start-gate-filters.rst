Cold start from reset stopped by the gate filters
=================================================

The gate filters of the base mirror (``rbasef``, 100 kOhm with 40 pF), the DAC's sources and the transconductor's tails (``rdacf`` and ``rtailf``, 200 kOhm with 10 pF), added against the control current's noise (``doc/attempts/jitter.rst``), settle in microseconds after ``en_bias`` rises, while the sequencer's BIAS state lasts 200 updates (0.5 us). The oscillator is then still stopped through the band search, every trial counts no feedback edge, the band search ends on band 15 and the DAC search at code 1023 below its count, and the logic enters FAIL with ``cal_failed``.

Run: ``signoff sim`` of a deck outside CI, not committed, with ``bias``, ``idac`` at code 512, an idle ``gmprop`` with both inputs on ``v_cm`` and ``vco`` at band 8, ``en_bias`` rising at 5 ns through 1 kOhm, the corner's wire loads (schematic, tt, ``/tmp/cs``, 6.9 minutes). The ring made no edge in the first 1.5 us, which covers the band search (0.5 to 1.19 us after reset), and the DAC and the transconductor drew 0.10, 2.35 and 6.06 uA from the control node at 0.5, 1.2 and 1.5 us after the rise. ss and ff were not run.

The model bench did not show it, because its plant runs the oscillator at its settled tuning from reset.

Fix: not built. A bypass of the filters' resistors while BIAS lasts would let the gates charge at once; a BIAS state long enough for the filters alone would spend most of the cold start's 10 us. The item stands in ``signoff/pending`` as ``control_filter_start``.
