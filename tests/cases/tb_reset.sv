`timescale 1ps / 1ps

module tb_reset;

  localparam int PERIOD = 2500;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        early = 1'b0;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_address = 4'h4;
  logic [15:0] bus_write_data = 16'h0000;
  logic [15:0] bus_read_data;
  logic        bias_enable;
  logic        pump_enable;
  logic [3:0]  band;
  logic [9:0]  code;
  logic [3:0]  divide;
  logic        locked;
  logic        lock_lost;
  logic        cal_failed;
  logic [1:0]  gain_step;

  int total = 0;

  tayra_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #1100;
    forever #(PERIOD / 2) fb = ~fb;
  end

  // one line per output: phase, name, width, unknown bits
  task automatic report(input string phase, input string name, input logic [15:0] value, input int width);
    int unknown;
    unknown = 0;
    for (int bit_index = 0; bit_index < width; bit_index++)
      if ($isunknown(value[bit_index])) unknown++;
    total += unknown;
    $display("unknown %s %s %0d %0d", phase, name, width, unknown);
  endtask

  task automatic report_all(input string phase);
    report(phase, "bus_read_data", bus_read_data, 16);
    report(phase, "bias_enable", 16'(bias_enable), 1);
    report(phase, "pump_enable", 16'(pump_enable), 1);
    report(phase, "band", 16'(band), 4);
    report(phase, "code", 16'(code), 10);
    report(phase, "divide", 16'(divide), 4);
    report(phase, "locked", 16'(locked), 1);
    report(phase, "lock_lost", 16'(lock_lost), 1);
    report(phase, "cal_failed", 16'(cal_failed), 1);
    report(phase, "gain_step", 16'(gain_step), 2);
  endtask

  // rst_n starts high because an always_ff block only sees a falling edge
  initial begin
    #300 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #100 report_all("reset");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #100 report_all("running");
    $display("unknown_bits %0d", total);
    $finish;
  end

endmodule
