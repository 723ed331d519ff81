`timescale 1ps / 1ps

module integrator_twin;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       restart = 1'b0;
  logic       early = 1'b0;
  logic       regular = 1'b1;
  logic       load = 1'b0;
  logic [9:0] preset = '0;
  logic [2:0] gain_floor = 3'd4;
  logic [9:0] code;
  logic [2:0] gain_step;

  // one word an update: early, enable, restart, load, regular, gain_floor[2:0], preset[9:0]
  logic [17:0] stimulus[0:65535];
  string stimulus_file;
  int updates;

  tayra_integrator #(.RESET_CODE(10'd512)) dut (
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

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("updates=%d", updates))
      $fatal(1, "need +stimulus=FILE and +updates=COUNT");
    $readmemh(stimulus_file, stimulus, 0, updates - 1);
    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    #250;
    for (int k = 0; k < updates; k++) begin
      {early, enable, restart, load, regular, gain_floor, preset} = stimulus[k];
      #1150 clk = 1'b1;
      #100 $display("update %0d code %0d gain_step %0d accumulator %0d turn %0d turn_valid %0d residue %0d quiet %0d run %0d skip %0d pending %0d turn_new %0d",
                    k, code, gain_step, dut.accumulator, dut.turn, dut.turn_valid, dut.residue, dut.quiet, dut.run, dut.skip,
                    dut.pending, dut.turn_new);
      #1150 clk = 1'b0;
      #100;
    end
    $finish;
  end

endmodule
