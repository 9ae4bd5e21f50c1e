// ilitrace: phase detector decode (architecture, "Phase detector"; doc/design.md, "State samples").
// From eps, the two samples of the divider state, the counter captures cr/cf and the retimer path,
// it forms the CKV edge count at FREF, n = 4c + (n mod 4) (mod 32). The top forms R_V = n + 1 - eps.
//
// The Johnson /4 state (g1 g0) steps 00 01 11 10 (n mod 4 = gray2bin). Edges 1 and 2 raise a bit,
// 3 and 0 lower one, and the state samplers see the two kinds of switch at different instants
// (doc/failures.md, "Logic: the learned state window against the samplers' skew"): sa sees the
// switch of a rising-bit edge d_r after its CKV rising edge and of a falling-bit edge d_f after it;
// sb, taken D later, at e2_r = d_r - D and e2_f = d_f - D. A reading names the two switches around
// it: sa = s has seen the switch of edge s (kind K(s)) and not that of edge s + 1 (kind K(s + 1));
// K(s) is rising for s = 1, 2, i.e. g0 = 1, and K(s + 1) is rising for s = 0, 1, i.e. g1 = 0.
// With tau = (1 - eps) T, in 2^-10 CKV periods:
//   sa: n mod 4 = gray2bin(sa) + [x > 0] + [x > 1024] - [x < -1024], x = d_K(sa+1) - tau
//       (x > 0: edge n's switch, as sa sees it, still to come);
//   sb: the same with sb and x = e2_K(sb+1) - tau.
// Each is right when its sampler read away from both of its switches. The decode takes the sampler
// whose reading lies farther from its nearer switch (circular distance mod one period); a reading
// between d_K(s) and a later d_K(s+1) (FREF after the switch of edge s and before the CKV edge
// s + 1 plus its switch, which both fit) has no margin. No window width is needed, and with d_r = d_f
// it is the contract's decode with the window reaching half way from sa's switch to sb's.
//
// c from the capture of the path that made this CKR, with u = n mod 4 + 1 - eps (CKV periods since
// the edge of state 0, = 2^-12 CK4 periods in units of 2^-10) and theta = u - th_r:
//   R: c = cr + 1 if theta < 0 (FREF after the wrap edge but before the R sampler's CK4 edge),
//      cr - 1 if theta >= 1 (the next wrap's CK4 edge came before its CKV edge, th_r < 0);
//   F: c = cf - 1 if theta >= th_f (the F sampler's edge came in the next CK4 period), cf + 1 if
//      theta < th_f - 1 (FREF before the F edge of the period before).
// The chosen sampler lies a quarter period from FREF (sel_fall), so only the fallback (R alone)
// meets the R path's second case.
// d_r, d_f, e2_r, e2_f, th_r and th_f are learned registers (il_hist32, il_edge_track).
// Combinational.
`timescale 1ns/1ps
module il_pd_decode (
  input  logic [9:0]         eps_q10,
  input  logic signed [12:0] d_r_q10,  // sa's switch after a rising-bit edge, (-1024, 2048)
  input  logic signed [12:0] d_f_q10,  // after a falling-bit edge
  input  logic signed [12:0] e2_r_q10, // sb's switches, d - D
  input  logic signed [12:0] e2_f_q10,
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
  logic signed [13:0] tau, a_lo, a_hi, b_lo, b_hi, xa, xb;
  logic [1:0]  a_bin, b_bin, na, nb;
  logic [9:0]  ma, mb;
  logic [3:0]  neg, over, hi, under;
  logic [2:0]  c;
  logic signed [14:0] th [4];

  // ka: the switches between the sample and edge n, from x = d - tau in (-2048, 2048)
  function automatic logic [1:0] ka(input logic signed [13:0] x);
    return 2'(x > 0) + 2'(x > 14'sd1024) - 2'(x < -14'sd1024);
  endfunction

  // circular distance from tau to the sampler's nearer switch, 0 .. 512; 0 between lo and a later hi
  function automatic logic [9:0] margin(input logic signed [13:0] t, input logic signed [13:0] lo,
                                        input logic signed [13:0] h);
    logic [9:0] dlo, dhi, sep;
    logic [9:0] flo, fhi;
    dlo = 10'(t - lo);
    dhi = 10'(h - t);
    sep = 10'(h - lo);
    flo = dlo[9] ? 10'd0 - dlo : dlo;
    fhi = dhi[9] ? 10'd0 - dhi : dhi;
    if (!sep[9] && dlo < sep) return 10'd0;
    return (flo < fhi) ? flo : fhi;
  endfunction

  assign a_bin = {sa[1], sa[1] ^ sa[0]};
  assign b_bin = {sb[1], sb[1] ^ sb[0]};
  assign tau   = 14'sd1024 - 14'($signed({1'b0, eps_q10}));
  assign a_lo  = sa[0]  ? 14'(d_r_q10)  : 14'(d_f_q10);
  assign a_hi  = !sa[1] ? 14'(d_r_q10)  : 14'(d_f_q10);
  assign b_lo  = sb[0]  ? 14'(e2_r_q10) : 14'(e2_f_q10);
  assign b_hi  = !sb[1] ? 14'(e2_r_q10) : 14'(e2_f_q10);
  assign xa    = a_hi - tau;
  assign xb    = b_hi - tau;
  assign na    = a_bin + ka(xa);
  assign nb    = b_bin + ka(xb);
  assign ma    = margin(tau, a_lo, a_hi);
  assign mb    = margin(tau, b_lo, b_hi);

  always_comb begin
    for (int j = 0; j < 4; j++) begin
      th[j]  = 15'sd1024 * (j + 1) - 15'($signed({1'b0, eps_q10})) - 15'(th_r_q12);
      neg[j]   = th[j] < 0;
      over[j]  = th[j] >= 15'sd4096;
      hi[j]    = th[j] >= $signed({3'b0, th_f_q12});
      under[j] = th[j] < $signed({3'b0, th_f_q12}) - 15'sd4096;
    end

    n_lo = (ma >= mb) ? na : nb;

    if (path) c = cf - 3'(hi[n_lo])  + 3'(under[n_lo]);
    else      c = cr + 3'(neg[n_lo]) - 3'(over[n_lo]);
  end

  assign n = {c, n_lo};
endmodule
