Logic bench
===========

The logic bench runs ``tayra_logic`` in Verilator under cocotb and closes its loops around ``Plant`` of the loop model. The RTL takes the place of the model's ``Integrator``, so the sequencer, both searches, the feedback counter, the integrator and the lock detector all act on a plant with the PFD's range and hold, the clipped proportional path, the sampler's sign window and the feedback clock of the divider. It is run by ``python3 -m tayra.logic_bench``, which signoff calls as the bench ``logic`` with no corners.

Plant driver
------------

``tayra/rtl_sim.py`` builds ``benches/tayra_harness.sv`` around ``tayra_logic`` from ``rtl/*.sv`` with the cocotb runner (Verilator with ``--timing``, 1 ps time scale) and runs a named cocotb test module. The harness makes the 400 MHz reference with a period of 2500 ps itself. It takes the bus, ``rst_n``, the sampler's decision and the feedback transitions of one update in one input vector, and gives every output of the logic in one output vector. The port widths are read from ``tayra_logic`` and passed to the harness as parameters. ``HarnessDriver`` in ``tayra/rtl_sim.py`` owns the plant and does the following once an update, 1 ps after each rising edge:

1. It reads the output vector, so that the plant sees ``band``, ``code``, ``pump_enable`` and ``divide`` as the logic drives them in the period after the edge.
2. It calls ``Plant.update(band, code, pump, temperature)``.
3. It writes the input vector, with the decision on ``early``, which the harness drives 20 ps after the edge, and the feedback transitions of the update, rounded to the picosecond and never reordered or merged, which the harness schedules on ``fb`` with delays.

The register bus and ``rst_n`` change at the falling edge of the reference. ``bus_read_data`` is registered, so the word read at an edge belongs to the address driven in the period before it.

The driver also takes a fixed extra delay on ``fb`` (the counter's delay for the SR-2 sweep), a temperature that may be a function of time (for the ramps of the model bench) and hooks that receive one record per update.

=============  ================================================================
Record field   Content
=============  ================================================================
index, time    update number and time of the reference edge (s)
band, code     logic outputs in the period after the edge
pump, divide   ``pump_enable`` and ``divide``
locked         ``locked``, ``lock_lost``, ``cal_failed`` and ``gain_step``
temperature    temperature given to the plant (C)
read_address   bus address that the read word belongs to
read_data      ``bus_read_data`` after the edge
error, early   phase error at the edge as the PFD sees it (s) and the decision
frequency      oscillator frequency over the period (Hz)
=============  ================================================================

The harness stops the simulation on a transition out of order, merged with another or in the past. Transitions may lie past the end of the period (the counter's delay), and several updates' transitions may be outstanding. With one timer, one read and one write an update, cocotb's scheduler costs little, and the driver runs about 21 000 to 25 000 updates a second against 6 500 to 7 600 for the earlier Icarus driver with its several triggers an update (RTL closed around the model, a cold start and 40 000 locked updates at N = 8, three runs of each driver on this machine with a few other simulations beside them, scratch runs not kept). Both drivers gave the same samples, field by field, through 40 cold starts of the model bench's kind on the tt plant of this bench and through every case of this bench, in the same scratch runs. The plant's arithmetic stays in Python floats.

Plant
-----

The plant's parameters are in ``tests/cases/plant_tt.json``. They are typed in from the tt figures of the Blocks reference (sections Oscillator, Current DAC, Proportional path and Bias), so the logic bench has no corner and shares no results with the model bench, which measures its own at each corner. The Transistor loop reference gives the loop gain that they are compared with below.

======================  ===========  =================================================================
Key                     Value        Source
======================  ===========  =================================================================
band_8_mid_hz           3.248 GHz    vco bench, band 8 at I_ctl = 0.6 mA (f_mid_ghz)
band_0_low_end_hz       1.68 GHz     band coverage over the DAC span at tt (oscillator scratch decks)
band_15_high_end_hz     5.61 GHz     band coverage over the DAC span at tt (oscillator scratch decks)
dac_span                0.305        idac bench, span over 0.6 mA
current_exponent        0.92         frequency against I_ctl, exponent 0.91 to 0.93
drift_per_kelvin        -3.6e-5      0.6 % fixed-code drift from -40 to 125 C, bias drift on ideal sources
proportional_na_per_ps  38.0         prop bench, gain_na_per_ps
oscillator_hz_per_a     4.95e12      oscillator gain in band 8 near 3.25 GHz
linear_s                572 ps       prop bench, lin_range_ps
e_pfd_s                 2.0 ps       prop bench, e_pfd_ps
d                       0.082        prop bench, d_frac
sampler_offset_s        0            no sampler bench figure exists
======================  ===========  =================================================================

The block figures come from ``signoff sim signoff/tayra.toml BENCH --corner tt_0p70v_25c`` as recorded in the Blocks reference, and the band ends and the drift from the scratch decks that it names. The drift is given as a magnitude only, so the bench takes the ring's sign (slower when hot). The tuning (``logic_bench.BandTuning``) places the bands geometrically from band 0 to band 8 and from band 8 to band 15 through these three frequencies, steps of 6.5 % and 6.1 %, and scales the control current linearly with the code over the DAC span. The proportional gain is 38 nA/ps times 4.95e12 Hz/A, or 1.88e17 Hz/s for both signs, which gives a = 0.147 at 3.2 GHz. The loop bench measured 0.137 on the transistor loop at tt.

Cases
-----

Every case is a cocotb test in ``tayra/logic_cases.py``. It resets the logic, writes N where it differs from the reset value of 8, and counts its own checks. Times are counted from the release of reset, and 4000 updates are the specification's 10 us. A case that raises is failed and counted as a case that could not run.

.. list-table:: logic bench cases
   :header-rows: 1
   :widths: 20 65 15

   * - Case
     - Run and checks
     - Covers
   * - cold_start
     - N = 6, 8 and 10 at -40 and 125 C, each from start errors of -938, -313, 313 and 938 ps (24 runs). Lock within 10 us, held for two windows with no ``lock_lost``, ``divide`` equal to N, and the phase error within +-31 ps in lock.
     - SR-1, the 10 us row
   * - worse_band
     - The better of the two bands around the target is moved two band steps away from the target while the band search counts, so that the search settles on the worse band (N = 6 and 8 at 25 C, N = 10 at -40 C). The search must end on the worse band, and the DAC search and acquisition must lock from there within 10 us and hold.
     - DR-6
   * - range_too_slow, range_too_fast
     - Every band scaled to 0.55 (band 15 tops out at 3.09 GHz) or 2 (band 0 starts at 3.36 GHz), N = 8. ``cal_failed`` within 10 us and held, the failed state in STATUS, the pump never enabled and lock never claimed. A calibrate command clears ``cal_failed`` and the new search fails again.
     - calibration failure
   * - frequency_jump
     - Lock at N = 8, then the tuning steps up by 6 %, about twice what the proportional path can hold. ``lock_lost`` must be set, and the relock must pass through the DAC search and not the band search, keep the band, and lock within 10 us of the jump. ``lock_lost`` stays set until a write of 1 to STATUS bit 1 clears it.
     - DR-7
   * - slip_255, slip_257
     - The searches see the real tuning. From the first update with the pump enabled the oscillator sits at N f_ref (1 -+ 1/256) whatever the code, and the proportional path clips at 1 fs, so every 256-update window holds 255 (or 257) feedback edges. The gain must reach 2^-5 LSB for at least four windows, the early decisions of every window at that gain must number 96 to 160, and lock must never be claimed.
     - DR-7
   * - slip_512, slip_1024
     - As slip_257, with the oscillator at N f_ref (1 + 1/512) or (1 + 1/1024), so that the loop slips one edge in 512 or 1024 updates and its windows read 256 and 257 in turn, or three of 256 and one of 257. The gain must reach 2^-5 LSB for at least four windows and lock must never be claimed. The early decisions of each window are recorded.
     - lock claim on two windows
   * - acquisition_timeout
     - N = 8. The searches see the real tuning, and while the pump is on the oscillator sits at N f_ref (1 + 1/200) whatever the code, with the proportional path clipped at 1 fs, so no acquisition can lock. Over 16 000 updates lock is never claimed and neither ``lock_lost`` nor ``cal_failed`` is set. Every acquisition starts at gain step 0 and ends 1536 +- 4 updates (six windows) after the gain reached 2^-5 LSB, each time-out leads to the DAC search and not the band search, at least two time-outs occur, the band stays put, and STATUS bit 3 reads 0 before the first time-out, 1 at every read after it, and 0 after a write of 1.
     - acquisition time-out
   * - small_step
     - Lock at N = 8, then the tuning steps up by the ratio that 4 DAC codes give at the locked band and code, and back down, each held for eight windows. Lock must hold with no ``lock_lost``, and the phase error must stay within +-31 ps through both steps.
     - lock in a small step
   * - counter_delay
     - Lock at N = 8 with an extra delay on ``fb`` of 0 to 2188 ps in eight steps of T/8 rounded to the picosecond, and at 1249 and 1251 ps, then six windows with COUNT on the bus. At every delay lock holds with no ``lock_lost``. Where the counted falling edge stays more than 5 ps from the sampling edge at every update, every window reads 256. Where it comes within 5 ps, every window reads 255 to 257 and the running sum of (count - 256) over the five windows after the claim stays within -1 to +1. At 1249, 1250 and 1251 ps the edge must come within the 5 ps.
     - SR-2
   * - lock_after_gain_change
     - Lock at N = 8. The claim comes at least two windows after ``gain_step`` first reached 3, ``gain_step`` is 3 through the two windows before it, each of them holds 96 to 160 early decisions, and the phase error stays within +-31 ps after the claim.
     - SR-4
   * - decision_sign
     - Lock at N = 8, then a gain floor of 1 LSB and the sampler's decision held late, then early, for 11 updates each. After the synchroniser's two updates the code must move by one LSB an update on average in the direction that corrects the decision (late raises it), never the other way.
     - DR-1
   * - registers
     - Reset words, read-back of every writable field (DIVIDE 6 to 10 and three refused values, GAIN 0 to 3, MANUAL with the override on and off, with band and code driven and the manual state in STATUS), and COMMAND reading 0. STATUS and CODE are compared with the outputs at every update through a calibration and lock. The relock command passes through the DAC search only, and a gain floor of 1 holds ``gain_step`` at 1 with no lock.
     - register map

The slip cases are the ones that catch a lock detector accepting 255 to 257 edges in acquisition, and so does the time-out case, whose loop slips one edge in 200 updates.

In small_step the first window after each step holds most of the code's move and reads 194 or 61 early, outside even the range in lock, and the windows after it pass. One failed window keeps lock, so the case passes on the earlier detector with the narrow range as well. At the tt plant's loop gain the decisions of a 4-code step do not spread over two windows, and the case guards the wider range against a regression rather than showing the failure that it mends.

In slip_512 and slip_1024 no window at the slow gain is balanced. The gain reaches step 3 at a decision reversal, so the first window starts where the sweeping phase crosses the sampler's threshold, and with one edge in 512 updates the next crossing falls on the next window boundary. The windows read about 3 and 253 early in turn (0, 3, 253 and 256 with one edge in 1024). These two cases therefore show that such loops never claim lock in the closed loop, but not the claim rule itself. ``tb_lock_detect`` tests the rule with balanced decisions, where a single window of 256 would claim.

The counter delay case judges a window by the place of the counted edge. The 5 ps stand for the aperture of the sampling flops. Inside it a sample may give the moving edge to either of two neighbouring windows, so one reads one edge short and the next one edge over, and the lock detector judges the running sum in lock for that reason (see the logic reference, Lock detector). A sum within -1 to +1 shows that no edge was lost or gained. Outside the aperture the rule of exactly 256 in every window applies unchanged. The edge's place is worked out for every update of the hold from the phase error and the oscillator frequency of the update before, rounded to the picosecond as the driver schedules it. The 1249 to 1251 ps delays make sure that the tie is tried in every run, whichever side of the sampling edge the limit cycle puts the edge.

Figures
-------

The bench prints one line for each case (``case NAME: pass, N checks`` or the failed checks), the plant driver's rate and these figures:

===============  ==================================================================================
Figure           Meaning
===============  ==================================================================================
failures         failed checks over all cases; a case that failed outside its checks counts as one
cases            cases run
unknown_outputs  unknown output bits of ``tayra_logic`` in the Icarus reset test (``tayra.reset_test``)
===============  ==================================================================================

The bench exits non-zero when the RTL does not build, cocotb leaves no results, a case does not run or raises, or the reset test cannot run.

Results
-------

The run of ``signoff sim signoff/tayra.toml logic`` on the RTL with the model and the tt plant gave the figures below, with the earlier Icarus driver. Every figure is from the RTL closed around the model. The run of ``python3 -m tayra.logic_bench`` with the harness on Verilator (``/tmp/harness_logic``, RTL) gave the same figures of every case, at 24 940 updates a second and 21 s for the bench.

=============================  ===========================================================
Figure                         Value
=============================  ===========================================================
failures                       0
cases                          15
unknown_outputs                0
checks                         249
updates simulated              256 350
plant driver rate              2921 updates a second
wall time                      91 s for the bench
cold-start lock                5.50 to 6.34 us over the 24 runs
lock from the worse band       5.51 to 6.18 us, residual 3.1 to 5.0 % at mid code
``cal_failed`` after reset     1.20 us (too slow), 1.37 us (too fast)
``lock_lost`` after the jump   513 updates, relock 6.36 us after the jump
phase error after the claim    0.9 ps worst (lock_after_gain_change), claim 770 updates after the gain reached step 3
acquisition time-outs          5 in 16 000 updates, each 1538 updates after the gain reached step 3
small step                     3.57 MHz, phase error 17.2 ps worst, code moved -4 and +3 LSB, first window 194 (61) early, then 125 to 132
counter delay windows          255 to 257 at 1249 and 1250 ps, 256 at every other delay
counter delay running sum      -1 to 0 at 1249 ps, 0 to +1 at 1250 ps, 0 at 1251 ps
=============================  ===========================================================

The same command on a copy of the repository with the lock-count fault applied gave failures = 6: one failed check each in ``slip_255`` and ``slip_257`` (lock claimed), and four in ``acquisition_timeout``. There lock was claimed and lost, so acquisitions ended 1282 or 1794 updates after the gain reached step 3 through a loss of lock instead of a time-out, ``lock_lost`` was set, and STATUS bit 3 was still clear after the first of them. Every other case passed.

The architecture's budget for the logic bench is 3 minutes.

Limits
------

An event-driven simulator has no metastability, so the counter delay case shows the event order only. When the counted falling edge lands on the reference edge that samples the count (a delay near T/2 for N = 8), the order of the two events in the simulator decides which window gets the edge. This stands for a sample inside the flops' aperture, where silicon can give the edge to either window as well. Whether a window boundary meets such an update depends on the limit cycle's phase at that moment, so which of the delays near 1250 ps reads 255 or 257 changes from one version of the logic to the next.

The plant's tuning is a fit through three tt frequencies and the bands have no spread, so the worse-band case makes its residual by moving a band during the search rather than by a real band step.
