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
tayra_freq_count   feedback edges counted in windows of 64 or 256 reference cycles, and per update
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
locked          out        1     lock claimed and held
tracking        out        1     locked with the integrator geared up above its final gain step
lock_lost       out        1     a lock was lost, sticky until cleared through the registers
cal_failed      out        1     a search ended off target
gain_step       out        3     integrator gain step, 0 to 4 for 1, 1/4, 1/16, 2^-5 and 2^-6 LSB an update
==============  =========  ====  ======================================================================

Every output is driven from a register or from logic on registers, and every register has a reset value, so no output is unknown during or after reset.

Clock domains and reset
-----------------------

The feedback counter in ``tayra_freq_count`` is a 12-bit binary counter on the falling edge of ``fb``, with a Gray-coded copy registered on the same edge. In lock and with no extra delay on the feedback path, the falling edge lies half a reference period away from the rising edge of ``clk`` that samples the copy, so the sample is not taken while a bit is moving. A fixed delay near half a period puts the edge on the sampling edge, where the slip guard and the lock detector take the moving count for slips (see Integrator and Lock detector), so the delay from the core's ``fb_out`` to the counter must stay below 0.8 ns. The Gray copy crosses into the reference domain through two flops and is converted back to binary there. The count of a window is the difference of two such samples, taken at the reference edges that open and close the window, so the constant delay of the synchroniser drops out. With the Gray code a sample that meets a moving bit is off by one edge at most, even when the feedback runs faster than the reference during a search.

The sampler output ``early`` is synchronised by two flops in the integrator (latency L = 2) and by another two in the lock detector.

The counter also gives ``regular`` to the integrator. It is registered, and asserted in an update after one in which the synchronised count rose by exactly one edge since the last reference edge, which is every update of a loop that does not slip. A missing or an extra falling edge deasserts it for one update, four reference edges after the update that held the edge. The integrator sees the decision of that update one edge earlier, at the third edge. The register keeps the Gray decoding and the subtraction out of the integrator's path to the code, which missed timing at the slow corner by 0.43 ns without it.

``clk`` and ``fb`` are asynchronous clocks, and the timing constraints of the flow (Logic flow reference, Constraints) treat their crossings as follows:

=================================  ======================================================================================
Crossing                           Constraint
=================================  ======================================================================================
``fb_gray`` to ``gray_stage``      at most one feedback period (770 ps) from ``fb`` to ``clk``, clock latency ignored,
                                   with no hold check, so the bits of one sample are never more than one edge apart
``early`` to ``early_stage``       input against ``clk``, 150 ps at most and 20 ps at least after the edge (the
                                   sampler's clock-to-output)
``clk`` to ``fb``                  false path, since only the reset is released from ``clk`` into the feedback domain
=================================  ======================================================================================

The sampler's flop takes the feedback edge at the loop's balance, where it can resolve late, so ``early`` still passes through the synchronisers.

``rst_n`` resets every flop asynchronously and must be released synchronously to ``clk``. The feedback-domain flops are released at an arbitrary phase of ``fb``, which is harmless because only differences of the count are used.

Sequencer
---------

``tayra_sequencer`` steps through the states below. The state is readable in the STATUS register.

=====  ========  ==========================================================================================
Value  State     Action
=====  ========  ==========================================================================================
0      RESET     everything off, left at the first edge after reset
1      BIAS      ``bias_enable`` asserted, 200 updates (0.5 us), shorter than the bias's settling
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

A loss of lock leads through LOST to DAC, so the relock keeps the band, searches the code again and acquires from 1 LSB an update. A calibration command, a change of N or the end of the manual override starts again from BAND. A relock command starts from DAC, except during the band search, which it starts again because no band has been chosen yet.

The logic stays in ACQUIRE until lock is claimed or the acquisition times out. The time-out comes at the 1536th update (six windows of 256) after the end of the hold if no lock was claimed by then, whatever the gain step. A claim in that update wins. At the time-out the sequencer sets the sticky ``timed_out`` bit in STATUS and returns to DAC, so the next acquisition starts again from a searched code at 1 LSB an update. The count of updates starts from zero at every entry to ACQUIRE.

The time-outs in a row are counted, and the third fails calibration: the sequencer enters FAIL instead of DAC and asserts ``cal_failed``. A lock claim, a band search (a calibration command, a change of N or the end of the manual override) or the entry into FAIL clears the count, and a relock command does not, so a relock out of FAIL gets three acquisitions again. A gain floor below 4 never lets the logic claim lock, so it ends in FAIL after three acquisitions.

Six windows leave room for three failed windows before the two passing windows in a row that a claim needs (see Lock detector), because the windows start at the last step-down, which the cold start of the table below reaches 77 updates after the hold. A window can fail on the settling that follows the last step-down and, with the counted edge on the sampling edge, on a count of 255 or 257. A claim on the last window that fits comes 3014 updates (7.5 us) after reset. A cold start that times out cannot lock within 10 us, since the time-out itself comes 8.0 us after reset.

Timing
^^^^^^

The table gives the time that each state takes, in updates of 2.5 ns, as counted by the closed-loop testbench ``tests/cases/tb_logic.sv`` on a behavioural oscillator with a = 0.157 (``pytest tests/test_rtl.py::test_logic_bench -s``). The search times are fixed by the logic and do not depend on the oscillator.

=================================  =============  ========  ============================
Phase                              Updates        Time, us  Cold start budget, us
=================================  =============  ========  ============================
RESET                              1              0.0025
BIAS (start-up)                    200            0.5       0.5
BAND                               277            0.69      1.0
DAC                                1051           2.63      2.6
ACQUIRE, hold                      128            0.32
ACQUIRE, settling and step-downs   77             0.19      1.0 (with the hold)
ACQUIRE, lock windows              512            1.28      0.7
=================================  =============  ========  ============================

In that run ACQUIRE took 717 updates, and the cold start at N = 8 was locked 2242 updates (5.61 us) after reset was released, at the end of the second window after the last step-down. At N = 6 the band search, the DAC search and the acquisition of the calibration started by the write of N took 2071 updates. The DAC search exceeds its budget line by 11 updates (28 ns), the band search is 0.31 us under its line, and the lock windows put the claim 0.58 us past their line. The sum stays inside the 10 us of the specification. A search that ends on an end band or end segment takes one more count (69 updates in BAND, 261 in DAC).

Searches
--------

``tayra_search`` counts feedback edges with ``tayra_freq_count`` in windows of 64 reference cycles in the band search and 256 in the DAC search. At the target frequency the feedback runs at the reference frequency, so the target counts are 64 and 256 for every N. A count below the target means the oscillator is too slow. Each trial waits 4 updates after the band or code is set, then counts one window. A trial therefore takes 69 updates in the band search and 261 in the DAC search, including the update in which the count is read. The DAC search ends with a division of 6 cycles, so it takes 1050 updates, or 1311 with the count at an end code.

Band search
^^^^^^^^^^^

The code is held at 512. Four binary steps find the highest band R whose count stays below 64, trying band 8 first and keeping each bit whose trial is too slow. The two bands R and R + 1 then bracket the target, and the one whose count is nearer 64 is chosen (R on a tie). Both counts are known from the binary steps, except when every trial was too fast (R = 0), where band 0 is counted once more, and when every trial was too slow (R = 15), where band 15 is taken.

DAC search
^^^^^^^^^^

The band stays as chosen and the pump is disabled. Four binary steps on ``code[9:6]`` count at the segment boundaries, code 512 first, and keep each bit whose trial is too slow. The result is the segment S whose lower boundary is too slow and whose upper boundary is not. The counts at both boundaries are known from the binary steps, and the final code is interpolated between them:

``code = 64 S + floor(64 (256 - c_low) / (c_high - c_low))``

where c_low is the count at code 64 S and c_high the count at code 64 (S + 1). The quotient is formed by a restoring division, one bit a cycle over 6 cycles (phase DIVIDE), and is kept inside the segment, so a c_high of exactly 256 gives 64 S + 63. The end segments take one more count at the end code, which is then the segment's other boundary:

=====================================  ===================  =================  =================
Case                                   Extra count at       c_low              c_high
=====================================  ===================  =================  =================
1 <= S <= 14                           none                 code 64 S          code 64 (S + 1)
S = 15, every trial too slow           code 1023            code 960           code 1023
S = 0, every trial too fast            code 0               code 0             code 64
=====================================  ===================  =================  =================

A count of exactly 256 at code 0 gives a quotient of 0 and the code 0. The frequency error after the search is within one count in 256 on a DAC that is linear over the segment, well inside the 1.5 % that the acquisition must pull in.

Calibration failure
^^^^^^^^^^^^^^^^^^^

Calibration fails when the DAC search ends at an end of its range with the count on the side of the target that the range cannot reach. There is no tolerance, so one count off fails:

======  =================================  ==========  ===========
Search  Ends at                            Counted at  Fails when
======  =================================  ==========  ===========
DAC     segment 15, every trial too slow   code 1023   count < 256
DAC     segment 0, every trial too fast    code 0      count > 256
======  =================================  ==========  ===========

The code is then left at the end code.

The band search never fails. When every trial is too slow it ends on band 15, and when every trial is too fast it ends on band 0, and the DAC search then decides. The DAC spans far more than half a band, so a target beyond the end band at mid code can still lie within reach of the DAC's end. At ss and 125 C, 4.0 GHz is above band 15 at mid code (3.84 GHz), and at ff 2.4 GHz is below band 0 (2.76 GHz).

On a failure the sequencer enters FAIL, ``cal_failed`` is asserted and lock is never claimed until a calibration or relock command succeeds.

Integrator
----------

The accumulator of ``tayra_integrator`` has 10 integer and 6 fraction bits. At every enabled update it adds K_i when the synchronised decision is late and subtracts K_i when it is early, so a late feedback edge raises the code. It saturates at 0 and at 1023 + 63/64 and never wraps. A first-order delta-sigma modulator adds the carry of the fraction to the integer part to form ``code``, which moves on the same edge as the accumulator. A load sets the accumulator to ``{preset, 6'b0}`` and clears the modulator's residue.

K_i follows a schedule of five steps:

=========  ===============  =================
gain_step  K_i, LSB/update  K_i, 2^-6 LSB
=========  ===============  =================
0          1                64
1          1/4              16
2          1/16             4
3          2^-5             2
4          2^-6             1
=========  ===============  =================

The schedule starts at step 0 after reset and after ``restart``. At every counted reversal of the synchronised decision while enabled, it moves down one step at the next update, never past ``gain_floor``. A reversal is seen only between two enabled updates after the last restart, and only once both synchroniser flops hold decisions taken after reset, so their reset value (late) never counts against the first real decision. While ``enable`` is low the accumulator and the schedule hold, and the modulator keeps running on the held value. A late decision at the sampler moves the code at the third update after it (L + 1). Step 4 is the final step, at which lock is claimed.

A slip turns the decision twice without the code having passed its balance, once where the feedback's falling edge crosses the sampling edge, which the count shows, and again where the PFD wraps, which it does not. A reversal is therefore counted only when ``regular`` was asserted at the update that sees it and at the 63 updates before, and of the reversals after an update without ``regular``, the first that the guard lets through is skipped, however late it comes. A counter of quiet updates is cleared by every update without ``regular`` and counts up to 63, and its reset value is full, so the first reversal after reset counts. The register ``skip`` is set by every update without ``regular`` and by every reversal that the quiet counter blocks. It is cleared at every reversal that the quiet counter passes, and that reversal is skipped if ``skip`` was set, so two blocked reversals in one slip block only one more. ``restart`` clears ``skip`` and leaves the quiet counter as it is. An irregular count while ``enable`` is low and ``restart`` is not, as in the hold after the pump is enabled, sets ``skip``. A reversal that is not counted moves the accumulator by the present gain like any other update, records no turning point and keeps the gain step.

``regular`` is registered, because the combinational count missed setup at the slow corner. It shows a slow slip in the update that sees the decision the slip turned and a sudden phase hit one update later. Where the sampler's offset lets the decision turn first, it shows the slip later by the updates that the phase takes to cross that offset. A counted reversal therefore sets ``pending`` and holds the accumulator in ``turn_new``, and moves the accumulator by the present gain like any other update. The step-down is taken at the next update, and only if ``regular`` and ``enable`` are still asserted there. Otherwise the reversal is dropped with its turning point, the cleared quiet counter blocks the reversals of the next 64 updates, and ``skip`` skips the one after them, which is the slip's other turn.

The guard's reach is one update of decision lead. A slip whose decision turns at most one update before its count shows it steps nothing down, and one whose decision leads by two updates or more steps the gain down once, at the reversal that the next update confirms. The lead is the skew between the sampler's view of the falling edge and the count's view of it, divided by the phase's drift in one update, which is 9.8 ps at one slip in 256 updates. The sampler's offset of 1.5 to 3.5 ps that the model bench measures therefore stays within the reach there, while an offset of 25 ps leads by two or three updates in one direction of the slip (logic bench cases ``slip_guard`` and ``slip_guard_wide``, Logic bench reference).

The flow bounds the Gray copy's crossing to one feedback period (770 ps), which is less than one update. For an edge that moves by a period at once, as in a phase hit, the count therefore lags the decision by one update at most, within the reach. For a slow slip the bound keeps nothing within the reach, since every 9.8 ps of skew at one slip in 256 updates is one update of lead. In the routed logic of a flow bench run on this RTL (``python3 -m tayra.flow_bench`` on 2 cores, routed netlist with the flow's extracted parasitics, read with OpenSTA's ``report_checks`` and ``report_clock_latency`` at each Liberty), a falling edge at ``fb`` reaches the samples of ``gray_stage`` only when it comes about 50 to 95 ps before the rising edge at ``clk`` at the slow Liberty, and about 10 to 35 ps before it at the fast Liberty. At the slow Liberty that is the feedback clock's latency to the counter (89 to 105 ps), the Gray copy's path (105 to 133 ps) and the setup time (26 to 27 ps), less the reference clock's latency to ``gray_stage`` (172 ps). That is 1 to 10 updates of lead at one slip in 256 updates, before the sampler's offset and the reference's own skew between the sampler and ``clk`` are added, in the direction where the feedback runs fast. ``slip_guard_wide`` shows that a counted edge 70 ps late steps the gain down once a slip in that direction.

Because the phase lags a moving code, the decision reverses only after the code has passed its balance by about K_i (1/a + L + 1) LSB. A walk back at a quarter of the gain would take about 4 (1/a + L + 1) updates at every step. The update that takes a step-down therefore moves by no gain when an older turning point is held. It sets the accumulator to the midpoint of the last two turning points, ``(turn + turn_new) >> 1`` on the 16-bit values, so the midpoint is truncated to the accumulator's resolution of 2^-6 LSB. The following updates move by the smaller gain. The first step-down after a restart, a load or a gear-up has no older turning point, and it moves the accumulator by the new gain in the direction of the new decision. The step-down to step 4 does the same, because its own turning point lies nearer the balance than the midpoint with one reached at four times its gain. A turning point is the accumulator as it stood at the update that saw a counted reversal, and it moves into ``turn`` at the step-down that confirms it:

================================  ==================================  =====================================================
Event                             Turning point register (``turn``)   Next step-down
================================  ==================================  =====================================================
reset                             ``{RESET_CODE, 6'b0}``              by the new gain
load                              ``{preset, 6'b0}``                  by the new gain
restart, or a gear-up             kept                                by the new gain
confirmed reversal                ``turn_new``                        to the midpoint, or by the new gain at the step to 4
================================  ==================================  =====================================================

A confirmed reversal at the floor moves the accumulator by the gain, like any other update, and still records its turning point. The midpoint lies between two values inside the rails, so it needs no saturation. The modulator's residue is kept at the jump and is cleared only by a load.

A frequency step that the proportional path holds leaves the decisions on one side for as long as the code takes to follow at the slow gain. A counter of one-sided decisions therefore gears the schedule up. It counts the synchronised decisions equal to the one before, from 1 at each reversal (counted or not), and is cleared by ``restart``. When the decision of an update makes a run of GEAR_RUN (parameter, 256) at step 3 or 4, that update moves to step 2 (1/16 LSB) and by its gain, and the next counted reversals step down again. A floor of 2 or below is never geared up. GEAR_RUN lies above the longest one-sided run of a locked loop in the loop model (175 decisions at ss on the temperature ramp).

Lock detector
-------------

``tayra_lock_detect`` judges windows of 256 updates, which are the 256-cycle windows of the feedback counter. In ACQUIRE a new window is started at every update while the gain step is not 4, so the first window that counts towards a claim starts at the last step-down. From there the windows run back to back. A window in ACQUIRE passes when all of these hold:

* between 96 and 160 of its 256 synchronised decisions are early,
* the code never reads 0 or 1023,
* the gain step is 4 at every update,
* the feedback counter reads exactly 256 edges.

Lock is claimed at the end of the second passing window in a row, so the claim comes 512 updates (1.28 us) after the last step-down at the earliest. A failed window starts the pair again. The update at a window's end already belongs to the next window.

The edge count is what separates a locked loop from one that slips slowly with balanced decisions. A loop that slips one feedback edge in 256 updates never passes a window. A loop that slips one edge in 512 updates sweeps its phase through a whole period, so its decisions can stay balanced while its windows read 256 and 257 in turn. One window of 256 would claim lock on it, and two in a row never do.

In LOCK the windows continue back to back. The edge count is judged on the running sum of (count - 256) over the windows since the claim instead of on each window alone. A window whose updates were all at gain step 4 needs that sum to be exactly 0 and is judged on its decisions against the wider range of 64 to 192 early. A window in which any update had the gain above its final step (a tracked window, the integrator geared up after a frequency step) needs the sum within -1 to +1 and is not judged on its decisions, since the decisions stay one-sided while the code follows the step. It also fails on gain step 0 at any update. Two failed windows in a row give a loss of lock, and a passing window in between resets that count.

=================  ===================  =============================================  ==========================================
Window             Early decisions      Edge count rule                                Sum of (count - 256)
=================  ===================  =============================================  ==========================================
ACQUIRE            96 to 160            exactly 256, in two windows in a row           cleared
LOCK, step 4       64 to 192            sum of the windows since the claim exactly 0   kept, cleared only at the next claim
LOCK, tracked      not judged           sum of the windows since the claim in -1..+1   kept, cleared only at the next claim
=================  ===================  =============================================  ==========================================

Every window in LOCK also fails on a code of 0 or 1023. At 2^-6 LSB an update the code needs 256 net decisions (early minus late) to follow a frequency step of 4 DAC codes, while the phase error stays inside 0.1 UI. The narrow range allows 64 net decisions a window, so a step whose decisions fall into two windows fails both and declares a healthy loop lost. The wider range allows 128 a window, and a longer run gears the integrator up, which makes its windows tracked. The claim keeps the narrow range.

At the final step one real cycle slip, a feedback edge lost or gained as in a phase hit of more than a period, leaves the sum at -1 or +1. It fails the window that holds it and the next, so lock is lost at the end of the second window. The logic bench's ``phase_hit_in_lock`` case (a 2.9 ns hit in lock) reads ``lock_lost`` 512 updates after the hit and relocks from the DAC search.

A count sample taken on a moving feedback edge is off by one edge at most, which is what the Gray code guarantees. When the counted edge lies within the flops' aperture of the sampling edge, as a fixed delay of the feedback path near half a period can place it, the sample at a window boundary can give the edge to either window. One window then reads 255 and the next 257, or the reverse, although no edge was lost. At the final step such a tie cannot be told from a slip. Where the next boundary gives the edge back, the windows fail one in two and lock is kept, and where two boundaries in a row keep it from the same window, lock is lost. The counted edge must therefore stay clear of the sampling edge, which it does by half a period at the loop's balance while the delay from the core's ``fb_out`` to the counter stays below 0.8 ns. A tracked window keeps the band of -1 to +1, because the sum over several windows is the difference of two samples, each off by one edge at most, so a locked loop keeps it in that band at any sampling phase. In ACQUIRE the same tie can fail a window, which the time-out allows for.

The sum is not restarted after a failed window, because a restart would let a loop that slips one edge a window fail and pass in turn and never be declared lost. Once the sum has left -1 to +1, every window fails until the next claim. The detector therefore keeps the sum in two bits and a flag, and it never wraps. At the final step a loop that starts to slip by one edge a window is declared lost at the end of the second window of the slip from a sum of 0, and at the end of the third from a sum on the other side of 0, whose first window of the slip passes at 0. In tracked windows the loss comes at the end of the third window from a sum of 0 and of the fourth from the far end of the band.

A loop that slips more slowly than one edge in 512 updates can show two windows of 256 in a row. Its phase then sweeps a half period in more than 256 updates, so at most one window of such a pair has a decision reversal near its middle and the other is unbalanced. The pair is judged on its decisions as well as its counts for that reason. Should such a loop claim lock, the running sum loses it at the end of the second window from its first slip after the claim.

``tracking`` is ``locked`` with the gain step above 4, which the integrator reaches by a gear-up in lock, 256 one-sided decisions after a disturbance that the proportional path holds, or through a gain floor below 4. While it is asserted the windows are tracked, and ``locked`` does not bound the phase error. The logic bench's ``sp1_frequency_step`` case (a 1 % step, 32 MHz at 3.2 GHz, on the tt plant) reads ``tracking`` on the pin for 297 updates from update 258 after the step, with a phase error of up to 122 ps. Before the gear-up, for the first 258 updates after the step, ``locked`` is asserted and ``tracking`` is not, with a phase error of up to 150 ps.

Verification
------------

The Icarus testbenches below run under pytest (``tests/test_rtl.py``, ``tests/test_integrator.py``, ``tests/test_integrator_cosim.py``, ``tests/test_reset_test.py``). Each prints one verdict line that the test parses.

==========================  ===========================================================================================
Testbench                   Checks
==========================  ===========================================================================================
tb_integrator               sign and latency of a decision, no reversal on the reset value, each step-down one update after its reversal, the first step-down by the new gain, the later ones to the midpoint and the one to step 4 by its gain (after a restart, a load and a gear-up), a step-down from a known limit cycle to its midpoint, schedule to every floor, reversals at 0, 10 and 63 updates after an irregular count that are blocked and at 64 and 150 that are skipped, the reversal after a blocked one skipped although it comes 64 or more regular updates after the irregular count and the one after that counted, two blocked reversals in one slip that skip only one more, a counted reversal dropped with its turning point by an irregular count at the next update, followed by a blocked reversal or, 100 updates later, by a skipped one, and by a restart or a load in its own update, an irregular count with ``enable`` low that skips the first reversal after it, a count irregular two updates after a counted reversal that comes after its step-down and skips the next (the guard's reach), a skip at step 4 that records no turning point, ``skip`` clear after reset and cleared by a restart that leaves the guard running, gear-up to step 2 at decision GEAR_RUN of a run at step 3 or 4 and not at decision GEAR_RUN - 1, none at steps 0 to 2, a run restarted by an uncounted reversal, restart, hold, rails and the slow-gain mean at steps 3 and 4
tb_freq_count               exact counts at 11 feedback phases, one with the falling edge on the sampling edge, and at 0.5x to 2x the reference, the number of updates without ``regular`` at each, and ``regular`` low in exactly one update, four edges later, for a missing and for an extra falling edge
tb_search                   168 targets from below band 0 to above band 15, chosen band nearest the target, the final code against the interpolation formula, the residual within one count in 256, failures at both ends of both searches, a count of 256 at either end code that passes and 255 at code 1023 or 257 at code 0 that fails. Thirteen DAC searches on given counts: quotients 0, 7, 32, 39 and 63 (63 with c_high of 256 and of 257), both end segments, and the end codes at 255, 256 and 257
tb_lock_detect              lock with 96, 128 and 160 early at the end of the second window and not the first, no lock with 95 or 161 early or with 250, 255 or 257 edges, no lock at gain steps 2 and 3, rails, loss after two failed windows, loss within four windows of 257 edges, no loss in lock with 64 or 192 early and loss with 63 or 193, no loss in lock at gain steps 1 to 3 with 200 early and loss at step 0. A second detector fed with window counts: no claim on 255, 257 or the two in turn, nor on 256 alternating with 255 or 257 (both orders), nor on slips of one edge in 512, 768 and 1024 updates with the decisions of the phase's sweep at 8 start points, in lock at the final step no failed window on 256, every other window failed and no loss on 255 and 257 in turn (both orders), a loss on 256, 255, 256 and 256 at the third window, loss after 2 windows of 255 or 257 from a sum of 0 and after 3 from the other side, the sum kept through windows failed on their sum and on their decisions and cleared at the next claim. Tracked windows: passing with 200 and 30 early at step 2 and with one update at step 3, the next window tracked too, failing on a rail, on a window of 258 and on the third window of 255 or 257, not failing on 255 and 257 in turn, a 255 passed in a tracked window that is lost at the second window at the final step, and failing on gain step 0 in the window or at its last update
tb_lock_detect_slow_slip    256, 256 and 257 in turn with 128 early in every window, which must never claim. It claims, and is kept as an expected failure (see Lock detector)
tb_sequencer                hold of 128 updates, time-out in the 1536th enabled update and its path to DAC with the integrator restarted, a claim in that update that wins, the count of updates new at every acquisition, FAIL at the third time-out in a row, the count cleared by a claim, by a calibration and by the entry into FAIL and not by a relock, three acquisitions again after a relock out of FAIL, a relock in the band search that starts it again, a relock in the DAC search
tb_logic                    registers after reset (STATUS 0x8010 in BIAS), cold start, hold of 128 updates, lock held through a 3 % step with tracking in STATUS and the code at its new balance, loss and relock on a step of 9.7 % down, N = 6, manual override, GAIN 0 to 4 and five refused writes, a floor of 3 in lock with tracking, three time-outs of 1664 updates at floor 3 and FAIL, every STATUS read against the outputs, the ``tracking`` pin against ``locked`` and ``gain_step`` at every update, failure with the oscillator 0.4x and 3x
tb_reset                    every output bit during reset and four cycles after it (``tayra.reset_test``)
==========================  ===========================================================================================

The integrator's Python twin (``tayra.model.Integrator``) is compared with the RTL register by register over 40 000 updates of random stimulus with irregular counts, long one-sided runs and every gain floor (``tests/test_model.py``, ``test_integrator_matches_rtl``).

``tayra.reset_test.run(folder)`` compiles ``tb_reset`` with the RTL and returns the number of unknown output bits. It raises on a failed compile, a failed run or a report line it cannot read. The same test runs on the netlist that Yosys writes after ``synth``, together with a check that the netlist has no latches (``test_synthesis_clean_and_reset_known``).

The integrator also runs inside ngspice through ``d_cosim``. ``tayra.integrator.cosim_lines`` ties ``enable`` high by default, ``restart`` low, ``regular`` high and ``gain_floor`` to 4, and can bridge ``gain_step`` out to three analog nodes.
