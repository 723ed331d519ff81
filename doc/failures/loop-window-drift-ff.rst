Lock window on the code's walk at ff
====================================

In the clean-clone ``.ci/run`` of commit 6dc264d (``/tmp/ci3``, stopped once this was seen), the +50 ps run at ff ended two updates after the integrator saw its decision reverse at the final gain step, and its window drifted 5.94 ps against the limit of 5 ps. The window lay on the code's walk at 2^-6 LSB an update towards the reversal, and the phase goes on moving for a few updates after the decision turns.

The run now ends 12 updates after the reversal (``AFTER_REVERSAL`` in ``tayra/loop.py``), so the window lies about the phase's turn. In the clean-clone run of a1a8c82 the windows drifted 1.40, 1.00 and 2.62 ps at tt, ss and ff.
