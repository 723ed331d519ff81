Range bench
===========

The range bench measures the oscillator's tuning over every band and the DAC's span at one corner, the fixed-code drift over temperature, the ring's clamped maximum and the divider at that frequency plus 10 %. ``tayra/range_bench.py`` is the bench's command (``[[bench]] range`` in ``signoff/tayra.toml``, run as ``python3 -m tayra.bench range``). Every deck includes the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and runs in a folder of its own under ``$SIGNOFF_DIR`` with one thread, and up to eight runs go side by side. Every figure comes from the schematics on the ASAP7 models, with junction areas and the wire loads of the corner.

Decks
-----

The oscillator decks are built as in the model bench (``tayra.parameters.Runs``). They hold the bias, the DAC, the transconductor with both inputs at ``v_cm``, the pump with its switches off, and the oscillator, loaded by the divider at N = 8 with the sampler on its output and by the output buffer into 30 fF. Stepped bits come from piecewise-linear sources with 20 ps edges through 200 Ohm and a kit buffer, static bits from kit tie cells. Every transient has a maximum step of 4 ps.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Gives
   * - ``mid0`` to ``mid3``
     - the band bits stepped through four bands adjacent in Gray-code order at code 512 (bands 0, 1, 3, 2, then 6, 7, 5, 4, and so on)
     - the row at code 512
   * - ``ends_0_0`` to ``ends_0_3``
     - the same four groups at code 0, each started once its group's ``mid`` run has given the read windows
     - the row at code 0
   * - ``ends_1023_0`` to ``ends_1023_3``
     - the same four groups at code 1023
     - the row at code 1023
   * - ``clamp``
     - band 15 at code 1023 alone, then with 0.25 and 0.5 mA more pulled out of ``ctl``, from the start of the bench
     - the clamp
   * - ``temperature_m40``, ``temperature_125`` and the corner's own
     - ``Runs.at_temperature`` in the band nearest 3.2 GHz at code 512, once the ``mid`` row is known
     - the drift
   * - ``divider``
     - the divider clocked at 1.1 times the clamp, N stepped from 6 to 10, once the clamp is known
     - the division check

A run that fails stops the start of further runs, and the bench fails once the runs under way have ended. Within a run only band bits 0 and 1 switch, so that no run crosses the switch of the two largest capacitor groups. In the earlier single ``ends`` run at code 1023, band 12 followed band 4 and read 31.5 MHz high at tt, with steps of 5.98 and 4.55 % on either side of it (clean-clone sign-off of 65abf2e, schematic), and the split run reads steps of 5.29 and 5.27 %, as at the other two codes (``signoff sim`` in ``/tmp/range_tt``, schematic).

Reading the bands
-----------------

A step of a run is read from its settling time to its end, and its frequency is the number of whole cycles between the first and the last rising crossing of ``vco_out`` in that window over the time between them. Each window is long enough to hold two rising edges at the lowest frequency that its step can have. In the ``mid`` runs that floor is 0.9 GHz in band 0 and rises by 2 % a band, so that a band plan with one capacitor several times too large still reads. In the ``ends`` runs it is 0.7 times the band's frequency at code 512 for code 0 and the frequency at code 512 for code 1023, so at tt a window holds about 2.2 periods at code 0 and 2.6 at code 1023. A DAC whose code 0 runs more than 33 % below mid code, or whose code 1023 runs more than 5 % below it, leaves a window with one edge and fails the run.

The bands are stepped in Gray-code order, so that every step switches a single capacitor bit, and a step is read from 0.25 ns after its edge. The steps of the extra current wait 0.3 ns longer. The code is held by tie cells in each run, because a step of the whole DAC span moves ``ctl`` slowly. In a trial run at tt that stepped the code from 0 to 1023, the ring's period was still 0.9 % short 1.2 ns after the step. On an earlier revision of the oscillator at tt, the ``ends`` runs read every band within 0.11 % at code 0 and 0.34 % at code 1023 of ``Runs.bands``, whose windows of 1.35 ns hold three to seven periods (scratch runs, not repeated on the final circuits).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Definition
   * - ``f_low_ghz``
     - GHz
     - band 0 at code 0
   * - ``f_high_ghz``
     - GHz
     - band 15 at code 1023
   * - ``overlap_min_mhz``
     - MHz
     - least of f(b, 1023) - f(b + 1, 0) over the adjacent bands, positive where they overlap; ``overlap_min_band`` is that b
   * - ``band_step_max_pct``
     - %
     - largest f(b + 1) / f(b) - 1 at code 512
   * - ``band_reversals``
     -
     - number of b with f(b + 1) <= f(b) at code 0, 512 or 1023
   * - ``dac_span_min_pct``
     - %
     - least over the bands of the smaller of f(b, 1023) / f(b, 512) - 1 and 1 - f(b, 0) / f(b, 512)
   * - ``drift_pct``
     - %
     - (max - min) / min of the frequency at -40 C, the corner's own temperature and 125 C, in the band nearest 3.2 GHz at code 512 (``drift_band``)
   * - ``clamp_ghz``
     - GHz
     - highest frequency of band 15 at code 1023, alone or with the extra current
   * - ``divider_ok``
     -
     - 1 when the divider counts exactly N clock cycles in each of two output periods for every N from 6 to 10 at 1.1 times ``clamp_ghz``, else 0, also where the output stops
   * - ``bench_s``
     - s
     - the bench's time, with each run's time as ``NAME_run_s``

The bench writes its table (every band at the three codes, the drift points, the clamp steps and the divider's counts) to ``range_table.json`` in ``$SIGNOFF_DIR``. A row, drift point or count that is missing, garbled or not positive fails the bench.

Clamp and divider
-----------------

The clamp is read with a bench current sink that pulls extra current out of ``ctl`` beyond the DAC's top. The sink is a stimulus in place of a control current that nothing in the IP can reach, since 0.5 mA is several times what the transconductor can add at its limit. ``clamp_ghz`` is the highest of the three frequencies of the ``clamp`` run. That run starts before the ``mid`` row is known, so each of its windows holds two edges at the ``mid`` runs' floor in band 15 (1.73 ns).

The divider's clock comes from a pulse source with 10 ps edges through 200 Ohm and two inverters with the sizes of the oscillator's tap and output devices, which the bench copies from the ``vco`` subcircuit of the netlist. The clock node also drives the output buffer into 30 fF, and ``fb`` drives the sampler, as in the loop. N comes from kit buffers and changes every four output periods. The counter starts cleared, and the count at each N begins one output period after the change.

Results
-------

The figures below come from the schematics of commit a2dd0b6. Each column is one run of ``signoff sim signoff/tayra.toml range --corner CORNER``, two corners at a time beside the other benches of the project. Every corner covers 2.4 to 4.0 GHz with overlapping bands, and the divider divides by 6 to 10 at 1.1 times the clamp.

.. list-table:: range bench (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lowest, band 0 at code 0 (GHz)
     - 1.706
     - 1.466
     - 1.996
   * - highest, band 15 at code 1023 (GHz)
     - 5.523
     - 4.622
     - 6.188
   * - least overlap (MHz)
     - 1132
     - 775
     - 1456
   * - band of the least overlap
     - 0
     - 0
     - 0
   * - largest band step at code 512 (%)
     - 5.91
     - 6.41
     - 4.98
   * - band reversals
     - 0
     - 0
     - 0
   * - least DAC span (%)
     - 25.0
     - 20.2
     - 27.2
   * - fixed-code drift (%)
     - 0.23
     - 3.04
     - 2.99
   * - band of the drift
     - 9
     - 12
     - 5
   * - clamp (GHz)
     - 7.139
     - 6.225
     - 7.773
   * - divider clock (GHz)
     - 7.853
     - 6.847
     - 8.550
   * - divider divides by 6 to 10
     - 1
     - 1
     - 1
   * - bench time (s)
     - 414
     - 416
     - 454

The clamp is not flat. Between 0.25 and 0.5 mA of extra current, band 15 rose from 6.953 to 7.139 GHz at tt and from 5.897 to 6.225 GHz at ss, so ``clamp_ghz`` is the frequency at the largest extra current of the run.

Tuning curves
-------------

.. image:: tuning_curves.png

``doc/tuning_curves.png`` shows every band at codes 0, 512 and 1023 at the three corners, with the specification's 2.4 and 4.0 GHz as dashed lines. It is generated from the run folders by ``python -m tayra.range_bench plot TT SS FF --out doc/tuning_curves.png``, where each folder holds one ``range_table.json`` at any depth.

Planted fault
-------------

``tests/faults/band_msb_capacitor.patch`` sizes the ``band3`` capacitor of every ring stage as eight ``band2`` capacitors instead of eight units, four times its value. Bands 0 to 7 hold that capacitor and bands 8 to 15 do not, so band 7 falls far below band 8.

The bench was run as ``signoff sim signoff/tayra.toml range --corner CORNER`` on a copy of the repository at commit a2dd0b6 with the patch applied, once at each corner.

.. list-table:: range bench with the planted fault (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band 8 over band 7 at code 512
     - 2.05
     - 2.07
     - 1.96
   * - band 7 at code 1023 (GHz)
     - 1.935
     - 1.592
     - 2.355
   * - band 8 at code 0 (GHz)
     - 2.285
     - 2.017
     - 2.578
   * - ``overlap_min_mhz`` (band 7)
     - -350
     - -425
     - -223

The fault is caught at every corner because the capacitor moves band 7 to about half the frequency of band 8, while the DAC spans a ratio f(7, 1023) / f(7, 0) of only 1.70 at tt, 1.57 at ss and 1.77 at ff without the fault. The margin is least at ff, where the DAC's span is widest. Band 0 runs at 1.07 GHz at code 512 at ss with the fault, which the ``mid`` run's floor of 0.9 GHz still reads.

Time
----

With the runs side by side, a corner takes about its longest chain of runs: the clamp and then the divider, or a ``mid`` run and then its ``ends`` runs or the drift. In a run at tt with two runs at a time, beside another sign-off's loop bench, the runs took 211.5 s in all and the bench 101.6 s, and the two chains 31.7 and 29.8 s (``signoff sim`` in ``/tmp/range_tt``, schematic). In the clean-clone sign-off of commit 1a75667, beside every other bench, it took 3.9, 3.8 and 4.0 minutes at tt, ss and ff, and with the planted band-capacitor fault 1.7, 4.1 and 1.6 minutes, one corner after another. The bench ran its runs one after another before and took 414 to 454 s a corner.
