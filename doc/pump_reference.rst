Pump reference
==============

The pump current ``i_cp`` is made by a switched capacitor inside the bias block, so that it follows the sample capacitors and not the bias resistor. A capacitor C_ref of the same kind as the sample capacitors is charged to a voltage V_R once every reference period and emptied again, and the current that charges it is mirrored to ``i_cp``. V_R is a bias current across a resistor of the bias resistor's kind, so it carries no resistor spread::

    I_ref = C_ref V_R f_ref,      V_R = I_mix R_ref,      i_cp = 2 I_ref

The loop gain of the architecture (Loop equations) is a = T G_p / I_ctl with G_p = 2 gm I_cp / C_s. The transconductor's gm is set by its degeneration resistor ``rdeg``, and I_ctl by the bias current, which the band search leaves near its mid value. With I_ctl proportional to I_bias this gives::

    a  ~  4 T f_ref (C_ref / C_s) (R_ref / R_deg) (I_mix / I_bias)

in which only ratios of capacitors, of resistors and of currents from one bias core remain, in the sense of the Maxim paper (Section III). ``rptat``, ``rctat``, ``rref`` and ``rdeg`` are of one kind and scale together with ``rscale``, and ``cref`` and the sample capacitors with ``cscale``.

I_mix is taken mostly from the PTAT half of the bias (18 PTAT fins and 1 CTAT fin), so that from 25 to 125 C it rises by about 25 % more than I_bias, and from 25 to -40 C it falls by about 17 % against I_bias (operating points of the bias at tt). That tilt makes up for what does not scale as a ratio: the transconductor's input pair runs in weak inversion, so its share of 1/gm grows with temperature, and the pump and its mirrors lose a little current when hot and slow. Without the tilt, G_p against the bias current was 18 % low at ss and 15 % high at ff.

Circuit
-------

A replica branch carries I_mix through a diode-connected slvt device (``Nrep``) into ``rref``, which sets V_R at ``vset``. The diode's gate ``vg`` drives a follower of the same size (``Nfol``) whose source ``vx`` is held at V_R. A sink of the same current (``Nsnx``) keeps the follower at the replica's current density whenever the capacitor draws nothing, so that ``vx`` returns to V_R at the end of every charge. The follower's drain current is summed in a 32-fin PMOS diode (``Nsum``).

``cref`` (100 fF) is connected to ``vx`` for about 2 ns of each period and emptied to ``vss`` in a pulse of about 0.4 ns that starts when ``ref`` falls. The pulse is ``ref`` low while a copy of ``ref`` delayed through ``rdly`` and ``cdly`` has not yet followed it, and a pair of cross-coupled NOR gates opens one switch before it closes the other, so that ``vx`` is never shorted to ``vss``. The charge drawn from ``vx`` each period is C_ref V_R, whatever the follower's speed, as long as each charge ends with the follower back at its rest current.

The summing diode's gate ``vd`` carries the charge pulses as a sawtooth at f_ref. It is smoothed by 1 pF on ``vd`` and three RC sections into ``vf``, which drives an output mirror of twice the diode. A sink of twice the rest current (``Ncps1``, ``Ncps2``) takes the rest current back out, so that ``i_cp`` is 2 I_ref. The NMOS diode of the rest current and the output sink are cascoded from ``vg``, so that both work at a drain voltage of V_R, as the sink at ``vx`` does. Without the cascodes the output sink ran 0.2 V above the diode and took about 2.5 uA too much from ``i_cp``.

While ``en`` is low the bias's mirrors are off, and ``vg``, ``vx`` and ``sn`` are pulled to ``vss``. While ``ref`` is static no charge is drawn and ``i_cp`` falls to the rest error of a few uA. It returns once ``ref`` runs again, with the settling time given below.

Sizes
-----

========================  ===============================  ==============================================================
Device                    Size                             Reason
========================  ===============================  ==============================================================
``cref``                  100 fF x cscale                  7.5 uA at V_R = 0.19 V and 400 MHz
``rref``                  9.75 kOhm x rscale               V_R = 0.19 V at tt, set for a, which leaves the follower 0.2 V at ss
``Nrep``, ``Nfol``        slvt, 10 fins, 40 nm             weak inversion at 19 uA, so each charge ends with 1/gm near 1.7 kOhm
``Nsum``                  slvt, 32 fins, 40 nm             low vsg, so the follower's drain stays near 0.47 V at ss
``Nchg``, ``Ndis``        slvt, 8 fins                     about 0.5 kOhm, small beside the follower's 1/gm
``cvd`` and filter        1 pF, three sections of          ripple of 7 to 11 % peak to peak, settling in 10 to 13 cycles
                          2.7 kOhm and 200 fF
``Ncpo1``, ``Ncpo2``      slvt, 2 x 32 fins                twice ``Nsum``
``Ncps1``, ``Ncps2``      lvt, 2 x 8 fins, 200 nm          twice the rest sink, long for output resistance
========================  ===============================  ==============================================================

Proportional path around it
---------------------------

The rest of the proportional path was resized with the reference. The sample capacitors are 200 fF, the transconductor's tails carry 40 uA each with 6 kOhm between them, and the pump's source switches and sources are twice as wide as before, so that the sources deliver their full current at ss and 0.665 V. The transconductor's tails are 42-fin lvt devices at 100 nm, mirrored from a 24-fin diode whose drain is held near 0.1 V by a slvt device in series (``Nglv``), under a 96-fin slvt input pair. Their drains stay above the knee at ss and -40 C (``doc/failures/gmprop-tail-headroom.rst``).

Start-up and start states
-------------------------

From an operating point with ``ref`` static, ``i_cp`` starts at its rest error and reaches 1 % of its final value 10 reference cycles after the clock starts at tt and 13 at ss. A deck that has to begin with the reference settled can start the filter at its running level with ``.ic`` on ``xbias.vd``, ``xbias.vf1``, ``xbias.vf2`` and ``xbias.vf``, all four at the ``start_vf_mv`` figure of the pumpref bench. ``vd`` then relaxes toward its rest level with a time constant near 1.5 ns for as long as ``ref`` stays static, so the states help only where the clock runs within a few ns of the start. The proportional deck in ``benches/prop.sp`` instead runs 16 cycles with the feedback in step before its first measured update.

Measured
--------

The pumpref bench (``signoff sim`` with a scratch configuration that holds the entry of the same name, ``benches/pumpref.sp``, cell ``bias``) runs the bias from an operating point with ``ref`` static until 5 ns and then clocked at 400 MHz through 200 Ohm and two inverters, with the pump's reference leg and one of its sinks as the load. A twin is enabled at 5 ns with the clock already running. Figures are from the schematic.

.. list-table:: pumpref bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - i_pump_ua (pump sink 0.1 ns after the edge)
     - 32.9 (rref 10.2 kOhm)
     - 39.3
   * - i_cp_ua (mean)
     - 16.9 (rref 10.2 kOhm)
     - 20.3
   * - pump_seen_pct (pump's sample against the mean)
     - -1.8
     - -1.1
   * - ripple_pct (i_cp, peak to peak)
     - 11.5
     - 6.8
   * - settle_cycles (1 %, from the clock's start)
     - 10
     - 13
   * - enable_settle_cycles (from ``en``)
     - 17
     - 19
   * - i_static_ua (ref static)
     - 3.1
     - 5.2
   * - power_uw (whole bias, clock running)
     - 180
     - 169
   * - start_vf_mv
     - 473 (rref 10.2 kOhm)
     - 464

The tt column comes from the run just before ``rref`` was trimmed from 10.2 to 9.75 kOhm. The ff corner of this bench was not run on the final circuit. The bias drew 105 uW at tt before the reference was added, so the reference costs about 75 uW.

The loop gain comes from the model bench's proportional run, repeated by a scratch script with 14 reference cycles of lead-in (the run in ``tayra/loop.py`` starts its sweep one cycle after the clock, before the reference has settled). Each corner uses the band and code that its own oscillator runs choose for 3.2 GHz, on the blocks committed with this revision and the oscillator committed with it. a is T (K_p early + K_p late) / 2 / f at that point.

.. list-table:: loop gain a from the proportional run (schematic)
   :header-rows: 1

   * - Corner
     - Band, code
     - a
     - a at code 0
     - a at code 1023
   * - tt
     - 8, 568
     - 0.161
     - 0.230 (2.29 GHz)
     - 0.129 (3.90 GHz)
   * - ss
     - 12, 497
     - 0.164
     - 0.215 (2.48 GHz)
     - 0.120 (3.88 GHz)

The ff corner was not run on the final circuit. With ``rref`` at 10.2 kOhm and the oscillator committed just before, the same script gave 0.166 at tt, 0.150 at ss and 0.177 at ff.

At the DAC's ends a is read in the same band, at the frequency that the end gives. Since the proportional current is fixed and a goes as the inverse of the control current, a at the DAC's ends moves by as much as the DAC moves I_ctl, and the oscillator's DAC now spans much more than the 15 % of the architecture's budget, so the ends lie outside 0.126 to 0.188 whatever the reference does.
