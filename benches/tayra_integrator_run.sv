`timescale 1ps / 1ps

module tayra_integrator_run #(
    parameter logic [9:0] RESET_CODE = 10'd512,
    parameter logic [2:0] START_GAIN_STEP = 3'd0,
    parameter int WINDOW = 20,
    parameter int AFTER = 2,
    // updates at the final step in which no decision is taken, so that the window ends after the step's own decay
    parameter int SKIP = 0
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
    output logic [2:0] gain_step,
    output logic       settled
);

  localparam logic [2:0] FINAL_STEP = 3'd4;

  tayra_integrator #(.RESET_CODE(RESET_CODE)) integrator (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .restart(restart),
      .early(early),
      .regular(regular),
      .load(load),
      .preset(preset),
      .gain_floor(gain_floor),
      .code(code),
      .gain_step(gain_step)
  );

  // a run that starts part way down the gain schedule has its step held through the reset; once released, the
  // step keeps that value until the integrator's own next assignment, so the schedule goes on from there
  always @(rst_n) begin
    if (!rst_n) force integrator.gain_step = START_GAIN_STEP;
    else release integrator.gain_step;
  end

  // decisions as the integrator sees them; the synchroniser's reset value is no decision, so a run that starts at the
  // final step takes its first seen decision only once a sampled one has come through
  logic early_stage;
  logic early_synced;
  logic stage_valid;
  logic synced_valid;

  // updates at the final step, and the first reversal there
  logic [7:0] at_final;
  logic [7:0] since;
  logic       seen;
  logic       first;
  logic       turned;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_stage  <= 1'b0;
      early_synced <= 1'b0;
      stage_valid  <= 1'b0;
      synced_valid <= 1'b0;
      at_final     <= '0;
      since        <= '0;
      seen         <= 1'b0;
      first        <= 1'b0;
      turned       <= 1'b0;
    end else begin
      early_stage  <= early;
      early_synced <= early_stage;
      stage_valid  <= 1'b1;
      synced_valid <= stage_valid;
      if (gain_step != FINAL_STEP) begin
        at_final <= '0;
        since    <= '0;
        seen     <= 1'b0;
        turned   <= 1'b0;
      end else begin
        if (at_final != '1) at_final <= at_final + 8'd1;
        if (!synced_valid || at_final < 8'(SKIP)) begin
          // no decision to see yet, or one within the step's decay
        end else if (!seen) begin
          seen  <= 1'b1;
          first <= early_synced;
        end else if (early_synced != first) begin
          turned <= 1'b1;
        end
        if (turned && since != '1) since <= since + 8'd1;
      end
    end
  end

  assign settled = at_final >= 8'(WINDOW) && turned && since >= 8'(AFTER);

endmodule
