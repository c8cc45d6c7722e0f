// Calibration sequencer
`timescale 1ns/1ps

module sequencer #(
  parameter int ACQUIRE_TIMEOUT = 25000,
  parameter int LOCK_TIMEOUT    = 18750,
  parameter int ADAPT_TIMEOUT   = 12500,
  parameter int MISS_LIMIT      = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        acquire_done,
  input  logic        acquire_failed,
  input  logic        window_toggle,
  input  logic        window_balanced,
  input  logic        window_steady,
  input  logic        window_end_seen,
  input  logic        adapt_done,

  input  logic        state_load,
  input  logic        timer_load,
  input  logic [15:0] load_value,

  output logic [2:0]  state,
  output logic [2:0]  fail_step,
  output logic        locked,
  output logic [2:0]  held_state,
  output logic        resume_mission,
  output logic [15:0] timer,
  output logic [1:0]  misses,
  output logic        acquire_run,
  output logic        loop_enable,
  output logic        pull_in,
  output logic        adapt_enable
);

  // Sequencer states
  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] LOCK    = 3'd2;
  localparam logic [2:0] ADAPT   = 3'd3;
  localparam logic [2:0] MISSION = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;
  localparam logic [2:0] HOLD    = 3'd6;

  localparam logic [15:0] ACQUIRE_LAST = 16'(ACQUIRE_TIMEOUT);
  localparam logic [15:0] LOCK_LAST    = 16'(LOCK_TIMEOUT);
  localparam logic [15:0] ADAPT_LAST   = 16'(ADAPT_TIMEOUT);
  localparam logic [1:0]  MISS_LAST    = 2'(MISS_LIMIT - 1);

  logic       window_previous;
  logic       window_new;
  logic       window_pass;
  logic       acquire_retry;
  logic [2:0] active;

  assign window_new  = window_toggle != window_previous;
  assign window_pass = window_balanced && window_steady && !window_end_seen;

  // Drive the steps from the state, or from the stored state during hold
  assign active       = state == HOLD ? held_state : state;
  assign acquire_run  = state == ACQUIRE && !acquire_retry;
  assign loop_enable  = active == LOCK || active == ADAPT || active == MISSION;
  assign pull_in      = active == LOCK;
  assign adapt_enable = active == ADAPT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      window_previous <= 1'b0;
    else
      window_previous <= window_toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      fail_step      <= RESET;
      locked         <= 1'b0;
      held_state     <= RESET;
      resume_mission <= 1'b0;
      timer          <= '0;
      misses         <= '0;
      acquire_retry  <= 1'b0;
    end else if (state_load) begin
      state          <= load_value[2:0];
      fail_step      <= load_value[6:4];
      locked         <= load_value[8];
      held_state     <= load_value[14:12];
      resume_mission <= load_value[15];
      misses         <= '0;
      acquire_retry  <= 1'b0;
    end else if (timer_load) begin
      timer <= load_value;
    end else begin
      acquire_retry <= 1'b0;
      case (state)
        RESET: begin
          state <= ACQUIRE;
          timer <= '0;
        end

        // Repeat the acquisition until it succeeds or times out
        ACQUIRE:
          if (hold) begin
            held_state <= ACQUIRE;
            state      <= HOLD;
          end else if (acquire_done) begin
            state          <= LOCK;
            locked         <= 1'b0;
            resume_mission <= 1'b0;
            timer          <= '0;
          end else if (timer == ACQUIRE_LAST) begin
            state     <= FAIL;
            fail_step <= ACQUIRE;
          end else begin
            acquire_retry <= acquire_failed && !acquire_retry;
            timer         <= timer + 16'd1;
          end

        // Wait for a balanced window with the fine code off its ends
        LOCK:
          if (hold) begin
            held_state <= LOCK;
            state      <= HOLD;
          end else if (window_new && window_pass) begin
            locked <= 1'b1;
            state  <= resume_mission ? MISSION : ADAPT;
            timer  <= '0;
            misses <= '0;
          end else if (timer == LOCK_LAST) begin
            state     <= FAIL;
            fail_step <= LOCK;
          end else begin
            timer <= timer + 16'd1;
          end

        ADAPT:
          if (hold) begin
            held_state <= ADAPT;
            state      <= HOLD;
          end else if (adapt_done) begin
            state  <= MISSION;
            timer  <= '0;
            misses <= '0;
          end else if (timer == ADAPT_LAST) begin
            state     <= FAIL;
            fail_step <= ADAPT;
          end else begin
            timer <= timer + 16'd1;
          end

        // Watch the votes and the fine ends, and acquire again on lost lock
        MISSION:
          if (hold) begin
            held_state <= MISSION;
            state      <= HOLD;
          end else if (window_new && window_pass) begin
            misses <= '0;
          end else if (window_new && misses == MISS_LAST) begin
            state  <= ACQUIRE;
            locked <= 1'b0;
            timer  <= '0;
            misses <= '0;
          end else if (window_new) begin
            misses <= misses + 2'd1;
          end

        // Resume the stored state, or check lock again before mission
        HOLD:
          if (!hold) begin
            if (held_state == MISSION) begin
              state          <= LOCK;
              locked         <= 1'b0;
              resume_mission <= 1'b1;
              timer          <= '0;
            end else begin
              state <= held_state;
            end
          end

        FAIL:
          locked <= 1'b0;

        default:
          state <= RESET;
      endcase
    end

endmodule
