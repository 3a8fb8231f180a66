// Self-checking sequences for the self-test logic inside the real-number model of the macro.
`timescale 1ns / 1ps

module logic_tb;

  // The parameter file of the run gives code N a free-running frequency of 78 MHz + N x 4 MHz.
  localparam int CODE_SLOW = 30;  // 198 MHz, 1% under 200 MHz and inside the lock range

  localparam real WINDOW_NS = 5120.0;  // 512 cycles of ref_div
  localparam real PERIOD_NS = 5280.0;  // window and read delay
  localparam real FIRST_NS = 5600.0;   // start delay, window and read delay after a restart
  localparam real RELEASE_NS = 1000.0; // allowance for bias-good and the reset synchronisers
  localparam real STOP_NS = 1.5e6;     // the whole sequence takes about 0.6 ms

  // Inputs start unknown, as at power-up, so that the first reset is an edge that Icarus sees.
  logic en, test, rst_n;
  logic [5:0] trim = 6'(CODE_SLOW);
  logic reference;
  real reference_mv = 20.0;
  logic ip, in, qp, qn, lock, done;
  logic [9:0] count;

  int failures = 0, checks = 0;

  // The model's phase step is raised from 20 to 100 ps to keep the run short. The Adler term turns
  // at the offset frequency, a few MHz, and edges are interpolated within the step.
  gamil_lo #(.STEP(0.1)) lo (.*);

  function automatic real free_hz(int code);
    return lo.f_free[code];
  endfunction

  // REFERENCE
  // Edge times are counted from the last frequency change, so rounding to the time step does not
  // accumulate into the window count.
  real reference_hz = 400e6;
  bit reference_on = 1'b1;
  realtime reference_origin = 0.0;
  longint reference_edges = 0;

  initial begin : reference_source
    realtime delay;
    reference = 1'b0;
    forever begin
      reference_edges++;
      delay = reference_origin + reference_edges * 0.5e9 / reference_hz - $realtime;
      if (delay > 0.0) #(delay);
      reference = reference_on ? ~reference : 1'b0;
    end
  end

  // The new edges start 1 ns late, so the edge already scheduled always lands first.
  task automatic set_reference(real hz, real mv);
    reference_hz = hz;
    reference_mv = mv;
    reference_origin = $realtime + 1.0;
    reference_edges = 0;
    reference_on = 1'b1;
  endtask

  // MONITORS
  int lock_rises = 0, done_pulses = 0;
  realtime lock_rose = 0.0;
  bit done_expected = 1'b0;      // DONE pulses are allowed
  real done_target = 0.0;        // expected COUNT at each DONE pulse, 0 to skip
  bit watch_count = 1'b0;         // every COUNT change is checked
  int watch_locked = -1;          // COUNT allowed then, besides one within 0.5% of watch_target
  real watch_target = 0.0;

  always @(posedge lock) begin
    lock_rises++;
    lock_rose = $realtime;
  end

  // COUNT is loaded on the same edge as DONE, so it is read a little later.
  always @(posedge done) begin
    done_pulses++;
    #1;
    expect_true("DONE only in test mode", done_expected, "DONE pulsed with TEST low");
    if (done_target > 0.0) expect_count("COUNT at DONE", count, done_target);
  end

  always @(count)
    if (watch_count) begin
      checks++;
      if (!(count == watch_locked || (watch_target > 0.0 && within_resolution(count, watch_target)))) begin
        failures++;
        $display("FAIL COUNT changed to %0d, which no whole window gives, at %t", count, $realtime);
      end
    end

  // CHECKS
  task automatic expect_true(string name, bit condition, string detail);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %t", name, detail, $realtime);
    end
  endtask

  task automatic expect_lock(string name, logic wanted);
    expect_true(name, lock === wanted, $sformatf("LOCK %b, expected %b", lock, wanted));
  endtask

  function automatic bit within_resolution(int value, real target);
    return value >= target * 0.995 && value <= target * 1.005;
  endfunction

  task automatic expect_count(string name, int value, real target);
    expect_true(name, within_resolution(value, target),
                $sformatf("COUNT %0d, expected %.2f within 0.5%%", value, target));
  endtask

  task automatic expect_no_rise(string name, int rises_before);
    expect_true(name, lock_rises == rises_before, $sformatf("LOCK rose %0d times", lock_rises - rises_before));
  endtask

  // SEQUENCE HELPERS
  realtime enabled = 0.0;

  task automatic restart(int code, logic test_level);
    en = 1'b0;
    #1 done_expected = test_level;
    #199;
    trim = 6'(code);
    test = test_level;
    #100;
    en = 1'b1;
    enabled = $realtime;
  endtask

  // Waits for LOCK to rise after a restart and checks that it took a full first window.
  task automatic expect_first_lock(string name, realtime origin);
    int rises_before;
    rises_before = lock_rises;
    wait_for_lock(origin + FIRST_NS + RELEASE_NS);
    expect_true(name, lock === 1'b1 && lock_rises == rises_before + 1, "LOCK did not rise");
    expect_true({name, ", a full window"}, lock_rose >= origin + FIRST_NS,
                $sformatf("LOCK rose %.1f ns after the start", lock_rose - origin));
  endtask

  // Event waits with a deadline, polled because a wait on an expression never sees time pass
  task automatic wait_for_lock(realtime deadline);
    while (lock !== 1'b1 && $realtime < deadline) #1;
  endtask

  task automatic wait_for_rise(int rises_before, realtime deadline);
    while (lock_rises == rises_before && $realtime < deadline) #1;
  endtask

  task automatic wait_for_done(int pulses_before, realtime deadline);
    while (done_pulses == pulses_before && $realtime < deadline) #1;
  endtask

  // Waits for the next window of the logic to start.
  task automatic next_window_start();
    @(posedge lo.selftest.gate);
  endtask

  // CASES
  task automatic locked_at_two_to_one();
    int rises_before;
    set_reference(400e6, 20.0);
    rises_before = lock_rises;
    restart(CODE_SLOW, 1'b0);
    #(FIRST_NS - 100.0) expect_lock("locked, before the first window ends", 1'b0);
    expect_first_lock("locked at 2:1", enabled);
    #1 expect_true("locked, COUNT", count == 512, $sformatf("COUNT %0d, expected 512", count));
    #(3.0 * PERIOD_NS) expect_lock("locked, three windows on", 1'b1);
    expect_true("locked, LOCK held", lock_rises == rises_before + 1,
                $sformatf("LOCK rose %0d times", lock_rises - rises_before));
  endtask

  task automatic one_count_off(int counts);
    int rises_before;
    real hz;
    hz = 1024.0 * free_hz(CODE_SLOW) / counts;
    set_reference(hz, 0.0);
    restart(CODE_SLOW, 1'b0);
    rises_before = lock_rises;
    #(FIRST_NS + 3.0 * PERIOD_NS + RELEASE_NS);
    expect_true($sformatf("%0d counts, COUNT", counts), count == counts,
                $sformatf("COUNT %0d, expected %0d", count, counts));
    expect_no_rise($sformatf("%0d counts, LOCK", counts), rises_before);
    expect_lock($sformatf("%0d counts, LOCK at the end", counts), 1'b0);
  endtask

  task automatic enable_mid_window();
    set_reference(400e6, 20.0);
    restart(CODE_SLOW, 1'b0);
    expect_first_lock("before the EN pulse", enabled);
    next_window_start();
    #(WINDOW_NS / 2.0) en = 1'b0;
    #0.5 expect_lock("EN low in mid-window, at once", 1'b0);
    expect_true("EN low, DONE", done === 1'b0, "DONE not low");
    #100 en = 1'b1;
    enabled = $realtime;
    expect_first_lock("after the EN pulse", enabled);

    // A pulse shorter than the bias settling
    next_window_start();
    #(WINDOW_NS / 3.0) en = 1'b0;
    #0.5 expect_lock("5 ns EN pulse, at once", 1'b0);
    #4.5 en = 1'b1;
    enabled = $realtime;
    expect_first_lock("after the 5 ns EN pulse", enabled);
  endtask

  task automatic test_edges_mid_window();
    realtime edge_time;
    int rises_before;
    real free_count;
    free_count = 1024.0 * free_hz(CODE_SLOW) / 400e6;
    set_reference(400e6, 20.0);

    // Test mode first: every DONE reports the free-running count
    done_target = free_count;
    done_pulses = 0;
    rises_before = lock_rises;
    restart(CODE_SLOW, 1'b1);
    #(FIRST_NS + PERIOD_NS + RELEASE_NS);
    expect_true("test mode, DONE pulses", done_pulses >= 2, $sformatf("%0d DONE pulses", done_pulses));
    expect_no_rise("test mode, LOCK", rises_before);

    // TEST falls in mid-window: injection locks the core, and only whole windows are reported
    watch_target = free_count;
    watch_locked = 512;
    watch_count = 1'b1;
    next_window_start();
    rises_before = lock_rises;
    #(WINDOW_NS / 2.0) test = 1'b0;
    edge_time = $realtime;
    done_expected = 1'b0;
    expect_first_lock("TEST fell in mid-window", edge_time);

    // TEST rises in mid-window: LOCK falls within the synchroniser, COUNT restarts
    next_window_start();
    #(WINDOW_NS / 3.0) test = 1'b1;
    edge_time = $realtime;
    done_expected = 1'b1;
    done_pulses = 0;
    #100 expect_lock("TEST rose in mid-window", 1'b0);
    wait_for_done(0, edge_time + FIRST_NS + RELEASE_NS);
    expect_true("TEST rose, first DONE after a whole window", done_pulses == 1
                && $realtime >= edge_time + FIRST_NS, $sformatf("%0d DONE pulses", done_pulses));
    #(2.0 * PERIOD_NS);
    expect_true("TEST rose, DONE pulses", done_pulses >= 3, $sformatf("%0d DONE pulses", done_pulses));
    watch_count = 1'b0;
    done_target = 0.0;
  endtask

  // The reference stops at a chosen point of a window and returns after loss_ns, with or without
  // injection. Without it the core stays 1% off, so LOCK must never rise again.
  task automatic reference_loss(real offset_ns, real loss_ns, real return_mv);
    realtime stopped, returned;
    int rises_before;
    string name;
    name = $sformatf("%.0f ns loss at %.0f ns into the window, %.0f mV after", loss_ns, offset_ns, return_mv);
    set_reference(400e6, 20.0);
    restart(CODE_SLOW, 1'b0);
    expect_first_lock({name, ", locked before"}, enabled);
    next_window_start();
    #(offset_ns) reference_on = 1'b0;
    stopped = $realtime;
    #(loss_ns);
    if (loss_ns > 6500.0) expect_lock({name, ", watchdog"}, 1'b0);
    rises_before = lock_rises;
    set_reference(400e6, return_mv);
    returned = $realtime;
    if (return_mv == 0.0) begin
      #(2.0 * PERIOD_NS + RELEASE_NS);
      expect_no_rise({name, ", no LOCK after the return"}, rises_before);
      expect_lock({name, ", LOCK at the end"}, 1'b0);
    end else begin
      wait_for_rise(rises_before, returned + 2.0 * PERIOD_NS + RELEASE_NS);
      expect_true({name, ", relocked"}, lock === 1'b1, "LOCK did not rise again");
      expect_true({name, ", only after a fresh window"}, lock_rises == rises_before + 1
                  && lock_rose >= returned + WINDOW_NS,
                  $sformatf("LOCK rose %.1f ns after the return", lock_rose - returned));
    end
  endtask

  // The logic's oscillator clock stops at a chosen point of a window for a number of windows. In the
  // read delay (5120 to 5280 ns) the counter already holds 512.
  task automatic oscillator_stopped(real offset_ns, int windows);
    realtime stopped, released;
    int rises_before;
    string name;
    name = $sformatf("oscillator stopped %.0f ns into the window for %0d windows", offset_ns, windows);
    set_reference(400e6, 20.0);
    restart(CODE_SLOW, 1'b0);
    expect_first_lock({name, ", locked before"}, enabled);
    next_window_start();
    #(offset_ns);
    force lo.selftest.osc_clk = 1'b0;
    stopped = $realtime;
    #(PERIOD_NS + 300.0) expect_lock({name, ", LOCK dropped"}, 1'b0);
    rises_before = lock_rises;
    #(stopped + windows * PERIOD_NS - $realtime);
    expect_no_rise({name, ", LOCK stays low"}, rises_before);
    release lo.selftest.osc_clk;
    released = $realtime;
    wait_for_rise(rises_before, released + 2.0 * PERIOD_NS + RELEASE_NS);
    expect_true({name, ", relocked"}, lock === 1'b1, "LOCK did not rise again");
    expect_true({name, ", only after a fresh window"}, lock_rose >= released + WINDOW_NS,
                $sformatf("LOCK rose %.1f ns after the oscillator restarted", lock_rose - released));
  endtask

  task automatic free_running_count(int code);
    real target;
    target = 1024.0 * free_hz(code) / 400e6;
    set_reference(400e6, 20.0);
    done_target = target;
    done_pulses = 0;
    restart(code, 1'b1);
    #(FIRST_NS + 2.0 * PERIOD_NS + RELEASE_NS);
    expect_true($sformatf("test mode at %.0f MHz, DONE pulses", free_hz(code) / 1e6), done_pulses == 3,
                $sformatf("%0d DONE pulses, expected 3", done_pulses));
    expect_lock($sformatf("test mode at %.0f MHz, LOCK", free_hz(code) / 1e6), 1'b0);
    done_target = 0.0;
  endtask

  // SEQUENCE
  // A run that hangs ends without its summary line, which fails the bench.
  initial begin
    #(STOP_NS);
    $display("FAIL sequence still running at %t", $realtime);
    $finish;
  end

  initial begin
    #1 rst_n = 1'b0;
    en = 1'b0;
    test = 1'b0;
    #20 rst_n = 1'b1;
    expect_true("frequency table", free_hz(0) == 78e6 && free_hz(CODE_SLOW) == 198e6,
                $sformatf("codes 0 and %0d run at %.3f and %.3f MHz", CODE_SLOW, free_hz(0) / 1e6,
                          free_hz(CODE_SLOW) / 1e6));

    locked_at_two_to_one();
    one_count_off(513);
    one_count_off(511);
    enable_mid_window();
    test_edges_mid_window();

    // The reference stops for 7 us at points through the gate, in the read delay (5120 to 5280 ns
    // into the window) and just before the next gate.
    for (int step = 0; step < 8; step++) reference_loss(20.0 + step * 700.0, 7000.0, 0.0);
    reference_loss(5100.0, 7000.0, 0.0);
    reference_loss(5150.0, 7000.0, 0.0);
    reference_loss(5200.0, 7000.0, 0.0);
    reference_loss(5270.0, 7000.0, 0.0);
    reference_loss(2500.0, 7000.0, 20.0);
    reference_loss(5200.0, 7000.0, 20.0);
    reference_loss(2500.0, 2000.0, 0.0);

    // Stopped for an odd and an even number of windows, in the gate and in the read delay
    oscillator_stopped(2560.0, 3);
    oscillator_stopped(2560.0, 2);
    oscillator_stopped(5200.0, 3);
    oscillator_stopped(5200.0, 2);

    // 78, 98, 150, 198, 250 and 330 MHz
    free_running_count(0);
    free_running_count(5);
    free_running_count(18);
    free_running_count(30);
    free_running_count(43);
    free_running_count(63);

    $display("summary checks %0d failures %0d", checks, failures);
    $finish;
  end
endmodule
