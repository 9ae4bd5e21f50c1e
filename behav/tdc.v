// Behavioural vernier TDC (spice/tdc.spice): a divide-by-2 of CKV_T runs down the fast line, so q[i]
// is the level of CKV/2 at stage i, i = 0 .. N-1, and every transition of q marks one CKV_T rising
// edge. A CKV_T rising edge at te whose CKV/2 transition rises is seen by stage i when
// FREF + t_off + i * step is past te; one whose transition falls, with t_off_fall in place of t_off.
// The front samples the divider's state (g1 g0) twice: sa t_sa after FREF and sb D = t_d later (both
// set once sb's instant has passed). The code appears t_valid after FREF and holds until the next
// one (no reset); sa and sb hold likewise.
// step, t_off, t_off_fall, t_sa and t_d are fitted at the corner. CKV_T's rising edges are kept with
// their times, so the levels are read exactly at the stage times, not on a simulator's grid.
`timescale 1ps/1fs
module bh_tdc #(
  parameter integer N          = 46,
  parameter real    step       = 11.0,    // vernier step (slow-line less fast-line stage delay)
  parameter real    t_off      = 0.0,     // FREF -> stage 0's instant in CKV_T's time, rising CKV/2
  parameter real    t_off_fall = 0.0,     // the same for falling CKV/2 transitions
  parameter real    t_sa       = 30.0,    // FREF -> sa's sampling instant
  parameter real    t_d        = 125.0,   // D: sa's sampling instant -> sb's
  parameter real    t_valid    = 1500.0   // FREF -> code valid
) (
  input  wire         fref, input wire ckv_t, input wire [1:0] g,
  output reg  [N-1:0] q, output reg [1:0] sa, output reg [1:0] sb
);
  localparam integer NE = 32;            // CKV_T rising edges kept: > t_valid / CKV period
  real    te [0:NE-1];                   // edge times
  reg     lv [0:NE-1];                   // CKV/2 after each edge
  reg     half;                          // CKV/2
  integer wp, k, i, j;
  real    tf;
  reg     v;
  initial begin
    q = {N{1'b0}}; sa = 2'd0; sb = 2'd0; wp = 0; half = 1'b0;
    for (k = 0; k < NE; k = k + 1) begin te[k] = -1.0e18; lv[k] = 1'b0; end
  end
  always @(posedge ckv_t) begin
    half = !half;
    te[wp] = $realtime; lv[wp] = half; wp = (wp + 1) % NE;
  end
  // the state samples: g's changes are kept with their times, and sa and sb read g as it was at
  // FREF + t_sa and FREF + t_sa + t_d, once the later of the two has passed (t_sa may be negative:
  // measured at fref_buf's output, sa decides a few ps before its mid-swing crossing)
  localparam integer NG = 8;             // changes of g kept: > (t_sa + t_d) / (CKV period / 2)
  real    tg [0:NG-1];
  reg [1:0] vg [0:NG-1];
  integer gp, kg;
  real    ts;
  initial begin
    gp = 0;
    for (kg = 0; kg < NG; kg = kg + 1) begin tg[kg] = -1.0e18; vg[kg] = 2'd0; end
  end
  always @(g) begin tg[gp] = $realtime; vg[gp] = g; gp = (gp + 1) % NG; end
  function [1:0] g_at(input real t);
    integer m, n;
    begin
      g_at = vg[(gp - 1 + NG) % NG];
      for (m = 1; m <= NG; m = m + 1) begin
        n = (gp - m + NG) % NG;
        if (tg[n] <= t) begin g_at = vg[n]; m = NG + 1; end
      end
    end
  endfunction
  always @(posedge fref) begin
    ts = $realtime;
    #((t_sa + t_d > 0.0) ? t_sa + t_d : 0.0);
    sa = g_at(ts + t_sa);
    sb = g_at(ts + t_sa + t_d);
  end
  always @(posedge fref) begin
    tf = $realtime;
    #(t_valid);
    for (i = 0; i < N; i = i + 1) begin
      v = 1'b0;
      // the latest edge that stage i has seen sets the level (edges are stored in time order)
      for (j = 1; j <= NE; j = j + 1) begin
        k = (wp - j + NE) % NE;
        if (te[k] <= tf + (lv[k] ? t_off : t_off_fall) + i * step) begin v = lv[k]; j = NE + 1; end
      end
      q[i] = v;
    end
  end
endmodule
