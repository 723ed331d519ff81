Block interfaces
================

Every block of tayra is one hand-written SPICE subcircuit in ``circuits/``, named as the block, with the supplies ``vdd`` and ``vss`` as its first two ports. ``circuits/pll_core.sp`` connects the blocks and is included by the loop decks only. Its ports are the analog core's pins in the datasheet (Pins). Among them, ``fb_out`` is the divider output to the logic's edge counter, through a kit buffer (``BUFx2_ASAP7_75t_R``).

Devices and passives
--------------------

Transistors are the ASAP7 BSIM-CMG devices (``nmos_rvt``, ``pmos_rvt``, ``nmos_lvt``, ``pmos_lvt``, ``nmos_slvt``, ``pmos_slvt``). Instance names start with ``N`` because the model is loaded through OSDI. Width is set by ``nfin`` only, and no ``m=`` is used on the project's own subcircuits. A wider block is drawn as repeated instances.

Every FinFET carries junction areas from its fin count, since the model cards carry none. For ``nfin = n`` the source and drain each get a 27 nm fin pitch by 44 nm diffusion:

=========  =====================================
Parameter  Value
=========  =====================================
asej       n x 1.188e-15 (m^2)
adej       n x 1.188e-15 (m^2)
psej       n x 54e-9 + 88e-9 (m)
pdej       n x 54e-9 + 88e-9 (m)
=========  =====================================

A source or drain that is shared with a neighbouring device in series keeps the same values, which slightly overstates the junction load.

The kit cells that the benches run from the kit's schematic netlist (buffers and tie cells, ``tayra/kit.py``) get the same junction areas from their fin counts, since their schematic devices carry none either.

Resistors and capacitors are ideal elements scaled by the corner parameters, ``{10k*rscale}`` and ``{250f*cscale}``. Every internal net of a block and every output port that the block drives carries ``{wire_cap}`` to ``vss``. Inputs are loaded by the block that drives them.

Currents
--------

The bias block sources each of its reference currents from a PMOS output into a diode-connected NMOS at the receiving block. The oscillator's control node ``ctl`` is a diode-connected PMOS inside the oscillator. The base mirror, the current DAC and the transconductor all sink current from ``ctl``, so the control current is their sum and a larger current gives a higher frequency.

======  ==========  =======================  ==========================================
Net     From        To                       Design value at tt (not a measured figure)
======  ==========  =======================  ==========================================
i_base  bias        vco (NMOS diode)         50 uA, mirrored to the base part of I_ctl
i_dac   bias        idac (NMOS diode)        10 uA reference
i_gm    bias        gmprop (NMOS diode)      20 uA reference for the tail
i_cp    bias        cp (NMOS diode)          25 uA reference
v_cm    bias        srfilt                   vdd/2, decoupled
ctl     vco         idac, gmprop (sinks)     0.4 to 0.8 mA in all
======  ==========  =======================  ==========================================

Digital levels
--------------

Codes and enables are full-swing CMOS levels. Band code ``band[3:0]`` and divide ratio ``n[3:0]`` are binary with bit 0 the least significant. A higher band code gives a higher frequency, and so does a higher DAC code. ``en`` is active high.

Signals
-------

=======  ==========================================================================================
Block    Behaviour at its ports
=======  ==========================================================================================
bias     ``en`` high enables the currents, with a start-up path. ``ref`` clocks the pump reference.
pfd      ``up`` is high while ``ref`` leads ``fb``, ``dn`` while ``fb`` leads. ``rst`` is the reset pulse.
srctl    toggles the active pair on each ``rst`` pulse and drives the sample, hold, share and reset phases
cp       ``up`` sources ``I_cp`` into ``out_p`` and sinks it from ``out_n``. ``dn`` does the opposite.
srfilt   connects the sampling pair to ``out_p``/``out_n`` and the holding pair to ``in_p``/``in_n``
gmprop   sinks ``I_0 + gm (v(in_p) - v(in_n))`` from ``ctl``
idac     sinks a current rising with ``code[9:0]`` from ``ctl``
vco      ring frequency rising with the current drawn from ``ctl``, output ``out``
divider  ``fb`` rises once every ``N`` rising edges of ``clk`` and stays high for at least floor(N/2) of them
sampler  ``q`` is ``d`` taken at the rising edge of ``clk``, so ``q`` high means the feedback was early
outbuf   inverter chain from ``in`` into the 30 fF clock load at ``out``
=======  ==========================================================================================

A late feedback edge (``fb`` after ``ref``) lengthens ``up``, raises ``v(in_p) - v(in_n)`` and so raises the frequency through the proportional path. The same late edge leaves ``q`` low, which the integrator takes as late and answers by raising the DAC code.
