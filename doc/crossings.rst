Crossings
=========

The sign-off runs every bench at three corners in which process, supply, temperature and passives move together (``tt_0p70v_25c``, ``ss_0p665v_125c`` and ``ff_0p735v_m40c``). The specification's ranges (0.7 V +-5 %, -40 to 125 C, resistors and capacitors +-15 %) also allow cases in which they move apart. Outside CI, each block's shortest bench and the range and duty benches were run once at four such crossings. Each case is one of the main corners with some of its settings replaced through ``signoff sim --at``, and every other setting, including the 0.15 fF wire load, is the corner's own.

.. list-table:: crossings
   :header-rows: 1

   * - Case
     - Corner
     - Replaced
     - Process, supply, temperature, passives
   * - slow and cold (``slow_cold``)
     - ``ss_0p665v_125c``
     - ``temp=-40``
     - ss, 0.665 V, -40 C, 1.15
   * - fast and hot at low supply (``fast_hot_low_supply``)
     - ``ff_0p735v_m40c``
     - ``vdd=0.665``, ``temp=125``
     - ff, 0.665 V, 125 C, 0.85
   * - slow devices, fast passives (``slow_fast_passives``)
     - ``ss_0p665v_125c``
     - ``rscale=0.85``, ``cscale=0.85``
     - ss, 0.665 V, 125 C, 0.85
   * - fast devices, slow passives (``fast_slow_passives``)
     - ``ff_0p735v_m40c``
     - ``rscale=1.15``, ``cscale=1.15``
     - ff, 0.735 V, -40 C, 1.15

Running the crossings
---------------------

``make crossings`` runs the eleven benches (``bias``, ``idac``, ``vco``, ``outbuf``, ``divider``, ``sampler``, ``pfd``, ``prop``, ``pumpref``, ``range`` and ``duty``) for each case in turn::

    signoff sim signoff/tayra.toml BENCHES -j CORES --corner CORNER --at NAME=VALUE ... --out build/crossings/CASE

``signoff sim`` leaves ``spec/table.md`` and ``spec/values.csv`` in the output folder, and each bench's deck and log under ``spec/BENCH/``. It judges the range and duty figures of each case against the specification's rows and the project's rows, as at the main corners. The block benches have no rows, so their figures are compared here with the block reference.

The runs used the circuits and benches of the commit "Pump reference: design, sizes, start states and measured figures; failure notes on the reference, the transconductor's tail and the pump's sources". The commits made while they ran, and the edits in the working copy, changed documents, the jitter and loop benches and the rows of the sign-off configuration, but no circuit and none of the benches run here. The project's rows on the range bench entered the configuration after the slow and cold case had started, so that case's ``table.md`` holds the specification's rows only, and its range figures are judged here against the same limits. Every figure below comes from the schematic on the ASAP7 models, with junction areas and the wire loads.

The target ran the slow and cold case with ``CORES=2`` and was then stopped. The other three cases were run with the same ``signoff sim`` lines in two passes, so that the specification's rows came first: ``range`` and ``duty`` for each case into ``build/crossings/CASE``, then the nine block benches into ``build/crossings/CASE-blocks``. Other work shared the machine throughout.

The slow and cold case took 17.7 minutes under the target. The pass of ``range`` and ``duty`` took 5.5, 5.5 and 7.1 minutes for fast and hot, slow devices with fast passives, and fast devices with slow passives, and the block pass at fast and hot was stopped after 18.6 minutes, while ``prop`` was still running. The block passes of the two passive crossings have not been run. The table gives each bench's time from the times of its files, with two benches side by side and other simulations on the machine.

.. list-table:: bench times at the crossings (s, wall clock, two benches side by side)
   :header-rows: 1

   * - Bench
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - ``range``
     - 401
     - 328
     - 327
     - 421
   * - ``duty``
     - 331
     - 198
     - 177
     - 43, failed
   * - ``bias``
     - 68
     - 114
     - not run
     - not run
   * - ``pumpref``
     - 270
     - 263
     - not run
     - not run
   * - ``idac``
     - 360
     - 47
     - not run
     - not run
   * - ``vco``
     - 60
     - 87
     - not run
     - not run
   * - ``outbuf``
     - 2
     - 2
     - not run
     - not run
   * - ``divider``
     - 221
     - 236
     - not run
     - not run
   * - ``sampler``
     - 254
     - 340
     - not run
     - not run
   * - ``pfd``
     - 11
     - 147
     - not run
     - not run
   * - ``prop``
     - 16
     - stopped
     - not run
     - not run

Specification rows
------------------

.. list-table:: rows at the crossings (schematic)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
     - tt / ss / ff
   * - ``range_low``
     - at most 2.4 GHz
     - 1.429
     - 2.197
     - 2.379
     - 1.173
     - 1.706 / 1.466 / 1.996
   * - ``range_high``
     - at least 4.0 GHz
     - 4.947
     - 6.275
     - 6.152
     - 4.055
     - 5.523 / 4.622 / 6.188
   * - ``band_overlap``
     - above 0 MHz
     - 859
     - 1372
     - 939
     - 880
     - 1132 / 775 / 1456
   * - ``duty_low``
     - at least 47 %
     - 49.113
     - 49.463
     - 48.913
     - no result
     - 49.320 / 49.077 / 49.450
   * - ``duty_high``
     - at most 53 %
     - 50.803
     - 51.072
     - 50.504
     - no result
     - 50.895 / 50.510 / 51.291
   * - band step
     - at most 7.5 %
     - 7.17
     - 4.74
     - 5.09
     - 6.11
     - 5.91 / 6.41 / 4.98
   * - band reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0 / 0 / 0
   * - DAC span
     - at least 15 %
     - 22.5
     - 23.5
     - 15.3
     - 28.1
     - 25.0 / 20.2 / 27.2
   * - fixed-code drift
     - at most 8 %
     - 2.55
     - 0.02
     - 4.36
     - 0.58
     - 0.23 / 3.04 / 2.99
   * - divider at 1.1 times the clamp
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1 / 1 / 1

The limits are the specification's rows on range and duty and the project's rows on the range bench (``band_step``, ``band_order``, ``dac_span``, ``fixed_code_drift`` and ``divider_limit``), which hold at the three main corners. At the crossings every row holds wherever its bench gave a figure:

- Slow and cold, fast and hot at low supply, and slow devices with fast passives meet every row.
- Fast devices with slow passives meet every row of the range bench. The duty bench gave no figure there, because its control run at DAC code 0 found no operating point, so ``duty_low`` and ``duty_high`` are not shown at that case (see the open items).

The range's narrowest margins are at the passive crossings. With slow devices and fast passives the lowest frequency is 2.379 GHz, 0.9 % below 2.4 GHz, and the least DAC span is 15.3 % against 15 %. With fast devices and slow passives the highest frequency is 4.055 GHz, 1.4 % above 4.0 GHz. These are close to the scratch decks of the oscillator's band plan in ``doc/blocks.rst`` (2.357 GHz, 15.3 % and 4.066 GHz).

Range bench
-----------

The range bench and its figures are described in ``doc/range.rst``. The last column gives the three main corners (tt, ss, ff) from the results there, on the same circuits.

.. list-table:: range bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
     - tt / ss / ff
   * - lowest, band 0 at code 0 (GHz)
     - 1.429
     - 2.197
     - 2.379
     - 1.173
     - 1.706 / 1.466 / 1.996
   * - highest, band 15 at code 1023 (GHz)
     - 4.947
     - 6.275
     - 6.152
     - 4.055
     - 5.523 / 4.622 / 6.188
   * - least overlap (MHz)
     - 859
     - 1372
     - 939
     - 880
     - 1132 / 775 / 1456
   * - band of the least overlap
     - 0
     - 0
     - 0
     - 0
     - 0 / 0 / 0
   * - largest band step at code 512 (%)
     - 7.17
     - 4.74
     - 5.09
     - 6.11
     - 5.91 / 6.41 / 4.98
   * - band reversals
     - 0
     - 0
     - 0
     - 0
     - 0 / 0 / 0
   * - least DAC span (%)
     - 22.5
     - 23.5
     - 15.3
     - 28.1
     - 25.0 / 20.2 / 27.2
   * - fixed-code drift (%)
     - 2.55
     - 0.02
     - 4.36
     - 0.58
     - 0.23 / 3.04 / 2.99
   * - band of the drift
     - 11
     - 3
     - 3
     - 15
     - 9 / 12 / 5
   * - clamp (GHz)
     - 6.522
     - 8.136
     - 8.183
     - 5.022
     - 7.139 / 6.225 / 7.773
   * - divider clock (GHz)
     - 7.175
     - 8.949
     - 9.002
     - 5.524
     - 7.853 / 6.847 / 8.550
   * - divider divides by 6 to 10
     - 1
     - 1
     - 1
     - 1
     - 1 / 1 / 1
   * - bench time (s)
     - 400
     - 328
     - 326
     - 421
     - 414 / 416 / 454

Every case covers 2.4 to 4.0 GHz with overlapping bands, the band order holds at all three DAC codes, and the divider divides by 6 to 10 at 1.1 times the clamp. The least overlap is between bands 0 and 1 in every case. The largest band step, 7.17 % against 7.5 %, is at slow and cold, where the band plan of ``doc/blocks.rst`` expects it. The fixed-code drift is largest with slow devices and fast passives (4.36 % in band 3), above the 3 % design figure of the temperature budget and within its 8 %.

With fast devices and slow passives, band 15 at code 512 runs at 3.153 GHz, so 4.0 GHz lies in band 15 near the DAC's top and leaves about 1.4 % of frequency above it for temperature. The drift of band 15 there is 0.58 %. In the same case band 15 at code 1023 ran slower with 0.5 mA of extra current (4.965 GHz) than with 0.25 mA (5.022 GHz), and ``clamp_ghz`` is the higher of the two.

Duty bench
----------

The duty bench and its figures are described in ``doc/duty.rst``. It runs ten seeds of threshold mismatch on every device of the oscillator and the output buffer at 2.4, 3.2 and 4.0 GHz. The last column gives the three main corners (tt, ss, ff) from the results there.

.. list-table:: duty bench, ten seeds (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
     - tt / ss / ff
   * - lowest duty, every seed and point (%)
     - 49.113
     - 49.463
     - 48.913
     - no result
     - 49.320 / 49.077 / 49.450
   * - highest duty, every seed and point (%)
     - 50.803
     - 51.072
     - 50.504
     - no result
     - 50.895 / 50.510 / 51.291
   * - largest sigma over the seeds (%)
     - 0.477
     - 0.468
     - 0.459
     - no result
     - 0.453 / 0.450 / 0.572
   * - seed-free duty less 3 sigma, least (%)
     - 48.633
     - 48.840
     - 48.264
     - no result
     - 48.854 / 48.352 / 48.825
   * - seed-free duty plus 3 sigma, greatest (%)
     - 51.551
     - 51.763
     - 51.096
     - no result
     - 51.579 / 51.111 / 52.260
   * - band, code for 2.4 GHz
     - 6, 493
     - 0, 127
     - 0, 45
     - no result
     - 1, 521 / 6, 512 / 0, 263
   * - reached at 2.4 GHz (GHz)
     - 2.3997
     - 2.3951
     - 2.4526
     - no result
     - 2.3999 / 2.3963 / 2.3906
   * - band, code for 3.2 GHz
     - 11, 560
     - 3, 505
     - 3, 492
     - no result
     - 9, 481 / 12, 491 / 5, 501
   * - reached at 3.2 GHz (GHz)
     - 3.1923
     - 3.1996
     - 3.2018
     - no result
     - 3.1984 / 3.1932 / 3.1993
   * - band, code for 4.0 GHz
     - 15, 489
     - 9, 542
     - 9, 479
     - no result
     - 13, 537 / 15, 598 / 11, 498
   * - reached at 4.0 GHz (GHz)
     - 4.0013
     - 3.9990
     - 4.0038
     - no result
     - 3.9997 / 3.9882 / 3.9995
   * - DAC reach at code 0 (%)
     - -25.37
     - -24.41
     - -19.73
     - no result
     - -25.69 / -22.87 / -26.64
   * - DAC reach at code 1023 (%)
     - +24.69
     - +23.59
     - +18.18
     - no result
     - +25.13 / +21.73 / +26.31
   * - bench time (s)
     - 331
     - 198
     - 177
     - no result
     - 244 / 228 / 263

Where the bench ran, every seed at every point lies within 47 to 53 %. Ten seeds give no 3-sigma bound (Output duty cycle, Results). The lowest seeded duty, 48.913 %, is with slow devices and fast passives, 0.16 % below the lowest of the main corners (49.077 % at ss). The seeds' sigma is 0.46 to 0.48 %, close to the 0.45 % of tt and ss.

With slow devices and fast passives the 2.4 GHz point is band 0 near code 45, and the straight line from mid code to code 0 that sets its current overshoots, so that point ran at 2.453 GHz instead of 2.4 GHz. The duty there is read at the frequency reached.

Block benches
-------------

Each block bench is the deck named in ``signoff/tayra.toml`` and described with its block in ``doc/blocks.rst`` or ``doc/pump_reference.rst``. These benches were not rerun at the three main corners on this commit, and several tables of the block reference come from earlier revisions, so the comparisons below are with the block reference's figures where it says they are of the present circuits.

Bias
~~~~

The bench enables the bias at 5 ns with each output into a diode like its receiver's, beside a twin that is enabled throughout. ``ref`` is held low, so ``i_cp`` carries only the pump reference's rest error.

.. list-table:: bias bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - i_base (uA)
     - 42.8
     - 59.6
     - not run
     - not run
   * - i_dac (uA)
     - 8.26
     - 11.47
     - not run
     - not run
   * - i_gm (uA)
     - 17.5
     - 24.6
     - not run
     - not run
   * - i_cp with ref static (uA)
     - 0.000
     - 7.912
     - not run
     - not run
   * - v_cm (mV)
     - 332.5
     - 332.5
     - not run
     - not run
   * - start-up (ns)
     - 3.91
     - 3.68
     - not run
     - not run
   * - power (uW)
     - 98
     - 199
     - not run
     - not run

The currents are lowest at slow and cold, where the PTAT part of the sum is least, and the start-up stays within 4 ns. With ``ref`` static, the rest error on ``i_cp`` grows from nearly nothing when cold to 7.9 uA at fast and hot.

Pump reference
~~~~~~~~~~~~~~

The bench clocks the bias at 400 MHz from 5 ns and loads ``i_cp`` with the pump's reference leg and one of its sinks. A twin is enabled at 5 ns with the clock already running. ``enable_settle_cycles`` counts up to 20 reference cycles.

.. list-table:: pumpref bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - i_cp_ua, mean (uA)
     - 13.23
     - 20.26
     - not run
     - not run
   * - i_pump_ua, pump sink (uA)
     - 25.72
     - 40.20
     - not run
     - not run
   * - pump_seen_pct (%)
     - -1.59
     - 0.06
     - not run
     - not run
   * - ripple_pct (%)
     - 10.1
     - 11.5
     - not run
     - not run
   * - settle_cycles
     - 13
     - 7
     - not run
     - not run
   * - enable_settle_cycles
     - 20 or more
     - 12
     - not run
     - not run
   * - i_static_ua (uA)
     - 1.31
     - 8.12
     - not run
     - not run
   * - power_uw (uW)
     - 133
     - 220
     - not run
     - not run
   * - start_vf_mv (mV)
     - 413
     - 481
     - not run
     - not run

``i_cp`` follows the PTAT tilt of V_R that ``doc/pump_reference.rst`` describes, from 13.2 uA at slow and cold to 20.3 uA at fast and hot. At slow and cold the twin had not come within 1 % of its final current after 20 cycles from ``en``, against 17 at tt and 19 at ss in ``doc/pump_reference.rst``, although the clocked reference itself settled in 13 cycles as at ss.

Current DAC
~~~~~~~~~~~

The bench holds ``ctl`` at vdd - 0.35 V as an ammeter, with one DAC for each code and a 10 uA reference each.

.. list-table:: idac bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - code 0 (uA)
     - 0.00
     - 0.86
     - not run
     - not run
   * - code 512 (uA)
     - 144.99
     - 146.80
     - not run
     - not run
   * - code 1023 (uA)
     - 288.5
     - 292.2
     - not run
     - not run
   * - LSB (uA)
     - 0.282
     - 0.285
     - not run
     - not run
   * - least step at a carry (LSB)
     - 0.77
     - 0.91
     - not run
     - not run
   * - span over 0.6 mA (%)
     - 48.1
     - 48.6
     - not run
     - not run

The DAC is monotonic at every carry measured in every case that ran. The least step, 0.77 LSB at slow and cold, is at the 15 to 16 carry, below the 0.86 to 0.90 LSB that the block reference gives at the main corners.

Oscillator
~~~~~~~~~~

The bench runs band 6 at I_ctl = 0.6 mA with the divider and the output buffer as loads, and the band ends at 0.4 and 0.8 mA from ideal currents.

.. list-table:: vco bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - f_mid_ghz, band 6 at 0.6 mA (GHz)
     - 3.103
     - 3.318
     - not run
     - not run
   * - f_band0_400ua_ghz (GHz)
     - 1.646
     - 1.806
     - not run
     - not run
   * - f_band0_800ua_ghz (GHz)
     - 3.149
     - 3.625
     - not run
     - not run
   * - f_band15_400ua_ghz (GHz)
     - 3.504
     - 3.092
     - not run
     - not run
   * - f_band15_800ua_ghz (GHz)
     - 6.536
     - 6.273
     - not run
     - not run
   * - duty_out_pct (%)
     - 49.88
     - 50.32
     - not run
     - not run
   * - duty_clk_pct (%)
     - 49.78
     - 50.26
     - not run
     - not run
   * - i_vco_ma (mA)
     - 2.999
     - 3.900
     - not run
     - not run

Band 6 at 0.6 mA runs at 3.103 GHz at slow and cold and 3.318 GHz at fast and hot, and the duty at the divider's clock stays between 49.8 and 50.3 %.

Output buffer
~~~~~~~~~~~~~

The bench drives the buffer with a 3.2 GHz source through a copy of the oscillator's output tap, into 30 fF times ``cscale``.

.. list-table:: outbuf bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - delay, rise (ps)
     - 16.6
     - 13.7
     - not run
     - not run
   * - delay, fall (ps)
     - 16.3
     - 13.6
     - not run
     - not run
   * - duty shift (%)
     - -0.076
     - -0.040
     - not run
     - not run
   * - slew 20 to 80 %, rise (ps)
     - 10.0
     - 8.1
     - not run
     - not run
   * - slew 20 to 80 %, fall (ps)
     - 8.6
     - 7.0
     - not run
     - not run
   * - current (uA)
     - 98
     - 107
     - not run
     - not run

The buffer's own duty shift stays below 0.1 % in every case that ran, as at the main corners.

Divider
~~~~~~~

The bench clocks the divider at 3.2 GHz through two inverters, with ``fb`` into the sampling flop, and runs N = 8, 6 and 10 and then a scan of the highest clock at N = 10 in separate runs of one deck.

.. list-table:: divider bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - clk to fb (ps)
     - 34.3
     - 28.0
     - not run
     - not run
   * - ratio at N = 6
     - no operating point
     - 6
     - not run
     - not run
   * - ratio at N = 8
     - 8
     - 8
     - not run
     - not run
   * - ratio at N = 10
     - 10
     - 10
     - not run
     - not run
   * - fb high at N = 6 (cycles)
     - no operating point
     - 2.97
     - not run
     - not run
   * - fb high at N = 8 (cycles)
     - 3.97
     - 3.97
     - not run
     - not run
   * - fb high at N = 10 (cycles)
     - 4.97
     - 4.97
     - not run
     - not run
   * - regular from (cycles)
     - 8.2
     - 8.1
     - not run
     - not run
   * - current (uA)
     - 13.1
     - 17.0
     - not run
     - not run
   * - highest clock at N = 10, lower bound (GHz)
     - 18.4
     - 25.8
     - not run
     - not run

At fast and hot the ratios are exact at N = 6, 8 and 10 and the scan passed 25.8 GHz. At slow and cold the N = 6 run found no operating point (see the open items), while N = 8 and 10 were exact and the scan passed 18.4 GHz. The scan stops after six trials, so its figure is a lower bound.

Sampling flop
~~~~~~~~~~~~~

The bench finds the feedback edge, relative to the reference edge, at which ``q`` flips, by bisection to 0.04 ps, with ``fb`` from the divider.

.. list-table:: sampler bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - offset (ps)
     - -0.72
     - 0.09
     - not run
     - not run
   * - resolution (ps)
     - 0.04
     - 0.04
     - not run
     - not run
   * - power (uW)
     - 1.20
     - 1.62
     - not run
     - not run

The offset stays below 1 ps in every case that ran, small beside the static phase error budget's 3 ps for the flop's systematic offset.

PFD and sample-reset control
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench runs the PFD, ``srctl``, the pump, the filter and the transconductor with the feedback 100 ps late and one missing feedback edge.

.. list-table:: pfd bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - reset pulse width (ps)
     - no operating point
     - 38.0
     - not run
     - not run
   * - ref to reset (ps)
     - no operating point
     - 162.5
     - not run
     - not run
   * - up width (ps)
     - no operating point
     - 147.7
     - not run
     - not run
   * - dn width (ps)
     - no operating point
     - 46.8
     - not run
     - not run
   * - smallest hold non-overlap (ps)
     - no operating point
     - 11.9
     - not run
     - not run
   * - smallest sample to hold gap (ps)
     - no operating point
     - 3.5
     - not run
     - not run
   * - smallest hold to share gap (ps)
     - no operating point
     - 37.3
     - not run
     - not run
   * - smallest share to sample gap (ps)
     - no operating point
     - 13.6
     - not run
     - not run
   * - share length (ps)
     - no operating point
     - 734
     - not run
     - not run
   * - margin before the next reference edge (ps)
     - no operating point
     - 1497
     - not run
     - not run
   * - up held through the slip (ns)
     - no operating point
     - 2.65
     - not run
     - not run
   * - hold non-overlap around the slip (ps)
     - no operating point
     - 11.9
     - not run
     - not run

At fast and hot every gap of the sample-reset control is positive, and the smallest, 3.5 ps from the end of sampling to the start of holding, is the one closest to an overlap. The pairs kept alternating through the slip.

Proportional path
~~~~~~~~~~~~~~~~~

The bench steps the phase error through +-100 to +-600 ps after 16 cycles in step, with ``ctl`` held at the control diode's voltage as an ammeter, and reads the held current at the end of each update.

.. list-table:: prop bench (schematic)
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 0.665 V
     - ss, passives at 0.85
     - ff, passives at 1.15
   * - gain_na_per_ps (nA/ps)
     - no operating point
     - stopped
     - not run
     - not run
   * - e_pfd_ps (ps)
     - no operating point
     - stopped
     - not run
     - not run
   * - d_frac
     - no operating point
     - stopped
     - not run
     - not run
   * - lin_range_ps (ps)
     - no operating point
     - stopped
     - not run
     - not run
   * - i_idle_ua (uA)
     - no operating point
     - stopped
     - not run
     - not run
   * - tail_mv (mV)
     - no operating point
     - stopped
     - not run
     - not run
   * - tail_min_mv (mV)
     - no operating point
     - stopped
     - not run
     - not run
   * - tail_share
     - no operating point
     - stopped
     - not run
     - not run
   * - i_supply_ua (uA)
     - no operating point
     - stopped
     - not run
     - not run

The bench found no operating point at slow and cold and was stopped unfinished at fast and hot, so the proportional gain is not measured at any crossing.


Open items
----------

Each item below is a case in which a bench gave no figure. The circuits were not changed for the crossings, so each stays open until its deck converges there or its block is changed. Runs are in ``build/crossings/``.

.. list-table:: open items at the crossings (schematic)
   :header-rows: 1

   * - Case
     - Bench
     - What failed
     - What the other benches show there
   * - slow and cold
     - ``pfd``, ``prop``
     - no operating point: gmin stepping, source stepping and the transient start all failed, and ngspice named the reference's input inverter (``ref1``)
     - nothing, so the PFD's timing, the sample-reset control and the proportional gain are not measured at slow and cold
   * - slow and cold
     - ``divider``
     - the N = 6 run found no operating point in the same way (``osc1``, the clock's first inverter), while the runs at N = 8 and 10 and the scan of the highest clock passed
     - the range bench's divider run at this case divided by every N from 6 to 10 at 7.17 GHz
   * - fast devices, slow passives
     - ``duty``
     - the control run at DAC code 0, the oscillator on its own bias, DAC and transconductor, found no operating point (``xtie_band0.net9``, inside a tie cell), and the bench stopped there
     - the range bench's decks, which hold the same blocks, found their operating points at this case, and ``doc/duty.rst`` records the same failure of the duty bench. ``duty_low`` and ``duty_high`` are not measured here
   * - fast and hot at low supply
     - ``prop``
     - stopped after 10 minutes, before it ended
     - the pfd bench ran there
   * - slow devices, fast passives, and fast devices, slow passives
     - the nine block benches
     - not run
     - ``range`` and ``duty`` ran at both cases (above)
