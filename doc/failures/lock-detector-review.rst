Lock rules found weak in review
===============================

A review of the lock detector and the sequencer against the loop's behaviour found three design faults. Each is listed with the case that shows it and the fix. The runs named here are the logic bench (``signoff sim signoff/tayra.toml logic``, RTL in Icarus with the model) and the Icarus testbenches under pytest.

Lock claimed on a slipping loop
-------------------------------

Lock was claimed on one window of exactly 256 feedback edges with 96 to 160 early decisions. A loop that slips one edge in 512 updates sweeps its phase through a whole period, so its decisions can stay balanced while its windows read 256 and 257 in turn, and the window of 256 claimed lock. The running sum in lock then declared the loss two to four windows later, while the phase kept sweeping.

The new cases of ``tb_lock_detect`` show it on the earlier detector: windows of 256 alternating with 257 or 255 claimed lock, and so did slips of one edge in 512, 768 and 1024 updates with the decisions of the sweep, at 2 of the 8 start points each.

Lock is now claimed at the end of the second passing window in a row, both of exactly 256 edges. This adds one window (256 updates, 0.64 us) to every acquisition. The closed-loop cold start of ``tb_logic`` went from 2049 to 2511 updates, and the logic bench's cold starts now lock in 5.50 to 6.34 us. A loop that slips one edge in more than 512 updates can still show two windows of 256 in a row, and ``tb_lock_detect_slow_slip`` (256, 256 and 257 in turn, every window balanced) still claims. It is kept as an expected failure. In a real sweep that slow one window of such a pair is unbalanced, which the sweep cases show.

Acquisition that never ends
---------------------------

Nothing restarted an acquisition that never locked. A loop that parks at gain step 3 while it slips, as where the proportional path's linear range is short of the search's residual, stayed in ACQUIRE. The logic bench's ``acquisition_timeout`` case (a loop slipping one edge in 200 updates with the proportional path clipped at 1 fs) found no time-out in 16 000 updates on the earlier logic.

The sequencer now counts the windows at gain step 3 that end without a claim and returns to the DAC search at the sixth, from K_i of 1 LSB, setting the sticky STATUS bit ``timed_out``. The count of four that was tried first cut off a healthy loop: with the counted edge on the sampling edge (``counter_delay`` at 1249 ps) the first window after the step-down read 173 early and the third 257 edges, the fourth window was the time-out, and the same sequence repeated at every acquisition, so lock never came within 10 us. Six windows locked that case at update 2990, and a lock claimed on the sixth window still comes inside 10 us from reset.

Healthy lock lost in a small frequency step
-------------------------------------------

In lock the decisions were judged against 96 to 160 early, which allows 64 net decisions a window. At 2^-5 LSB an update a step of 4 DAC codes (about 3.6 MHz) needs 128 net decisions, so where they fall into two windows both fail and lock is lost while the phase error stays inside 0.1 UI. In lock the range is now 64 to 192 early, and the claim keeps 96 to 160. The count sum stays the criterion for slips.

The logic bench's ``small_step`` case passes on both detectors at the tt plant. The first window after the step read 195 early on the earlier detector and 194 on the new one and failed alone, and the next windows passed. The leaning-decision cases of ``tb_lock_detect`` (64 and 192 early hold, 63 and 193 lose) test the range itself.
