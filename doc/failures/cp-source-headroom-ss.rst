Pump sources short of headroom at ss
====================================

With the pump current raised for the switched-capacitor reference, a dc run of the pump alone at ss, 0.665 V and 125 C, with ``up`` on and both outputs at ``vdd/2``, gave sources of 51.1 uA against sinks of 57.2 uA at ``i_cp`` = 30 uA, and 45.5 against 48.2 uA at 25 uA. Only 0.33 V lies between ``vdd`` and the common mode, and the 6-fin source switch and the 16-fin source took it between them.

The source switches are now 12 fins, with the replica switch in the reference leg at 6 fins to keep the same density, and the sources and their diode are twice as wide, in weak inversion. The same runs then give sources of 58.4 against sinks of 57.2 uA and 49.9 against 48.2 uA, and at tt, ff and ss with -40 C the sources are within 4 % of the sinks. The switch drivers were raised to 4 fins for the wider gates.
