Temperature run without an operating point
==========================================

The model bench's temperature runs (``Runs.at_temperature``) once took their DAC code the way the core does, from sources through kit buffers, holding code 0 at the operating point and the run's code from 25 ps on. In the clean-clone sign-off of commit 7e307b9, the planted fault ``dac_bits_reversed`` moved the model bench at ss onto band 15, and its run at -40 C stopped on "Transient op failed, timestep too small" after dynamic and true gmin stepping failed. The bench then exited with an error at ss, so the fault's row gave no value at that corner and the sign-off could not count the fault as caught. Every figure here comes from the schematics.

The deck of that run was repeated alone in a folder of its own. With the code from sources and kit buffers it failed the same way with gear or trapezoidal integration, with or without the integrator's input bridge, and with the code held at its final value from the start. With the code from kit tie cells, as before, it found its operating point and reached its stop with gear integration and the bridge, and with neither.

The temperature runs now take their code from tie cells and keep gear integration and the bridge. The temperature factors are ratios of frequencies from these runs alone, the one at the corner's own temperature included, so the shift that the code's start gives the ring in the core cancels from them. The band and DAC runs, which set the model's level, keep the core's code start.
