Duty: control current read too soon after a code step
======================================================

A first form of the duty bench read the control current at codes 0, 512 and 1023 from one run of the oscillator on its own bias and DAC, with the code stepped through kit buffers every 0.8 ns and the current averaged over the last 0.5 ns of each step. At tt on the resized oscillator it read 0.642 mA at mid code, where a run started at mid code read 0.598 mA. After each step the control current overshot and was still falling 0.8 ns later, so the reading was 7 % high, and every point would have been set about 7 % above its target.

The bench now makes one short run for each of the three codes, each from its own operating point, and averages the current from 0.3 to 0.6 ns, where it stays within 0.1 %.
