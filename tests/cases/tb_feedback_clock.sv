`timescale 1ps / 1ps

module tb_feedback_clock (
    output logic fb
);

  int generation = 0;

  initial fb = 1'b0;

  // edges on a femtosecond grid, so that a long run keeps its phase
  task automatic run(input int own_generation, input longint period_fs, input longint delay_fs);
    longint next_edge;
    next_edge = longint'($time) * 1000 + delay_fs;
    while (own_generation == generation) begin
      #((next_edge - longint'($time) * 1000) / 1000);
      if (own_generation != generation) break;
      fb = 1'b1;
      next_edge += period_fs / 2;
      #((next_edge - longint'($time) * 1000) / 1000);
      if (own_generation != generation) break;
      fb = 1'b0;
      next_edge += period_fs - period_fs / 2;
    end
  endtask

  task automatic start(input longint period_fs, input longint delay_fs);
    generation++;
    fb = 1'b0;
    fork
      run(generation, period_fs, delay_fs);
    join_none
  endtask

  task automatic stop();
    generation++;
    fb = 1'b0;
  endtask

endmodule
