// ilitrace: phase detector decode (architecture, "Phase detector"; doc/design.md, "State samples").
// From the TDC transition (one-hot over its rising and falling positions, eps = eps_at(j)), the two
// samples of the divider state,
// the counter captures cr/cf and the retimer path, it forms the CKV edge count at FREF,
// n = 4c + (n mod 4) (mod 32). The top forms R_V = n + 1 - eps from it.
//
// The divider (tspc_div4) is a synchronous Johnson /4: its state (g1 g0) steps 00 01 11 10, a Gray
// code, n mod 4 = gray2bin(g1 g0), and switches d after each CKV rising edge (d: clock-to-Q referred
// to the TDC's CKV), within a transition window of width w around d. A sample taken in that window
// is the old or the new state, never a third. The TDC's front samples the state twice:
//   sa at FREF (with the line's stage 0), sb at FREF + D, D ~ T/2, D within [w, T - w].
// With tau = (1 - eps) T the time from the last CKV rising edge (edge n) to FREF and
// x = d - tau = d - 1024 + eps (2^-10 CKV periods):
//   sa is clean unless tau lies in a window, |x - 1024 j| < w/2 for some j (the switch of edge
//   n - j falls at FREF). Then n mod 4 = gray2bin(sa) + [x > 0] + [x > 1024] - [x < -1024]: one
//   for each edge before FREF whose switch is still to come (for d < T, the contract's "+1 if
//   tau < d"), less one where the switch of edge n + 1 already came (d < 0, tau > T + d).
//   In window j, sb (D later: past that switch and before the next one) is clean and holds the
//   state after edge n - j: n mod 4 = gray2bin(sb) + j.
// For d < T - w/2 and d >= w/2 only window 0 exists: the contract's rule; windows -1 (d < w/2:
// FREF just before edge n + 1's switch, with d + T) and 1 (d > T - w/2: the switch of the edge
// before the last) keep the decode right for any d in (w/2 - T, 2T - w/2) with no extra logic
// depth. d is negative where the TDC reads CKV through a path slower than the divider's (its
// sampling instants, in CKV_T's time, come before FREF).
//
// c is recovered at FREF from the capture of the path that made this CKR, with
// theta = (n mod 4 + 1 - eps)/4 - theta_ck4 (CK4 = not g1 rises at the wrap 10 -> 00, theta_ck4
// after the TDC's CKV edge):
//   R: cr is c during the CK4 period in which FREF rose. If FREF came after the TDC's CKV edge but
//      before the lagging CK4 edge (theta < 0), c had not stepped yet: c = cr + 1.
//   F: cf is c at the first CK4 fall after FREF; with FREF in the second half of the CK4 period
//      (theta >= 1/2) that fall belongs to the next period: c = cf - 1.
// The chosen sampler lies >= 1/4 - 1/32 CK4 period from FREF (sel_fall), so these boundaries lie
// far from where the path is used; in the fallback (R only) they are the sampler's own edge.
//
// Every comparison of eps with a constant is made on the TDC's one-hot transition vector instead
// (eps(k) rises with k; a flag is the OR of the vector over the indices whose eps lies beyond the
// boundary), so the flags arrive with k, and n follows through a few gates and one 3-bit
// increment. No flag is set for a code with no transition (its sample is held by the top).
// Combinational.
`timescale 1ns/1ps
module il_pd_decode #(
  parameter int N             = 46,   // TDC stages
  parameter int TDC_GAIN_Q10  = 45,   // as il_tdc_decode: eps = (k - 1/2) * gain (+ rf), mod 1
  parameter int TDC_RF_Q10    = 0,
  // the state's switch after the TDC's CKV rising edge (d) and its window's width (w), in 2^-10 CKV
  // periods; d in (w/2 - 1024, 2048 - w/2), w in (0, 1024). Constants from the typical benches for
  // now, registers in later work (R2, R14).
  parameter int STATE_D_Q10   = 520,
  parameter int STATE_W_Q10   = 250,
  // theta_ck4: the CK4 rising edge's delay behind the TDC's CKV edge, in 2^-12 CK4 periods
  // (= 2^-10 CKV periods): CK4 is g1's complement, so it switches with the state, ~d at typ.
  parameter int THETA_CK4_Q12 = 520
) (
  input  logic [2*N-1:0] first,  // TDC one-hot transition vector (il_tdc_decode), eps = eps_at(j)
  input  logic [1:0]  sa,        // (g1 g0) at FREF
  input  logic [1:0]  sb,        // (g1 g0) at FREF + D
  input  logic [2:0]  cr,
  input  logic [2:0]  cf,
  input  logic        path,      // 1: this CKR came from the F (CK4 falling) sampler
  output logic [4:0]  n          // CKV rising edges mod 32 at FREF: 4c + (n mod 4)
);
  function automatic int eps_at(input int j);
    int i, e;
    i = j % N;
    e = ((2 * i - 1) * TDC_GAIN_Q10 + 1) / 2 + ((j >= N) ? TDC_RF_Q10 : 0);
    return (e < 0) ? 0 : e % 1024;
  endfunction
  // the indices whose 2 eps is more than (gt = 1) or at least (gt = 0) v2, as a mask; twice eps, so
  // that w/2 needs no rounding
  function automatic logic [2*N-1:0] k_from2(input int v2, input bit gt);
    logic [2*N-1:0] m; m = '0;
    for (int j = 1; j < 2 * N; j++)
      if (j != N) m[j] = gt ? (2 * eps_at(j) > v2) : (2 * eps_at(j) >= v2);
    return m;
  endfunction
  // window j: |d - 1024 + eps - 1024 j| < w/2  <=>  2 eps in (2 (1024 (j+1) - d) - w, ... + w)
  function automatic logic [2*N-1:0] k_win(input int j);
    int c2; c2 = 2 * (1024 * (j + 1) - STATE_D_Q10);
    return k_from2(c2 - STATE_W_Q10, 1) & ~k_from2(c2 + STATE_W_Q10, 0);
  endfunction
  localparam logic [2*N-1:0] K_WM1 = k_win(-1);
  localparam logic [2*N-1:0] K_W0  = k_win(0);
  localparam logic [2*N-1:0] K_W1  = k_win(1);
  localparam logic [2*N-1:0] K_X0  = k_from2(2 * (1024 - STATE_D_Q10), 1);   // x > 0: tau < d
  localparam logic [2*N-1:0] K_X1  = k_from2(2 * (2048 - STATE_D_Q10), 1);   // x > 1024: tau < d - T
  localparam logic [2*N-1:0] K_XM1 = ~k_from2(-2 * STATE_D_Q10, 0);          // x < -1024: tau > T + d
  // theta < 0      <=> n_lo*1024 + 1024 - eps <  th_ck4       <=> eps >  1024 (n_lo + 1) - th_ck4
  // theta >= 2048  <=> n_lo*1024 + 1024 - eps >= 2048 + th_ck4 <=> eps <= 1024 (n_lo - 1) - th_ck4
  localparam logic [2*N-1:0] K_NEG0 = k_from2(2 * (1024 * 1 - THETA_CK4_Q12), 1);
  localparam logic [2*N-1:0] K_NEG1 = k_from2(2 * (1024 * 2 - THETA_CK4_Q12), 1);
  localparam logic [2*N-1:0] K_NEG2 = k_from2(2 * (1024 * 3 - THETA_CK4_Q12), 1);
  localparam logic [2*N-1:0] K_NEG3 = k_from2(2 * (1024 * 4 - THETA_CK4_Q12), 1);
  localparam logic [2*N-1:0] K_HI0 = k_from2(2 * (1024 * -1 - THETA_CK4_Q12), 1);
  localparam logic [2*N-1:0] K_HI1 = k_from2(2 * (1024 *  0 - THETA_CK4_Q12), 1);
  localparam logic [2*N-1:0] K_HI2 = k_from2(2 * (1024 *  1 - THETA_CK4_Q12), 1);
  localparam logic [2*N-1:0] K_HI3 = k_from2(2 * (1024 *  2 - THETA_CK4_Q12), 1);

  logic        wm1, w0, w1;   // FREF in the switch window of edge n + 1, n, n - 1: sb is the clean one
  logic [1:0]  ka;            // switches still to come after FREF for sa, less those already come
  logic [1:0]  a_bin, b_bin, n_lo;
  logic [3:0]  neg, hi;       // per n_lo: theta < 0, theta >= 1/2
  logic [2:0]  c;

  assign a_bin = {sa[1], sa[1] ^ sa[0]};   // gray2bin: 00 01 11 10 -> 0 1 2 3
  assign b_bin = {sb[1], sb[1] ^ sb[0]};

  always_comb begin
    wm1   = |(first & K_WM1);
    w0    = |(first & K_W0);
    w1    = |(first & K_W1);
    ka    = {1'b0, |(first & K_X0)} + {1'b0, |(first & K_X1)} - {1'b0, |(first & K_XM1)};
    neg   = {|(first & K_NEG3), |(first & K_NEG2), |(first & K_NEG1), |(first & K_NEG0)};
    hi    = {~|(first & K_HI3), ~|(first & K_HI2), ~|(first & K_HI1), ~|(first & K_HI0)};

    if (wm1)     n_lo = b_bin - 2'd1;
    else if (w0) n_lo = b_bin;
    else if (w1) n_lo = b_bin + 2'd1;
    else         n_lo = a_bin + ka;

    if (path) c = cf - (hi[n_lo]  ? 3'd1 : 3'd0);
    else      c = cr + (neg[n_lo] ? 3'd1 : 3'd0);
  end

  assign n = {c, n_lo};
endmodule
