`timescale 1ns/1ps

// Real-number model of the cowbiq receive baseband macro.
module cowbiq #(
  parameter string PARAMS = "cowbiq_params.txt",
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
  real vcm, vpd;
  real conv;
  real k_re, k_im;
  real p1_re, p1_im, p2_re, p2_im;
  real fp;
  real wake_hold, wake_tau;
  real ipd, iact, itest;
  real it, zt_test_i, zt_test_q, test_tau;
  real edge_lo, edge_hi, cmp_delay;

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
    if      (name == "vcm")       vcm = value;
    else if (name == "vpd")       vpd = value;
    else if (name == "conv")      conv = value;
    else if (name == "k_re")      k_re = value;
    else if (name == "k_im")      k_im = value;
    else if (name == "p1_re")     p1_re = value;
    else if (name == "p1_im")     p1_im = value;
    else if (name == "p2_re")     p2_re = value;
    else if (name == "p2_im")     p2_im = value;
    else if (name == "fp")        fp = value;
    else if (name == "wake_hold") wake_hold = value;
    else if (name == "wake_tau")  wake_tau = value;
    else if (name == "ipd")       ipd = value;
    else if (name == "iact")      iact = value;
    else if (name == "itest")     itest = value;
    else if (name == "it")        it = value;
    else if (name == "zt_test_i") zt_test_i = value;
    else if (name == "zt_test_q") zt_test_q = value;
    else if (name == "test_tau")  test_tau = value;
    else if (name == "edge_lo")   edge_lo = value;
    else if (name == "edge_hi")   edge_hi = value;
    else if (name == "cmp_delay") cmp_delay = value;
    else return 0;
    return 1;
  endfunction

  string given[$];              // names read so far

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

  task automatic read_params;
    string file_name, line, text, name, extra;
    string required[$];
    integer fd;
    int count, line_number;
    real value;

    required = '{"vcm", "vpd", "conv", "k_re", "k_im", "p1_re", "p1_im", "p2_re", "p2_im",
                 "fp", "wake_hold", "wake_tau", "ipd", "iact", "itest", "it",
                 "zt_test_i", "zt_test_q", "test_tau", "edge_lo", "edge_hi", "cmp_delay"};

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

    if (wake_tau <= 0.0 || test_tau <= 0.0 || fp <= 0.0 || cmp_delay < 0.0 || wake_hold < 0.0)
      $fatal(1, "cowbiq: %s: wake_tau, test_tau and fp must be positive, wake_hold and cmp_delay not negative", file_name);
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

  // ONE STEP
  task automatic advance;
    real h;
    real decay_out, decay_test, decay_wake;
    real drive_re, drive_im, mixed_re, mixed_im;
    real sign, target_i, target_q, diff_i, diff_q, window;
    bit  powered, testing, holding;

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
    holding = powered && ($realtime - wake_start) * 1e-9 < wake_hold;

    if (powered && !holding) begin
      decay_out  = $exp(-2.0 * PI * fp * h);
      decay_test = $exp(-h / test_tau);
      decay_wake = $exp(-h / wake_tau);

      // mixer, open in test mode
      if (testing) begin
        mixed_re = 0.0;
        mixed_im = 0.0;
      end else begin
        mixed_re = conv * rf_re;
        mixed_im = conv * rf_im;
      end

      // gain k at the input
      drive_re = k_re * mixed_re - k_im * mixed_im;
      drive_im = k_re * mixed_im + k_im * mixed_re;

      // poles p1 and p2
      pole_step(p1_re, p1_im, h, drive_re, drive_im, first_re, first_im);
      pole_step(p2_re, p2_im, h, first_re, first_im, second_re, second_im);

      // output pole, I = Re(y), Q = -Im(y)
      receive_i = decay_out * receive_i + (1.0 - decay_out) * second_re;
      receive_q = decay_out * receive_q - (1.0 - decay_out) * second_im;

      // test current into P, out of N, inverted by the TIA
      sign = 0.0;
      if (testing && injen === 1'b1 && iref_ok === 1'b1)
        sign = (injneg === 1'b1) ? -1.0 : 1.0;
      target_i = -sign * it * zt_test_i;
      target_q = -sign * it * zt_test_q;
      test_i = decay_test * test_i + (1.0 - decay_test) * target_i;
      test_q = decay_test * test_q + (1.0 - decay_test) * target_q;

      common_mode = decay_wake * common_mode + (1.0 - decay_wake) * vcm;
    end

    // OUTPUTS
    diff_i = receive_i + test_i;
    diff_q = receive_q + test_q;
    outip = common_mode + diff_i / 2.0;
    outin = common_mode - diff_i / 2.0;
    outqp = common_mode + diff_q / 2.0;
    outqn = common_mode - diff_q / 2.0;

    if (!powered)     idd = ipd;
    else if (holding) idd = iact;
    else if (testing) idd = itest;
    else              idd = iact;

    // WINDOW
    // N minus P with INJNEG low, P minus N with it high, so a good part reads positive.
    window_on = testing && iref_ok === 1'b1;
    window = (qsel === 1'b1) ? diff_q : diff_i;
    if (injneg !== 1'b1) window = -window;
    above_lo = window_on && window > edge_lo;
    above_hi = window_on && window > edge_hi;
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
