`timescale 1ps / 1ps

module tayra_lock_detect #(
    parameter logic [8:0] EARLY_LOW = 9'd96,
    parameter logic [8:0] EARLY_HIGH = 9'd160,
    parameter logic [8:0] HOLD_EARLY_LOW = 9'd64,
    parameter logic [8:0] HOLD_EARLY_HIGH = 9'd192,
    parameter logic [11:0] WINDOW_EDGES = 12'd256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        in_lock,
    input  logic        early,
    input  logic [9:0]  code,
    input  logic [2:0]  gain_step,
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
  logic       fast_seen;
  logic       failed_once;
  logic       passed_once;
  logic       slow_gain;
  logic       on_rail;
  logic [8:0] early_low;
  logic [8:0] early_high;
  logic       balanced;
  logic       tracked;
  logic       passed;

  // running sum of count - 256 over the windows since the claim
  logic signed [1:0]  count_sum;
  logic signed [12:0] count_sum_next;
  logic               slipped;
  logic               held;
  logic               exact;

  assign slow_gain      = gain_step == 3'd4;
  assign on_rail        = code == 10'd0 || code == 10'd1023;
  assign count_start    = active && (!running || (!in_lock && !slow_gain));
  assign early_low      = in_lock ? HOLD_EARLY_LOW : EARLY_LOW;
  assign early_high     = in_lock ? HOLD_EARLY_HIGH : EARLY_HIGH;
  assign balanced       = early_total >= early_low && early_total <= early_high && !rail_seen && !gain_left;
  assign count_sum_next = 13'(count_sum) + signed'({1'b0, count}) - signed'({1'b0, WINDOW_EDGES});
  assign held           = !slipped && count_sum_next >= -13'sd1 && count_sum_next <= 13'sd1;
  assign exact          = count_sum_next == 13'sd0;
  assign passed         = in_lock ? held && (tracked || (balanced && exact)) : balanced && count == WINDOW_EDGES;

  // while the gain is geared up to follow a disturbance, balance is no test of lock
  assign tracked = gain_left && !rail_seen && !fast_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      early_total <= '0;
      rail_seen   <= 1'b0;
      gain_left   <= 1'b0;
      fast_seen   <= 1'b0;
      failed_once <= 1'b0;
      passed_once <= 1'b0;
      lock        <= 1'b0;
      lost        <= 1'b0;
    end else begin
      lock <= 1'b0;
      lost <= 1'b0;

      if (!active) begin
        running     <= 1'b0;
        failed_once <= 1'b0;
        passed_once <= 1'b0;
      end else if (count_start) begin
        running     <= 1'b1;
        early_total <= '0;
        rail_seen   <= 1'b0;
        gain_left   <= 1'b0;
        fast_seen   <= 1'b0;
        passed_once <= 1'b0;
      end else if (count_done) begin
        // the update at a window end already belongs to the next window
        early_total <= 9'(early_synced);
        rail_seen   <= on_rail;
        gain_left   <= !slow_gain;
        fast_seen   <= gain_step == 3'd0;

        // a slipping loop can pass one window in two, so a claim takes two in a row
        if (in_lock) begin
          failed_once <= !passed;
          if (!passed && failed_once) lost <= 1'b1;
        end else begin
          passed_once <= passed && !passed_once;
          lock        <= passed && passed_once;
        end
      end else begin
        early_total <= early_total + 9'(early_synced);
        rail_seen   <= rail_seen || on_rail;
        gain_left   <= gain_left || !slow_gain;
        fast_seen   <= fast_seen || gain_step == 3'd0;
      end
    end
  end

  // a window at the final step needs a sum of exactly 0, so a window that holds one real cycle slip fails, and
  // so does the next. a tracked window keeps a band of -1 to +1 for a count sample on a moving feedback edge,
  // and a sum that has left that band fails every window until the next claim.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_sum <= '0;
      slipped   <= 1'b0;
    end else if (!in_lock) begin
      count_sum <= '0;
      slipped   <= 1'b0;
    end else if (active && !count_start && count_done) begin
      if (held) count_sum <= 2'(count_sum_next);
      else slipped <= 1'b1;
    end
  end

endmodule
