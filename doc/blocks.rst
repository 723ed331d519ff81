Blocks
======

Each block is a hand-written SPICE subcircuit in ``circuits/``, with the ports and current directions of ``doc/block_interfaces.rst``. The figures below are from the schematic on the ASAP7 models, each from the block bench named in its table, run as ``signoff sim signoff/tayra.toml BENCH --corner CORNER``. Where a figure comes from a scratch deck instead, the text says so.

Oscillator
----------

The oscillator is a three-stage ring of slvt inverters at 20 nm, starved on both sides by 40 nm devices. The whole control current I_ctl flows in a diode-connected PMOS at ``ctl`` (280 fins at 80 nm). A quarter of it is mirrored into one leg, and both the PMOS and NMOS starve devices are mirrored from that leg. The base part of I_ctl, about 0.5 mA, is an NMOS mirror of ``i_base`` (205 against 20 fins).

Bands 0 to 7 switch 11.5, 23.9 and 49.5 fF on every stage node through PMOS switches, weighted a little above binary so that each step stays near 7 %. Binary capacitors alone can't reach a span of 2.5 in steps below 7.5 %, so ``band3`` instead removes 16 of the 41 fins of the leg diode and runs the ring 1.64 times faster. The clamp compares a quarter of I_ctl with a limit mirrored from ``i_base`` and returns the excess to the leg, which holds the top band near 6.0 GHz at tt. With ``band3`` low the limit is raised by the leg ratio, so bands 0 to 7 are never clamped.

.. list-table:: vco bench (band 8 at I_ctl = 0.6 mA, band ends at 0.4 and 0.8 mA)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_mid_ghz
     - 3.248
     - 2.919
     - 3.327
   * - f_band0_400ua_ghz
     - 1.318
     - 1.250
     - 1.313
   * - f_band15_800ua_ghz (clamped)
     - 6.007
     - 5.388
     - 5.875
   * - duty_clk_pct
     - 49.53
     - 48.70
     - 50.13
   * - i_vco_ma
     - 3.150
     - 3.037
     - 3.324

The bench starts from its operating point, with the first stage of each ring and the divider's flop outputs set by ``.ic``, and its clock loads are 30 fF scaled by ``cscale``.

At tt the oscillator gain is 4.95e12 Hz/A in band 8 near 3.25 GHz, and the frequency goes as I_ctl to the power 0.91 to 0.93. The steps at 0.6 mA are 4.9 to 7.4 %. Over the DAC span of +-15 % the bands cover about 1.68 to 5.61 GHz at tt, short of the 5.7 GHz top of the coverage budget. These figures are from scratch decks with an inverter load.

Output buffer
-------------

Two inverter stages drive the 30 fF clock load. The first (18 N and 20 P fins) is sized for a 3-sigma trip offset near 15 mV with the mismatch of the architecture, and the second has 68 N and 70 P fins.

.. list-table:: outbuf bench (3.2 GHz input through a copy of the oscillator's tap)
   :header-rows: 1

   * - Corner
     - Delay rise / fall (ps)
     - Duty shift (%)
     - Slew 20 to 80 % rise / fall (ps)
     - Current (uA)
   * - tt
     - 14.4 / 14.2
     - -0.06
     - 8.5 / 7.4
     - 107
   * - ss
     - 19.6 / 19.4
     - -0.06
     - 12.8 / 10.4
     - 100
   * - ff
     - 11.0 / 10.7
     - -0.07
     - 5.9 / 5.4
     - 117

Divider
-------

The divider is a counter of five TSPC flops clocked by the oscillator's output, with taps enabled by static gates from ``n[3:0]`` so that the same ring divides by 6 to 10. The third stage's feedback clears the lock-up states of the twisted ring. A sixth flop retimes the count on ``clk`` and a 4-fin inverter drives ``fb`` into the PFD and the sampling flop. The flop outputs are dynamic while ``clk`` is low, so every deck that instantiates the divider sets them with ``.ic`` (``q1``, ``r2``, ``r3``, ``q4``, ``r5`` and ``r6`` at 0 V).

.. list-table:: divider bench (3.2 GHz clock through two inverters, ``fb`` into the sampling flop)
   :header-rows: 1

   * - Corner
     - ``clk`` to ``fb`` (ps)
     - ``fb`` high at N = 6, 8, 10 (cycles)
     - Current (uA)
     - Highest clock at N = 10 (GHz)
   * - tt
     - 29.1
     - 2.97, 3.97, 4.97
     - 15.4
     - 18.4 or more
   * - ss
     - 40.0
     - 2.96, 3.96, 4.96
     - 15.1
     - 18.4 or more
   * - ff
     - 21.8
     - 2.98, 3.98, 4.98
     - 16.7
     - 25.8 or more

The divide ratios are exact at every corner, and the count is regular from the 9th clock cycle. The bench's frequency scan ends after six trials, so the highest clock is a lower bound.

Sampling flop
-------------

The sampling flop is a static master-slave flop with clocked keepers. The reference passes four inverters and ``fb`` one, which places the aperture on the reference edge. Its ``q`` drives the logic through a kit buffer (``BUFx2_ASAP7_75t_R``) in ``pll_core``, and its bench loads ``q`` with the input stage of that buffer.

.. list-table:: sampler bench (``fb`` from the divider, offset found by bisection to 0.04 ps)
   :header-rows: 1

   * - Corner
     - Offset (ps)
     - Power (uW)
   * - tt
     - -0.21
     - 1.37
   * - ss
     - -0.46
     - 1.49
   * - ff
     - 0.05
     - 1.70

The offset is the feedback edge minus the reference edge at which ``q`` flips, so a negative offset leaves the loop settled with ``fb`` a little ahead of ``ref``. It did not move when the 0.5 fF load on ``q`` was replaced by the buffer's input (-0.205 ps at tt with either).

Bias
----

The bias sums a PTAT current, set by an 18.9 kOhm resistor, and a CTAT current, the gate voltage of a PTAT-biased device across 56.8 kOhm through a follower. Both resistors are of the same kind. The sum rises by 6 to 9 % from -40 to 125 C on purpose, because the ring's frequency at a fixed current falls by about 7 % over the same range. A start-up path and an enable that holds every high-impedance node while ``en`` is low complete it. ``v_cm`` is a divider of two 10 kOhm resistors with 2 pF, sized for the common-mode charge that the filter returns at each reset. In scratch runs of the loop bench's proportional deck, that charge averaged up to 1.24 uA at a 400 ps phase error, which moves ``v_cm`` by about 5 mV. The pump reference is taken from the bias resistor in this revision, and the ``ref`` port is unused.

.. list-table:: bias bench (each output into a diode like its receiver's), with the 10 kOhm divider

   :header-rows: 1

   * - Corner
     - i_base (uA)
     - i_cp (uA)
     - i_dac (uA)
     - i_gm (uA)
     - v_cm (mV)
     - start-up (ns)
     - power (uW)
   * - tt
     - 50.3
     - 25.2
     - 9.79
     - 20.3
     - 350
     - 2.7
     - 105
   * - ss
     - 45.5
     - 23.0
     - 8.56
     - 18.6
     - 333
     - 4.3
     - 89
   * - ff
     - 57.2
     - 28.6
     - 11.2
     - 23.0
     - 368
     - 2.1
     - 128

In scratch operating-point runs at -40, 25 and 125 C, ``i_base`` rises by 7.4 % at tt, 6.1 % at ss and 8.5 % at ff. Applied to the oscillator at fixed band and code at tt, this leaves a frequency drift of about 0.6 % over temperature. That figure comes from the bias's drift applied to ideal sources in the oscillator bench, not from a closed run, and covers tt only.

Current DAC
-----------

The DAC is two binary groups of 5 bits, weighted by fin count, with 200 nm sources. The fine group is fed at 1/32 of a coarse unit through a mirror chain. It sinks its current from ``ctl``.

.. list-table:: idac bench (control node held at vdd - 0.35 V as an ammeter)
   :header-rows: 1

   * - Corner
     - code 0 (uA)
     - code 512 (uA)
     - code 1023 (uA)
     - LSB (uA)
     - span / 0.6 mA
   * - tt
     - 0.04
     - 91.68
     - 183.0
     - 0.179
     - 30.5 %
   * - ss
     - 0.38
     - 88.76
     - 176.8
     - 0.172
     - 29.4 %
   * - ff
     - 0.003
     - 93.55
     - 186.9
     - 0.183
     - 31.1 %

It is monotonic at every carry measured. The fine group runs a few percent low, so each coarse carry is a step of up to 2.3 LSB. No mismatch run has been made.

Proportional path
-----------------

The PFD is a tri-state PFD whose reset pulse is also the clock of ``srctl``. At each reset pulse ``srctl`` toggles the active pair, puts the pair that has just sampled onto the transconductor, and releases the other pair, which is shorted for charge sharing, returned to ``v_cm`` and reconnected to the pump before the next reference edge. While ``en`` is low, both pairs sit at ``v_cm``, the even pair on the transconductor and the odd pair on the pump, so that every node has a dc path. The pump delivers 50 uA a side rather than the 75 uA of the plan, because 75 uA left too little headroom at a 0.35 V common mode. The transconductor's gm is raised to about 0.12 mS (small-signal at tt) to keep the same loop gain.

The pump's sources are mirrored from an 8-fin slvt diode that an nmos copy of ``i_cp`` feeds, and its sinks straight from ``i_cp``. With both outputs held at ``vdd/2`` in a scratch deck, the sources give 48.6, 41.6 and 56.4 uA against sinks of 49.0, 43.0 and 56.3 uA at tt, ss and ff, where the sources were 5 to 20 % weak with a 4-fin lvt diode. While ``en`` is low, 4 fins hold ``i_cp`` near ``vss`` against the bias current, so a pump switch left on by the PFD passes no current. The PFD's state latches are bistable while both inputs are low, so the pfd and prop benches start them idle with ``.ic``.

.. list-table:: prop bench (ctl held at vdd - 0.35 V as an ammeter)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - gain_na_per_ps (target 37.7)
     - 39.1
     - 23.4
     - 65.1
   * - e_pfd_ps
     - 1.8
     - 2.3
     - 1.1
   * - d_frac
     - 0.082
     - 0.114
     - 0.061
   * - lin_range_ps
     - 579
     - 600 or more
     - 432

.. list-table:: pfd bench (feedback 100 ps late, with one slip)
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss
     - ff
   * - reset pulse width
     - 39.8
     - 53.9
     - 30.3
   * - reset delay (short side)
     - 48.6
     - 66.3
     - 36.7
   * - smallest hold non-overlap
     - 12.9
     - 16.9
     - 9.9
   * - margin before the next reference edge
     - 1320
     - 1123
     - 1522

The gain spreads from 23.4 to 65.1 nA/ps over the corners, because gm follows 1/R, C_s follows the capacitor corner and the pump current follows the bias resistor. The switched-capacitor pump reference of the architecture removes most of this and is not built yet. The reset delay at ss is 66 ps, above the 30 to 50 ps aimed for.
