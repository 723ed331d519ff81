`timescale 1ps / 1ps

module tb_search;

  localparam int PERIOD = 2500;
  localparam real BAND_RATIO = 1.075;
  localparam int DAC_UPDATES = 1050;
  localparam int DAC_RAIL_UPDATES = 1311;
  localparam int DAC_FAIL_UPDATES = 1305;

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

  // DAC counts from a table of the 17 counted codes (0, 64, ..., 960 and 1023) instead of the oscillator
  bit from_table = 1'b0;
  int table_counts[17];

  // paths taken: band fail, band extra count, DAC fail, DAC extra count passed, quotient 0, quotient 63,
  // interpolation in end segment 0, interpolation in end segment 15
  int paths[8] = '{0, 0, 0, 0, 0, 0, 0, 0};
  real worst_error = 0.0;

  tayra_search dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic real frequency(input int at_band, input int at_code);
    return (BAND_RATIO ** at_band) * (1.0 + dac_span * (real'(at_code) - 512.0) / 1024.0) / target;
  endfunction

  function automatic int edges(input int at_band, input int at_code, input int cycles);
    return int'($floor(cycles * frequency(at_band, at_code) + 0.5));
  endfunction

  function automatic int dac_count(input int at_band, input int at_code);
    if (!from_table) return edges(at_band, at_code, 256);
    return table_counts[at_code == 1023 ? 16 : at_code / 64];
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
        window(count_long ? 256 : 64, count_long ? dac_count(band, code) : edges(band, code, 64));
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

  // the search's answer from the counts at the segment boundaries: the segment S by binary steps,
  // then 64 S + 64 (256 - c_S) / (c_S+1 - c_S) truncated and kept inside the segment, or a failure at an end code
  task automatic expected_dac(input int at_band, output bit fails, output int expected_code, output int quotient);
    int segment;
    int low;
    int high;
    segment = 0;
    for (int trial_bit = 8; trial_bit >= 1; trial_bit /= 2)
      if (dac_count(at_band, 64 * (segment + trial_bit)) < 256) segment += trial_bit;
    low = dac_count(at_band, 64 * segment);
    high = dac_count(at_band, segment == 15 ? 1023 : 64 * (segment + 1));
    fails = segment == 15 ? high < 256 : segment == 0 && low > 256;
    quotient = 256 - low == 0 ? 0 : 64 * (256 - low) / (high - low);
    if (quotient > 63) quotient = 63;
    expected_code = fails ? (segment == 15 ? 1023 : 0) : 64 * segment + quotient;
  endtask

  // a DAC search in the present band, checked against the expected code, failure and duration
  task automatic dac_search(input string label, output bit was_failed);
    int updates;
    bit was_done;
    bit fails;
    int expected_code;
    int quotient;
    bit rail;

    expected_dac(band, fails, expected_code, quotient);
    rail = dac_count(band, 512) < 256 ? dac_count(band, 960) < 256 : dac_count(band, 64) >= 256;
    start(1'b1);
    wait_result(1400, updates, was_failed, was_done);
    verdict.check(was_failed || was_done, $sformatf("%s: DAC search never ended", label));
    verdict.check(was_failed == fails, $sformatf("%s: DAC search failed %0b, expected %0b (band %0d, code %0d)", label,
                                                 was_failed, fails, band, code));
    verdict.check(code == 10'(expected_code), $sformatf("%s: code %0d, expected %0d", label, code, expected_code));
    if (was_failed) begin
      paths[2]++;
      verdict.check(updates == DAC_FAIL_UPDATES, $sformatf("%s: DAC search failed after %0d updates, expected %0d", label,
                                                           updates, DAC_FAIL_UPDATES));
      return;
    end
    verdict.check(updates == (rail ? DAC_RAIL_UPDATES : DAC_UPDATES),
                  $sformatf("%s: DAC search took %0d updates, expected %0d", label, updates,
                            rail ? DAC_RAIL_UPDATES : DAC_UPDATES));
    if (rail) paths[3]++;
    if (quotient == 0) paths[4]++;
    if (quotient == 63) paths[5]++;
    if (rail && expected_code < 64 && quotient != 0 && quotient != 63) paths[6]++;
    if (rail && expected_code >= 960 && quotient != 0 && quotient != 63) paths[7]++;
  endtask

  task automatic search(input real new_target);
    int updates;
    bit was_failed;
    bit was_done;
    int best;
    int best_distance;
    bit band_end_off;
    real error;
    string label;

    target = new_target;
    label = $sformatf("target %0.4f", target);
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
    verdict.check(was_failed || was_done, $sformatf("%s: band search never ended", label));
    verdict.check(!was_failed, $sformatf("%s: band search failed (band %0d)", label, band));
    if (was_failed) return;
    if (band_end_off) begin
      paths[0]++;
      verdict.check(band == (edges(15, 512, 64) < 63 ? 4'd15 : 4'd0),
                    $sformatf("%s: band search ended on band %0d, not on the end band", label, band));
    end
    if (updates == 345) paths[1]++;
    verdict.check(updates == 276 || updates == 345, $sformatf("%s: band search took %0d updates", label, updates));
    verdict.check(edges(band, 512, 64) - 64 <= best_distance && 64 - edges(band, 512, 64) <= best_distance,
                  $sformatf("%s: band %0d counts %0d, band %0d counts %0d", label, band,
                            edges(band, 512, 64), best, edges(best, 512, 64)));

    dac_search(label, was_failed);
    if (was_failed) return;
    error = frequency(band, code) - 1.0;
    if (error > worst_error) worst_error = error;
    if (-error > worst_error) worst_error = -error;
    verdict.check(error < 0.015 && error > -0.015,
                  $sformatf("%s: band %0d code %0d leaves %0.2f %%", label, band, code, 100 * error));

    // the interpolated code is within one count in 256 of the target
    verdict.check(error < 1.0 / 256 && error > -1.0 / 256,
                  $sformatf("%s: band %0d code %0d leaves %0.3f %%, more than one count", label, band, code, 100 * error));
  endtask

  // a DAC search on counts from the table, boundaries below 256 up to segment, 256 and above from segment + 1
  task automatic table_search(input int segment, input int low, input int high, input int rail, input int expected_code,
                              input bit fails);
    bit was_failed;
    string label;
    from_table = 1'b1;
    for (int k = 0; k < 17; k++) table_counts[k] = k <= segment ? 200 : 300;
    table_counts[segment] = low;
    if (segment < 15) table_counts[segment + 1] = high;
    if (segment == 15) table_counts[16] = rail;
    if (segment == 0) table_counts[0] = rail;
    if (segment == 15) label = $sformatf("table, %0d at code 960, %0d at 1023", low, rail);
    else if (segment == 0) label = $sformatf("table, %0d at code 0, %0d at 64", rail, high);
    else label = $sformatf("table, %0d at code %0d, %0d at %0d", low, 64 * segment, high, 64 * segment + 64);
    dac_search(label, was_failed);
    verdict.check(code == 10'(expected_code) && failed == fails,
                  $sformatf("%s: code %0d failed %0b, expected %0d and %0b by hand", label, code, failed,
                            expected_code, fails));
    $display("%s: code %0d, failed %0b", label, code, failed);
    from_table = 1'b0;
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

    // in band 7 with a span of +-1.5 %: one count beyond the target at either end code fails, 256 passes
    dac_span = 0.03;
    search(frequency(7, 0) * target * 256.0 / 257.0);
    search(frequency(7, 0) * target * 256.0 / 258.0);
    search(frequency(7, 0) * target);
    search(frequency(7, 1023) * target * 256.0 / 255.0);
    search(frequency(7, 1023) * target * 256.0 / 254.0);
    search(frequency(7, 1023) * target);

    // interpolation by hand, the segment's counts given directly
    table_search(8, 250, 262, 0, 544, 1'b0);
    table_search(9, 251, 261, 0, 608, 1'b0);
    table_search(8, 255, 400, 0, 512, 1'b0);
    table_search(8, 200, 256, 0, 575, 1'b0);
    table_search(8, 192, 257, 0, 575, 1'b0);
    table_search(5, 100, 355, 0, 5 * 64 + 39, 1'b0);
    table_search(15, 250, 0, 300, 967, 1'b0);
    table_search(15, 250, 0, 256, 1023, 1'b0);
    table_search(15, 250, 0, 255, 1023, 1'b1);
    table_search(0, 250, 262, 250, 32, 1'b0);
    table_search(0, 256, 262, 256, 0, 1'b0);
    table_search(0, 256, 256, 256, 0, 1'b0);
    table_search(0, 257, 262, 257, 0, 1'b1);

    $display({"end bands off target %0d, band extra counts %0d, DAC failures %0d, DAC extra counts passed %0d, ",
              "quotient 0 %0d, quotient 63 %0d, interpolated in segment 0 %0d and 15 %0d, residual within %0.3f %%"},
             paths[0], paths[1], paths[2], paths[3], paths[4], paths[5], paths[6], paths[7], 100 * worst_error);
    foreach (paths[i]) verdict.check(paths[i] > 0, $sformatf("search path %0d never taken", i));
    verdict.finish();
  end

  initial begin
    #2000000000;
    verdict.time_out();
  end

endmodule
