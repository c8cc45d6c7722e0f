// Bit counting
`timescale 1ns/1ps

package bit_count;

  // Count the ones of a word with adder-tree masks
  function automatic logic [4:0] ones(input logic [15:0] value);
    logic [15:0] pairs;
    logic [15:0] nibbles;
    logic [15:0] bytes;
    pairs   = (value & 16'h5555) + ((value >> 1) & 16'h5555);
    nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    bytes   = (nibbles & 16'h0F0F) + ((nibbles >> 4) & 16'h0F0F);
    return 5'(bytes[7:0]) + 5'(bytes[15:8]);
  endfunction

endpackage
