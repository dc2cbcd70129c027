// trim_sar power-up with the clock tied off

`timescale 1ns/1ps

module sar_power_up;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        sign = 1'b0;
  logic        target = 1'b0;
  logic        load = 1'b0;
  logic [11:0] code_in = {6'd21, 6'd40};
  logic [5:0]  trim;
  logic [5:0]  ztrim;
  logic        done;
  logic        at_limit;
  int          failures = 0;

  trim_sar sar (.*);

  task automatic expect_codes(input logic [5:0] x_code, input logic [5:0] z_code,
                              input logic finished, input string step);
    if (trim !== x_code || ztrim !== z_code || done !== finished || at_limit !== 1'b0) begin
      $display("FAIL %s: trim %0d ztrim %0d done %b at_limit %b, expected trim %0d ztrim %0d done %b at_limit 0",
               step, trim, ztrim, done, at_limit, x_code, z_code, finished);
      failures++;
    end else begin
      $display("ok   %s: trim %0d ztrim %0d done %b", step, trim, ztrim, done);
    end
  endtask

  // run one search with the tester's sign held, a start edge and six steps
  task automatic search(input logic to_z, input logic held_sign);
    target = to_z;
    sign = held_sign;
    start = 1'b1;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
    start = 1'b0;
    repeat (6) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
  endtask

  task automatic expect_limit(input logic [5:0] x_code, input logic [5:0] z_code, input string step);
    if (trim !== x_code || ztrim !== z_code || done !== 1'b1 || at_limit !== 1'b1) begin
      $display("FAIL %s: trim %0d ztrim %0d done %b at_limit %b, expected trim %0d ztrim %0d done 1 at_limit 1",
               step, trim, ztrim, done, at_limit, x_code, z_code);
      failures++;
    end else begin
      $display("ok   %s: trim %0d ztrim %0d at_limit %b", step, trim, ztrim, at_limit);
    end
  endtask

  initial begin
    // power-on reset with no clock
    #1 rst_n = 1'b0;
    #9 expect_codes(6'd32, 6'd32, 1'b0, "reset without clock");
    rst_n = 1'b1;
    #10 expect_codes(6'd32, 6'd32, 1'b0, "after reset");

    // fused codes held on load, clock still tied off
    load = 1'b1;
    #10 expect_codes(6'd40, 6'd21, 1'b1, "load held, no clock edge");

    // other codes on code_in while load is held
    code_in = {6'd63, 6'd0};
    #10 expect_codes(6'd0, 6'd63, 1'b1, "new codes while load held");
    code_in = {6'd21, 6'd40};

    // one clock edge stores both codes, so load can be released
    #10 clk = 1'b1;
    #5 clk = 1'b0;
    load = 1'b0;
    code_in = 12'd0;
    #10 expect_codes(6'd40, 6'd21, 1'b1, "stored by one edge");

    // each target moves its own code only, and a held sign ends at a limit
    search(1'b1, 1'b1);
    #5 expect_limit(6'd40, 6'd63, "Z- search with sign high");
    search(1'b0, 1'b0);
    #5 expect_limit(6'd0, 6'd63, "X search with sign low");

    if (failures != 0) $fatal(1, "%0d failures", failures);
    $display("0 failures");
    $finish;
  end

endmodule
