Design review
=============

The plan was reviewed before design work began, by reviews that had only the requirements and the plan and worked concrete cases through it. Each finding below was fixed in the plan, and the table names the test or run that covers it. Where that test or run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The accumulator subtracted K_i on a late decision, so a late loop lowered the code and ran it to 0 within about 500 updates.
     - blocks every lock row
     - A late decision adds K_i after the two synchroniser cycles. A higher code gives a higher frequency, and the sampler's q is read as early.
     - ``tests/test_integrator.py`` (a held late input raises the code within three updates, an early one lowers it). The loop bench prints the code's movement against the sampler's decisions. The cocotb case does not exist yet.
   * - DR-2
     - With K_i of 1 LSB in lock, the bang-bang limit cycle was 37 to 48 ps peak to peak with a 13 MHz tone.
     - puts jitter, spur and lock at risk
     - Six fraction bits and a first-order delta-sigma to the DAC, K_i of 1 LSB in acquisition and 2^-5 LSB in lock.
     - The integrator RTL has both gains and the modulator. The model bench that prints the limit cycle and its tone does not exist yet.
   * - DR-3
     - A loop gain set by 1/(R C_s) moved from 0.119 at ss to 0.217 at ff.
     - puts jitter at risk
     - Pump current from a switched-capacitor reference matched to C_s.
     - Not built. The first-cut pump current comes from the bias resistor, and the loop bench's preset runs measured a = 0.076 at ss, 0.137 at tt and 0.212 at ff (schematic, ``signoff run``), the spread that this finding predicts. Listed in ``signoff/pending``.
   * - DR-4
     - A self-biased reference drifted 45 to 71 % in frequency over temperature, and the DAC hit its rail early in the ramp.
     - blocks the ramp rows
     - Bias from a PTAT plus CTAT sum through one resistor kind.
     - ``circuits/bias.sp`` has that form and a start-up path. Its drift is given in ``doc/blocks.rst`` from scratch runs at -40 and 125 C. The range bench with the fixed-code drift row does not exist yet.
   * - DR-5
     - The duty budget lines added to +-3.5 % against the +-3 % row.
     - puts duty at risk
     - Lines of 0.75, 0.75 and 1.25 %, with the buffer's first stage sized for a 3-sigma trip offset near 15 mV.
     - The duty bench with seeds does not exist yet.
   * - DR-6
     - The band search left up to 5.6 % frequency error, beyond the pull-in range at ss, and an idealised model claimed lock.
     - puts cold start at risk
     - A four-step DAC search after the band search, and a model with the PFD range, the proportional clip and the sampler's window.
     - Not built (logic and model). Listed in ``signoff/pending``.
   * - DR-7
     - Near pull-in the decisions stay balanced and the code stays off its rails, so lock was declared on a slipping loop.
     - puts cold start and relock at risk
     - A lock window must also count exactly 256 feedback edges.
     - Not built (logic). Listed in ``signoff/pending``.
   * - DR-8
     - Temperature ramps in a bare model could not change band, so that row could not fail.
     - the ramp row could not fail
     - Ramps run with the RTL through cocotb, and the tuning is taken at -40, 25 and 125 C.
     - Not built (model). Listed in ``signoff/pending``.
   * - DR-9
     - The whole transistor loop at 1 ps steps could take 14 to 74 minutes a corner.
     - puts every loop row at risk
     - A deck near 400 devices, a preset that includes e_pfd, a fixed update count, a 20 ns slice timed first, and the two-run form where a corner would pass 30 minutes.
     - ``python -m tayra.loop --slice`` timed a 20 ns slice at tt at 216 s, which projected 13.8 minutes for the loop run. In two whole sign-off runs the tt corner took 26 and 21 minutes, above the 20-minute budget and below 30. At ss the measured a needs a 131 ns run, which does not fit in 30 minutes, and the two-run form that replaces it is not built. The figures are in ``doc/loop.rst``.
   * - DR-10
     - Current noise of the base source, DAC and control diode came to 2.4 ps at ss, and the sum reached the 4 ps row.
     - puts jitter at risk
     - I_ctl of 0.4 to 0.8 mA from long-channel sources, and the jitter budget re-allocated.
     - The jitter bench does not exist yet.
   * - DR-11
     - With +15 % passives the top band fell to about 4.1 GHz at ss and near 3.2 GHz at the slow and cold crossing.
     - puts range at risk
     - A typical span of at least 1.7 to 5.7 GHz, and a current clamp below the divider's limit.
     - The oscillator bench prints the band ends at tt. The range bench at every corner and the crossings do not exist yet.

Second review
-------------

A second reading of the plan gave four more cases. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR-1
     - In acquisition the sampler can read early while the PFD pumps up, so the code falls, the loop slips, and each slip starts slower until the code reaches 0.
     - puts cold start at risk
     - Hold the accumulator for the first 128 updates after the pump is enabled, require a proportional range of at least +-2.5 % of f, and sweep the start phase in the cold-start bench.
     - Not built (sequencer and model). The loop bench prints the proportional path's linear range as ``prop_linear_ps``, which was 400 ps, the largest error tried, at every corner. At tt that is 2.2 % of f (a = 0.137), short of 2.5 %, and a wider sweep has not been run. Listed in ``signoff/pending``.
   * - SR-2
     - The feedback edge counter is sampled where feedback and reference edges coincide, so a window reads 255, 256 or 257 and lock is lost on a healthy loop.
     - puts lock detection at risk
     - Count on the feedback's falling edge, half a reference period from the sampling edge, with a logic-bench case that sweeps the counter's delay.
     - Not built (logic). Listed in ``signoff/pending``.
   * - SR-3
     - A transistor run of about 40 updates is too short for the integral path to show its sign or the flop's offset, and the sampler's output was named late though q is high when the feedback is early.
     - hides a sign error
     - q = 1 is defined as early, and the integrator's input is named ``early``. Starting at the fast gain and waiting for reversals is still open.
     - The naming is in ``doc/block_interfaces.rst`` and ``rtl/tayra_integrator.sv``. The loop run at the fast gain does not exist yet, listed in ``signoff/pending``.
   * - SR-4
     - Lock claimed at the fast integral gain leaves the code up to 8 LSB off, and the phase then settles outside +-31 ps.
     - puts the lock flag at risk
     - Switch to the slow gain before the lock window, and claim lock only after a balanced window at that gain.
     - Not built (lock detector). Listed in ``signoff/pending``.
