`timescale 1ps / 1ps

module tb_sequencer;

  tb_checks verdict ();

  localparam int PERIOD = 2500;
  localparam int HOLD = 128;
  localparam int ACQUIRE_UPDATES = 6 * 256;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] DAC = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCK = 4'd5;
  localparam logic [3:0] FAIL = 4'd7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       calibrate = 1'b0;
  logic       relock = 1'b0;
  logic       manual = 1'b0;
  logic       band_done = 1'b0;
  logic       dac_done = 1'b0;
  logic       search_failed = 1'b0;
  logic       lock = 1'b0;
  logic       lost = 1'b0;
  logic [3:0] state;
  logic       band_go;
  logic       dac_go;
  logic       bias_enable;
  logic       pump_enable;
  logic       integrator_load;
  logic       integrator_restart;
  logic       integrator_enable;
  logic       detector_active;
  logic       searching;
  logic       manual_mode;
  logic       locked;
  logic       lost_event;
  logic       timeout_event;
  logic       cal_failed;

  int band_starts = 0;
  int dac_starts = 0;
  int timeouts = 0;

  tayra_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) begin
    if (band_go) band_starts++;
    if (dac_go) dac_starts++;
    if (timeout_event) timeouts++;
  end

  task automatic updates(input int number);
    repeat (number) @(posedge clk);
    #200;
  endtask

  // one-cycle pulse on one of the inputs
  localparam int BAND_DONE = 0;
  localparam int DAC_DONE = 1;
  localparam int LOCK_PULSE = 2;
  localparam int LOST = 3;
  localparam int CALIBRATE = 4;
  localparam int RELOCK = 5;

  task automatic pulse(input int line);
    band_done = line == BAND_DONE;
    dac_done = line == DAC_DONE;
    lock = line == LOCK_PULSE;
    lost = line == LOST;
    calibrate = line == CALIBRATE;
    relock = line == RELOCK;
    updates(1);
    {band_done, dac_done, lock, lost, calibrate, relock} = '0;
  endtask

  // from the band or DAC search to the end of the acquisition hold
  task automatic enter_acquire(input string label);
    int hold;
    if (state == BAND) begin
      updates(3);
      pulse(BAND_DONE);
    end
    verdict.check(state == DAC, $sformatf("%s: state %0d, expected DAC", label, state));
    updates(3);
    pulse(DAC_DONE);
    verdict.check(state == ACQUIRE && pump_enable && !integrator_enable,
                  $sformatf("%s: state %0d after dac_done, expected ACQUIRE in its hold", label, state));
    hold = 0;
    while (!integrator_enable && hold < 2 * HOLD) begin
      updates(1);
      hold++;
    end
    verdict.check(hold == HOLD, $sformatf("%s: hold of %0d updates, expected %0d", label, hold, HOLD));
  endtask

  // enabled updates up to the time-out, which comes in the 1536th and leads to DAC or FAIL
  task automatic time_out(input logic [3:0] next_state, input string label);
    int enabled;
    int earlier;
    earlier = timeouts;
    enabled = 1;
    while (!timeout_event && enabled < 2 * ACQUIRE_UPDATES) begin
      verdict.check(state == ACQUIRE && integrator_enable, $sformatf("%s: left ACQUIRE after %0d updates", label, enabled));
      updates(1);
      enabled++;
    end
    verdict.check(enabled == ACQUIRE_UPDATES,
                  $sformatf("%s: time-out in enabled update %0d, expected %0d", label, enabled, ACQUIRE_UPDATES));
    updates(1);
    verdict.check(state == next_state && timeouts == earlier + 1 && !pump_enable && integrator_restart && integrator_load,
                  $sformatf("%s: state %0d after the time-out, expected %0d with the integrator restarted", label, state,
                            next_state));
    verdict.check(cal_failed == (next_state == FAIL), $sformatf("%s: cal_failed %0b", label, cal_failed));
  endtask

  initial begin
    int dac_before;
    int band_before;

    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;

    while (state != BAND) updates(1);

    // a claim in the update of the time-out wins over it
    enter_acquire("cold start");
    updates(ACQUIRE_UPDATES - 1);
    verdict.check(state == ACQUIRE && timeout_event, "no time-out event in enabled update 1536");
    lock = 1'b1;
    #1;
    verdict.check(!timeout_event, "time-out event with a claim in the same update");
    updates(1);
    lock = 1'b0;
    verdict.check(state == LOCK && locked && timeouts == 0, $sformatf("state %0d after a claim in the last update", state));

    // a loss and a relock, then the time-out at enabled update 1536
    pulse(LOST);
    verdict.check(state == 4'd6 && lost_event, "no LOST state after lost");
    dac_starts = 0;
    updates(1);
    enter_acquire("after a loss");
    time_out(DAC, "first time-out");
    verdict.check(dac_starts == 2 && !lost_event, $sformatf("%0d DAC starts, expected 2", dac_starts));

    // a claim clears the time-outs, and the count of updates starts again with each acquisition
    enter_acquire("after one time-out");
    updates(1000);
    pulse(LOCK_PULSE);
    verdict.check(state == LOCK, "no claim after one time-out");
    pulse(LOST);
    updates(1);
    enter_acquire("after a claim");
    time_out(DAC, "first time-out after a claim");
    enter_acquire("after the first time-out");
    time_out(DAC, "second time-out in a row");
    enter_acquire("after the second time-out");
    time_out(FAIL, "third time-out in a row");
    verdict.check(timeouts == 4, $sformatf("%0d time-outs, expected 4", timeouts));
    updates(2000);
    verdict.check(state == FAIL && cal_failed && !pump_enable, "FAIL left without a command");

    // a calibration clears the time-outs
    band_before = band_starts;
    pulse(CALIBRATE);
    verdict.check(state == BAND && band_starts == band_before + 1, "calibrate did not leave FAIL for BAND");
    enter_acquire("after a calibration");
    time_out(DAC, "first time-out after a calibration");
    enter_acquire("one time-out after a calibration");
    time_out(DAC, "second time-out after a calibration");

    // a relock does not clear them
    enter_acquire("two time-outs after a calibration");
    updates(100);
    dac_before = dac_starts;
    pulse(RELOCK);
    verdict.check(state == DAC && dac_starts == dac_before + 1, "relock did not leave ACQUIRE for DAC");
    enter_acquire("after a relock");
    time_out(FAIL, "third time-out with a relock in between");

    // a relock out of FAIL gets three acquisitions again
    updates(20);
    dac_before = dac_starts;
    pulse(RELOCK);
    verdict.check(state == DAC && dac_starts == dac_before + 1, "relock did not leave FAIL for DAC");
    enter_acquire("after a relock out of FAIL");
    time_out(DAC, "first time-out after a relock out of FAIL");
    enter_acquire("one time-out after a relock out of FAIL");
    time_out(DAC, "second time-out after a relock out of FAIL");
    enter_acquire("two time-outs after a relock out of FAIL");
    time_out(FAIL, "third time-out after a relock out of FAIL");

    // a relock in the band search starts the band search again
    pulse(CALIBRATE);
    updates(50);
    band_before = band_starts;
    dac_before = dac_starts;
    relock = 1'b1;
    #1;
    verdict.check(band_go && !dac_go, $sformatf("relock in BAND: band_go %0b, dac_go %0b", band_go, dac_go));
    updates(1);
    relock = 1'b0;
    verdict.check(state == BAND && band_starts == band_before + 1 && dac_starts == dac_before,
                  $sformatf("relock in BAND: state %0d, %0d band starts, %0d DAC starts", state,
                            band_starts - band_before, dac_starts - dac_before));
    updates(3);
    pulse(BAND_DONE);
    verdict.check(state == DAC && dac_starts == dac_before + 1, "band_done after the restarted band search");

    // a relock in the DAC search starts the DAC search again
    updates(20);
    dac_before = dac_starts;
    pulse(RELOCK);
    verdict.check(state == DAC && dac_starts == dac_before + 1 && band_starts == band_before + 1,
                  "relock in DAC did not restart the DAC search alone");

    $display("time-out in enabled update %0d after a hold of %0d, FAIL at the third in a row, %0d time-outs",
             ACQUIRE_UPDATES, HOLD, timeouts);
    verdict.finish();
  end

  initial begin
    #200000000;
    verdict.time_out();
  end

endmodule
