`timescale 1ps / 1ps

module tb_checks;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, message);
    end
  endtask

  task automatic finish();
    if (failures == 0) $display("VERDICT PASS %0d checks", checks);
    else $display("VERDICT FAIL %0d of %0d checks", failures, checks);
    $finish;
  endtask

  task automatic time_out();
    $display("VERDICT FAIL timeout");
    $finish;
  endtask

endmodule
