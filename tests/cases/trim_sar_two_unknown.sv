// trim_sar stand-in with two unknown outputs

module trim_sar (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        sign,
  input  logic        target,
  input  logic        load,
  input  logic [11:0] code_in,
  output logic [5:0]  trim,
  output logic [5:0]  ztrim,
  output logic        done,
  output logic        at_limit
);

  // done is left undriven and at_limit follows an input that stays unknown
  assign trim     = 6'd32;
  assign ztrim    = 6'd32;
  assign at_limit = sign;

endmodule
