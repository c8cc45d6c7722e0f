// Band search and fine correction
`timescale 1ns/1ps

module acquire #(
  parameter int COUNT_WIDTH      = 14,
  parameter int BAND_WINDOW      = 250,
  parameter int BAND_TARGET      = 250,
  parameter int FINE_WINDOW      = 2048,
  parameter int FINE_TARGET      = 2048,
  parameter int FINE_GAIN        = 44,
  parameter int CORRECTION_LIMIT = 5,
  parameter int SETTLE_CYCLES    = 64
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic [COUNT_WIDTH-1:0] gray_seen,
  input  logic                   code_busy,
  output logic                   code_send,
  output logic [3:0]             band_code,
  output logic [7:0]             fine_code,
  output logic                   done,
  output logic                   failed,
  output logic [COUNT_WIDTH-1:0] window_count,
  output logic [2:0]             step,
  output logic [1:0]             phase,
  output logic [2:0]             corrections
);

  // Acquisition steps
  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] APPLY   = 3'd1;
  localparam logic [2:0] DELIVER = 3'd2;
  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] COUNT   = 3'd4;
  localparam logic [2:0] JUDGE   = 3'd5;
  localparam logic [2:0] DECIDE  = 3'd6;
  localparam logic [2:0] FINISH  = 3'd7;

  // Search phases
  localparam logic [1:0] SEARCH  = 2'd0;
  localparam logic [1:0] LOWER   = 2'd1;
  localparam logic [1:0] UPPER   = 2'd2;
  localparam logic [1:0] CORRECT = 2'd3;

  localparam int ERROR_WIDTH  = COUNT_WIDTH + 2;
  localparam int TARGET_WIDTH = COUNT_WIDTH + 12;
  localparam int RATIO_WIDTH  = 12;

  localparam logic [11:0] BAND_LAST   = 12'(BAND_WINDOW - 1);
  localparam logic [11:0] FINE_LAST   = 12'(FINE_WINDOW - 1);
  localparam logic [11:0] SETTLE_LAST = 12'(SETTLE_CYCLES - 1);
  localparam logic [2:0]  LAST_CORRECTION = 3'(CORRECTION_LIMIT);
  localparam logic [COUNT_WIDTH-1:0]         BAND_GOAL = COUNT_WIDTH'(BAND_TARGET);
  localparam logic [COUNT_WIDTH-1:0]         FINE_GOAL = COUNT_WIDTH'(FINE_TARGET);
  localparam logic signed [TARGET_WIDTH-1:0] FINE_TOP  = TARGET_WIDTH'(255);
  localparam logic [7:0]  GAIN_DEFAULT = 8'(FINE_GAIN);
  localparam logic [7:0]  GAIN_LOW     = 8'(FINE_GAIN / 2);
  localparam logic [7:0]  GAIN_HIGH    = 8'(FINE_GAIN * 2);
  localparam logic [11:0] RATIO_LAST   = 12'(RATIO_WIDTH);
  localparam logic [COUNT_WIDTH-1:0] SLOPE_COUNTS = COUNT_WIDTH'(4);

  logic [COUNT_WIDTH-1:0] now;
  logic [COUNT_WIDTH-1:0] start;
  logic [COUNT_WIDTH-1:0] elapsed;
  logic [11:0]            timer;
  logic [1:0]             bit_index;
  logic [3:0]             band_kept;
  logic                   lower_valid;
  logic [COUNT_WIDTH-1:0] lower_count;
  logic [COUNT_WIDTH-1:0] upper_count;
  logic                   at_or_below;

  logic signed [ERROR_WIDTH-1:0]  lower_error;
  logic signed [ERROR_WIDTH-1:0]  upper_error;
  logic [ERROR_WIDTH-1:0]         lower_distance;
  logic [ERROR_WIDTH-1:0]         upper_distance;
  logic signed [ERROR_WIDTH-1:0]  fine_error;
  logic signed [TARGET_WIDTH-1:0] fine_product;
  logic signed [TARGET_WIDTH-1:0] fine_target;

  logic [7:0]             fine_previous;
  logic [COUNT_WIDTH-1:0] count_previous;
  logic [7:0]             gain;
  logic [7:0]             gain_next;
  logic                   count_small;
  logic                   fine_near;
  logic [7:0]             step_gain;
  logic                   slope_wrong;
  logic [RATIO_WIDTH-1:0] numerator;
  logic [COUNT_WIDTH-1:0] divisor;
  logic [COUNT_WIDTH-1:0] remainder;
  logic [COUNT_WIDTH:0]   remainder_shifted;
  logic [RATIO_WIDTH-1:0] quotient;
  logic [7:0]             quotient_low;
  logic [7:0]             fine_change;
  logic [COUNT_WIDTH-1:0] count_change;

  // Read the word clock count
  for (genvar i = 0; i < COUNT_WIDTH; i++) begin : gray_decode
    assign now[i] = ^(gray_seen >> i);
  end

  assign elapsed = now - start;

  // Compare counts with the targets
  always_comb begin
    at_or_below    = window_count <= BAND_GOAL;
    lower_error    = signed'({2'b00, BAND_GOAL}) - signed'({2'b00, lower_count});
    upper_error    = signed'({2'b00, BAND_GOAL}) - signed'({2'b00, upper_count});
    lower_distance = lower_error < 0 ? -lower_error : lower_error;
    upper_distance = upper_error < 0 ? -upper_error : upper_error;
    fine_error     = signed'({2'b00, FINE_GOAL}) - signed'({2'b00, window_count});
  end

  // Measure the slope between the last two correction windows
  assign fine_change  = fine_code > fine_previous ? fine_code - fine_previous
                                                  : fine_previous - fine_code;
  assign count_change = window_count > count_previous ? window_count - count_previous
                                                      : count_previous - window_count;
  assign quotient_low      = quotient[7:0];
  assign remainder_shifted = {remainder, numerator[RATIO_WIDTH-1]};

  // Take the default gain first, then the measured codes per count within a factor of two of
  // it. A count reads one high or low with the phase of the window, so a slope over fewer than
  // SLOPE_COUNTS counts, or of the wrong sign, keeps the last gain.
  always_comb
    if (corrections == 3'd1)
      gain_next = GAIN_DEFAULT;
    else if (count_small || slope_wrong)
      gain_next = gain;
    else if (quotient > RATIO_WIDTH'(GAIN_HIGH))
      gain_next = GAIN_HIGH;
    else if (quotient < RATIO_WIDTH'(GAIN_LOW))
      gain_next = GAIN_LOW;
    else
      gain_next = quotient_low;

  // Step the fine code by the gain, in sixteenths of a code per count, times the error. A count
  // one off can mean a ring less than one count away, so that error takes half the gain.
  assign fine_near    = fine_error == ERROR_WIDTH'(1) || fine_error == -ERROR_WIDTH'(1);
  assign step_gain    = fine_near ? gain_next >> 1 : gain_next;
  assign fine_product = TARGET_WIDTH'(fine_error) * signed'({{(TARGET_WIDTH-8){1'b0}}, step_gain});
  assign fine_target  = signed'({{(TARGET_WIDTH-8){1'b0}}, fine_code})
                      + ((fine_product + TARGET_WIDTH'(8)) >>> 4);

  assign code_send = step == APPLY && !code_busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step           <= IDLE;
      phase          <= SEARCH;
      band_code      <= 4'd0;
      fine_code      <= 8'd128;
      done           <= 1'b0;
      failed         <= 1'b0;
      window_count   <= '0;
      corrections    <= '0;
      start          <= '0;
      timer          <= '0;
      bit_index      <= '0;
      band_kept      <= '0;
      lower_valid    <= 1'b0;
      lower_count    <= '0;
      upper_count    <= '0;
      fine_previous  <= 8'd128;
      count_previous <= '0;
      gain           <= GAIN_DEFAULT;
      count_small    <= 1'b0;
      slope_wrong    <= 1'b0;
      numerator      <= '0;
      divisor        <= '0;
      remainder      <= '0;
      quotient       <= '0;
    end else if (!run) begin
      step   <= IDLE;
      done   <= 1'b0;
      failed <= 1'b0;
    end else begin
      case (step)
        // Start from the middle band at mid fine code
        IDLE: begin
          phase       <= SEARCH;
          band_code   <= 4'd8;
          fine_code   <= 8'd128;
          bit_index   <= 2'd3;
          band_kept   <= 4'd0;
          lower_valid <= 1'b0;
          corrections <= '0;
          gain        <= GAIN_DEFAULT;
          step        <= APPLY;
        end

        // Send the codes to the word clock domain
        APPLY:
          if (!code_busy)
            step <= DELIVER;

        DELIVER:
          if (!code_busy) begin
            timer <= '0;
            step  <= SETTLE;
          end

        // Let the ring settle at the new codes
        SETTLE:
          if (timer == SETTLE_LAST) begin
            timer <= '0;
            start <= now;
            step  <= COUNT;
          end else begin
            timer <= timer + 12'd1;
          end

        // Count one window
        COUNT:
          if (timer == (phase == CORRECT ? FINE_LAST : BAND_LAST)) begin
            window_count <= elapsed;
            step         <= JUDGE;
          end else begin
            timer <= timer + 12'd1;
          end

        JUDGE: begin
          step <= APPLY;
          case (phase)
            // Keep the trial bit while the ring runs at or below the target
            SEARCH: begin
              if (at_or_below) begin
                band_kept   <= band_code;
                lower_valid <= 1'b1;
                lower_count <= window_count;
              end else begin
                upper_count <= window_count;
              end

              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                band_code <= (at_or_below ? band_code : band_kept) | (4'd1 << (bit_index - 2'd1));
              end else if (at_or_below && band_code == 4'd15) begin
                phase <= CORRECT;
              end else if (at_or_below) begin
                phase     <= UPPER;
                band_code <= band_code + 4'd1;
              end else if (!lower_valid) begin
                phase     <= LOWER;
                band_code <= band_kept;
              end else begin
                step <= DECIDE;
              end
            end

            LOWER: begin
              lower_count <= window_count;
              step        <= DECIDE;
            end

            UPPER: begin
              upper_count <= window_count;
              step        <= DECIDE;
            end

            // Stop on the target count, or divide out the slope for the next step
            default: begin
              corrections    <= corrections + 3'd1;
              fine_previous  <= fine_code;
              count_previous <= window_count;
              numerator      <= {fine_change, 4'd0};
              divisor        <= count_change;
              remainder      <= '0;
              quotient       <= '0;
              count_small    <= count_change < SLOPE_COUNTS;
              slope_wrong    <= (fine_code > fine_previous) != (window_count > count_previous);
              timer          <= '0;
              // The last window may end one count off: a fine step near half a count can leave
              // no code whose windows read the target every time, and the loop pulls in from there
              if (window_count == FINE_GOAL) begin
                done <= 1'b1;
                step <= FINISH;
              end else if (corrections + 3'd1 >= LAST_CORRECTION) begin
                done   <= fine_near;
                failed <= !fine_near;
                step   <= FINISH;
              end else begin
                step <= DECIDE;
              end
            end
          endcase
        end

        // Keep the band whose count is nearer the target
        DECIDE:
          if (phase != CORRECT) begin
            phase <= CORRECT;
            step  <= APPLY;
            if (upper_distance < lower_distance) begin
              band_kept <= band_kept + 4'd1;
              band_code <= band_kept + 4'd1;
            end else begin
              band_code <= band_kept;
            end

          // Divide one quotient bit a cycle
          end else if (corrections != 3'd1 && timer != RATIO_LAST) begin
            timer     <= timer + 12'd1;
            numerator <= numerator << 1;
            if (remainder_shifted >= {1'b0, divisor}) begin
              remainder <= COUNT_WIDTH'(remainder_shifted - {1'b0, divisor});
              quotient  <= {quotient[RATIO_WIDTH-2:0], 1'b1};
            end else begin
              remainder <= remainder_shifted[COUNT_WIDTH-1:0];
              quotient  <= {quotient[RATIO_WIDTH-2:0], 1'b0};
            end

          // Step the fine code, and fail at either end
          end else begin
            gain <= gain_next;
            step <= APPLY;
            if (fine_target[TARGET_WIDTH-1]) begin
              fine_code <= 8'd0;
              failed    <= 1'b1;
              step      <= FINISH;
            end else if (fine_target > FINE_TOP) begin
              fine_code <= 8'd255;
              failed    <= 1'b1;
              step      <= FINISH;
            end else begin
              fine_code <= fine_target[7:0];
            end
          end

        default: ;
      endcase
    end

endmodule
