// Offset trim successive-approximation register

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

  localparam logic [5:0] MIDSCALE = 6'd32;

  logic [5:0] x_code;
  logic [5:0] z_code;
  logic [5:0] trial;
  logic       on_z;
  logic       finished;
  logic       limit;
  logic [5:0] searched;
  logic [5:0] next_code;

  // step the code under search
  assign searched  = on_z ? z_code : x_code;
  assign next_code = (sign ? searched : (searched & ~trial)) | (trial >> 1);

  // search and load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x_code   <= MIDSCALE;
      z_code   <= MIDSCALE;
      trial    <= 6'd0;
      on_z     <= 1'b0;
      finished <= 1'b0;
      limit    <= 1'b0;
    end else if (load) begin
      x_code   <= code_in[5:0];
      z_code   <= code_in[11:6];
      trial    <= 6'd0;
      finished <= 1'b1;
      limit    <= 1'b0;
    end else if (start) begin
      if (target) z_code <= MIDSCALE;
      else        x_code <= MIDSCALE;
      trial    <= MIDSCALE;
      on_z     <= target;
      finished <= 1'b0;
      limit    <= 1'b0;
    end else if (trial != 6'd0) begin
      if (on_z) z_code <= next_code;
      else      x_code <= next_code;
      trial    <= trial >> 1;
      finished <= (trial == 6'd1);
      limit    <= (trial == 6'd1) && ((next_code == 6'd0) || (next_code == 6'd63));
    end
  end

  // A held load drives both DACs without a clock edge, so fused codes reach the
  // electrodes even where the tester clock is tied off.
  assign trim     = load ? code_in[5:0]  : x_code;
  assign ztrim    = load ? code_in[11:6] : z_code;
  assign done     = finished | load;
  assign at_limit = limit & ~load;

endmodule
