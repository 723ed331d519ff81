No operating point for the control noise deck at tt
===================================================

The control noise deck was first the whole oscillator deck of ``tayra.parameters.Runs`` at the operating point, with the ring, divider, sampler and output buffer. At ``tt_0p70v_25c`` ngspice found no operating point for it. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node read NaN. The same deck had converged at ``ss_0p665v_125c``. A three-stage ring has no stable operating point, and ``.nodeset`` of the ring nodes at half the supply and of the divider's cleared count did not help. A deck of the bias alone converged at once.

The deck now holds a copy of the oscillator's subckt without the ring network: every element that touches the ring nodes, the tap and the output, or a node reached from them through a channel or a capacitor (the stack nodes and the band capacitors' switch nodes). The divider, sampler and output buffer go with it. What is left loads ``nbias`` and ``pbias`` through gates only, which shifts no operating point and no noise below 200 MHz. The ring's own devices are in the ring's noise deck. The reduced deck converged at tt.
