Bias: floating nodes while disabled stopped the operating point
===============================================================

The bias bench starts with ``en`` low, and its dc operating point failed at the typical and fast corners after gmin and source stepping, while the same cell converged when enabled. While disabled, the CTAT amplifier node (``fb``) and the node between the two start-up pull-ups (``stmid``) had no dc path other than device leakage. The fix pulls ``fb`` to ``vss`` through an NMOS gated by the inverted enable, and ties the upper pull-up's gate to ``vss`` so that ``stmid`` always sits at ``vdd``. With every node held, the bench converges at all three corners.
