// ilitrace: tracking of one learned edge in lock (R14). The edge is where a binary observation
// changes along a circular phase; `delta` is the sample's phase less the edge, wrapped, in the
// edge's units, and `after` says on which side the observation is 1. A sample within WIN of the edge
// that contradicts the estimate moves it one step of 2^-FRAC units toward the sample: the estimate
// settles where contradictions from both sides balance, the 50 % point of the edge. Loaded from the
// histogram's result after learning.
`timescale 1ns/1ps
module il_edge_track #(
  parameter int W     = 13,     // integer bits, signed
  parameter int FRAC  = 4,
  parameter int WIN   = 128,
  parameter int RESET = 0
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,
  input  logic signed [W-1:0] load_val,
  input  logic                en,
  input  logic signed [W-1:0] delta,
  input  logic                obs,
  input  logic                after,   // 1: obs is 1 beyond the edge (delta > 0)
  output logic signed [W-1:0] pos
);
  logic signed [W+FRAC-1:0] acc;
  logic near, up, down;

  assign near = (delta < W'(WIN)) && (delta > -W'(WIN));
  assign up   = after ? (!obs && delta > 0) : (obs && delta > 0);
  assign down = after ? (obs && delta < 0)  : (!obs && delta < 0);
  assign pos  = acc[W+FRAC-1:FRAC];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  acc <= (W+FRAC)'(RESET) <<< FRAC;
    else if (load)               acc <= (W+FRAC)'(load_val) <<< FRAC;
    else if (en && near && up)   acc <= acc + 1'b1;
    else if (en && near && down) acc <= acc - 1'b1;
endmodule
