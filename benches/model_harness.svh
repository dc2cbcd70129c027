// model pins and instance for the model benches
  real vdd = `SUPPLY;
  real vss = 0.0;
  real vmid = `SUPPLY / 2.0;
  real y = `SUPPLY / 2.0;
  real ibias = 10e-6;
  logic enable = 1'b1;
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
    .vdd, .vss, .vmid, .y, .ibias, .enable, .trim, .ztrim, .returned,
    .x, .i_x, .i_zp, .i_zn, .i_load
  );
