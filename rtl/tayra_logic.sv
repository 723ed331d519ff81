`timescale 1ps / 1ps

module tayra_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        early,
    input  logic        bus_write,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    output logic        bias_enable,
    output logic        pump_enable,
    output logic [3:0]  band,
    output logic [9:0]  code,
    output logic [3:0]  divide,
    output logic        locked,
    output logic        tracking,
    output logic        lock_lost,
    output logic        cal_failed,
    output logic [2:0]  gain_step
);

  logic [3:0]  state;
  logic        manual;
  logic [3:0]  manual_band;
  logic [9:0]  manual_code;
  logic [2:0]  gain_floor;
  logic        calibrate;
  logic        relock;
  logic        lost_event;
  logic        timeout_event;
  logic        band_go;
  logic        dac_go;
  logic        band_done;
  logic        dac_done;
  logic        search_failed;
  logic        searching;
  logic        manual_mode;
  logic        lock;
  logic        lost;
  logic        regular;
  logic        integrator_load;
  logic        integrator_restart;
  logic        integrator_enable;
  logic        detector_active;
  logic [3:0]  search_band;
  logic [9:0]  search_code;
  logic        search_start;
  logic        search_long;
  logic        detector_start;
  logic [11:0] count;
  logic        count_done;

  tayra_regs regs (
      .clk(clk),
      .rst_n(rst_n),
      .bus_write(bus_write),
      .bus_address(bus_address),
      .bus_write_data(bus_write_data),
      .bus_read_data(bus_read_data),
      .locked(locked),
      .lost_event(lost_event),
      .timeout_event(timeout_event),
      .cal_failed(cal_failed),
      .tracking(tracking),
      .state(state),
      .gain_step(gain_step),
      .band(band),
      .code(code),
      .last_count(count),
      .divide(divide),
      .manual(manual),
      .manual_band(manual_band),
      .manual_code(manual_code),
      .gain_floor(gain_floor),
      .calibrate(calibrate),
      .relock(relock),
      .lock_lost(lock_lost)
  );

  tayra_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .calibrate(calibrate),
      .relock(relock),
      .manual(manual),
      .band_done(band_done),
      .dac_done(dac_done),
      .search_failed(search_failed),
      .lock(lock),
      .lost(lost),
      .state(state),
      .band_go(band_go),
      .dac_go(dac_go),
      .bias_enable(bias_enable),
      .pump_enable(pump_enable),
      .integrator_load(integrator_load),
      .integrator_restart(integrator_restart),
      .integrator_enable(integrator_enable),
      .detector_active(detector_active),
      .searching(searching),
      .manual_mode(manual_mode),
      .locked(locked),
      .lost_event(lost_event),
      .timeout_event(timeout_event),
      .cal_failed(cal_failed)
  );

  tayra_search search (
      .clk(clk),
      .rst_n(rst_n),
      .band_go(band_go),
      .dac_go(dac_go),
      .count(count),
      .count_done(count_done),
      .band(search_band),
      .code(search_code),
      .count_start(search_start),
      .count_long(search_long),
      .band_done(band_done),
      .dac_done(dac_done),
      .failed(search_failed)
  );

  // the searches and the lock detector never run at the same time
  tayra_freq_count freq_count (
      .clk(clk),
      .rst_n(rst_n),
      .fb(fb),
      .start(searching ? search_start : detector_start),
      .long_window(searching ? search_long : 1'b1),
      .count(count),
      .done(count_done),
      .regular(regular)
  );

  tayra_integrator integrator (
      .clk(clk),
      .rst_n(rst_n),
      .enable(integrator_enable),
      .restart(integrator_restart),
      .early(early),
      .regular(regular),
      .load(integrator_load),
      .preset(manual_mode ? manual_code : search_code),
      .gain_floor(gain_floor),
      .code(code),
      .gain_step(gain_step)
  );

  tayra_lock_detect lock_detect (
      .clk(clk),
      .rst_n(rst_n),
      .active(detector_active),
      .in_lock(locked),
      .early(early),
      .code(code),
      .gain_step(gain_step),
      .count(count),
      .count_done(count_done),
      .count_start(detector_start),
      .lock(lock),
      .lost(lost)
  );

  assign band = manual_mode ? manual_band : search_band;

  // the gain is geared up in lock to follow a disturbance that the proportional path only holds
  assign tracking = locked && gain_step != 3'd4;

endmodule
