`timescale 1ns/1ps

// Tone bench for the cowbiq model: transimpedance and I/Q phase at one sideband.
module tone_tb;

  localparam real PI     = 3.14159265358979323846;
  localparam real STEP   = 0.1;      // ns, the model's own step
  localparam real SETTLE = 1000.0;   // ns
  localparam int  PERIODS = 10;

  real  rf_re = 0.0, rf_im = 0.0;
  logic pd = 1'b0, tmode = 1'b0, injen = 1'b0, injneg = 1'b0, qsel = 1'b0, iref_ok = 1'b1;
  real  outip, outin, outqp, outqn, idd;
  logic cmphi, cmplo;

  cowbiq #(.STEP(STEP)) dut (
    .rf_re(rf_re), .rf_im(rf_im),
    .pd(pd), .tmode(tmode), .injen(injen), .injneg(injneg), .qsel(qsel), .iref_ok(iref_ok),
    .outip(outip), .outin(outin), .outqp(outqp), .outqn(outqn),
    .cmphi(cmphi), .cmplo(cmplo), .idd(idd)
  );

  function automatic real wrap(input real degrees);
    real angle;
    angle = degrees;
    while (angle > 180.0)   angle -= 360.0;
    while (angle <= -180.0) angle += 360.0;
    return angle;
  endfunction

  real tone_hz = 10e6;
  real irf = 10e-6;
  int  sideband = 1;

  real omega, t, phase;
  real cos_i, sin_i, cos_q, sin_q;
  real amplitude_i, amplitude_q, phase_i, phase_q;
  int  samples, settle_steps;

  initial begin
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("irf=%f", irf));
    void'($value$plusargs("sideband=%d", sideband));
    if (tone_hz <= 0.0 || irf <= 0.0 || (sideband != 1 && sideband != -1))
      $fatal(1, "tone_tb: need tone_hz > 0, irf > 0 and sideband 1 or -1");

    omega = 2.0 * PI * tone_hz;
    settle_steps = $rtoi(SETTLE / STEP);
    samples = $rtoi(PERIODS / (tone_hz * STEP * 1e-9) + 0.5);
    cos_i = 0.0; sin_i = 0.0;
    cos_q = 0.0; sin_q = 0.0;

    // Drive and sample half a step off the model's grid, to avoid a race with its step.
    #(STEP / 2.0);
    for (int n = 0; n < settle_steps + samples; n++) begin
      t = $realtime * 1e-9;
      rf_re = irf * $cos(sideband * omega * t);
      rf_im = irf * $sin(sideband * omega * t);
      if (n >= settle_steps) begin
        phase = omega * t;
        cos_i += (outip - outin) * $cos(phase);
        sin_i += (outip - outin) * $sin(phase);
        cos_q += (outqp - outqn) * $cos(phase);
        sin_q += (outqp - outqn) * $sin(phase);
      end
      #(STEP);
    end

    // A cos(wt + phi) correlates to (N/2) A cos(phi) and -(N/2) A sin(phi)
    amplitude_i = 2.0 / samples * $sqrt(cos_i * cos_i + sin_i * sin_i);
    amplitude_q = 2.0 / samples * $sqrt(cos_q * cos_q + sin_q * sin_q);
    phase_i = $atan2(-sin_i, cos_i) * 180.0 / PI;
    phase_q = $atan2(-sin_q, cos_q) * 180.0 / PI;

    $display("zt_i_db = %.4f", 20.0 * $log10(amplitude_i / irf));
    $display("zt_q_db = %.4f", 20.0 * $log10(amplitude_q / irf));
    $display("q_lead_deg = %.3f", wrap(phase_q - phase_i));
    $finish;
  end

endmodule
