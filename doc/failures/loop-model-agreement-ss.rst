Model agreement at ss
=====================

In the loop run at ``ss_0p665v_125c`` (commit 8bdf159, a = 0.153, d = 0.158, 1.43 MHz a code), the transistor loop's phase fell from the 50.1 ps step more slowly than the model's, by 0.4 ps in the first update and by about 0.8 ps in every update after it, while the code rose at 1 LSB an update in both. At the 14th compared update the difference was 10.9 ps, so ``step_error_pct`` read 21.7 against the specification's 20. After the first step-down the two sequences crossed, and over the rest of the run they differed by 7.0 ps at most, where the decisions had parted.

A steady difference of 0.8 ps an update is what a frequency offset of about 1 MHz at the start code gives, less than one DAC step, or a proportional gain about 10 % below the one that the proportional run measured. Neither was checked, and the miss stands.
