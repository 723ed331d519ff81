`timescale 1ps / 1ps

module tayra_lock_detect #(
    parameter logic [8:0] EARLY_LOW = 9'd96,
    parameter logic [8:0] EARLY_HIGH = 9'd160,
    parameter logic [11:0] WINDOW_EDGES = 12'd256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        in_lock,
    input  logic        early,
    input  logic [9:0]  code,
    input  logic [1:0]  gain_step,
    input  logic [11:0] count,
    input  logic        count_done,
    output logic        count_start,
    output logic        lock,
    output logic        lost
);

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

  // window bookkeeping
  logic       running;
  logic [8:0] early_total;
  logic       rail_seen;
  logic       gain_left;
  logic       failed_once;
  logic       slow_gain;
  logic       on_rail;
  logic       passed;

  assign slow_gain   = gain_step == 2'd3;
  assign on_rail     = code == 10'd0 || code == 10'd1023;
  assign count_start = active && (!running || (!in_lock && !slow_gain));
  assign passed      = early_total >= EARLY_LOW && early_total <= EARLY_HIGH && !rail_seen && !gain_left
                       && count == WINDOW_EDGES;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      early_total <= '0;
      rail_seen   <= 1'b0;
      gain_left   <= 1'b0;
      failed_once <= 1'b0;
      lock        <= 1'b0;
      lost        <= 1'b0;
    end else begin
      lock <= 1'b0;
      lost <= 1'b0;

      if (!active) begin
        running     <= 1'b0;
        failed_once <= 1'b0;
      end else if (count_start) begin
        running     <= 1'b1;
        early_total <= '0;
        rail_seen   <= 1'b0;
        gain_left   <= 1'b0;
      end else if (count_done) begin
        // the update at a window end already belongs to the next window
        early_total <= 9'(early_synced);
        rail_seen   <= on_rail;
        gain_left   <= !slow_gain;
        if (passed) begin
          failed_once <= 1'b0;
          if (!in_lock) lock <= 1'b1;
        end else if (in_lock) begin
          failed_once <= 1'b1;
          if (failed_once) lost <= 1'b1;
        end
      end else begin
        early_total <= early_total + 9'(early_synced);
        rail_seen   <= rail_seen || on_rail;
        gain_left   <= gain_left || !slow_gain;
      end
    end
  end

endmodule
