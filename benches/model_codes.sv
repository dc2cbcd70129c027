// model over every trim code
`timescale 1ns/1ps

module model_codes;
`include "model_harness.svh"

  // Each code settles for 2 us, about 30 time constants of the X loop.
  initial begin
    #20000;

    // X codes on the floating load
    for (int code = 0; code < 64; code++) begin
      trim = code[5:0];
      #2000;
      $display("model_x %0d %.6f", code, i_load * 1e9);
    end
    trim = 6'd32;

    // Z- codes on the returned load
    returned = 1'b1;
    #2000;
    for (int code = 0; code < 64; code++) begin
      ztrim = code[5:0];
      #2000;
      $display("model_zn %0d %.6f", code, i_zn * 1e9);
    end
    $finish;
  end
endmodule
