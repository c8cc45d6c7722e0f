// Sign-sign LMS on the post tap and threshold
`timescale 1ns/1ps

module adapt #(
  parameter int ACCUMULATOR_LIMIT = 64,
  parameter int RUN_WORDS         = 3072,
  parameter int CHECK_WORDS       = 1024,
  parameter int LATENCY_WORDS     = 3,
  parameter int SETTLE_WORDS      = 256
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

  localparam logic signed [7:0] LIMIT      = 8'(ACCUMULATOR_LIMIT);
  localparam logic [15:0]       RUN_LAST   = 16'(RUN_WORDS);
  localparam logic [15:0]       CHECK_FROM = 16'(RUN_WORDS - CHECK_WORDS);
  localparam logic [15:0]       CHECK_LAST = 16'(CHECK_WORDS);
  localparam logic [11:0]       WAIT_WORDS = 12'(LATENCY_WORDS + SETTLE_WORDS);

  logic [1:0]        last_data;
  logic [17:0]       bits;
  logic signed [7:0] post_vote;
  logic signed [7:0] thr_vote;
  logic signed [7:0] post_sum;
  logic signed [7:0] thr_sum;
  logic [4:0]        post_next;
  logic [5:0]        thr_next;
  logic [7:0]        post_accumulator_next;
  logic [7:0]        thr_accumulator_next;
  logic [11:0]       wait_count;
  logic [15:0]       check_count;
  logic [4:0]        post_min;
  logic [4:0]        post_max;
  logic              take;
  logic              window_start;
  logic [4:0]        low;
  logic [4:0]        high;

  // Vote on the samples whose data bit is one
  // The post path's six cell poles spread the post tap's pulse over the first two post-cursors,
  // so the post vote takes only samples whose two earlier bits agree and cancels their sum;
  // cancelling the first alone overshoots the largest eye by several codes.
  always_comb begin
    bits      = {data_word, last_data};
    post_vote = '0;
    thr_vote  = '0;
    for (int k = 0; k < 4; k++)
      if (bits[4*k+2]) begin
        thr_vote = thr_vote + (err_word[k] ? 8'sd1 : -8'sd1);
        if (bits[4*k+1] == bits[4*k])
          post_vote = post_vote + ((err_word[k] == bits[4*k+1]) ? 8'sd1 : -8'sd1);
      end
  end

  // Step a code only after a net run of agreeing signs
  always_comb begin
    post_sum              = signed'(post_accumulator) + post_vote;
    thr_sum               = signed'(thr_accumulator) + thr_vote;
    post_next             = post_code;
    thr_next              = thr_code;
    post_accumulator_next = post_sum;
    thr_accumulator_next  = thr_sum;
    if (post_sum >= LIMIT) begin
      post_accumulator_next = '0;
      if (post_code != 5'd31)
        post_next = post_code + 5'd1;
    end else if (post_sum <= -LIMIT) begin
      post_accumulator_next = '0;
      if (post_code != 5'd0)
        post_next = post_code - 5'd1;
    end
    if (thr_sum >= LIMIT) begin
      thr_accumulator_next = '0;
      if (thr_code != 6'd63)
        thr_next = thr_code + 6'd1;
    end else if (thr_sum <= -LIMIT) begin
      thr_accumulator_next = '0;
      if (thr_code != 6'd0)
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
      last_data <= 2'b00;
    else
      last_data <= data_word[15:14];

  // Tap and threshold codes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      main_code        <= 5'd24;
      post_code        <= 5'd8;
      thr_code         <= 6'd16;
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
