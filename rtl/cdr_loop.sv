// Bang-bang loop on the fine code
`timescale 1ns/1ps

module cdr_loop #(
  parameter int FRACTION_BITS = 8,
  parameter int PULL_IN_BITS  = 4,
  parameter int GEAR_WORDS    = 256,
  parameter int PROPORTIONAL  = 256
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       enable,
  input  logic                       hold,
  input  logic                       coarse,
  input  logic                       vote_up,
  input  logic                       vote_down,

  input  logic                       band_load,
  input  logic [3:0]                 band_value,
  input  logic                       fine_load,
  input  logic [7:0]                 fine_value,
  input  logic                       fraction_load,
  input  logic [FRACTION_BITS-1:0]   fraction_value,

  output logic [3:0]                 band,
  output logic [7:0]                 fine,
  output logic [FRACTION_BITS-1:0]   fraction,
  output logic [FRACTION_BITS-1:0]   residue,
  output logic                       fine_low,
  output logic                       fine_high
);

  localparam int WIDTH = FRACTION_BITS + 8;
  localparam int SUM_WIDTH = WIDTH + 2;
  localparam logic [WIDTH:0]           INTEGRATOR_TOP = {1'b0, {WIDTH{1'b1}}};
  localparam logic [3:0]               COARSE_SHIFT   = 4'(FRACTION_BITS - PULL_IN_BITS);
  localparam logic [7:0]               GEAR_LAST      = 8'(GEAR_WORDS - 1);
  localparam logic [SUM_WIDTH-1:0]     KICK           = SUM_WIDTH'(PROPORTIONAL);
  localparam logic [FRACTION_BITS-1:0] RESIDUE_HALF   = {1'b1, {(FRACTION_BITS-1){1'b0}}};

  logic                     running;
  logic                     up;
  logic                     down;
  logic [WIDTH-1:0]         integrator;
  logic [WIDTH:0]           step;
  logic [3:0]               shift;
  logic [7:0]               gear_count;
  logic [WIDTH:0]           raised;
  logic [WIDTH-1:0]         highest;
  logic [WIDTH-1:0]         lowest;
  logic [SUM_WIDTH-1:0]     base;
  logic [SUM_WIDTH-1:0]     reach;
  logic [SUM_WIDTH-1:0]     sum_up;
  logic [SUM_WIDTH-1:0]     sum_hold;
  logic [SUM_WIDTH-1:0]     sum_down;
  logic [7:0]               fine_up;
  logic [7:0]               fine_hold;
  logic [7:0]               fine_down;
  logic [8:0]               rounded;

  assign running  = enable && !hold;
  assign up       = running && vote_up;
  assign down     = running && vote_down;
  assign fraction = integrator[FRACTION_BITS-1:0];

  // Step the integrator, coarsely while the loop pulls in, and stop it at either end
  assign step    = (WIDTH+1)'(1) << shift;
  assign raised  = {1'b0, integrator} + step;
  assign highest = raised > INTEGRATOR_TOP ? INTEGRATOR_TOP[WIDTH-1:0] : raised[WIDTH-1:0];
  assign lowest  = {1'b0, integrator} < step ? '0 : integrator - step[WIDTH-1:0];

  // Add the integrator step and the proportional step to the integrator and its residue. The
  // sums leave out the integrator's stops, which only matter where the code is clamped anyway.
  assign base     = SUM_WIDTH'(integrator) + SUM_WIDTH'(residue);
  assign reach    = SUM_WIDTH'(step) + KICK;
  assign sum_up   = base + reach;
  assign sum_hold = base;
  assign sum_down = base - reach;

  // Quantise each sum to a code, held within the fine range
  function automatic logic [7:0] clamped(input logic [SUM_WIDTH-1:0] sum);
    if (sum[SUM_WIDTH-1])
      clamped = 8'd0;
    else if (sum[SUM_WIDTH-2])
      clamped = 8'd255;
    else
      clamped = sum[WIDTH-1:FRACTION_BITS];
  endfunction

  assign fine_up   = clamped(sum_up);
  assign fine_hold = clamped(sum_hold);
  assign fine_down = clamped(sum_down);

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

  // Ring codes. The residue carries the fraction that the last code left out, so the fine
  // code's mean over the words is the integrator plus the proportional steps (first-order
  // delta-sigma). It restarts at a half after a load, so that a code that stays put rounds
  // to itself and the first vote moves the code on its own word.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band       <= 4'd0;
      fine       <= 8'd128;
      integrator <= {8'd128, {FRACTION_BITS{1'b0}}};
      residue    <= RESIDUE_HALF;
    end else begin
      if (band_load)
        band <= band_value;

      if (fine_load) begin
        integrator <= {fine_value, {FRACTION_BITS{1'b0}}};
        fine       <= fine_value;
        residue    <= RESIDUE_HALF;
      end else if (fraction_load) begin
        integrator <= {integrator[WIDTH-1:FRACTION_BITS], fraction_value};
      end else if (up) begin
        integrator <= highest;
        fine       <= fine_up;
        residue    <= sum_up[FRACTION_BITS-1:0];
      end else if (down) begin
        integrator <= lowest;
        fine       <= fine_down;
        residue    <= sum_down[FRACTION_BITS-1:0];
      end else begin
        fine       <= fine_hold;
        residue    <= sum_hold[FRACTION_BITS-1:0];
      end
    end

  // Flag the rounded integrator at either end of the fine range
  assign rounded = {1'b0, integrator[WIDTH-1:FRACTION_BITS]} + {8'd0, integrator[FRACTION_BITS-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine_low  <= 1'b0;
      fine_high <= 1'b0;
    end else begin
      fine_low  <= rounded == 9'd0;
      fine_high <= rounded >= 9'd255;
    end

endmodule
