// Real-number model of the Gamil quadrature LO at its pins, with the self-test logic it contains.
`timescale 1ns / 1fs

module gamil_lo #(
    parameter string PARAMETERS = "gamil_lo.params",  // written by the model bench from transistor runs
    parameter real STEP = 0.02                         // ns, phase integration step
) (
    input  logic       en,
    input  logic       test,
    input  logic       rst_n,
    input  logic [5:0] trim,
    input  logic       reference,     // REF as a clock, rising at each positive-going zero crossing
    input  real        reference_mv,  // REF peak EMF behind 50 ohm, 20 mV is -30 dBm
    output logic       ip,
    output logic       in,
    output logic       qp,
    output logic       qn,
    output logic       lock,
    output logic       done,
    output logic [9:0] count
);

  localparam real FULL_SCALE_MV = 20.0;  // amplitude at which the lock range was measured
  localparam real TWO_PI = 6.283185307179586;

  // PARAMETERS
  real f_free[64];          // Hz, free-running frequency for each trim code
  real lock_up;             // highest reference offset that locks, fraction of 2 f_free
  real lock_down;           // lowest, as a positive fraction
  real lock_phase;          // cycles of 2f, where the injection term crosses zero upwards
  real lock_harmonic;       // second harmonic of the injection characteristic, against the first
  real bias_delay;          // ns, EN to bias-good
  real sync_latency;        // ns, bias-good to the first reference crossing that can release
  real release_delay;       // ns, that crossing to release
  real timer_delay;         // ns, bias-good to release with no reference
  real start_phase;         // cycles at release
  real start_phase_slope;   // cycles per ns of bias age at release
  real fast_error;          // fast part of the frequency error at release, fraction of f_free
  real fast_error_slope;    // per ns of bias age at release
  real fast_settle;         // ns, its decay
  real slow_error;          // slow part, fraction of f_free
  real slow_error_slope;    // per ns of bias age at release
  real slow_settle;         // ns, its decay

  real characteristic_peak;

  // Injection characteristic against the 2f phase error in cycles, before scaling to its peak
  function automatic real characteristic(real cycles);
    return $sin(TWO_PI * cycles) + lock_harmonic * $sin(2.0 * TWO_PI * cycles);
  endfunction

  task automatic load_parameters();
    int file, code, found, seen;
    string name;
    real value;
    seen = 0;
    for (int index = 0; index < 64; index++) f_free[index] = -1.0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "gamil_lo: cannot open %s", PARAMETERS);
    while (!$feof(file)) begin
      if ($fscanf(file, "%s", name) != 1) break;
      if (name.substr(0, 0) == "#") begin
        void'($fgets(name, file));
        continue;
      end
      if (name == "f_free") begin
        found = $fscanf(file, "%d %f", code, value);
        if (found != 2 || code < 0 || code > 63) $fatal(1, "gamil_lo: bad f_free line in %s", PARAMETERS);
        f_free[code] = value;
        continue;
      end
      if ($fscanf(file, "%f", value) != 1) $fatal(1, "gamil_lo: no value for %s in %s", name, PARAMETERS);
      seen++;
      // Icarus compares strings in if statements only, not as case items
      if (name == "lock_up") lock_up = value;
      else if (name == "lock_down") lock_down = value;
      else if (name == "lock_phase") lock_phase = value;
      else if (name == "lock_harmonic") lock_harmonic = value;
      else if (name == "bias_delay") bias_delay = value;
      else if (name == "sync_latency") sync_latency = value;
      else if (name == "release_delay") release_delay = value;
      else if (name == "timer_delay") timer_delay = value;
      else if (name == "start_phase") start_phase = value;
      else if (name == "start_phase_slope") start_phase_slope = value;
      else if (name == "fast_error") fast_error = value;
      else if (name == "fast_error_slope") fast_error_slope = value;
      else if (name == "fast_settle") fast_settle = value;
      else if (name == "slow_error") slow_error = value;
      else if (name == "slow_error_slope") slow_error_slope = value;
      else if (name == "slow_settle") slow_settle = value;
      else $fatal(1, "gamil_lo: unknown parameter %s in %s", name, PARAMETERS);
    end
    $fclose(file);
    if (seen != 16) $fatal(1, "gamil_lo: %0d of 16 parameters in %s", seen, PARAMETERS);
    for (int index = 0; index < 64; index++)
      if (f_free[index] <= 0.0) $fatal(1, "gamil_lo: no f_free for code %0d in %s", index, PARAMETERS);
    characteristic_peak = 0.0;
    for (int index = 0; index < 1000; index++)
      if (characteristic(index / 1000.0) > characteristic_peak) characteristic_peak = characteristic(index / 1000.0);
  endtask

  initial load_parameters();

  // REFERENCE PHASE
  // The phase between crossings is interpolated with the last period. The reference counts as
  // lost when no crossing has come for two periods.
  realtime reference_last = -1.0;
  realtime reference_period = 0.0;
  logic reference_seen = 1'b0;

  always @(posedge reference) begin
    if (reference_seen) reference_period = $realtime - reference_last;
    reference_last = $realtime;
    reference_seen = 1'b1;
  end

  function automatic logic reference_running(realtime moment);
    return reference_period > 0.0 && moment - reference_last < 2.0 * reference_period;
  endfunction

  function automatic real reference_phase(realtime moment);
    return (moment - reference_last) / reference_period;
  endfunction

  // BIAS AND RELEASE
  // Bias-good is unknown until the supply is up, then low until the bias has settled after EN.
  // Release waits for the first reference crossing after the synchroniser latency, or for the
  // timer when no reference runs.
  logic bias_good = 1'bx;
  logic run = 1'b0;
  realtime bias_good_time;
  realtime run_time;
  int enable_count = 0;

  task automatic settle_bias(int this_enable);
    #(bias_delay);
    if (this_enable == enable_count && en === 1'b1) begin
      bias_good = 1'b1;
      bias_good_time = $realtime;
    end
  endtask

  initial begin
    #(STEP);
    bias_good = 1'b0;
    if (en === 1'b1) begin
      enable_count++;
      fork
        settle_bias(enable_count);
      join_none
    end
  end

  always @(en) begin
    enable_count++;
    if (en !== 1'b1) begin
      bias_good = 1'b0;
      run = 1'b0;
    end else begin
      fork
        settle_bias(enable_count);
      join_none
    end
  end

  logic ref_clk, osc_clk;
  assign ref_clk = reference & (bias_good === 1'b1);

  // OSCILLATOR
  // phase is in cycles of the I output. Its rate is Adler's equation for the 2f phase error
  // psi = reference phase - 2 phase:
  //   d phase/dt = f (1 + error(t) + centre a) + f range a g(psi - lock_phase)
  // with range = (lock_up + lock_down) / 2 and centre = (lock_up - lock_down) / 2. g is the injection
  // characteristic, sin(2 pi x) + h sin(4 pi x) scaled to a peak of 1, so the reference locks between
  // 2 f (1 - a lock_down) and 2 f (1 + a lock_up) whatever h is. The small second harmonic h gives the
  // stable phase its measured swing with offset, which plain Adler underestimates. a is the amplitude against the
  // 20 mV of the measurement. error(t) is the start transient, a fast and a slow exponential decay from
  // release, whose sizes grow with the time the bias has had to settle before release.
  real phase = 0.0;
  real fast_at_release = 0.0;
  real slow_at_release = 0.0;
  real injection;

  function automatic logic high_at(real cycles);
    return cycles - $floor(cycles) < 0.5;
  endfunction

  function automatic real rate(real cycles, realtime moment);
    real frequency, range, centre, psi, error;
    frequency = f_free[trim];
    range = (lock_up + lock_down) / 2.0;
    centre = (lock_up - lock_down) / 2.0;
    error = fast_at_release * $exp(-(moment - run_time) / fast_settle) +
        slow_at_release * $exp(-(moment - run_time) / slow_settle);
    if (injection == 0.0) return frequency * (1.0 + error);
    psi = reference_phase(moment) - 2.0 * cycles;
    return frequency * (1.0 + error + centre * injection +
                        range * injection * characteristic(psi - lock_phase) / characteristic_peak);
  endfunction

  // Each output toggles within the step, where the phase crosses its half cycle.
  task automatic schedule_edges(real earlier, real later);
    real crossing;
    for (int half = $rtoi($floor(2.0 * earlier)) + 1; half <= $floor(2.0 * later); half++) begin
      crossing = (half / 2.0 - earlier) / (later - earlier) * STEP;
      ip <= #(crossing) half % 2 == 0;
      in <= #(crossing) half % 2 != 0;
    end
    for (int half = $rtoi($floor(2.0 * (earlier - 0.25))) + 1; half <= $floor(2.0 * (later - 0.25)); half++) begin
      crossing = ((half / 2.0 + 0.25) - earlier) / (later - earlier) * STEP;
      qp <= #(crossing) half % 2 == 0;
      qn <= #(crossing) half % 2 != 0;
    end
  endtask

  initial begin
    real next, middle;
    {ip, in, qp, qn} = 4'b1111;
    forever begin
      if (bias_good === 1'b1 && !run) begin
        if (reference_running($realtime) && reference_last >= bias_good_time + sync_latency) begin
          run_time = reference_last + release_delay;
        end else if (!reference_running($realtime) && $realtime >= bias_good_time + timer_delay) begin
          run_time = $realtime;
        end else begin
          run_time = -1.0;
        end
        if (run_time >= 0.0) begin
          if (run_time > $realtime) #(run_time - $realtime);
          if (bias_good === 1'b1) begin
            run = 1'b1;
            phase = start_phase + start_phase_slope * (run_time - bias_good_time);
            fast_at_release = fast_error + fast_error_slope * (run_time - bias_good_time);
            slow_at_release = slow_error + slow_error_slope * (run_time - bias_good_time);
            {ip, in, qp, qn} = {high_at(phase), !high_at(phase), high_at(phase - 0.25), !high_at(phase - 0.25)};
          end
        end
      end

      if (en !== 1'b1) begin
        {ip, in, qp, qn} = 4'b1111;
      end else if (run) begin
        injection = test === 1'b0 && reference_running($realtime) ? reference_mv / FULL_SCALE_MV : 0.0;
        // Midpoint rule: the Adler term turns at the offset frequency, which a 20 ps step follows closely.
        middle = phase + 0.5 * rate(phase, $realtime) * STEP * 1e-9;
        next = phase + rate(middle, $realtime + 0.5 * STEP) * STEP * 1e-9;
        schedule_edges(phase, next);
        phase = next;
      end
      #(STEP);
    end
  end

  // SELF-TEST LOGIC
  assign osc_clk = ip;

  gamil_selftest selftest (
      .rst_n(rst_n),
      .en(en),
      .bias_good(bias_good),
      .test(test),
      .osc_clk(osc_clk),
      .ref_clk(ref_clk),
      .lock(lock),
      .done(done),
      .count(count)
  );

endmodule
