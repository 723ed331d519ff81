`timescale 1ps / 1ps

module tayra_integrator #(
    parameter logic [9:0] RESET_CODE = 10'd512,
    // well above the longest one-sided run of a locked loop that the model bench finds at any corner, which leaves
    // room for the sampler's hysteresis that the model lacks
    parameter int GEAR_RUN = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       early,
    input  logic       regular,
    input  logic       load,
    input  logic [9:0] preset,
    input  logic [2:0] gain_floor,
    output logic [9:0] code,
    output logic [2:0] gain_step
);

  localparam int FRACTION_BITS = 6;
  localparam int WIDTH = 10 + FRACTION_BITS;
  localparam logic [WIDTH-1:0] TOP = '1;
  localparam logic [9:0] TOP_CODE = '1;
  localparam logic [2:0] GEAR_STEP = 3'd2;
  localparam logic [2:0] FINAL_STEP = 3'd4;
  localparam logic [5:0] QUIET_FULL = '1;
  localparam int RUN_BITS = $clog2(GEAR_RUN + 1);

  // early synchroniser
  (* async_reg = "true" *) logic early_stage;
  (* async_reg = "true" *) logic early_synced;
  logic stage_valid;
  logic synced_valid;

  // the flops' reset value is no decision, so it never counts towards a reversal
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_stage  <= 1'b0;
      early_synced <= 1'b0;
      stage_valid  <= 1'b0;
      synced_valid <= 1'b0;
    end else begin
      early_stage  <= early;
      early_synced <= early_stage;
      stage_valid  <= 1'b1;
      synced_valid <= stage_valid;
    end
  end

  // updates since the feedback count last rose by other than one, full after a reset
  // a slip moves the feedback's falling edge across a reference edge. the registered count shows a slow slip
  // in the update that sees the decision it turned and a sudden phase hit one update after it, and where the
  // sampler's offset lets the decision turn first, it shows the slip as many updates late as the phase takes
  // to cross that offset
  logic [5:0] quiet;
  logic       slip_free;

  assign slip_free = quiet == QUIET_FULL && regular;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) quiet <= QUIET_FULL;
    else if (!regular) quiet <= '0;
    else if (quiet != QUIET_FULL) quiet <= quiet + 6'd1;
  end

  // gain schedule
  logic                decision_seen;
  logic                last_early;
  logic                reversal;
  logic                skip;
  logic                counted;
  logic                same;
  logic [RUN_BITS-1:0] run;
  logic                gear;
  logic                turn_valid;
  logic                pending;
  logic                confirmed;
  logic                step_down;
  logic                jump;
  logic [2:0]          gain_step_next;

  assign reversal = enable && decision_seen && (early_synced != last_early);
  assign counted  = reversal && slip_free && !skip;
  assign same     = enable && decision_seen && (early_synced == last_early);
  assign gear     = same && run == RUN_BITS'(GEAR_RUN - 1) && gain_step > GEAR_STEP;
  // a counted reversal steps the gain down one update later, once the count of its own update came in
  // regular, which the registered count shows a sudden phase hit by
  assign confirmed = pending && regular && enable;

  always_comb begin
    gain_step_next = gain_step;
    step_down = 1'b0;
    if (restart) begin
      gain_step_next = 3'd0;
    end else if (gain_step > gain_floor) begin
      gain_step_next = gain_floor;
    end else if (gear) begin
      gain_step_next = GEAR_STEP;
    end else if (confirmed && gain_step < gain_floor) begin
      gain_step_next = gain_step + 3'd1;
      step_down = 1'b1;
    end
  end

  // the first step-down after a restart or a gear-up has no older turning point to take a midpoint with, and
  // the last one keeps its own turning point, which lies nearer the balance than the midpoint with one reached
  // at four times its gain
  assign jump = step_down && turn_valid && gain_step_next != FINAL_STEP;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_step     <= 3'd0;
      decision_seen <= 1'b0;
      last_early    <= 1'b0;
      run           <= '0;
      skip          <= 1'b0;
      pending       <= 1'b0;
    end else begin
      gain_step <= gain_step_next;
      pending   <= counted && !restart && !load;

      // a slip turns the decision twice, where the falling edge crosses the sampling edge, which the
      // count shows, and again where the pfd wraps, which it does not, so a blocked reversal blocks the next.
      // an irregular count blocks the next as well, because the sampler's offset can turn the decision one
      // update before the count shows its slip, and that reversal is only dropped unconfirmed
      if (restart) skip <= 1'b0;
      else if (reversal || !regular) skip <= !slip_free;

      if (restart) begin
        decision_seen <= 1'b0;
        run           <= '0;
      end else if (enable && synced_valid) begin
        decision_seen <= 1'b1;
        last_early    <= early_synced;
        if (!same) run <= RUN_BITS'(1);
        else if (run != '1) run <= run + RUN_BITS'(1);
      end
    end
  end

  // gain per update
  logic [WIDTH-1:0] gain;

  always_comb begin
    case (gain_step_next)
      3'd0:    gain = WIDTH'(64);
      3'd1:    gain = WIDTH'(16);
      3'd2:    gain = WIDTH'(4);
      3'd3:    gain = WIDTH'(2);
      default: gain = WIDTH'(1);
    endcase
  end

  // accumulator, late raises the code, both rails saturate
  logic [WIDTH-1:0] accumulator;
  logic [WIDTH-1:0] accumulator_next;
  logic [WIDTH-1:0] turn;
  logic [WIDTH-1:0] turn_new;
  logic [WIDTH:0]   turn_sum;
  logic [WIDTH-1:0] midpoint;

  // a step-down lands on the midpoint of the last two turning points, the lowest bit truncated
  assign turn_sum = {1'b0, turn} + {1'b0, turn_new};
  assign midpoint = turn_sum[WIDTH:1];

  always_comb begin
    if (load)
      accumulator_next = {preset, FRACTION_BITS'(0)};
    else if (!enable)
      accumulator_next = accumulator;
    else if (jump)
      accumulator_next = midpoint;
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
      turn        <= {RESET_CODE, FRACTION_BITS'(0)};
      turn_new    <= {RESET_CODE, FRACTION_BITS'(0)};
      turn_valid  <= 1'b0;
      residue     <= '0;
      code        <= RESET_CODE;
    end else begin
      accumulator <= accumulator_next;
      residue     <= load ? '0 : fraction_sum[FRACTION_BITS-1:0];
      code        <= code_sum[10] ? TOP_CODE : code_sum[9:0];

      // turning point of each counted reversal, held until the next update confirms it
      if (counted) turn_new <= accumulator;
      if (load) begin
        turn       <= {preset, FRACTION_BITS'(0)};
        turn_valid <= 1'b0;
      end else if (restart || gear) begin
        turn_valid <= 1'b0;
      end else if (confirmed) begin
        turn       <= turn_new;
        turn_valid <= 1'b1;
      end
    end
  end

endmodule
