// Alexander phase detector
`timescale 1ns/1ps

module phase_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       data_word,
  input  logic [15:0]       edge_word,
  output logic [4:0]        early_count,
  output logic [4:0]        late_count,
  output logic              vote_up,
  output logic              vote_down
);

  logic        last_data;
  logic        last_edge;
  logic [15:0] earlier;
  logic [15:0] later;
  logic [15:0] edges;
  logic [15:0] changed;
  logic [15:0] early;
  logic [15:0] late;
  logic [4:0]  early_total;
  logic [4:0]  late_total;

  // Line up each pair with its edge, the first one across the word boundary
  assign earlier = {data_word[14:0], last_data};
  assign later   = data_word;
  assign edges   = {edge_word[14:0], last_edge};
  assign changed = earlier ^ later;

  // Vote on each pair whose bits differ
  assign late  = changed & ~(edges ^ later);
  assign early = changed & ~(edges ^ earlier);

  assign early_total = bit_count::ones(early);
  assign late_total  = bit_count::ones(late);

  // Give the loop the word's vote on the same word clock that takes the word
  assign vote_up   = late_total > early_total;
  assign vote_down = early_total > late_total;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data   <= 1'b0;
      last_edge   <= 1'b0;
      early_count <= '0;
      late_count  <= '0;
    end else begin
      last_data   <= data_word[15];
      last_edge   <= edge_word[15];
      early_count <= early_total;
      late_count  <= late_total;
    end

endmodule
