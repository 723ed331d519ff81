`timescale 1ps / 1ps

module tayra_integrator #(
    parameter logic [9:0] RESET_CODE = 10'd512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       locked,
    input  logic       load,
    input  logic [9:0] preset,
    output logic [9:0] code
);

  localparam int FRACTION_BITS = 6;
  localparam int WIDTH = 10 + FRACTION_BITS;
  localparam logic [WIDTH-1:0] GAIN_ACQUIRE = WIDTH'(64);
  localparam logic [WIDTH-1:0] GAIN_LOCKED = WIDTH'(2);
  localparam logic [WIDTH-1:0] TOP = '1;
  localparam logic [9:0] TOP_CODE = '1;

  // early synchroniser
  (* async_reg = "true" *) logic early_stage;
  (* async_reg = "true" *) logic early_synced;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_stage  <= 1'b0;
      early_synced <= 1'b0;
    end else begin
      early_stage  <= early;
      early_synced <= early_stage;
    end
  end

  // accumulator step
  logic [WIDTH-1:0] accumulator;
  logic [WIDTH-1:0] accumulator_next;
  logic [WIDTH-1:0] gain;

  assign gain = locked ? GAIN_LOCKED : GAIN_ACQUIRE;

  // a late decision raises the code, and both rails saturate
  always_comb begin
    if (load)
      accumulator_next = {preset, FRACTION_BITS'(0)};
    else if (early_synced)
      accumulator_next = (accumulator < gain) ? '0 : accumulator - gain;
    else
      accumulator_next = (accumulator > TOP - gain) ? TOP : accumulator + gain;
  end

  // first-order delta-sigma on the fraction
  logic [FRACTION_BITS-1:0] residue;
  logic [FRACTION_BITS:0] fraction_sum;
  logic [10:0] code_sum;

  assign fraction_sum = {1'b0, residue} + {1'b0, accumulator_next[FRACTION_BITS-1:0]};
  assign code_sum = {1'b0, accumulator_next[WIDTH-1:FRACTION_BITS]} + 11'(fraction_sum[FRACTION_BITS]);

  // the code is taken from the next accumulator value, so it moves on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {RESET_CODE, FRACTION_BITS'(0)};
      residue     <= '0;
      code        <= RESET_CODE;
    end else begin
      accumulator <= accumulator_next;
      residue     <= load ? '0 : fraction_sum[FRACTION_BITS-1:0];
      code        <= code_sum[10] ? TOP_CODE : code_sum[9:0];
    end
  end

endmodule
