Sample pair reset left memory of the previous error
===================================================

With a 6-fin NMOS charge-sharing switch and one common-mode path on the negative plate, a held value after a large error still carried about 3 % of the error sampled two updates earlier. The prop bench then showed a gain of 31.6 nA/ps with an apparent dead band between 0 and +100 ps, because its +100 ps point followed a -600 ps point. An NMOS switch at 0.45 V has about 12 kohm a fin, so the sharing time constant was near 0.25 ns against a 0.9 ns window. The sharing switch now has 12 fins and both plates have their own common-mode path, which gives 36 nA/ps with a symmetric response (prop bench at tt before the final gm trim, schematic).
