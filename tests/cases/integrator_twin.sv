`timescale 1ps / 1ps

module integrator_twin;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       restart = 1'b0;
  logic       early = 1'b0;
  logic       load = 1'b0;
  logic [9:0] preset = '0;
  logic [1:0] gain_floor = 2'd3;
  logic [9:0] code;
  logic [1:0] gain_step;

  // one word an update: early, enable, restart, load, gain_floor[1:0], preset[9:0]
  logic [15:0] stimulus[0:65535];
  string stimulus_file;
  int updates;

  tayra_integrator #(.RESET_CODE(10'd512)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .restart(restart),
      .early(early),
      .load(load),
      .preset(preset),
      .gain_floor(gain_floor),
      .code(code),
      .gain_step(gain_step)
  );

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("updates=%d", updates))
      $fatal(1, "need +stimulus=FILE and +updates=COUNT");
    $readmemh(stimulus_file, stimulus, 0, updates - 1);
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    #250;
    for (int k = 0; k < updates; k++) begin
      {early, enable, restart, load, gain_floor, preset} = stimulus[k];
      #1150 clk = 1'b1;
      #100 $display("update %0d code %0d gain_step %0d", k, code, gain_step);
      #1150 clk = 1'b0;
      #100;
    end
    $finish;
  end

endmodule
