Frequency step cut as a runaway
===============================

With the runaway cut at 16 LSB from each run's own start code, the frequency-step run at tt, which starts 12 LSB below the preset and overshoots the balance at 1 LSB an update, was cut at 45.2 ns, and the bench read the cut record and failed (``signoff sim`` of the loop bench in ``/tmp/new1``, schematic).

The cut is now taken 24 LSB from the model's balance, the same centre for every run, and a cut run is reported as a cut before its record is read. The frequency step then starts about 12 LSB inside it, and a sound acquisition overshoots by less than 8 LSB.
