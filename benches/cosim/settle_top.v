// settle_top: the settle bench's Verilog side, one d_cosim instance. The DCO's output (Verilog-A,
// through an adc_bridge) is its only input; it holds the reference, the behavioural clock path,
// retimer and TDC fitted at the corner, and the real logic, started by RST_N alone with no register
// write (review finding R4). It drives the DCO's codes back (the fine word as its count of units
// switched in) and logs the logic's observed signals at every CKR.
//
// settle_params.vh is written by benches/pll.py in the run folder: the fitted delays (`T_*), the
// reference's first edge, the reset release, the log's name and how long to run on after lock.
`timescale 1ps/1fs
`include "settle_params.vh"
module settle_top (
  input  wire       ckv,
  output wire [3:0] co, output wire [5:0] mi, output wire [7:0] fc,
  output wire       lock, output reg done
);
  // Reference: 125 MHz, ideal; RST_N released once.
  reg fref, rst_n;
  initial begin
    fref = 1'b0; rst_n = 1'b0; done = 1'b0;
    #(`T_RST) rst_n = 1'b1;
  end
  initial begin
    #(`T_FREF0);
    forever begin fref = 1'b1; #(`T_REF / 2.0); fref = 1'b0; #(`T_REF / 2.0); end
  end

  // Clock path, retimer and TDC (behavioural, fitted at the corner).
  wire ckv_d, ckv_t, g1, g0, ck4;
  wire [2:0] c;
  bh_clkpath #(.t_buf_d(`T_BUF_D), .t_buf_t(`T_BUF_T), .t_g0(`T_G0), .t_g1(`T_G1), .t_ck4(`T_CK4),
               .t_cnt(`T_CNT))
    u_clk (.ckv(ckv), .ckv_d(ckv_d), .ckv_t(ckv_t), .g1(g1), .g0(g0), .ck4(ck4), .c(c));
  wire ckr, ckr_cap, path; wire [2:0] cr, cf;
  wire sel_fall, force_r;
  bh_retimer #(.t_cq(`T_RT), .t_sel(`T_SEL))
    u_rt (.fref(fref), .ck4(ck4), .c(c), .sel_fall(sel_fall), .force_r(force_r),
          .ckr(ckr), .ckr_cap(ckr_cap), .cr(cr), .cf(cf), .path(path));
  wire [45:0] q; wire [1:0] sa, sb;
  bh_tdc #(.N(46), .step(`T_STEP), .t_off(`T_OFF), .t_off_fall(`T_OFF_FALL), .t_sa(`T_SA), .t_d(`T_D),
           .t_valid(`T_VALID))
    u_tdc (.fref(fref), .ckv_t(ckv_t), .g({g1, g0}), .q(q), .sa(sa), .sb(sb));

  // The logic.
  wire [127:0] fi; wire [1:0] amp;
  ilitrace_logic u_logic (
    .ckr(ckr), .ckr_cap(ckr_cap), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb),
    .cr(cr), .cf(cf), .path(path), `LOGIC_EXTRA_PORTS
    .co(co), .mi(mi), .fi(fi), .amp(amp), .sel_fall(sel_fall), .force_r(force_r), .lock(lock));

  // The fine word as the count of units switched in (the tank sees a count, whatever the order).
  function [7:0] ones(input [127:0] w);
    integer i;
    begin ones = 8'd0; for (i = 0; i < 128; i = i + 1) ones = ones + w[i]; end
  endfunction
  assign fc = ones(fi);

  // Log at every CKR: time, codes, lock and the logic's observed signals.
  integer fd, after;
  initial begin
    fd = $fopen(`LOG_FILE, "w");
    $fdisplay(fd, "# t_ps co mi fc amp sel_fall force_r lock path cr cf sa sb n_fref eps_q10 rv_q10 phe_q10 pd_path glitch_cnt seq_state gear integ fi_hex cstep cal_fail g_q16 rf_q10 p_q8 d_q10 w_q10 th_r_q12 th_f_q12 khat mstep_q8 loss_cnt e2_q10 thf_abs_q12 scale_q12 d_r_q10 d_f_q10 e2_r_q10 e2_f_q10");
    after = 0;
  end
  always @(posedge ckr) begin
    $fdisplay(fd, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %h %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
              $realtime, co, mi, fc, amp, sel_fall, force_r, lock, path, cr, cf, sa, sb,
              u_logic.n_fref, u_logic.eps_q10, u_logic.rv_q10, u_logic.phe_q10, u_logic.pd_path,
              u_logic.glitch_cnt, u_logic.seq_state, u_logic.gear, u_logic.integ, fi,
              u_logic.cstep, u_logic.cal_fail, u_logic.g_q16, u_logic.rf_q10, u_logic.p_q8,
              $signed(u_logic.d_pos), u_logic.w_q10, $signed(u_logic.thr_pos), u_logic.thf_rel,
              u_logic.khat, u_logic.mstep_q8, u_logic.loss_cnt, $signed(u_logic.e2_pos),
              $signed(u_logic.thf_pos), u_logic.scale_q12,
              $signed(u_logic.d_r_pos), $signed(u_logic.d_f_pos), $signed(u_logic.e2_r_pos),
              $signed(u_logic.e2_f_pos));
    $fflush(fd);
    // Run on a while after lock, then raise done: the deck stops there.
    if (lock) after = after + 1; else after = 0;
    if (after >= `N_AFTER) done <= 1'b1;
  end
  // The truth the decode is judged by: at each FREF edge, the phase of CKV_T in cycles at the
  // instant q_0 samples it (FREF + T_OFF, before or after FREF), counted from CKV_T's own rising
  // edges: R = N + (tau + T_OFF) / T_CKV, N the rising edges so far, tau the time since the last,
  // T_CKV the last period. The logic's R_V = n + 1 - eps is the same up to a constant;
  // benches/pll.py compares their steps.
  integer ft, nedge;
  real    tlast, tprev;
  initial begin
    ft = $fopen(`TRUTH_FILE, "w");
    $fdisplay(ft, "# t_fref_ps r_q10 (CKV_T's phase at FREF + T_OFF, 2^-10 cycles, mod 32)");
    nedge = 0; tlast = 0.0; tprev = 0.0;
  end
  always @(posedge ckv_t) begin nedge = nedge + 1; tprev = tlast; tlast = $realtime; end
  always @(posedge fref)
    if (nedge >= 2)
      $fdisplay(ft, "%0.1f %0d", $realtime,
                $rtoi((((nedge % 32) + ($realtime - tlast + `T_OFF) / (tlast - tprev)) * 1024.0) + 32768.5) % 32768);

  always @(lock) begin
    $fdisplay(fd, "# lock %0d at %0.1f", lock, $realtime);
    $fflush(fd);
  end
  // calibration cannot succeed: the logic holds the loop open for good, so the run ends here
  always @(posedge u_logic.cal_fail) begin
    $fdisplay(fd, "# cal_fail 1 at %0.1f", $realtime);
    $fflush(fd);
    done <= 1'b1;
  end
endmodule
