`timescale 1ps / 1ps

module tb_freq_count;

  tb_checks verdict ();

  localparam int PERIOD = 2500;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb;
  logic        fb_clock;
  logic        fb_direct = 1'b0;
  logic        direct = 1'b0;
  logic        start = 1'b0;
  logic        long_window = 1'b1;
  logic [11:0] count;
  logic        done;
  logic        regular;

  int delays[11] = '{0, 1, 10, 300, 1249, 1250, 1251, 1260, 2000, 2490, 2499};

  tb_feedback_clock feedback (.fb(fb_clock));

  assign fb = direct ? fb_direct : fb_clock;

  tayra_freq_count dut (
      .clk(clk),
      .rst_n(rst_n),
      .fb(fb),
      .start(start),
      .long_window(long_window),
      .count(count),
      .done(done),
      .regular(regular)
  );

  always #(PERIOD / 2) clk = ~clk;

  // updates with regular low, sampled mid-period
  task automatic irregular_updates(input int number, output int irregular);
    irregular = 0;
    repeat (number) begin
      @(negedge clk);
      verdict.check(!$isunknown(regular), "regular unknown");
      irregular += !regular;
    end
  endtask

  task automatic measure(input longint period_fs, input longint delay_fs, input bit long, input int expected,
                         input string label);
    int seen[4];
    int expected_irregular;
    int irregular;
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

    // with one or two edges an update (or none or one), the updates of other than one edge in 256
    // are the distance of the edge count from 256
    expected_irregular = (long ? expected : 4 * expected) - 256;
    if (expected_irregular < 0) expected_irregular = -expected_irregular;
    irregular_updates(256, irregular);
    verdict.check(irregular == expected_irregular, $sformatf("%s: regular low in %0d of 256 updates, expected %0d",
                                                             label, irregular, expected_irregular));
    $display("%s: %0d %0d %0d %0d, %0d irregular updates", label, seen[0], seen[1], seen[2], seen[3], irregular);
  endtask

  // a directly driven feedback at the reference rate, falling 1850 ps after each rising reference edge, with
  // the falling edge of one update taken out (missing) or doubled (extra)
  task automatic odd_edge(input bit extra, input string label);
    int irregular;
    int first_irregular;
    irregular = 0;
    first_irregular = -1;
    feedback.stop();
    direct = 1'b1;
    fork
      begin
        for (int update = 0; update < 200; update++) begin
          @(posedge clk);
          if (update == 100 && !extra) continue;
          if (update == 100) begin
            #200 fb_direct = 1'b1;
            #400 fb_direct = 1'b0;
            #300;
          end else begin
            #600;
          end
          fb_direct = 1'b1;
          #1250 fb_direct = 1'b0;
        end
      end
      begin
        // the falling edge of update k reaches the registered regular in the period after reference edge k + 4
        for (int edge_index = 1; edge_index <= 200; edge_index++) begin
          @(posedge clk);
          #(PERIOD / 2);
          if (edge_index > 8 && !regular) begin
            if (irregular == 0) first_irregular = edge_index;
            irregular++;
          end
        end
      end
    join
    direct = 1'b0;
    fb_direct = 1'b0;
    verdict.check(irregular == 1, $sformatf("%s: regular low in %0d updates, expected 1", label, irregular));
    verdict.check(first_irregular == 104, $sformatf("%s: regular low after reference edge %0d, expected 104", label,
                                                    first_irregular));
    $display("%s: regular low in %0d update, after reference edge %0d", label, irregular, first_irregular);
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    verdict.check(!$isunknown(count) && !$isunknown(done) && !$isunknown(regular), "outputs unknown after reset");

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

    // one falling edge missing, one extra
    odd_edge(1'b0, "missing falling edge");
    odd_edge(1'b1, "extra falling edge");

    verdict.finish();
  end

  initial begin
    #200000000;
    verdict.time_out();
  end

endmodule
