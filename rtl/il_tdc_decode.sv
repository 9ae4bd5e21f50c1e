// ilitrace: TDC decode. The vernier TDC's q[i] is the level of CKV/2 seen at FREF + offset + i*step;
// CKV/2 toggles once for every CKV rising edge, so each transition of q, of either polarity, marks
// one. The first transition, at index k (q[k-1] != q[k], k >= 1), puts that edge between k-1 and k
// steps after the line's start; its midpoint times step/T_CKV is eps, the time from FREF to the next
// CKV rising edge in CKV periods (architecture, "Phase detector"), in the frame of the rising
// transitions. The line reads a falling CKV/2 edge TDC_RF_Q10 later than a rising one (the samplers'
// own skew between polarities), so a falling transition is moved back by it:
//   eps(k, rise) = (k - 1/2) * step/T_CKV
//   eps(k, fall) = (k - 1/2) * step/T_CKV + rf
// rounded to 2^-10. The falling transitions' samplers start rf later than the frame, so a falling
// edge in between is not seen and the first transition belongs to the edge after it, one period
// later: its eps comes out in [1, 1 + rf) and is taken less one period (eps mod 1). A negative eps
// is taken as 0.
// `first` is one-hot over 2N positions: bit k for a rising transition at k, bit N + k for a falling
// one, so that every comparison of eps downstream is an OR over it with a constant mask (eps_at).
// Built for depth, not area: the lowest transition is isolated by a log-depth prefix OR, and k and
// eps are OR-reductions of the one-hot vector, so both arrive after about a dozen gates. Purely
// combinational: its input is the registered code (R5).
`timescale 1ns/1ps
module il_tdc_decode #(
  parameter int N            = 46,
  // step/T_CKV and the falling edges' offset, in 2^-10 CKV periods, from the typical tdc bench:
  // constants for now; the TDC normalisation of later work measures them into registers
  parameter int TDC_GAIN_Q10 = 45,
  parameter int TDC_RF_Q10   = 0
) (
  input  logic [N-1:0]   q,
  output logic [2*N-1:0] first,    // one-hot: rising transition at k in bit k, falling in bit N + k
  output logic [5:0]     k,        // index of the first transition, 1 .. N-1 (0: none)
  output logic [9:0]     eps_q10,  // eps in [0, 1), 10 fraction bits
  output logic           hit       // a transition was found (CKV present, period within the line)
);
  function automatic logic [9:0] eps_at(input int j);
    int i, e;
    i = j % N;
    e = ((2 * i - 1) * TDC_GAIN_Q10 + 1) / 2 + ((j >= N) ? TDC_RF_Q10 : 0);
    return (e < 0) ? 10'd0 : 10'(e % 1024);
  endfunction

  logic [N-1:0] t, p, one;

  always_comb begin
    t = '0;
    for (int i = 1; i < N; i++) t[i] = q[i-1] ^ q[i];
    // p[i] = OR of t[0..i]
    p = t;
    p = p | (p << 1);
    p = p | (p << 2);
    p = p | (p << 4);
    p = p | (p << 8);
    p = p | (p << 16);
    p = p | (p << 32);
    one   = t & ~(p << 1);
    first = {one & ~q, one & q};
    hit   = |t;
    k       = '0;
    eps_q10 = '0;
    for (int j = 1; j < 2 * N; j++) begin
      k       = k       | ({6{first[j]}}  & 6'(j % N));
      eps_q10 = eps_q10 | ({10{first[j]}} & eps_at(j));
    end
  end
endmodule
