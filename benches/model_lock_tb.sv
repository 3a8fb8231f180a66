// Enable-to-lock run of the Gamil model at one reference frequency and phase.
`timescale 1ns / 1fs

module model_lock_tb;

  real reference_hz, phase_deg, enable_ns, stop_ns, amplitude_mv;
  int code, test_level;
  string edges_name;

  logic en = 1'b0, test = 1'b0, rst_n = 1'b1, reference = 1'b0;
  logic [5:0] trim;
  real reference_mv;
  logic ip, in, qp, qn, lock, done;
  logic [9:0] count;

  gamil_lo dut (.*);

  // The bench source is A sin(2 pi f t + phase), so it rises through zero at t = (k - phase/360) / f.
  initial begin
    realtime period, crossing;
    if (!$value$plusargs("reference_hz=%f", reference_hz) || !$value$plusargs("phase_deg=%f", phase_deg) ||
        !$value$plusargs("enable_ns=%f", enable_ns) || !$value$plusargs("stop_ns=%f", stop_ns) ||
        !$value$plusargs("code=%d", code) || !$value$plusargs("edges=%s", edges_name))
      $fatal(1, "model_lock_tb: missing plusarg");
    if (!$value$plusargs("amplitude_mv=%f", amplitude_mv)) amplitude_mv = 20.0;
    if (!$value$plusargs("test=%d", test_level)) test_level = 0;
    trim = code[5:0];
    test = test_level != 0;
    reference_mv = amplitude_mv;
    period = 1e9 / reference_hz;
    crossing = (1.0 - phase_deg / 360.0) * period;
    if (crossing >= period) crossing -= period;
    #(crossing);
    forever begin
      reference = 1'b1;
      #(period / 2.0) reference = 1'b0;
      #(period / 2.0);
    end
  end

  initial begin
    int file;
    #0;
    file = $fopen(edges_name, "w");
    if (file == 0) $fatal(1, "model_lock_tb: cannot write %s", edges_name);
    fork
      forever @(posedge ip) if (en) $fdisplay(file, "%.6f", $realtime);
    join_none
    #(enable_ns) en = 1'b1;
    #(stop_ns - enable_ns);
    $fclose(file);
    $finish;
  end

endmodule
