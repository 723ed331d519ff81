Transistor loop
===============

The loop bench closes the whole PLL in ngspice with every analog block as a transistor schematic, the integrator in SystemVerilog through ``d_cosim`` and Icarus, and the kit's buffer and tie cells at the inputs. ``tayra/loop.py`` is the bench's command (``[[bench]] loop`` in ``signoff/tayra.toml``). It reads the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs every simulation in ``$SIGNOFF_DIR``, and prints its figures. It shares no result with another bench and keeps nothing between runs.

Preset
------

The preset is measured at the corner before the loop runs.

1. Oscillator runs (``osc_b*_c*``). The bias, DAC, transconductor with both inputs at ``v_cm``, oscillator, divider and output buffer run open loop for 10 ns at a band and DAC code. The first run is at band 8 and code 512, and the band steps by the measured ratio to 3.2 GHz, at about 7 % a band. A second code in the chosen band gives the code for 3.2 GHz by interpolation, and the oscillator gain in Hz/A from the DAC currents read by a 0 V meter.
2. Proportional run (``proportional``). The bias, PFD, srctl, pump, sample-reset filter and transconductor drive the oscillator's control node. The reference and feedback come from two sources through kit buffers with errors of 0, +-50, +-100, +-200 and +-400 ps, one update each. The held current in each update gives the gain G_p, the offset e_pfd against the idle current, and the linear range (``measure.proportional_fit``). The loop gain is then a = T G_p K_I / f, with K_I the oscillator gain.
3. Start run (``start``). The whole loop deck runs for 6 ns with the pump enabled at 2.6 ns and no reference edge. Without reference edges srctl never swaps the pairs, so the oscillator runs exactly as it will in the loop run up to its first compared reference edge.

Start and run
-------------

The reference is a piecewise-linear source with 20 ps edges behind 200 Ohm and a kit buffer. Every feedback edge before the pump enable gets a reference edge 50 ps + e_pfd ahead of it, so that the PFD is idle when the pump comes on. The first compared reference edge leads the first feedback edge after the enable by 50 ps + e_pfd, and the reference is regular from there. The DAC code starts at the preset through the integrator's reset value, with the integrator at its locked gain of 2^-5 LSB an update.

The run lasts the updates that the linear loop needs to bring the start error within a tenth at the measured a, plus a lock window of 20 updates. The pump enable enters through a kit buffer, because with the pump enabled at the operating point its outputs have no dc path. The band, divide ratio and bias enable come from kit tie cells. The kit cells are taken from the kit's schematic netlist with their devices renamed for the OSDI models. Their extracted netlists doubled the run time and needed a resistor floor of 1 Ohm to reach an operating point, so the loop deck is schematic throughout.

Lock is judged on the final window. Every update must hold exactly N output cycles, taken from the output's phase interpolated between its edges, every phase error must lie within +-31 ps, and the least-squares drift over the window must stay within 5 ps. The phase error is measured between the reference and feedback at the sampler's inputs (``xcore.ref`` and ``xcore.fb``). The spur is the larger of the f_ref and f_ref/2 tones of the output's edge times over the window, and the power is the mean supply power over the window with the output buffer loaded by 30 fF.

Run time
--------

A 20 ns slice of the loop deck at tt was timed first with ``python -m tayra.loop --slice``, on one core while other simulations shared the machine. It took 216 s, or 10.8 s for each simulated ns, for a deck of about 520 FinFETs with 1 ps steps. The projected loop run was 13.8 minutes, for 36 updates at the measured a of 0.137. The loop run that followed (``signoff sim signoff/tayra.toml loop --corner tt_0p70v_25c``) took 887 s, and the preset runs before it took another 5 minutes, so a corner takes about 20 minutes. That is within the 30 minutes that the whole transistor run may take, so the two-run form is not used at tt. In two whole sign-off runs on a clean clone, with the three corners side by side, the tt corner took 26 and 21 minutes (the first with 8.6 minutes of preset runs and a loop run of 1087 s), above the 20 minutes a corner that the CI budget allows. The bench's time-out is 45 minutes, so that a slower machine fails on the design and not on the clock. The rule that sends a corner to the two-run form is taken from the slice and does not depend on the wall time: a loop run longer than 120 ns is not started.

The first loop deck took the kit cells from their extracted netlists and ran at about 19 s a ns, which projected 38 minutes. It was replaced by the schematic cells, as described above.

Results
-------

The figures below are from the loop bench in a whole ``signoff run signoff/tayra.toml`` on a clean clone (``.ci/run``), on the schematics with the ASAP7 models.

.. list-table:: loop bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, code
     - 7, 596
     - 11, 406
     - 6, 535
   * - a (loop gain from the preset runs)
     - 0.137
     - 0.076
     - 0.212
   * - e_pfd (ps)
     - 2.4
     - not used
     - 0.9
   * - updates run
     - 36
     - not run (50 needed, 131 ns)
     - 30
   * - locked
     - 1
     - not run
     - 1
   * - first compared error (ps)
     - 34.9
     -
     - 32.7
   * - mean error in the window (ps)
     - -5.2
     -
     - -5.6
   * - worst error in the window (ps)
     - 6.4
     -
     - 7.3
   * - drift over the window (ps)
     - -3.1
     -
     - -0.6
   * - spur, larger of f_ref and f_ref/2 (dBc)
     - -62.1
     -
     - -62.0
   * - supply power in lock (mW)
     - 2.04
     -
     - 2.44
   * - share of late decisions in the window
     - 0
     -
     - 0
   * - code change over the window (LSB)
     - -0.4
     -
     - -0.6
   * - wall time of the loop run (s)
     - 1087
     -
     - 975

At ss the measured a of 0.076 needs 50 updates, a 131 ns run, which does not fit in the 30 minutes a corner may take. The bench stops there with that reason, and the two-run form that replaces the run at such a corner is not built yet. The low a at ss and the high a at ff are the spread of design-review finding DR-3, whose pump reference is not built.

The first compared error is 33 to 35 ps rather than 50 ps. The pump enable is the same in the start run and the loop run, so the difference comes from the reference edges before the enable, which clock the sampler and the integrator and load the kit buffers. The phase settles by about 0.86 an update and stops near -5 ps. The sampler then reads every update as early, and the DAC code falls slowly at the locked gain of 2^-5 LSB an update, which is the right sign. The run is too short for the integral path to bring the phase to the sampler's balance point (second review, SR-3).

``doc/loop_lock_tt.png`` shows the tt run, made by ``python -m tayra.plots`` from the run's ``loop_trace.json``. The control current is the drain current of the oscillator's control diode. Its dip at 2.6 ns is the pump enable, the step at the first compared edge is the proportional path's answer to the start error, and the narrow spikes are the DAC code's least significant bit toggling through the kit buffers.
