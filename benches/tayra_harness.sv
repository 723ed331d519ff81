`timescale 1ps / 1ps

module tayra_harness #(
    parameter int PERIOD_PS = 2500,
    parameter int BUS_ADDRESS_BITS = 4,
    parameter int BUS_WRITE_DATA_BITS = 16,
    parameter int BUS_READ_DATA_BITS = 16,
    parameter int BAND_BITS = 4,
    parameter int CODE_BITS = 10,
    parameter int DIVIDE_BITS = 4,
    parameter int GAIN_STEP_BITS = 2,
    parameter int TRANSITIONS = 16,
    parameter int OFFSET_BITS = 16,
    parameter int GENERATION_BITS = 8,
    localparam int COUNT_BITS = $clog2(TRANSITIONS + 1),
    localparam int INPUT_BITS = 2 + BUS_ADDRESS_BITS + BUS_WRITE_DATA_BITS + 1 + OFFSET_BITS + 1 + GENERATION_BITS
        + COUNT_BITS + TRANSITIONS * (1 + OFFSET_BITS),
    localparam int OUTPUT_BITS = BUS_READ_DATA_BITS + 2 + BAND_BITS + CODE_BITS + DIVIDE_BITS + 4 + GAIN_STEP_BITS
) (
    input  logic [INPUT_BITS-1:0]  inputs,
    output logic [OUTPUT_BITS-1:0] outputs
);

  // first field in the lowest bits
  typedef struct packed {
    logic [TRANSITIONS-1:0][OFFSET_BITS-1:0] offsets;
    logic [TRANSITIONS-1:0]                  levels;
    logic [COUNT_BITS-1:0]                   count;
    logic [GENERATION_BITS-1:0]              generation;
    logic                                    parity;
    logic [OFFSET_BITS-1:0]                  early_offset;
    logic                                    early;
    logic [BUS_WRITE_DATA_BITS-1:0]          bus_write_data;
    logic [BUS_ADDRESS_BITS-1:0]             bus_address;
    logic                                    bus_write;
    logic                                    rst_n;
  } fields_t;

  if ($bits(fields_t) != INPUT_BITS) begin : input_width_check
    $error("input fields take %0d bits, the input vector %0d", $bits(fields_t), INPUT_BITS);
  end

  fields_t fields;

  assign fields = inputs;

  logic                           clk = 1'b0;
  logic                           rst_n = 1'b0;
  logic                           fb = 1'b0;
  logic                           early = 1'b0;
  logic                           bus_write = 1'b0;
  logic [BUS_ADDRESS_BITS-1:0]    bus_address = '0;
  logic [BUS_WRITE_DATA_BITS-1:0] bus_write_data = '0;
  logic [BUS_READ_DATA_BITS-1:0]  bus_read_data;
  logic                           bias_enable;
  logic                           pump_enable;
  logic [BAND_BITS-1:0]           band;
  logic [CODE_BITS-1:0]           code;
  logic [DIVIDE_BITS-1:0]         divide;
  logic                           locked;
  logic                           tracking;
  logic                           lock_lost;
  logic                           cal_failed;
  logic [GAIN_STEP_BITS-1:0]      gain_step;

  tayra_logic core (.*);

  // first port in the lowest bits
  assign outputs = {gain_step, cal_failed, lock_lost, tracking, locked, divide, code, band, pump_enable, bias_enable, bus_read_data};

  // reference clock, first rising edge half a period in
  always #(PERIOD_PS / 2) clk = ~clk;

  longint rising_ps = 0;

  always @(posedge clk) rising_ps = $time;

  // register bus at the falling edge
  always @(negedge clk) begin
    rst_n = fields.rst_n;
    bus_write = fields.bus_write;
    bus_address = fields.bus_address;
    bus_write_data = fields.bus_write_data;
  end

  // one write an update, offsets from the last rising edge
  logic [GENERATION_BITS-1:0] generation = '0;
  longint                     last_ps = 0;

  task automatic send_early(input longint at_ps, input logic level, input logic [GENERATION_BITS-1:0] owner);
    fork
      begin
        if (at_ps > $time) #(at_ps - $time);
        if (owner == generation) early = level;
      end
    join_none
  endtask

  task automatic send_feedback(input longint at_ps, input logic level, input logic [GENERATION_BITS-1:0] owner);
    fork
      begin
        if (at_ps > $time) #(at_ps - $time);
        if (owner == generation) fb = level;
      end
    join_none
  endtask

  always @(inputs) begin
    longint at_ps;

    if (fields.generation != generation) begin
      // a new driver sets every input at once and drops the transitions of the one before
      generation = fields.generation;
      rst_n = fields.rst_n;
      bus_write = fields.bus_write;
      bus_address = fields.bus_address;
      bus_write_data = fields.bus_write_data;
      early = fields.early;
      fb = 1'b0;
      last_ps = -1;
      if (fields.count != 0) $fatal(1, "a driver's first write carries %0d feedback transitions", fields.count);
    end else begin
      if (int'(fields.count) > TRANSITIONS) $fatal(1, "%0d feedback transitions in one update, the harness takes %0d", fields.count, TRANSITIONS);
      at_ps = rising_ps + longint'(fields.early_offset);
      if (at_ps < $time) $fatal(1, "early due at %0d ps, written at %0d ps", at_ps, $time);
      send_early(at_ps, fields.early, generation);

      // transitions keep their order and never merge, or the counter would miss edges
      for (int index = 0; index < int'(fields.count); index++) begin
        at_ps = rising_ps + longint'(fields.offsets[index]);
        if (at_ps <= last_ps || at_ps < $time) $fatal(1, "feedback transition at %0d ps after %0d ps, written at %0d ps", at_ps, last_ps, $time);
        send_feedback(at_ps, fields.levels[index], generation);
        last_ps = at_ps;
      end
    end
  end

endmodule
