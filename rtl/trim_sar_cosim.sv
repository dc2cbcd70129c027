// d_cosim wrapper for trim_sar

`timescale 1ns/1ps

module trim_sar_cosim (
  input  logic [10:0] digital_in,
  output logic [7:0]  digital_out
);

  trim_sar sar (
    .clk      (digital_in[0]),
    .rst_n    (digital_in[1]),
    .start    (digital_in[2]),
    .sign     (digital_in[3]),
    .load     (digital_in[4]),
    .code_in  (digital_in[10:5]),
    .trim     (digital_out[5:0]),
    .done     (digital_out[6]),
    .at_limit (digital_out[7])
  );

endmodule
