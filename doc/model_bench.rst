Model bench
===========

The model bench measures the blocks that set the loop model's parameters at one corner, builds ``model.Parameters`` from them, and then runs the model with the RTL of ``tayra_logic`` through cocotb and Icarus. ``tayra/model_bench.py`` is the bench's command (``[[bench]] model`` in ``signoff/tayra.toml``, run as ``python3 -m tayra.bench model``). Every deck includes the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and runs in ``$SIGNOFF_DIR``. The bench writes the parameters to ``model_parameters.json`` there for the log. Every figure of the bench comes from the model, with parameters from the schematics on the ASAP7 models at the same corner.

Block runs
----------

The block runs are in ``tayra/parameters.py``. The oscillator decks hold the bias, the DAC, the transconductor with both inputs at ``v_cm``, the pump with its switches off as the load of ``i_cp``, and the oscillator, loaded by the divider at N = 8 with the sampler on its output, and by the output buffer into 30 fF. The sampler's output also drives an ``adc_bridge`` like the integrator's input bridge in the core. Static bits come from kit tie cells. Stepped bits come from piecewise-linear sources with 20 ps edges through 200 Ohm and a kit buffer, with the wire load on each bit. In the band and DAC runs the code bits come from sources through kit buffers and hold code 0 at the operating point and the run's first code from 25 ps on (``CODE_START``). The temperature runs take their code from tie cells, because with kit buffers no operating point was found at ss and -40 C in band 15 (``doc/failures/model-temperature-operating-point.rst``), and their factors are ratios of those runs alone. The ring starts from ``ring1`` low and the divider from a cleared count (``.ic``), and every other node from the operating point. Each step of a stepped run lasts 1.7 ns, and the first starts after 1 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Length
     - Gives
   * - ``bands``
     - band bits stepped from 0 to 15 every 1.7 ns, code 512
     - 28.2 ns, 4 ps steps
     - the band ratios
   * - ``dac_fine``
     - on the band nearest 3.2 GHz, code 0 and then each of the five fine bits alone (codes 1, 2, 4, 8 and 16), 6 codes
     - 11.2 ns, 4 ps steps
     - the steps of the fine bits
   * - ``dac_anchors0``, ``dac_anchors1``, ``dac_anchors2``
     - on the same band, the 64 anchor codes 32k and 32k + 31, every third of them in each part (22, 21 and 21 codes)
     - 38.4, 36.7 and 36.7 ns, 4 ps steps
     - f_zero, the DAC curve at the anchors, the steps of the coarse bits and the oscillator gain in Hz/A
   * - ``temperature_m40``, ``temperature_25``, ``temperature_125``
     - the same band at code 512, at -40, 25 and 125 C
     - 2.7 ns each, 4 ps steps
     - the temperature factors
   * - ``sampler``
     - the sampler behind two kit buffers, feedback swept from -16 to +16 ps against the reference, one decision an update
     - 19 updates, 1 ps steps
     - the sampler's offset
   * - ``pump_start``
     - the bias and the pump with the reference running
     - 24 reference cycles, 4 ps steps
     - the levels of the pump reference's filter that start the proportional run
   * - ``proportional``
     - ``Runs.proportional`` on the same band at the code nearest 3.2 GHz, one phase error an update
     - 10 updates, 4 ps steps
     - kp_early, kp_late, e_pfd, the linear range and d

Each step of the band and DAC runs is read from 0.35 ns after its start to its end. The window of 1.35 ns holds two rising edges of the oscillator down to 1.5 GHz, which a DAC with its bits reversed reaches in band 0. The frequency of a step is the number of whole cycles between the first and the last rising crossing in that window, over the time between them. With about 3 to 7 cycles a step, a frequency is resolved to about 0.05 %, which is finer than a count of 64 reference cycles in the band search but coarser than the DAC's least significant bits (0.03 % each). The control diode's drain current is therefore averaged over the same windows.

The DAC curve is measured at the anchor codes, both ends of every 32-code segment, and not summed from single bits, because a sum of single bits overstates mid codes and the frequency is not a line in the control current (``doc/failures/model-dac-superposition.rst``). The model's F(C) is exact at the 64 anchors (``parameters.tuning_from``). Between two anchors it follows the shape of the superposed bits, scaled to the two measured ends, so that a carry into the coarse units and a DAC with its bits in the wrong order still show in F(C). The step of each fine bit is its change of control current in the ``dac_fine`` run times the oscillator gain at code 0. The steps of the coarse bits are read at their own anchors (codes 32, 64, 128, 256 and 512). The fine run and the three anchor runs are made side by side, each in a folder of its own, and the transconductor's idle current is the mean over the four.

The proportional run holds the bias, the PFD, ``srctl``, the pump, ``srfilt``, the transconductor, the DAC and the oscillator with its output buffer. The reference and the feedback come from sources through kit buffers, with phase errors of 0, 0, +-50, +-100, +-200 and +-400 ps, one an update. It runs with gear integration at a maximum step of 4 ps (``PROPORTIONAL_STEP``), and the pump reference's filter starts where the ``pump_start`` run left it. Its code is the code nearest 3.2 GHz on the model's tuning. The transconductor's current is converted to frequency with the oscillator gain in Hz/A at that code, the slope of a least-squares line of frequency against control current through the anchors within 128 codes of it (``parameters.local_gain``). The two anchors of one segment alone read 7.5 GHz/mA at tt where the segments around them read 6.2 to 6.5 GHz/mA (``signoff sim`` of the loop bench in ``/tmp/new_tt3``, schematic), because the control current read in a stepped run carries a few uA of error from the DAC's switching.

The oscillator decks run as the core does in the loop bench, because the way ngspice integrates and steps moves the ring by a few MHz, which is more than the DAC's steps (``doc/failures/model-oscillator-deck-level.rst``). They use gear integration in place of the header's trapezoidal rule. The ``adc_bridge`` on the sampler's output makes ngspice take shorter steps after each edge, as the integrator's event-driven instances make it do in the core. The code's step from 0 at 25 ps charges the DAC's gate filter as the integrator's bridges do in the core, and that charge holds for microseconds. Traced by runs of the schematic at tt on band 8 (``/tmp/level``), the decks read within 0.1 MHz of the whole core with the pump off at codes 256, 567 and 768. The core at a 1 ps maximum step runs 5.1 MHz above the core at 4 ps, so the agreement holds only while the core and the decks keep the same step control.

The temperature is set inside each deck by a ``.temp`` line after the header, because the last ``.temp`` of a deck wins and an ``.options temp`` after the header's ``.temp`` is ignored. Each run records the value of ``temper`` in a behavioural source on a node of its own and fails unless that reads the temperature asked for. The factors are the frequencies at -40, 25 and 125 C over the one at the corner's own temperature.

The sampler's offset is the mean of the two feedback offsets at the flop's ports between which the decision changes, so it is resolved to 1 ps within +-8 ps. The offsets alternate in sign, so that no decision follows one of its own kind. A sweep that never changes its decision, or changes it more than once, fails the run.

The maximum step of 4 ps keeps 42 steps in a cycle of the fastest band at tt. It was checked once against a 1 ps run of the ``bands`` deck at tt. With steps of 1.5 ns, the 4 ps run read every band 0.01 to 0.13 % slower, the band ratios to the DAC's band moved by 0.09 % at most, and the run took 76 s against 312 s.

Cold start and temperature ramps
--------------------------------

``tayra/model_cocotb.py`` holds the cocotb tests, and ``tayra/rtl_sim.py`` supplies the runner and the driver that calls ``Plant.update`` at every reference edge. Each cold start resets the logic, writes N into the divide register during the bias wait, and runs until ``locked`` is asserted or for 8000 updates (20 us). The time to lock counts from the release of ``rst_n``. The feedback's high time is floor(N/2)/N of its period, which is the divider's design rule.

.. list-table::
   :header-rows: 1

   * - Run
     - Cases
     - Figure
   * - ``cold_starts``
     - N = 6 to 10, at -40 and 125 C, start errors of -0.375, -0.125, 0.125 and 0.375 T (40 cases)
     - ``lock_us``, the worst time to lock. A start that never locks reads 20 us.
   * - ``temperature_ramps``
     - N = 8, cold start at -40 C, 1024 updates in lock, then -40 to 125 C in 1 ms and back in 1 ms
     - ``ramp_error_ps``, the largest phase error through both ramps, and ``band_changes``, counted on the logic's ``band`` output. A ramp that does not start locked reads one reference period (2500 ps).

During the ramps the tuning follows the temperature through the factors of the block runs, interpolated linearly between -40, 25 and 125 C. The ramps run at N = 8 alone, because each N takes 800 000 updates, and the driver ran about 2500 updates a second with the machine shared, so that one N costs about 5 minutes (``--ramp-n`` takes a list).

Loop figures
------------

``a`` is T K_p / f_0 at 3.2 GHz with the mean of the two gains, and ``a_early`` and ``a_late`` take each gain alone. ``peaking_db`` is the larger of the peaking with either gain (``model.peaking_db``). The limit cycle is run at gain step 3 (2^-5 LSB) for 8192 updates after 2048 (``model.limit_cycle``), at the lowest and the highest balance code over every N from 6 to 10 and every band that reaches N f_ref at least 16 codes inside the DAC's rails, which are the two ends of the DAC. Closer to a rail the accumulator's clamp stops the limit cycle. ``lc_rms_ps`` and ``lc_tone_dbc`` are the larger of the two.

Results
-------

Every run in this section was made with the ``codes`` run of code 0 and each code bit alone in place of the DAC runs, with the earlier oscillator decks, and with ``tayra.loop``'s proportional run. The clean-clone sign-off of commit 7aff6b9 (``.ci/run``) ran the bench at every corner on the RTL with the step-down midpoint and the two-window lock claim, side by side with the other benches. Its figures, from the model with parameters from the schematics, are below. The runs that follow the table were made before those two changes of the logic, so their lock times are shorter by about one lock window.

.. list-table:: model bench in the clean-clone sign-off
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - a
     - 0.144
     - 0.086
     - 0.215
   * - e_pfd (ps), d, sampler offset (ps)
     - 2.48, 0.117, 2.52
     - 5.18, 0.145, 3.53
     - 1.05, 0.099, 1.50
   * - lock_us, worst of 40 cold starts (none failed to lock)
     - 6.23
     - 6.41
     - 6.37
   * - ramp_error_ps (N = 8), band_changes
     - 5.30, 0
     - 5.71, 0
     - 2.89, 0
   * - peaking_db
     - 0
     - 0
     - 0
   * - lc_rms_ps, lc_tone_dbc
     - 0.52, -42.1
     - 1.05, -36.8
     - 0.38, -51.2
   * - block runs and logic runs (s)
     - 359, 354
     - 359, 363
     - 382, 357
   * - whole bench (s)
     - 713
     - 722
     - 739

Runs while the bench was built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the model with parameters from the schematics at each corner. Each column is one run of ``signoff sim signoff/tayra.toml model --corner CORNER``, named in the last rows with the tree it ran on, while the other benches of the project ran beside it on the same machine.

.. list-table:: model bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DAC band (nearest 3.2 GHz at code 512)
     - 7
     - 11
     - 6
   * - band 0 and band 15 at code 512 (GHz)
     - 2.045, 5.087
     - 1.729, 4.368
     - 2.348, 5.593
   * - smallest and largest band ratio
     - 1.049, 1.074
     - 0.984, 1.086
     - 1.042, 1.164
   * - DAC span over f_zero (%)
     - 34.8
     - 26.5
     - 36.8
   * - oscillator gain (GHz/mA)
     - 5.12
     - 5.09
     - 4.62
   * - drift at -40 and 125 C against the corner's own temperature (%)
     - +1.49, -1.78
     - +3.20, 0
     - 0, +0.06
   * - kp_early, kp_late (MHz/ps)
     - 0.184, 0.185
     - 0.107, 0.098
     - 0.273, 0.277
   * - e_pfd (ps)
     - 2.51
     - 5.96
     - 1.18
   * - linear range (ps)
     - 397
     - 394
     - 399
   * - d
     - 0.116
     - 0.145
     - 0.098
   * - sampler offset (ps)
     - 2.5
     - 3.5
     - 1.5
   * - a
     - 0.144
     - 0.080
     - 0.215
   * - peaking_db
     - 0.000
     - 0.000
     - 0.000
   * - lc_rms_ps
     - 0.61
     - 1.04
     - 0.32
   * - lc_tone_dbc
     - -42.1
     - -37.3
     - -54.4
   * - lock_us (40 cold starts)
     - 5.16
     - 5.32
     - 5.15
   * - cold starts that never locked
     - 0
     - 0
     - 0
   * - ramp_error_ps (N = 8)
     - 5.31
     - 5.74
     - 2.82
   * - band_changes (N = 8)
     - 0
     - 0
     - 0
   * - block runs (s)
     - 452
     - 595
     - 492
   * - logic runs (s)
     - 295
     - 319
     - 338
   * - whole bench, wall time (s)
     - 750
     - 918
     - 833
   * - tree
     - commit 360321c
     - working tree at 22:05 UTC, after commit bf58f48
     - commit f55a108

At ss, band 8 runs 1.6 % slower than band 7 at code 512. Band 8 is the first band with ``band3`` set, which speeds the ring up by its leg ratio and switches the capacitors of bands 0 to 2 back in, and at that corner the leg ratio falls short of the capacitance. The band search still locks every case, but the bands do not rise monotonically there. At ff the same switch overshoots, and band 8 runs 16.4 % faster than band 7, against a largest step of 7.5 % in the coverage budget. Both are findings for the oscillator, and the range bench is where they are judged. The loop gain at ss is about half its design value of 0.157, which is design-review finding DR-3 (the switched-capacitor pump reference is not built).

The four start phases of a given N and temperature locked within 0.15 us of each other at every corner, and most at the same update. The searches run with the pump off, so little of the start phase is left when acquisition begins.

Run time
--------

The CI budget of the architecture gives the model bench 6 minutes a corner on one core. The runs above took 12.5 to 15.3 minutes each (750 to 918 s), with the machine shared by about eight other simulations. Of that, the proportional run of ``tayra.loop`` at its 1 ps step took 244 to 346 s, the other block runs 200 to 250 s, and the logic runs 295 to 338 s, of which the cold starts took about 30 s and the two ramps at N = 8 the rest. The ramps need 800 000 updates, which the driver of ``tayra/rtl_sim.py`` ran at 2600 to 3000 updates a second, so ramps at all five divide ratios would add about 20 minutes a corner. The bench's entry allows 20 minutes.

Fault
-----

``tests/faults/dac_bits_reversed.patch`` declares the DAC's code pins in reverse order, so that every instance drives the largest current source from ``code0``. The model bench sees it in the DAC runs, where each fine bit alone drives one of the largest units and code 31 runs above code 32, and the model carries the wrong F(C) into the searches and the integrator. Each run below was made in a copy of the repository with the patch applied, with ``signoff sim signoff/tayra.toml model --corner CORNER``. These runs still used the ``codes`` run, before the DAC runs replaced it.

.. list-table:: model bench with the DAC's bits reversed
   :header-rows: 1

   * - Corner
     - lock_us
     - cold starts never locked
     - ramp_error_ps
     - wall time (s)
     - tree
   * - tt
     - 20.0
     - 38 of 40
     - 2500
     - 980
     - working tree at 22:05 UTC, after commit bf58f48
   * - ss
     - 20.0
     - 37 of 40
     - 2500
     - 734
     - commit 7b48ffb
   * - ff
     - 20.0
     - 35 of 40
     - 2500
     - 805
     - commit 7b48ffb

Every run misses the cold-start row, and the ramp, which does not start locked, misses the ramp row as well.

Tests
-----

``tests/test_parameters.py`` checks the measurements of ``tayra/parameters.py``, and ``tests/test_model_bench.py`` the figures of ``tayra/model_bench.py``.

.. list-table::
   :header-rows: 1

   * - Test
     - Known answer
   * - ``test_step_frequencies_*``
     - a clock stepping through 2.0, 3.3, 2.6 and 5.1 GHz read within 0.02 %, a window with one edge and a record that ends early both fail
   * - ``test_dac_curve_*``
     - binary bit weights at 5e12 Hz/A recovered exactly, reversed bits give the largest step at bit 0, low bits recovered through 2 MHz of frequency noise, wrong length, flat current, falling gain and NaN all fail
   * - ``test_temperature_factors_*``
     - factors 1.1, 3.2/3.0 and 1 against 125 C, a missing own point, a lone point and NaN fail
   * - ``test_decision_offset_*``
     - offsets of +2.6 and -3.4 ps read as +2.5 and -3.5 ps, decisions all one way, inverted decisions and a missing edge fail
   * - ``test_a_missing_or_garbled_record_fails``
     - a missing and a ragged wrdata file fail
   * - ``test_worst_lock_*``, ``test_a_start_that_never_locks_fails_the_row``
     - the worst of 4.2 and 7.9 us in either order, a start that never locked reads the 20 us cap, garbled results fail
   * - ``test_worst_ramp_*``, ``test_a_ramp_that_starts_unlocked_fails_the_row``
     - the worst of 12.5 and 18 ps in either order, band changes summed, an unlocked start reads 2500 ps
   * - ``test_peaking_takes_the_larger_sign_in_either_order``
     - the peaking of the stronger gain, with it on either side
   * - ``test_balance_points_*``
     - every balance point within 0.2 % of N f_ref, a tuning out of reach fails
