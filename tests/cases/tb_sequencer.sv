`timescale 1ps / 1ps

module tb_sequencer;

  tb_checks verdict ();

  localparam int PERIOD = 2500;
  localparam int TIMEOUT = 6;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] DAC = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCK = 4'd5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       calibrate = 1'b0;
  logic       relock = 1'b0;
  logic       manual = 1'b0;
  logic       band_done = 1'b0;
  logic       dac_done = 1'b0;
  logic       search_failed = 1'b0;
  logic       lock = 1'b0;
  logic       missed = 1'b0;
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

  int dac_starts = 0;
  int timeouts = 0;

  tayra_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) begin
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
  localparam int MISSED = 3;
  localparam int LOST = 4;

  task automatic pulse(input int line);
    band_done = line == BAND_DONE;
    dac_done = line == DAC_DONE;
    lock = line == LOCK_PULSE;
    missed = line == MISSED;
    lost = line == LOST;
    updates(1);
    {band_done, dac_done, lock, missed, lost} = '0;
  endtask

  // from the DAC search to the end of the acquisition hold
  task automatic enter_acquire();
    while (state != DAC) updates(1);
    updates(3);
    pulse(DAC_DONE);
    verdict.check(state == ACQUIRE && pump_enable, $sformatf("state %0d after dac_done, expected ACQUIRE", state));
    while (!detector_active) updates(1);
  endtask

  // acquisition windows that end without a claim, 256 updates apart
  task automatic misses(input int number);
    repeat (number) begin
      updates(255);
      pulse(MISSED);
    end
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;

    while (state != BAND) updates(1);
    updates(3);
    pulse(BAND_DONE);

    // missed windows up to the last one, then a claim
    enter_acquire();
    misses(TIMEOUT - 1);
    verdict.check(state == ACQUIRE && timeouts == 0, $sformatf("state %0d after %0d missed windows, expected ACQUIRE", state, TIMEOUT - 1));
    updates(255);
    pulse(LOCK_PULSE);
    verdict.check(state == LOCK && locked && timeouts == 0, $sformatf("state %0d after a claim on the last window", state));

    // in lock a missed pulse is ignored
    pulse(MISSED);
    verdict.check(state == LOCK, "missed window left LOCK");

    // a loss and a relock, then the time-out
    pulse(LOST);
    dac_starts = 0;
    enter_acquire();
    misses(TIMEOUT - 1);
    verdict.check(state == ACQUIRE, "time-out before the last window");
    updates(255);
    missed = 1'b1;
    #1;
    verdict.check(timeout_event, "no time-out event on the last missed window");
    updates(1);
    missed = 1'b0;
    verdict.check(state == DAC && !pump_enable && integrator_restart && integrator_load,
                  $sformatf("state %0d after the time-out, expected DAC with the integrator restarted", state));
    verdict.check(timeouts == 1 && dac_starts == 2 && !lost_event, $sformatf("%0d time-outs, %0d DAC starts", timeouts, dac_starts));

    // the count starts again with each acquisition
    enter_acquire();
    misses(2);
    updates(255);
    pulse(LOCK_PULSE);
    verdict.check(state == LOCK && timeouts == 1, "misses of the last acquisition counted in the next");
    pulse(LOST);
    enter_acquire();
    misses(TIMEOUT - 1);
    verdict.check(state == ACQUIRE && timeouts == 1, "misses of an acquisition that locked were kept");
    misses(1);
    verdict.check(state == DAC && timeouts == 2, $sformatf("state %0d after %0d missed windows", state, TIMEOUT));

    $display("time-out after %0d missed windows, %0d time-outs", TIMEOUT, timeouts);
    verdict.finish();
  end

  initial begin
    #100000000;
    verdict.time_out();
  end

endmodule
