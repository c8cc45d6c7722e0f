// Demux capture and word hand-over
`timescale 1ns/1ps

module capture (
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        clk125,
  input  logic        rst125_n,
  input  logic [7:0]  data_in,
  input  logic [7:0]  edge_in,
  input  logic [1:0]  err_in,
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic [3:0]  err_word
);

  logic       word_toggle;
  logic       toggle_seen;
  logic       toggle_previous;
  logic       pair_edge;
  logic [7:0] data_first;
  logic [7:0] edge_first;
  logic [1:0] err_first;
  logic [15:0] data_pair;
  logic [15:0] edge_pair;
  logic [3:0]  err_pair;

  // Mark every word clock
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n)
      word_toggle <= 1'b0;
    else
      word_toggle <= !word_toggle;

  synchroniser toggle_sync (
    .clk   (clk250),
    .rst_n (rst250_n),
    .d     (word_toggle),
    .q     (toggle_seen)
  );

  // Find the clk250 rise midway between clk125 rises
  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n)
      toggle_previous <= 1'b0;
    else
      toggle_previous <= toggle_seen;

  // The toggle moves just after a clk250 rise that clk125 shares, so the synchronised copy
  // differs from its previous value for exactly the clk250 period that ends midway between
  // two clk125 rises. The pair is closed on that edge and stays still for 4 ns either side
  // of the clk125 rise, whichever clk250 edge the divider started on.
  assign pair_edge = toggle_seen != toggle_previous;

  // Pair two captures, the earlier in the low half
  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) begin
      data_first <= '0;
      edge_first <= '0;
      err_first  <= '0;
      data_pair  <= '0;
      edge_pair  <= '0;
      err_pair   <= '0;
    end else if (pair_edge) begin
      data_pair <= {data_in, data_first};
      edge_pair <= {edge_in, edge_first};
      err_pair  <= {err_in, err_first};
    end else begin
      data_first <= data_in;
      edge_first <= edge_in;
      err_first  <= err_in;
    end

  // Take the word on clk125
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      data_word <= '0;
      edge_word <= '0;
      err_word  <= '0;
    end else begin
      data_word <= data_pair;
      edge_word <= edge_pair;
      err_word  <= err_pair;
    end

endmodule
