// model power, offset and sign checks
`timescale 1ns/1ps

module model_checks;
  real vdd = 1.8;
  real vss = 0.0;
  real vmid = 0.9;
  real y = 0.9;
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
  int failed = 0;

  giant_balance_model #(.LOAD_OFFSET(300e-9), .ZN_OFFSET(-200e-9)) model (
    .vdd, .vss, .vmid, .y, .ibias, .enable, .trim, .ztrim, .returned,
    .x, .i_x, .i_zp, .i_zn, .i_load
  );

  task automatic check(input bit passed, input string what);
    $display("  %s %s (i_load %.3f nA, i_zn %.3f nA, i_x %.3f nA, x %.6f V)", passed ? "ok" : "FAIL", what,
             i_load * 1e9, i_zn * 1e9, i_x * 1e9, x);
    if (!passed) failed++;
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value >= expected - tolerance && value <= expected + tolerance;
  endfunction

  initial begin
    $display("model power, offset and sign checks");

    // dead macro
    vdd = 1.2;
    #2000;
    check(i_x == 0.0 && i_zp == 0.0 && i_zn == 0.0 && i_load == 0.0 && x == vmid, "no current at 1.2 V");
    vdd = 1.8;
    ibias = 4e-6;
    #2000;
    check(i_x == 0.0 && i_zp == 0.0 && i_zn == 0.0 && i_load == 0.0, "no current at 4 uA of bias");

    // power up and the placed offsets
    ibias = 10e-6;
    #10000;
    check(near(i_load, 300e-9, 0.1e-9) && near(i_zp, 300e-9, 0.1e-9) && near(i_zn, -300e-9, 0.1e-9),
          "floating load carries LOAD_OFFSET at code 32");
    trim = 6'd33;
    #5000;
    check(near(i_load, 300e-9 - 127e-9, 0.5e-9), "a higher X code lowers the load current by one LSB");
    trim = 6'b1x0000;
    #5000;
    check(near(i_load, 300e-9, 0.5e-9), "an unknown bit counts as 0");
    trim = 6'd32;
    returned = 1'b1;
    #5000;
    check(near(i_zn, -500e-9, 0.5e-9), "returned ZN pin carries ZN_OFFSET beyond the X side");
    check(near(i_load, 400e-9, 0.5e-9), "returned load current is half the pin difference");
    ztrim = 6'd33;
    #5000;
    check(near(i_zn, -500e-9 + model.ZN_DAC_GAIN * 127e-9, 0.5e-9) && model.ZN_DAC_GAIN > 0.5,
          "a higher Z- code raises the ZN pin current");

    // DC transfer
    returned = 1'b0;
    ztrim = 6'd32;
    y = 1.3;
    #10000;
    check(near(i_x, 100e-6, 0.01e-6) && near(x, 1.3, 1e-5), "X follows Y at DC");
    check(near(i_load, 100.3e-6, 0.01e-6) && near(i_zn, -100.3e-6, 0.01e-6), "load current follows I_X");
    y = 0.5;
    #10000;
    check(near(i_load, -99.7e-6, 0.01e-6), "and the other way");

    // power down again
    vdd = 0.0;
    #100;
    check(i_load == 0.0 && i_zn == 0.0 && i_x == 0.0, "supply removed");
    vdd = 1.8;
    #10000;
    check(near(i_load, -99.7e-6, 0.01e-6), "power up again");

    // enable
    enable = 1'b0;
    #100;
    check(i_load == 0.0 && i_zp == 0.0 && i_zn == 0.0 && i_x == 0.0 && x == vmid, "enable low powers down");
    enable = 1'bx;
    #100;
    check(i_load == 0.0 && i_x == 0.0, "an unknown enable powers down");
    enable = 1'b1;
    #10000;
    check(near(i_load, -99.7e-6, 0.01e-6), "enable high powers up with the same offset");

    $display("model checks: %0d failed", failed);
    $finish;
  end
endmodule
