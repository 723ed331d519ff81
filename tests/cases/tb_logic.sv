`timescale 1ps / 1ps

module tb_logic;

  tb_checks verdict ();

  localparam real PERIOD = 2500.0;
  localparam real REFERENCE_OFFSET = 1250.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        early = 1'b0;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_address = 4'h0;
  logic [15:0] bus_write_data = 16'h0000;
  logic [15:0] bus_read_data;
  logic        bias_enable;
  logic        pump_enable;
  logic [3:0]  band;
  logic [9:0]  code;
  logic [3:0]  divide;
  logic        locked;
  logic        tracking;
  logic        lock_lost;
  logic        cal_failed;
  logic [2:0]  gain_step;

  // plant: ring frequency in GHz from band and code, a proportional path of loop gain a
  real ring_scale = 1.0;
  real loop_gain = 0.157;
  real error_ps = 0.0;

  tayra_logic dut (.*);

  initial begin
    #(REFERENCE_OFFSET);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  function automatic real ring_ghz(input logic [3:0] ring_band, input logic [9:0] ring_code);
    return ring_scale * 1.7 * (1.075 ** ring_band) * (1.0 + 0.3 * (real'(ring_code) - 512.0) / 1024.0);
  endfunction

  // feedback edges from the divided ring, the error taken against the nearest reference edge
  initial begin
    real rise;
    real feedback_period;
    real nearest;
    rise = 1000.0;
    forever begin
      #(rise - $realtime) fb = 1'b1;
      nearest = REFERENCE_OFFSET + PERIOD * $floor((rise - REFERENCE_OFFSET) / PERIOD + 0.5);
      error_ps = rise - nearest;
      feedback_period = 1000.0 * divide / ring_ghz(band, code);
      if (pump_enable) feedback_period = feedback_period / (1.0 + loop_gain * error_ps / PERIOD);
      #(feedback_period / 2) fb = 1'b0;
      rise = rise + feedback_period;
    end
  end

  // updates spent in each state, and the first code move after pump_enable; the search's final code
  // is loaded on the edge that enables the pump
  int state_updates[16];
  int hold_updates = -1;
  int since_pump = 0;
  logic [3:0] last_state = 4'd0;
  logic [9:0] pump_code;

  always @(posedge clk) begin
    #200;
    if (dut.state != last_state) begin
      $display("state %0d for %0d updates", last_state, state_updates[last_state]);
      last_state = dut.state;
      state_updates[last_state] = 0;
    end
    state_updates[last_state]++;
    if (!pump_enable) begin
      since_pump = 0;
    end else begin
      if (since_pump == 0) pump_code = code;
      else if (code != pump_code && hold_updates < 0) hold_updates = since_pump;
      since_pump++;
    end
  end

  // the balance code of a band at the present scale and divide ratio
  function automatic real balance_code(input logic [3:0] ring_band);
    return 512.0 + (0.4 * divide / ring_ghz(ring_band, 10'd512) - 1.0) * 1024.0 / 0.3;
  endfunction

  logic [15:0] refused_floors[5] = '{16'd5, 16'd6, 16'd7, 16'h0009, 16'h8002};

  // every STATUS read against the outputs in the update before it, and the tracking pin against its definition
  logic [15:0] status_expected = '0;
  int status_reads = 0;
  int tracking_reads = 0;
  logic [4:0] tracking_steps = '0;

  always @(posedge clk) begin
    #100;
    if (bus_address == 4'h4 && rst_n) begin
      verdict.check(bus_read_data == status_expected,
                    $sformatf("STATUS read %h, expected %h from the outputs", bus_read_data, status_expected));
      status_reads++;
      if (bus_read_data[11]) begin
        tracking_reads++;
        tracking_steps[bus_read_data[10:8]] = 1'b1;
      end
    end
    if (rst_n) verdict.check(tracking == (locked && gain_step != 3'd4),
                             $sformatf("tracking %0b with locked %0b at gain_step %0d", tracking, locked, gain_step));
    status_expected = {band, tracking, gain_step, dut.state, dut.regs.timed_out, cal_failed, lock_lost, locked};
  end

  // sampling flop: q = 1 when the feedback is already high (early)
  always @(posedge clk) early <= #100 fb;

  task automatic updates(input int number);
    repeat (number) @(posedge clk);
    #200;
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    bus_address = address;
    bus_write_data = data;
    bus_write = 1'b1;
    updates(1);
    bus_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] data);
    bus_address = address;
    updates(1);
    data = bus_read_data;
  endtask

  // updates until a condition, or the limit
  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    while (!locked && !cal_failed && taken < limit) begin
      updates(1);
      taken++;
    end
  endtask

  initial begin
    logic [15:0] value;
    int taken;

    #300 rst_n = 1'b0;
    #2000 rst_n = 1'b1;

    // registers after reset
    read(4'h0, value);
    verdict.check(value == 16'd8, $sformatf("divide reads %0d after reset, expected 8", value));
    read(4'h2, value);
    verdict.check(value == 16'd4, $sformatf("gain floor reads %0d after reset, expected 4", value));
    read(4'h1, value);
    verdict.check(value == 16'h2200, $sformatf("manual reads %h after reset, expected 2200", value));
    read(4'h4, value);
    verdict.check(value == 16'h8010, $sformatf("status reads %h in the bias state, expected 8010", value));

    // cold start at N = 8, 3.2 GHz
    wait_lock(8000, taken);
    $display("cold start: locked %0b after %0d updates, band %0d, code %0d, error %0.1f ps", locked, taken,
             band, code, error_ps);
    verdict.check(locked && !cal_failed, "no lock from cold start");
    verdict.check(hold_updates == 129, $sformatf("code first moved %0d updates after pump_enable, expected 129", hold_updates));
    verdict.check(taken < 4000, $sformatf("cold start took %0d updates", taken));
    verdict.check(band == 4'd9, $sformatf("band %0d, expected 9", band));
    verdict.check(gain_step == 3'd4, $sformatf("locked at gain_step %0d", gain_step));
    updates(2000);
    verdict.check(locked && !lock_lost, "lock not held");
    verdict.check(error_ps < 31.0 && error_ps > -31.0, $sformatf("phase error %0.1f ps in lock", error_ps));
    read(4'h4, value);
    verdict.check(value[0] && value[7:4] == 4'd5 && value[11:8] == 4'b0100 && value[15:12] == band,
          $sformatf("status %h in lock", value));
    read(4'h5, value);
    verdict.check(value == {6'd0, code} || value == {6'd0, code} + 1 || value == {6'd0, code} - 1,
          $sformatf("code register %0d, code %0d", value, code));
    read(4'h6, value);
    verdict.check(value == 16'd256, $sformatf("last window count %0d in lock, expected 256", value));

    // a 3 % step is held by the proportional path, so K_i gears up and follows it in lock (tracking)
    ring_scale = 1.03;
    bus_address = 4'h4;
    tracking_reads = 0;
    tracking_steps = '0;
    updates(3000);
    $display("3 %% step: locked %0b, lock_lost %0b, %0d STATUS reads with tracking, code %0d, balance %0.1f", locked,
             lock_lost, tracking_reads, code, balance_code(band));
    verdict.check(locked && !lock_lost, "lock lost on a 3 % step that the proportional path holds");
    verdict.check(tracking_reads > 0 && tracking_steps[2], "STATUS never showed tracking at gain_step 2 after the step");
    verdict.check(gain_step == 3'd4 && band == 4'd9, $sformatf("gain_step %0d, band %0d after the step, expected 4 and 9",
                                                               gain_step, band));
    verdict.check(real'(code) > balance_code(band) - 2.0 && real'(code) < balance_code(band) + 2.0,
                  $sformatf("code %0d after the step, balance %0.1f", code, balance_code(band)));
    verdict.check(error_ps < 31.0 && error_ps > -31.0, $sformatf("phase error %0.1f ps after the step", error_ps));
    read(4'h4, value);
    verdict.check(value[11:8] == 4'b0100 && value[7:4] == 4'd5, $sformatf("status %h after the step", value));

    // a step of 9.7 % down is beyond the proportional path, so lock is lost and the relock from the DAC search
    // keeps the band
    ring_scale = 0.93;
    taken = 0;
    while (!lock_lost && taken < 3000) begin
      updates(1);
      taken++;
    end
    verdict.check(lock_lost, "no loss of lock after a 9.7 % step");
    $display("9.7 %% step down: lock_lost after %0d updates", taken);
    verdict.check(band == 4'd9, "band changed on loss of lock");
    wait_lock(6000, taken);
    verdict.check(locked, "no relock after the step");
    verdict.check(band == 4'd9, "band changed in the relock");
    updates(600);
    verdict.check(real'(code) > balance_code(band) - 2.0 && real'(code) < balance_code(band) + 2.0,
                  $sformatf("code %0d after the relock, balance %0.1f", code, balance_code(band)));
    write(4'h4, 16'h0002);
    verdict.check(!lock_lost, "lock_lost not cleared by writing one");

    // N = 6 starts a calibration, 2.4 GHz
    ring_scale = 1.0;
    write(4'h0, 16'd6);
    updates(2);
    verdict.check(!locked && divide == 4'd6, "writing N did not start a calibration");
    wait_lock(8000, taken);
    $display("N = 6: locked %0b after %0d updates, band %0d, code %0d", locked, taken, band, code);
    verdict.check(locked, "no lock at N = 6");

    // out-of-range N is ignored
    write(4'h0, 16'd11);
    verdict.check(divide == 4'd6, "divide took 11");

    // manual band and code
    write(4'h1, 16'h8000 | (16'd3 << 10) | 16'd700);
    updates(3);
    verdict.check(band == 4'd3 && code == 10'd700 && !pump_enable && !locked, "manual override not applied");

    // GAIN takes 0 to 4, and refuses larger values and set upper bits
    for (int floor_step = 0; floor_step <= 4; floor_step++) begin
      write(4'h2, 16'(floor_step));
      read(4'h2, value);
      verdict.check(value == 16'(floor_step), $sformatf("gain floor reads %0d after a write of %0d", value, floor_step));
    end
    foreach (refused_floors[i]) begin
      write(4'h2, refused_floors[i]);
      read(4'h2, value);
      verdict.check(value == 16'd4, $sformatf("gain floor reads %0d after a write of %h, expected 4", value,
                                              refused_floors[i]));
    end

    write(4'h1, 16'h0000 | (16'd3 << 10) | 16'd700);
    wait_lock(8000, taken);
    verdict.check(locked, "no lock after the manual override");

    // a floor of 3 in lock keeps the lock, with tracking in STATUS
    write(4'h2, 16'd3);
    bus_address = 4'h4;
    tracking_steps = '0;
    updates(1000);
    verdict.check(locked && !lock_lost && gain_step == 3'd3 && tracking_steps == 5'b01000,
                  $sformatf("floor 3 in lock: locked %0b, gain_step %0d, tracking at steps %b", locked, gain_step,
                            tracking_steps));

    // with a floor of 3 no lock is claimed, and the third time-out in a row fails calibration
    write(4'h3, 16'h0001);
    for (int attempt = 1; attempt <= 3; attempt++) begin
      while (dut.state != 4'd4 && !cal_failed) updates(1);
      taken = 0;
      while (dut.state == 4'd4) begin
        updates(1);
        taken++;
      end
      verdict.check(taken == 128 + 6 * 256, $sformatf("acquisition %0d at floor 3 took %0d updates, expected %0d",
                                                      attempt, taken, 128 + 6 * 256));
      verdict.check(dut.state == (attempt < 3 ? 4'd3 : 4'd7),
                    $sformatf("state %0d after time-out %0d", dut.state, attempt));
    end
    read(4'h4, value);
    verdict.check(value[7:0] == 8'h7c && cal_failed && !locked,
                  $sformatf("status %h after three time-outs, expected state 7, timed_out and cal_failed", value));
    write(4'h4, 16'h0008);
    read(4'h4, value);
    verdict.check(value[3] == 1'b0 && value[2], $sformatf("status %h after timed_out was cleared", value));
    write(4'h2, 16'd4);
    write(4'h3, 16'h0001);
    updates(2);
    verdict.check(!cal_failed, "calibrate command did not clear cal_failed after the time-outs");
    wait_lock(8000, taken);
    verdict.check(locked && !cal_failed, "no lock after a calibration at floor 4");
    $display("floor 3: three time-outs of %0d updates each, then FAIL; %0d STATUS reads compared", 128 + 6 * 256,
             status_reads);

    // unreachable frequency: calibration fails and lock is never claimed
    ring_scale = 0.4;
    write(4'h3, 16'h0001);
    taken = 0;
    while (!cal_failed && taken < 4000) begin
      updates(1);
      taken++;
      verdict.check(!locked, "lock claimed during a failing calibration");
    end
    verdict.check(cal_failed, "calibration did not fail with the ring 60 % slow");
    verdict.check(band == 4'd15, $sformatf("failed search ended on band %0d, expected 15", band));
    updates(3000);
    verdict.check(cal_failed && !locked, "lock claimed after a failed calibration");

    ring_scale = 3.0;
    write(4'h3, 16'h0001);
    updates(2);
    verdict.check(!cal_failed, "calibrate command did not clear cal_failed");
    wait_lock(4000, taken);
    verdict.check(cal_failed && !locked && band == 4'd0, "calibration did not fail with the ring three times fast");

    verdict.finish();
  end

  initial begin
    #400000000;
    verdict.time_out();
  end

endmodule
