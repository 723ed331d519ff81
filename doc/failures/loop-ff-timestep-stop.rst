Loop run at ff stopped by the solver
=====================================

In the clean-clone sign-off of b8e9b82 the ff loop bench's main run stopped with "Timestep too small; time = 4.63837e-08, timestep = 5e-24: cause unrecorded". That run is the +50 ps step in band 5 from start code 500. The stop came about 16 updates after the integrator's reset was released. The control block then resumed a transient that the co-simulated integrator could not run again, so the log held no halt marker. The bench exited, and the seven loop rows at ff had no value. The tt and ss runs ran through, and so did the ff runs of the -50 ps and frequency steps.

Runs on the whole deck
----------------------

Each run below is ngspice on its own, outside the sign-off and beside other runs, on the main-run deck of that sign-off with one change.

=====================================  ================================================================================
Deck                                   Result
=====================================  ================================================================================
as in the sign-off (4 ps, gear)        stopped at 46.3837 ns, the same time again
4 ps, gear, ``itl4=100``               stopped at 46.3837 ns
4 ps, trapezoidal rule                 stopped at 0.528 ns
5 ps, gear                             stopped at 1.467 ns
3 ps, gear                             past 60 ns in a short run; the whole run stopped at 117.703 ns
2 ps, gear                             the whole run, halted at 197.686 ns at the final gain step and ended at
                                       299.187 ns, in about 70 minutes beside the sign-off
=====================================  ================================================================================

More Newton iterations did not move the 4 ps stop, so the equations fail to converge there at any step, and coarser or finer steps only moved it.

Cause
-----

The main-run deck of the loop bench at ff, from the ff loop bench of the working tree at 59ce780, was run alone to 48 ns with every node written (``/tmp/ffrep``, 3.4 minutes a run). The -50 ps run of the same bench, after the first change below, was run to 10.5 ns the same way (``/tmp/ffop``).

=====================================================  ==========================================================
Deck                                                   Result
=====================================================  ==========================================================
main run, as in the bench                              stopped at 46.3837 ns
main run, the 24 clock pins of the counter on          ran to 48 ns
``fb_root``
main run, without the root buffer                      stopped at 20.1844 ns
main run, the kit cells with junction areas            ran to 48 ns
-50 ps run, with the clock pins                        stopped at 10.2889 ns
-50 ps run, with the clock pins and the kit cells      ran to 10.5 ns
with junction areas
=====================================================  ==========================================================

In the last four points before the 46.38 ns stop the fastest node was ``fb_root``, the output of the BUFx8 that stands for the root of the logic's ``fb`` clock tree. It rose past the supply to 0.767 V and then fell to 0.188 V within 3.7 ps. Without the root buffer the stop moved to 20.18 ns, and there the fastest node was ``fb_out``, the output of the core's BUFx2. At the 10.29 ns stop of the -50 ps run it was ``dac0``, the output of the kit buffer on code bit 0, which rose to 0.775 V and then fell to 0.169 V within 4 ps. Each stop came at the output of a kit buffer with almost no load.

The kit cells are run from the kit's schematic netlist, whose devices carry no diffusion areas. The project's own devices carry junction areas from their fin count, since the model cards carry none (Block interfaces, Devices and passives), but the kit cells did not. A kit buffer's output therefore had only gates and a wire of 0.15 fF on it, and ``fb_root`` had the wire alone. At ff and -40 C the edges of those nodes were too fast for the solver at any step.

Fix
---

- The kit cells get the project's junction areas from each device's fin count (``tayra/kit.py``), as the project's own devices have them.
- The loop deck loads ``fb_root`` with the clock pins of the feedback counter's flops: the 12 flops of ``fb_count`` and the 12 of ``fb_gray`` in ``tayra_freq_count``, 0.47 fF each from the kit's RVT typical Liberty (0.46 to 0.48 fF), 11.3 fF in all beside the wire. ``FB_CLOCK_PINS`` and ``CLOCK_PIN_CAP`` in the loop bench are held to the counter's RTL by a test.
- The control block of a halted run now resumes only where the halt condition holds at the run's last point. A transient that the solver ends early therefore stops there, and the bench fails on the solver's message at once. Before this change, such a run resumed for as long as a whole run.

The time step stays at 4 ps.

With the junction areas, the clean-clone sign-off of 4da18de found no operating point in one run of the range bench at tt (``ends_0_1``, band steps 6 7 5 4 at code 0: gmin and source stepping failed), so the range rows at tt had no value and the planted band fault could catch nothing. Every other bench ran through at every corner. That deck, run alone, found its operating point once the inner node of each of its tie cells was started on its own side, as the duty bench's decks already were. The range decks now do the same (``tie_nodesets``, moved from the duty bench to ``tayra/kit.py``), and the range bench at tt then ran through alone (``/tmp/rgt``).

Status
------

Fixed. The whole loop bench at ff (``signoff sim signoff/tayra.toml loop --corner ff_0p735v_m40c --out /tmp/ffz``, alone on the machine, schematic) ran through in 21.5 minutes: locked, spur -74.2 dBc, static phase error 1.22 ps, 3.07 mW, model agreement 10.9 %, proportional asymmetry 6.2 %, a = 0.168. The same bench with the clock pins alone (``/tmp/ffy``) had stopped at 177.689 ns in the main run and at 10.2889 ns in the -50 ps run. In the clean-clone sign-off of 5a0a2d7 the loop bench locked at tt, ss and ff (schematic). Its figures are in the README.
