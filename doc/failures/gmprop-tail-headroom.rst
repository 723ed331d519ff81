Transconductor tail short of headroom at ss and -40 C
=====================================================

The transconductor's tails were 6-fin lvt devices at 40 nm, each carrying 30 uA, under a 48-fin slvt input pair whose gates sit at ``v_cm``. At ss, 0.665 V and -40 C the tails' drains sat at 0.123 V, and in a dc run with the bias and both inputs at ``vdd/2`` each tail carried 21.9 uA against the 25.9 uA that the mirror ratio asks for at that corner's ``i_gm``.

Doubling the input pair to 96 fins and lowering the mirror's density to 1.7 uA a fin lifted the tails' drains from 124 to 139 mV, and the tails then carried 24.0 uA. A sweep of one tail's drain voltage at the same corner placed its knee near 0.09 V, so the rest of the loss came from the tail's drain sitting more than 0.2 V below the diode's, which the device's output conductance turns into current. Lengthening the mirror to 100 nm did not move the figure. The fix keeps the wide pair and the 100 nm mirror at about 1 uA a fin, and adds a 24-fin slvt device in series with the diode (``Nglv``), which holds the diode's drain near 0.1 V, close to where the tails' drains sit. The tails were then also raised to 40 uA (42 fins against the 24-fin diode) for a larger gm, and the same dc run gives the drain voltages and ratios below.

============  ==========  ===========  ==========
Corner        Tail drain  Tail / i_gm  Tail (uA)
============  ==========  ===========  ==========
ss, -40 C     132 mV      1.84         32.2
ss, 125 C     194 mV      1.96         37.2
tt, 25 C      183 mV      1.93         39.6
ff, -40 C     183 mV      1.92         44.5
============  ==========  ===========  ==========

At ss and -40 C the tail runs 8 % under the nominal ratio of 2, with its drain about 40 mV above the knee.
