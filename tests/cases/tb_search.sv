`timescale 1ps / 1ps

module tb_search;

  localparam int PERIOD = 2500;
  localparam real BAND_RATIO = 1.075;

  tb_checks verdict ();

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        band_go = 1'b0;
  logic        dac_go = 1'b0;
  logic [11:0] count = '0;
  logic        count_done = 1'b0;
  logic [3:0]  band;
  logic [9:0]  code;
  logic        count_start;
  logic        count_long;
  logic        band_done;
  logic        dac_done;
  logic        failed;

  // oscillator relative to the target, so that the target count is 64 or 256 cycles' worth
  real target = 1.0;
  real dac_span = 0.3;

  // paths taken: band fail, band extra count, DAC fail, DAC extra count passed
  int paths[4] = '{0, 0, 0, 0};

  tayra_search dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic real frequency(input int at_band, input int at_code);
    return (BAND_RATIO ** at_band) * (1.0 + dac_span * (real'(at_code) - 512.0) / 1024.0) / target;
  endfunction

  function automatic int edges(input int at_band, input int at_code, input int cycles);
    return int'($floor(cycles * frequency(at_band, at_code) + 0.5));
  endfunction

  // counter stand-in: the window's count from the band and code at its start
  task automatic window(input int cycles, input int result);
    repeat (cycles) @(posedge clk);
    count <= #100 12'(result);
    count_done <= #100 1'b1;
    @(posedge clk);
    count_done <= #100 1'b0;
  endtask

  always @(posedge clk)
    if (count_start) begin
      fork
        window(count_long ? 256 : 64, edges(band, code, count_long ? 256 : 64));
      join_none
    end

  task automatic start(input bit dac);
    @(posedge clk);
    #100 {dac_go, band_go} = dac ? 2'b10 : 2'b01;
    @(posedge clk);
    #100 {dac_go, band_go} = 2'b00;
  endtask

  // updates until done or failed, returning which
  task automatic wait_result(input int limit, output int updates, output bit was_failed, output bit was_done);
    updates = 0;
    was_failed = 0;
    was_done = 0;
    while (!was_failed && !was_done && updates < limit) begin
      @(posedge clk);
      #200;
      updates++;
      was_failed = failed;
      was_done = band_done || dac_done;
    end
  endtask

  task automatic search(input real new_target);
    int updates;
    bit was_failed;
    bit was_done;
    int best;
    int best_distance;
    bit band_end_off;
    bit code_end_off;
    real error;

    target = new_target;
    best = 0;
    best_distance = 1 << 20;
    for (int b = 0; b < 16; b++) begin
      int distance;
      distance = edges(b, 512, 64) - 64;
      if (distance < 0) distance = -distance;
      if (distance < best_distance) begin
        best = b;
        best_distance = distance;
      end
    end
    band_end_off = edges(15, 512, 64) < 63 || edges(0, 512, 64) > 65;

    start(1'b0);
    wait_result(400, updates, was_failed, was_done);
    verdict.check(was_failed || was_done, $sformatf("target %0.4f: band search never ended", target));
    verdict.check(!was_failed, $sformatf("target %0.4f: band search failed (band %0d)", target, band));
    if (was_failed) return;
    if (band_end_off) begin
      paths[0]++;
      verdict.check(band == (edges(15, 512, 64) < 63 ? 4'd15 : 4'd0),
                    $sformatf("target %0.4f: band search ended on band %0d, not on the end band", target, band));
    end
    if (updates == 345) paths[1]++;
    verdict.check(updates == 276 || updates == 345,
                  $sformatf("target %0.4f: band search took %0d updates", target, updates));
    verdict.check(edges(band, 512, 64) - 64 <= best_distance && 64 - edges(band, 512, 64) <= best_distance,
                  $sformatf("target %0.4f: band %0d counts %0d, band %0d counts %0d", target, band,
                            edges(band, 512, 64), best, edges(best, 512, 64)));

    code_end_off = edges(band, 1023, 256) < 255 || edges(band, 0, 256) > 257;
    start(1'b1);
    wait_result(1400, updates, was_failed, was_done);
    verdict.check(was_failed || was_done, $sformatf("target %0.4f: DAC search never ended", target));
    verdict.check(was_failed == code_end_off,
                  $sformatf("target %0.4f: DAC search failed %0b, expected %0b (band %0d, code %0d)", target,
                            was_failed, code_end_off, band, code));
    if (was_failed) begin
      paths[2]++;
      return;
    end
    if (updates == 1305) paths[3]++;
    verdict.check(updates == 1044 || updates == 1305,
                  $sformatf("target %0.4f: DAC search took %0d updates", target, updates));
    verdict.check(code[5:0] == 6'b100000, $sformatf("target %0.4f: code %0d is not a segment middle", target, code));
    error = frequency(band, code) - 1.0;
    if (updates == 1044)
      verdict.check(error < 0.015 && error > -0.015,
                    $sformatf("target %0.4f: band %0d code %0d leaves %0.2f %%", target, band, code, 100 * error));
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    verdict.check(band == 4'd8 && code == 10'd512, "band and code after reset");

    // targets from below band 0 to above band 15, with the DAC ends in the end bands
    for (int step = 0; step <= 120; step++)
      search(BAND_RATIO ** (-1.5 + 0.15 * step));

    // a DAC span of +-2.5 % leaves targets between bands to the DAC's end segments
    dac_span = 0.05;
    for (int step = 0; step <= 40; step++)
      search(BAND_RATIO ** (6.0 + 0.025 * step));

    // one count either side of the DAC's end tolerance in band 7, with a span of +-1.5 %
    dac_span = 0.03;
    search(frequency(7, 0) * target * 256.0 / 257.0);
    search(frequency(7, 0) * target * 256.0 / 258.0);
    search(frequency(7, 1023) * target * 256.0 / 255.0);
    search(frequency(7, 1023) * target * 256.0 / 254.0);

    $display("end bands off target %0d, band extra counts %0d, DAC failures %0d, DAC extra counts passed %0d",
             paths[0], paths[1], paths[2], paths[3]);
    foreach (paths[i]) verdict.check(paths[i] > 0, $sformatf("search path %0d never taken", i));
    verdict.finish();
  end

  initial begin
    #2000000000;
    verdict.time_out();
  end

endmodule
