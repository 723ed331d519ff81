Start error short by the reference buffer
=========================================

The loop runs asked for a start error of 50 ps + e_pfd and measured 33 to 35 ps at the first compared edge. Two things took the difference. The reference edges were placed at the source, ahead of the 200 Ohm source resistance and the kit buffer in the core, whose delay to ``xcore.ref`` with its loads is 12.9 ps at tt. The start run that found the feedback edges also differed from the loop run after the pump enable: with no reference edge the PFD was left with its down output high, so the pump ran into the sampling pair from the enable on, while in the loop run the PFD was idle. A slice with the code held measured 35.0 ps against the 39.5 ps that the buffer alone would leave.

The start now takes two short runs. The first stops 0.2 ns after the pump enable and gives the feedback edges before it, each of which gets a reference edge ahead of it. The second repeats the loop run with those edges up to the first compared edge, and ends with one reference edge that times the buffer. The first compared edge is then placed 50 ps plus the buffer's delay ahead of the first feedback edge, without e_pfd, and a 10-update loop run at tt measured 49.96 ps at ``xcore.ref`` and ``xcore.fb``.
