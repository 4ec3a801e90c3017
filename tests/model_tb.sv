`timescale 1ns/1ps

// Known answers of the cowbiq model, on the example parameters of tests/cases.
module model_tb;

  localparam real STEP = 0.1;                  // ns
  localparam real OFF  = 0.05;                 // ns, half a step off the model's grid
  localparam real E    = 2.718281828459045;

  // EXAMPLE PARAMETERS
  // The values of tests/cases/model_params.txt, typed in again so that each answer is
  // independent of the model's own reading of the file.
  localparam real VDD = 1.2, VCM = 0.42, VPD = 0.0;
  localparam real CONV_I = 0.2, CONV_Q = 0.19, K_RE = -7200.0, K_IM = 1100.0;
  localparam real SWING_HI = 0.8, SWING_LO = 0.05, KNEE = 8.0;
  localparam real WAKE_HOLD = 60.0, WAKE_TAU = 30.0, BYPASS_TIME = 120.0;   // ns
  localparam real IPD = 2e-6, IACT = 2.7e-3, ITEST = 1.5e-3;
  localparam real IT = 30e-6, ZT_TEST_I = 9280.0, ZT_TEST_Q = 9000.0, TEST_TAU = 30.0;
  localparam real EDGE_LO = 0.22, EDGE_HI = 0.35, CMP_DELAY = 20.0;         // V, V, ns

  // CORE
  real  rf_re = 0.0, rf_im = 0.0;
  logic pd = 1'b1, tmode = 1'b0, injen = 1'b0, injneg = 1'b0, qsel = 1'b0, iref_ok = 1'b1;
  real  outip, outin, outqp, outqn, idd;
  logic cmphi, cmplo;

  cowbiq #(.STEP(STEP)) dut (
    .rf_re(rf_re), .rf_im(rf_im),
    .pd(pd), .tmode(tmode), .injen(injen), .injneg(injneg), .qsel(qsel), .iref_ok(iref_ok),
    .outip(outip), .outin(outin), .outqp(outqp), .outqn(outqn),
    .cmphi(cmphi), .cmplo(cmplo), .idd(idd)
  );

  // MACRO WRAPPER
  real  RF_RE = 0.0, RF_IM = 0.0, IREF = 10e-6;
  logic LO0 = 1'b0, LO90 = 1'b0, LO180 = 1'b0, LO270 = 1'b0;
  logic PD = 1'b1, TMODE = 1'b0, INJEN = 1'b0, INJNEG = 1'b0, QSEL = 1'b0;
  real  OUTIP, OUTIN, OUTQP, OUTQN, IDD;
  logic CMPHI, CMPLO;

  cowbiq_macro #(.STEP(STEP)) macro (
    .RF_RE(RF_RE), .RF_IM(RF_IM), .LO0(LO0), .LO90(LO90), .LO180(LO180), .LO270(LO270),
    .IREF(IREF), .PD(PD), .TMODE(TMODE), .INJEN(INJEN), .INJNEG(INJNEG), .QSEL(QSEL),
    .OUTIP(OUTIP), .OUTIN(OUTIN), .OUTQP(OUTQP), .OUTQN(OUTQN),
    .CMPHI(CMPHI), .CMPLO(CMPLO), .IDD(IDD)
  );

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic expect_near(input string name, input real got, input real expected, input real tolerance);
    real error;
    checks++;
    error = got - expected;
    if (error < 0.0) error = -error;
    if (error <= tolerance)
      $display("ok    %s: %g", name, got);
    else begin
      failures++;
      $display("FAIL  %s: %g, expected %g within %g", name, got, expected, tolerance);
    end
  endtask

  task automatic expect_bit(input string name, input logic got, input logic expected);
    checks++;
    if (got === expected)
      $display("ok    %s: %b", name, got);
    else begin
      failures++;
      $display("FAIL  %s: %b, expected %b", name, got, expected);
    end
  endtask

  function automatic real squash(input real swing, input real room);
    real ratio;
    ratio = (swing < 0.0 ? -swing : swing) / room;
    return swing / ((1.0 + ratio ** KNEE) ** (1.0 / KNEE));
  endfunction

  function automatic real cm();
    return (outip + outin) / 2.0;
  endfunction

  // RAILS
  // No output may leave the supply, at any step.
  real lowest = 10.0, highest = -10.0;

  always #(STEP) begin
    if (outip < lowest) lowest = outip;
    if (outin < lowest) lowest = outin;
    if (outqp < lowest) lowest = outqp;
    if (outqn < lowest) lowest = outqn;
    if (outip > highest) highest = outip;
    if (outin > highest) highest = outin;
    if (outqp > highest) highest = outqp;
    if (outqn > highest) highest = outqn;
  end

  // CORE SEQUENCE
  real t0, t1, big, crossing;
  bit  core_done = 0;

  initial begin
    wait (dut.loaded);
    #(OFF);

    // power-down, with test mode asked for
    tmode = 1'b1;
    injen = 1'b1;
    #50;
    expect_near("pd_outputs", outip + outin + outqp + outqn, 4.0 * VPD, 1e-12);
    expect_bit("pd_cmplo", cmplo, 1'b0);
    expect_bit("pd_cmphi", cmphi, 1'b0);
    expect_near("pd_idd", idd, IPD, 1e-15);
    tmode = 1'b0;
    injen = 1'b0;
    rf_re = 10e-6;
    #50;

    // release: the CM holds, then settles with wake_tau, and the filter waits for the bypass
    pd = 1'b0;
    t0 = $realtime + OFF;
    #(10.0);
    expect_near("idd_hold", idd, IACT, 1e-15);
    #(WAKE_HOLD - 10.0 - 1.0);
    expect_near("cm_held", cm(), VPD, 1e-9);
    #(1.0 + WAKE_TAU);
    expect_near("cm_one_tau", cm(), VCM - (VCM - VPD) / E, 2e-3);
    #(BYPASS_TIME - WAKE_HOLD - WAKE_TAU - 1.0);
    expect_near("receive_held", outip - outin, 0.0, 1e-12);
    #(400.0);
    expect_near("cm_settled", cm(), VCM, 1e-4);
    expect_near("idd_receive", idd, IACT, 1e-15);

    // receive at DC: I = conv_i Re(k) rf, Q = -conv_q Im(k) rf
    expect_near("receive_i", outip - outin, CONV_I * K_RE * rf_re, 1e-3 * CONV_I * 7200.0 * 10e-6);
    expect_near("receive_q", outqp - outqn, -CONV_Q * K_IM * rf_re, 1e-3 * CONV_Q * 1100.0 * 10e-6);

    // far beyond the swing: each output flattens at the room left to its limit
    big = 1.0 / (CONV_I * 7200.0);       // half of I = -1 V before the limit
    rf_re = 2.0 * big;
    #(500.0);
    expect_near("swing_low", outip, VCM + squash(-1.0, VCM - SWING_LO), 1e-3);
    expect_near("swing_high", outin, VCM + squash(1.0, SWING_HI - VCM), 1e-3);
    rf_re = 20.0 * big;
    #(500.0);
    expect_bit("swing_inside", (outip >= SWING_LO && outin <= SWING_HI) ? 1'b1 : 1'b0, 1'b1);
    rf_re = 0.0;
    #(500.0);

    // test mode, a step of positive test current
    tmode = 1'b1;
    #(100.0);
    expect_near("idd_test", idd, ITEST, 1e-15);
    injen = 1'b1;
    t1 = $realtime + OFF;
    #(TEST_TAU);
    expect_near("test_i_tau", outip - outin, -IT * ZT_TEST_I * (1.0 - 1.0 / E), 2e-3);
    expect_near("test_q_tau", outqp - outqn, -IT * ZT_TEST_Q * (1.0 - 1.0 / E), 2e-3);

    // CMPLO follows the window input's crossing of edge_lo by cmp_delay
    crossing = -TEST_TAU * $ln(1.0 - EDGE_LO / (IT * ZT_TEST_I));
    #(crossing + CMP_DELAY - TEST_TAU - 1.0);
    expect_bit("cmp_delay_before", cmplo, 1'b0);
    #(2.0);
    expect_bit("cmp_delay_after", cmplo, 1'b1);
    #(12.0 * TEST_TAU);
    expect_near("test_i_final", outip - outin, -IT * ZT_TEST_I, 1e-3);
    expect_near("test_q_final", outqp - outqn, -IT * ZT_TEST_Q, 1e-3);
    expect_bit("cmphi_below_edge", cmphi, 1'b0);

    // Q through the window, then the other sign
    qsel = 1'b1;
    #(CMP_DELAY + 2.0);
    expect_bit("qsel_cmplo", cmplo, 1'b1);
    injneg = 1'b1;
    #(12.0 * TEST_TAU);
    expect_near("test_q_negative", outqp - outqn, IT * ZT_TEST_Q, 1e-3);
    expect_bit("negative_cmplo", cmplo, 1'b1);

    // power-down again clears everything at once
    pd = 1'b1;
    #(1.0);
    expect_near("pd_again_outputs", outip + outin + outqp + outqn, 4.0 * VPD, 1e-12);
    expect_bit("pd_again_cmplo", cmplo, 1'b0);
    expect_near("pd_again_idd", idd, IPD, 1e-15);

    expect_bit("rails", (lowest >= 0.0 && highest <= VDD) ? 1'b1 : 1'b0, 1'b1);
    core_done = 1;
  end

  // MACRO SEQUENCE
  bit lo_on = 0;
  bit macro_done = 0;

  always begin
    if (lo_on) begin
      LO0 = 1'b1;   #(0.125); LO0 = 1'b0;
      LO90 = 1'b1;  #(0.125); LO90 = 1'b0;
      LO180 = 1'b1; #(0.125); LO180 = 1'b0;
      LO270 = 1'b1; #(0.125); LO270 = 1'b0;
    end else begin
      #(0.5);
    end
  end

  initial begin
    wait (macro.core.loaded);
    #(OFF);
    RF_RE = 10e-6;
    lo_on = 1;
    PD = 1'b0;
    #(1000.0);
    expect_near("macro_lo_running", OUTIP - OUTIN, CONV_I * K_RE * RF_RE, 1e-3 * CONV_I * 7200.0 * 10e-6);
    lo_on = 0;
    #(1000.0);
    expect_near("macro_lo_stopped", OUTIP - OUTIN, 0.0, 1e-6);

    // test current and edges follow IREF
    TMODE = 1'b1;
    INJEN = 1'b1;
    IREF = 8e-6;
    #(1000.0);
    expect_near("macro_iref_scaled", OUTIP - OUTIN, -0.8 * IT * ZT_TEST_I, 1e-3);
    expect_bit("macro_iref_cmplo", CMPLO, 1'b1);
    IREF = 0.0;
    #(100.0);
    expect_bit("macro_iref_dead", CMPLO, 1'b0);
    macro_done = 1;
  end

  initial begin
    wait (core_done && macro_done);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100_000;
    $fatal(1, "model_tb: no end after 100 us");
  end

endmodule
