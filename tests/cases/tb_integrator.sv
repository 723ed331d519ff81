`timescale 1ns / 1ps

module tb_integrator;

  localparam int FINAL_STEP = 4;

  tb_checks verdict ();

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b1;
  logic       restart = 1'b0;
  logic       early = 1'b0;
  logic       regular = 1'b1;
  logic       load = 1'b0;
  logic [9:0] preset = '0;
  logic [2:0] gain_floor = 3'd4;
  logic [9:0] code;
  logic [2:0] gain_step;
  logic       running = 1'b0;
  int         gear_run;

  tayra_integrator dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .restart(restart),
      .early(early),
      .regular(regular),
      .load(load),
      .preset(preset),
      .gain_floor(gain_floor),
      .code(code),
      .gain_step(gain_step)
  );

  always #1.25 if (running) clk = ~clk;

  // inputs change 100 ps after a rising edge, as the sampling flop's q does
  task automatic update(input int count = 1);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  // load a code and pass the decision through the synchroniser, then restart the schedule
  task automatic start_from(input logic [9:0] value, input logic decision);
    early   = decision;
    load    = 1'b1;
    restart = 1'b1;
    preset  = value;
    update(3);
    load    = 1'b0;
    restart = 1'b0;
  endtask

  function automatic int gain_of(input int step);
    case (step)
      0: return 64;
      1: return 16;
      2: return 4;
      3: return 2;
      default: return 1;
    endcase
  endfunction

  // no unknown on the outputs once reset has been applied
  always @(negedge clk)
    if (running) verdict.check(!$isunknown(code) && !$isunknown(gain_step), "output has an unknown bit");

  // one update, checking the accumulator move against the expected step and sign
  task automatic expect_move(input int expected_step, input int expected_gain, input logic decision,
                             input string label);
    int start_value;
    int moved;
    start_value = dut.accumulator;
    update();
    moved = int'(dut.accumulator) - start_value;
    verdict.check(gain_step == 3'(expected_step),
          $sformatf("%s: gain_step %0d, expected %0d", label, gain_step, expected_step));
    verdict.check(moved == (decision ? -expected_gain : expected_gain),
          $sformatf("%s: accumulator moved %0d, expected %0d", label, moved,
                    decision ? -expected_gain : expected_gain));
  endtask

  // the update that sees a reversal moves once more by the old gain, and a counted one holds its turning point
  // until the next update
  task automatic expect_reversal(input int expected_step, input logic counted, input logic decision,
                                 input int turn_point, output int turn_held, input string label);
    int start_value;
    int expected;
    start_value = dut.accumulator;
    turn_held = counted ? start_value : int'(dut.turn_new);
    update();
    expected = start_value + (decision ? -gain_of(expected_step) : gain_of(expected_step));
    verdict.check(gain_step == 3'(expected_step),
          $sformatf("%s: gain_step %0d at the reversal, expected %0d", label, gain_step, expected_step));
    verdict.check(int'(dut.accumulator) == expected,
          $sformatf("%s: accumulator %0d at the reversal, expected %0d", label, dut.accumulator, expected));
    verdict.check(dut.pending == counted, $sformatf("%s: pending %0b, expected %0b", label, dut.pending, counted));
    verdict.check(int'(dut.turn_new) == turn_held,
          $sformatf("%s: held turning point %0d, expected %0d", label, dut.turn_new, turn_held));
    verdict.check(int'(dut.turn) == turn_point,
          $sformatf("%s: turning point %0d at the reversal, expected %0d", label, dut.turn, turn_point));
  endtask

  // the update after a reversal: a confirmed one takes its turning point, and its step-down with an older
  // turning point held lands midway between the two, except the one to the final step, which moves by the new
  // gain like the first after a restart, a load or a gear-up
  task automatic expect_step_down(input int expected_step, input logic confirmed, input logic older_turn,
                                  input logic decision, inout int turn_point, input int turn_held,
                                  input string label);
    int start_value;
    int expected;
    logic jump;
    start_value = dut.accumulator;
    update();
    jump = older_turn && expected_step != FINAL_STEP;
    expected = jump ? (turn_point + turn_held) / 2
                    : start_value + (decision ? -gain_of(expected_step) : gain_of(expected_step));
    verdict.check(gain_step == 3'(expected_step),
          $sformatf("%s: gain_step %0d after the reversal, expected %0d", label, gain_step, expected_step));
    verdict.check(int'(dut.accumulator) == expected,
          $sformatf("%s: accumulator %0d after the reversal, expected %0d", label, dut.accumulator, expected));
    if (confirmed) turn_point = turn_held;
    verdict.check(int'(dut.turn) == turn_point,
          $sformatf("%s: turning point %0d after the reversal, expected %0d", label, dut.turn, turn_point));
    verdict.check(!dut.pending, $sformatf("%s: pending after the reversal", label));
  endtask

  // reversals after a held decision, each seen L = 2 updates after the sampler
  task automatic schedule(input int floor_step);
    logic decision;
    logic stepped;
    int step;
    int step_downs;
    int turn_point;
    int turn_held;
    string label;
    gain_floor = 3'(floor_step);
    start_from(10'd512, 1'b0);
    decision = 1'b0;
    step = 0;
    step_downs = 0;
    turn_point = 512 * 64;
    for (int k = 0; k < 4; k++) expect_move(0, 64, decision, "held late at step 0");
    for (int reversal = 1; reversal <= 6; reversal++) begin
      decision = ~decision;
      early = decision;
      expect_move(step, gain_of(step), ~decision, "before the synchroniser latency");
      expect_move(step, gain_of(step), ~decision, "before the synchroniser latency");
      label = $sformatf("reversal %0d, floor %0d", reversal, floor_step);
      expect_reversal(step, 1'b1, decision, turn_point, turn_held, label);
      stepped = step < floor_step;
      if (stepped) step++;
      expect_step_down(step, 1'b1, stepped && step_downs > 0, decision, turn_point, turn_held, label);
      if (stepped) step_downs++;
      for (int k = 0; k < 2; k++)
        expect_move(step, gain_of(step), decision, "held after a reversal");
    end
    $display("floor %0d: gain_step %0d after six reversals", floor_step, gain_step);
  endtask

  // a limit cycle at 1 LSB between turning points a and b, then a reversal and a step-down to (a + b) / 2
  task automatic limit_cycle_midpoint();
    int a_point;
    int b_point;
    int expected;
    gain_floor = 3'd0;
    start_from(10'd300, 1'b0);
    update(7);
    for (int half = 0; half < 4; half++) begin
      early = ~early;
      update(2);
      a_point = b_point;
      b_point = dut.accumulator;
      update(5);
    end
    verdict.check(a_point == 309 * 64 && b_point == 302 * 64,
          $sformatf("limit cycle turned at %0d and %0d, expected %0d and %0d", a_point, b_point, 309 * 64, 302 * 64));
    gain_floor = 3'd1;
    early = ~early;
    update(2);
    a_point = b_point;
    b_point = dut.accumulator;
    update();
    expected = b_point + (early ? -64 : 64);
    verdict.check(gain_step == 3'd0 && int'(dut.accumulator) == expected,
          $sformatf("gain_step %0d and accumulator %0d at the reversal, expected 0 and %0d", gain_step,
                    dut.accumulator, expected));
    update();
    verdict.check(gain_step == 3'd1, $sformatf("gain_step %0d after the floor rose, expected 1", gain_step));
    verdict.check(int'(dut.accumulator) == (a_point + b_point) / 2,
          $sformatf("step-down from turning points %0d and %0d gave %0d, expected %0d", a_point, b_point,
                    dut.accumulator, (a_point + b_point) / 2));
    $display("limit cycle between %0d and %0d: step-down to %0d", a_point, b_point, dut.accumulator);
    gain_floor = 3'd4;
  endtask

  // slip checks, from a restart at 512 with the floor at the final step
  logic slip_decision;
  int   slip_step;
  int   slip_turn;
  int   slip_held;
  logic slip_turn_valid;

  task automatic slip_start();
    gain_floor = 3'd4;
    start_from(10'd512, 1'b0);
    slip_decision = 1'b0;
    slip_step = 0;
    slip_turn = 512 * 64;
    slip_turn_valid = 1'b0;
    update(4);
  endtask

  // the update that sees a reversal, which is blocked by the guard, skipped after a blocked one or an irregular
  // count, counted, or counted and then not confirmed because the next update's count is irregular, and the
  // update after it
  task automatic see_reversal(input string outcome, input string label);
    logic counts;
    logic confirms;
    logic stepped;
    logic armed;
    label = $sformatf("%s at gain_step %0d, %s", label, slip_step, outcome);
    counts = outcome == "counted" || outcome == "unconfirmed";
    confirms = outcome == "counted";
    armed = outcome == "blocked" || outcome == "unconfirmed";
    expect_reversal(slip_step, counts, slip_decision, slip_turn, slip_held, label);
    verdict.check(dut.skip == (outcome == "blocked"),
                  $sformatf("%s: skip %0b, expected %0b", label, dut.skip, outcome == "blocked"));
    regular = outcome != "unconfirmed";
    stepped = confirms && slip_step < gain_floor;
    if (stepped) slip_step++;
    expect_step_down(slip_step, confirms, stepped && slip_turn_valid, slip_decision, slip_turn, slip_held, label);
    verdict.check(dut.skip == armed, $sformatf("%s: skip %0b after the reversal, expected %0b", label, dut.skip, armed));
    if (confirms) slip_turn_valid = 1'b1;
    regular = 1'b1;
    $display("%s: gain_step %0d", label, gain_step);
  endtask

  // one update with an irregular count, then a reversal seen quiet_updates later (0: in that update)
  task automatic slip_reversal(input int quiet_updates, input string outcome);
    if (quiet_updates == 0) begin
      slip_decision = ~slip_decision;
      early = slip_decision;
      update(2);
      regular = 1'b0;
    end else begin
      regular = 1'b0;
      update();
      regular = 1'b1;
      update(quiet_updates - 3);
      slip_decision = ~slip_decision;
      early = slip_decision;
      update(2);
    end
    see_reversal(outcome, $sformatf("reversal %0d updates after an irregular count", quiet_updates));
  endtask

  // a reversal seen hold + 4 updates after the last, with regular counts
  task automatic held_reversal(input int hold, input string outcome);
    update(hold);
    slip_decision = ~slip_decision;
    early = slip_decision;
    update(2);
    see_reversal(outcome, $sformatf("reversal after a regular hold of %0d", hold));
  endtask

  // a reversal counts once the count was regular at the update that sees it and at the 63 before. a reversal
  // that the guard blocked, and any irregular count, also block the next reversal, which is the slip's other turn
  task automatic slip_rule();
    slip_start();

    // guard at 63 and 64 updates, and the first reversal after an irregular count skipped however late it comes
    slip_reversal(63, "blocked");
    held_reversal(100, "skipped");
    held_reversal(3, "counted");
    slip_reversal(64, "skipped");
    held_reversal(3, "counted");
    slip_reversal(150, "skipped");
    held_reversal(3, "counted");

    // a blocked reversal, one skipped long after it, then one counted
    slip_reversal(0, "blocked");
    held_reversal(100, "skipped");
    held_reversal(3, "counted");
    verdict.check(gain_step == 3'd4, $sformatf("gain_step %0d after four counted reversals, expected 4", gain_step));

    // two blocked reversals in one slip skip only one more
    slip_reversal(10, "blocked");
    held_reversal(5, "blocked");
    held_reversal(100, "skipped");
    held_reversal(3, "counted");

    // at the floor the skip withholds the turning point
    slip_reversal(0, "blocked");
    held_reversal(100, "skipped");
    held_reversal(3, "counted");

    // restart clears the flag but not the guard
    slip_reversal(0, "blocked");
    restart = 1'b1;
    update();
    restart = 1'b0;
    verdict.check(!dut.skip && gain_step == 3'd0,
                  $sformatf("skip %0b and gain_step %0d after a restart, expected 0 and 0", dut.skip, gain_step));
    slip_step = 0;
    slip_turn_valid = 1'b0;
    held_reversal(100, "counted");
    verdict.check(gain_step == 3'd1, $sformatf("gain_step %0d after the restart's first reversal, expected 1", gain_step));

    // an irregular count with enable low, as in the hold after the pump is enabled, blocks the first reversal
    enable = 1'b0;
    regular = 1'b0;
    update();
    regular = 1'b1;
    update(100);
    verdict.check(dut.skip, "skip clear after an irregular count with enable low");
    enable = 1'b1;
    held_reversal(3, "skipped");
    held_reversal(3, "counted");
    verdict.check(gain_step == 3'd2, $sformatf("gain_step %0d after a slip with enable low, expected 2", gain_step));

    // a sudden phase hit turns the decision one update before the registered count shows it. That reversal is
    // counted but not confirmed, so it keeps the gain and the older turning point, and the irregular count
    // blocks the next reversal, whether the guard does too or not.
    held_reversal(100, "unconfirmed");
    verdict.check(gain_step == 3'd2 && dut.quiet == 6'd0,
                  $sformatf("gain_step %0d and quiet count %0d after a phase hit, expected 2 and 0", gain_step,
                            dut.quiet));
    held_reversal(5, "blocked");
    held_reversal(100, "skipped");
    held_reversal(3, "counted");
    held_reversal(100, "unconfirmed");
    held_reversal(100, "skipped");
    held_reversal(3, "counted");
    verdict.check(gain_step == 3'd4, $sformatf("gain_step %0d after the phase hits' reversals, expected 4", gain_step));

    // the guard reaches one update: a count that shows the slip two updates after the reversal comes after
    // its step-down, and it blocks only the next reversal
    slip_start();
    held_reversal(100, "counted");
    regular = 1'b0;
    update();
    regular = 1'b1;
    verdict.check(gain_step == 3'd1 && dut.skip,
                  $sformatf("gain_step %0d and skip %0b after a count two updates late, expected 1 and 1", gain_step,
                            dut.skip));
    held_reversal(100, "skipped");
    held_reversal(3, "counted");
  endtask

  // counted reversals with short holds from a restart up to the given step
  task automatic step_down_to(input int target_step, inout logic decision, inout int turn_point);
    int step;
    int turn_held;
    step = 0;
    start_from(10'd512, 1'b0);
    decision = 1'b0;
    turn_point = 512 * 64;
    update(4);
    while (step < target_step) begin
      decision = ~decision;
      early = decision;
      update(2);
      expect_reversal(step, 1'b1, decision, turn_point, turn_held, $sformatf("reversal at %0d", step));
      step++;
      expect_step_down(step, 1'b1, step > 1, decision, turn_point, turn_held, $sformatf("step-down to %0d", step));
      update(2);
    end
  endtask

  // one-sided decisions from the last reversal (decision 1 of the run), K_i back to step 2 at decision gear_run
  // from step 3 or 4 only, and the next two step-downs after it
  task automatic gear_case(input int run_step, input int floor_step);
    logic decision;
    int turn_point;
    int turn_held;
    int step;
    string label;
    label = $sformatf("run at gain_step %0d, floor %0d", run_step, floor_step);
    gain_floor = 3'(floor_step);
    step_down_to(run_step, decision, turn_point);

    // decisions 1 to 4 are the reversal and the three held after it
    for (int held = 5; held < gear_run; held++) begin
      update();
      if (gain_step != 3'(run_step)) break;
    end
    verdict.check(gain_step == 3'(run_step), $sformatf("%s: gain_step %0d after %0d one-sided decisions, expected %0d",
                                                       label, gain_step, gear_run - 1, run_step));
    step = run_step > 2 ? 2 : run_step;
    expect_move(step, gain_of(step), decision, $sformatf("%s: decision %0d", label, gear_run));
    update(2 * gear_run);
    verdict.check(gain_step == 3'(step), $sformatf("%s: gain_step %0d after %0d one-sided decisions, expected %0d",
                                                   label, gain_step, 3 * gear_run, step));
    $display("%s: gain_step %0d at decision %0d", label, gain_step, gear_run);

    // a gear-up drops the turning point, so the first step-down after it moves by the new gain
    while (step < floor_step) begin
      decision = ~decision;
      early = decision;
      update(2);
      expect_reversal(step, 1'b1, decision, turn_point, turn_held,
                      $sformatf("%s: reversal at %0d after the run", label, step));
      step++;
      expect_step_down(step, 1'b1, run_step > 2 ? step > 3 : run_step > 0, decision, turn_point, turn_held,
                       $sformatf("%s: step-down to %0d after the run", label, step));
      update(2);
      if (run_step <= 2) break;
    end
  endtask

  // a reversal that is not counted still ends the run
  task automatic gear_after_uncounted();
    logic decision;
    int turn_point;
    int turn_held;
    gain_floor = 3'd4;
    step_down_to(4, decision, turn_point);
    update(100);
    decision = ~decision;
    early = decision;
    update(2);
    regular = 1'b0;
    expect_reversal(4, 1'b0, decision, turn_point, turn_held, "uncounted reversal in a run at step 4");
    regular = 1'b1;
    update(gear_run - 2);
    verdict.check(gain_step == 3'd4, $sformatf("gain_step %0d at decision %0d after an uncounted reversal, expected 4",
                                               gain_step, gear_run - 1));
    expect_move(2, 4, decision, $sformatf("decision %0d after an uncounted reversal", gear_run));
  endtask

  // a load alone keeps the gain step and drops the turning point, so the next step-down has no jump
  task automatic load_alone();
    logic decision;
    int turn_point;
    int turn_held;
    gain_floor = 3'd4;
    step_down_to(1, decision, turn_point);
    preset = 10'd700;
    load = 1'b1;
    update();
    load = 1'b0;
    turn_point = 700 * 64;
    verdict.check(gain_step == 3'd1 && code == 10'd700,
                  $sformatf("gain_step %0d and code %0d after a load, expected 1 and 700", gain_step, code));
    update(3);
    decision = ~decision;
    early = decision;
    update(2);
    expect_reversal(1, 1'b1, decision, turn_point, turn_held, "first reversal after a load");
    expect_step_down(2, 1'b1, 1'b0, decision, turn_point, turn_held, "first step-down after a load");
    update(2);
    decision = ~decision;
    early = decision;
    update(2);
    expect_reversal(2, 1'b1, decision, turn_point, turn_held, "second reversal after a load");
    expect_step_down(3, 1'b1, 1'b1, decision, turn_point, turn_held, "second step-down after a load");
  endtask

  // a restart or a load in the update that sees a counted reversal leaves nothing pending, so no step-down follows
  task automatic cleared_at_reversal(input logic with_restart);
    string label;
    label = with_restart ? "restart" : "load";
    gain_floor = 3'd4;
    start_from(10'd512, 1'b0);
    update(4);
    early = 1'b1;
    update(2);
    verdict.check(dut.reversal && dut.counted, $sformatf("%s case: no counted reversal to clear", label));
    restart = with_restart;
    load = !with_restart;
    preset = 10'd512;
    update();
    restart = 1'b0;
    load = 1'b0;
    verdict.check(!dut.pending, $sformatf("pending after a %s at a counted reversal", label));
    update();
    verdict.check(gain_step == 3'd0, $sformatf("gain_step %0d after a %s at a counted reversal, expected 0",
                                               gain_step, label));
    verdict.check(!dut.turn_valid, $sformatf("turning point taken after a %s at a counted reversal", label));
  endtask

  // reversals at a low gain from a start at the rail, then held towards the rail
  task automatic slow_rail(input int floor_step);
    int reversals;
    gain_floor = 3'(floor_step);
    start_from(10'd1023, 1'b0);
    reversals = 0;
    while (reversals < floor_step || early) begin
      early = ~early;
      update(3);
      reversals++;
    end
    update(40);
    verdict.check(gain_step == 3'(floor_step), $sformatf("gain_step %0d at the top rail, expected %0d", gain_step,
                                                         floor_step));
    for (int k = 0; k < 40; k++) begin
      update();
      verdict.check(code == 10'd1023, $sformatf("slow code left the top rail (%0d) at gain_step %0d", code,
                                                floor_step));
    end
  endtask

  // slope at a slow gain: +-2 LSB (step 3) or +-1 LSB (step 4) in 64 updates, averaged over 32
  task automatic slow_slope(input int floor_step, input logic decision, input int expected);
    int first_sum;
    int last_sum;
    int first_code;
    int previous;
    int current;
    gain_floor = 3'(floor_step);
    start_from(10'd500, decision);
    for (int reversal = 0; reversal < floor_step; reversal++) begin
      early = ~early;
      update(3);
    end
    if (early != decision) begin
      early = decision;
      update(3);
    end

    // the last step-down lands an update after its reversal
    update();
    verdict.check(gain_step == 3'(floor_step), $sformatf("gain_step %0d after %0d reversals, expected %0d", gain_step,
                                                         floor_step, floor_step));
    first_sum = 0;
    last_sum  = 0;
    first_code = code;
    previous = code;
    for (int step = 0; step < 96; step++) begin
      if (step < 32) first_sum += code;
      if (step >= 64) last_sum += code;
      update();
      current = code;
      verdict.check(current - previous <= 1 && previous - current <= 1,
            $sformatf("slow code stepped by more than 1 LSB (%0d to %0d)", previous, current));
      previous = current;
    end
    verdict.check(gain_step == 3'(floor_step), $sformatf("gain_step %0d after 96 one-sided updates", gain_step));
    verdict.check((last_sum - first_sum) >= (expected - 1) * 32 && (last_sum - first_sum) <= (expected + 1) * 32,
          $sformatf("slow mean moved %0.3f LSB in 64 updates, expected %0d +- 1",
                    real'(last_sum - first_sum) / 32.0, expected));
    verdict.check(current - first_code >= 3 * expected / 2 - 1 && current - first_code <= 3 * expected / 2 + 1,
          $sformatf("slow code moved %0d LSB in 96 updates, expected %0d +- 1",
                    current - first_code, 3 * expected / 2));
    $display("gain_step %0d, early=%0b: mean moved %0.3f LSB in 64 updates", floor_step, decision,
             real'(last_sum - first_sum) / 32.0);
  endtask

  initial begin
    int last_code;
    int held;
    int turn_point;
    int turn_held;
    int trace[8];

    // reset
    gear_run = dut.GEAR_RUN;
    $display("gear-up at a run of %0d decisions", gear_run);
    #0.2 rst_n = 1'b0;
    #0.3;
    verdict.check(!$isunknown(code) && !$isunknown(gain_step), "output unknown during reset");
    verdict.check(code == 10'd512, $sformatf("reset code %0d, expected 512", code));
    verdict.check(gain_step == 3'd0, $sformatf("reset gain_step %0d, expected 0", gain_step));
    verdict.check(dut.quiet == 6'd63, $sformatf("reset quiet count %0d, expected full (63)", dut.quiet));
    verdict.check(dut.skip == 1'b0, "skip set during reset");
    verdict.check(dut.pending == 1'b0, "pending set during reset");
    early = 1'b1;
    #1 rst_n = 1'b1;
    #0.4 running = 1'b1;
    update(2);
    verdict.check(!$isunknown(code) && !$isunknown(gain_step), "output unknown after reset");

    // the first early decision after reset is no reversal against the synchroniser's reset value
    verdict.check(code == 10'd514, $sformatf("code %0d after two updates on the reset value, expected 514", code));
    for (int k = 0; k < 6; k++) begin
      update();
      verdict.check(gain_step == 3'd0, $sformatf("gain_step %0d after an early start from reset", gain_step));
    end
    verdict.check(code == 10'd508, $sformatf("code %0d after six early updates, expected 508", code));

    // the quiet count starts full, so the first reversal after reset counts, and its step-down has no jump
    early = 1'b0;
    update(2);
    turn_point = 512 * 64;
    expect_reversal(0, 1'b1, 1'b0, turn_point, turn_held, "first reversal after reset");
    expect_step_down(1, 1'b1, 1'b0, 1'b0, turn_point, turn_held, "first step-down after reset");

    // step-down from a known limit cycle
    limit_cycle_midpoint();

    // late after early at 1 LSB: the code turns up on the third update
    gain_floor = 3'd0;
    start_from(10'd400, 1'b1);
    update(4);
    trace[0] = code;
    early = 1'b0;
    for (int k = 1; k < 8; k++) begin
      update();
      trace[k] = code;
    end
    $display("late from update 0: %0d %0d %0d %0d %0d %0d %0d %0d", trace[0], trace[1],
             trace[2], trace[3], trace[4], trace[5], trace[6], trace[7]);
    verdict.check(trace[1] == trace[0] - 1 && trace[2] == trace[1] - 1,
          "code turned before the synchroniser latency");
    verdict.check(trace[3] == trace[2] + 1, "late decision did not raise the code on the third update");
    for (int k = 4; k < 8; k++)
      verdict.check(trace[k] == trace[k-1] + 1, "late code not rising 1 LSB an update");

    // early after late: the code turns down on the third update
    early = 1'b1;
    trace[0] = code;
    for (int k = 1; k < 8; k++) begin
      update();
      trace[k] = code;
    end
    verdict.check(trace[1] == trace[0] + 1 && trace[2] == trace[1] + 1,
          "code turned before the synchroniser latency");
    verdict.check(trace[3] == trace[2] - 1, "early decision did not lower the code on the third update");
    for (int k = 4; k < 8; k++)
      verdict.check(trace[k] == trace[k-1] - 1, "early code not falling 1 LSB an update");
    verdict.check(gain_step == 3'd0, $sformatf("gain_step %0d with gain_floor 0", gain_step));

    // gain schedule down to each floor
    for (int floor_step = FINAL_STEP; floor_step >= 0; floor_step--) schedule(floor_step);

    // a lower floor takes effect at once
    schedule(FINAL_STEP);
    gain_floor = 3'd1;
    update();
    verdict.check(gain_step == 3'd1, $sformatf("gain_step %0d after the floor fell to 1", gain_step));
    gain_floor = 3'd4;

    // restart returns to 1 LSB
    restart = 1'b1;
    update();
    restart = 1'b0;
    verdict.check(gain_step == 3'd0, $sformatf("gain_step %0d after restart, expected 0", gain_step));
    expect_move(0, 64, early, "first update after restart");
    expect_move(0, 64, early, "second update after restart");

    // slips, loads and gear-ups
    slip_rule();
    load_alone();
    cleared_at_reversal(1'b1);
    cleared_at_reversal(1'b0);
    for (int run_step = 0; run_step <= FINAL_STEP; run_step++) gear_case(run_step, FINAL_STEP);
    gear_case(3, 3);
    gear_after_uncounted();

    // enable low holds the accumulator and the schedule
    start_from(10'd600, 1'b0);
    enable = 1'b0;
    held = dut.accumulator;
    for (int k = 0; k < 40; k++) begin
      if (k % 5 == 0) early = ~early;
      update();
      verdict.check(dut.accumulator == held, "accumulator moved with enable low");
      verdict.check(code == 10'd600, $sformatf("code %0d with enable low, expected 600", code));
      verdict.check(gain_step == 3'd0, "gain stepped down with enable low");
    end
    early = 1'b0;
    update(3);
    enable = 1'b1;
    expect_move(0, 64, 1'b0, "first update after enable");
    verdict.check(code == 10'd601, $sformatf("code %0d one update after enable, expected 601", code));

    // top rail
    gain_floor = 3'd0;
    start_from(10'd1020, 1'b0);
    verdict.check(code == 10'd1020, $sformatf("load gave %0d, expected 1020", code));
    for (int k = 0; k < 12; k++) begin
      last_code = code;
      update();
      verdict.check(int'(code) >= last_code, $sformatf("code wrapped at the top (%0d to %0d)", last_code, code));
    end
    verdict.check(code == 10'd1023, $sformatf("top rail at %0d, expected 1023", code));
    early = 1'b1;
    update(2);
    verdict.check(code == 10'd1023, $sformatf("code %0d before the latency, expected 1023", code));
    update();
    verdict.check(code == 10'd1022 || code == 10'd1023,
          $sformatf("code %0d after leaving the top, expected 1022 or 1023", code));

    // bottom rail
    start_from(10'd3, 1'b1);
    verdict.check(code == 10'd3, $sformatf("load gave %0d, expected 3", code));
    for (int k = 0; k < 12; k++) begin
      last_code = code;
      update();
      verdict.check(int'(code) <= last_code, $sformatf("code wrapped at the bottom (%0d to %0d)", last_code, code));
    end
    verdict.check(code == 10'd0, $sformatf("bottom rail at %0d, expected 0", code));
    early = 1'b0;
    update(2);
    verdict.check(code == 10'd0, $sformatf("code %0d before the latency, expected 0", code));
    update();
    verdict.check(code == 10'd1, $sformatf("code %0d after leaving the bottom, expected 1", code));

    // rails at the slow gains
    slow_rail(3);
    slow_rail(FINAL_STEP);

    // delta-sigma mean at the slow gains
    slow_slope(3, 1'b0, 2);
    slow_slope(3, 1'b1, -2);
    slow_slope(FINAL_STEP, 1'b0, 1);
    slow_slope(FINAL_STEP, 1'b1, -1);

    // asynchronous reset while running
    start_from(10'd100, 1'b0);
    update(2);
    #0.5 rst_n = 1'b0;
    #0.1;
    verdict.check(code == 10'd512, $sformatf("code %0d during a running reset, expected 512", code));
    verdict.check(gain_step == 3'd0, $sformatf("gain_step %0d during a running reset, expected 0", gain_step));
    update();
    verdict.check(code == 10'd512, $sformatf("code %0d held in reset, expected 512", code));
    rst_n = 1'b1;
    update(2);

    running = 1'b0;
    verdict.finish();
  end

  initial begin
    #100000;
    verdict.time_out();
  end

endmodule
