// Offset trim successive-approximation register

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       sign,
  input  logic       load,
  input  logic [5:0] code_in,
  output logic [5:0] trim,
  output logic       done,
  output logic       at_limit
);

  localparam logic [5:0] MIDSCALE = 6'd32;

  logic [5:0] code;
  logic [5:0] trial;
  logic       finished;

  // search and load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= MIDSCALE;
      trial    <= 6'd0;
      finished <= 1'b0;
    end else if (load) begin
      code     <= code_in;
      trial    <= 6'd0;
      finished <= 1'b1;
    end else if (start) begin
      code     <= MIDSCALE;
      trial    <= MIDSCALE;
      finished <= 1'b0;
    end else if (trial != 6'd0) begin
      // keep the bit under test while the load current still flows from ZP to ZN
      code     <= (sign ? code : (code & ~trial)) | (trial >> 1);
      trial    <= trial >> 1;
      finished <= (trial == 6'd1);
    end
  end

  // A held load drives the DAC without a clock edge, so a fused code reaches the
  // electrodes even where the tester clock is tied off.
  assign trim     = load ? code_in : code;
  assign done     = finished | load;
  assign at_limit = finished & ~load & ((code == 6'd0) | (code == 6'd63));

endmodule
