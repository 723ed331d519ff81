Blocks
======

Each block is a hand-written SPICE subcircuit in ``circuits/``, with the ports and current directions of ``doc/block_interfaces.rst``. The figures below are from the schematic on the ASAP7 models, each from the block bench named in its table, run as ``signoff sim signoff/tayra.toml BENCH --corner CORNER``. Where a figure comes from a scratch deck instead, the text says so.

Oscillator
----------

The oscillator is a three-stage ring of slvt inverters at 20 nm (600 P and 500 N fins), starved on both sides by 40 nm lvt devices (600 P and 560 N fins). The whole control current I_ctl flows in a diode-connected PMOS at ``ctl`` (280 fins at 80 nm). A quarter of it is mirrored into one leg with a 47-fin diode, and the starve devices on both sides carry 11.9 times the leg current. The base part of I_ctl, about 0.36 mA at tt, is an NMOS mirror of ``i_base`` (145 against 20 fins). The mirror's gate is fed from the ``i_base`` diode through 100 kOhm with 40 pF to ``vss``, a pole near 40 kHz that keeps the bias core's noise out of the control current. The DAC's unit sources and the transconductor's tails have the same kind of filter with 200 kOhm and 10 pF (``doc/attempts/jitter.rst``). The DAC sinks up to about 0.29 mA more, and the transconductor adds its idle and proportional current.

The four band bits switch binary capacitors of 10.8, 21.6, 43.2 and 86.4 fF on every stage node, above 52 fF that is always connected. Each capacitor has a PMOS switch of 22 fins a unit, and a set bit opens its switch, so a higher band code runs faster. No band bit touches the ring current, so the band order holds at every corner. The clamp compares a quarter of I_ctl with a limit mirrored from ``i_base`` (90 fins) and takes 1.2 times the excess back out of the leg. Its knee is at about 0.9 mA of I_ctl at tt and scales with ``i_base`` like the rest of the control current.

The output tap on ``ring3`` is an inverter of 20 P and 18 N fins at 20 nm. With sigma = 30 mV / sqrt(nfin L / 20 nm) on each device its trip point has a 3-sigma offset of 14.6 mV. It drives a second inverter (20 P and 16 N fins) onto ``out``, which clocks the divider and the output buffer.

Band plan
~~~~~~~~~

With binary capacitors every band step adds the same capacitance, so the largest ratio step is the one into band 15, where the node capacitance is smallest. A largest step of 7.5 % limits band 15 over band 0 to about 1 + 15 x 0.075 = 2.1. The step is largest at ss, -40 C and cscale = 1.15, where the explicit capacitors grow and the device capacitance shrinks, so the bands span about 2.0 at tt. The DAC multiplies this by (1 + s) / (1 - s) for a span of +-s around mid code.

The first estimate came from the earlier ring, whose lowest frequency (band 0 at code 0) ran from 1.50 GHz at ss to 2.13 GHz at ff, 0.665 V and 125 C, a spread of 1.42. A single case then has to cover 4.0 / 2.4 x 1.42 = 2.37 from its lowest to its highest frequency, and 2.0 x 1.15 / 0.85 = 2.7 leaves 14 % to share between the two ends. The crossings of the passives with the other process corner turned out to be the real extremes, because I_ctl follows 1/R through the bias and the band capacitors follow cscale. The ss corner with rscale = cscale = 0.85 runs fastest at a fixed band and code, and the ff corner with rscale = cscale = 1.15 runs slowest, 1.5 to 1.8 times apart. The DAC was therefore widened to about +-27 % of I_ctl at mid code, which gives at least +-20 % of f at the three corners, and the ring current was set so that these two crossings meet the range with about the same margin. Their lowest frequency is 2.357 GHz (1.8 % below 2.4 GHz) and their highest 4.066 GHz (1.7 % above 4.0 GHz).

Measured range
~~~~~~~~~~~~~~

The table holds every band at DAC codes 0, 512 and 1023 from scratch decks built like the model bench's band run (``tayra.parameters.Runs.bands``, the oscillator with the bias, the DAC, an idle transconductor, the divider, the sampling flop and the output buffer as loads, band bits stepped every 1.7 ns), with a base mirror of 150 fins and the transconductor before its new tail. The base mirror was then cut to 145 fins for the tail's 40 uA idle, and the range bench's figures on the final circuits are in ``doc/range.rst``. The overlap is the least of f(b, 1023) - f(b + 1, 0), the step is the largest f(b + 1) / f(b) - 1 at any of the three codes, and the DAC span is the least over bands of f(b, 1023) / f(b, 512) - 1 and 1 - f(b, 0) / f(b, 512). Every figure is from the schematic.

.. list-table:: every band at DAC codes 0, 512 and 1023 (schematic, scratch decks)
   :header-rows: 1

   * - Case
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap (MHz)
     - Largest step (%)
     - Monotonic
     - Least DAC span (%)
     - Band nearest 3.2 GHz at code 512
   * - tt
     - 1.708
     - 5.522
     - 1130
     - 5.85
     - yes
     - 24.8
     - 9 (3.252 GHz)
   * - ss
     - 1.461
     - 4.602
     - 771
     - 6.49
     - yes
     - 20.1
     - 12 (3.214 GHz)
   * - ff
     - 2.002
     - 6.192
     - 1460
     - 4.94
     - yes
     - 27.2
     - 5 (3.226 GHz)
   * - ss at -40 C
     - 1.429
     - 4.937
     - 858
     - 7.32
     - yes
     - 22.3
     - 11 (3.123 GHz)
   * - ff at 0.665 V and 125 C
     - 2.193
     - 6.271
     - 1373
     - 4.75
     - yes
     - 23.5
     - 3 (3.209 GHz)
   * - ss with rscale = cscale = 0.85
     - 2.357
     - 6.114
     - 944
     - 5.21
     - yes
     - 15.3
     - 3 (3.210 GHz)
   * - ff with rscale = cscale = 1.15
     - 1.179
     - 4.066
     - 879
     - 6.21
     - yes
     - 27.9
     - 15 (3.164 GHz)

The band order is monotonic at both DAC ends in every case. In ff with rscale = cscale = 1.15, band 0 at code 0 runs below the 1.5 GHz that a 1.7 ns step can read, so code 0 of that case comes from a separate run with 3.4 ns steps. The least DAC span at the three corners is at ss, where the ring bends over at high current. The smallest of all, 15.3 %, is at ss with rscale = cscale = 0.85 in the upper half of band 15. In ff with rscale = cscale = 1.15, band 15 is the band nearest 3.2 GHz at mid code, so 4.0 GHz needs a code near 990 there and leaves the DAC little room for temperature drift.

Control current and gain
~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's code bits were stepped one at a time on the band nearest 3.2 GHz at mid code, and the control current was read in the control diode. The gain is the slope of a line through the eleven points. The loop gain a = T K_p / f depends on (df/dI_ctl)/f, which the table gives per mA. For f exactly proportional to I_ctl it would be 1/I_ctl.

.. list-table:: control current and gain (schematic, scratch decks stepping the code bits one at a time)
   :header-rows: 1

   * - Corner
     - I_ctl at code 0 / 512 / 1023 (mA)
     - Band
     - f at code 512 (GHz)
     - df/dI_ctl (GHz/mA)
     - (df/dI_ctl)/f (1/mA)
   * - tt
     - 0.399 / 0.538 / 0.687
     - 9
     - 3.252
     - 6.18
     - 1.90
   * - ss
     - 0.357 / 0.464 / 0.580
     - 12
     - 3.214
     - 6.90
     - 2.15
   * - ff
     - 0.458 / 0.626 / 0.807
     - 5
     - 3.226
     - 5.32
     - 1.65

At every corner (df/dI_ctl)/f is within 3 % of 1/I_ctl, so near 3.2 GHz the frequency is close to proportional to the control current.

Fixed-code drift
~~~~~~~~~~~~~~~~

The fixed-code drift was read from the band runs at code 512 at -40, 25 and 125 C (tt) or at -40 and 125 C (ss and ff), each at its corner's process, supply and passives, with the bias on its own temperature dependence.

.. list-table:: fixed-code drift from -40 to 125 C at code 512, (max - min) / min over the temperatures run (schematic, scratch decks)
   :header-rows: 1

   * - Process and supply
     - Largest (%)
     - Least (%)
     - Median over bands (%)
   * - tt, 0.70 V
     - 2.7 (band 15)
     - 0.2 (band 9)
     - 1.0
   * - ss, 0.665 V
     - 5.3 (band 15)
     - 0.3 (band 0)
     - 1.6
   * - ff, 0.735 V
     - 3.4 (band 0)
     - 0.4 (band 15)
     - 2.4

The drift stays within the temperature budget's 8 % in every band at every corner. It is above the 3 % design figure in bands 12 to 15 at ss and bands 0 to 2 at ff. The drift depends on the band as well as on the corner, since at ss the top bands run faster when cold and at ff the bottom bands run faster when hot.

Block bench
~~~~~~~~~~~

.. list-table:: vco bench (band 6 at I_ctl = 0.6 mA, band ends at 0.4 and 0.8 mA)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_mid_ghz (band 6, 0.6 mA)
     - 3.212
     - 3.011
     - 3.246
   * - f_band0_400ua_ghz
     - 1.732
     - 1.628
     - 1.780
   * - f_band0_800ua_ghz
     - 3.405
     - 3.023
     - 3.593
   * - f_band15_400ua_ghz
     - 3.295
     - 3.297
     - 3.094
   * - f_band15_800ua_ghz
     - 6.498
     - 5.991
     - 6.347
   * - duty_clk_pct
     - 50.09
     - 49.51
     - 50.56
   * - i_vco_ma
     - 3.488
     - 3.448
     - 3.628

The bench starts from its operating point, with the first stage of each ring and the divider's flop outputs set by ``.ic``, and its clock loads are 30 fF scaled by ``cscale``. The band-end oscillators are driven by ideal currents, so their figures show the ring without the DAC. At tt the oscillator draws 3.49 mA from its supply at 3.21 GHz, and 0.6 mA of that is the control current itself.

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

The clamp sets the highest clock that the divider can see. In scratch decks the oscillator in band 15 at code 1023 was driven past the DAC by a further 0.25, 0.5 and 1.0 mA pulled out of ``ctl``, and five dividers (N = 6 to 10) were then clocked at 1.1 times the highest frequency reached, through an inverter pair like the oscillator's tap, with the output buffer as load. Each counted exactly N clock cycles in every one of its last two or three output periods (schematic).

.. list-table:: band 15 at code 1023 with 0, 0.25, 0.5 and 1.0 mA more out of ctl, and the dividers at 1.1 times the highest (schematic, scratch decks)
   :header-rows: 1

   * - Corner
     - Frequency (GHz)
     - Clamp (GHz)
     - Divider clock (GHz)
     - N = 6 to 10 exact
   * - tt
     - 5.533 / 6.956 / 7.143 / 7.816
     - 7.816
     - 8.597
     - yes
   * - ss
     - 4.630 / 5.880 / 6.223 / 6.966
     - 6.966
     - 7.662
     - yes
   * - ff
     - 6.202 / 7.718 / 7.776 / 8.014
     - 8.014
     - 8.815
     - yes

The clamp does not hold the frequency flat, but with a full 1.0 mA pulled past the DAC's top the ring stays below 8.1 GHz at every corner. The divider bench's scan in the table above reached 18.4 GHz or more at N = 10, so the divider has a wide margin over the clamp.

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

The bias sums a PTAT current, set by an 18.9 kOhm resistor, and a CTAT current, the gate voltage of a PTAT-biased device across 56.8 kOhm through a follower. Both resistors are of the same kind. The sum rises by 6 to 9 % from -40 to 125 C on purpose, because the ring's frequency at a fixed current falls by about 7 % over the same range. A start-up path and an enable that holds every high-impedance node while ``en`` is low complete it. ``v_cm`` is a divider of two 10 kOhm resistors with 2 pF, sized for the common-mode charge that the filter returns at each reset. In scratch runs of the loop bench's proportional deck, that charge averaged up to 1.24 uA at a 400 ps phase error, which moves ``v_cm`` by about 5 mV. The pump current ``i_cp`` comes from a switched-capacitor reference clocked by ``ref`` inside the same block, described in ``doc/pump_reference.rst``, so that the loop gain depends on capacitor and resistor ratios only.

The table below was measured on the revision before the pump reference and was not rerun. Its ``i_cp`` column is the resistor-set current of that revision.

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

The DAC is two binary groups of 5 bits, weighted by fin count, with 200 nm sources. The reference diode has 3 fins, so a coarse unit of 3 fins carries about one ``i_dac`` and the full scale is about 0.3 mA, close to +-27 % of I_ctl around mid code. The fine group is fed at 1/32 of a coarse unit through a mirror chain. It sinks its current from ``ctl``.

.. list-table:: idac bench (control node held at vdd - 0.35 V as an ammeter, 10 uA reference)
   :header-rows: 1

   * - Corner
     - code 0 (uA)
     - code 512 (uA)
     - code 1023 (uA)
     - LSB (uA)
     - least step at a carry (LSB)
     - span / 0.6 mA
   * - tt
     - 0.04
     - 148.93
     - 297.0
     - 0.290
     - 0.86
     - 49.5 %
   * - ss
     - 0.38
     - 135.60
     - 269.7
     - 0.263
     - 0.87
     - 44.9 %
   * - ff
     - 0.00
     - 153.39
     - 306.2
     - 0.299
     - 0.90
     - 51.0 %

It is monotonic at every carry measured, and the least step at a carry is 0.86 LSB (tt). No mismatch run has been made.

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

The gain spreads from 23.4 to 65.1 nA/ps over the corners, because gm follows 1/R, C_s follows the capacitor corner and the pump current follows the bias resistor. These three tables were measured before the pump reference, the 200 fF sample capacitors and the transconductor's new tail, and were not rerun. The switched-capacitor pump reference (``doc/pump_reference.rst``) removes most of the spread, and the loop bench prints the resulting loop gain at each corner. The reset delay at ss is 66 ps, above the 30 to 50 ps aimed for.
