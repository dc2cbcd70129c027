// trim_sar power-up with the clock tied off

`timescale 1ns/1ps

module sar_power_up;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       sign = 1'b0;
  logic       load = 1'b0;
  logic [5:0] code_in = 6'd40;
  logic [5:0] trim;
  logic       done;
  logic       at_limit;
  int         failures = 0;

  trim_sar sar (.*);

  task automatic expect_code(input logic [5:0] code, input logic finished, input string step);
    if (trim !== code || done !== finished || at_limit !== 1'b0) begin
      $display("FAIL %s: trim %0d done %b at_limit %b, expected trim %0d done %b at_limit 0",
               step, trim, done, at_limit, code, finished);
      failures++;
    end else begin
      $display("ok   %s: trim %0d done %b", step, trim, done);
    end
  endtask

  initial begin
    // power-on reset with no clock
    #1 rst_n = 1'b0;
    #9 expect_code(6'd32, 1'b0, "reset without clock");
    rst_n = 1'b1;
    #10 expect_code(6'd32, 1'b0, "after reset");

    // fused code held on load, clock still tied off
    load = 1'b1;
    #10 expect_code(6'd40, 1'b1, "load held, no clock edge");

    // one clock edge stores the code, so load can be released
    clk = 1'b1;
    #5 clk = 1'b0;
    load = 1'b0;
    #10 expect_code(6'd40, 1'b1, "stored by one edge");

    if (failures != 0) $fatal(1, "%0d failures", failures);
    $display("0 failures");
    $finish;
  end

endmodule
