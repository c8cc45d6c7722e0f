// Sign-sign LMS on the post tap and threshold
`timescale 1ns/1ps

module adapt #(
  parameter int POST_LIMIT       = 8,
  parameter int THRESHOLD_WEIGHT = 32,
  parameter int THRESHOLD_LIMIT  = 127,
  parameter int RUN_WORDS        = 3072,
  parameter int CHECK_WORDS      = 1024,
  parameter int LATENCY_WORDS    = 3,
  parameter int SETTLE_WORDS     = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        hold,
  input  logic [15:0] data_word,
  input  logic [3:0]  err_word,

  input  logic        main_load,
  input  logic        post_load,
  input  logic        thr_load,
  input  logic        post_accumulator_load,
  input  logic        thr_accumulator_load,
  input  logic        words_load,
  input  logic [15:0] load_value,

  output logic [4:0]  main_code,
  output logic [4:0]  post_code,
  output logic [5:0]  thr_code,
  output logic [7:0]  post_accumulator,
  output logic [7:0]  thr_accumulator,
  output logic [15:0] word_count,
  output logic        done
);

  localparam logic signed [8:0] LIMIT      = 9'(POST_LIMIT);
  localparam logic signed [10:0] THR_LIMIT = 11'(THRESHOLD_LIMIT);
  localparam logic signed [10:0] WEIGHT    = 11'(THRESHOLD_WEIGHT);
  localparam logic [4:0]        POST_RESET = 5'd13;
  localparam logic [5:0]        THR_RESET  = 6'd16;
  localparam logic [5:0]        THR_FLOOR  = 6'd1;
  localparam logic [15:0]       RUN_LAST   = 16'(RUN_WORDS);
  localparam logic [15:0]       CHECK_FROM = 16'(RUN_WORDS - CHECK_WORDS);
  localparam logic [15:0]       CHECK_LAST = 16'(CHECK_WORDS);
  localparam logic [11:0]       WAIT_WORDS = 12'(LATENCY_WORDS + SETTLE_WORDS);

  logic [2:0]         last_data;
  logic [18:0]        bits;
  logic [3:0]         ones;
  logic [3:0]         above;
  logic [3:0]         below;
  logic signed [10:0] thr_vote;
  logic signed [8:0]  post_vote;
  logic signed [8:0]  post_sum;
  logic signed [10:0] thr_sum;
  logic [4:0]         post_next;
  logic [5:0]         thr_next;
  logic [7:0]         post_accumulator_next;
  logic [7:0]         thr_accumulator_next;
  logic [11:0]        wait_count;
  logic [15:0]        check_count;
  logic [4:0]         post_min;
  logic [4:0]         post_max;
  logic               take;
  logic               window_start;
  logic [4:0]         low;
  logic [4:0]         high;

  function automatic logic majority(input logic a, input logic b, input logic c);
    return (a && b) || (a && c) || (b && c);
  endfunction

  // Judge the error samples whose data bit is one
  // A one below the threshold weighs THRESHOLD_WEIGHT against one above it, so the threshold
  // settles at the lower edge of the ones, where one in THRESHOLD_WEIGHT + 1 falls below it. Only
  // those low ones vote on the post tap, which then maximises the smallest one instead of
  // cancelling the mean post-cursor.
  always_comb begin
    bits      = {data_word, last_data};
    thr_vote  = '0;
    post_vote = '0;
    for (int k = 0; k < 4; k++) begin
      ones[k]  = bits[4*k+3];
      above[k] = ones[k] && err_word[k];
      below[k] = ones[k] && !err_word[k];
      if (above[k])
        thr_vote = thr_vote + 11'sd1;
      if (below[k])
        thr_vote = thr_vote - WEIGHT;

      // Vote against the majority of the three earlier bits, the sign of the post tap's share of
      // this sample, so that a larger code raises a low one that follows zeros
      if (below[k])
        post_vote = post_vote + (majority(bits[4*k+2], bits[4*k+1], bits[4*k]) ? -9'sd1 : 9'sd1);
    end
  end

  // Step a code only after a net run of votes
  always_comb begin
    post_sum              = 9'(signed'(post_accumulator)) + post_vote;
    thr_sum               = 11'(signed'(thr_accumulator)) + thr_vote;
    post_next             = post_code;
    thr_next              = thr_code;
    post_accumulator_next = 8'(post_sum);
    thr_accumulator_next  = 8'(thr_sum);
    if (post_sum >= LIMIT) begin
      post_accumulator_next = '0;
      if (post_code != 5'd31)
        post_next = post_code + 5'd1;
    end else if (post_sum <= -LIMIT) begin
      post_accumulator_next = '0;
      if (post_code != 5'd0)
        post_next = post_code - 5'd1;
    end
    if (thr_sum >= THR_LIMIT) begin
      thr_accumulator_next = '0;
      if (thr_code != 6'd63)
        thr_next = thr_code + 6'd1;
    end else if (thr_sum <= -THR_LIMIT) begin
      thr_accumulator_next = '0;
      if (thr_code > THR_FLOOR)
        thr_next = thr_code - 6'd1;
    end
  end

  // Track the post code over the check window
  always_comb begin
    take         = enable && !hold && !done && wait_count == WAIT_WORDS;
    window_start = check_count == '0 || word_count == CHECK_FROM;
    low          = window_start || post_next < post_min ? post_next : post_min;
    high         = window_start || post_next > post_max ? post_next : post_max;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      last_data <= 3'b000;
    else
      last_data <= data_word[15:13];

  // Tap and threshold codes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      main_code        <= 5'd24;
      post_code        <= POST_RESET;
      thr_code         <= THR_RESET;
      post_accumulator <= '0;
      thr_accumulator  <= '0;
    end else begin
      if (main_load)
        main_code <= load_value[4:0];

      if (post_load)
        post_code <= load_value[4:0];
      else if (take)
        post_code <= post_next;

      if (thr_load)
        thr_code <= load_value[5:0];
      else if (take)
        thr_code <= thr_next;

      if (post_accumulator_load)
        post_accumulator <= load_value[7:0];
      else if (take)
        post_accumulator <= post_accumulator_next;

      if (thr_accumulator_load)
        thr_accumulator <= load_value[7:0];
      else if (take)
        thr_accumulator <= thr_accumulator_next;
    end

  // Count the run and check that the post code has settled. Hold pauses the run and
  // restarts the check window, which then needs its full length after the settling count.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wait_count  <= '0;
      word_count  <= '0;
      check_count <= '0;
      post_min    <= '0;
      post_max    <= '0;
      done        <= 1'b0;
    end else if (words_load) begin
      word_count <= load_value;
    end else if (!enable) begin
      wait_count  <= '0;
      word_count  <= '0;
      check_count <= '0;
      done        <= 1'b0;
    end else if (hold) begin
      wait_count  <= '0;
      check_count <= '0;
    end else if (wait_count != WAIT_WORDS) begin
      wait_count <= wait_count + 12'd1;
    end else if (take) begin
      post_min <= low;
      post_max <= high;
      if (word_count >= RUN_LAST && check_count >= CHECK_LAST) begin
        if (high - low <= 5'd1) begin
          done <= 1'b1;
        end else begin
          word_count  <= '0;
          check_count <= '0;
        end
      end else begin
        if (word_count < RUN_LAST)
          word_count <= word_count + 16'd1;
        check_count <= word_count == CHECK_FROM ? 16'd1
                     : check_count < CHECK_LAST ? check_count + 16'd1 : check_count;
      end
    end

endmodule
