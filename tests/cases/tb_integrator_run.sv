`timescale 1ns / 1ps

module tb_integrator_run;

  tb_checks verdict ();

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       early = 1'b0;
  logic [9:0] code;
  logic [2:0] gain_step;
  logic       settled;
  logic       running = 1'b0;
  int         final_updates;
  int         turned_at;
  logic       early_final = 1'b1;
  logic [9:0] code_final;
  logic [2:0] gain_step_final;
  logic       settled_final;
  logic       early_skip = 1'b0;
  logic [9:0] code_skip;
  logic [2:0] gain_step_skip;
  logic       settled_skip;
  logic       skip_done = 1'b0;
  int         skip_turned_at;

  tayra_integrator_run #(.RESET_CODE(10'd400), .START_GAIN_STEP(3'd2), .WINDOW(20), .AFTER(2)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(1'b1),
      .restart(1'b0),
      .early(early),
      .regular(1'b1),
      .load(1'b0),
      .preset(10'd0),
      .gain_floor(3'd4),
      .code(code),
      .gain_step(gain_step),
      .settled(settled)
  );

  // a run that starts at the final step with early decisions: the synchroniser's reset value is no decision, so the
  // first sampled one is not a reversal
  tayra_integrator_run #(.RESET_CODE(10'd400), .START_GAIN_STEP(3'd4), .WINDOW(20), .AFTER(2)) dut_final (
      .clk(clk),
      .rst_n(rst_n),
      .enable(1'b1),
      .restart(1'b0),
      .early(early_final),
      .regular(1'b1),
      .load(1'b0),
      .preset(10'd0),
      .gain_floor(3'd4),
      .code(code_final),
      .gain_step(gain_step_final),
      .settled(settled_final)
  );

  // a run at the final step whose decision turns within its first SKIP updates, as on a phase step's own decay
  tayra_integrator_run #(.RESET_CODE(10'd400), .START_GAIN_STEP(3'd4), .WINDOW(20), .AFTER(2), .SKIP(10)) dut_skip (
      .clk(clk),
      .rst_n(rst_n),
      .enable(1'b1),
      .restart(1'b0),
      .early(early_skip),
      .regular(1'b1),
      .load(1'b0),
      .preset(10'd0),
      .gain_floor(3'd4),
      .code(code_skip),
      .gain_step(gain_step_skip),
      .settled(settled_skip)
  );

  initial begin
    wait (running);
    repeat (5) @(posedge clk);
    #0.1 early_skip = 1'b1;
    // the turn from late to early is seen at the seventh update, inside the skip: one-sided from there on
    for (int k = 1; k <= 40; k++) begin
      @(posedge clk);
      #0.1;
      verdict.check(!settled_skip, $sformatf("a run settled on a reversal within its skip, %0d updates after it", k));
    end
    early_skip = 1'b0;
    skip_turned_at = -1;
    for (int k = 1; k <= 8; k++) begin
      @(posedge clk);
      #0.1;
      if (settled_skip && skip_turned_at < 0) skip_turned_at = k;
    end
    verdict.check(skip_turned_at == 5, $sformatf("after its skip, settled %0d updates after the reversal, not 5", skip_turned_at));
    skip_done = 1'b1;
  end

  always #1.25 if (running) clk = ~clk;

  task automatic update(input int count = 1);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    running = 1'b1;
    update();
    verdict.check(gain_step == 3'd2, $sformatf("the run starts at gain step 2, not %0d", gain_step));
    verdict.check(code == 10'd400, $sformatf("the run starts at code 400, not %0d", code));

    verdict.check(gain_step_final == 3'd4, $sformatf("the second run starts at the final step, not %0d", gain_step_final));

    // late decisions at 1/16 lsb: 16 updates raise the code by one
    update(18);
    verdict.check(gain_step == 3'd2, "one-sided decisions keep the gain step");
    verdict.check(code == 10'd401, $sformatf("16 late updates at 1/16 lsb raise the code to 401, not %0d", code));

    // two reversals take the gain to the final step
    early = 1'b1;
    update(6);
    verdict.check(gain_step == 3'd3, $sformatf("the first reversal steps down to 3, not %0d", gain_step));
    early = 1'b0;
    update(6);
    verdict.check(gain_step == 3'd4, $sformatf("the second reversal steps down to the final step, not %0d", gain_step));
    verdict.check(!settled, "no reversal at the final step yet");

    // one-sided at the final step: no settling however long
    final_updates = 0;
    while (final_updates < 40) begin
      update();
      final_updates++;
      verdict.check(!settled, $sformatf("settled after %0d one-sided updates at the final step", final_updates));
    end

    verdict.check(!settled_final, "a run at the final step with early decisions alone settled on the synchroniser's reset value");
    verdict.check(code_final < 10'd400, $sformatf("early decisions at the final step lower the code, not %0d", code_final));

    // a reversal at the final step settles the run two updates after the integrator sees it
    early = 1'b1;
    turned_at = -1;
    for (int k = 1; k <= 8; k++) begin
      update();
      if (settled && turned_at < 0) turned_at = k;
    end
    verdict.check(turned_at == 5, $sformatf("settled %0d updates after the reversal, not 5", turned_at));

    // a reversal soon after the final step waits for a whole window there
    rst_n = 1'b0;
    #0.5 rst_n = 1'b1;
    early = 1'b0;
    update(4);
    early = 1'b1;
    update(6);
    early = 1'b0;
    final_updates = 0;
    while (gain_step != 3'd4 && final_updates < 20) begin
      update();
      final_updates++;
    end
    verdict.check(gain_step == 3'd4, "the second start reaches the final step");
    early = 1'b1;
    final_updates = 1;
    while (!settled && final_updates < 40) begin
      update();
      final_updates++;
    end
    // settled is read in the update that follows 20 whole updates at the final step
    verdict.check(final_updates == 21,
                  $sformatf("with an early reversal the run settles after 20 updates at the final step, not %0d", final_updates - 1));
    wait (skip_done);
    verdict.finish();
  end

  initial begin
    #5000;
    verdict.time_out();
  end

endmodule
