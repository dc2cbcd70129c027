// giant_balance real-number model
`timescale 1ns/1ps

module giant_balance_model #(
  // power detection
  parameter real SUPPLY_MIN = 1.5,
  parameter real BIAS_NOMINAL = 10e-6,

  // X loop
  parameter real X_RESISTANCE = 4e3,
  parameter real X_LOOP_UGF = 2.41e6,
  parameter real STAGE_CURRENT_STEP = 24e-6,
  parameter real STAGE_DRIVE_0 = 1.18972,
  parameter real STAGE_DRIVE_1 = 1.18845,
  parameter real STAGE_DRIVE_2 = 1.18683,
  parameter real STAGE_DRIVE_3 = 1.18363,
  parameter real STAGE_DRIVE_4 = 1.17451,
  parameter real STAGE_DRIVE_5 = 1.14970,
  parameter real STAGE_DRIVE_6 = 1.10815,
  parameter real STAGE_DRIVE_7 = 1.06335,
  parameter real STAGE_DRIVE_8 = 1.02196,
  parameter real STAGE_DRIVE_9 = 0.98413,
  parameter real STAGE_DRIVE_10 = 0.94712,

  // transfer
  parameter real ZP_GAIN = 1.0,
  parameter real ZN_GAIN = 1.0,
  parameter real ZN_POLE = 27e6,

  // offsets
  parameter real LOAD_OFFSET = 0.0,
  parameter real ZN_OFFSET = 0.0,

  // X DAC, current into X
  parameter real X_DAC_ZERO = -31.5 * 127e-9,
  parameter real X_DAC_BIT0 = 127e-9,
  parameter real X_DAC_BIT1 = 2 * 127e-9,
  parameter real X_DAC_BIT2 = 4 * 127e-9,
  parameter real X_DAC_BIT3 = 8 * 127e-9,
  parameter real X_DAC_BIT4 = 16 * 127e-9,
  parameter real X_DAC_BIT5 = 32 * 127e-9,
  parameter real X_DAC_GAIN = 1.0,

  // Z- DAC, current into ZN
  parameter real ZN_DAC_ZERO = -31.5 * 127e-9,
  parameter real ZN_DAC_BIT0 = 127e-9,
  parameter real ZN_DAC_BIT1 = 2 * 127e-9,
  parameter real ZN_DAC_BIT2 = 4 * 127e-9,
  parameter real ZN_DAC_BIT3 = 8 * 127e-9,
  parameter real ZN_DAC_BIT4 = 16 * 127e-9,
  parameter real ZN_DAC_BIT5 = 32 * 127e-9,
  parameter real ZN_DAC_GAIN = 0.91,

  parameter real TIME_STEP = 5e-9
) (
  input real vdd,
  input real vss,
  input real vmid,
  input real y,
  input real ibias,
  input logic enable,
  input logic [5:0] trim,
  input logic [5:0] ztrim,
  input logic returned,
  output real x,
  output real i_x,
  output real i_zp,
  output real i_zn,
  output real i_load
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = TIME_STEP * 1e9;
  localparam int POINTS = 11;
  localparam int MIDDLE = 5;
  localparam logic [5:0] MIDDLE_CODE = 6'd32;

  // drive voltage at which the output pair delivers (k - 5) steps into X
  function automatic real stage_drive(input int k);
    case (k)
      0: return STAGE_DRIVE_0;
      1: return STAGE_DRIVE_1;
      2: return STAGE_DRIVE_2;
      3: return STAGE_DRIVE_3;
      4: return STAGE_DRIVE_4;
      5: return STAGE_DRIVE_5;
      6: return STAGE_DRIVE_6;
      7: return STAGE_DRIVE_7;
      8: return STAGE_DRIVE_8;
      9: return STAGE_DRIVE_9;
      default: return STAGE_DRIVE_10;
    endcase
  endfunction

  // tangent at point k, in volts a step
  function automatic real stage_tangent(input int k);
    if (k <= 0) return stage_drive(1) - stage_drive(0);
    if (k >= POINTS - 1) return stage_drive(POINTS - 1) - stage_drive(POINTS - 2);
    return (stage_drive(k + 1) - stage_drive(k - 1)) / 2.0;
  endfunction

  // Drive voltage and its slope (V/A) at a stage current, on a cubic Hermite
  // curve through the table points. The curve runs straight past the ends.
  task automatic stage_curve(input real current, output real voltage, output real slope);
    real position;
    real t;
    int k;
    position = current / STAGE_CURRENT_STEP + MIDDLE;
    if (position <= 0.0) begin
      voltage = stage_drive(0) + stage_tangent(0) * position;
      slope = stage_tangent(0) / STAGE_CURRENT_STEP;
    end else if (position >= POINTS - 1) begin
      voltage = stage_drive(POINTS - 1) + stage_tangent(POINTS - 1) * (position - (POINTS - 1));
      slope = stage_tangent(POINTS - 1) / STAGE_CURRENT_STEP;
    end else begin
      k = int'($floor(position));
      t = position - k;
      voltage = (2.0 * t ** 3 - 3.0 * t ** 2 + 1.0) * stage_drive(k) + (t ** 3 - 2.0 * t ** 2 + t) * stage_tangent(k)
        + (3.0 * t ** 2 - 2.0 * t ** 3) * stage_drive(k + 1) + (t ** 3 - t ** 2) * stage_tangent(k + 1);
      slope = ((6.0 * t ** 2 - 6.0 * t) * stage_drive(k) + (3.0 * t ** 2 - 4.0 * t + 1.0) * stage_tangent(k)
        + (6.0 * t - 6.0 * t ** 2) * stage_drive(k + 1) + (3.0 * t ** 2 - 2.0 * t) * stage_tangent(k + 1))
        / STAGE_CURRENT_STEP;
    end
  endtask

  // Solve drive(I) - X_RESISTANCE * I = level for the stage current I by
  // Newton's method from the last answer. The drive voltage falls as the
  // current rises, so the left side falls everywhere and has one root.
  task automatic solve_stage(input real level, inout real current);
    real voltage;
    real slope;
    real change;
    for (int iteration = 0; iteration < 20; iteration++) begin
      stage_curve(current, voltage, slope);
      change = (voltage - X_RESISTANCE * current - level) / (slope - X_RESISTANCE);
      current = current - change;
      if (change < 1e-15 && change > -1e-15) break;
    end
  endtask

  function automatic real x_dac(input logic [5:0] code);
    return X_DAC_ZERO
      + ((code[0] === 1'b1) ? X_DAC_BIT0 : 0.0) + ((code[1] === 1'b1) ? X_DAC_BIT1 : 0.0)
      + ((code[2] === 1'b1) ? X_DAC_BIT2 : 0.0) + ((code[3] === 1'b1) ? X_DAC_BIT3 : 0.0)
      + ((code[4] === 1'b1) ? X_DAC_BIT4 : 0.0) + ((code[5] === 1'b1) ? X_DAC_BIT5 : 0.0);
  endfunction

  function automatic real zn_dac(input logic [5:0] code);
    return ZN_DAC_ZERO
      + ((code[0] === 1'b1) ? ZN_DAC_BIT0 : 0.0) + ((code[1] === 1'b1) ? ZN_DAC_BIT1 : 0.0)
      + ((code[2] === 1'b1) ? ZN_DAC_BIT2 : 0.0) + ((code[3] === 1'b1) ? ZN_DAC_BIT3 : 0.0)
      + ((code[4] === 1'b1) ? ZN_DAC_BIT4 : 0.0) + ((code[5] === 1'b1) ? ZN_DAC_BIT5 : 0.0);
  endfunction

  // Miller capacitor voltage (drive - x), current of the output pair into X,
  // and the Z- mirror's lagging copy
  real miller;
  real stage;
  real mirrored;

  real stage_gain;
  real follower_rate;
  real mirror_factor;
  real x_trim;
  real z_trim;
  real x_side;
  logic powered;
  logic was_powered;

  // The loop gain is follower_rate / s times R_X g / (1 + R_X g), where g is
  // the slope of the stage curve, so scale the rate to give X_LOOP_UGF at zero
  // current.
  initial begin
    stage_gain = 2.0 * STAGE_CURRENT_STEP / (stage_drive(MIDDLE - 1) - stage_drive(MIDDLE + 1));
    follower_rate = 2.0 * PI * X_LOOP_UGF * (1.0 + X_RESISTANCE * stage_gain) / (X_RESISTANCE * stage_gain);
    mirror_factor = 1.0 - $exp(-2.0 * PI * ZN_POLE * TIME_STEP);
    was_powered = 1'b0;
  end

  // The model leaves out the gate capacitance of the output pair, every pole
  // above the X loop's crossover but the Z- mirror's, the Miller capacitor's
  // current at X, the follower's finite DC gain and its offset (which the two
  // offsets carry), the copies' own distortion, noise, supply and temperature
  // dependence, output compliance, and the 1 nA by which the Z- code moves a
  // floating load. An unknown trim bit counts as 0.
  always begin
    #(STEP_NS);
    // enable low or unknown powers down, with X resting at vmid and the pins open
    powered = (vdd - vss > SUPPLY_MIN) && (ibias > BIAS_NOMINAL / 2.0) && (enable === 1'b1);

    if (!powered) begin
      was_powered = 1'b0;
      x = vmid;
      i_x = 0.0;
      i_zp = 0.0;
      i_zn = 0.0;
      i_load = 0.0;
    end else begin
      // start the loop from rest at power-up
      if (!was_powered) begin
        miller = stage_drive(MIDDLE) - vmid;
        stage = 0.0;
        mirrored = 0.0;
        was_powered = 1'b1;
      end

      x_trim = x_dac(trim) - x_dac(MIDDLE_CODE);
      z_trim = zn_dac(ztrim) - zn_dac(MIDDLE_CODE);

      // X node: stage current plus DAC current flows through R_X
      solve_stage(miller + vmid + X_RESISTANCE * x_trim, stage);
      i_x = stage + x_trim;
      x = vmid + X_RESISTANCE * i_x;

      // follower integrates the X error onto the Miller capacitor
      miller = miller + TIME_STEP * follower_rate * (x - y);

      // output copies
      x_side = ZP_GAIN * i_x - X_DAC_GAIN * x_trim + LOAD_OFFSET;
      mirrored = mirrored + mirror_factor * (x_side - mirrored);
      i_zp = x_side;
      if (returned === 1'b1) begin
        i_zn = -ZN_GAIN / ZP_GAIN * mirrored + ZN_OFFSET + ZN_DAC_GAIN * z_trim;
        i_load = (i_zp - i_zn) / 2.0;
      end else begin
        i_zn = -x_side;
        i_load = x_side;
      end
    end
  end

endmodule
