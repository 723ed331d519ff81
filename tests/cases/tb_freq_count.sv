`timescale 1ps / 1ps

module tb_freq_count;

  tb_checks verdict ();

  localparam int PERIOD = 2500;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb;
  logic        start = 1'b0;
  logic        long_window = 1'b1;
  logic [11:0] count;
  logic        done;

  int delays[11] = '{0, 1, 10, 300, 1249, 1250, 1251, 1260, 2000, 2490, 2499};

  tb_feedback_clock feedback (.fb(fb));

  tayra_freq_count dut (
      .clk(clk),
      .rst_n(rst_n),
      .fb(fb),
      .start(start),
      .long_window(long_window),
      .count(count),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic measure(input longint period_fs, input longint delay_fs, input bit long, input int expected,
                         input string label);
    int seen[4];
    long_window = long;
    @(posedge clk);
    feedback.start(period_fs, delay_fs);
    repeat (8) @(posedge clk);
    #100 start = 1'b1;
    @(posedge clk);
    #100 start = 1'b0;
    for (int window = 0; window < 4; window++) begin
      do begin
        @(posedge clk);
        #1;
      end while (!done);
      seen[window] = count;
      verdict.check(count == 12'(expected), $sformatf("%s: window %0d counted %0d, expected %0d", label, window,
                                              count, expected));
    end
    $display("%s: %0d %0d %0d %0d", label, seen[0], seen[1], seen[2], seen[3]);
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    verdict.check(!$isunknown(count) && !$isunknown(done), "outputs unknown after reset");

    // locked feedback at phases across the reference period, falling edges near the sampling edge too
    foreach (delays[i]) begin
      measure(2500000, longint'(delays[i]) * 1000, 1'b1, 256, $sformatf("locked, delay %0d ps, 256", delays[i]));
      measure(2500000, longint'(delays[i]) * 1000, 1'b0, 64, $sformatf("locked, delay %0d ps, 64", delays[i]));
    end

    // other frequencies with an exact number of edges a window
    measure(2133333, 700000, 1'b1, 300, "300 edges in 256 cycles");
    measure(2133333, 700000, 1'b0, 75, "75 edges in 64 cycles");
    measure(3200000, 1250000, 1'b1, 200, "200 edges in 256 cycles");
    measure(1250000, 100000, 1'b1, 512, "twice the reference, 512 in 256 cycles");
    measure(1250000, 100000, 1'b0, 128, "twice the reference, 128 in 64 cycles");
    measure(5000000, 2499000, 1'b0, 32, "half the reference, 32 in 64 cycles");

    verdict.finish();
  end

  initial begin
    #50000000;
    verdict.time_out();
  end

endmodule
