`timescale 1ps / 1ps

module tb_lock_detect;

  tb_checks verdict ();

  localparam int PERIOD = 2500;
  localparam longint LOCKED_FS = 2500000;
  localparam int SLIP_WINDOWS = 4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb;
  logic        active = 1'b0;
  logic        in_lock = 1'b0;
  logic        early = 1'b0;
  logic [9:0]  code = 10'd500;
  logic [2:0]  gain_step = 3'd4;
  logic [11:0] count;
  logic        count_done;
  logic        count_start;
  logic        lock;
  logic        lost;

  // decisions: early_per_window early in every 256 updates
  int early_per_window = 128;
  int update_index = 0;
  int locks = 0;
  int losses = 0;

  tb_feedback_clock feedback (.fb(fb));

  tayra_freq_count freq_count (
      .clk(clk),
      .rst_n(rst_n),
      .fb(fb),
      .start(count_start),
      .long_window(1'b1),
      .count(count),
      .done(count_done),
      .regular()
  );

  tayra_lock_detect dut (
      .clk(clk),
      .rst_n(rst_n),
      .active(active),
      .in_lock(in_lock),
      .early(early),
      .code(code),
      .gain_step(gain_step),
      .count(count),
      .count_done(count_done),
      .count_start(count_start),
      .lock(lock),
      .lost(lost)
  );

  // second detector, fed with chosen window counts
  logic        direct_active = 1'b0;
  logic        direct_in_lock = 1'b0;
  logic [11:0] direct_count = 12'd256;
  logic        direct_done = 1'b0;
  logic        direct_start;
  logic        direct_lock;
  logic        direct_lost;

  int direct_locks = 0;
  int direct_losses = 0;
  int direct_fails = 0;
  int direct_windows = 0;

  tayra_lock_detect direct (
      .clk(clk),
      .rst_n(rst_n),
      .active(direct_active),
      .in_lock(direct_in_lock),
      .early(early),
      .code(code),
      .gain_step(gain_step),
      .count(direct_count),
      .count_done(direct_done),
      .count_start(direct_start),
      .lock(direct_lock),
      .lost(direct_lost)
  );

  always #(PERIOD / 2) clk = ~clk;

  // sampler output 100 ps after the edge, spread over the window
  always @(posedge clk) begin
    update_index <= update_index + 1;
    early <= #100 ((update_index * 37) % 256) < early_per_window;
  end

  // lost ends in_lock, as in the sequencer
  always @(negedge clk) begin
    if (lock) locks++;
    if (lost) begin
      losses++;
      in_lock = 1'b0;
    end
  end

  task automatic updates(input int number);
    repeat (number) @(posedge clk);
    #200;
  endtask

  // a fresh acquisition: the detector starts from inactive
  task automatic acquire(input longint period_fs, input int early_count, input int windows, input int expected_locks,
                         input string label);
    active = 1'b0;
    in_lock = 1'b0;
    early_per_window = early_count;
    feedback.start(period_fs, 1100000);
    updates(4);
    locks = 0;
    active = 1'b1;
    updates(windows * 256 + 8);
    verdict.check(locks == expected_locks, $sformatf("%s: %0d lock claims, expected %0d", label, locks, expected_locks));
    $display("%s: %0d lock claims in %0d windows", label, locks, windows);
  endtask

  // one update on a rail inside the first window, then a clean window
  task automatic rail_case(input logic [9:0] rail, input int at);
    acquire(LOCKED_FS, 128, 0, 0, $sformatf("rail %0d", rail));
    updates(at);
    code = rail;
    updates(1);
    code = 10'd500;
    updates(260 - at + 256);
    verdict.check(locks == 0, $sformatf("lock claimed with the code at %0d", rail));
    updates(256);
    verdict.check(locks == 1, $sformatf("%0d lock claims two windows after rail %0d, expected 1", locks, rail));
  endtask

  task automatic direct_begin();
    direct_active = 1'b0;
    direct_in_lock = 1'b0;
    early_per_window = 128;
    gain_step = 3'd4;
    code = 10'd500;
    updates(4);
    direct_locks = 0;
    direct_losses = 0;
    direct_fails = 0;
    direct_windows = 0;
    direct_active = 1'b1;
  endtask

  // one window of 256 updates ending on the given count, in_lock following lock and lost
  task automatic direct_window(input int edges);
    updates(255);
    direct_window_end(edges);
  endtask

  // the same with one update of the window at another gain step or code
  task automatic direct_window_event(input int edges, input int at, input logic [2:0] event_step,
                                     input logic [9:0] event_code);
    logic [2:0] step;
    step = gain_step;
    updates(at);
    gain_step = event_step;
    code = event_code;
    updates(1);
    gain_step = step;
    code = 10'd500;
    updates(254 - at);
    direct_window_end(edges);
  endtask

  task automatic direct_window_end(input int edges);
    direct_count = 12'(edges);
    direct_done = 1'b1;
    #1;
    if (direct_in_lock) begin
      direct_windows++;
      if (!direct.passed) direct_fails++;
    end
    updates(1);
    direct_done = 1'b0;
    if (direct_lock) begin
      direct_locks++;
      direct_in_lock = 1'b1;
      direct_windows = 0;
    end
    if (direct_lost) begin
      direct_losses++;
      direct_in_lock = 1'b0;
    end
  endtask

  task automatic direct_claim(input string label);
    direct_begin();
    direct_window(256);
    verdict.check(direct_locks == 0, $sformatf("%s: claim on one window of 256", label));
    direct_window(256);
    verdict.check(direct_locks == 1 && direct_in_lock, $sformatf("%s: no claim on two windows of 256", label));
  endtask

  // a slipping loop whose windows pass one at a time
  task automatic direct_pattern(input int period, input int slip_edges, input int windows, input string label);
    direct_begin();
    for (int window = 0; window < windows; window++) direct_window(window % period == period - 1 ? slip_edges : 256);
    verdict.check(direct_locks == 0, $sformatf("%s: %0d lock claims", label, direct_locks));
    $display("pattern %s: %0d lock claims in %0d windows", label, direct_locks, windows);
  endtask

  // windows in lock that alternate one edge either side fail one in two at the final step and are never lost
  task automatic direct_tie(input int first, input int expected_fails, input string label);
    direct_claim(label);
    for (int window = 0; window < 16; window++) direct_window(window % 2 == 0 ? first : 512 - first);
    verdict.check(direct_fails == expected_fails && direct_losses == 0 && direct_in_lock,
                  $sformatf("%s: %0d failed windows, expected %0d, %0d losses", label, direct_fails, expected_fails,
                            direct_losses));
    $display("%s: %0d windows in lock, %0d failed", label, direct_windows, direct_fails);
  endtask

  // a slip of one edge a window after an optional opening window, lost within SLIP_WINDOWS of the slip
  task automatic direct_slip(input int opening, input int edges, input string label);
    int slip_windows;
    direct_claim(label);
    if (opening != 0) direct_window(opening);
    slip_windows = 0;
    while (direct_in_lock && slip_windows < 3 * SLIP_WINDOWS) begin
      direct_window(edges);
      slip_windows++;
    end
    verdict.check(direct_losses == 1 && slip_windows <= SLIP_WINDOWS,
                  $sformatf("%s: %0d losses after %0d windows of %0d edges", label, direct_losses, slip_windows, edges));
    $display("slip %s: lock_lost at window %0d", label, slip_windows);
  endtask

  // one edge in 256 * period updates, the early share of each window following the phase's sweep
  task automatic direct_sweep(input int period, input int offset, input string label);
    int early_windows[4];
    int slip_window;
    slip_window = ((offset + 128 * period) % (256 * period)) / 256;
    direct_begin();
    for (int window = 0; window < period; window++) begin
      early_windows[window] = 0;
      for (int step = window * 256; step < window * 256 + 256; step++)
        early_windows[window] += (step + 256 * period - offset) % (256 * period) < 128 * period;
    end
    for (int window = 0; window < 4 * period; window++) begin
      early_per_window = early_windows[window % period];
      direct_window(window % period == slip_window ? 257 : 256);
    end
    early_per_window = 128;
    verdict.check(direct_locks == 0, $sformatf("%s: %0d lock claims", label, direct_locks));
    $display("pattern %s: %0d lock claims in %0d windows", label, direct_locks, 4 * period);
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    verdict.check(!$isunknown(lock) && !$isunknown(lost) && !$isunknown(count_start), "outputs unknown after reset");

    // exact count, balanced decisions, slow gain
    acquire(LOCKED_FS, 128, 2, 1, "256 edges, 128 early");
    acquire(LOCKED_FS, 96, 2, 1, "256 edges, 96 early");
    acquire(LOCKED_FS, 160, 2, 1, "256 edges, 160 early");

    // one feedback edge more or fewer in a window never locks
    acquire(LOCKED_FS * 256 / 255, 128, 6, 0, "255 edges, 128 early");
    acquire(LOCKED_FS * 256 / 257, 128, 6, 0, "257 edges, 128 early");
    acquire(LOCKED_FS * 256 / 250, 128, 4, 0, "250 edges, 128 early");

    // unbalanced decisions
    acquire(LOCKED_FS, 95, 3, 0, "256 edges, 95 early");
    acquire(LOCKED_FS, 161, 3, 0, "256 edges, 161 early");

    // the claim comes at the end of the second whole window
    acquire(LOCKED_FS, 128, 0, 0, "first 8 updates");
    updates(240 + 256);
    verdict.check(locks == 0, "lock claimed before two whole windows");
    updates(20);
    verdict.check(locks == 1, $sformatf("%0d lock claims after two windows, expected 1", locks));
    $display("claim delay: 2 windows");

    // lock only at the final gain step, and a window starts at the last step-down
    gain_step = 3'd2;
    acquire(LOCKED_FS, 128, 4, 0, "gain_step 2");
    gain_step = 3'd3;
    acquire(LOCKED_FS, 128, 4, 0, "gain_step 3");
    gain_step = 3'd4;
    locks = 0;
    updates(250 + 256);
    verdict.check(locks == 0, "lock claimed less than two windows after the last step-down");
    updates(20);
    verdict.check(locks == 1, $sformatf("%0d lock claims two windows after the last step-down, expected 1", locks));

    // the code on a rail for one update fails the window
    rail_case(10'd1023, 100);
    rail_case(10'd0, 50);

    // in lock: one failed window is tolerated, two in a row give lost
    acquire(LOCKED_FS, 128, 2, 1, "before loss");
    in_lock = 1'b1;
    losses = 0;
    updates(256 * 3);
    verdict.check(losses == 0, "lost with passing windows");
    early_per_window = 200;
    updates(256);
    verdict.check(losses == 0, "lost after one failed window");
    early_per_window = 128;
    updates(256 * 2);
    verdict.check(losses == 0, "lost after a failed window followed by a passing one");
    feedback.start(LOCKED_FS * 256 / 257, 1100000);
    updates(256);
    verdict.check(losses == 0, "lost after one window of 257 edges");
    updates(256 * SLIP_WINDOWS + 8);
    verdict.check(losses == 1, $sformatf("%0d losses within %0d windows of 257 edges, expected 1", losses, SLIP_WINDOWS + 1));
    verdict.check(locks == 1, "lock claimed again while in lock");

    // in lock the decisions may lean to 64 or 192 early, one beyond fails
    for (int side = 0; side < 4; side++) begin
      acquire(LOCKED_FS, 128, 2, 1, "before a leaning window");
      in_lock = 1'b1;
      losses = 0;
      early_per_window = side == 0 ? 64 : side == 1 ? 192 : side == 2 ? 63 : 193;
      updates(256 * 3 + 8);
      if (side < 2) verdict.check(losses == 0, $sformatf("lost in lock with %0d early a window", early_per_window));
      else verdict.check(losses == 1, $sformatf("%0d losses in lock with %0d early a window, expected 1", losses, early_per_window));
      early_per_window = 128;
      active = 1'b0;
      in_lock = 1'b0;
    end

    // in lock a gain above the final step is judged on the count sum and the rails, and gain step 0 fails
    for (int step = 0; step < 4; step++) begin
      acquire(LOCKED_FS, 128, 2, 1, "before a gain change");
      in_lock = 1'b1;
      losses = 0;
      gain_step = 3'(step);
      early_per_window = 200;
      updates(256 * 3 + 8);
      if (step == 0) verdict.check(losses == 1, $sformatf("%0d losses with gain_step 0 in lock, expected 1", losses));
      else verdict.check(losses == 0, $sformatf("%0d losses with gain_step %0d and 200 early in lock", losses, step));
      $display("gain_step %0d in lock with 200 early a window: %0d losses in 3 windows", step, losses);
      early_per_window = 128;
      gain_step = 3'd4;
      active = 1'b0;
      in_lock = 1'b0;
    end

    // window counts one edge off never claim
    direct_begin();
    for (int window = 0; window < 4; window++) direct_window(255);
    for (int window = 0; window < 4; window++) direct_window(257);
    for (int window = 0; window < 8; window++) direct_window(window % 2 == 0 ? 255 : 257);
    verdict.check(direct_locks == 0, $sformatf("%0d lock claims on windows of 255 and 257", direct_locks));

    // one edge in 512 updates, either sign and either order
    direct_pattern(2, 257, 16, "256 and 257 in turn");
    direct_pattern(2, 255, 16, "256 and 255 in turn");
    direct_begin();
    for (int window = 0; window < 16; window++) direct_window(window % 2 == 0 ? 257 : 256);
    verdict.check(direct_locks == 0, $sformatf("%0d lock claims on 257 and 256 in turn", direct_locks));

    // slower slips, with the decisions that the phase's sweep gives
    for (int offset = 0; offset < 1024; offset += 128) begin
      direct_sweep(2, offset % 512, $sformatf("one edge in 512 updates, sweep from update %0d", offset % 512));
      direct_sweep(3, offset % 768, $sformatf("one edge in 768 updates, sweep from update %0d", offset % 768));
      direct_sweep(4, offset, $sformatf("one edge in 1024 updates, sweep from update %0d", offset));
    end

    // in lock at the final step: exactly 256 holds, and the tie of a sample on the feedback edge fails every
    // window that leaves the sum at -1 or +1 but is not lost while the next window brings it back to 0
    direct_tie(256, 0, "256 every window");
    direct_tie(255, 8, "255 and 257 in turn");
    direct_tie(257, 8, "257 and 255 in turn");

    // one real cycle slip at the final step fails its window and the next, which is a loss
    direct_claim("one slip at the final step");
    direct_window(256);
    verdict.check(direct_fails == 0, "one slip at the final step: a window of 256 failed");
    direct_window(255);
    verdict.check(direct_fails == 1 && direct_losses == 0,
                  $sformatf("one slip at the final step: %0d failed windows and %0d losses after the 255, expected 1 and 0",
                            direct_fails, direct_losses));
    direct_window(256);
    verdict.check(direct_fails == 2 && direct_losses == 1 && !direct_in_lock,
                  $sformatf("one slip at the final step: %0d failed windows and %0d losses after 256, 255 and 256, expected 2 and 1",
                            direct_fails, direct_losses));
    direct_window(256);
    $display("one slip at the final step: windows of 256, 255, 256 and 256, lock_lost at window 3");

    // in lock: one edge a window is lost, from the middle and from the far end of the range
    direct_slip(0, 255, "255 after the claim");
    direct_slip(0, 257, "257 after the claim");
    direct_slip(257, 255, "255 after a 257");
    direct_slip(255, 257, "257 after a 255");

    // the sum is kept through a window failed on its sum and through one failed on its decisions
    direct_claim("sum kept");
    direct_window(257);
    direct_window(255);
    verdict.check(direct_fails == 1 && direct_losses == 0, $sformatf("sum kept: %0d failed windows on 257 and 255, expected 1", direct_fails));
    early_per_window = 200;
    direct_window(256);
    early_per_window = 128;
    direct_window(256);
    verdict.check(direct_fails == 2 && direct_losses == 0, $sformatf("sum kept: %0d failed windows before the second slip", direct_fails));
    direct_window(255);
    direct_window(256);
    verdict.check(direct_fails == 4 && direct_losses == 1, $sformatf("sum kept: %0d losses after a sum of -1 held, expected 1", direct_losses));

    // and restarts at the next claim, after the detector was inactive for a moment as the sequencer leaves it
    direct_active = 1'b0;
    updates(4);
    direct_active = 1'b1;
    direct_window(256);
    direct_window(256);
    verdict.check(direct_locks == 2 && direct_in_lock, "sum restart: no new claim after the loss");
    direct_window(257);
    direct_window(255);
    direct_window(256);
    verdict.check(direct_fails == 5 && direct_losses == 1 && direct_in_lock,
                  $sformatf("sum restart: %0d failed windows and %0d losses after the new claim, in lock %0b, expected 1, 1 and 1",
                            direct_fails - 4, direct_losses, direct_in_lock));

    // in lock, windows with the gain above the final step pass on unbalanced decisions
    direct_claim("tracked");
    gain_step = 3'd2;
    early_per_window = 200;
    for (int window = 0; window < 4; window++) direct_window(256);
    early_per_window = 30;
    for (int window = 0; window < 2; window++) direct_window(256);
    verdict.check(direct_fails == 0 && direct_losses == 0,
                  $sformatf("tracked: %0d failed windows at gain_step 2 with 200 and 30 early", direct_fails));

    // the update at a window end belongs to the next window, so one window more is tracked
    gain_step = 3'd4;
    early_per_window = 200;
    direct_window(256);
    verdict.check(direct_fails == 0, "tracked: the window after the gain's return failed");
    direct_window(256);
    verdict.check(direct_fails == 1 && direct_losses == 0,
                  $sformatf("tracked: %0d failed windows at the final step with 200 early, expected 1", direct_fails));
    direct_window(256);
    verdict.check(direct_fails == 2 && direct_losses == 1,
                  $sformatf("tracked: %0d losses after two unbalanced windows at the final step", direct_losses));
    $display("tracked: 7 windows passed at gain_step 2, lost at the second unbalanced window at step 4");

    // one update above the final step makes the window tracked
    direct_claim("one update at step 3");
    early_per_window = 200;
    direct_window_event(256, 100, 3'd3, 10'd500);
    direct_window(256);
    direct_window_event(256, 7, 3'd3, 10'd500);
    direct_window(256);
    direct_window_event(256, 250, 3'd3, 10'd500);
    verdict.check(direct_fails == 2 && direct_losses == 0,
                  $sformatf("one update at step 3: %0d failed windows of 5, expected 2, %0d losses", direct_fails,
                            direct_losses));
    early_per_window = 128;

    // a rail fails a tracked window
    direct_claim("tracked rail");
    gain_step = 3'd2;
    early_per_window = 200;
    direct_window_event(256, 100, 3'd2, 10'd1023);
    verdict.check(direct_fails == 1 && direct_losses == 0, "tracked rail: a window at 1023 passed");
    direct_window_event(256, 40, 3'd2, 10'd0);
    verdict.check(direct_fails == 2 && direct_losses == 1,
                  $sformatf("tracked rail: %0d losses after two windows on a rail, expected 1", direct_losses));

    // a count other than 256 fails a tracked window through the sum
    direct_claim("tracked 258");
    gain_step = 3'd2;
    early_per_window = 200;
    direct_window(258);
    verdict.check(direct_fails == 1 && direct_losses == 0, "tracked 258: a window of 258 passed");
    direct_window(256);
    verdict.check(direct_fails == 2 && direct_losses == 1, "tracked 258: no loss after the sum left -1..+1");
    for (int edges = 255; edges <= 257; edges += 2) begin
      int slip_windows;
      direct_claim($sformatf("tracked %0d", edges));
      gain_step = 3'd2;
      early_per_window = 200;
      slip_windows = 0;
      while (direct_in_lock && slip_windows < 3 * SLIP_WINDOWS) begin
        direct_window(edges);
        slip_windows++;
        if (slip_windows == 1)
          verdict.check(direct_fails == 0, $sformatf("tracked %0d: the first window failed on a sum of 1", edges));
      end
      verdict.check(direct_losses == 1 && slip_windows == 3 && direct_fails == 2,
                    $sformatf("tracked %0d: lost after %0d windows with %0d failed, expected 3 and 2", edges,
                              slip_windows, direct_fails));
    end
    direct_claim("tracked tie");
    gain_step = 3'd2;
    early_per_window = 200;
    for (int window = 0; window < 8; window++) direct_window(window % 2 == 0 ? 255 : 257);
    verdict.check(direct_fails == 0 && direct_losses == 0,
                  $sformatf("tracked tie: %0d failed windows on 255 and 257 in turn", direct_fails));

    // a slip in a tracked window passes on the band, and the sum it leaves fails the windows at the final step
    direct_claim("tracked slip");
    gain_step = 3'd2;
    early_per_window = 200;
    direct_window(255);
    gain_step = 3'd4;
    early_per_window = 128;
    direct_window(256);
    verdict.check(direct_fails == 0, $sformatf("tracked slip: %0d failed tracked windows, expected 0", direct_fails));
    direct_window(256);
    direct_window(256);
    verdict.check(direct_fails == 2 && direct_losses == 1,
                  $sformatf("tracked slip: %0d failed windows and %0d losses at the final step, expected 2 and 1",
                            direct_fails, direct_losses));

    // gain step 0 at one update fails the window, balanced or not
    direct_claim("step 0");
    direct_window_event(256, 128, 3'd0, 10'd500);
    verdict.check(direct_fails == 1 && direct_losses == 0, "step 0: a window with one update at gain_step 0 passed");
    direct_window_event(256, 3, 3'd0, 10'd500);
    verdict.check(direct_fails == 2 && direct_losses == 1,
                  $sformatf("step 0: %0d losses after two windows that saw gain_step 0, expected 1", direct_losses));

    // gain step 0 at a window's last update counts in the next window
    direct_claim("step 0 at the window end");
    updates(255);
    gain_step = 3'd0;
    direct_window_end(256);
    gain_step = 3'd4;
    verdict.check(direct_fails == 0, "step 0 at the window end: the window that ended failed");
    direct_window(256);
    verdict.check(direct_fails == 1, "step 0 at the window end: the next window passed");
    direct_window(256);
    verdict.check(direct_fails == 1 && direct_losses == 0,
                  $sformatf("step 0 at the window end: %0d failed windows, %0d losses", direct_fails, direct_losses));
    gain_step = 3'd4;
    early_per_window = 128;

    verdict.finish();
  end

  initial begin
    #600000000;
    verdict.time_out();
  end

endmodule
