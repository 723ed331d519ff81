`timescale 1ns / 1ps

module tb_integrator;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       early = 1'b0;
  logic       locked = 1'b0;
  logic       load = 1'b0;
  logic [9:0] preset = '0;
  logic [9:0] code;
  logic       running = 1'b0;

  int checks = 0;
  int failures = 0;

  tayra_integrator dut (
      .clk(clk),
      .rst_n(rst_n),
      .early(early),
      .locked(locked),
      .load(load),
      .preset(preset),
      .code(code)
  );

  always #1.25 if (running) clk = ~clk;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // inputs change 100 ps after a rising edge, as the sampling flop's q does
  task automatic update(input int count = 1);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  task automatic start_from(input logic [9:0] value, input logic decision);
    early  = decision;
    load   = 1'b1;
    preset = value;
    update(3);
    load = 1'b0;
  endtask

  // no unknown on the output once reset has been applied
  always @(negedge clk)
    if (running) check(!$isunknown(code), "code has an unknown bit");

  // locked gain over a window: +-2 LSB in 64 updates, averaged over 32
  task automatic locked_slope(input logic decision, input int expected);
    int first_sum;
    int last_sum;
    int first_code;
    int previous;
    int current;
    first_sum = 0;
    last_sum  = 0;
    locked = 1'b1;
    start_from(10'd500, decision);
    first_code = code;
    previous = code;
    for (int step = 0; step < 96; step++) begin
      if (step < 32) first_sum += code;
      if (step >= 64) last_sum += code;
      update();
      current = code;
      check(current - previous <= 1 && previous - current <= 1,
            $sformatf("locked code stepped by more than 1 LSB (%0d to %0d)", previous, current));
      previous = current;
    end
    check((last_sum - first_sum) >= (expected - 1) * 32 && (last_sum - first_sum) <= (expected + 1) * 32,
          $sformatf("locked mean moved %0.3f LSB in 64 updates, expected %0d +- 1",
                    real'(last_sum - first_sum) / 32.0, expected));
    check(current - first_code >= 3 * expected / 2 - 1 && current - first_code <= 3 * expected / 2 + 1,
          $sformatf("locked code moved %0d LSB in 96 updates, expected %0d +- 1",
                    current - first_code, 3 * expected / 2));
    $display("locked, early=%0b: mean moved %0.3f LSB in 64 updates", decision,
             real'(last_sum - first_sum) / 32.0);
    locked = 1'b0;
  endtask

  initial begin
    int last_code;
    int trace[8];

    // reset
    #0.2 rst_n = 1'b0;
    #0.3;
    check(!$isunknown(code), "code unknown during reset");
    check(code == 10'd512, $sformatf("reset code %0d, expected 512", code));
    #1 rst_n = 1'b1;
    #0.4 running = 1'b1;
    update(2);
    check(!$isunknown(code), "code unknown after reset");

    // late after early: the code turns up on the third update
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
    check(trace[1] == trace[0] - 1 && trace[2] == trace[1] - 1,
          "code turned before the synchroniser latency");
    check(trace[3] == trace[2] + 1, "late decision did not raise the code on the third update");
    for (int k = 4; k < 8; k++)
      check(trace[k] == trace[k-1] + 1, "late code not rising 1 LSB an update");

    // early after late: the code turns down on the third update
    early = 1'b1;
    trace[0] = code;
    for (int k = 1; k < 8; k++) begin
      update();
      trace[k] = code;
    end
    $display("early from update 0: %0d %0d %0d %0d %0d %0d %0d %0d", trace[0], trace[1],
             trace[2], trace[3], trace[4], trace[5], trace[6], trace[7]);
    check(trace[1] == trace[0] + 1 && trace[2] == trace[1] + 1,
          "code turned before the synchroniser latency");
    check(trace[3] == trace[2] - 1, "early decision did not lower the code on the third update");
    for (int k = 4; k < 8; k++)
      check(trace[k] == trace[k-1] - 1, "early code not falling 1 LSB an update");

    // top rail
    start_from(10'd1020, 1'b0);
    check(code == 10'd1020, $sformatf("load gave %0d, expected 1020", code));
    for (int k = 0; k < 12; k++) begin
      last_code = code;
      update();
      check(int'(code) >= last_code, $sformatf("code wrapped at the top (%0d to %0d)", last_code, code));
    end
    check(code == 10'd1023, $sformatf("top rail at %0d, expected 1023", code));
    locked = 1'b1;
    for (int k = 0; k < 40; k++) begin
      update();
      check(code == 10'd1023, $sformatf("locked code left the top rail (%0d)", code));
    end
    locked = 1'b0;
    early = 1'b1;
    update(2);
    check(code == 10'd1023, $sformatf("code %0d before the latency, expected 1023", code));
    update();
    check(code == 10'd1022 || code == 10'd1023,
          $sformatf("code %0d after leaving the top, expected 1022 or 1023", code));
    update();
    check(code == 10'd1021 || code == 10'd1022,
          $sformatf("code %0d a second update after leaving the top, expected 1021 or 1022", code));

    // bottom rail
    start_from(10'd3, 1'b1);
    check(code == 10'd3, $sformatf("load gave %0d, expected 3", code));
    for (int k = 0; k < 12; k++) begin
      last_code = code;
      update();
      check(int'(code) <= last_code, $sformatf("code wrapped at the bottom (%0d to %0d)", last_code, code));
    end
    check(code == 10'd0, $sformatf("bottom rail at %0d, expected 0", code));
    locked = 1'b1;
    for (int k = 0; k < 40; k++) begin
      update();
      check(code == 10'd0, $sformatf("locked code left the bottom rail (%0d)", code));
    end
    locked = 1'b0;
    early = 1'b0;
    update(2);
    check(code == 10'd0, $sformatf("code %0d before the latency, expected 0", code));
    update();
    check(code == 10'd1, $sformatf("code %0d after leaving the bottom, expected 1", code));

    // locked gain
    locked_slope(1'b0, 2);
    locked_slope(1'b1, -2);

    // asynchronous reset while running
    start_from(10'd100, 1'b0);
    #0.5 rst_n = 1'b0;
    #0.1;
    check(code == 10'd512, $sformatf("code %0d during a running reset, expected 512", code));
    update();
    check(code == 10'd512, $sformatf("code %0d held in reset, expected 512", code));
    rst_n = 1'b1;
    update(2);

    running = 1'b0;
    if (failures == 0) $display("VERDICT PASS %0d checks", checks);
    else $display("VERDICT FAIL %0d of %0d checks", failures, checks);
    $finish;
  end

  initial begin
    #100000;
    $display("VERDICT FAIL timeout");
    $finish;
  end

endmodule
