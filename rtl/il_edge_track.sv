// ilitrace: tracking of one learned edge (R14). The edge is where a binary observation changes along
// a circular phase; `delta` is the sample's phase less the edge, wrapped, in the edge's units, and
// `after` says on which side the observation is 1. A sample within WIN of the edge that contradicts
// the estimate is a step of 2^-FRAC units toward the sample (2^(FAST-FRAC) units with `fast`, while
// the phase still sweeps after learning): the estimate settles where contradictions from both sides
// balance, the 50 % point of the edge, or the middle of a region in which the observation is either
// at random. `dir` is this tracker's own step (+1, -1, 0); with `ext` the tracker takes `ext_step`
// steps instead (another tracker's `dir`: an edge that keeps its distance from another while it
// has no samples of its own). Loaded from the histogram's result after learning.
`timescale 1ns/1ps
module il_edge_track #(
  parameter int W     = 13,     // integer bits, signed
  parameter int FRAC  = 4,
  parameter int WIN   = 128,
  parameter int RESET = 0,
  parameter int FAST  = 0       // log2 of the step with `fast`, in 2^-FRAC units
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,
  input  logic signed [W-1:0] load_val,
  input  logic                en,
  input  logic                fast,
  input  logic signed [W-1:0] delta,
  input  logic                obs,
  input  logic                after,   // 1: obs is 1 beyond the edge (delta > 0)
  input  logic                ext,     // step by ext_step, not by this tracker's own observation
  input  logic signed [3:0]   ext_step,
  output logic signed [1:0]   dir,
  output logic signed [W-1:0] pos
);
  logic signed [W+FRAC-1:0] acc;
  logic near, up, down;
  logic signed [W+FRAC-1:0] n_step;

  assign near   = (delta < W'(WIN)) && (delta > -W'(WIN));
  assign up     = after ? (!obs && delta > 0) : (obs && delta > 0);
  assign down   = after ? (obs && delta < 0)  : (!obs && delta < 0);
  assign dir    = !(en && near) ? 2'sd0 : up ? 2'sd1 : down ? -2'sd1 : 2'sd0;
  assign n_step = ext ? (W+FRAC)'(ext_step) : (W+FRAC)'(dir);
  assign pos    = acc[W+FRAC-1:FRAC];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    acc <= (W+FRAC)'(RESET) <<< FRAC;
    else if (load) acc <= (W+FRAC)'(load_val) <<< FRAC;
    else           acc <= acc + (fast ? n_step <<< FAST : n_step);
endmodule
