`timescale 1ps / 1ps

module tb_reset;

  localparam real PERIOD = 2500.0;
  localparam real REFERENCE_OFFSET = 1250.0;
  localparam int RESET_CYCLES = 4;
  localparam int CYCLES = 8000;
  localparam int OUTPUT_COUNT = 11;
  localparam int STATE_COUNT = 9;
  localparam int REGISTER_COUNT = 7;

  localparam logic [3:0] DIVIDE = 4'h0;
  localparam logic [3:0] MANUAL = 4'h1;
  localparam logic [3:0] COMMAND = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;

  localparam int BIAS = 1;
  localparam int LOCK = 5;
  localparam int LOST = 6;
  localparam int FAILED = 7;
  localparam int MANUAL_STATE = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        early = 1'b0;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_address = STATUS;
  logic [15:0] bus_write_data = 16'h0000;
  logic [15:0] bus_read_data;
  logic        bias_enable;
  logic        pump_enable;
  logic [3:0]  band;
  logic [9:0]  code;
  logic [3:0]  divide;
  logic        locked;
  logic        tracking;
  logic        lock_lost;
  logic        cal_failed;
  logic [2:0]  gain_step;

  tayra_logic dut (.*);

  initial begin
    #(REFERENCE_OFFSET);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // plant
  real scale = 1.0;
  real loop_gain = 0.15;
  real linear_range = 0.23;

  // the plant holds the last known setting, so that an unknown output is counted and the loop still runs
  logic [3:0] plant_band = 4'd8;
  logic [9:0] plant_code = 10'd512;
  logic [3:0] plant_divide = 4'd8;

  function automatic real oscillator_ghz();
    return scale * 3.248 * 1.063 ** (real'(plant_band) - 8.0) * (1.0 + 0.28 * (real'(plant_code) - 512.0) / 1023.0);
  endfunction

  initial begin
    real rise;
    real feedback_period;
    real nearest;
    real phase;
    real error_ps;
    rise = 1000.0;
    forever begin
      #(rise - $realtime) fb = 1'b1;
      nearest = REFERENCE_OFFSET + PERIOD * $floor((rise - REFERENCE_OFFSET) / PERIOD + 0.5);
      error_ps = rise - nearest;
      if (!$isunknown(band)) plant_band = band;
      if (!$isunknown(code)) plant_code = code;
      if (!$isunknown(divide) && divide != 4'd0) plant_divide = divide;
      feedback_period = 1000.0 * plant_divide / oscillator_ghz();

      // proportional path, clipped at the edge of its linear range
      if (pump_enable === 1'b1) begin
        phase = error_ps / PERIOD;
        if (phase > linear_range) phase = linear_range;
        if (phase < -linear_range) phase = -linear_range;
        feedback_period = feedback_period / (1.0 + loop_gain * phase);
      end

      #(feedback_period / 2) fb = 1'b0;
      rise = rise + feedback_period;
    end
  end

  // sampler, early when the feedback is already high at the reference edge
  always @(posedge clk) early <= #20 fb;

  // bookkeeping, one sample a quarter period after each reference edge
  int cycle = 0;
  int reset_samples = 0;
  logic [3:0] read_address = STATUS;
  int first_cycle[STATE_COUNT];
  int reads[REGISTER_COUNT];
  logic [15:0] unknown_mask[OUTPUT_COUNT];
  int unknown_samples[OUTPUT_COUNT];
  int unknown_first[OUTPUT_COUNT];

  initial
    for (int index = 0; index < STATE_COUNT; index++) first_cycle[index] = -1;

  initial
    for (int index = 0; index < OUTPUT_COUNT; index++) begin
      unknown_mask[index] = '0;
      unknown_samples[index] = 0;
      unknown_first[index] = -1;
    end

  always @(posedge clk) begin
    if (rst_n) cycle <= cycle + 1;
    read_address <= bus_address;
  end

  function automatic string state_name(input int index);
    case (index)
      0: return "reset";
      1: return "bias";
      2: return "band_search";
      3: return "dac_search";
      4: return "acquisition";
      5: return "lock";
      6: return "lost";
      7: return "cal_failed";
      default: return "manual";
    endcase
  endfunction

  function automatic string register_name(input int index);
    case (index)
      0: return "DIVIDE";
      1: return "MANUAL";
      2: return "GAIN";
      3: return "COMMAND";
      4: return "STATUS";
      5: return "CODE";
      default: return "COUNT";
    endcase
  endfunction

  task automatic tally(input int index, input logic [15:0] value, input int width);
    logic [15:0] unknown;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      unknown[bit_index] = bit_index < width && $isunknown(value[bit_index]);
    if (unknown != '0) begin
      if (unknown_first[index] < 0) unknown_first[index] = cycle;
      unknown_samples[index]++;
    end
    unknown_mask[index] |= unknown;
  endtask

  task automatic line(input int index, input string name, input int width);
    int bits;
    bits = $countones(unknown_mask[index]);
    if (unknown_first[index] < 0)
      $display("unknown %s %0d %0d %0d none", name, width, bits, unknown_samples[index]);
    else
      $display("unknown %s %0d %0d %0d %0d", name, width, bits, unknown_samples[index], unknown_first[index]);
  endtask

  task automatic report();
    int total;
    $display("cycles %0d", cycle);
    $display("reset_cycles %0d", reset_samples);
    for (int index = 0; index < STATE_COUNT; index++)
      if (first_cycle[index] < 0) $display("state %s never", state_name(index));
      else $display("state %s %0d", state_name(index), first_cycle[index]);
    for (int index = 0; index < REGISTER_COUNT; index++) $display("read %s %0d", register_name(index), reads[index]);
    line(0, "bus_read_data", $bits(bus_read_data));
    line(1, "bias_enable", $bits(bias_enable));
    line(2, "pump_enable", $bits(pump_enable));
    line(3, "band", $bits(band));
    line(4, "code", $bits(code));
    line(5, "divide", $bits(divide));
    line(6, "locked", $bits(locked));
    line(7, "lock_lost", $bits(lock_lost));
    line(8, "cal_failed", $bits(cal_failed));
    line(9, "gain_step", $bits(gain_step));
    line(10, "tracking", $bits(tracking));
    total = 0;
    for (int index = 0; index < OUTPUT_COUNT; index++) total += $countones(unknown_mask[index]);
    $display("unknown_bits %0d", total);
  endtask

  // STATUS read after edge k holds the state of cycle k - 1
  always @(posedge clk) begin
    #(PERIOD / 4);
    tally(0, bus_read_data, $bits(bus_read_data));
    tally(1, 16'(bias_enable), $bits(bias_enable));
    tally(2, 16'(pump_enable), $bits(pump_enable));
    tally(3, 16'(band), $bits(band));
    tally(4, 16'(code), $bits(code));
    tally(5, 16'(divide), $bits(divide));
    tally(6, 16'(locked), $bits(locked));
    tally(7, 16'(lock_lost), $bits(lock_lost));
    tally(8, 16'(cal_failed), $bits(cal_failed));
    tally(9, 16'(gain_step), $bits(gain_step));
    tally(10, 16'(tracking), $bits(tracking));
    if (cycle == 0) begin
      reset_samples++;
    end else begin
      if (read_address < REGISTER_COUNT) reads[read_address]++;
      if (read_address == STATUS && !$isunknown(bus_read_data[7:4]) && bus_read_data[7:4] < STATE_COUNT)
        if (first_cycle[bus_read_data[7:4]] < 0) first_cycle[bus_read_data[7:4]] = cycle - 1;
    end
    if (cycle == CYCLES) begin
      report();
      $finish;
    end
  end

  // the bus changes at the falling edge and rests on STATUS
  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    bus_address = address;
    bus_write_data = data;
    bus_write = 1'b1;
    @(negedge clk);
    bus_write = 1'b0;
    bus_address = STATUS;
  endtask

  task automatic read_registers();
    for (int index = 0; index < REGISTER_COUNT; index++) begin
      @(negedge clk);
      bus_address = 4'(index);
    end
    @(negedge clk);
    bus_address = STATUS;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_state(input int state, input int limit);
    for (int count = 0; count < limit && first_cycle[state] < 0; count++) @(negedge clk);
  endtask

  initial begin
    #300 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;

    // reset values, read during the bias count
    wait_state(BIAS, 4);
    read_registers();

    // cold start to lock
    wait_state(LOCK, 5000);
    wait_cycles(300);
    read_registers();

    // a 6 % step, beyond the clipped proportional path, slips cycles and loses lock
    scale = 1.06;
    wait_state(LOST, 2000);
    wait_cycles(20);
    write(STATUS, 16'h000a);

    // calibration far out of range fails
    scale = 0.5;
    write(COMMAND, 16'h0001);
    wait_state(FAILED, 4000);
    wait_cycles(20);
    read_registers();

    // manual override, then back to a calibration in range
    scale = 1.0;
    write(MANUAL, 16'h8000 | (16'd9 << 10) | 16'd600);
    wait_state(MANUAL_STATE, 20);
    wait_cycles(20);
    read_registers();
    write(MANUAL, 16'h0000);
  end

endmodule
