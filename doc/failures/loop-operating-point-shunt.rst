Operating point of the whole loop
=================================

With every block connected, the operating point of the loop decks failed with "timestep too small" at the first time point, and which decks failed changed with the solver (KLU or the default) and the corner. The sample-reset path, the TSPC divider and the tie cells all hold nodes that are only weakly defined at dc. A shunt of 1 GOhm from every node to ground (``.options rshunt=1e9``) let the proportional, start and loop decks converge at tt, ss and ff with the default solver, where 1 TOhm and 10 GOhm each left one corner failing. The shunt leaks a 250 fF sample capacitor with a time constant of 0.25 ms, against an update of 2.5 ns.

The shunt has since been removed from the loop decks. The blocks now give their nodes a dc path of their own, and the divider's counter, whose outputs float while its clock is low, starts from a cleared count set by ``.ic`` in every deck that holds it, as in the divider's own bench. The oscillator, proportional, free-run, start and loop decks then reached their operating points at tt and ff without a shunt.
