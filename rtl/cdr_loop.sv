// Bang-bang loop on the fine code
`timescale 1ns/1ps

module cdr_loop #(
  parameter int FRACTION_BITS = 8,
  parameter int PULL_IN_BITS  = 4,
  parameter int GEAR_WORDS    = 256
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       enable,
  input  logic                       hold,
  input  logic                       coarse,
  input  logic signed [5:0]          vote_sum,

  input  logic                       band_load,
  input  logic [3:0]                 band_value,
  input  logic                       fine_load,
  input  logic [7:0]                 fine_value,
  input  logic                       fraction_load,
  input  logic [FRACTION_BITS-1:0]   fraction_value,

  output logic [3:0]                 band,
  output logic [7:0]                 fine,
  output logic [FRACTION_BITS-1:0]   fraction,
  output logic                       fine_low,
  output logic                       fine_high
);

  localparam int WIDTH = FRACTION_BITS + 8;
  localparam logic [WIDTH:0]   INTEGRATOR_TOP = {1'b0, {WIDTH{1'b1}}};
  localparam logic [3:0]       COARSE_SHIFT   = 4'(FRACTION_BITS - PULL_IN_BITS);
  localparam logic [7:0]       GEAR_LAST      = 8'(GEAR_WORDS - 1);

  logic              running;
  logic [WIDTH-1:0]  integrator;
  logic [WIDTH-1:0]  integrator_next;
  logic [WIDTH:0]    step;
  logic [3:0]        shift;
  logic [7:0]        gear_count;
  logic [WIDTH:0]    raised;
  logic [WIDTH-1:0]  highest;
  logic [WIDTH-1:0]  lowest;
  logic [8:0]        rounded;
  logic [9:0]        fine_sum;
  logic [7:0]        fine_next;

  assign running  = enable && !hold;
  assign fraction = integrator[FRACTION_BITS-1:0];

  // Step the integrator, coarsely while the loop pulls in, and stop it at either end
  assign step    = (WIDTH+1)'(1) << shift;
  assign raised  = {1'b0, integrator} + step;
  assign highest = raised > INTEGRATOR_TOP ? INTEGRATOR_TOP[WIDTH-1:0] : raised[WIDTH-1:0];
  assign lowest  = {1'b0, integrator} < step ? '0 : integrator - step[WIDTH-1:0];

  always_comb begin
    integrator_next = integrator;
    if (running && vote_sum > 0)
      integrator_next = highest;
    else if (running && vote_sum < 0)
      integrator_next = lowest;
  end

  // Round the integrator and add the proportional step
  assign rounded = {1'b0, integrator_next[WIDTH-1:FRACTION_BITS]}
                 + {8'd0, integrator_next[FRACTION_BITS-1]};

  always_comb
    if (running && vote_sum > 0)
      fine_sum = {1'b0, rounded} + 10'd1;
    else if (running && vote_sum < 0)
      fine_sum = {1'b0, rounded} - 10'd1;
    else
      fine_sum = {1'b0, rounded};

  // Clamp to the fine range
  assign fine_next = fine_sum[9] ? 8'd0 : fine_sum[8] ? 8'd255 : fine_sum[7:0];

  // Halve the integrator step every GEAR_WORDS words after the pull-in, because the coarse
  // step's hunting reaches about one code, close to the proportional step's reach.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shift      <= '0;
      gear_count <= '0;
    end else if (coarse) begin
      shift      <= COARSE_SHIFT;
      gear_count <= '0;
    end else if (running && shift != '0) begin
      gear_count <= gear_count + 8'd1;
      if (gear_count == GEAR_LAST)
        shift <= shift - 4'd1;
    end

  // Ring codes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band       <= 4'd0;
      fine       <= 8'd128;
      integrator <= {8'd128, {FRACTION_BITS{1'b0}}};
      fine_low   <= 1'b0;
      fine_high  <= 1'b0;
    end else begin
      if (band_load)
        band <= band_value;

      if (fine_load) begin
        integrator <= {fine_value, {FRACTION_BITS{1'b0}}};
        fine       <= fine_value;
      end else if (fraction_load) begin
        integrator <= {integrator[WIDTH-1:FRACTION_BITS], fraction_value};
      end else begin
        integrator <= integrator_next;
        fine       <= fine_next;
      end

      fine_low  <= rounded == 9'd0;
      fine_high <= rounded >= 9'd255;
    end

endmodule
