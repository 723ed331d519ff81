Block swaps
===========

The loop was closed in ngspice at tt with the blocks moved from their behavioural stand-ins to their transistor schematics one at a time, in the order outbuf, vco, divider, sampler, idac, bias, gmprop, srfilt, cp and srctl. Each run keeps the swaps of the runs before it. The step after srctl, with pfd swapped too, is the whole transistor loop, which the loop bench covers (``doc/loop.rst``). Every figure below is from the schematic, with the stand-ins of ``circuits/behavioural/`` for the blocks not yet swapped.

Runs
----

Each run uses the deck of ``benches/dev/loop_behavioural.sp`` in a folder prepared by ``python3 -m tayra.swap FOLDER BLOCKS --schematic``, where BLOCKS are the blocks that stay behavioural, with the swapped blocks' circuits from ``circuits/`` added to its includes. ``--schematic`` takes the kit cells from the kit's schematic netlist, as the loop bench does, and ``--param`` sets a stand-in's parameters. A script outside the repository wrote each deck, ran its probe and loop runs in ``/tmp/tayra_swaps``, and took the figures. The divide ratio is 8, and the band and DAC code come from tie cells and stay fixed through the run, so only the proportional path acts. Each run lasts 30 updates (75 ns) after a 50 ps start. Run 1 keeps the deck's time step of at most 0.25 ps, because the stand-in oscillator's edges last about 1.5 ps. The runs with the transistor oscillator take steps of 1 ps, as the loop bench does.

The phase error is taken between the rising crossings of ``xcore.ref`` and ``xcore.fb`` at vdd/2 (``measure.crossings`` and ``measure.phase_errors``), positive for a late feedback edge, and the cycles of each update from ``xcore.vco_out`` (``measure.cycles_per_update``). The ratio is the mean of e(k)/e(k-1) for updates 3 to 12, where update 0 is the first compared reference edge. Where the error settles to a standing offset, that mean overstates the decay, so the table also gives the slope r of a straight-line fit of e(k) against e(k-1) over the same updates, and the standing error c/(1-r) from its intercept c. The wall time covers the probe runs and the loop run, each on one core while other simulations shared the machine.

Start
~~~~~

Runs 1 and 2 start as the behavioural deck does. The reference source stays low until one edge, placed so that the reference at the PFD leads the divider's first edge, on the 16th oscillator cycle from its reset state, by 50 ps. A probe run of 8.1 ns with a single reference edge at 7.5 ns gives the time of that divider edge and the delay of the reference path, 13.7 ps from the source through 1 kOhm and the kit buffer.

The transistor divider has no reset state. In run 3 it gave feedback edges at 0.20 and 0.83 ns, while the ring was still starting, so the first attempt at runs 3 and 4 placed the start edge at 0.13 ns and was stopped. From run 3 on, the runs start as the loop bench does. The pump enable comes through 200 Ohm and rises at 2.6 ns, every feedback edge before the first compared one gets a reference edge 50 ps ahead of it at the PFD, and the first compared edge leads the first feedback edge after 2.8 ns by 50 ps. A probe run of 6 ns without reference edges gives these feedback edges. The feedback edge at 2.70 ns, just after the enable, is then already compared at 50 ps, so the first compared edge reads 43 to 45 ps in the runs where such an edge comes before it.

Frequency and stand-in parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without the integrator, a frequency offset leaves a standing phase error of about 5 ps for each MHz, so the fixed code is set for 3.2 GHz in each run. Run 1 uses band 8 and code 512, where the stand-in oscillator gives 3.2000 GHz. From run 2 on, the probe run also measures the free-running frequency, and the code is moved by the measured offset over a gain per code taken from ``doc/blocks.rst``. The gain is 0.87 MHz per code with the stand-in DAC (0.176 uA a code into the oscillator's 4.95e12 Hz/A in band 8) and 0.89 MHz per code with the transistor DAC (0.179 uA a code). The probe is repeated at the new code until it is within 2 codes of 3.2 GHz. Band 8 is kept while the transconductor is a stand-in. From run 7 the runs start from the loop bench's preset, band 7 and code 599.

The stand-in pump (75 uA a side) and stand-in transconductor (63 uS) give 37.8 nA/ps into the control node, against 38.0 nA/ps for the transistor pump and transconductor in the prop bench. They are kept as they are while both are stand-ins. From run 7 the transconductor is a transistor circuit with a gm near 100 uS, sized for the transistor pump's 50 uA, so the stand-in pump runs with ``icp=50u`` there and in run 8. The oscillator stand-in is used only in run 1, where every current it receives also comes from a stand-in, so its f0 and df/dI keep their defaults.

Results
-------

.. list-table:: swap runs at tt (schematic)
   :header-rows: 1

   * - Run
     - Blocks in transistors
     - Band, code
     - Ratio per update, mean (fit)
     - Standing error (ps)
     - Final error (ps)
     - 8 cycles every update
     - Wall time (s)
     - Outcome
   * - 1
     - outbuf
     - 8, 512
     - 0.840 (0.840)
     - 0.0
     - 0.4 at update 27
     - yes
     - 419
     - settled, stopped at 75.0 ns
   * - 2
     - and vco
     - 8, 455
     - 0.880 (0.844)
     - 4.6
     - 3.3
     - yes
     - 210
     - settled
   * - 3
     - and divider
     - 8, 456
     - 0.839 (0.849)
     - -0.8
     - -0.5
     - yes
     - 379
     - settled
   * - 4
     - and sampler
     - 8, 456
     - 0.840 (0.849)
     - -0.8
     - -0.3
     - yes
     - 455
     - settled
   * - 5
     - and idac
     - 8, 452
     - 0.866 (0.851)
     - 1.5
     - 2.0
     - yes
     - 458
     - settled
   * - 6
     - and bias
     - 8, 445
     - 0.883 (0.849)
     - 3.8
     - 4.5
     - yes
     - 490
     - settled
   * - 7
     - and gmprop
     - 7, 602
     - crosses zero (0.851)
     - -24.1
     - -23.6
     - yes
     - 557
     - settled, with a standing error
   * - 8
     - and srfilt
     - 7, 595
     - none
     - none
     - none
     - none
     - 83
     - failed, stopped at 8.1 ns
   * - 9
     - and cp
     - none
     - none
     - none
     - none
     - none
     - none
     - not made
   * - 10
     - and srctl
     - 7, 599
     - crosses zero (0.861)
     - -12.1
     - -12.3
     - yes
     - 787
     - settled, with a standing error

The cycle count of every update rounds to 8 in every run, and its largest departure from 8 is 0.031 cycles (run 7), in the first updates after the start.

Run 1 stopped at 75.0 ns with a time step too small in the output source of the stand-in oscillator, after 27 of its 30 updates, and its figures are from those 27. The behavioural deck has run the same oscillator stand-in to 130 ns, so this is a convergence failure of the stand-in and not of a block. In run 2 the stand-in divider's edges fall on the 1 ps time points, so its errors move in steps of 1 ps and the mean ratio is coarse. Its standing error of 4.6 ps is a frequency left about 1 MHz high by the code step.

In runs 5 and 6 the probe put the frequency within 0.6 MHz of 3.2 GHz, yet the errors settle at 1.5 and 3.8 ps, so part of the standing error comes from the proportional path running differently from its idle state in the probe, where srctl never swaps the pairs. This grows to -24 ps in run 7, the first run with the transistor transconductor. At 38 nA/ps that is a difference of about 0.9 uA in the current that the transconductor sinks. Its errors cross zero at update 7, so only the fitted ratio is given, and the decay itself, 0.851 an update, is close to that of the runs before. The integrator, held off here, removes such an offset in the loop bench. The runs made do not separate the transconductor's own offset from that of the stand-in pump and sample-reset filter around it.

Run 8, with the transistor sample-reset filter between the stand-in pump and the stand-in srctl, first reached no operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and the solver left NaN on the tie cells' outputs and the reference input. The loop bench had meanwhile lowered its shunt on every node from 1 TOhm to 1 GOhm for the same reason, and with ``rshunt=1e9`` the probe of run 8 converged at once, so run 8 was made again with that shunt and no circuit changed. The shunt leaks a sample capacitor with a time constant of 0.25 ms, which does nothing over 75 ns. The loop run then stopped at 8.1 ns, after two updates, with a time step too small in an output source of the stand-in srctl, so run 8 gives no figures. Both failures are of the solver where the transistor filter meets the stand-ins, and neither points at a circuit, which was left as it is.

Run 9 was not made, because it could not have finished within the time set for these runs.

Run 10 has every block but the PFD on transistors. Its error decays by 0.861 an update, a loop gain of 0.139 against the 0.137 that the loop bench measured, and settles at -12 ps without the integrator. Its standing error is half that of run 7, with the transistor pump, filter and srctl in place of their stand-ins.

The swap runs above were made with a shunt of 1e12 Ohm on every node (``rshunt`` in the deck's options), which kept the runs from stalling in the tail of a kit buffer's edge. The shunt has since been taken out of ``benches/dev/loop_behavioural.sp``, because no fictitious element may reach an operating point, and the swap runs have not been repeated without it.
