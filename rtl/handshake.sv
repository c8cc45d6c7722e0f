// Toggle handshake for a multi-bit value
`timescale 1ns/1ps

module handshake #(
  parameter int WIDTH = 8
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] source_data,
  output logic             busy,

  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data,
  output logic             target_valid
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             request_seen;
  logic             acknowledge;
  logic             acknowledge_seen;

  assign busy = request != acknowledge_seen;

  // Launch a value
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      held    <= '0;
      request <= 1'b0;
    end else if (send && !busy) begin
      held    <= source_data;
      request <= !request;
    end

  synchroniser request_sync (
    .clk   (target_clk),
    .rst_n (target_rst_n),
    .d     (request),
    .q     (request_seen)
  );

  // Take the value once the request has settled
  always_ff @(posedge target_clk or negedge target_rst_n)
    if (!target_rst_n) begin
      target_data  <= '0;
      target_valid <= 1'b0;
      acknowledge  <= 1'b0;
    end else begin
      target_valid <= request_seen != acknowledge;
      if (request_seen != acknowledge) begin
        target_data <= held;
        acknowledge <= request_seen;
      end
    end

  synchroniser acknowledge_sync (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_seen)
  );

endmodule
