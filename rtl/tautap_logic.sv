// Tautap receive logic
`timescale 1ns/1ps

module tautap_logic #(
  parameter int FRACTION_BITS     = 8,
  parameter int PULL_IN_BITS      = 4,
  parameter int GEAR_WORDS        = 256,
  parameter int PROPORTIONAL      = 256,
  parameter int BAND_WINDOW       = 250,
  parameter int BAND_TARGET       = 250,
  parameter int FINE_WINDOW       = 2048,
  parameter int FINE_TARGET       = 2048,
  parameter int FINE_GAIN         = 44,
  parameter int CORRECTION_LIMIT  = 5,
  parameter int SETTLE_CYCLES     = 64,
  parameter int LOCK_WINDOW       = 1024,
  parameter int BALANCE_SHIFT     = 2,
  parameter int SIDED_SHIFT       = 3,
  parameter int LATENCY_WORDS     = 3,
  parameter int SETTLE_WORDS      = 256,
  parameter int MISS_LIMIT        = 2,
  parameter int POST_LIMIT        = 8,
  parameter int THRESHOLD_WEIGHT  = 32,
  parameter int THRESHOLD_LIMIT   = 127,
  parameter int ADAPT_WORDS       = 3072,
  parameter int CHECK_WORDS       = 1024,
  parameter int ACQUIRE_TIMEOUT   = 25000,
  parameter int LOCK_TIMEOUT      = 18750,
  parameter int ADAPT_TIMEOUT     = 12500
) (
  input  logic        ref_clk,
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst_n,
  input  logic [7:0]  data_in,
  input  logic [7:0]  edge_in,
  input  logic [1:0]  err_in,
  input  logic        hold,
  input  logic        reg_write,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  main_code,
  output logic [4:0]  post_code,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [5:0]  thr,
  output logic [2:0]  state,
  output logic [2:0]  fail_step,
  output logic        locked,
  output logic        prbs_sync,
  output logic [15:0] prbs_errors
);

  localparam int COUNT_WIDTH = 14;

  logic ref_rst_n;
  logic rst250_n;
  logic rst125_n;
  logic hold_seen;
  logic hold_word;

  logic [15:0] data_word;
  logic [15:0] edge_word;
  logic [3:0]  err_word;

  logic [4:0]        early_count;
  logic [4:0]        late_count;
  logic              vote_up;
  logic              vote_down;

  logic [FRACTION_BITS-1:0] fraction;
  logic [FRACTION_BITS-1:0] residue;
  logic fine_low;
  logic fine_high;

  logic [COUNT_WIDTH-1:0] gray;
  logic [COUNT_WIDTH-1:0] gray_seen;

  logic                   acquire_run;
  logic                   acquire_send;
  logic                   acquire_busy;
  logic [3:0]             acquire_band;
  logic [7:0]             acquire_fine;
  logic                   acquire_done;
  logic                   acquire_failed;
  logic [COUNT_WIDTH-1:0] acquire_count;
  logic [2:0]             acquire_step;
  logic [1:0]             acquire_phase;
  logic [2:0]             acquire_corrections;
  logic [11:0]            code_word;
  logic                   code_valid;

  logic        loop_enable;
  logic        pull_in;
  logic        adapt_enable;
  logic        loop_enable_word;
  logic        pull_in_word;
  logic        adapt_enable_word;

  logic        window_toggle;
  logic        window_toggle_seen;
  logic        window_balanced;
  logic        window_steady;
  logic [11:0] sided_total;
  logic        window_end_seen;
  logic [15:0] early_total;
  logic [15:0] late_total;

  logic [7:0]  post_accumulator;
  logic [7:0]  thr_accumulator;
  logic [15:0] adapt_words;
  logic        adapt_done;
  logic        adapt_done_seen;

  logic [2:0]  held_state;
  logic        resume_mission;
  logic [15:0] timer;
  logic [1:0]  misses;
  logic        state_load;
  logic        timer_load;
  logic [15:0] ref_value;

  logic        main_load;
  logic        post_load;
  logic        thr_load;
  logic        band_load;
  logic        fine_load;
  logic        fraction_load;
  logic        errors_load;
  logic        post_accumulator_load;
  logic        thr_accumulator_load;
  logic        words_load;
  logic [15:0] word_value;

  // Release reset in each domain
  synchroniser ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
  synchroniser reset250  (.clk(clk250),  .rst_n(rst_n), .d(1'b1), .q(rst250_n));
  synchroniser reset125  (.clk(clk125),  .rst_n(rst_n), .d(1'b1), .q(rst125_n));

  // Take hold into each domain
  synchroniser hold_ref  (.clk(ref_clk), .rst_n(ref_rst_n), .d(hold), .q(hold_seen));
  synchroniser hold125   (.clk(clk125),  .rst_n(rst125_n),  .d(hold), .q(hold_word));

  // Data path
  capture capture (
    .clk250    (clk250),
    .rst250_n  (rst250_n),
    .clk125    (clk125),
    .rst125_n  (rst125_n),
    .data_in   (data_in),
    .edge_in   (edge_in),
    .err_in    (err_in),
    .data_word (data_word),
    .edge_word (edge_word),
    .err_word  (err_word)
  );

  phase_detector phase_detector (
    .clk         (clk125),
    .rst_n       (rst125_n),
    .data_word   (data_word),
    .edge_word   (edge_word),
    .early_count (early_count),
    .late_count  (late_count),
    .vote_up     (vote_up),
    .vote_down   (vote_down)
  );

  cdr_loop #(
    .FRACTION_BITS (FRACTION_BITS),
    .PULL_IN_BITS  (PULL_IN_BITS),
    .GEAR_WORDS    (GEAR_WORDS),
    .PROPORTIONAL  (PROPORTIONAL)
  ) cdr_loop (
    .clk            (clk125),
    .rst_n          (rst125_n),
    .enable         (loop_enable_word),
    .hold           (hold_word),
    .coarse         (pull_in_word),
    .vote_up        (vote_up),
    .vote_down      (vote_down),
    .band_load      (band_load || code_valid),
    .band_value     (code_valid ? code_word[11:8] : word_value[3:0]),
    .fine_load      (fine_load || code_valid),
    .fine_value     (code_valid ? code_word[7:0] : word_value[7:0]),
    .fraction_load  (fraction_load),
    .fraction_value (word_value[FRACTION_BITS-1:0]),
    .band           (band),
    .fine           (fine),
    .fraction       (fraction),
    .residue        (residue),
    .fine_low       (fine_low),
    .fine_high      (fine_high)
  );

  // Frequency acquisition
  gray_counter #(.WIDTH(COUNT_WIDTH)) word_counter (
    .clk   (clk125),
    .rst_n (rst125_n),
    .gray  (gray)
  );

  synchroniser #(.WIDTH(COUNT_WIDTH)) gray_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (gray),
    .q     (gray_seen)
  );

  acquire #(
    .COUNT_WIDTH      (COUNT_WIDTH),
    .BAND_WINDOW      (BAND_WINDOW),
    .BAND_TARGET      (BAND_TARGET),
    .FINE_WINDOW      (FINE_WINDOW),
    .FINE_TARGET      (FINE_TARGET),
    .FINE_GAIN        (FINE_GAIN),
    .CORRECTION_LIMIT (CORRECTION_LIMIT),
    .SETTLE_CYCLES    (SETTLE_CYCLES)
  ) acquire (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .run          (acquire_run),
    .gray_seen    (gray_seen),
    .code_busy    (acquire_busy),
    .code_send    (acquire_send),
    .band_code    (acquire_band),
    .fine_code    (acquire_fine),
    .done         (acquire_done),
    .failed       (acquire_failed),
    .window_count (acquire_count),
    .step         (acquire_step),
    .phase        (acquire_phase),
    .corrections  (acquire_corrections)
  );

  handshake #(.WIDTH(12)) code_crossing (
    .source_clk   (ref_clk),
    .source_rst_n (ref_rst_n),
    .send         (acquire_send),
    .source_data  ({acquire_band, acquire_fine}),
    .busy         (acquire_busy),
    .target_clk   (clk125),
    .target_rst_n (rst125_n),
    .target_data  (code_word),
    .target_valid (code_valid)
  );

  // Step enables into the word clock domain
  synchroniser #(.WIDTH(3)) enable_sync (
    .clk   (clk125),
    .rst_n (rst125_n),
    .d     ({loop_enable, pull_in, adapt_enable}),
    .q     ({loop_enable_word, pull_in_word, adapt_enable_word})
  );

  vote_monitor #(
    .WINDOW_WORDS  (LOCK_WINDOW),
    .LATENCY_WORDS (LATENCY_WORDS),
    .SETTLE_WORDS  (SETTLE_WORDS),
    .BALANCE_SHIFT (BALANCE_SHIFT),
    .SIDED_SHIFT   (SIDED_SHIFT)
  ) vote_monitor (
    .clk           (clk125),
    .rst_n         (rst125_n),
    .enable        (loop_enable_word),
    .hold          (hold_word),
    .early_count   (early_count),
    .late_count    (late_count),
    .fine_low      (fine_low),
    .fine_high     (fine_high),
    .result_toggle (window_toggle),
    .balanced      (window_balanced),
    .steady        (window_steady),
    .end_seen      (window_end_seen),
    .early_total   (early_total),
    .late_total    (late_total),
    .sided_total   (sided_total)
  );

  adapt #(
    .POST_LIMIT        (POST_LIMIT),
    .THRESHOLD_WEIGHT  (THRESHOLD_WEIGHT),
    .THRESHOLD_LIMIT   (THRESHOLD_LIMIT),
    .RUN_WORDS         (ADAPT_WORDS),
    .CHECK_WORDS       (CHECK_WORDS),
    .LATENCY_WORDS     (LATENCY_WORDS),
    .SETTLE_WORDS      (SETTLE_WORDS)
  ) adapt (
    .clk                   (clk125),
    .rst_n                 (rst125_n),
    .enable                (adapt_enable_word),
    .hold                  (hold_word),
    .data_word             (data_word),
    .err_word              (err_word),
    .main_load             (main_load),
    .post_load             (post_load),
    .thr_load              (thr_load),
    .post_accumulator_load (post_accumulator_load),
    .thr_accumulator_load  (thr_accumulator_load),
    .words_load            (words_load),
    .load_value            (word_value),
    .main_code             (main_code),
    .post_code             (post_code),
    .thr_code              (thr),
    .post_accumulator      (post_accumulator),
    .thr_accumulator       (thr_accumulator),
    .word_count            (adapt_words),
    .done                  (adapt_done)
  );

  // Step results into the reference domain. The balance and end flags change with the
  // toggle and then hold for a whole window, so the sequencer reads them unsynchronised
  // once the synchronised toggle has moved.
  synchroniser #(.WIDTH(2)) result_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     ({window_toggle, adapt_done}),
    .q     ({window_toggle_seen, adapt_done_seen})
  );

  sequencer #(
    .ACQUIRE_TIMEOUT (ACQUIRE_TIMEOUT),
    .LOCK_TIMEOUT    (LOCK_TIMEOUT),
    .ADAPT_TIMEOUT   (ADAPT_TIMEOUT),
    .MISS_LIMIT      (MISS_LIMIT)
  ) sequencer (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .hold            (hold_seen),
    .acquire_done    (acquire_done),
    .acquire_failed  (acquire_failed),
    .window_toggle   (window_toggle_seen),
    .window_balanced (window_balanced),
    .window_steady   (window_steady),
    .window_end_seen (window_end_seen),
    .adapt_done      (adapt_done_seen),
    .state_load      (state_load),
    .timer_load      (timer_load),
    .load_value      (ref_value),
    .state           (state),
    .fail_step       (fail_step),
    .locked          (locked),
    .held_state      (held_state),
    .resume_mission  (resume_mission),
    .timer           (timer),
    .misses          (misses),
    .acquire_run     (acquire_run),
    .loop_enable     (loop_enable),
    .pull_in         (pull_in),
    .adapt_enable    (adapt_enable)
  );

  // PRBS check
  prbs_checker prbs_checker (
    .clk          (clk125),
    .rst_n        (rst125_n),
    .data_word    (data_word),
    .errors_load  (errors_load),
    .errors_value (word_value),
    .sync         (prbs_sync),
    .errors       (prbs_errors)
  );

  registers #(
    .FRACTION_BITS (FRACTION_BITS),
    .COUNT_WIDTH   (COUNT_WIDTH)
  ) registers (
    .ref_clk               (ref_clk),
    .ref_rst_n             (ref_rst_n),
    .clk125                (clk125),
    .rst125_n              (rst125_n),
    .reg_write             (reg_write),
    .reg_addr              (reg_addr),
    .reg_wdata             (reg_wdata),
    .reg_rdata             (reg_rdata),
    .state                 (state),
    .fail_step             (fail_step),
    .locked                (locked),
    .held_state            (held_state),
    .resume_mission        (resume_mission),
    .timer                 (timer),
    .misses                (misses),
    .hold_seen             (hold_seen),
    .acquire_count         (acquire_count),
    .acquire_step          (acquire_step),
    .acquire_phase         (acquire_phase),
    .acquire_corrections   (acquire_corrections),
    .acquire_band          (acquire_band),
    .acquire_done          (acquire_done),
    .acquire_failed        (acquire_failed),
    .state_load            (state_load),
    .timer_load            (timer_load),
    .ref_value             (ref_value),
    .main_code             (main_code),
    .post_code             (post_code),
    .thr_code              (thr),
    .band                  (band),
    .fine                  (fine),
    .fraction              (fraction),
    .residue               (residue),
    .prbs_errors           (prbs_errors),
    .prbs_sync             (prbs_sync),
    .fine_low              (fine_low),
    .fine_high             (fine_high),
    .early_total           (early_total),
    .late_total            (late_total),
    .window_balanced       (window_balanced),
    .window_steady         (window_steady),
    .sided_total           (sided_total),
    .window_end_seen       (window_end_seen),
    .adapt_words           (adapt_words),
    .adapt_done            (adapt_done),
    .post_accumulator      (post_accumulator),
    .thr_accumulator       (thr_accumulator),
    .hold_word             (hold_word),
    .main_load             (main_load),
    .post_load             (post_load),
    .thr_load              (thr_load),
    .band_load             (band_load),
    .fine_load             (fine_load),
    .fraction_load         (fraction_load),
    .errors_load           (errors_load),
    .post_accumulator_load (post_accumulator_load),
    .thr_accumulator_load  (thr_accumulator_load),
    .words_load            (words_load),
    .word_value            (word_value)
  );

endmodule
