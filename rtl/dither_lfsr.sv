// Pseudo-random dither bit from a 23-bit maximal-length LFSR.
`timescale 1ns / 1ps

module dither_lfsr #(
    parameter logic [22:0] SEED = 23'h2B_5E1D  // any nonzero state
) (
    input  logic clk,
    input  logic rst_n,
    output logic dither
);

  logic [22:0] state;

  // x^23 + x^18 + 1, period 2^23 - 1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= SEED;
    else state <= {state[21:0], state[22] ^ state[17]};
  end

  assign dither = state[22];

endmodule
