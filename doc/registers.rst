Registers
=========

The register block ``tayra_regs`` holds 16-bit words on a synchronous bus in the reference clock domain. A write takes place at the rising edge of ``clk`` at which ``bus_write`` is high. Reads have no side effects. ``bus_read_data`` is registered, so it shows the word at the ``bus_address`` of the previous edge. Unused addresses read 0 and ignore writes, and so do the unused bits of every word.

Map
---

=======  =========  ============  ======  =====  ======  ====================================================
Address  Word       Field         Bits    Reset  Access  Function
=======  =========  ============  ======  =====  ======  ====================================================
0x0      DIVIDE     n             3:0     8      RW      divide ratio N, driven on ``divide``
0x1      MANUAL     code          9:0     512    RW      DAC code while the override is on
0x1      MANUAL     band          13:10   8      RW      band while the override is on
0x1      MANUAL     enable        15      0      RW      override on
0x2      GAIN       gain_floor    2:0     4      RW      last step of the K_i schedule, 0 to 4
0x3      COMMAND    calibrate     0       0      W       start a calibration from the band search
0x3      COMMAND    relock        1       0      W       start a relock from the DAC search, or restart a running band search
0x4      STATUS     locked        0       0      R       ``locked`` output
0x4      STATUS     lock_lost     1       0      R/W1C   ``lock_lost`` output, sticky, write 1 to clear
0x4      STATUS     cal_failed    2       0      R       ``cal_failed`` output
0x4      STATUS     timed_out     3       0      R/W1C   an acquisition timed out, sticky, write 1 to clear
0x4      STATUS     state         7:4     0      R       sequencer state
0x4      STATUS     gain_step     10:8    0      R       K_i step of the integrator, 0 to 4
0x4      STATUS     tracking      11      0      R       ``tracking`` output
0x4      STATUS     band          15:12   8      R       ``band`` output
0x5      CODE       code          9:0     512    R       ``code`` output
0x6      COUNT      count         11:0    0      R       feedback edges in the last finished count window
=======  =========  ============  ======  =====  ======  ====================================================

The reset values of the whole words are 0x0008 (DIVIDE), 0x2200 (MANUAL), 0x0004 (GAIN), 0x8000 (STATUS) and 0x0200 (CODE). COMMAND reads 0. STATUS reads 0x8010 once the sequencer is in its bias state.

Notes on the fields
-------------------

DIVIDE accepts only the values 6 to 10 with the upper bits zero. Any other write leaves N unchanged. A write that changes N also starts a calibration, because the new output frequency needs a new band.

COMMAND bits are pulses of one cycle. A calibration or relock command is ignored during reset and bias settling, since the band search follows anyway, and while the manual override is on. Either command clears ``cal_failed``.

Setting MANUAL.enable places the sequencer in its manual state once bias settling is over. The band is then MANUAL.band, the integrator is loaded with MANUAL.code on every cycle, and the pump is disabled. Clearing the bit starts a calibration from the band search.

``lock_lost`` is set by every loss of lock. A loss in the same cycle as a write of 1 to STATUS bit 1 wins over the clear.

``timed_out`` is set when an acquisition ends without a claim 1536 updates after its hold, whatever the gain step, and the sequencer starts again from the DAC search (see the logic reference, Sequencer). It is not an output of ``tayra_logic``, and a time-out sets neither ``lock_lost`` nor ``cal_failed``. The third time-out in a row, however, enters the failed state, which asserts ``cal_failed``. A time-out in the same cycle as a write of 1 to STATUS bit 3 wins over the clear.

``tracking`` is ``locked`` with a gain step other than 4, which the integrator shows after it has geared up to follow a frequency step in lock, or while GAIN.gain_floor is below 4. The bit reads the ``tracking`` output of ``tayra_logic``. While it is set, ``locked`` does not bound the phase error (see the logic reference, Lock detector).

GAIN accepts only the values 0 to 4 with the upper bits zero. Any other write leaves the floor unchanged. A floor below 4 stops the schedule at a faster gain. Lock is claimed only at step 4, so with a lower floor the logic stays in acquisition until the time-out, and the third time-out fails calibration. In lock, the windows at a floor of 1 to 3 are judged as tracked windows with ``tracking`` set, and a floor of 0 fails every window (see the logic reference, Lock detector). A floor written below the present step takes effect at the next edge.

The state field is encoded as in the logic reference (Sequencer).
