// retimer_top: the retimer sweep's Verilog side, run in ngspice by d_cosim through benches/cosim.py
// (compile_cosim wraps it in its vector top). One deck holds two transistor retimers on the same
// FREF, CK4, counter and TDC: the dual-edge one (_d: its FORCE_R and SEL_FALL from its logic) and
// the fallback one (_f: FORCE_R tied to VDD in the deck). Each has its own ilitrace_logic (rtl/),
// which takes that retimer's CKR, CKR_CAP, captures and PATH and the shared TDC code and state
// samples. The learned registers' start values come in as the logic's parameters (benches/retimer.py
// sets them from its short runs at the corner).
//
// What this wrapper adds, and nothing else:
// - at T_SET (before the chunk's first FREF edge) the dual-edge logic's select and its carried
//   frequency error are set to what a sweep arriving at this phase would hold: sel_fall from theta
//   of the first judged FREF edge (T_F0), FREF's phase after the R sampler's decision instant (the
//   last CK4 rising crossing seen here, plus AP), with the logic's hysteresis met from below
//   (FREF slides later, so theta rises): F for -(1/4 - 1/32) < theta <= 1/4 + 1/32; dvp, the
//   logic's frequency error that carries theta five cycles forward, to the slide (DVP_Q10);
// - at T_DRAIN, after the last capture and before another FREF edge, three clock edges of its own
//   on both logics' CKR: the captures already made move through S2, D1 and D2 to the log with no
//   more transistor time. A CKR still high, or a CKR_CAP after T_DRAIN - 300 ps, is logged as an
//   error;
// - a log for each logic (retimer_dual.log, retimer_fallback.log in the run folder): at every CKR
//   rising edge, 1 ps after, one line of its observed signals and, aligned with n_fref (stage D1,
//   two CKR edges after the capture), the TDC code and the retimer outputs that it captured at
//   CKR_CAP. "# drain" comes before the first of the wrapper's own edges.
`timescale 1ps/1fs
module retimer_top #(
  parameter int  STATE_D_Q10   = -105,
  parameter int  STATE_W_Q10   = 457,
  parameter int  THETA_CK4_Q12 = 534,
  parameter int  TDC_GAIN_Q10  = 47,
  parameter int  TDC_RF_Q10    = 398,
  parameter real T_F0    = 11037.0,   // ps: the first judged FREF edge's crossing at vdd/2
  parameter real T_SET   = 2700.0,    // ps: when the select is set
  parameter real AP      = 39.0,      // ps: the R sampler's decision after CK4's crossing
  parameter real T4      = 1000.0,    // ps: the CK4 period
  parameter int  DVP_Q10 = 66,        // the slide, 2^-10 CKV periods a reference cycle
  parameter real T_DRAIN = 1.0e9      // ps
) (
  input  wire ckr_d, input wire ckr_cap_d, input wire ckr_f, input wire ckr_cap_f,
  input  wire ck4, input wire rst_n,
  input  wire [45:0] q, input wire [1:0] sa, input wire [1:0] sb,
  input  wire [2:0] cr_d, input wire [2:0] cf_d, input wire path_d,
  input  wire [2:0] cr_f, input wire [2:0] cf_f, input wire path_f,
  output wire sel_fall_d, output wire force_r_d, output wire sel_fall_f
);
  reg drain = 1'b0;
  wire ckr_dl = ckr_d | drain;
  wire ckr_fl = ckr_f | drain;

  wire [3:0] co_d, co_f; wire [5:0] mi_d, mi_f; wire [127:0] fi_d, fi_f; wire [1:0] amp_d, amp_f;
  wire force_r_f, lock_d, lock_f;
  ilitrace_logic #(.STATE_D_Q10(STATE_D_Q10), .STATE_W_Q10(STATE_W_Q10), .THETA_CK4_Q12(THETA_CK4_Q12),
                   .TDC_GAIN_Q10(TDC_GAIN_Q10), .TDC_RF_Q10(TDC_RF_Q10)) u_dual (
    .ckr(ckr_dl), .ckr_cap(ckr_cap_d), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb),
    .cr(cr_d), .cf(cf_d), .path(path_d), `LOGIC_EXTRA_PORTS
    .co(co_d), .mi(mi_d), .fi(fi_d), .amp(amp_d), .sel_fall(sel_fall_d), .force_r(force_r_d), .lock(lock_d));
  ilitrace_logic #(.STATE_D_Q10(STATE_D_Q10), .STATE_W_Q10(STATE_W_Q10), .THETA_CK4_Q12(THETA_CK4_Q12),
                   .TDC_GAIN_Q10(TDC_GAIN_Q10), .TDC_RF_Q10(TDC_RF_Q10)) u_fb (
    .ckr(ckr_fl), .ckr_cap(ckr_cap_f), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb),
    .cr(cr_f), .cf(cf_f), .path(path_f), `LOGIC_EXTRA_PORTS
    .co(co_f), .mi(mi_f), .fi(fi_f), .amp(amp_f), .sel_fall(sel_fall_f), .force_r(force_r_f), .lock(lock_f));

  integer fd_d, fd_f;
  initial begin
    fd_d = $fopen("retimer_dual.log", "w");
    fd_f = $fopen("retimer_fallback.log", "w");
    $fdisplay(fd_d, "# t_ps n_fref eps_q10 rv_q10 phr_q10 phe_q10 pd_path tdc_hit sel_fall force_r seq_state path cr cf sa sb q_hex");
    $fdisplay(fd_f, "# t_ps n_fref eps_q10 rv_q10 phr_q10 phe_q10 pd_path tdc_hit sel_fall force_r seq_state path cr cf sa sb q_hex");
  end

  // the select at the chunk's start
  real t_ck4 = -1.0, ph, th;
  reg  sel0;
  always @(posedge ck4) t_ck4 = $realtime;
  initial begin
    #(T_SET);
    if (t_ck4 < 0.0 || !rst_n) begin
      $fdisplay(fd_d, "# error: no CK4 edge, or rst_n low, at %0.1f ps: the select was not set", $realtime);
    end else begin
      ph   = (T_F0 - t_ck4 - AP) / T4;
      th   = ph - $floor(ph + 0.5);
      sel0 = (th > -0.21875) && (th <= 0.28125);
      u_dual.sel_fall = sel0;
      u_dual.dvp      = 15'(DVP_Q10);
      $fdisplay(fd_d, "# start: theta %0.4f of the first judged edge (CK4 rise at %0.1f ps); sel_fall %0d, dvp %0d",
                th, t_ck4, sel0, DVP_Q10);
    end
  end

  // the drain
  initial begin
    #(T_DRAIN);
    if (ckr_d || ckr_f)
      $fdisplay(fd_d, "# error: CKR high at the drain (%0.1f ps)", $realtime);
    $fdisplay(fd_d, "# drain");
    $fdisplay(fd_f, "# drain");
    repeat (3) begin
      drain = 1'b1; #50;
      drain = 1'b0; #50;
    end
    $fflush(fd_d); $fflush(fd_f);
  end
  always @(posedge ckr_cap_d or posedge ckr_cap_f)
    if ($realtime > T_DRAIN - 300.0)
      $fdisplay(fd_d, "# error: a capture at %0.1f ps, after the drain's guard", $realtime);

  // the same capture as each logic's S1 (at CKR_CAP) and S2 (at CKR), and one stage more, so that the
  // logged code belongs to the FREF edge whose n_fref and eps_q10 are logged on the same line
  reg [45:0] qd_c, qd_1, qd_2, qf_c, qf_1, qf_2;
  reg [1:0]  sad_c, sbd_c, sad_1, sbd_1, sad_2, sbd_2, saf_c, sbf_c, saf_1, sbf_1, saf_2, sbf_2;
  reg [2:0]  crd_c, cfd_c, crd_1, cfd_1, crd_2, cfd_2, crf_c, cff_c, crf_1, cff_1, crf_2, cff_2;
  reg        pd_c, pd_1, pd_2, pf_c, pf_1, pf_2;
  always @(posedge ckr_cap_d) begin
    qd_c <= q; sad_c <= sa; sbd_c <= sb; crd_c <= cr_d; cfd_c <= cf_d; pd_c <= path_d;
  end
  always @(posedge ckr_dl) begin
    qd_1 <= qd_c; sad_1 <= sad_c; sbd_1 <= sbd_c; crd_1 <= crd_c; cfd_1 <= cfd_c; pd_1 <= pd_c;
    qd_2 <= qd_1; sad_2 <= sad_1; sbd_2 <= sbd_1; crd_2 <= crd_1; cfd_2 <= cfd_1; pd_2 <= pd_1;
  end
  always @(posedge ckr_cap_f) begin
    qf_c <= q; saf_c <= sa; sbf_c <= sb; crf_c <= cr_f; cff_c <= cf_f; pf_c <= path_f;
  end
  always @(posedge ckr_fl) begin
    qf_1 <= qf_c; saf_1 <= saf_c; sbf_1 <= sbf_c; crf_1 <= crf_c; cff_1 <= cff_c; pf_1 <= pf_c;
    qf_2 <= qf_1; saf_2 <= saf_1; sbf_2 <= sbf_1; crf_2 <= crf_1; cff_2 <= cff_1; pf_2 <= pf_1;
  end

  // n_fref, eps_q10, pd_path (D1) and q_2 belong to FREF edge k at CKR edge k+2; rv_q10, phr_q10 and
  // phe_q10 (D2) to the edge before it
  always @(posedge ckr_dl) begin
    #1;
    $fdisplay(fd_d, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %h",
              $realtime, u_dual.n_fref, u_dual.eps_q10, u_dual.rv_q10, $signed(u_dual.phr_q10),
              $signed(u_dual.phe_q10), u_dual.pd_path, u_dual.tdc_hit, sel_fall_d, force_r_d,
              u_dual.seq_state, pd_2, crd_2, cfd_2, sad_2, sbd_2, qd_2);
    $fflush(fd_d);
  end
  always @(posedge ckr_fl) begin
    #1;
    $fdisplay(fd_f, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %h",
              $realtime, u_fb.n_fref, u_fb.eps_q10, u_fb.rv_q10, $signed(u_fb.phr_q10),
              $signed(u_fb.phe_q10), u_fb.pd_path, u_fb.tdc_hit, sel_fall_f, force_r_f,
              u_fb.seq_state, pf_2, crf_2, cff_2, saf_2, sbf_2, qf_2);
    $fflush(fd_f);
  end
endmodule
