// ilitrace: TDC decode. q[i] is the level of CKV/2 seen at FREF + offset + i*step; CKV/2 toggles once
// for every CKV rising edge, so each transition of q, of either polarity, marks one. The first
// transition, at index k (q[k-1] != q[k], k >= 1), puts that edge between k-1 and k steps after the
// line's start:
//   eps(k, rise) = (k - 1/2) * g
//   eps(k, fall) = (k - 1/2) * g + rf
// with g = step/T_CKV and rf the falling transitions' offset, both learned (il_tdc_learn) and held
// in registers by the top. The top bin, whose lower edge lies below one period and its upper edge
// past it, reads the middle of its lower edge and the period instead of its centre (doc/failures.md,
// "Logic: the top TDC bin reads past one period"):
//   eps = min((k - 1/2) g + rf [fall], ((k - 1) g + rf [fall] + 1) / 2)  if (k - 1) g + rf [fall] < 1
// (the second term is the smaller exactly when the bin's upper edge lies past one period).
// A falling edge before its samplers start is not seen, and the first transition then belongs to
// the next edge: eps is taken mod 1. Such a first transition lies wholly past one period (a rising
// one up to rf + 1 past it), and keeps its centre.
// The second transition (k2) is the next CKV edge, one period later, and feeds the normalisation:
// k2 - k1 = P - RF after a rising first transition, P + RF after a falling one (P = 1/g and RF =
// rf/g in steps).
// The lowest transitions are isolated by log-depth prefix ORs; k, k2 and the polarity are
// OR-reductions of the one-hot vectors. Combinational; its input is the registered code (R5).
`timescale 1ns/1ps
module il_tdc_decode #(
  parameter int N = 46
) (
  input  logic [N-1:0] q,
  input  logic [13:0]  g_q16,     // step / T_CKV, 2^-16
  input  logic [9:0]   rf_q10,    // falling transitions' offset, 2^-10 CKV periods
  output logic [5:0]   k,         // first transition, 1 .. N-1 (0: none)
  output logic         fall,      // the first transition is a falling one
  output logic [5:0]   k2,        // second transition (0: none)
  output logic [9:0]   eps_q10,   // eps in [0, 1)
  output logic         hit,       // a transition was found
  output logic         hit2       // a second one too
);
  logic [N-1:0] t, p, one, t2, p2, two;
  logic [20:0]  e_q16, l_q16;
  logic [12:0]  ec_q10, el_q10, lo_q10, rfa_q10;

  function automatic logic [N-1:0] prefix_or(input logic [N-1:0] x);
    logic [N-1:0] y;
    y = x;
    y = y | (y << 1);
    y = y | (y << 2);
    y = y | (y << 4);
    y = y | (y << 8);
    y = y | (y << 16);
    y = y | (y << 32);
    return y;
  endfunction

  always_comb begin
    t = '0;
    for (int i = 1; i < N; i++) t[i] = q[i-1] ^ q[i];
    p   = prefix_or(t);
    one = t & ~(p << 1);
    t2  = t & ~one;
    p2  = prefix_or(t2);
    two = t2 & ~(p2 << 1);
    hit  = |t;
    hit2 = |t2;
    fall = |(one & ~q);
    k  = '0;
    k2 = '0;
    for (int i = 1; i < N; i++) begin
      k  = k  | ({6{one[i]}} & 6'(i));
      k2 = k2 | ({6{two[i]}} & 6'(i));
    end
  end

  // the bin's centre (2k - 1) g / 2 and the middle of its lower edge (k - 1) g and one period, both
  // rounded to 2^-10, plus rf for a falling edge; for a bin whose lower edge lies below one period
  // the smaller of the two, else the centre; mod 1 (46 steps of g <= 1/8 stay below 6 periods: 13
  // bits hold them).
  assign e_q16   = 21'({k, 1'b0} - 7'd1) * 21'(g_q16) + 21'd64;
  assign l_q16   = 21'({k, 1'b0} - 7'd2) * 21'(g_q16) + 21'd64;
  assign rfa_q10 = fall ? {3'b0, rf_q10} : 13'd0;
  assign ec_q10  = 13'(e_q16 >> 7) + rfa_q10;
  assign lo_q10  = 13'(l_q16 >> 7) + rfa_q10;
  assign el_q10  = (lo_q10 + 13'd1025) >> 1;
  assign eps_q10 = hit ? 10'(((lo_q10 < 13'd1024) && (el_q10 < ec_q10)) ? el_q10 : ec_q10) : 10'd0;
endmodule
