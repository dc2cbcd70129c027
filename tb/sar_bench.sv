// trim_sar against the giant_balance model

`timescale 1ns/1ps

module sar_bench;

  localparam int LANES = 17;
  localparam real LSB = 127e-9;
  // A full-scale code step of the model settles within 1 nA in 0.5 us, so the
  // bench clocks at 1 MHz rather than the tester's 100 kHz to keep the run short.
  localparam real PERIOD = 1_000.0;
  localparam real VMID = 0.9;

  // Offsets of each lane, with a known-answer pair in lanes 5 and 8. Lanes 1 and
  // 13 sit at the X DAC's full scale, where a search may end at a limit code.
  function automatic real load_offset(input int lane);
    case (lane)
      0:  return -5.0e-6;
      1:  return -4.0e-6;
      2:  return -3.8e-6;
      3:  return -2.9e-6;
      4:  return -1.7e-6;
      5:  return -0.95e-6;
      6:  return -0.3e-6;
      7:  return 0.2e-6;
      8:  return 0.95e-6;
      9:  return 1.3e-6;
      10: return 2.6e-6;
      11: return 3.5e-6;
      12: return 3.8e-6;
      13: return 4.0e-6;
      14: return 5.0e-6;
      15: return 0.6e-6;
      default: return -0.6e-6;
    endcase
  endfunction

  function automatic real zn_offset(input int lane);
    case (lane)
      2:  return 0.9e-6;
      3:  return -1.3e-6;
      4:  return 2.2e-6;
      5:  return -0.434e-6;
      6:  return 3.0e-6;
      7:  return -3.0e-6;
      8:  return 0.56e-6;
      9:  return -2.1e-6;
      10: return 1.6e-6;
      11: return -0.7e-6;
      12: return 0.3e-6;
      15: return 5.0e-6;
      16: return -5.0e-6;
      default: return 0.0;
    endcase
  endfunction

  typedef logic [LANES-1:0][5:0] lane_codes;

  // shared inputs
  logic        clk;
  logic        rst_n;
  logic        start;
  logic        target;
  logic        load;
  logic [11:0] code_in;
  logic        returned;
  real         vdd = 1.8;
  real         vss = 0.0;
  real         vmid = VMID;
  real         y = VMID;
  real         ibias = 10e-6;
  logic        enable = 1'b1;

  // lane results
  logic [5:0]  trim [LANES];
  logic [5:0]  ztrim [LANES];
  logic        done [LANES];
  logic        at_limit [LANES];

  // reference models, swept by the bench alone
  logic [5:0]  reference_trim [LANES];
  logic [5:0]  reference_ztrim;
  logic        reference_returned;
  real         reference_i_load [LANES];
  real         reference_i_zn [LANES];

  int          failures = 0;
  int          checks = 0;

  generate
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
      logic [5:0] lane_trim;
      logic [5:0] lane_ztrim;
      logic       lane_done;
      logic       lane_at_limit;
      logic       sign;
      real        x, i_x, i_zp, lane_i_zn, lane_i_load;
      real        ref_x, ref_i_x, ref_i_zp, ref_i_zn, ref_i_load;

      // The tester's comparator reads the load current on the floating load and
      // the ZN pin current on the returned load.
      assign sign = returned ? (lane_i_zn < 0.0) : (lane_i_load > 0.0);

      trim_sar sar (
        .clk, .rst_n, .start, .sign, .target, .load, .code_in,
        .trim(lane_trim), .ztrim(lane_ztrim), .done(lane_done), .at_limit(lane_at_limit)
      );

      giant_balance_model #(.LOAD_OFFSET(load_offset(lane)), .ZN_OFFSET(zn_offset(lane))) model (
        .vdd, .vss, .vmid, .y, .ibias, .enable, .trim(lane_trim), .ztrim(lane_ztrim), .returned,
        .x, .i_x, .i_zp, .i_zn(lane_i_zn), .i_load(lane_i_load)
      );

      giant_balance_model #(.LOAD_OFFSET(load_offset(lane)), .ZN_OFFSET(zn_offset(lane))) reference (
        .vdd, .vss, .vmid, .y, .ibias, .enable, .trim(reference_trim[lane]), .ztrim(reference_ztrim),
        .returned(reference_returned), .x(ref_x), .i_x(ref_i_x), .i_zp(ref_i_zp), .i_zn(ref_i_zn),
        .i_load(ref_i_load)
      );

      always @* begin
        trim[lane] = lane_trim;
        ztrim[lane] = lane_ztrim;
        done[lane] = lane_done;
        at_limit[lane] = lane_at_limit;
      end
      always @* reference_i_load[lane] = ref_i_load;
      always @* reference_i_zn[lane] = ref_i_zn;
    end
  endgenerate

  function automatic string code_name(input logic to_z);
    if (to_z) return "Z-";
    return "X";
  endfunction

  // count and print one check
  task automatic check(input bit passed, input string what);
    checks++;
    if (passed) begin
      $display("ok   %s", what);
    end else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic clock_edge;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  // start a search of one target; the first edge takes the start
  task automatic begin_search(input logic to_z, input string step);
    bit cleared = 1'b1;
    target = to_z;
    start = 1'b1;
    clock_edge();
    start = 1'b0;
    for (int lane = 0; lane < LANES; lane++)
      if ((to_z ? ztrim[lane] : trim[lane]) !== 6'd32 || done[lane] !== 1'b0 || at_limit[lane] !== 1'b0)
        cleared = 1'b0;
    check(cleared, $sformatf("%s: start set the %s code to 32 and done and at_limit low in every lane",
                             step, code_name(to_z)));
  endtask

  // run the six bit decisions, checking that the other code holds at every edge
  task automatic decide_bits(input int bits, input logic to_z, input lane_codes held,
                             input string step);
    bit kept = 1'b1;
    bit waiting = 1'b1;
    for (int decision = 1; decision <= bits; decision++) begin
      clock_edge();
      for (int lane = 0; lane < LANES; lane++) begin
        if ((to_z ? trim[lane] : ztrim[lane]) !== held[lane]) kept = 1'b0;
        if (decision < 6 && done[lane] !== 1'b0) waiting = 1'b0;
      end
    end
    check(kept, $sformatf("%s: the %s code held in every lane at every edge", step, code_name(!to_z)));
    check(waiting, $sformatf("%s: done stayed low in every lane until the sixth decision", step));
  endtask

  task automatic search(input logic to_z, input string step);
    lane_codes held;
    for (int lane = 0; lane < LANES; lane++) held[lane] = to_z ? trim[lane] : ztrim[lane];
    begin_search(to_z, step);
    decide_bits(6, to_z, held, step);
  endtask

  // best code of each lane from the reference model, one code a period
  task automatic sweep(input logic to_z, output lane_codes best);
    real least [LANES];
    real current;
    for (int lane = 0; lane < LANES; lane++) begin
      least[lane] = 1.0;
      best[lane] = 6'd32;
      if (to_z) reference_trim[lane] = trim[lane];
    end
    reference_returned = to_z;
    for (int code = 0; code < 64; code++) begin
      if (to_z) reference_ztrim = code[5:0];
      else for (int lane = 0; lane < LANES; lane++) reference_trim[lane] = code[5:0];
      #(PERIOD);
      for (int lane = 0; lane < LANES; lane++) begin
        current = to_z ? reference_i_zn[lane] : reference_i_load[lane];
        if (current < 0.0) current = -current;
        if (current < least[lane]) begin
          least[lane] = current;
          best[lane] = code[5:0];
        end
      end
    end
  endtask

  // The search keeps every bit whose trial code leaves the sign at 1, so it
  // ends at the highest code below the zero crossing.
  function automatic int expected_code(input real crossing);
    int code;
    code = $rtoi($ceil(crossing)) - 1;
    if (code < 0) code = 0;
    if (code > 63) code = 63;
    return code;
  endfunction

  // check one finished search of every lane
  task automatic check_search(input logic to_z, input lane_codes best, input string step);
    string name;
    logic [5:0] code;
    int distance;
    name = code_name(to_z);
    for (int lane = 0; lane < LANES; lane++) begin
      code = to_z ? ztrim[lane] : trim[lane];
      distance = int'(code) - int'(best[lane]);
      check(done[lane] === 1'b1, $sformatf("%s lane %0d: done is %b", step, lane, done[lane]));
      check(distance >= -1 && distance <= 1,
            $sformatf("%s lane %0d: %s code %0d, best code %0d", step, lane, name, code, best[lane]));
      check(at_limit[lane] === (code == 6'd0 || code == 6'd63),
            $sformatf("%s lane %0d: at_limit %b at code %0d", step, lane, at_limit[lane], code));
    end
  endtask

  // Offsets inside the range end off the limits, and those past it at the limits.
  // The Z- range at the pin is the DAC's +/-4 uA times its gain to the pin.
  task automatic check_range(input logic to_z, input string step);
    real offset;
    logic [5:0] code;
    for (int lane = 0; lane < LANES; lane++) begin
      code = to_z ? ztrim[lane] : trim[lane];
      offset = to_z ? zn_offset(lane) : load_offset(lane);
      // Lanes 0 and 14 leave about 1 uA of X residual on the ZN pin, so their
      // Z- offsets are not the ones in the table.
      if (to_z && (lane == 0 || lane == 14)) continue;
      if (to_z ? (offset >= -3.0e-6 && offset <= 3.0e-6) : (offset >= -3.8e-6 && offset <= 3.8e-6))
        check(at_limit[lane] === 1'b0 && code != 6'd0 && code != 6'd63,
              $sformatf("%s lane %0d: offset %.2f uA inside the range ends at code %0d, at_limit %b",
                        step, lane, offset * 1e6, code, at_limit[lane]));
      else if (offset <= -4.5e-6 || offset >= 4.5e-6)
        check(at_limit[lane] === 1'b1 && code == ((offset > 0.0) != to_z ? 6'd63 : 6'd0),
              $sformatf("%s lane %0d: offset %.2f uA past the range ends at code %0d, at_limit %b",
                        step, lane, offset * 1e6, code, at_limit[lane]));
    end
  endtask

  // codes worked out by hand from the offsets and the LSB
  task automatic check_known_answers(input logic to_z, input string step);
    int lane;
    int code;
    real residual;
    real x_gain;
    real zn_gain;

    // take the DAC gains to the load and to the ZN pin from the model
    x_gain = lanes[0].model.X_DAC_GAIN;
    zn_gain = lanes[0].model.ZN_DAC_GAIN;
    for (int index = 0; index < 2; index++) begin
      lane = index == 0 ? 5 : 8;
      if (!to_z) begin
        code = expected_code(32.0 + load_offset(lane) / (x_gain * LSB));
        check(trim[lane] == code, $sformatf("%s lane %0d: offset %.3f uA gives X code %0d, expected %0d",
                                            step, lane, load_offset(lane) * 1e6, trim[lane], code));
      end else begin
        residual = load_offset(lane) - (int'(trim[lane]) - 32) * x_gain * LSB;
        code = expected_code(32.0 - (zn_offset(lane) - residual) / (zn_gain * LSB));
        check(ztrim[lane] == code,
              $sformatf("%s lane %0d: ZN offset %.3f uA less X residual %.3f uA gives Z- code %0d, expected %0d",
                        step, lane, zn_offset(lane) * 1e6, residual * 1e6, ztrim[lane], code));
      end
    end
  endtask

  task automatic check_all_lanes(input logic [5:0] x_code, input logic [5:0] z_code,
                                 input logic finished, input logic limit, input string step);
    bit passed = 1'b1;
    for (int lane = 0; lane < LANES; lane++)
      if (trim[lane] !== x_code || ztrim[lane] !== z_code || done[lane] !== finished || at_limit[lane] !== limit)
        passed = 1'b0;
    check(passed, $sformatf("%s: trim %0d ztrim %0d done %b at_limit %b in every lane, lane 0 has %0d %0d %b %b",
                            step, x_code, z_code, finished, limit, trim[0], ztrim[0], done[0], at_limit[0]));
  endtask

  lane_codes best_x;
  lane_codes best_z;
  lane_codes found_x;
  lane_codes found_z;

  initial begin
    // power up with fused codes on load and the clock tied off
    returned = 1'b0;
    reference_returned = 1'b0;
    reference_ztrim = 6'd32;
    foreach (reference_trim[lane]) reference_trim[lane] = 6'd32;
    #(PERIOD / 10);
    clk = 1'b0;
    rst_n = 1'b1;
    start = 1'b0;
    target = 1'b0;
    load = 1'b1;
    code_in = {6'd21, 6'd40};
    #1 check_all_lanes(6'd40, 6'd21, 1'b1, 1'b0, "power-up, load held, no clock edge");
    code_in = {6'd63, 6'd0};
    #1 check_all_lanes(6'd0, 6'd63, 1'b1, 1'b0, "new code_in while load is held");
    rst_n = 1'b0;
    #1 check_all_lanes(6'd0, 6'd63, 1'b1, 1'b0, "reset while load is held");
    rst_n = 1'b1;

    // one edge stores both codes
    code_in = {6'd21, 6'd40};
    clock_edge();
    load = 1'b0;
    code_in = 12'd0;
    #1 check_all_lanes(6'd40, 6'd21, 1'b1, 1'b0, "codes stored by one edge, load released");

    // reset without a clock edge
    rst_n = 1'b0;
    #1 check_all_lanes(6'd32, 6'd32, 1'b0, 1'b0, "reset");
    #(PERIOD / 2) rst_n = 1'b1;

    // production order: X on the floating load, then Z- with the centre returned
    sweep(1'b0, best_x);
    search(1'b0, "X search");
    check_search(1'b0, best_x, "X search");
    check_range(1'b0, "X search");
    check_known_answers(1'b0, "X search");
    for (int lane = 0; lane < LANES; lane++) found_x[lane] = trim[lane];

    returned = 1'b1;
    sweep(1'b1, best_z);
    search(1'b1, "Z- search");
    check_search(1'b1, best_z, "Z- search");
    check_range(1'b1, "Z- search");
    check_known_answers(1'b1, "Z- search");
    for (int lane = 0; lane < LANES; lane++) found_z[lane] = ztrim[lane];

    // start again halfway through a search
    begin_search(1'b1, "Z- search stopped after three bits");
    decide_bits(3, 1'b1, found_x, "Z- search stopped after three bits");
    search(1'b1, "Z- search restarted");
    check_search(1'b1, best_z, "Z- search restarted");
    for (int lane = 0; lane < LANES; lane++)
      check(ztrim[lane] == found_z[lane], $sformatf("Z- search restarted lane %0d: code %0d, first search %0d",
                                                    lane, ztrim[lane], found_z[lane]));

    // reset halfway through a search
    returned = 1'b0;
    begin_search(1'b0, "X search stopped by reset");
    decide_bits(3, 1'b0, found_z, "X search stopped by reset");
    rst_n = 1'b0;
    #1 check_all_lanes(6'd32, 6'd32, 1'b0, 1'b0, "reset during the X search");
    #(PERIOD / 2) rst_n = 1'b1;
    search(1'b0, "X search after reset");
    check_search(1'b0, best_x, "X search after reset");
    for (int lane = 0; lane < LANES; lane++)
      check(trim[lane] == found_x[lane], $sformatf("X search after reset lane %0d: code %0d, first search %0d",
                                                   lane, trim[lane], found_x[lane]));

    // store codes through load and a clock edge, then search Z- around them
    load = 1'b1;
    code_in = {6'd7, 6'd50};
    clock_edge();
    load = 1'b0;
    #1 check_all_lanes(6'd50, 6'd7, 1'b1, 1'b0, "codes stored by load and an edge");
    returned = 1'b1;
    search(1'b1, "Z- search with the X code loaded");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // Stop on a failure, which vvp -N turns into exit code 1.
    if (failures != 0) $stop;
    $finish;
  end

endmodule
