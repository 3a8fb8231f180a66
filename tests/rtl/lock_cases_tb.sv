// LOCK, DONE and COUNT for a locked core, an offset core, a lost reference, EN low and test mode.
`timescale 1ns / 1ps

module lock_cases_tb;

  logic rst_n = 1'b0, en = 1'b0, test = 1'b0;
  wire bias_good = en;  // the bias settles at once
  logic osc_clk = 1'b0, ref_clk = 1'b0;
  logic lock, done;
  logic [9:0] count;
  real osc_half = 2.5;
  bit ref_running = 1'b1;
  bit osc_running = 1'b1;
  int failures = 0, checks = 0;
  int done_pulses = 0;
  int lock_rises = 0;

  gamil_selftest dut (.*);

  always #1.25 if (ref_running) ref_clk = ~ref_clk;
  initial forever #(osc_half) if (osc_running) osc_clk = ~osc_clk;
  always @(posedge done) done_pulses++;
  always @(posedge lock) lock_rises++;

  task automatic expect_level(string name, logic value, logic wanted);
    checks++;
    if (value !== wanted) begin
      failures++;
      $display("FAIL %s: %b, expected %b at %t", name, value, wanted, $time);
    end
  endtask

  task automatic restart();
    en = 1'b0;
    #100 en = 1'b1;
  endtask

  initial begin
    #20 rst_n = 1'b1;

    // LOCKED: exactly 2:1, LOCK rises after the first window
    restart();
    #5000 expect_level("locked, before the first window ends", lock, 1'b0);
    #1000 expect_level("locked, after the first window", lock, 1'b1);

    // EN LOW: clears LOCK at once, without a clock edge
    ref_running = 1'b0;
    #1 en = 1'b0;
    #1 expect_level("EN low", lock, 1'b0);
    ref_running = 1'b1;

    // LOST REFERENCE: LOCK falls through the watchdog
    restart();
    #6000 expect_level("locked again", lock, 1'b1);
    ref_running = 1'b0;
    #7000 expect_level("reference lost", lock, 1'b0);
    ref_running = 1'b1;

    // STALE FLAG: the reference stops for 7 us in mid-window and returns with the core 1% off
    restart();
    #6000 expect_level("locked before the loss", lock, 1'b1);
    #2500 ref_running = 1'b0;
    osc_half = 2.5 * 1.01;
    #7000 ref_running = 1'b1;
    lock_rises = 0;
    #12000 expect_level("1% off after the loss", lock, 1'b0);
    checks++;
    if (lock_rises != 0) begin
      failures++;
      $display("FAIL LOCK rose %0d times after the reference returned", lock_rises);
    end

    // STOPPED OSCILLATOR: stopped in the read delay with a count of 512 in hand, for three windows
    osc_half = 2.5;
    restart();
    #6000 expect_level("locked before the oscillator stops", lock, 1'b1);
    wait (dut.state == 2 && dut.timer == 8);
    osc_running = 1'b0;
    lock_rises = 0;
    #16000 expect_level("oscillator stopped", lock, 1'b0);
    checks++;
    if (lock_rises != 0) begin
      failures++;
      $display("FAIL LOCK rose %0d times with the oscillator stopped", lock_rises);
    end
    osc_running = 1'b1;
    #12000 expect_level("oscillator running again", lock, 1'b1);

    // OFFSET: 1% off on either side never locks
    osc_half = 2.5 * 1.01;
    restart();
    #12000 expect_level("1% slow", lock, 1'b0);
    osc_half = 2.5 / 1.01;
    restart();
    #12000 expect_level("1% fast", lock, 1'b0);

    // FAR OFF: a third of the frequency never locks
    osc_half = 7.5;
    restart();
    #12000 expect_level("far off", lock, 1'b0);

    // TEST MODE: no LOCK, DONE pulses, COUNT reports the free-running count
    osc_half = 2.5 * 1.01;
    test = 1'b1;
    restart();
    done_pulses = 0;
    #12000 expect_level("test mode", lock, 1'b0);
    checks++;
    if (done_pulses < 1 || count < 505 || count > 508) begin
      failures++;
      $display("FAIL test mode: %0d DONE pulses, count %0d, expected 506 or 507", done_pulses, count);
    end

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
