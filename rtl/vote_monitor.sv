// Vote balance over a window of words
`timescale 1ns/1ps

module vote_monitor #(
  parameter int WINDOW_WORDS  = 1024,
  parameter int LATENCY_WORDS = 3,
  parameter int SETTLE_WORDS  = 256,
  parameter int BALANCE_SHIFT = 2,
  parameter int SIDED_SHIFT   = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        hold,
  input  logic [4:0]  early_count,
  input  logic [4:0]  late_count,
  input  logic        fine_low,
  input  logic        fine_high,
  output logic        result_toggle,
  output logic        balanced,
  output logic        steady,
  output logic        end_seen,
  output logic [15:0] early_total,
  output logic [15:0] late_total,
  output logic [11:0] sided_total
);

  localparam logic [11:0] WINDOW_LAST = 12'(WINDOW_WORDS - 1);
  localparam logic [11:0] WAIT_WORDS  = 12'(LATENCY_WORDS + SETTLE_WORDS);
  localparam logic [16:0] MIN_VOTES   = 17'(WINDOW_WORDS);
  localparam logic [11:0] SIDED_LIMIT = 12'(WINDOW_WORDS >> SIDED_SHIFT);

  logic [11:0] wait_count;
  logic [11:0] word_count;
  logic [15:0] early_sum;
  logic [15:0] late_sum;
  logic        end_flag;
  logic [15:0] early_next;
  logic [15:0] late_next;
  logic [16:0] total;
  logic [16:0] difference;
  logic        sided;
  logic [11:0] sided_sum;
  logic [11:0] sided_next;

  assign early_next = early_sum + {11'd0, early_count};
  assign late_next  = late_sum + {11'd0, late_count};

  // Mark a word whose votes of two or more all agree
  assign sided      = (early_count == '0 && late_count > 5'd1)
                   || (late_count == '0 && early_count > 5'd1);
  assign sided_next = sided_sum + {11'd0, sided};

  // Judge the balance of the finished window
  always_comb begin
    total      = {1'b0, early_next} + {1'b0, late_next};
    difference = early_next > late_next ? {1'b0, early_next - late_next}
                                        : {1'b0, late_next - early_next};
  end

  // A locked loop samples the edges on the transitions, so the votes of most words are mixed,
  // while a slipping loop spends most words away from the edges, where every vote of a word
  // agrees. Their balance alone cannot tell the two apart, because a slip sweeps both halves.

  // A window counts only words taken with the loop closed. Hold, or a loop not yet
  // running, clears it, and the next one starts after the latency and the settling count.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wait_count    <= '0;
      word_count    <= '0;
      early_sum     <= '0;
      late_sum      <= '0;
      sided_sum     <= '0;
      end_flag      <= 1'b0;
      result_toggle <= 1'b0;
      balanced      <= 1'b0;
      steady        <= 1'b0;
      sided_total   <= '0;
      end_seen      <= 1'b0;
      early_total   <= '0;
      late_total    <= '0;
    end else if (!enable || hold) begin
      wait_count <= '0;
      word_count <= '0;
      early_sum  <= '0;
      late_sum   <= '0;
      sided_sum  <= '0;
      end_flag   <= 1'b0;
    end else if (wait_count != WAIT_WORDS) begin
      wait_count <= wait_count + 12'd1;
    end else if (word_count == WINDOW_LAST) begin
      word_count    <= '0;
      early_sum     <= '0;
      late_sum      <= '0;
      sided_sum     <= '0;
      end_flag      <= 1'b0;
      early_total   <= early_next;
      late_total    <= late_next;
      sided_total   <= sided_next;
      balanced      <= total >= MIN_VOTES && difference <= (total >> BALANCE_SHIFT);
      steady        <= sided_next <= SIDED_LIMIT;
      end_seen      <= end_flag || fine_low || fine_high;
      result_toggle <= !result_toggle;
    end else begin
      word_count <= word_count + 12'd1;
      early_sum  <= early_next;
      late_sum   <= late_next;
      sided_sum  <= sided_next;
      end_flag   <= end_flag || fine_low || fine_high;
    end

endmodule
