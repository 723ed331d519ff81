Common-mode reference pulled down at ss
=======================================

At ss, 0.665 V and 125 C the loop bench's proportional run measured a held current of 2 to 5 uA instead of the 25 uA idle current, and a loop gain of 0.014. A run that saved the filter's nodes showed ``v_cm`` at 71 mV instead of 333 mV, with the transconductor's inputs there too and its tail starved. The divider of two 100 kOhm resistors has a 50 kOhm source, so about 5 uA was being drawn from ``v_cm``. The divider was changed to two 10 kOhm resistors before the load was traced.

The load was traced later in scratch copies of the loop bench's proportional deck, with the 100 kOhm divider put back, no shunt on any node, and the current of each of the four common-mode reset switches of ``srfilt`` (``Ncrep``, ``Ncren``, ``Ncrop``, ``Ncron``) saved, the only devices through which ``v_cm`` supplies current. At the operating point ``v_cm`` was 350, 333 and 367 mV at tt, ss and ff, and the idle current was 27.3, 24.5 and 31.5 uA, so nothing draws from ``v_cm`` at dc. The deck and blocks of that earlier revision, with its 1 TOhm shunt, also gave 333 mV at ss over the first 3 ns, so the 71 mV was not reproduced.

During the run, ``v_cm`` supplies the common-mode charge that each reset returns to the pair. The pump sinks slightly more than it sources at this common mode, about 5 % of the pulse charge, so the pair's plates end each update a little below ``v_cm``. Averaged over an update, the switches drew 0.08 to 0.15 uA with no phase error and 1.1 to 1.3 uA at 400 ps, nearly the same at every corner. With the 100 kOhm divider, ``v_cm`` fell by 3.4 mV over the 25 ns run and was still falling with the divider's time constant of 130 ns. The settled drop at 1.3 uA would be about 70 mV. Extrapolated in proportion to the pulse width, which was not run, pulses of 1 to 2 ns while the loop slips would draw several microamps, the size of the load first seen.

The divider therefore stays at two 10 kOhm resistors, now sized for this load: 1.3 uA through its 5 kOhm source moves ``v_cm`` by about 6 mV (5.6 to 6.4 mV over the corners). The pump's source-to-sink imbalance itself is not corrected in this revision.
