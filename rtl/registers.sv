// Register port
`timescale 1ns/1ps

module registers #(
  parameter int FRACTION_BITS = 8,
  parameter int COUNT_WIDTH   = 14
) (
  input  logic                     ref_clk,
  input  logic                     ref_rst_n,
  input  logic                     clk125,
  input  logic                     rst125_n,

  input  logic                     reg_write,
  input  logic [5:0]               reg_addr,
  input  logic [15:0]              reg_wdata,
  output logic [15:0]              reg_rdata,

  // Reference domain fields
  input  logic [2:0]               state,
  input  logic [2:0]               fail_step,
  input  logic                     locked,
  input  logic [2:0]               held_state,
  input  logic                     resume_mission,
  input  logic [15:0]              timer,
  input  logic [1:0]               misses,
  input  logic                     hold_seen,
  input  logic [COUNT_WIDTH-1:0]   acquire_count,
  input  logic [2:0]               acquire_step,
  input  logic [1:0]               acquire_phase,
  input  logic [2:0]               acquire_corrections,
  input  logic [3:0]               acquire_band,
  input  logic                     acquire_done,
  input  logic                     acquire_failed,
  output logic                     state_load,
  output logic                     timer_load,
  output logic [15:0]              ref_value,

  // Word clock domain fields
  input  logic [4:0]               main_code,
  input  logic [4:0]               post_code,
  input  logic [5:0]               thr_code,
  input  logic [3:0]               band,
  input  logic [7:0]               fine,
  input  logic [FRACTION_BITS-1:0] fraction,
  input  logic [FRACTION_BITS-1:0] residue,
  input  logic [15:0]              prbs_errors,
  input  logic                     prbs_sync,
  input  logic                     fine_low,
  input  logic                     fine_high,
  input  logic [15:0]              early_total,
  input  logic [15:0]              late_total,
  input  logic                     window_balanced,
  input  logic                     window_steady,
  input  logic [11:0]              sided_total,
  input  logic                     window_end_seen,
  input  logic [15:0]              adapt_words,
  input  logic                     adapt_done,
  input  logic [7:0]               post_accumulator,
  input  logic [7:0]               thr_accumulator,
  input  logic                     hold_word,
  output logic                     main_load,
  output logic                     post_load,
  output logic                     thr_load,
  output logic                     band_load,
  output logic                     fine_load,
  output logic                     fraction_load,
  output logic                     errors_load,
  output logic                     post_accumulator_load,
  output logic                     thr_accumulator_load,
  output logic                     words_load,
  output logic [15:0]              word_value
);

  // Register addresses
  localparam logic [5:0] STATE            = 6'h00;
  localparam logic [5:0] TIMER            = 6'h01;
  localparam logic [5:0] MAIN             = 6'h02;
  localparam logic [5:0] POST             = 6'h03;
  localparam logic [5:0] THR              = 6'h04;
  localparam logic [5:0] BAND             = 6'h05;
  localparam logic [5:0] FINE             = 6'h06;
  localparam logic [5:0] FRACTION         = 6'h07;
  localparam logic [5:0] PRBS_ERRORS      = 6'h08;
  localparam logic [5:0] POST_ACCUMULATOR = 6'h09;
  localparam logic [5:0] THR_ACCUMULATOR  = 6'h0A;
  localparam logic [5:0] ADAPT_WORDS      = 6'h0B;
  localparam logic [5:0] ACQUIRE_COUNT    = 6'h0C;
  localparam logic [5:0] ACQUIRE_STATUS   = 6'h0D;
  localparam logic [5:0] EARLY_VOTES      = 6'h0E;
  localparam logic [5:0] LATE_VOTES       = 6'h0F;
  localparam logic [5:0] FLAGS            = 6'h10;
  localparam logic [5:0] SIDED_WORDS      = 6'h11;
  localparam logic [5:0] RESIDUE          = 6'h12;

  localparam int SNAPSHOT_WIDTH = 5 + 5 + 6 + 4 + 8 + 2 * FRACTION_BITS + 16 + 1 + 1 + 1
                                + 16 + 16 + 1 + 1 + 16 + 1 + 8 + 8 + 1 + 1 + 12;

  logic                      word_register;
  logic                      write_busy;
  logic                      write_dropped;
  logic [21:0]               write_word;
  logic                      write_valid;
  logic [SNAPSHOT_WIDTH-1:0] snapshot;
  logic [SNAPSHOT_WIDTH-1:0] shadow;
  logic [15:0]               read_value;

  // The snapshot is sent again as soon as the last one lands, so nothing waits on these
  /* verilator lint_off UNUSEDSIGNAL */
  logic                      snapshot_busy;
  logic                      shadow_valid;
  /* verilator lint_on UNUSEDSIGNAL */

  logic [4:0]               main_seen;
  logic [4:0]               post_seen;
  logic [5:0]               thr_seen;
  logic [3:0]               band_seen;
  logic [7:0]               fine_seen;
  logic [FRACTION_BITS-1:0] fraction_seen;
  logic [FRACTION_BITS-1:0] residue_seen;
  logic [15:0]              prbs_errors_seen;
  logic                     prbs_sync_seen;
  logic                     fine_low_seen;
  logic                     fine_high_seen;
  logic [15:0]              early_seen;
  logic [15:0]              late_seen;
  logic                     balanced_seen;
  logic                     end_seen;
  logic                     steady_seen;
  logic [11:0]              sided_seen;
  logic [15:0]              adapt_words_seen;
  logic                     adapt_done_seen;
  logic [7:0]               post_accumulator_seen;
  logic [7:0]               thr_accumulator_seen;
  logic                     hold_word_seen;

  // Decode reference domain writes
  assign state_load    = reg_write && reg_addr == STATE;
  assign timer_load    = reg_write && reg_addr == TIMER;
  assign ref_value     = reg_wdata;
  assign word_register = reg_addr >= MAIN && reg_addr <= ADAPT_WORDS;

  // Send word clock domain writes
  handshake #(.WIDTH(22)) write_crossing (
    .source_clk   (ref_clk),
    .source_rst_n (ref_rst_n),
    .send         (reg_write && word_register),
    .source_data  ({reg_addr, reg_wdata}),
    .busy         (write_busy),
    .target_clk   (clk125),
    .target_rst_n (rst125_n),
    .target_data  (write_word),
    .target_valid (write_valid)
  );

  // Flag a write that arrived while the last one was still crossing
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      write_dropped <= 1'b0;
    else if (reg_write && reg_addr == FLAGS)
      write_dropped <= 1'b0;
    else if (reg_write && word_register && write_busy)
      write_dropped <= 1'b1;

  assign word_value            = write_word[15:0];
  assign main_load             = write_valid && write_word[21:16] == MAIN;
  assign post_load             = write_valid && write_word[21:16] == POST;
  assign thr_load              = write_valid && write_word[21:16] == THR;
  assign band_load             = write_valid && write_word[21:16] == BAND;
  assign fine_load             = write_valid && write_word[21:16] == FINE;
  assign fraction_load         = write_valid && write_word[21:16] == FRACTION;
  assign errors_load           = write_valid && write_word[21:16] == PRBS_ERRORS;
  assign post_accumulator_load = write_valid && write_word[21:16] == POST_ACCUMULATOR;
  assign thr_accumulator_load  = write_valid && write_word[21:16] == THR_ACCUMULATOR;
  assign words_load            = write_valid && write_word[21:16] == ADAPT_WORDS;

  // Copy the word clock domain fields to the reference domain
  assign snapshot = {main_code, post_code, thr_code, band, fine, fraction, residue, prbs_errors,
                     prbs_sync, fine_low, fine_high, early_total, late_total,
                     window_balanced, window_end_seen, adapt_words, adapt_done,
                     post_accumulator, thr_accumulator, hold_word, window_steady,
                     sided_total};

  handshake #(.WIDTH(SNAPSHOT_WIDTH)) read_crossing (
    .source_clk   (clk125),
    .source_rst_n (rst125_n),
    .send         (1'b1),
    .source_data  (snapshot),
    .busy         (snapshot_busy),
    .target_clk   (ref_clk),
    .target_rst_n (ref_rst_n),
    .target_data  (shadow),
    .target_valid (shadow_valid)
  );

  assign {main_seen, post_seen, thr_seen, band_seen, fine_seen, fraction_seen, residue_seen,
          prbs_errors_seen, prbs_sync_seen, fine_low_seen, fine_high_seen, early_seen,
          late_seen, balanced_seen, end_seen, adapt_words_seen, adapt_done_seen,
          post_accumulator_seen, thr_accumulator_seen, hold_word_seen, steady_seen,
          sided_seen} = shadow;

  // Select the read field
  always_comb begin
    read_value = '0;
    case (reg_addr)
      STATE:            read_value = {resume_mission, held_state, 3'd0, locked, 1'b0,
                                      fail_step, 1'b0, state};
      TIMER:            read_value = timer;
      MAIN:             read_value = {11'd0, main_seen};
      POST:             read_value = {11'd0, post_seen};
      THR:              read_value = {10'd0, thr_seen};
      BAND:             read_value = {12'd0, band_seen};
      FINE:             read_value = {8'd0, fine_seen};
      FRACTION:         read_value = 16'(fraction_seen);
      PRBS_ERRORS:      read_value = prbs_errors_seen;
      POST_ACCUMULATOR: read_value = {8'd0, post_accumulator_seen};
      THR_ACCUMULATOR:  read_value = {8'd0, thr_accumulator_seen};
      ADAPT_WORDS:      read_value = adapt_words_seen;
      ACQUIRE_COUNT:    read_value = 16'(acquire_count);
      ACQUIRE_STATUS:   read_value = {2'd0, acquire_failed, acquire_done, acquire_band,
                                      acquire_corrections, acquire_phase, acquire_step};
      EARLY_VOTES:      read_value = early_seen;
      LATE_VOTES:       read_value = late_seen;
      SIDED_WORDS:      read_value = {4'd0, sided_seen};
      RESIDUE:          read_value = 16'(residue_seen);
      FLAGS:            read_value = {3'd0, steady_seen, hold_word_seen, hold_seen, misses,
                                      write_dropped, write_busy, adapt_done_seen,
                                      end_seen, balanced_seen, fine_high_seen,
                                      fine_low_seen, prbs_sync_seen};
      default:          read_value = '0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;

endmodule
