// Outputs of the self-test logic after every kind of reset, counted bit by bit when unknown.
`timescale 1ns / 1ps

module logic_reset_case #(
    parameter int KIND = 0,             // see SEQUENCES below
    parameter bit REFERENCE = 1'b1,
    parameter bit OSCILLATOR = 1'b1,
    parameter bit TEST_HIGH = 1'b0,
    parameter bit TEST_TOGGLE = 1'b0
) ();

  localparam realtime SETTLE = 300;  // bias-good after EN, ns

  logic rst_n, en, bias_good, test, osc_clk, ref_clk;
  logic lock, done;
  logic [9:0] count;
  wire [11:0] outputs = {lock, done, count};
  int unknowns = 0, checks = 0;
  bit armed = 1'b0;

  gamil_selftest dut (.*);

  // CLOCKS
  // Both start unknown, as the slicer and buffer outputs do before the supply is up.
  initial begin
    ref_clk = 1'bx;
    #0.3 ref_clk = 1'b0;
    if (REFERENCE) forever #1.25 ref_clk = ~ref_clk;
  end

  initial begin
    osc_clk = 1'bx;
    #0.7 osc_clk = 1'b0;
    if (OSCILLATOR) forever #2.5 osc_clk = ~osc_clk;
  end

  // SEQUENCES
  // 0: RST_N and EN high from power-up, bias-good low until the bias settles
  // 1: RST_N pulse with EN and bias-good high from power-up
  // 2: EN pulse, bias-good following EN
  // 3: EN low at power-up, raised later
  initial begin
    rst_n = 1'bx;
    en = 1'bx;
    bias_good = 1'bx;
    test = 1'bx;
    #0;
    test = TEST_HIGH;
    case (KIND)
      0: begin
        rst_n = 1'b1;
        en = 1'b1;
        #1 bias_good = 1'b0;
        armed = 1'b1;
        #(SETTLE) bias_good = 1'b1;
      end
      1: begin
        en = 1'b1;
        bias_good = 1'b1;
        rst_n = 1'b1;
        #100 rst_n = 1'b0;
        armed = 1'b1;
        #50 rst_n = 1'b1;
      end
      2: begin
        rst_n = 1'b1;
        en = 1'b1;
        bias_good = 1'b1;
        #100 en = 1'b0;
        bias_good = 1'b0;
        armed = 1'b1;
        #50 en = 1'b1;
        #(SETTLE) bias_good = 1'b1;
      end
      default: begin
        rst_n = 1'b1;
        en = 1'b0;
        #1 bias_good = 1'b0;
        armed = 1'b1;
        #200 en = 1'b1;
        #(SETTLE) bias_good = 1'b1;
      end
    endcase
  end

  initial if (TEST_TOGGLE) #3000 test = ~test;

  // CHECKS
  // Samples fall 0.1 ns off every stimulus edge, so none races a reset or a clock.
  initial begin
    #0.1;
    forever begin
      if (armed) begin
        checks++;
        for (int bit_index = 0; bit_index < 12; bit_index++)
          if ($isunknown(outputs[bit_index])) unknowns++;
      end
      #2.5;
    end
  end

endmodule

module logic_reset_tb;

  localparam int CASES = 8;
  localparam realtime STOP = 12000;

  logic_reset_case #(.KIND(0)) power_up ();
  logic_reset_case #(.KIND(1)) reset_pin ();
  logic_reset_case #(.KIND(2)) enable_pulse ();
  logic_reset_case #(.KIND(3)) enable_late ();
  logic_reset_case #(.KIND(0), .REFERENCE(1'b0)) no_reference ();
  logic_reset_case #(.KIND(0), .OSCILLATOR(1'b0)) no_oscillator ();
  logic_reset_case #(.KIND(0), .TEST_HIGH(1'b1)) test_mode ();
  logic_reset_case #(.KIND(3), .TEST_TOGGLE(1'b1)) test_edge ();

  initial begin
    int unknowns, checks;
    #(STOP);
    unknowns = power_up.unknowns + reset_pin.unknowns + enable_pulse.unknowns + enable_late.unknowns
        + no_reference.unknowns + no_oscillator.unknowns + test_mode.unknowns + test_edge.unknowns;
    checks = power_up.checks + reset_pin.checks + enable_pulse.checks + enable_late.checks
        + no_reference.checks + no_oscillator.checks + test_mode.checks + test_edge.checks;
    $display("power_up %0d reset_pin %0d enable_pulse %0d enable_late %0d", power_up.unknowns,
             reset_pin.unknowns, enable_pulse.unknowns, enable_late.unknowns);
    $display("no_reference %0d no_oscillator %0d test_mode %0d test_edge %0d", no_reference.unknowns,
             no_oscillator.unknowns, test_mode.unknowns, test_edge.unknowns);
    $display("summary cases %0d checks %0d unknowns %0d", CASES, checks, unknowns);
    $finish;
  end

endmodule
