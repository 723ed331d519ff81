Model agreement at ss
=====================

In the loop run at ``ss_0p665v_125c`` (commit 833be41, trapezoidal integration, a = 0.153, d = 0.158, 1.43 MHz a code), the transistor loop's phase fell from the 50.1 ps step more slowly than the model's, by 0.2 ps in the first update and by about 0.8 ps more in every update after it, while the code rose at 1 LSB an update in both. At update 14 the difference was 10.7 ps, so ``step_error_pct`` read 21.4 against the specification's 20.

The cause was the model's tuning. The circuit's own tuning during the step, read from its frequency in each update with the measured proportional part taken off, lay 1.1 MHz below the model's at code 494 and 3.4 MHz below at code 507. It rose by 1.24 MHz a code against the model's 1.43. The proportional gain fitted to the same run's later updates was 1.93e17 Hz/s, as the proportional run had measured, so a low gain was ruled out.

Two extractions of the preset give the error. The slope is the chord from code 256 to 512, which holds the DAC's carry steps into the coarse group that the step's codes do not cross, and it is 15 to 20 % steeper than the tuning over the step at ss and tt. The level is the code run's reading of the preset code, which lies 0.5 to 3.1 MHz from the loop's own tuning at that code, with a sign that changes between corners and integration methods.

Since commit 0bcbeed the decks use gear integration, and the sign-off reads 8.8 % at ss, 33.4 % at tt and 27.2 % at ff. At tt and ff the loop's tuning lies 2 to 5 MHz above the model's. A slope read between the start code and the preset code would give 2.2 % at ss and about 39 % at tt, so it was not adopted. The miss has moved to tt and ff and stays open. A copy of the core deck with the code held at the start code and the pump off read the level within 1.6 MHz of the loop's at all three corners, and with the chord kept that level gives 7.4 % at ss, 9.2 % at tt and 5.1 % at ff on the sign-off's traces. The bench does not make that run yet. The attempts are in ``doc/attempts/model_agreement.rst``.
