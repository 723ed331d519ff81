Pump reference bench: no operating point with the kit buffer
============================================================

The first pumpref deck drove ``ref`` through 200 Ohm and the kit's ``BUFx2_ASAP7_75t_R``, in the netlist that ``signoff sim`` supplies for the kit cells. At tt its operating point failed after gmin and source stepping, and the same failure remained with the bias's ``ref`` tied to ground, so the buffer itself was not driving anything. The deck converged in under a second without the buffer, and also with the buffer and the previous bias. That netlist holds contact resistors of 0.03 to 0.2 Ohm, which the loop bench met before (``loop-kit-cells-operating-point.rst``).

The pumpref deck now drives ``ref`` through 200 Ohm and two inverters of 2 and 3 fins, as the pfd and prop benches do. The loop decks take the kit cells' schematics, and the proportional deck with the kit buffers and the new bias reached its operating point at tt and ss.
