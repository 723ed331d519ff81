Jitter estimate
===============

The jitter bench estimates the integrated jitter of the output clock from 100 kHz to 200 MHz at 3.2 GHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate. It is built from the ring's impulse sensitivity function (ISF), measured with charge kicks in a transient, from ``.noise`` of every source at its bias point, and from the z-domain model's closed-loop transfer functions. The jitter of a noiseless transient is never given as random jitter. ``tayra/jitter_bench.py`` is the bench's command (``[[bench]] jitter`` in ``signoff/tayra.toml``, run as ``python3 -m tayra.bench jitter``). It runs at every corner on one core in ``$SIGNOFF_DIR``, with the corner's models and the blocks' netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The specification's jitter row is judged at ss alone. Every figure is a schematic estimate passed through the model.

Operating point and loop
------------------------

The bench finds its own operating point near 3.2 GHz with the oscillator decks of ``tayra.parameters.Runs``, which the model bench also uses. The ``bands`` run gives every band at code 512, and the ``codes`` run on the band nearest 3.2 GHz gives the DAC curve, the control current and the oscillator gain in Hz/A. The code for 3.2 GHz follows from that curve, which superposes single bits and so can put it some tens of MHz away from 3.2 GHz (``signoff/pending``, ``jitter_operating_point``). The proportional run of ``tayra.parameters.Runs`` at this band and code gives kp_early, kp_late and d. These set ``model.Parameters``, and ``model.transfer`` gives the closed-loop transfer H of the proportional path with its delay. The oscillator's own noise reaches the output through 1 - H, and a time error at the PFD's inputs through H. The integral path is left out of H, since it acts on the sign of the error alone, 2^-5 LSB an update in lock. Its locked limit cycle is taken from ``model.limit_cycle`` at the corner's parameters, at the lower and upper balance codes over N = 6 to 10, and the larger rms is added in root sum square.

Ring
----

The ISF run places two copies of the oscillator deck in one transient, each with its bias, DAC, idle transconductor, divider, sampler and output buffer. One copy (``xkicked``) receives charge kicks into ``ring2``, and the other (``xtwin``) runs undisturbed on the same time grid. The delay between the two copies' output edges therefore carries only the kicks, and the divider's load pattern and any slow settling cancel.

.. list-table:: ISF run
   :header-rows: 1

   * - Item
     - Value
   * - kicks
     - 20 of 0.5 fC, then 2 of 1 fC, each a 4 ps flat pulse with 1 ps ramps
   * - spacing
     - 2.382 cycles of the frequency that a 2.6 ns run of one copy (``free``) gives at the same step, a golden-section step that spreads the kicks over the cycle
   * - shift of a kick
     - change of the delay from the last output edge before the kick to the last one before the next kick, as a phase (rad)
   * - phase of a kick
     - time after the twin's rising crossing of ``ring2``, corrected by the delay that the earlier kicks left
   * - current steps
     - 1 % of the control current into ``ctl``, then 0.25 % into ``nbias`` and ``pbias``, 1.1 ns each, read from the slope of the delay between the copies
   * - step
     - 2 ps maximum (156 steps a cycle)

The sensitivity at each kick is the phase shift over the kicked charge, in rad/C, which is Gamma(x)/q_max. The two larger kicks are compared with the main curve interpolated at their phases, and the bench prints the worst difference as ``isf_linearity_pct``.

The noise of one stage is taken at 24 points of its cycle. The devices that drive ``ring2`` through their channels (the inverter pair and both starving devices) are copied into a noise deck once for each point. The input, the starving bias nodes and the output are held at the twin's voltages at that point, and the stack nodes between the inverter and the starving devices find their own operating point. The output is held through a meter whose current drives a current-controlled source, so ``.noise`` gives each device's short-circuit current noise at the output. Each device's density is split into its 1/f part (the ``_1overf`` vector) and the rest, which is white. A white source is fresh at every point of the cycle, so it is weighted by the square of the sensitivity and averaged. A flicker source is slow against the cycle, so the sensitivity times its amplitude is averaged first and then squared. The three stages are taken alike, so the stage's phase noise is counted three times. ``flicker_corner_hz`` is the offset where the 1/f^3 part meets the 1/f^2 part.

Control current
---------------

The control noise deck holds the bias, the pump with its switches off, the idle transconductor, the DAC at the operating point's code and a copy of the oscillator without its ring network (the ring, its band capacitors, the tap and the output), with probe current sources of zero value into ``ctl``, ``nbias`` and ``pbias``. A ring has no stable operating point, and Newton found none for the whole oscillator at tt (``doc/failures/jitter-control-operating-point.rst``). What is left out loads ``nbias`` and ``pbias`` through gates only, and its devices are in the ring's noise deck. Three ``.noise`` analyses refer every source to a current at each of these nodes. The sources counted at ``ctl`` are the bias, the DAC, the transconductor and the oscillator's control diode and base mirror. The ring's leg devices are counted at ``nbias`` and the pmos leg at ``pbias``, so that no source is counted twice. Each node's current noise becomes frequency noise through the gain measured by the current steps in the ISF run. The transconductor's share is reported with the pump, since it is part of the proportional path.

Pump, sample capacitors and reference path
------------------------------------------

A charge gathered once a reference period is turned into a time error at the PFD's inputs by dividing it by the pump current that an error would move. The white part is a fresh sample each period and is spread flat up to f_ref/2, and the 1/f part is held through the window.

.. list-table:: sources at the PFD's inputs
   :header-rows: 1

   * - Source
     - Run
     - Charge
   * - sample capacitors
     - the capacitance of one sample capacitor from the netlist
     - kT/C on each capacitor of the pair, a time variance of k T C_s / (2 I_cp^2) an update
   * - pump current
     - ``pump_noise``, the pump with up and dn held on by tie cells and both outputs at ``v_cm`` through meters
     - the noise of the difference of the two output currents, gathered over the up and dn pulse width
   * - reference and feedback edges
     - ``pulse``, ``pfd_edges`` and ``divider_edges``
     - the output current noise of each gate on the path, gathered over its 10 to 90 % edge

The ``pulse`` run drives the reference and the feedback through 200 Ohm and kit buffers into the PFD, with the bias, srctl and the pump as its loads and the bias clocked by the buffered reference. The filter of the pump reference starts where the loop bench's warm-up run (``pump_start``) leaves it, because it needs about ten reference cycles to reach its level. Three updates at zero error give the up and dn pulse width, and a fourth with the feedback 100 ps late gives the pump current from the extra charge through the output meters. The path of the reference edge runs through the kit buffer and the PFD's ``upb``, ``upi``, ``upm`` and ``up``, and the path of the feedback edge through ``dnb``, ``dni``, ``dnm`` and ``dn``. The divider's path from the oscillator's edge to ``fb`` (``y6``, ``r6``, ``fbb``, ``fb``) is read on the twin of the ISF run. Each gate on a path is copied into a noise deck, held where its edge crosses half the supply, and its output meter gives both the current noise and the net current that charges the node at that point.

The tap and the output buffer add noise to every output edge. Their gates are read on the twin in the same way (``tap`` and ``out`` in the oscillator, ``mid`` and ``out`` in the buffer), once an output cycle, and counted with the ring.

At the operating point of a ``.noise`` run the switched-capacitor pump reference is not clocked, so the pump there carries less current than in the ``pulse`` run. The pump's noise density is scaled by the square of the ratio of the two currents, which keeps its relative noise and errs on the high side for a device in strong inversion.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``jitter_rms_ps``
     - root sum square of the groups below, 100 kHz to 200 MHz
   * - ``jitter_ring_ps``
     - the ring's devices through the ISF, shaped by 1 - H
   * - ``jitter_control_ps``
     - bias, DAC, control diode, base mirror and ring legs, shaped by 1 - H
   * - ``jitter_pump_ps``
     - kT/C of the sample capacitors and pump current noise, shaped by H, and the transconductor, shaped by 1 - H
   * - ``jitter_reference_path_ps``
     - reference buffer, PFD and divider edges, shaped by H
   * - ``jitter_limit_cycle_ps``
     - locked limit cycle of the model at the worse DAC end
   * - ``flicker_corner_hz``
     - the ring's 1/f^3 to 1/f^2 corner
   * - ``bench_s``
     - the bench's time

The bench also prints the operating point, a, d, the oscillator gains for a current into each node, the ISF's peak and mean in rad/fC, its linearity, the pump current and window, the rms of the sample capacitors, the pump current, the transconductor and the output path alone (``part_*_ps``), and the time of each run. It writes the spectra as ``jitter_spectra.json`` in ``$SIGNOFF_DIR``.

``doc/phase_noise.png`` is generated from that file by ``python -m tayra.jitter_bench plot FOLDER --out doc/phase_noise.png``, with FOLDER the run named at the start of Results.

Results
-------

On the committed design, with the gate filters of the mirrors into ``ctl``, the jitter bench of the clean-clone sign-off of commit 0bcbeed (``.ci/run``, ss_0p665v_125c) gave 4.55 ps: ring 1.09, control current 4.31, kT/C, pump and transconductor 0.55, divider, PFD and reference buffer 0.19, and limit cycle 0.78 ps. The row is missed by 0.55 ps, and the three attempts on it are recorded in the Jitter attempts reference (``doc/attempts/jitter.rst``). ``doc/phase_noise.png`` comes from that run (``python -m tayra.jitter_bench plot build/signoff/tayra/spec/jitter/ss_0p665v_125c --out doc/phase_noise.png`` in its clone).

The figures below come from ``signoff sim signoff/tayra.toml jitter --corner CORNER`` at commit 5e4f4d6, before the gate filters, on the committed circuits of the pump reference and the oscillator. Each is a schematic estimate passed through the model. The specification's row is judged at ss, where it is missed by the control current alone.

.. list-table:: jitter by source, rms from 100 kHz to 200 MHz (ps)
   :header-rows: 1

   * - Source
     - Budget line
     - ss_0p665v_125c
     - tt_0p70v_25c
   * - ring (``jitter_ring_ps``)
     - 2.3
     - 1.07
     - 0.84
   * - control current (``jitter_control_ps``)
     - 1.5
     - 25.2
     - 27.3
   * - kT/C, pump and transconductor (``jitter_pump_ps``)
     - 0.5
     - 0.72
     - 0.69
   * - divider, PFD and reference buffer (``jitter_reference_path_ps``)
     - 0.5
     - 0.19
     - 0.11
   * - limit cycle (``jitter_limit_cycle_ps``)
     - 1.0
     - 0.44
     - 1.39
   * - root sum square (``jitter_rms_ps``)
     - 3.0, row 4
     - 25.2
     - 27.3

.. list-table:: other figures of the same runs
   :header-rows: 1

   * - Figure
     - ss_0p665v_125c
     - tt_0p70v_25c
   * - a, d
     - 0.157, 0.158
     - 0.162, 0.129
   * - oscillator in the kick deck (GHz), band, code
     - 3.189, 12, 484
     - 3.180, 9, 469
   * - ``flicker_corner_hz``
     - 32 kHz
     - 36 kHz
   * - ISF peak and mean (rad/fC), ``isf_linearity_pct``
     - 0.0188, -0.0019, 4.3 %
     - 0.0138, -0.0010, 5.7 %
   * - sample capacitors, pump current, transconductor (ps)
     - 0.21, 0.23, 0.65
     - 0.21, 0.27, 0.60
   * - pump current (uA), up and dn pulse (ps)
     - 34.9, 66.9
     - 28.2, 48.6
   * - ``bench_s``
     - 613 s
     - 668 s

The control current carries the relative noise of the bias core's 2 uA branches, which the output mirrors and the oscillator's base mirror copy into ``ctl`` (``doc/failures/jitter-bias-core-noise.rst``). Without its share the root sum square at ss would be 1.4 ps. The transconductor's own devices take most of the pump group, 0.65 ps at ss, a source that the budget's jitter line does not list.

Left out
--------

The following are not in the estimate:

- The sampler's own noise. It acts only on the sampler's decisions, where it adds to the dither of the integral path at 2^-5 LSB an update, and the model's limit cycle is run without it.
- The noise of the switched-capacitor pump reference. It moves both pump sides alike, so it cancels at zero phase error to first order.
- The channel noise of the band capacitor switches, and of the current clamp's sense and limit devices, which reach the ring only through the clamp's return device.
- Differences between the three ring stages. Stage 3 carries the output tap, and its noise is taken to be that of stage 2.
- The reference input's own phase noise and the supply's noise, which come from outside the IP.
