Pump reference: rest current not taken back out
===============================================

The output of the pump reference is twice the follower's current less twice its rest current, taken by an NMOS sink mirrored from the rest current's diode. In a scratch transient at ss the capacitor ended each charge within 2 % of V_R, which should have given 2 x 11.4 uA, yet ``i_cp`` averaged 20.6 uA. The diode sat at its own gate voltage (0.33 to 0.4 V), the sink at ``vx`` at V_R (0.25 V) and the output sink at ``i_cp`` (0.45 V). Even at 200 nm the mirror's output conductance made the sink at ``vx`` carry about 6 % less than the diode and the output sink a little more, so the follower's rest current was not what the output took away, and about 2.5 uA went missing from ``i_cp``.

The diode and the output sink are now cascoded from ``vg``, the follower's own gate, which holds both drains at V_R, the drain voltage of the sink at ``vx``.
