Logic
=====

The logic of tayra is synthesisable SystemVerilog in ``rtl/``. The top level ``tayra_logic`` brings the oscillator up from reset, searches the band and the DAC code, closes the integral path of the loop and watches the lock. Everything runs on the 400 MHz reference (``clk``) except a counter of feedback edges, which is clocked by the divider output (``fb``). One reference cycle is one update of the loop.

=================  ==================================================================================
Module             Function
=================  ==================================================================================
tayra_logic        top level
tayra_regs         register block on the bus (see the register reference)
tayra_sequencer    start-up, searches, acquisition, lock, loss of lock and calibration failure
tayra_search       band search and DAC search from counts of feedback edges
tayra_freq_count   feedback edges counted in windows of 64 or 256 reference cycles
tayra_integrator   synchroniser, accumulator with the K_i schedule, delta-sigma modulator
tayra_lock_detect  lock and loss-of-lock windows
=================  ==================================================================================

Ports
-----

==============  =========  ====  ======================================================================
Port            Direction  Bits  Function
==============  =========  ====  ======================================================================
clk             in         1     reference, 400 MHz
rst_n           in         1     reset, active low, asserted asynchronously
fb              in         1     divider output, counted on its falling edge
early           in         1     sampler output, 1 when the feedback edge came before the reference edge
bus_write       in         1     register write strobe
bus_address     in         4     register address
bus_write_data  in         16    register write data
bus_read_data   out        16    register read data, one cycle after the address
bias_enable     out        1     bias block on
pump_enable     out        1     charge pump on (proportional path)
band            out        4     oscillator band, a higher band gives a higher frequency
code            out        10    DAC code, a higher code gives a higher frequency
divide          out        4     divide ratio N, 6 to 10
locked          out        1     lock claimed
lock_lost       out        1     a lock was lost, sticky until cleared through the registers
cal_failed      out        1     a search ended off target
gain_step       out        2     integrator gain step, 0 to 3 for 1, 1/4, 1/16 and 2^-5 LSB an update
==============  =========  ====  ======================================================================

Every output is driven from a register or from logic on registers, and every register has a reset value, so no output is unknown during or after reset.

Clock domains and reset
-----------------------

The feedback counter in ``tayra_freq_count`` is a 12-bit binary counter on the falling edge of ``fb``, with a Gray-coded copy registered on the same edge. In lock and with no extra delay on the feedback path, the falling edge lies half a reference period away from the rising edge of ``clk`` that samples the copy, so the sample is not taken while a bit is moving. A fixed delay near half a period puts the edge on the sampling edge, and the lock detector tolerates the result (see Lock detector). The Gray copy crosses into the reference domain through two flops and is converted back to binary there. The count of a window is the difference of two such samples, taken at the reference edges that open and close the window, so the constant delay of the synchroniser drops out. With the Gray code a sample that meets a moving bit is off by one edge at most, even when the feedback runs faster than the reference during a search.

The sampler output ``early`` is asynchronous to the logic's own flops and is synchronised by two flops in the integrator (latency L = 2) and by another two in the lock detector.

``clk`` and ``fb`` are asynchronous clock groups for timing analysis, and the inputs of the flops ``gray_stage``, ``early_stage`` (both instances) are crossings with no timing requirement. ``rst_n`` resets every flop asynchronously and must be released synchronously to ``clk``. The feedback-domain flops are released at an arbitrary phase of ``fb``, which is harmless because only differences of the count are used.

Sequencer
---------

``tayra_sequencer`` steps through the states below. The state is readable in the STATUS register.

=====  ========  ==========================================================================================
Value  State     Action
=====  ========  ==========================================================================================
0      RESET     everything off, left at the first edge after reset
1      BIAS      ``bias_enable`` asserted, 200 updates (0.5 us) for the bias to settle
2      BAND      band search at code 512, pump disabled
3      DAC       DAC search in the chosen band, pump disabled
4      ACQUIRE   pump enabled, integrator from the searched code at 1 LSB an update, lock windows, time-out
5      LOCK      ``locked`` asserted, windows continue
6      LOST      one update, sets ``lock_lost``, then DAC
7      FAIL      ``cal_failed`` asserted, pump disabled, until a command
8      MANUAL    band and code from the MANUAL register, pump disabled
=====  ========  ==========================================================================================

``bias_enable`` is asserted in every state except RESET. ``pump_enable`` is asserted in ACQUIRE and LOCK. In every other state the integrator is loaded with the search's code (or the manual code) on every cycle and held at step 0 of its gain schedule, so each acquisition starts at K_i of 1 LSB an update. The band changes only in BAND (and follows the MANUAL register in MANUAL), never in ACQUIRE, LOCK or a relock.

The integrator's enable stays low for the first 128 updates after ``pump_enable`` rises. The code therefore holds still while the proportional path pulls the phase in from the search's residual frequency error, and the first update that moves the accumulator is the 129th after the pump is enabled. The searched code itself reaches ``code`` at the edge that enables the pump.

A loss of lock leads through LOST to DAC, so the relock keeps the band, searches the code again and acquires from 1 LSB an update. A calibration command, a change of N or the end of the manual override starts again from BAND. A relock command starts from DAC.

The logic stays in ACQUIRE until lock is claimed or the acquisition times out. The time-out counts the lock windows at gain step 3 that end without a claim (``missed`` from the lock detector). At the sixth such window the sequencer returns to DAC, sets the sticky ``timed_out`` bit in STATUS and acquires again from 1 LSB an update. The count starts from zero at every entry to ACQUIRE. A loop that never reaches gain step 3 (a gain floor below 3) never times out.

Six windows leave room for four failed windows at the slow gain before the two that claim, because a claim needs two passing windows in a row (see Lock detector). A window can fail on the settling that follows the last step-down and, with the counted edge on the sampling edge, on a count of 255 or 257 (the counter delay case of the logic bench at 1249 ps fails two of its first four windows). With the phases of the table below, a lock claimed on the sixth window comes about 8.9 us after reset. That is inside the specification's 10 us with a margin of about two windows for slower settling, and an eighth window would pass the line. A cold start that times out cannot lock within 10 us, since the relock alone takes about 4.6 us.

Timing
^^^^^^

The table gives the time that each state takes, in updates of 2.5 ns, as counted by the closed-loop testbench ``tests/cases/tb_logic.sv`` on a behavioural oscillator with a = 0.157 (``pytest tests/test_rtl.py::test_logic_bench -s``). The search times are fixed by the logic and do not depend on the oscillator.

=================================  =============  ========  ============================
Phase                              Updates        Time, us  Cold start budget, us
=================================  =============  ========  ============================
RESET                              1              0.0025
BIAS (start-up)                    200            0.5       0.5
BAND                               277            0.69      1.0
DAC                                1045           2.61      2.6
ACQUIRE, hold                      128            0.32
ACQUIRE, settling and step-downs   about 350      0.88      1.0 (with the hold)
ACQUIRE, two lock windows          513            1.28      0.7
=================================  =============  ========  ============================

In that run ACQUIRE took 991 updates, and the cold start at N = 8 was locked 2511 updates (6.3 us) after reset was released. At N = 6 the calibration started by the write of N was locked 2343 updates after the write. The DAC search exceeds its budget line by 4 updates (10 ns), the band search is 0.31 us under its line, and the second lock window puts the claim 0.58 us past the lock window's line. The sum stays inside the 10 us of the specification. A search that ends on an end band or end segment takes one more count (69 updates in BAND, 261 in DAC).

Searches
--------

``tayra_search`` counts feedback edges with ``tayra_freq_count`` in windows of 64 reference cycles in the band search and 256 in the DAC search. At the target frequency the feedback runs at the reference frequency, so the target counts are 64 and 256 for every N. A count below the target means the oscillator is too slow. Each trial waits 4 updates after the band or code is set, then counts one window. A trial therefore takes 69 updates in the band search and 261 in the DAC search, including the update in which the count is read.

Band search
^^^^^^^^^^^

The code is held at 512. Four binary steps find the highest band R whose count stays below 64, trying band 8 first and keeping each bit whose trial is too slow. The two bands R and R + 1 then bracket the target, and the one whose count is nearer 64 is chosen (R on a tie). Both counts are known from the binary steps, except when every trial was too fast (R = 0), where band 0 is counted once more, and when every trial was too slow (R = 15), where band 15 is taken.

DAC search
^^^^^^^^^^

The band stays as chosen and the pump is disabled. Four binary steps on ``code[9:6]`` count at the segment boundaries, code 512 first, and keep each bit whose trial is too slow. The result is the segment S whose lower boundary is too slow and whose upper boundary is not, and the final code is its middle, ``{S, 6'b100000}``. The residual frequency error is then at most half a segment plus one count in 256, within the 1.5 % that the acquisition must pull in.

Calibration failure
^^^^^^^^^^^^^^^^^^^

Calibration fails when the DAC search ends at an end of its range with the count still off, which means more than one count beyond the target in the direction that the range cannot follow:

======  =================================  ==========  ===========
Search  Ends at                            Counted at  Fails when
======  =================================  ==========  ===========
DAC     segment 15, every trial too slow   code 1023   count < 255
DAC     segment 0, every trial too fast    code 0      count > 257
======  =================================  ==========  ===========

The band search never fails. When every trial is too slow it ends on band 15, and when every trial is too fast it ends on band 0, and the DAC search then decides. The DAC spans far more than half a band, so a target beyond the end band at mid code can still lie within reach of the DAC's end. At ss and 125 C, 4.0 GHz is above band 15 at mid code (3.84 GHz), and at ff 2.4 GHz is below band 0 (2.76 GHz).

On a failure the sequencer enters FAIL, ``cal_failed`` is asserted and lock is never claimed until a calibration or relock command succeeds.

Integrator
----------

The accumulator of ``tayra_integrator`` has 10 integer and 6 fraction bits. At every enabled update it adds K_i when the synchronised decision is late and subtracts K_i when it is early, so a late feedback edge raises the code. It saturates at 0 and at 1023 + 63/64 and never wraps. A first-order delta-sigma modulator adds the carry of the fraction to the integer part to form ``code``, which moves on the same edge as the accumulator. A load sets the accumulator to ``{preset, 6'b0}`` and clears the modulator's residue.

K_i follows a schedule of four steps:

=========  ===============  =================
gain_step  K_i, LSB/update  K_i, 2^-6 LSB
=========  ===============  =================
0          1                64
1          1/4              16
2          1/16             4
3          2^-5             2
=========  ===============  =================

The schedule starts at step 0 after reset and after ``restart``. At every reversal of the synchronised decision while enabled, it moves down one step, never past ``gain_floor``. A reversal is counted only between two enabled updates after the last restart, and only once both synchroniser flops hold decisions taken after reset, so their reset value (late) never counts against the first real decision. While ``enable`` is low the accumulator and the schedule hold, and the modulator keeps running on the held value. A late decision at the sampler moves the code at the third update after it (L + 1).

Because the phase lags a moving code, the decision reverses only after the code has passed its balance by about K_i (1/a + L + 1) LSB. A walk back at a quarter of the gain would take about 4 (1/a + L + 1) updates at every step. The update that sees a step-down reversal therefore moves by no gain. It sets the accumulator to the midpoint of the last two turning points, ``(turn + accumulator) >> 1`` on the 16-bit values, so the midpoint is truncated to the accumulator's resolution of 2^-6 LSB. The following updates move by the smaller gain. A turning point is the accumulator as it stood at the update that saw a reversal. Before the first reversal the start value takes the place of the older one:

================================  ====================================
Event                             Turning point register (``turn``)
================================  ====================================
reset                             ``{RESET_CODE, 6'b0}``
load                              ``{preset, 6'b0}``
restart, or a counted reversal    accumulator before the update
================================  ====================================

A reversal at the floor moves the accumulator by the gain, like any other update, and still records its turning point. The midpoint lies between two values inside the rails, so it needs no saturation. The modulator's residue is kept at the jump and is cleared only by a load.

Lock detector
-------------

``tayra_lock_detect`` judges windows of 256 updates, which are the 256-cycle windows of the feedback counter. In ACQUIRE a new window is started at every update while the gain step is not 3, so the first window that counts towards a claim starts at the last step-down. From there the windows run back to back. A window in ACQUIRE passes when all of these hold:

* between 96 and 160 of its 256 synchronised decisions are early,
* the code never reads 0 or 1023,
* the gain step is 3 at every update,
* the feedback counter reads exactly 256 edges.

Lock is claimed at the end of the second passing window in a row, so the claim comes 512 updates (1.28 us) after the last step-down at the earliest. A failed window starts the pair again. A window in ACQUIRE that does not claim lock raises ``missed`` for one cycle, which the sequencer counts for its time-out.

The edge count is what separates a locked loop from one that slips slowly with balanced decisions. A loop that slips one feedback edge in 256 updates never passes a window. A loop that slips one edge in 512 updates sweeps its phase through a whole period, so its decisions can stay balanced while its windows read 256 and 257 in turn. One window of 256 would claim lock on it, and two in a row never do.

=================  ===================  =============================================  ==========================================
Window             Early decisions      Edge count rule                                Sum of (count - 256)
=================  ===================  =============================================  ==========================================
ACQUIRE            96 to 160            exactly 256, in two windows in a row           cleared
LOCK               64 to 192            sum of the windows since the claim in -1..+1   kept, cleared only at the next claim
=================  ===================  =============================================  ==========================================

In LOCK the windows continue back to back and are judged on the code and the gain step as before, so a gain step other than 3 also fails a window in LOCK. The decisions are judged against the wider range of 64 to 192 early. At 2^-5 LSB an update the code needs 128 net decisions (early minus late) to follow a frequency step of 4 DAC codes, while the phase error stays inside 0.1 UI. The narrow range allows 64 net decisions a window, so a step whose decisions fall into two windows fails both and declares a healthy loop lost. The wider range allows 128 a window. The claim keeps the narrow range. The edge count is judged on the running sum of (count - 256) over the windows since the claim instead of on each window alone. A window fails on its count when the sum leaves -1 to +1. Two failed windows in a row give a loss of lock, and a passing window in between resets that count.

The rule in LOCK is needed because a count sample taken on a moving feedback edge is off by one edge at most, which is what the Gray code guarantees. When the counted edge lies within the flops' aperture of the sampling edge, as any fixed delay of the feedback path near half a period can place it, the sample at a window boundary can give the edge to either window. One window then reads 255 and the next 257, or the reverse, although no edge was lost, and a rule of exactly 256 in every window would declare a healthy loop lost. The sum over several windows is the difference of two samples, each off by one edge at most, so a locked loop keeps it within -1 to +1 at any sampling phase. A loop that slips one edge a window moves the sum by one a window. In ACQUIRE the same tie can fail a window, which the time-out allows for.

The sum is not restarted after a failed window, because a restart would let a loop that slips one edge a window fail and pass in turn and never be declared lost. Once the sum has left -1 to +1, every window fails until the next claim. The detector therefore keeps the sum in two bits and a flag, and it never wraps. A loop that starts to slip by one edge a window in LOCK is declared lost at the end of the fourth whole window of the slip at the latest. From a sum of 0 with clean samples the loss comes at the end of the third window, and from a sum of +1 with a slip to 255 at the end of the fourth.

A loop that slips more slowly than one edge in 512 updates can show two windows of 256 in a row. Its phase then sweeps a half period in more than 256 updates, so at most one window of such a pair has a decision reversal near its middle and the other is unbalanced. The pair is judged on its decisions as well as its counts for that reason. Should such a loop claim lock, the running sum loses it at its second slip after the claim.

Verification
------------

The Icarus testbenches below run under pytest (``tests/test_rtl.py``, ``tests/test_integrator.py``, ``tests/test_integrator_cosim.py``, ``tests/test_reset_test.py``). Each prints one verdict line that the test parses.

==========================  ===========================================================================================
Testbench                   Checks
==========================  ===========================================================================================
tb_integrator               sign and latency of a decision, no reversal on the reset value, a step-down from a known limit cycle to its midpoint, schedule to every floor, restart, hold, rails, slow-gain mean
tb_freq_count               exact counts at 11 feedback phases, one with the falling edge on the sampling edge, and at 0.5x to 2x the reference
tb_search                   166 targets from below band 0 to above band 15, chosen band nearest the target, residual within 1.5 %, failures at both ends of both searches, the DAC tolerance one count either side
tb_lock_detect              lock with 96, 128 and 160 early at the end of the second window and not the first, no lock with 95 or 161 early or with 250, 255 or 257 edges, slow gain only, rails, loss after two failed windows, loss within four windows of 257 edges, no loss in lock with 64 or 192 early and loss with 63 or 193. A second detector fed with window counts: no claim on 255, 257 or the two in turn, nor on 256 alternating with 255 or 257 (both orders), nor on slips of one edge in 512, 768 and 1024 updates with the decisions of the phase's sweep at 8 start points, no failed window in lock on 256 or on 255 and 257 in turn (both orders), loss after 3 windows of 255 or 257 from a sum of 0 and after 4 from the far end, the sum kept through a window failed on its decisions and cleared at the next claim
tb_lock_detect_slow_slip    256, 256 and 257 in turn with 128 early in every window, which must never claim. It claims, and is kept as an expected failure (see Lock detector)
tb_sequencer                time-out at the sixth missed window and not before, a claim on the last window, the time-out's path to DAC with the integrator restarted, ``missed`` ignored in LOCK, the count cleared at every acquisition
tb_logic                    cold start, hold of 128 updates, loss and relock on a 3 % step, N = 6, manual override, failure with the oscillator 0.4x and 3x
tb_reset                    every output bit during reset and four cycles after it (``tayra.reset_test``)
==========================  ===========================================================================================

``tayra.reset_test.run(folder)`` compiles ``tb_reset`` with the RTL and returns the number of unknown output bits. It raises on a failed compile, a failed run or a report line it cannot read. The same test runs on the netlist that Yosys writes after ``synth``, together with a check that the netlist has no latches (``test_synthesis_clean_and_reset_known``).

The integrator also runs inside ngspice through ``d_cosim``. ``tayra.integrator.cosim_lines`` ties ``enable`` high by default, ``restart`` low and ``gain_floor`` to 3, and can bridge ``gain_step`` out to two analog nodes.
