// Locked clocks with edge jitter at every relative phase: each window must count exactly 512.
`timescale 1ns / 1ps

module window_phase_tb;

  localparam int PHASES = 32;
  localparam real REF_HALF = 1.25;
  localparam real JITTER = 0.015;  // peak, per edge

  logic rst_n = 1'b0, en = 1'b0, test = 1'b0;
  wire bias_good = en;  // the bias settles at once
  logic osc_clk = 1'b0, ref_clk = 1'b0;
  logic lock, done;
  logic [9:0] count;
  real osc_offset = 0.002;
  int failures = 0, checks = 0, seed = 7;

  gamil_selftest dut (.*);

  function automatic real jitter();
    return JITTER * ($random(seed) % 1001) / 1000.0;
  endfunction

  // CLOCKS
  // Edge times are absolute, so the jitter does not accumulate: the two clocks stay locked.
  initial begin : reference
    static longint edge_index = 0;
    forever begin
      edge_index++;
      #(edge_index * REF_HALF + jitter() - $realtime);
      ref_clk = ~ref_clk;
    end
  end

  initial begin : oscillator
    static longint edge_index = 0;
    forever begin
      edge_index++;
      #(osc_offset + edge_index * 2.0 * REF_HALF + jitter() - $realtime);
      osc_clk = ~osc_clk;
    end
  end

  // READS
  always @(posedge dut.ref_div)
    if (en && dut.state == 2 && dut.timer == 15) begin
      checks++;
      if (dut.osc_count != 512 || !dut.count_fresh) begin
        failures++;
        $display("FAIL offset %.3f ns: count %0d at %t", osc_offset, dut.osc_count, $time);
      end
    end

  // One relative phase a run, chosen by +phase=N out of PHASES steps of the 10 ns osc_div period.
  // +start=N moves EN by N quarter periods of the reference, which sets the two prescalers' phases.
  int phase = 0, start = 0;
  initial begin
    void'($value$plusargs("phase=%d", phase));
    void'($value$plusargs("start=%d", start));
    seed = 7 + phase + PHASES * start;
    osc_offset = phase * 10.0 / PHASES + 0.002;
    #50 rst_n = 1'b1;
    #(50 + start * REF_HALF / 2.0) en = 1'b1;
    #11500;
    if (!lock) begin
      failures++;
      $display("FAIL offset %.3f ns: LOCK low", osc_offset);
    end
    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
