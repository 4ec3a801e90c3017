`timescale 1ns/1ps

// Self-checking bench of the cowbiq test sequencer around the real-number model.
module seq_tb;

  localparam real HALF_PERIOD = 25.0;                    // ns, 20 MHz
  localparam real MODEL_STEP  = 1.0;                     // ns
  localparam real SLOW_CMP    = 90e-9;                   // s, longest the 4-cycle wait takes
  localparam real HIGH_3DB    = 10.0 ** (3.0 / 20.0);
  localparam real LOW_3DB     = 10.0 ** (-3.0 / 20.0);

  // Rising CLK edges after TEST rises, counted from 1
  localparam int START   = 3;                            // TMODE and INJEN rise
  localparam int I_PLUS  = START + 16;
  localparam int Q_PLUS  = START + 20;
  localparam int I_MINUS = START + 36;
  localparam int Q_MINUS = START + 40;                   // TDONE rises

  localparam int RUN_LIMIT   = 80;                       // edges to wait for TDONE
  localparam int HOLD        = 4;                        // edges the result is read for
  localparam int CLEAR_LIMIT = 4;                        // edges from TEST low to outputs low
  localparam int REST        = 10;
  localparam int QUIET       = 60;                       // longer than a whole run
  localparam int MIN_LOW_NS  = 60;                       // TEST low time that always aborts

  // DUT AND MODEL
  logic CLK = 1'b0;
  logic RSTN;
  logic TEST = 1'b0;
  logic TMODE, INJEN, INJNEG, QSEL, TDONE, TPASS;
  logic CMPHI, CMPLO;
  logic pd = 1'b0;
  logic iref_ok = 1'b1;
  real  rf_re = 0.0, rf_im = 0.0;
  real  outip, outin, outqp, outqn, idd;

  cowbiq_seq seq (
    .CLK(CLK), .RSTN(RSTN), .TEST(TEST), .CMPHI(CMPHI), .CMPLO(CMPLO),
    .TMODE(TMODE), .INJEN(INJEN), .INJNEG(INJNEG), .QSEL(QSEL), .TDONE(TDONE), .TPASS(TPASS)
  );

  cowbiq #(.STEP(MODEL_STEP)) model (
    .rf_re(rf_re), .rf_im(rf_im),
    .pd(pd), .tmode(TMODE), .injen(INJEN), .injneg(INJNEG), .qsel(QSEL), .iref_ok(iref_ok),
    .outip(outip), .outin(outin), .outqp(outqp), .outqn(outqn),
    .cmphi(CMPHI), .cmplo(CMPLO), .idd(idd)
  );

  // CLOCK
  bit clock_on = 0;

  always #(HALF_PERIOD) CLK = clock_on ? ~CLK : 1'b0;

  // CASE BOOKKEEPING
  int    failures = 0;
  int    cases = 0;
  int    unknown_outputs = 0;
  string reason;                                         // first failure of the case

  task automatic fail(input string what);
    if (reason == "") reason = what;
  endtask

  task automatic end_case(input string name);
    cases++;
    if (reason == "") begin
      $display("case %s: pass", name);
    end else begin
      failures++;
      $display("case %s: FAIL (%s)", name, reason);
    end
    reason = "";
  endtask

  // MONITORS
  // Outputs are registered, so they are read at the falling edge.
  string      names[6] = '{"TMODE", "INJEN", "INJNEG", "QSEL", "TDONE", "TPASS"};
  logic [5:0] last_outputs;
  int         edges = 0;
  bit         recording = 0;
  string      schedule = "";

  function automatic logic [5:0] outputs();
    return {TMODE, INJEN, INJNEG, QSEL, TDONE, TPASS};
  endfunction

  always @(posedge CLK) edges++;

  always @(negedge CLK) begin
    logic [5:0] now;

    now = outputs();
    if ($isunknown(now)) fail($sformatf("unknown output at %0d ns", $time));
    if (TPASS === 1'b1 && TDONE !== 1'b1) fail($sformatf("TPASS without TDONE at %0d ns", $time));
    if (INJEN === 1'b1 && TMODE !== 1'b1) fail($sformatf("INJEN without TMODE at %0d ns", $time));

    if (recording) begin
      for (int i = 0; i < 6; i++)
        if (now[5 - i] !== last_outputs[5 - i]) begin
          if (schedule != "") schedule = {schedule, " "};
          schedule = {schedule, $sformatf("%0d:%s%s", edges, names[i], now[5 - i] === 1'b1 ? "+" : "-")};
        end
      last_outputs = now;
    end
  end

  bit watch_tpass = 0;
  bit tpass_seen = 0;

  always @(TPASS)
    if (watch_tpass && TPASS !== 1'b0) tpass_seen = 1;

  // PART
  real base_i, base_q, base_delay;
  real wake_ns;

  task automatic restore_part();
    model.zt_test_i = base_i;
    model.zt_test_q = base_q;
    model.cmp_delay = base_delay;
    iref_ok = 1'b1;
    if (pd !== 1'b0) begin
      pd = 1'b0;
      #(wake_ns);
    end
  endtask

  task automatic set_channel(input bit q_channel, input real scale);
    if (q_channel) model.zt_test_q = base_q * scale;
    else           model.zt_test_i = base_i * scale;
  endtask

  // RUNS
  task automatic raise_test();
    @(negedge CLK);
    TEST = 1'b1;
    edges = 0;
    schedule = "";
    last_outputs = outputs();
    recording = 1;
  endtask

  // TEST is left high. The result is read once TDONE is up and must hold for HOLD edges.
  task automatic wait_done(output logic passed);
    bit done;

    done = 0;
    passed = 1'bx;
    for (int n = 0; n < RUN_LIMIT && !done; n++) begin
      @(negedge CLK);
      done = (TDONE === 1'b1);
    end
    if (!done) begin
      fail($sformatf("no TDONE within %0d cycles", RUN_LIMIT));
    end else begin
      passed = TPASS;
      repeat (HOLD) begin
        @(negedge CLK);
        if (TDONE !== 1'b1 || TPASS !== passed) fail("TDONE or TPASS did not hold with TEST high");
      end
    end
    recording = 0;
  endtask

  task automatic run(output logic passed);
    raise_test();
    wait_done(passed);
  endtask

  // Every output must be low within CLEAR_LIMIT edges of TEST falling and stay low.
  task automatic drop_test(input int quiet);
    int n;

    @(negedge CLK);
    TEST = 1'b0;
    for (n = 0; n < CLEAR_LIMIT && outputs() !== 6'b0; n++)
      @(negedge CLK);
    if (outputs() !== 6'b0)
      fail($sformatf("TMODE INJEN INJNEG QSEL TDONE TPASS = %b %0d cycles after TEST fell",
                     outputs(), CLEAR_LIMIT));
    repeat (quiet) begin
      @(negedge CLK);
      if (outputs() !== 6'b0)
        fail($sformatf("TMODE INJEN INJNEG QSEL TDONE TPASS = %b at %0d ns with TEST low",
                       outputs(), $time));
    end
  endtask

  task automatic expect_result(input string name, input logic expected);
    logic passed;

    run(passed);
    if (passed !== 1'bx && passed !== expected)
      fail($sformatf("TPASS = %b, expected %b", passed, expected));
    drop_test(REST);
    restore_part();
    end_case(name);
  endtask

  // Between the Q+ and I- samples neither channel is read, so the part is changed there.
  task automatic one_sample_outside(input string name, input bit q_channel, input bit plus);
    logic passed;

    set_channel(q_channel, plus ? HIGH_3DB : 1.0);
    raise_test();
    repeat (Q_PLUS + 2) @(negedge CLK);
    set_channel(q_channel, plus ? 1.0 : HIGH_3DB);
    wait_done(passed);
    if (passed !== 1'bx && passed !== 1'b0) fail($sformatf("TPASS = %b, expected 0", passed));
    drop_test(REST);
    restore_part();
    end_case(name);
  endtask

  // RESET
  task automatic expect_zero(input string name, input logic [7:0] value, input string when);
    if (value !== 8'd0) fail($sformatf("%s = %b %s", name, value, when));
  endtask

  task automatic expect_cleared(input string when);
    logic [5:0] now;

    now = outputs();
    expect_zero("reset_sync", seq.reset_sync, when);
    expect_zero("test_sync", seq.test_sync, when);
    expect_zero("cmphi_sync", seq.cmphi_sync, when);
    expect_zero("cmplo_sync", seq.cmplo_sync, when);
    expect_zero("state", seq.state, when);
    expect_zero("count", seq.count, when);
    expect_zero("step", seq.step, when);
    expect_zero("all_inside", seq.all_inside, when);
    foreach (names[i]) expect_zero(names[i], now[5 - i], when);
  endtask

  // SEQUENCE
  logic [5:0] first_outputs;
  string      expected_schedule;
  logic       passed;
  bit         aborted;

  initial begin
    // The first drive of RSTN is nonblocking so that every always_ff already waits for its edge.
    RSTN <= 1'b0;
    #1;
    first_outputs = outputs();
    // Icarus 13 gives $isunknown(v[5 - i]) as 1 for a known bit, so each bit is compared.
    foreach (first_outputs[i])
      if (first_outputs[i] !== 1'b0 && first_outputs[i] !== 1'b1) unknown_outputs++;

    wait (model.loaded);
    base_i = model.zt_test_i;
    base_q = model.zt_test_q;
    base_delay = model.cmp_delay;
    wake_ns = (model.wake_hold + 10.0 * model.wake_tau) * 1e9 + 1000.0;

    clock_on = 1;
    repeat (2) @(negedge CLK);
    RSTN = 1'b1;
    repeat (4) @(negedge CLK);

    // good part, and the edge of every output change
    run(passed);
    if (passed !== 1'bx && passed !== 1'b1) fail($sformatf("TPASS = %b, expected 1", passed));
    drop_test(REST);
    end_case("good");

    expected_schedule = $sformatf(
      "%0d:TMODE+ %0d:INJEN+ %0d:QSEL+ %0d:INJNEG+ %0d:QSEL- %0d:QSEL+ %0d:INJEN- %0d:INJNEG- %0d:QSEL- %0d:TDONE+ %0d:TPASS+",
      START, START, I_PLUS, Q_PLUS, Q_PLUS, I_MINUS, Q_MINUS, Q_MINUS, Q_MINUS, Q_MINUS, Q_MINUS);
    if (schedule != expected_schedule)
      fail($sformatf("edges %s, expected %s", schedule, expected_schedule));
    end_case("schedule");

    // gain 3 dB out
    model.zt_test_i = base_i * HIGH_3DB;
    model.zt_test_q = base_q * HIGH_3DB;
    expect_result("high_3db", 1'b0);

    model.zt_test_i = base_i * LOW_3DB;
    model.zt_test_q = base_q * LOW_3DB;
    expect_result("low_3db", 1'b0);

    // one channel out
    model.zt_test_q = base_q * HIGH_3DB;
    expect_result("q_outside", 1'b0);

    model.zt_test_i = base_i * HIGH_3DB;
    expect_result("i_outside", 1'b0);

    // A Q sample taken before its four cycles still reads the I result with this delay.
    model.cmp_delay = SLOW_CMP;
    expect_result("good_slow_cmp", 1'b1);

    model.cmp_delay = SLOW_CMP;
    model.zt_test_q = base_q * HIGH_3DB;
    expect_result("q_outside_slow_cmp", 1'b0);

    model.cmp_delay = SLOW_CMP;
    model.zt_test_i = base_i * HIGH_3DB;
    expect_result("i_outside_slow_cmp", 1'b0);

    // one sample out
    one_sample_outside("i_plus_outside", 1'b0, 1'b1);
    one_sample_outside("q_plus_outside", 1'b1, 1'b1);
    one_sample_outside("i_minus_outside", 1'b0, 1'b0);
    one_sample_outside("q_minus_outside", 1'b1, 1'b0);

    // dead part
    pd = 1'b1;
    expect_result("powered_down", 1'b0);

    iref_ok = 1'b0;
    expect_result("no_reference", 1'b0);

    // abort between the Q+ and I- samples, with INJNEG high
    raise_test();
    repeat (Q_PLUS + 5) @(negedge CLK);
    recording = 0;
    if (TMODE !== 1'b1 || INJNEG !== 1'b1 || TDONE !== 1'b0) fail("INJNEG not high mid-run when TEST fell");
    drop_test(QUIET);
    end_case("abort");

    // abort while QSEL is high
    raise_test();
    repeat (I_PLUS + 1) @(negedge CLK);
    recording = 0;
    if (TMODE !== 1'b1 || QSEL !== 1'b1 || TDONE !== 1'b0) fail("QSEL not high when TEST fell");
    drop_test(QUIET);
    end_case("abort_qsel");

    // An unknown TEST must not start a run.
    @(negedge CLK);
    TEST = 1'bx;
    repeat (QUIET) begin
      @(negedge CLK);
      if (outputs() !== 6'b0)
        fail($sformatf("TMODE INJEN INJNEG QSEL TDONE TPASS = %b at %0d ns with TEST unknown",
                       outputs(), $time));
    end
    TEST = 1'b0;
    repeat (REST) @(negedge CLK);
    end_case("test_unknown");

    // TEST low for its minimum time, placed just after a rising edge, aborts a run, and the
    // next run takes its whole length again.
    raise_test();
    repeat (Q_PLUS + 1) @(negedge CLK);
    recording = 0;
    @(posedge CLK);
    #1;
    TEST = 1'b0;
    #(MIN_LOW_NS);
    TEST = 1'b1;
    edges = 0;
    aborted = 0;
    repeat (CLEAR_LIMIT + 2) begin
      @(negedge CLK);
      if (outputs() === 6'b0) aborted = 1;
    end
    if (!aborted) fail($sformatf("a %0d ns low pulse on TEST did not abort the run", MIN_LOW_NS));
    wait_done(passed);
    if (passed !== 1'bx && passed !== 1'b1) fail($sformatf("TPASS = %b after the abort, expected 1", passed));
    if (edges < Q_MINUS)
      fail($sformatf("TDONE %0d edges after TEST rose again, a whole run is %0d", edges, Q_MINUS));
    drop_test(REST);
    end_case("minimum_low");

    // pass, then fail without reset
    run(passed);
    if (passed !== 1'bx && passed !== 1'b1) fail($sformatf("first run TPASS = %b, expected 1", passed));
    drop_test(REST);
    model.zt_test_q = base_q * HIGH_3DB;
    tpass_seen = 0;
    watch_tpass = 1;
    run(passed);
    if (passed !== 1'bx && passed !== 1'b0) fail($sformatf("second run TPASS = %b, expected 0", passed));
    drop_test(REST);
    watch_tpass = 0;
    if (tpass_seen) fail("TPASS rose during the second run");
    restore_part();
    end_case("pass_then_fail");

    // RSTN mid-run with CLK stopped, then a new run with TEST still high
    raise_test();
    repeat (Q_PLUS + 5) @(negedge CLK);
    recording = 0;
    if (TMODE !== 1'b1) fail("not mid-run when RSTN fell");
    clock_on = 0;
    #100;
    RSTN = 1'b0;
    #10;
    expect_cleared("with RSTN low and CLK stopped");
    #200;
    RSTN = 1'b1;
    #100;
    expect_cleared("after RSTN rose with CLK stopped");
    clock_on = 1;
    wait_done(passed);
    if (passed !== 1'bx && passed !== 1'b1) fail($sformatf("run after reset TPASS = %b, expected 1", passed));
    drop_test(REST);
    end_case("reset_clock_stopped");

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #5_000_000;
    $fatal(1, "seq_tb: no end after 5 ms");
  end

endmodule
