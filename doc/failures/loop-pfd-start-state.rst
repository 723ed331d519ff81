PFD start state in the core at ff
=================================

The PFD's state latches are bistable at the operating point, and without a start state Newton left both at their midpoint (0.336 V at ff), so the PFD came out of the operating point with its down output high. The loop decks were therefore given ``.ic v(xcore.xpfd.upi)=0 v(xcore.xpfd.dni)=0``, the form that the proportional deck uses. At ff (``ff_0p735v_m40c``) the free run of the loop deck then found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient's operating point stopped with "timestep too small".

Short runs of the free deck at ff (0.1 ns, 4 ps step) tried other start states:

.. list-table:: start states of the core's PFD at ff
   :header-rows: 1

   * - ``.ic``
     - Operating point
     - upi, dni at 0.1 ns (V)
   * - none
     - found
     - midpoint, then 0, 0.733
   * - ``.nodeset`` upi = dni = 0
     - found, at the midpoint
     - 0, 0.733
   * - upi = 0
     - not found
     -
   * - upi = dni = 0, upb = dnb = vdd
     - not found
     -
   * - upb = dnb = vdd
     - not found
     -
   * - dni = 0
     - found
     - 0, 0
   * - upb = vdd, dni = 0
     - found, with upi at 0
     - 0, 0

The loop decks now start the core's PFD with ``upb`` at vdd and ``dni`` at 0 (``CORE_PFD_IDLE`` in ``tayra/loop.py``), which found an operating point with both latches idle at tt and at ff. The proportional deck keeps upi and dni at 0, which found its operating point at both corners. The cause of the asymmetry was not traced.
