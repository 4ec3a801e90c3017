`timescale 1ns/1ps

// Power-down release of the cowbiq model with a tone, written out as the receive bench writes its run.
module wake_tb;

  localparam real PI   = 3.14159265358979323846;
  localparam real STEP = 0.1;        // ns, the model's own step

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

  real    tone_hz = 10e6;
  real    phase_deg = 0.0;
  real    irf = 10e-6;
  real    release_ns = 20.0;
  real    stop_ns = 500.0;
  string  out_name = "wake_model.dat";
  integer fd;
  real    t;

  initial begin
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("phase_deg=%f", phase_deg));
    void'($value$plusargs("irf=%f", irf));
    void'($value$plusargs("release_ns=%f", release_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("out=%s", out_name));
    if (tone_hz <= 0.0 || irf <= 0.0 || release_ns < 0.0 || stop_ns <= release_ns)
      $fatal(1, "wake_tb: need tone_hz > 0, irf > 0 and 0 <= release_ns < stop_ns");
    fd = $fopen(out_name, "w");
    if (fd == 0) $fatal(1, "wake_tb: cannot write %s", out_name);
    $fdisplay(fd, "time v(outip) v(outin) v(outqp) v(outqn) v(vdd) i(vdd)");

    // Drive and sample half a step off the model's grid, to avoid a race with its step.
    wait (dut.loaded);
    #(STEP / 2.0);
    while ($realtime <= stop_ns) begin
      t = $realtime * 1e-9;
      if ($realtime >= release_ns) pd = 1'b0;
      rf_re = irf * $cos(2.0 * PI * tone_hz * t + phase_deg * PI / 180.0);
      rf_im = irf * $sin(2.0 * PI * tone_hz * t + phase_deg * PI / 180.0);
      $fdisplay(fd, "%.6e %.9e %.9e %.9e %.9e %.9e %.9e", t, outip, outin, outqp, outqn, dut.vdd, -idd);
      #(STEP);
    end
    $fclose(fd);
    $finish;
  end

endmodule
