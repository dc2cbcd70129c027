// trim_sar reset test

`timescale 1ns/1ps

module sar_reset;

  // Every input powers up unknown. The tester then drives clk, rst_n, start and
  // load, which decide what the register does. It leaves sign, target and
  // code_in unknown, because it sets them only for a search or a load.
  logic        clk;
  logic        rst_n;
  logic        start;
  logic        sign;
  logic        target;
  logic        load;
  logic [11:0] code_in;
  logic [5:0]  trim;
  logic [5:0]  ztrim;
  logic        done;
  logic        at_limit;
  logic [13:0] ever_unknown = '0;

  trim_sar sar (.*);

  // check every output bit for x or z
  task automatic sample(input string step);
    logic [13:0] outputs;
    int count;
    outputs = {at_limit, done, ztrim, trim};
    count = 0;
    for (int bit_index = 0; bit_index < 14; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        ever_unknown[bit_index] = 1'b1;
        count++;
      end
    end
    $display("%s %s: trim %b ztrim %b done %b at_limit %b", count == 0 ? "ok  " : "FAIL",
             step, trim, ztrim, done, at_limit);
  endtask

  initial begin
    // drive the control inputs with reset asserted and no clock edge
    #10;
    clk = 1'b0;
    rst_n = 1'b0;
    start = 1'b0;
    load = 1'b0;
    #10 sample("reset asserted, no clock edge");

    // release reset
    rst_n = 1'b1;
    #10 sample("reset released");

    // clock with start and load low
    repeat (8) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
    sample("eight clock edges, start and load low");

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    // Stop on a failure, which vvp -N turns into exit code 1.
    if (ever_unknown != '0) $stop;
    $finish;
  end

endmodule
