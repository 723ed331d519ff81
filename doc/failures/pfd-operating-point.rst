PFD state latches at the operating point
========================================

While ``ref`` and ``fb`` are both low, each state latch of the PFD (``upb`` and ``upi``, ``dnb`` and ``dni``) is a pair of cross-coupled gates with two stable states and a midpoint between them, and the operating point may land on any of them. With no shunt on any node, the operating point of the pfd and prop benches put both latches at the midpoint at tt and ss (``upi`` and ``dni`` at 324 and 310 mV), and so did the loop bench's proportional deck at tt and its loop deck at ff. A latch that comes up set holds ``up`` or ``dn`` high until the next edge, which drew current from ``v_cm`` through the disabled pump (see the note on the common-mode reference at ss).

The pfd and prop benches now start the PFD idle, with ``.ic`` at 0 V on ``upi`` and ``dni``, and the same lines give the loop bench's decks a clean operating point at every corner. The pfd bench's figures did not change at any corner.
