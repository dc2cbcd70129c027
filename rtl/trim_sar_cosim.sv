// d_cosim wrapper for trim_sar

`timescale 1ns/1ps

module trim_sar_cosim (
  input  logic [17:0] digital_in,
  output logic [13:0] digital_out
);

  trim_sar sar (
    .clk      (digital_in[0]),
    .rst_n    (digital_in[1]),
    .start    (digital_in[2]),
    .sign     (digital_in[3]),
    .target   (digital_in[4]),
    .load     (digital_in[5]),
    .code_in  (digital_in[17:6]),
    .trim     (digital_out[5:0]),
    .ztrim    (digital_out[11:6]),
    .done     (digital_out[12]),
    .at_limit (digital_out[13])
  );

endmodule
