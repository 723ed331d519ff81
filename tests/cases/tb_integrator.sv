`timescale 1ns / 1ps

module tb_integrator;

  tb_checks verdict ();

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b1;
  logic       restart = 1'b0;
  logic       early = 1'b0;
  logic       load = 1'b0;
  logic [9:0] preset = '0;
  logic [1:0] gain_floor = 2'd3;
  logic [9:0] code;
  logic [1:0] gain_step;
  logic       running = 1'b0;

  tayra_integrator dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .restart(restart),
      .early(early),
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

  function automatic int gain_of(input logic [1:0] step);
    case (step)
      2'd0: return 64;
      2'd1: return 16;
      2'd2: return 4;
      default: return 2;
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
    verdict.check(gain_step == expected_step[1:0],
          $sformatf("%s: gain_step %0d, expected %0d", label, gain_step, expected_step));
    verdict.check(moved == (decision ? -expected_gain : expected_gain),
          $sformatf("%s: accumulator moved %0d, expected %0d", label, moved,
                    decision ? -expected_gain : expected_gain));
  endtask

  // the update that sees a reversal: a step-down lands midway between the last two turning points
  task automatic expect_reversal(input int expected_step, input logic stepped, input logic decision,
                                 inout int turn_point, input string label);
    int start_value;
    int expected;
    start_value = dut.accumulator;
    update();
    expected = stepped ? (turn_point + start_value) / 2
                       : start_value + (decision ? -gain_of(expected_step[1:0]) : gain_of(expected_step[1:0]));
    verdict.check(gain_step == expected_step[1:0],
          $sformatf("%s: gain_step %0d, expected %0d", label, gain_step, expected_step));
    verdict.check(int'(dut.accumulator) == expected,
          $sformatf("%s: accumulator %0d, expected %0d", label, dut.accumulator, expected));
    turn_point = start_value;
  endtask

  // reversals after a held decision, each seen L = 2 updates after the sampler
  task automatic schedule(input logic [1:0] floor_step);
    logic decision;
    logic stepped;
    int step;
    int turn_point;
    gain_floor = floor_step;
    start_from(10'd512, 1'b0);
    decision = 1'b0;
    step = 0;
    turn_point = 512 * 64;
    for (int k = 0; k < 4; k++) expect_move(0, 64, decision, "held late at step 0");
    for (int reversal = 1; reversal <= 5; reversal++) begin
      decision = ~decision;
      early = decision;
      expect_move(step, gain_of(step[1:0]), ~decision, "before the synchroniser latency");
      expect_move(step, gain_of(step[1:0]), ~decision, "before the synchroniser latency");
      stepped = step < floor_step;
      if (stepped) step++;
      expect_reversal(step, stepped, decision, turn_point,
                      $sformatf("reversal %0d, floor %0d", reversal, floor_step));
      for (int k = 0; k < 3; k++)
        expect_move(step, gain_of(step[1:0]), decision, "held after a reversal");
    end
    $display("floor %0d: gain_step %0d after five reversals", floor_step, gain_step);
  endtask

  // a limit cycle at 1 LSB between turning points a and b, then a step-down to (a + b) / 2
  task automatic limit_cycle_midpoint();
    int a_point;
    int b_point;
    gain_floor = 2'd0;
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
    gain_floor = 2'd1;
    early = ~early;
    update(2);
    a_point = b_point;
    b_point = dut.accumulator;
    update();
    verdict.check(gain_step == 2'd1, $sformatf("gain_step %0d after the floor rose, expected 1", gain_step));
    verdict.check(int'(dut.accumulator) == (a_point + b_point) / 2,
          $sformatf("step-down from turning points %0d and %0d gave %0d, expected %0d", a_point, b_point,
                    dut.accumulator, (a_point + b_point) / 2));
    $display("limit cycle between %0d and %0d: step-down to %0d", a_point, b_point, dut.accumulator);
    gain_floor = 2'd3;
  endtask

  // slope at the slow gain: +-2 LSB in 64 updates, averaged over 32
  task automatic slow_slope(input logic decision, input int expected);
    int first_sum;
    int last_sum;
    int first_code;
    int previous;
    int current;
    gain_floor = 2'd3;
    start_from(10'd500, decision);
    for (int reversal = 0; reversal < 3; reversal++) begin
      early = ~early;
      update(3);
    end
    early = decision;
    update(3);
    verdict.check(gain_step == 2'd3, $sformatf("gain_step %0d after three reversals, expected 3", gain_step));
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
    verdict.check((last_sum - first_sum) >= (expected - 1) * 32 && (last_sum - first_sum) <= (expected + 1) * 32,
          $sformatf("slow mean moved %0.3f LSB in 64 updates, expected %0d +- 1",
                    real'(last_sum - first_sum) / 32.0, expected));
    verdict.check(current - first_code >= 3 * expected / 2 - 1 && current - first_code <= 3 * expected / 2 + 1,
          $sformatf("slow code moved %0d LSB in 96 updates, expected %0d +- 1",
                    current - first_code, 3 * expected / 2));
    $display("gain_step 3, early=%0b: mean moved %0.3f LSB in 64 updates", decision,
             real'(last_sum - first_sum) / 32.0);
  endtask

  initial begin
    int last_code;
    int held;
    int trace[8];

    // reset
    #0.2 rst_n = 1'b0;
    #0.3;
    verdict.check(!$isunknown(code) && !$isunknown(gain_step), "output unknown during reset");
    verdict.check(code == 10'd512, $sformatf("reset code %0d, expected 512", code));
    verdict.check(gain_step == 2'd0, $sformatf("reset gain_step %0d, expected 0", gain_step));
    early = 1'b1;
    #1 rst_n = 1'b1;
    #0.4 running = 1'b1;
    update(2);
    verdict.check(!$isunknown(code) && !$isunknown(gain_step), "output unknown after reset");

    // the first early decision after reset is no reversal against the synchroniser's reset value
    verdict.check(code == 10'd514, $sformatf("code %0d after two updates on the reset value, expected 514", code));
    for (int k = 0; k < 6; k++) begin
      update();
      verdict.check(gain_step == 2'd0, $sformatf("gain_step %0d after an early start from reset", gain_step));
    end
    verdict.check(code == 10'd508, $sformatf("code %0d after six early updates, expected 508", code));
    early = 1'b0;
    update(3);
    verdict.check(gain_step == 2'd1, $sformatf("gain_step %0d after the first reversal, expected 1", gain_step));

    // step-down from a known limit cycle
    limit_cycle_midpoint();

    // late after early at 1 LSB: the code turns up on the third update
    gain_floor = 2'd0;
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
    verdict.check(gain_step == 2'd0, $sformatf("gain_step %0d with gain_floor 0", gain_step));

    // gain schedule down to each floor
    for (int floor_step = 3; floor_step >= 0; floor_step--) schedule(floor_step[1:0]);

    // a lower floor takes effect at once
    gain_floor = 2'd3;
    schedule(2'd3);
    gain_floor = 2'd1;
    update();
    verdict.check(gain_step == 2'd1, $sformatf("gain_step %0d after the floor fell to 1", gain_step));
    gain_floor = 2'd3;

    // restart returns to 1 LSB
    restart = 1'b1;
    update();
    restart = 1'b0;
    verdict.check(gain_step == 2'd0, $sformatf("gain_step %0d after restart, expected 0", gain_step));
    expect_move(0, 64, early, "first update after restart");
    expect_move(0, 64, early, "second update after restart");

    // enable low holds the accumulator and the schedule
    start_from(10'd600, 1'b0);
    enable = 1'b0;
    held = dut.accumulator;
    for (int k = 0; k < 40; k++) begin
      if (k % 5 == 0) early = ~early;
      update();
      verdict.check(dut.accumulator == held, "accumulator moved with enable low");
      verdict.check(code == 10'd600, $sformatf("code %0d with enable low, expected 600", code));
      verdict.check(gain_step == 2'd0, "gain stepped down with enable low");
    end
    early = 1'b0;
    update(3);
    enable = 1'b1;
    expect_move(0, 64, 1'b0, "first update after enable");
    verdict.check(code == 10'd601, $sformatf("code %0d one update after enable, expected 601", code));

    // top rail
    gain_floor = 2'd0;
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

    // rails at the slow gain
    gain_floor = 2'd3;
    start_from(10'd1023, 1'b0);
    for (int reversal = 0; reversal < 3; reversal++) begin
      early = ~early;
      update(3);
    end
    early = 1'b0;
    update(40);
    verdict.check(gain_step == 2'd3, $sformatf("gain_step %0d at the top rail, expected 3", gain_step));
    for (int k = 0; k < 40; k++) begin
      update();
      verdict.check(code == 10'd1023, $sformatf("slow code left the top rail (%0d)", code));
    end

    // delta-sigma mean at the slow gain
    slow_slope(1'b0, 2);
    slow_slope(1'b1, -2);

    // asynchronous reset while running
    start_from(10'd100, 1'b0);
    update(2);
    #0.5 rst_n = 1'b0;
    #0.1;
    verdict.check(code == 10'd512, $sformatf("code %0d during a running reset, expected 512", code));
    verdict.check(gain_step == 2'd0, $sformatf("gain_step %0d during a running reset, expected 0", gain_step));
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
