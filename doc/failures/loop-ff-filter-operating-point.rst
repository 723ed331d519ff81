Loop deck at ff without an operating point after the gate filters
=================================================================

In the clean-clone sign-off of commit 833be41 the loop bench at ``ff_0p735v_m40c`` stopped in its ``free`` run with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping all failed. The same deck converged when the three gate-filter resistors of the control mirrors (``rbasef``, ``rdacf`` and ``rtailf``) were set to 1 Ohm, so the 100 kOhm and 200 kOhm gate resistors left Newton without a path at ff, although they carry no dc current.

The loop bench's decks now run with ``itl1=5000`` and ``itl6=200``, and with them the same free deck, rerun with ngspice alone in a copy of the sign-off's folder, reached dynamic gmin stepping's end and its stop time. The whole ff loop bench was not rerun through the sign-off after this change.

The next ff loop bench (``signoff sim ... loop --corner ff_0p735v_m40c``, after commit bf4293e) passed its free and start runs and then stopped in the closed-loop deck at 77.7 ns with "Timestep too small; timestep = 5e-24", 30 ps after the 28th reference edge, while the sampler's output fell and had overshot the supply by 23 mV. The same deck, cut at 82 ns and rerun with ngspice alone, stopped at the same point with trapezoidal integration and passed it with ``method=gear``. The loop bench's decks now use gear integration at every corner.
