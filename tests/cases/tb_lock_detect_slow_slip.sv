`timescale 1ps / 1ps

module tb_lock_detect_slow_slip;

  tb_checks verdict ();

  localparam int PERIOD = 2500;
  localparam int WINDOWS = 12;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        active = 1'b0;
  logic        in_lock = 1'b0;
  logic        early = 1'b0;
  logic [11:0] count = 12'd256;
  logic        count_done = 1'b0;
  logic        count_start;
  logic        lock;
  logic        lost;

  int update_index = 0;
  int locks = 0;

  tayra_lock_detect dut (
      .clk(clk),
      .rst_n(rst_n),
      .active(active),
      .in_lock(in_lock),
      .early(early),
      .code(10'd500),
      .gain_step(3'd4),
      .count(count),
      .count_done(count_done),
      .count_start(count_start),
      .lock(lock),
      .lost(lost)
  );

  always #(PERIOD / 2) clk = ~clk;

  // 128 early decisions in every window
  always @(posedge clk) begin
    update_index <= update_index + 1;
    early <= #100 ((update_index * 37) % 256) < 128;
  end

  task automatic updates(input int number);
    repeat (number) @(posedge clk);
    #200;
  endtask

  // one edge in 768 updates, with every window balanced
  initial begin
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    updates(4);
    active = 1'b1;
    for (int window = 0; window < WINDOWS; window++) begin
      updates(255);
      count = window % 3 == 2 ? 12'd257 : 12'd256;
      count_done = 1'b1;
      updates(1);
      count_done = 1'b0;
      if (lock) locks++;
    end
    verdict.check(locks == 0, $sformatf("%0d lock claims on 256, 256 and 257 with balanced decisions", locks));
    verdict.finish();
  end

  initial begin
    #100000000;
    verdict.time_out();
  end

endmodule
