Jitter at ss
============

The specification's jitter row asks for at most 4 ps rms from 100 kHz to 200 MHz at ss. The figures below come from the jitter bench (``signoff sim signoff/tayra.toml jitter --corner ss_0p665v_125c``), a schematic estimate from the ring's ISF and ``.noise`` of every source, shaped by the model's transfer functions.

Starting point
--------------

On the circuits of the capacitor-band oscillator and the switched-capacitor pump reference (bench at commit 5e4f4d6), the estimate was 25.2 ps, of which the control current gave 25.2 ps against its budget line of 1.5 ps. The bias core runs at about 2 uA a branch in weak inversion, and every output mirror copies its relative noise, about 4e-7 per sqrt(Hz), into ``ctl`` through the oscillator's base mirror, the DAC and the transconductor's tail (``doc/failures/jitter-bias-core-noise.rst``).

Attempt 1: gate filters on the three mirrors into ctl
-----------------------------------------------------

An RC low-pass of 200 kOhm and 10 pF (a pole near 80 kHz) was placed on the gate line of the oscillator's base mirror (``Nnbm``), of the DAC's unit sources and of the transconductor's tails. The filters carry no dc current, so every operating point is unchanged. The run on a copy of the repository at that change gave 4.65 ps: control current 4.41, ring 1.09, pump and transconductor 0.55, reference path 0.19 and limit cycle 0.77 ps. The largest single source at 100 kHz to 1 MHz was then the base filter's own resistor, whose noise voltage on the gate the mirror's gm turns into current.

Attempt 2: a larger capacitor and a smaller resistor on the base mirror
-----------------------------------------------------------------------

Above the pole the resistor's noise on the gate falls as 1/(sqrt(R) C), so the base filter was changed to 100 kOhm and 40 pF (a pole near 40 kHz). The run gave 4.56 ps: control current 4.31, ring 1.09, pump and transconductor 0.55, reference path 0.19 and limit cycle 0.84 ps. This is the design as committed. The bias core and the filter resistors now give a few percent of the control group. Weighted by the loop's shaping, about half of what remains comes from the ring's leg devices (``Nnleg`` and ``Npleg``, counted at ``nbias``), and most of the rest from the pmos leg pair, the control diode ``Npctl`` and the base mirror ``Nnbm``. The leg is a quarter of I_ctl in 40 nm and 80 nm devices, and the starving devices multiply its relative noise into the ring current.

Attempt 3: the leg at half of I_ctl
-----------------------------------

The leg's noise reaches the ring current as the leg's relative noise, since the starve devices copy the leg current by a fixed ratio. At a fixed current density the white and flicker densities of a device both grow in proportion to its current, so the relative noise power of the leg falls as 1/I_leg. ``Npleg`` was therefore doubled to 140 fins (half of I_ctl) and ``Nnleg`` to 94 fins, so that the starve devices carry 5.96 times the leg. ``Nnpleg`` and ``Nppleg`` were doubled with it (104 and 112 fins), and the clamp's return device ``Nnreturn`` to 24 fins, which keeps the clamp's return at 1.2 times the excess of the quarter sense in ring current. Every current density, ``nbias`` and ``pbias`` are unchanged by design, so the ring, its bands and the control diode see the same bias. Lengthening the leg and the starve devices, the other way named in attempt 2, was not tried, because it moves every band.

.. list-table:: control group by source at ss, variance after the loop's shaping (ps^2)
   :header-rows: 1

   * - Source
     - Counted at
     - Attempt 2
     - Attempt 3
   * - ``Nnleg``
     - ``nbias``
     - 7.78
     - 3.86
   * - ``Npleg``
     - ``nbias``
     - 5.28
     - 2.62
   * - ``Nnpleg``
     - ``pbias``
     - 1.55
     - 0.77
   * - ``Nppleg``
     - ``pbias``
     - 1.17
     - 0.58
   * - ``Npctl``
     - ``ctl``
     - 1.13
     - 1.13
   * - ``Nnbm``
     - ``ctl``
     - 0.82
     - 0.82
   * - bias core, filter resistors and DAC
     - ``ctl``
     - 0.87
     - 0.86
   * - control group
     -
     - 18.60 (4.31 ps)
     - 10.64 (3.26 ps)

The rows per source were read from the bench's ``control_noise`` densities, each weighted by the node's gain and the loop's shaping as the bench weights them. The current step into ``nbias`` gave 14.1 GHz/mA against 28.4 before and the one into ``pbias`` -6.0 against -12.1, while the oscillator's gain at ``ctl`` stayed at 6.92 GHz/mA.

.. list-table:: jitter at ss, rms from 100 kHz to 200 MHz (ps)
   :header-rows: 1

   * - Group
     - Attempt 2
     - Attempt 3
   * - control current
     - 4.31
     - 3.26
   * - ring
     - 1.09
     - 1.08
   * - pump and transconductor
     - 0.55
     - 0.55
   * - reference path
     - 0.19
     - 0.19
   * - limit cycle
     - 0.78
     - 0.68
   * - total (``jitter_rms_ps``)
     - 4.55
     - 3.55

The limit cycle is the model's at the fitted loop parameters, and it moved with the small shift of the fit and of the operating code (486 against 488). The rows of the range and duty benches hold at ss, tt and ff, and the band frequencies moved by at most 0.7 %.

.. list-table:: range and duty at attempt 3 (attempt 2 in parentheses)
   :header-rows: 1

   * - Figure
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - lowest frequency (GHz)
     - 1.463 (1.466)
     - 1.983 (1.996)
   * - highest frequency (GHz)
     - 4.629 (4.622)
     - 6.194 (6.188)
   * - smallest band overlap (MHz)
     - 775.5 (774.9)
     - 1463 (1456)
   * - largest band step (%)
     - 6.42 (6.40)
     - 4.99 (4.97)
   * - band reversals
     - 0 (0)
     - 0 (0)
   * - smallest DAC span (%)
     - 20.2 (20.2)
     - 27.4 (27.2)
   * - fixed-code drift (%)
     - 2.89 (3.04)
     - 3.26 (2.98)
   * - clamp at band 15 with 0.5 mA more (GHz)
     - 6.23 (6.23)
     - 7.79 (7.78)
   * - duty, lowest and highest over the seeds (%)
     - 48.83 to 50.42 (49.08 to 50.51)
     - 49.58 to 51.20 (49.45 to 51.29)
   * - duty sigma over ten seeds (%)
     - 0.48 (0.45)
     - 0.47 (0.57)

At tt the range rows and the duty rows hold as well (1.698 to 5.535 GHz, largest step 5.93 %, smallest DAC span 25.1 %, duty 49.45 to 50.79 %). The closed loop at ss locked in 74 updates, and its rows hold.

.. list-table:: loop bench at ss_0p665v_125c (commit 0bcbeed in parentheses)
   :header-rows: 1

   * - Figure
     - Value
   * - locked
     - 1 (1)
   * - loop gain a at the preset
     - 0.1523 (0.1523)
   * - static phase error (ps)
     - 4.91 (5.83)
   * - largest spur (dBc)
     - -58.8 (-60.8)
   * - step error against the model (%)
     - 11.0 (8.8)
   * - power (mW)
     - 2.39 (2.23)

The runs were made on a copy of the repository at commit 0bcbeed with the change in ``circuits/vco.sp``: ``signoff sim signoff/tayra.toml jitter --corner ss_0p665v_125c``, ``range`` and ``duty`` at ``ss_0p665v_125c``, ``tt_0p70v_25c`` and ``ff_0p735v_m40c``, and ``loop`` at ``ss_0p665v_125c``. The loop run at ``tt_0p70v_25c`` did not finish, because its closed-loop ngspice process was ended from outside after 21 minutes, and it was not repeated. The figures in parentheses are from the sign-off run of commit 0bcbeed, except the jitter by source, which is from the sign-off run of commit 833be41 with the same oscillator. Every figure is from the schematic, and the jitter passes through the model. The mismatch seeds of the duty bench are drawn in device order, so the new fin counts give other draws, and the sigma is comparable only as a statistic. The leg pair on both sides carries about 0.53 I_ctl more from ``vdd``, which added 0.16 mW at ss in the loop run.

Outcome
-------

Attempt 3 met the row on the schematic estimate, and was adopted and then withdrawn. The release run of the design with it (``signoff run signoff/tayra.toml --release`` on a clean clone of commit 1f48b44, schematic) gave 3.55 ps at ss (control 3.26, ring 1.08, pump and transconductor 0.55, reference path 0.19, limit cycle 0.68 ps), and the range, duty and loop rows held at every corner. The model bench of the same run, with its parameters from block runs of that oscillator, then failed two rows that the design before it met:

* cold_start_lock at tt: the start ``n9_125c_2`` (N = 9, 125 C, the third start phase) never locked in 20 us, where the 39 other starts locked within 12.7 us and the same start locked after 5.5 us before the change
* limit_cycle_tone at ff: -34.08 dBc at band 15, code 41, against -37.05 dBc at code 40 before and the project's -35 dBc

The tuning that the model bench measured moved by less than 0.5 % (the DAC step from 1.724 to 1.728 MHz at tt, the oscillator gain from 6.19 to 6.21 GHz/mA), so both rows were already close to a boundary, and the change only exposed it (``doc/failures/model-cold-start-sensitivity.rst``). Lock over every start is worth more than the jitter margin, so ``circuits/vco.sp`` holds the design of attempt 2 again, and the row stays missed at 4.55 ps (clean-clone sign-off of commit 0bcbeed), with 3.55 ps as the best figure reached. Attempt 3 can return once the cold start and the limit cycle at the DAC's low end hold with margin.

The control group is the largest part at 4.31 ps, and the leg devices on both sides give 15.8 of its 18.6 ps^2, so the leg's current share is the lever. The gate filters lengthen the settling of the control current after the bias is enabled to about 4 us (base mirror) and 2 us (DAC and tails), which the start-up line of the cold-start budget (0.5 us) does not allow without a bypass during start-up, and that bypass is not built.
