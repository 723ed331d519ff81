Duty: kit tie cells at the operating point
==========================================

The duty bench's control run takes the oscillator with its bias, DAC, divider, sampler and buffer, with every static input held by a kit tie cell, as in the model bench. With the oscillator's tap widened to 40 and 36 fins in a trial netlist at tt, that run found no operating point: gmin and source stepping failed, and ngspice named the inner node of the tie cell on ``band0``. Each tie cell is a loop of one PMOS and one NMOS, whose inner node (``net7`` of ``TIEHIx1``, ``net9`` of ``TIELOx1``) has a midpoint between the cell's two states, and with about twenty such loops Newton can stall there.

Every deck of the duty bench now holds a ``.nodeset`` that starts each tie cell's inner node on its own side (0 V in a high tie, the supply in a low tie). With it the same trial netlist reached its operating point and ran to the end.
