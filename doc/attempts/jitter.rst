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

Open
----

The row is missed by 0.56 ps after two attempts. A third attempt would run the leg at a larger share of I_ctl in longer devices, with the starving devices lengthened to match, which moves every band and needs the range, duty and loop benches again. The filters lengthen the settling of the control current after the bias is enabled to about 4 us (base mirror) and 2 us (DAC and tails), which the start-up line of the cold-start budget (0.5 us) does not allow without a bypass during start-up, and that bypass is not built.
