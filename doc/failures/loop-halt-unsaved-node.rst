Halt on a node that the deck did not save
=========================================

The first +50 ps run that was to end on the integrator wrapper's ``settled`` output ran to its cap of 123 updates at tt (``signoff sim`` of the loop bench in ``/tmp/new2``, schematic). The loop deck has its own ``.save`` lines, which did not hold ``v(settled)``, so ngspice's ``stop when v(settled) > 0.56`` printed "no such node" at every step and never stopped, and the check after the run failed on that line.

``spice.run`` now adds a ``.save`` of the halt condition's node, as it already did for the abort node, wherever the deck saves only some vectors (``tests/test_spice.py``, a halt on a node that the deck does not save).
