// model over every trim code
`timescale 1ns/1ps

module model_codes;
  real vdd = `SUPPLY;
  real vss = 0.0;
  real vmid = `SUPPLY / 2.0;
  real y = `SUPPLY / 2.0;
  real ibias = 10e-6;
  logic [5:0] trim = 6'd32;
  logic [5:0] ztrim = 6'd32;
  logic returned = 1'b0;
  real x;
  real i_x;
  real i_zp;
  real i_zn;
  real i_load;

  giant_balance_model #(
`include "model_parameters.svh"
  ) model (
    .vdd, .vss, .vmid, .y, .ibias, .trim, .ztrim, .returned,
    .x, .i_x, .i_zp, .i_zn, .i_load
  );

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
