`timescale 1ns/1ps

// Real-number model of the cowbiq receive baseband macro.
module cowbiq #(
  parameter        PARAMS = "cowbiq_params.txt",
  parameter real   STEP   = 0.1                    // ns
) (
  input  real  rf_re,
  input  real  rf_im,
  input  logic pd,
  input  logic tmode,
  input  logic injen,
  input  logic injneg,
  input  logic qsel,
  input  logic iref_ok,
  output real  outip,
  output real  outin,
  output real  outqp,
  output real  outqn,
  output logic cmphi,
  output logic cmplo,
  output real  idd
);

  localparam real PI = 3.14159265358979323846;

  // PARAMETERS FROM THE FILE
  // Plain variables, so a testbench can override one hierarchically after time 0.
  real vdd, vcm, vpd;
  real conv_i, conv_q;
  real k_re, k_im;
  real p1_re, p1_im, p2_re, p2_im;
  real fp;
  real swing_hi, swing_lo, knee;
  real wake_hold, wake_tau, bypass_time;
  real ipd, iact, itest;
  real it, zt_test_i, zt_test_q, test_tau;
  real edge_lo, edge_hi, cmp_delay;

  // Test current and window edges both follow IREF; the macro wrapper sets this.
  real iref_scale = 1.0;

  // STATE
  real first_re, first_im;     // after the pole p1
  real second_re, second_im;   // after the pole p2
  real receive_i, receive_q;   // after the output pole
  real test_i, test_q;
  real common_mode;
  real wake_start;             // ns
  bit  loaded = 0;
  bit  was_powered = 0;
  bit  window_on = 0;
  bit  above_lo = 0, above_hi = 0;
  bit  late_lo = 0, late_hi = 0;

  // PARAMETER FILE
  function automatic bit store(input string name, input real value);
    if      (name == "vdd")         vdd = value;
    else if (name == "vcm")         vcm = value;
    else if (name == "vpd")         vpd = value;
    else if (name == "conv_i")      conv_i = value;
    else if (name == "conv_q")      conv_q = value;
    else if (name == "k_re")        k_re = value;
    else if (name == "k_im")        k_im = value;
    else if (name == "p1_re")       p1_re = value;
    else if (name == "p1_im")       p1_im = value;
    else if (name == "p2_re")       p2_re = value;
    else if (name == "p2_im")       p2_im = value;
    else if (name == "fp")          fp = value;
    else if (name == "swing_hi")    swing_hi = value;
    else if (name == "swing_lo")    swing_lo = value;
    else if (name == "knee")        knee = value;
    else if (name == "wake_hold")   wake_hold = value;
    else if (name == "wake_tau")    wake_tau = value;
    else if (name == "bypass_time") bypass_time = value;
    else if (name == "ipd")         ipd = value;
    else if (name == "iact")        iact = value;
    else if (name == "itest")       itest = value;
    else if (name == "it")          it = value;
    else if (name == "zt_test_i")   zt_test_i = value;
    else if (name == "zt_test_q")   zt_test_q = value;
    else if (name == "test_tau")    test_tau = value;
    else if (name == "edge_lo")     edge_lo = value;
    else if (name == "edge_hi")     edge_hi = value;
    else if (name == "cmp_delay")   cmp_delay = value;
    else return 0;
    return 1;
  endfunction

  string given[$];              // names read so far
  string file_name;

  function automatic bit was_given(input string name);
    foreach (given[i])
      if (given[i] == name) return 1;
    return 0;
  endfunction

  // Comments and control characters (CR of a DOS file, tabs) become spaces before the scan.
  function automatic string strip(input string line);
    string text;
    text = line;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] == "#") return text.substr(0, i - 1);
      if (text[i] < 8'd32) text[i] = " ";
    end
    return text;
  endfunction

  // A NaN fails every comparison, so each range is written as the condition to accept.
  task automatic in_range(input string name, input real value, input real low, input real high);
    if (!(value >= low && value <= high))
      $fatal(1, "cowbiq: %s: %s = %g is out of range, %g to %g", file_name, name, value, low, high);
  endtask

  task automatic stable(input string name, input real value);
    if (!(value < 0.0))
      $fatal(1, "cowbiq: %s: %s = %g is an unstable pole, its real part must be negative",
             file_name, name, value);
  endtask

  task automatic ordered(input string low_name, input real low, input string high_name, input real high);
    if (!(low < high))
      $fatal(1, "cowbiq: %s: %s = %g must lie below %s = %g, out of order",
             file_name, low_name, low, high_name, high);
  endtask

  task automatic check_params;
    // poles
    stable("p1_re", p1_re);
    stable("p2_re", p2_re);
    stable("fp", -fp);
    in_range("p1_im", p1_im, -1e10, 1e10);
    in_range("p2_im", p2_im, -1e10, 1e10);
    in_range("p1_re", p1_re, -1e10, 0.0);
    in_range("p2_re", p2_re, -1e10, 0.0);
    in_range("fp", fp, 1e6, 1e10);

    // levels
    in_range("vdd", vdd, 0.5, 2.0);
    in_range("vcm", vcm, 0.05, 2.0);
    in_range("vpd", vpd, -0.1, 2.0);
    ordered("vpd", vpd, "vcm", vcm);
    ordered("vcm", vcm, "vdd", vdd);
    ordered("swing_lo", swing_lo, "vcm", vcm);
    ordered("vcm", vcm, "swing_hi", swing_hi);
    in_range("swing_lo", swing_lo, 0.0, 2.0);
    in_range("swing_hi", swing_hi, 0.0, vdd);
    in_range("knee", knee, 1.0, 50.0);

    // gains
    in_range("conv_i", conv_i, 0.01, 1.0);
    in_range("conv_q", conv_q, 0.01, 1.0);
    in_range("k_re", k_re, -1e6, 1e6);
    in_range("k_im", k_im, -1e6, 1e6);
    if (!(k_re * k_re + k_im * k_im >= 1.0))
      $fatal(1, "cowbiq: %s: k = %g + j%g is out of range, |k| under 1 ohm", file_name, k_re, k_im);

    // wake-up, seconds
    in_range("wake_hold", wake_hold, 0.0, 1e-6);
    in_range("wake_tau", wake_tau, 1e-10, 1e-6);
    in_range("bypass_time", bypass_time, 0.0, 1e-6);

    // supply current
    in_range("ipd", ipd, 0.0, 1e-3);
    in_range("iact", iact, 1e-5, 0.1);
    in_range("itest", itest, 1e-5, 0.1);
    ordered("ipd", ipd, "iact", iact);

    // self-test
    in_range("it", it, 1e-7, 1e-3);
    in_range("zt_test_i", zt_test_i, 100.0, 1e6);
    in_range("zt_test_q", zt_test_q, 100.0, 1e6);
    in_range("test_tau", test_tau, 1e-11, 1e-6);
    in_range("edge_lo", edge_lo, 1e-3, 2.0);
    in_range("edge_hi", edge_hi, 1e-3, 2.0);
    ordered("edge_lo", edge_lo, "edge_hi", edge_hi);
    in_range("cmp_delay", cmp_delay, 0.0, 1e-6);
  endtask

  task automatic read_params;
    string line, text, name, extra;
    string required[$];
    integer fd;
    int count, line_number;
    real value;

    required = '{"vdd", "vcm", "vpd", "conv_i", "conv_q", "k_re", "k_im", "p1_re", "p1_im",
                 "p2_re", "p2_im", "fp", "swing_hi", "swing_lo", "knee", "wake_hold", "wake_tau",
                 "bypass_time", "ipd", "iact", "itest", "it", "zt_test_i", "zt_test_q",
                 "test_tau", "edge_lo", "edge_hi", "cmp_delay"};

    if (!$value$plusargs("cowbiq_params=%s", file_name)) file_name = PARAMS;
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "cowbiq: cannot open parameter file %s", file_name);

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      name = "";
      extra = "";
      text = strip(line);
      count = $sscanf(text, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2)
        $fatal(1, "cowbiq: %s line %0d: expected a name and a number: %s", file_name, line_number, text);
      if (was_given(name))
        $fatal(1, "cowbiq: %s line %0d: %s given twice", file_name, line_number, name);
      if (!store(name, value))
        $fatal(1, "cowbiq: %s line %0d: unknown parameter %s", file_name, line_number, name);
      given.push_back(name);
    end
    $fclose(fd);

    foreach (required[i])
      if (!was_given(required[i]))
        $fatal(1, "cowbiq: %s: parameter %s is missing", file_name, required[i]);

    check_params();
  endtask

  // COMPLEX POLE
  // y' = p (y - u) over one step h with u held: y += (1 - exp(p h)) (u - y)
  task automatic pole_step(input real pole_re, input real pole_im, input real h,
                           input real u_re, input real u_im,
                           inout real y_re, inout real y_im);
    real decay_re, decay_im, gain_re, gain_im, error_re, error_im;
    decay_re = $exp(pole_re * h) * $cos(pole_im * h);
    decay_im = $exp(pole_re * h) * $sin(pole_im * h);
    gain_re  = 1.0 - decay_re;
    gain_im  = -decay_im;
    error_re = u_re - y_re;
    error_im = u_im - y_im;
    y_re = y_re + gain_re * error_re - gain_im * error_im;
    y_im = y_im + gain_re * error_im + gain_im * error_re;
  endtask

  // OUTPUT SWING
  // v / (1 + |v/room|^knee)^(1/knee): linear for small v, flat at the room left to the limit
  function automatic real squash(input real swing, input real room);
    real ratio;
    if (room <= 0.0) return 0.0;
    ratio = (swing < 0.0 ? -swing : swing) / room;
    if (ratio < 1e-6) return swing;
    return swing / ((1.0 + ratio ** knee) ** (1.0 / knee));
  endfunction

  function automatic real output_level(input real centre, input real half_diff);
    real level;
    if (half_diff >= 0.0) level = centre + squash(half_diff, swing_hi - centre);
    else                  level = centre + squash(half_diff, centre - swing_lo);
    if (level > vdd) level = vdd;
    if (level < 0.0) level = 0.0;
    return level;
  endfunction

  // ONE STEP
  task automatic advance;
    real h, since;
    real decay_out, decay_test, decay_wake;
    real drive_re, drive_im;
    real sign, target_i, target_q, diff_i, diff_q, window;
    bit  powered, testing, holding, receiving;

    h = STEP * 1e-9;
    powered = (pd === 1'b0);       // an unknown PD is taken as power-down
    testing = powered && tmode === 1'b1;

    if (!powered) begin
      first_re  = 0.0;  first_im  = 0.0;
      second_re = 0.0;  second_im = 0.0;
      receive_i = 0.0;  receive_q = 0.0;
      test_i    = 0.0;  test_q    = 0.0;
      common_mode = vpd;
      was_powered = 0;
    end else if (!was_powered) begin
      wake_start  = $realtime;
      was_powered = 1;
    end
    since = ($realtime - wake_start) * 1e-9;
    holding = powered && since < wake_hold;
    receiving = powered && since >= bypass_time;

    // common mode
    if (powered && !holding) begin
      decay_wake = $exp(-h / wake_tau);
      common_mode = decay_wake * common_mode + (1.0 - decay_wake) * vcm;
    end

    // While the RT bypass is on every half is a diode-connected inverter, with no gain to
    // speak of, so the filter stays at rest until the bypass opens.
    if (receiving) begin
      decay_out  = $exp(-2.0 * PI * fp * h);
      decay_test = $exp(-h / test_tau);

      // mixer, open in test mode
      if (testing) begin
        drive_re = 0.0;
        drive_im = 0.0;
      end else begin
        drive_re = k_re * rf_re - k_im * rf_im;
        drive_im = k_re * rf_im + k_im * rf_re;
      end

      // poles p1 and p2
      pole_step(p1_re, p1_im, h, drive_re, drive_im, first_re, first_im);
      pole_step(p2_re, p2_im, h, first_re, first_im, second_re, second_im);

      // output pole, I = conv_i Re(y), Q = -conv_q Im(y)
      receive_i = decay_out * receive_i + (1.0 - decay_out) * conv_i * second_re;
      receive_q = decay_out * receive_q - (1.0 - decay_out) * conv_q * second_im;

      // test current into P, out of N, inverted by the TIA
      sign = 0.0;
      if (testing && injen === 1'b1 && iref_ok === 1'b1)
        sign = (injneg === 1'b1) ? -1.0 : 1.0;
      target_i = -sign * iref_scale * it * zt_test_i;
      target_q = -sign * iref_scale * it * zt_test_q;
      test_i = decay_test * test_i + (1.0 - decay_test) * target_i;
      test_q = decay_test * test_q + (1.0 - decay_test) * target_q;
    end

    // OUTPUTS
    diff_i = receive_i + test_i;
    diff_q = receive_q + test_q;
    if (!powered) begin
      outip = vpd;
      outin = vpd;
      outqp = vpd;
      outqn = vpd;
    end else begin
      outip = output_level(common_mode, diff_i / 2.0);
      outin = output_level(common_mode, -diff_i / 2.0);
      outqp = output_level(common_mode, diff_q / 2.0);
      outqn = output_level(common_mode, -diff_q / 2.0);
    end

    if (!powered)     idd = ipd;
    else if (holding) idd = iact;
    else if (testing) idd = itest;
    else              idd = iact;

    // WINDOW
    // It reads the TIA outputs ahead of Ro, where test-mode compression is already in the
    // measured zt_test, so it takes the differences before the output swing limit.
    // N minus P with INJNEG low, P minus N with it high, so a good part reads positive.
    window_on = testing && iref_ok === 1'b1;
    window = (qsel === 1'b1) ? diff_q : diff_i;
    if (injneg !== 1'b1) window = -window;
    above_lo = window_on && window > iref_scale * edge_lo;
    above_hi = window_on && window > iref_scale * edge_hi;
  endtask

  // RUN
  initial begin
    read_params();
    common_mode = vpd;
    outip = vpd;
    outin = vpd;
    outqp = vpd;
    outqn = vpd;
    idd = ipd;
    loaded = 1;
  end

  always begin
    wait (loaded);
    advance();
    #(STEP);
  end

  // COMPARATORS
  // Transport delay on the comparison, while leaving the window drops both outputs at once.
  always @(above_lo) late_lo <= #(cmp_delay * 1e9) above_lo;
  always @(above_hi) late_hi <= #(cmp_delay * 1e9) above_hi;

  assign cmplo = late_lo && window_on;
  assign cmphi = late_hi && window_on;

endmodule


// The model under the macro's own pin names, for a chip simulation.
module cowbiq_macro #(
  parameter        PARAMS     = "cowbiq_params.txt",
  parameter real   STEP       = 0.1,               // ns
  parameter bit    LO_IDEAL   = 0,                 // take the LO as running, pins unread
  parameter real   LO_TIMEOUT = 2.0,               // ns without an LO edge before the mixer stops
  parameter real   IREF_NOM   = 10e-6              // A, IREF that the parameters were made at
) (
  input  real  RF_RE,                              // RF current envelope about the LO, A
  input  real  RF_IM,
  input  logic LO0,
  input  logic LO90,
  input  logic LO180,
  input  logic LO270,
  input  real  IREF,                               // A, sunk by the macro
  input  logic PD,
  input  logic TMODE,
  input  logic INJEN,
  input  logic INJNEG,
  input  logic QSEL,
  output real  OUTIP,
  output real  OUTIN,
  output real  OUTQP,
  output real  OUTQN,
  output logic CMPHI,
  output logic CMPLO,
  output real  IDD
);

  // LO PRESENCE
  // The switches pass the RF current only while all four phases run.
  realtime last_edge [4] = '{-1e9, -1e9, -1e9, -1e9};
  bit      lo_running;
  real     rf_re, rf_im;
  logic    iref_ok;

  always @(posedge LO0)   last_edge[0] = $realtime;
  always @(posedge LO90)  last_edge[1] = $realtime;
  always @(posedge LO180) last_edge[2] = $realtime;
  always @(posedge LO270) last_edge[3] = $realtime;

  always begin
    lo_running = LO_IDEAL;
    if (!LO_IDEAL) begin
      lo_running = 1;
      foreach (last_edge[i])
        if ($realtime - last_edge[i] > LO_TIMEOUT) lo_running = 0;
    end
    rf_re = lo_running ? RF_RE : 0.0;
    rf_im = lo_running ? RF_IM : 0.0;
    #(STEP);
  end

  // REFERENCE
  // Below half its value the injector and window are taken as dead.
  always begin
    iref_ok = (IREF >= 0.5 * IREF_NOM) ? 1'b1 : 1'b0;
    core.iref_scale = IREF / IREF_NOM;
    @(IREF);
  end

  cowbiq #(.PARAMS(PARAMS), .STEP(STEP)) core (
    .rf_re(rf_re), .rf_im(rf_im),
    .pd(PD), .tmode(TMODE), .injen(INJEN), .injneg(INJNEG), .qsel(QSEL), .iref_ok(iref_ok),
    .outip(OUTIP), .outin(OUTIN), .outqp(OUTQP), .outqn(OUTQN),
    .cmphi(CMPHI), .cmplo(CMPLO), .idd(IDD)
  );

endmodule
