// Frequency counter and lock detector for the Gamil LO, clocked by the oscillator and the reference.
`timescale 1ns / 1ps

module gamil_selftest #(
    parameter int WINDOW_CYCLES = 512,   // prescaled reference cycles per window
    parameter int START_DELAY = 32,      // prescaled reference cycles before the first window
    parameter int READ_DELAY = 16,       // prescaled reference cycles from window end to count read
    parameter int WATCHDOG_CYCLES = 600,  // prescaled oscillator cycles without a window end
    parameter int ANSWER_CYCLES = 32      // prescaled reference cycles for the counter to answer a gate rise
) (
    input  logic       rst_n,
    input  logic       en,
    input  logic       bias_good,  // low at power-up until the bias settles, and while EN is low
    input  logic       test,
    input  logic       osc_clk,
    input  logic       ref_clk,
    output logic       lock,
    output logic       done,
    output logic [9:0] count
);

  localparam int COUNT_MAX = 1023;

  // RESETS
  // EN low and bias-good low act as a reset of both domains, asserted at once and released on each
  // domain's clock. Bias-good is the power-on reset, because RST_N and EN may be high from power-up.
  logic run_n;
  assign run_n = rst_n & en & bias_good;

  logic [1:0] ref_reset_sync;
  logic ref_reset_n;
  always_ff @(posedge ref_clk or negedge run_n)
    if (!run_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  assign ref_reset_n = ref_reset_sync[1];

  logic [1:0] osc_reset_sync;
  logic osc_reset_n;
  always_ff @(posedge osc_clk or negedge run_n)
    if (!run_n) osc_reset_sync <= 2'b00;
    else osc_reset_sync <= {osc_reset_sync[0], 1'b1};
  assign osc_reset_n = osc_reset_sync[1];

  // PRESCALERS
  logic [1:0] ref_prescale;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) ref_prescale <= '0;
    else ref_prescale <= ref_prescale + 2'd1;

  logic osc_prescale;
  always_ff @(posedge osc_clk or negedge osc_reset_n)
    if (!osc_reset_n) osc_prescale <= 1'b0;
    else osc_prescale <= ~osc_prescale;

  logic ref_div;  // 100 MHz from 400 MHz
  logic osc_div;  // 100 MHz from 200 MHz
  assign ref_div = ref_prescale[1];
  assign osc_div = osc_prescale;

  // GATE EDGE CHOICE
  // When locked, every gate transition lands at one phase of osc_div. If that phase is near the
  // sampling edge, jitter alone makes the count 511 or 513. osc_div is therefore sampled a quarter of
  // its period after the transition: high means the transition lies within a quarter period of a
  // rising edge, so the gate is captured on the falling edge, and the other way round.
  logic osc_sample;
  logic osc_sample_settled;
  logic osc_after_gate;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      osc_sample <= 1'b0;
      osc_sample_settled <= 1'b0;
      osc_after_gate <= 1'b0;
    end else begin
      osc_sample <= osc_div;
      osc_sample_settled <= osc_sample;
      // Three reference cycles after ref_div rose, the second stage holds the sample taken one
      // reference cycle after it.
      if (ref_prescale == 2'd0) osc_after_gate <= osc_sample_settled;
    end

  // REFERENCE DOMAIN
  logic [1:0] ref_reset_div_sync;
  logic window_reset_n;
  always_ff @(posedge ref_div or negedge ref_reset_n)
    if (!ref_reset_n) ref_reset_div_sync <= 2'b00;
    else ref_reset_div_sync <= {ref_reset_div_sync[0], 1'b1};
  assign window_reset_n = ref_reset_div_sync[1];

  logic [2:0] test_sync;
  always_ff @(posedge ref_div or negedge window_reset_n)
    if (!window_reset_n) test_sync <= '0;
    else test_sync <= {test_sync[1:0], test};

  logic test_mode, test_edge;
  assign test_mode = test_sync[1];
  assign test_edge = test_sync[2] ^ test_sync[1];

  typedef enum logic [1:0] {
    WAIT,
    GATE,
    READ
  } window_state_t;

  window_state_t state;
  logic [9:0] timer;
  logic gate;
  logic tag_at_start;   // counter's tag when the gate rose
  logic tag_answered;   // counter's tag ANSWER_CYCLES later
  logic [2:0] tag_sync;
  logic [9:0] osc_count;
  logic osc_tag;
  logic count_fresh;
  logic sample_on_fall;  // held through each window, changed only between windows
  logic window_start, read_end;
  logic watchdog_expired;  // oscillator domain

  // A count is fresh when the counter answered this window's gate rise early, with exactly one tag
  // toggle. A stopped oscillator never answers. One that restarts in mid-window answers late, so its
  // part count is dropped unless the restart fell within the first ANSWER_CYCLES.
  assign count_fresh = tag_answered != tag_at_start && tag_sync[2] == tag_answered;
  assign read_end = state == READ && timer == 10'(READ_DELAY - 1);
  assign window_start = !test_edge && ((state == WAIT && timer == 10'(START_DELAY - 1)) || read_end);

  always_ff @(posedge ref_div or negedge window_reset_n)
    if (!window_reset_n) begin
      state <= WAIT;
      timer <= '0;
      gate <= 1'b0;
      tag_at_start <= 1'b0;
      tag_answered <= 1'b0;
      count <= '0;
      done <= 1'b0;
      sample_on_fall <= 1'b0;
    end else begin
      done <= 1'b0;
      if ((state == WAIT && timer == 10'(START_DELAY / 2)) || (state == READ && timer == 10'(READ_DELAY / 2)))
        sample_on_fall <= osc_after_gate;
      if (window_start) begin
        tag_at_start <= tag_sync[2];
        tag_answered <= tag_sync[2];
      end else if (state == GATE && timer == 10'(ANSWER_CYCLES - 1)) begin
        tag_answered <= tag_sync[2];
      end
      if (test_edge) begin
        state <= WAIT;
        timer <= '0;
        gate <= 1'b0;
      end else begin
        timer <= timer + 10'd1;
        case (state)
          WAIT:
          if (timer == 10'(START_DELAY - 1)) begin
            state <= GATE;
            timer <= '0;
            gate <= 1'b1;
          end
          GATE:
          if (timer == 10'(WINDOW_CYCLES - 1)) begin
            state <= READ;
            timer <= '0;
            gate <= 1'b0;
          end
          READ:
          if (read_end) begin
            // The oscillator count is static here, so it is read across domains as a quasi-static bus.
            state <= GATE;
            timer <= '0;
            gate <= 1'b1;
            count <= count_fresh ? osc_count : '0;
            done <= test_mode;
          end
          default: state <= WAIT;
        endcase
      end
    end

  // LOCK FLAG
  // The oscillator-side watchdog holds its expiry until this domain has cleared the flag and answered,
  // so LOCK cannot rise on an old flag when a lost reference returns. The window in hand when the
  // expiry is seen may hold a count from before the loss, and only a window started after it can set
  // the flag again.
  logic [1:0] expiry_sync;
  logic expiry_seen;   // answer to the watchdog, raised with the flag's clear
  logic window_stale;  // the window in hand started before the expiry was seen
  logic lock_flag;

  always_ff @(posedge ref_div or negedge window_reset_n)
    if (!window_reset_n) begin
      expiry_sync <= '0;
      expiry_seen <= 1'b0;
      window_stale <= 1'b0;
    end else begin
      expiry_sync <= {expiry_sync[0], watchdog_expired};
      expiry_seen <= expiry_sync[1];
      if (expiry_sync[1]) window_stale <= 1'b1;
      else if (window_start) window_stale <= 1'b0;
    end

  always_ff @(posedge ref_div or negedge window_reset_n)
    if (!window_reset_n) lock_flag <= 1'b0;
    else if (test_edge || test_mode || expiry_sync[1]) lock_flag <= 1'b0;
    else if (read_end) lock_flag <= count_fresh && !window_stale && osc_count == 10'(WINDOW_CYCLES);

  always_ff @(posedge ref_div or negedge window_reset_n)
    if (!window_reset_n) tag_sync <= '0;
    else tag_sync <= {tag_sync[1:0], osc_tag};

  // OSCILLATOR DOMAIN
  logic [1:0] osc_reset_div_sync;
  logic count_reset_n;
  always_ff @(posedge osc_div or negedge osc_reset_n)
    if (!osc_reset_n) osc_reset_div_sync <= 2'b00;
    else osc_reset_div_sync <= {osc_reset_div_sync[0], 1'b1};
  assign count_reset_n = osc_reset_div_sync[1];

  logic gate_on_rise, gate_on_fall;
  logic [2:0] gate_sync;
  logic [9:0] watchdog;

  always_ff @(posedge osc_div or negedge count_reset_n)
    if (!count_reset_n) gate_on_rise <= 1'b0;
    else gate_on_rise <= gate;

  always_ff @(negedge osc_div or negedge count_reset_n)
    if (!count_reset_n) gate_on_fall <= 1'b0;
    else gate_on_fall <= gate;

  always_ff @(posedge osc_div or negedge count_reset_n)
    if (!count_reset_n) gate_sync <= '0;
    else gate_sync <= {gate_sync[1:0], sample_on_fall ? gate_on_fall : gate_on_rise};

  always_ff @(posedge osc_div or negedge count_reset_n)
    if (!count_reset_n) begin
      osc_count <= '0;
      osc_tag <= 1'b0;
    end else if (gate_sync[1] && !gate_sync[2]) begin
      osc_count <= 10'd1;
      osc_tag <= ~osc_tag;
    end else if (gate_sync[1] && osc_count != 10'(COUNT_MAX)) begin
      osc_count <= osc_count + 10'd1;
    end

  // WATCHDOG
  // The expiry is held, through any gate fall, until the reference domain answers.
  logic [1:0] seen_sync;
  always_ff @(posedge osc_div or negedge count_reset_n)
    if (!count_reset_n) seen_sync <= '0;
    else seen_sync <= {seen_sync[0], expiry_seen};

  always_ff @(posedge osc_div or negedge count_reset_n)
    if (!count_reset_n) watchdog <= '0;
    else if (seen_sync[1]) watchdog <= '0;
    else if (watchdog_expired) watchdog <= watchdog;
    else if (!gate_sync[1] && gate_sync[2]) watchdog <= '0;
    else watchdog <= watchdog + 10'd1;

  assign watchdog_expired = watchdog == 10'(WATCHDOG_CYCLES);

  assign lock = lock_flag & ~watchdog_expired;

endmodule
