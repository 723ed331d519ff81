Control current carries the bias core's noise
=============================================

The jitter estimate puts almost all of the jitter in the control current. The bench's run at ``ss_0p665v_125c`` at commit 5e4f4d6 (``signoff sim signoff/tayra.toml jitter --corner ss_0p665v_125c``, schematic through the model) gave ``jitter_control_ps`` 25.2 against 1.07 ps for the ring, where the budget's line for the control current is 1.5 ps. Earlier runs on the circuits of the working tree, while the oscillator and the pump reference were being finished, gave 32.2 ps at ss and 25.0 ps at ``tt_0p70v_25c``.

Referred to a current into ``ctl``, the noise in that run was 1.85e-10 A/sqrt(Hz) at 10 MHz and 1.89e-10 at 1 MHz, on a control current of 466 uA. With the oscillator's gain of 6.6 GHz/mA that is white frequency noise of 1.2 kHz/sqrt(Hz), which the loop removes only below its bandwidth of about 10 MHz at a = 0.157. The bias took 96 % of it: ``nptp2``, ``rptat``, ``nptn1``, ``nptn2``, ``nctp2``, ``nptp1`` and ``rctat`` of the PTAT and CTAT core, in that order. The core runs at about 2 uA a branch. Its outputs copy it ten times into ``i_base``, and the oscillator's base mirror copies that about seven times into ``ctl``, while ``i_dac`` and ``i_gm`` carry the same noise into ``ctl`` through the DAC and the transconductor. A mirror keeps the relative noise of its input, so the control current carries the relative noise of a 2 uA branch, about 4e-7 per sqrt(Hz), which is the shot-noise level of that branch.

The fix was made in the receiving mirrors rather than in the core. RC low-pass filters on the gate lines of the oscillator's base mirror (100 kOhm and 40 pF), the DAC's unit sources and the transconductor's tails (200 kOhm and 10 pF each) carry no dc current, so they leave every operating point as it was. With them the estimate at ss fell to 4.56 ps, with 4.31 ps in the control group, which the ring's leg devices now lead. The two attempts and what remains are recorded in ``doc/attempts/jitter.rst``. The filters slow the control current's settling after the bias is enabled to a few microseconds, and a start-up bypass for them is not built.
