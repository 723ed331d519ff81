`timescale 1ps / 1ps

module tayra_sequencer #(
    parameter int BIAS_CYCLES = 200,
    parameter int HOLD_UPDATES = 128,
    parameter int TIMEOUT_WINDOWS = 6,
    parameter int WINDOW_UPDATES = 256,
    parameter int TIMEOUTS_TO_FAIL = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       calibrate,
    input  logic       relock,
    input  logic       manual,
    input  logic       band_done,
    input  logic       dac_done,
    input  logic       search_failed,
    input  logic       lock,
    input  logic       lost,
    output logic [3:0] state,
    output logic       band_go,
    output logic       dac_go,
    output logic       bias_enable,
    output logic       pump_enable,
    output logic       integrator_load,
    output logic       integrator_restart,
    output logic       integrator_enable,
    output logic       detector_active,
    output logic       searching,
    output logic       manual_mode,
    output logic       locked,
    output logic       lost_event,
    output logic       timeout_event,
    output logic       cal_failed
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] DAC = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCK = 4'd5;
  localparam logic [3:0] LOST = 4'd6;
  localparam logic [3:0] FAIL = 4'd7;
  localparam logic [3:0] MANUAL = 4'd8;

  localparam int ACQUIRE_UPDATES = TIMEOUT_WINDOWS * WINDOW_UPDATES;
  localparam int ACQUIRE_BITS = $clog2(ACQUIRE_UPDATES);

  logic [3:0]              state_next;
  logic [7:0]              timer;
  logic                    timer_done;
  logic                    calibrated;
  logic [ACQUIRE_BITS-1:0] acquired;
  logic [1:0]              timeouts;
  logic                    give_up;

  assign timer_done    = timer == 8'd0;
  assign calibrated    = state != RESET && state != BIAS;

  // acquisition ends after its windows whatever the gain step, and a third time-out in a row fails calibration
  assign timeout_event = state == ACQUIRE && timer_done && !lock && acquired == ACQUIRE_BITS'(ACQUIRE_UPDATES - 1);
  assign give_up       = timeouts == 2'(TIMEOUTS_TO_FAIL - 1);

  // next state
  always_comb begin
    state_next = state;
    case (state)
      RESET:   state_next = BIAS;
      BIAS:    if (timer_done) state_next = BAND;
      BAND:    if (band_done) state_next = DAC;
      DAC:     if (search_failed) state_next = FAIL;
               else if (dac_done) state_next = ACQUIRE;
      ACQUIRE: if (lock) state_next = LOCK;
               else if (timeout_event) state_next = give_up ? FAIL : DAC;
      LOCK:    if (lost) state_next = LOST;
      LOST:    state_next = DAC;
      MANUAL:  if (!manual) state_next = BAND;
      default: ;
    endcase

    // commands
    if (calibrated && state != MANUAL) begin
      if (manual) state_next = MANUAL;
      else if (calibrate) state_next = BAND;
      else if (relock) state_next = state == BAND ? BAND : DAC;
    end
  end

  // a relock during the band search starts that search again, since its band is not yet chosen
  assign band_go = state_next == BAND && (state != BAND || calibrate || relock);
  assign dac_go  = state_next == DAC && (state != DAC || relock);

  // bias count and acquisition hold share one timer, the hold counting the updates after pump_enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RESET;
      timer <= 8'(BIAS_CYCLES - 1);
    end else begin
      state <= state_next;
      if (state_next != state || dac_go)
        timer <= (state_next == ACQUIRE) ? 8'(HOLD_UPDATES) : 8'(BIAS_CYCLES - 1);
      else if (!timer_done)
        timer <= timer - 8'd1;
    end
  end

  // updates of acquisition after the hold, and time-outs since the last claim, calibration or failure,
  // so that a relock out of the failed state gets its three acquisitions again
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) acquired <= '0;
    else if (state != ACQUIRE || !timer_done) acquired <= '0;
    else acquired <= acquired + ACQUIRE_BITS'(1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) timeouts <= '0;
    else if (band_go || state_next == LOCK || state_next == FAIL) timeouts <= '0;
    else if (timeout_event) timeouts <= timeouts + 2'd1;
  end

  // outputs
  always_comb begin
    bias_enable        = state != RESET;
    pump_enable        = state == ACQUIRE || state == LOCK;
    integrator_load    = !pump_enable;
    integrator_restart = !pump_enable;
    integrator_enable  = state == LOCK || (state == ACQUIRE && timer_done);
    detector_active    = integrator_enable;
    searching          = state == BAND || state == DAC;
    manual_mode        = state == MANUAL;
    locked             = state == LOCK;
    lost_event         = state == LOST;
    cal_failed         = state == FAIL;
  end

endmodule
