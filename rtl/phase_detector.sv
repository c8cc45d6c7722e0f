// Alexander phase detector
`timescale 1ns/1ps

module phase_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       data_word,
  input  logic [15:0]       edge_word,
  output logic [4:0]        early_count,
  output logic [4:0]        late_count,
  output logic signed [5:0] vote_sum
);

  logic        last_data;
  logic        last_edge;
  logic [16:0] bits;
  logic [15:0] edges;
  logic [15:0] early;
  logic [15:0] late;
  logic [4:0]  early_total;
  logic [4:0]  late_total;

  assign bits  = {data_word, last_data};
  assign edges = {edge_word[14:0], last_edge};

  // Vote on each pair, the first one across the word boundary
  always_comb begin
    for (int n = 0; n < 16; n++) begin
      late[n]  = (bits[n] != bits[n+1]) && (edges[n] == bits[n+1]);
      early[n] = (bits[n] != bits[n+1]) && (edges[n] == bits[n]);
    end
  end

  // Count the votes
  always_comb begin
    early_total = '0;
    late_total  = '0;
    for (int n = 0; n < 16; n++) begin
      early_total = early_total + {4'd0, early[n]};
      late_total  = late_total + {4'd0, late[n]};
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data   <= 1'b0;
      last_edge   <= 1'b0;
      early_count <= '0;
      late_count  <= '0;
      vote_sum    <= '0;
    end else begin
      last_data   <= data_word[15];
      last_edge   <= edge_word[15];
      early_count <= early_total;
      late_count  <= late_total;
      vote_sum    <= {1'b0, late_total} - {1'b0, early_total};
    end

endmodule
