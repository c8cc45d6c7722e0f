// PRBS7 checker
`timescale 1ns/1ps

module prbs_checker #(
  parameter int SYNC_WORDS  = 4,
  parameter int LOSS_WORDS  = 4,
  parameter int LOSS_ERRORS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data_word,
  input  logic        errors_load,
  input  logic [15:0] errors_value,
  output logic        sync,
  output logic [15:0] errors
);

  localparam logic [3:0] SYNC_LAST      = 4'(SYNC_WORDS - 1);
  localparam logic [3:0] LOSS_LAST      = 4'(LOSS_WORDS - 1);
  localparam logic [4:0] LOSS_THRESHOLD = 5'(LOSS_ERRORS);

  logic [6:0]  history;
  logic [22:0] received;
  logic [15:0] generated;
  logic [15:0] predict_miss;
  logic [15:0] generate_miss;
  logic [4:0]  miss_count;
  logic [16:0] errors_sum;
  logic [3:0]  clean_count;
  logic [3:0]  bad_count;

  logic [5:0]  first_steps;
  logic [5:0]  middle_steps;
  logic [3:0]  last_steps;

  // Run the generator for one word from its last seven bits, six bits at a time
  assign first_steps  = history[6:1] ^ history[5:0];
  assign middle_steps = first_steps ^ {first_steps[4:0], history[6]};
  assign last_steps   = middle_steps[3:0] ^ {middle_steps[2:0], first_steps[5]};
  assign generated    = {last_steps, middle_steps, first_steps};

  // Predict each bit from the received bits and from the local generator
  assign received      = {data_word, history};
  assign predict_miss  = received[22:7] ^ received[16:1] ^ received[15:0];
  assign generate_miss = data_word ^ generated;

  // Count the bit errors of the word
  assign miss_count = bit_count::ones(generate_miss);
  assign errors_sum = {1'b0, errors} + {12'd0, miss_count};

  // Run self-synchronised until the word stream is clean, then check it against the
  // free-running generator so that each bit error counts once.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      sync        <= 1'b0;
      errors      <= '0;
      clean_count <= '0;
      bad_count   <= '0;
    end else if (!sync) begin
      history   <= data_word[15:9];
      bad_count <= '0;
      if (errors_load)
        errors <= errors_value;
      if (predict_miss != '0 || data_word == '0) begin
        clean_count <= '0;
      end else if (clean_count == SYNC_LAST) begin
        clean_count <= '0;
        sync        <= 1'b1;
        if (!errors_load)
          errors <= '0;
      end else begin
        clean_count <= clean_count + 4'd1;
      end
    end else begin
      history <= generated[15:9];
      if (errors_load)
        errors <= errors_value;
      else if (errors_sum[16])
        errors <= 16'hFFFF;
      else
        errors <= errors_sum[15:0];

      if (miss_count < LOSS_THRESHOLD) begin
        bad_count <= '0;
      end else if (bad_count == LOSS_LAST) begin
        bad_count <= '0;
        sync      <= 1'b0;
      end else begin
        bad_count <= bad_count + 4'd1;
      end
    end

endmodule
