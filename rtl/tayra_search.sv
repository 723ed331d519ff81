`timescale 1ps / 1ps

module tayra_search #(
    parameter int SETTLE_CYCLES = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        band_go,
    input  logic        dac_go,
    input  logic [11:0] count,
    input  logic        count_done,
    output logic [3:0]  band,
    output logic [9:0]  code,
    output logic        count_start,
    output logic        count_long,
    output logic        band_done,
    output logic        dac_done,
    output logic        failed
);

  localparam logic [11:0] BAND_TARGET = 12'd64;
  localparam logic [11:0] DAC_TARGET = 12'd256;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT,
    DIVIDE
  } phase_t;

  phase_t      phase;
  logic        dac_mode;
  logic [2:0]  step;
  logic [3:0]  result;
  logic [2:0]  settle_timer;
  logic [11:0] count_kept;
  logic [11:0] count_failed;
  logic        any_kept;
  logic        any_failed;

  // decision on the finished count
  logic [11:0] target;
  logic        keep;
  logic [3:0]  trial_bit;
  logic [3:0]  result_next;
  logic [3:0]  trial_next;
  logic [11:0] distance_kept;
  logic [11:0] distance_failed;
  logic [11:0] distance_bottom;

  assign target          = dac_mode ? DAC_TARGET : BAND_TARGET;
  assign keep            = count < target;
  assign trial_bit       = 4'b1000 >> step[1:0];
  assign result_next     = keep ? (result | trial_bit) : result;
  assign trial_next      = result_next | (trial_bit >> 1);
  assign distance_kept   = BAND_TARGET - count_kept;
  assign distance_failed = count_failed - BAND_TARGET;
  assign distance_bottom = keep ? BAND_TARGET - count : count - BAND_TARGET;

  assign count_start = (phase == SETTLE) && (settle_timer == 3'd0);
  assign count_long  = dac_mode;

  // final code between the segment's boundary counts, 64 (256 - c_low) / (c_high - c_low), one quotient bit a cycle
  logic [3:0]  segment;
  logic [11:0] remainder;
  logic [11:0] divisor;
  logic [4:0]  quotient;
  logic [12:0] doubled;
  logic        subtract;

  assign doubled  = {remainder, 1'b0};
  assign subtract = doubled >= {1'b0, divisor} && doubled != '0;

  // boundary counts of the last segment: the binary step's own count and the count kept before it,
  // or the rail count and the end segment's other boundary
  logic        rail_count;
  logic [3:0]  low_segment;
  logic [11:0] low_count;
  logic [11:0] high_count;
  logic        divide_start;

  assign rail_count = step == 3'd4;

  always_comb begin
    low_segment = rail_count ? result : result_next;
    if (rail_count ? result == 4'd15 : !keep) begin
      low_count  = count_kept;
      high_count = count;
    end else begin
      low_count  = count;
      high_count = count_failed;
    end
  end

  assign divide_start = phase == COUNT && count_done && dac_mode && !band_go && !dac_go
                        && (rail_count ? (result == 4'd15 ? count >= DAC_TARGET : count <= DAC_TARGET)
                                       : step == 3'd3 && (keep ? any_failed : any_kept));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      dac_mode     <= 1'b0;
      step         <= 3'd0;
      result       <= 4'd0;
      settle_timer <= 3'd0;
      count_kept   <= '0;
      count_failed <= '0;
      any_kept     <= 1'b0;
      any_failed   <= 1'b0;
      segment      <= 4'd0;
      remainder    <= '0;
      divisor      <= '0;
      quotient     <= '0;
      band         <= 4'd8;
      code         <= 10'd512;
      band_done    <= 1'b0;
      dac_done     <= 1'b0;
      failed       <= 1'b0;
    end else begin
      band_done <= 1'b0;
      dac_done  <= 1'b0;
      failed    <= 1'b0;

      // first trial of either search
      if (band_go || dac_go) begin
        phase        <= SETTLE;
        dac_mode     <= dac_go;
        step         <= 3'd0;
        result       <= 4'd0;
        settle_timer <= 3'(SETTLE_CYCLES - 1);
        any_kept     <= 1'b0;
        any_failed   <= 1'b0;
        code         <= 10'd512;
        if (band_go) band <= 4'd8;
      end else begin
        case (phase)
          SETTLE: begin
            if (settle_timer == 3'd0) phase <= COUNT;
            else settle_timer <= settle_timer - 3'd1;
          end

          COUNT: if (count_done) begin
            settle_timer <= 3'(SETTLE_CYCLES - 1);
            phase        <= SETTLE;

            if (step < 3'd4) begin
              // binary step
              result <= result_next;
              if (keep) begin
                count_kept <= count;
                any_kept   <= 1'b1;
              end else begin
                count_failed <= count;
                any_failed   <= 1'b1;
              end
              step <= step + 3'd1;

              if (step < 3'd3) begin
                if (dac_mode) code <= {trial_next, 6'b0};
                else band <= trial_next;
              end else if (!dac_mode) begin
                // better of the two bracketing bands
                // an end band short of the target at mid code is left to the dac search, which
                // fails at its end code if the target is out of reach
                if (keep && !any_failed) begin
                  band      <= 4'd15;
                  phase     <= IDLE;
                  band_done <= 1'b1;
                end else if (!keep && !any_kept) begin
                  band <= 4'd0;
                end else begin
                  phase <= IDLE;
                  band_done <= 1'b1;
                  if (keep) begin
                    if (distance_failed < BAND_TARGET - count) band <= result_next + 4'd1;
                    else band <= result_next;
                  end else begin
                    if (count - BAND_TARGET < distance_kept) band <= result_next + 4'd1;
                    else band <= result_next;
                  end
                end
              end else begin
                // end segments get one more count at the rail
                if (keep && !any_failed) code <= 10'd1023;
                else if (!keep && !any_kept) code <= 10'd0;
              end
            end else begin
              // count at the end band or the end code
              phase <= IDLE;
              if (!dac_mode) begin
                band_done <= 1'b1;
                if (distance_failed < distance_bottom) band <= 4'd1;
              end else if (result == 4'd15 ? count < DAC_TARGET : count > DAC_TARGET) begin
                failed <= 1'b1;
              end
            end
          end

          DIVIDE: begin
            remainder <= subtract ? 12'(doubled - {1'b0, divisor}) : doubled[11:0];
            quotient  <= {quotient[3:0], subtract};
            step      <= step + 3'd1;
            if (step == 3'd5) begin
              code     <= {segment, quotient, subtract};
              phase    <= IDLE;
              dac_done <= 1'b1;
            end
          end

          default: ;
        endcase

        if (divide_start) begin
          segment   <= low_segment;
          remainder <= DAC_TARGET - low_count;
          divisor   <= high_count - low_count;
          quotient  <= '0;
          step      <= 3'd0;
          phase     <= DIVIDE;
        end
      end
    end
  end

endmodule
