// ilitrace: phase detector decode (architecture, "Phase detector"; doc/design.md, "State samples").
// From eps, the two samples of the divider state, the counter captures cr/cf and the retimer path,
// it forms the CKV edge count at FREF, n = 4c + (n mod 4) (mod 32). The top forms R_V = n + 1 - eps.
//
// The Johnson /4 state (g1 g0) steps 00 01 11 10 (n mod 4 = gray2bin), switching d after each CKV
// rising edge. sa is taken at FREF, sb D later. With tau = (1 - eps) T and x = d - tau (2^-10 CKV
// periods):
//   window j, |x - 1024 j| < w/2 (the switch of edge n - j falls at FREF): sb is clean and holds the
//   state after edge n - j: n mod 4 = gray2bin(sb) + j;
//   elsewhere: n mod 4 = gray2bin(sa) + [x > 0] + [x > 1024] - [x < -1024].
// Windows -1 and 1 keep the decode right for any d in (w/2 - 1024, 2048 - w/2).
//
// c from the capture of the path that made this CKR, with u = n mod 4 + 1 - eps (CKV periods since
// the edge of state 0, = 2^-12 CK4 periods in units of 2^-10) and theta = u - th_r:
//   R: c = cr + 1 if theta < 0 (FREF after the wrap edge but before the R sampler's CK4 edge),
//      cr - 1 if theta >= 1 (the next wrap's CK4 edge came before its CKV edge, th_r < 0);
//   F: c = cf - 1 if theta >= th_f (the F sampler's edge came in the next CK4 period), cf + 1 if
//      theta < th_f - 1 (FREF before the F edge of the period before).
// The chosen sampler lies a quarter period from FREF (sel_fall), so only the fallback (R alone)
// meets the R path's second case.
// d, w, th_r and th_f are learned registers (il_hist32, il_edge_track). Combinational.
`timescale 1ns/1ps
module il_pd_decode (
  input  logic [9:0]         eps_q10,
  input  logic signed [11:0] d_q10,    // (w/2 - 1024, 2048 - w/2)
  input  logic [10:0]        w_q10,    // 0 .. 1024
  input  logic signed [12:0] th_r_q12, // R sampler's instant after the edge of state 0, [-2048, 2048)
  input  logic [11:0]        th_f_q12, // F sampler's instant after the R sampler's, 0 .. 4095
  input  logic [1:0]         sa,
  input  logic [1:0]         sb,
  input  logic [2:0]         cr,
  input  logic [2:0]         cf,
  input  logic               path,     // 1: this CKR came from the F sampler
  output logic [4:0]         n,
  output logic [1:0]         n_lo
);
  logic signed [13:0] x, x2;
  logic        wm1, w0, w1;
  logic [1:0]  ka, a_bin, b_bin;
  logic [3:0]  neg, over, hi, under;
  logic [2:0]  c;
  logic signed [14:0] th [4];

  assign a_bin = {sa[1], sa[1] ^ sa[0]};
  assign b_bin = {sb[1], sb[1] ^ sb[0]};
  assign x     = 14'(d_q10) - 14'sd1024 + 14'($signed({1'b0, eps_q10}));
  assign x2    = x <<< 1;

  always_comb begin
    wm1 = ((x2 + 14'sd2048) < $signed({3'b0, w_q10})) && ((x2 + 14'sd2048) > -$signed({3'b0, w_q10}));
    w0  = (x2 < $signed({3'b0, w_q10})) && (x2 > -$signed({3'b0, w_q10}));
    w1  = ((x2 - 14'sd2048) < $signed({3'b0, w_q10})) && ((x2 - 14'sd2048) > -$signed({3'b0, w_q10}));
    ka  = 2'(x > 0) + 2'(x > 14'sd1024) - 2'(x < -14'sd1024);
    for (int j = 0; j < 4; j++) begin
      th[j]  = 15'sd1024 * (j + 1) - 15'($signed({1'b0, eps_q10})) - 15'(th_r_q12);
      neg[j]   = th[j] < 0;
      over[j]  = th[j] >= 15'sd4096;
      hi[j]    = th[j] >= $signed({3'b0, th_f_q12});
      under[j] = th[j] < $signed({3'b0, th_f_q12}) - 15'sd4096;
    end

    if (wm1)     n_lo = b_bin - 2'd1;
    else if (w0) n_lo = b_bin;
    else if (w1) n_lo = b_bin + 2'd1;
    else         n_lo = a_bin + ka;

    if (path) c = cf - 3'(hi[n_lo])  + 3'(under[n_lo]);
    else      c = cr + 3'(neg[n_lo]) - 3'(over[n_lo]);
  end

  assign n = {c, n_lo};
endmodule
