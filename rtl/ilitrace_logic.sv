// ilitrace: the loop logic on the retimed reference CKR (architecture, "Phase detector", "Logic";
// contract and register map in doc/design.md).
//
// Pipeline (R5). FREF edge k is sampled by the TDC, the state samples (sa at FREF, sb at FREF + D)
// and the retimer; then
//   CKR_CAP(k)  S1: q, sa, sb, cr, cf, path registered, no logic before (ckr_cap domain)
//   CKR(k+1)    S2: S1 registered once more on CKR, no logic before
//   CKR(k+2)    D1: TDC decode -> eps; sa or sb by eps; edge count n  (n_fref, eps_q10)
//   CKR(k+3)    D2: R_V, raw phi_E, glitch filter, theta, dv          (rv_q10, phe_q10)
//   CKR(k+4)    F1: PI filter products                                 (p_q22, inc_q22)
//   CKR(k+5)    F2: PI sum, rounding, fine code -> fi[], integrator    (fi, fi_cnt, integ)
// The fine code reacts to FREF edge k at CKR edge k+5: 5.2 reference cycles with CKR's delay behind
// FREF. The band search and the calibration read dv from D2: a code change at CKR edge j is clean in
// dv from CKR edge j+5.
//
// The learned registers (TDC gain and falling offset, the state window d and w, the retimer's
// sampler instants theta_ck4) start from the parameters below, which are only their reset values;
// the sequencer learns them after reset, and in lock they are tracked.
`timescale 1ns/1ps
module ilitrace_logic #(
  parameter int N_TDC         = 46,        // TDC stages
  // reset values of the learned registers (the typical benches), 2^-10 CKV periods unless said
  parameter int TDC_GAIN_Q10  = 47,        // TDC step / T_CKV
  parameter int TDC_RF_Q10    = 398,       // falling CKV/2 transitions read this much late
  parameter int STATE_D_Q10   = -105,      // the state's switch after the TDC's CKV edge
  parameter int STATE_W_Q10   = 457,       // D, sa's instant to sb's: sb's switch starts at STATE_D - D
  parameter int THETA_CK4_Q12 = 534,       // the R sampler's instant after the edge of state 0, 2^-12 CK4 periods
  parameter int FREF_HZ       = 125_000_000,
  parameter int KFINE_HZ      = 87_500,    // reset K_DCO (fine step)
  parameter int KMID_HZ       = 2_400_000, // reset mid step
  parameter int ALIVE_CYCLES  = 16,        // CKR edges seen before calibration starts
  parameter int SETTLE_CYCLES = 8,         // ALIGN: R_R <- R_V this many CKR edges after the last code change
  parameter int SEARCH_SETTLE = 6,         // after a code change in the search and the measurements
  parameter int COARSE_WIN    = 32,        // coarse search window, CKR cycles
  parameter int MID_WIN       = 32,        // mid search window, CKR cycles
  parameter int MEAS_WIN      = 64,        // K_DCO and mid-step windows, CKR cycles (K_DCO's scale assumes 64)
  parameter int P_LOG         = 4,         // 2^P_LOG period samples of each polarity
  parameter int STALL_CYCLES  = 512,       // no new phase group for this long: CO steps by one (R24)
  parameter int P_TIMEOUT     = 1024,      // period samples at the found band: give up after this
  parameter int LOCK_IN       = 64,        // |phi_E| < 1/8 for this many cycles: lock
  parameter int LOCK_OUT      = 16,        // |phi_E| > 1/2 for this many cycles: loss (R49: three times
                                           // the 5.2-cycle latency, so a 1/2 UI hit is not a loss)
  parameter int WIDE_TIMEOUT  = 4096,      // no lock in the wide gear within this: search again
  parameter int WIDE_TRIES    = 4,         // searches in a row without lock: calibration fails
  parameter int LOSS_TRIES    = 4,         // losses of lock, none held LOCK_GOOD cycles: calibration fails
  parameter int LOCK_GOOD     = 4096,      // lock held this long clears the count of losses
  parameter int RELOCK_INTEG  = 48,        // a loss with abs(integrator) under this (fine LSB) re-locks
                                           // from ALIGN on the same codes
  parameter int RECENTRE_WAIT = 8          // cycles between re-centrings
) (
  input  logic         ckr,
  input  logic         ckr_cap,
  input  logic         ck4,
  input  logic         rst_n,
  input  logic [N_TDC-1:0] q,
  input  logic [1:0]   sa,
  input  logic [1:0]   sb,
  input  logic [2:0]   cr,
  input  logic [2:0]   cf,
  input  logic         path,
  output logic [3:0]   co,
  output logic [5:0]   mi,
  output logic [127:0] fi,
  output logic [1:0]   amp,
  output logic         sel_fall,
  output logic         force_r,
  output logic         lock,
  input  logic         spi_csn,
  input  logic         spi_sck,
  input  logic         spi_mosi,
  output logic         spi_miso,
  output logic         cal_fail
);
  localparam int FCW       = 32;
  localparam int FI_CENTRE = 64;
  localparam logic [127:0] FI_RESET = {{(128 - FI_CENTRE){1'b0}}, {FI_CENTRE{1'b1}}};
  localparam int G_RESET      = TDC_GAIN_Q10 * 64;
  localparam int P_RESET_Q8   = (1 << 24) / G_RESET;
  localparam longint KHAT_RESET  = (longint'(KFINE_HZ) * (64'd1 << 24) + FREF_HZ / 2) / FREF_HZ;
  localparam longint SCALE_RESET = (longint'(FREF_HZ) * 4096 + KFINE_HZ / 2) / KFINE_HZ;
  localparam int MSTEP_RESET  = (KMID_HZ * 256 + KFINE_HZ / 2) / KFINE_HZ;
  localparam int KHAT_MIN = 4096, KHAT_MAX = 40000;       // 30 .. 300 kHz a fine step
  localparam int P_MIN_Q8 = 8 * 256, P_MAX_Q8 = 48 * 256; // CKV period in TDC steps
  localparam int M_MIN_Q8 = 2 * 256, M_MAX_Q8 = 100 * 256;

  // sequencer states (seq_state)
  localparam logic [2:0] S_ALIVE  = 3'd0,  // count CKR edges: CKR is alive
                         S_COARSE = 3'd1,  // coarse 4-bit binary search
                         S_MID    = 3'd2,  // mid 6-bit binary search
                         S_ALIGN  = 3'd3,  // settle, then R_R <- R_V
                         S_WIDE   = 3'd4,  // loop closed, wide gear, until lock
                         S_TRACK  = 3'd5,  // loop closed, tracking gear, re-centring
                         S_CAL    = 3'd6,  // learning (reset band) or measuring (found band)
                         S_FAIL   = 3'd7;  // calibration cannot succeed: loop open, cal_fail
  // calibration steps (cstep)
  localparam logic [3:0] C_P     = 4'd0,   // TDC period samples while the phase sweeps every bin
                         C_PDIV  = 4'd1,   // g = 1/P, rf = RF/P
                         C_D     = 4'd2,   // state window histogram
                         C_DSCAN = 4'd3,
                         C_T     = 4'd4,   // retimer sampler histogram
                         C_TSCAN = 4'd5,
                         M_A     = 4'd6,   // found band, FI 0: window A, period samples again
                         M_B     = 4'd7,   // FI 128: window B
                         M_C     = 4'd9,   // mid code + 1 (- 1 at the top), FI 0: window C; g, rf again
                         M_KDIV  = 4'd10,  // f_ref / K_DCO
                         M_MDIV  = 4'd11,  // mid step in fine LSB, while the loop closes
                         M_DONE  = 4'd12;

  logic [2:0]  seq_state;
  logic [3:0]  cstep;
  logic        closed;
  assign closed = (seq_state == S_WIDE) || (seq_state == S_TRACK);

  // ================================================================ register file, watchdog
  logic [6:0]  rd_addr;
  logic [7:0]  rd_data;
  logic [2:0]  ctrl_b;                     // bank (spi_sck domain)
  logic        restart_tgl_b, wd_ack, wd_event;
  logic [3:0]  co_man;
  logic [5:0]  mi_man;
  logic [7:0]  fi_man;
  logic [3:0][7:0] gain_m_b;
  logic [3:0][4:0] gain_s_b;
  logic [31:0] amp_tab;

  il_spi u_spi (
    .rst_n(rst_n), .spi_csn(spi_csn), .spi_sck(spi_sck), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .rd_addr(rd_addr), .rd_data(rd_data), .wd_event(wd_event), .wd_ack(wd_ack),
    .ctrl(ctrl_b), .restart_tgl(restart_tgl_b), .co_man(co_man), .mi_man(mi_man), .fi_man(fi_man),
    .gain_m(gain_m_b), .gain_s(gain_s_b), .amp_tab(amp_tab));

  // The CKR domain takes the bank while spi_csn has been high for two CKR edges: no frame is then
  // in progress, so the bank holds still while it is taken.
  logic        csn_s, ctrl_take;
  logic [2:0]  ctrl_s, ctrl_k;
  logic        restart_s, restart_k;
  logic [3:0][7:0] gain_m_s, gain_m_k;
  logic [3:0][4:0] gain_s_s, gain_s_k;
  logic        hold, manual_k, restart_req;

  il_sync #(.W(1), .RESET(1'b1)) u_csn (.clk(ckr), .rst_n(rst_n), .d(spi_csn), .q(csn_s));
  il_sync #(.W(3 + 1 + 32 + 20)) u_bank (.clk(ckr), .rst_n(rst_n),
    .d({ctrl_b, restart_tgl_b, gain_m_b, gain_s_b}), .q({ctrl_s, restart_s, gain_m_s, gain_s_s}));
  assign ctrl_take = csn_s && spi_csn;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      ctrl_k <= '0; restart_k <= 1'b0;
      gain_m_k <= {8'd183, 8'd164, 8'd157, 8'd147};
      gain_s_k <= {5'd18, 5'd11, 5'd20, 5'd12};
    end else if (ctrl_take) begin
      ctrl_k <= ctrl_s; restart_k <= restart_s; gain_m_k <= gain_m_s; gain_s_k <= gain_s_s;
    end
  assign hold        = ctrl_k[2];
  assign manual_k    = ctrl_k[1];
  assign restart_req = ctrl_take && (restart_s != restart_k);

  // CKR watchdog: its firing resets the CKR domain below (codes, sequencer, filter, learning)
  logic ckr_tgl, wd_fired;
  logic arst_n;
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) ckr_tgl <= 1'b0;
    else        ckr_tgl <= !ckr_tgl;
  il_watchdog u_wd (.ck4(ck4), .rst_n(rst_n), .ckr_tgl(ckr_tgl), .fired(wd_fired), .event_tgl(wd_event));
  // wd_fired falls 2 to 3 CK4 periods after a CKR edge, 5 before the next: the release needs no
  // synchroniser
  assign arst_n = rst_n && !wd_fired;

  // HOLD (R34) freezes the fine code, the integrator, the learning, the sequencer, lock and its
  // counters. The phase drifts meanwhile, so at its release with the loop closed R_R is loaded from
  // R_V again (the lock phase moves by the drift), and the filter and the lock detector stay frozen
  // until the realigned phi_E has reached them (hold_f, 4 cycles more).
  logic [2:0]  hold_tail;
  logic        hold_f, realign;
  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n)                hold_tail <= '0;
    else if (hold)              hold_tail <= 3'd4;
    else if (hold_tail != 3'd0) hold_tail <= hold_tail - 3'd1;
  assign hold_f  = hold || (hold_tail != 3'd0);
  assign realign = closed && !hold && (hold_tail == 3'd4);

  // ================================================================ S1, S2: capture, no logic before
  logic [N_TDC-1:0] q_c, q_r;
  logic [1:0]  sa_c, sb_c, sa_r, sb_r;
  logic [2:0]  cr_c, cf_c, cr_r, cf_r;
  logic        path_c, path_r;

  always_ff @(posedge ckr_cap or negedge rst_n)
    if (!rst_n) begin
      q_c <= '0; sa_c <= '0; sb_c <= '0; cr_c <= '0; cf_c <= '0; path_c <= 1'b0;
    end else begin
      q_c <= q;  sa_c <= sa; sb_c <= sb; cr_c <= cr; cf_c <= cf; path_c <= path;
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      q_r <= '0; sa_r <= '0; sb_r <= '0; cr_r <= '0; cf_r <= '0; path_r <= 1'b0;
    end else begin
      q_r <= q_c; sa_r <= sa_c; sb_r <= sb_c; cr_r <= cr_c; cf_r <= cf_c; path_r <= path_c;
    end

  // ================================================================ learned registers
  logic [13:0] g_q16;                      // TDC step / T_CKV, 2^-16
  logic [9:0]  rf_q10;                     // falling transitions' offset
  logic [15:0] p_q8;                       // CKV period in TDC steps, 8.8
  logic signed [12:0] d_r_pos, d_f_pos;    // sa's switch d after a rising-bit and a falling-bit edge
  logic signed [12:0] e2_r_pos, e2_f_pos;  // sb's switch, d - D, of each kind
  logic signed [12:0] e2_fn, e2_pos;       // e2_f with d_f's turn; (e2_r + e2_f) / 2
  logic signed [12:0] d_fsep, d_fn;        // d_f - d_r; d_f within half a period of d_r
  logic signed [12:0] d_pos;               // (d_r + d_f) / 2 (STATE_D; the settle bench's d_q10)
  logic signed [12:0] skew_q10;            // d_f - d_r: the samplers' rising/falling skew (STATE_SKEW)
  logic signed [11:0] thr_pos, thf_pos;    // the R and F samplers' instants (2^-12 CK4, mod 1)
  logic signed [12:0] dd;                  // D = d - e2
  logic [10:0] w_q10;
  logic [11:0] thf_rel;
  logic [15:0] khat;                       // K_DCO, f_ref 2^-24
  logic [23:0] scale_q12;                  // f_ref / K_DCO, 12 fraction bits
  logic [15:0] mstep_q8;                   // mid step, fine LSB 8.8

  // the trackers move each d on its own: d_f is taken within half a period of d_r, so that both
  // count the same edge
  assign d_fsep   = d_f_pos - d_r_pos;
  assign d_fn     = (d_fsep > 13'sd512) ? d_f_pos - 13'sd1024 :
                    (d_fsep <= -13'sd512) ? d_f_pos + 13'sd1024 : d_f_pos;
  assign e2_fn    = e2_f_pos + d_fn - d_f_pos;
  assign d_pos    = 13'((14'(d_r_pos) + 14'(d_fn)) >>> 1);
  assign e2_pos   = 13'((14'(e2_r_pos) + 14'(e2_fn)) >>> 1);
  assign skew_q10 = d_fn - d_r_pos;
  assign dd      = d_pos - e2_pos;
  assign w_q10   = (dd <= 0) ? 11'd0 : (dd >= 13'sd1024) ? 11'd0 :
                   (dd > 13'sd512) ? 11'(13'sd1024 - dd) : 11'(dd);
  assign thf_rel = 12'(thf_pos - thr_pos);

  // ================================================================ D1: TDC decode, edge count
  logic [5:0]  k_d1, k2_d1;
  logic        fall_d1, hit_d1, hit2_d1;
  logic [9:0]  eps_d1;
  logic [4:0]  n_d1;
  logic [1:0]  nlo_d1;

  il_tdc_decode #(.N(N_TDC)) u_tdc (
    .q(q_r), .g_q16(g_q16), .rf_q10(rf_q10), .k(k_d1), .fall(fall_d1), .k2(k2_d1),
    .eps_q10(eps_d1), .hit(hit_d1), .hit2(hit2_d1));

  il_pd_decode u_pd (
    .eps_q10(eps_d1), .d_r_q10(d_r_pos), .d_f_q10(d_fn), .e2_r_q10(e2_r_pos), .e2_f_q10(e2_fn),
    .th_r_q12(13'(thr_pos)), .th_f_q12(thf_rel),
    .sa(sa_r), .sb(sb_r), .cr(cr_r), .cf(cf_r), .path(path_r), .n(n_d1), .n_lo(nlo_d1));

  logic [4:0]  n_fref;      // CKV edge count at FREF, mod 32
  logic [9:0]  eps_q10;     // eps, 10 fraction bits
  logic        pd_path;     // retimer path of this sample (1: F)
  logic        tdc_hit;     // the TDC code had a transition
  logic        obs_d;       // sa and sb disagree
  logic [1:0]  sb_d;        // sb, for the learning of the state's switches
  logic        obs_t;       // cr and cf disagree
  logic        per_ok, per_fall;   // a period sample: two transitions, the first falling
  logic [5:0]  per_dk;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      n_fref <= '0; eps_q10 <= '0; pd_path <= 1'b0; tdc_hit <= 1'b0;
      obs_d <= 1'b0; sb_d <= '0; obs_t <= 1'b0; per_ok <= 1'b0; per_fall <= 1'b0; per_dk <= '0;
    end else begin
      n_fref   <= n_d1; eps_q10 <= eps_d1; pd_path <= path_r; tdc_hit <= hit_d1;
      obs_d    <= sa_r != sb_r;
      sb_d     <= sb_r;
      obs_t    <= cr_r != cf_r;
      per_ok   <= hit2_d1 && (k2_d1 - k_d1 >= 6'd3);
      per_fall <= fall_d1;
      per_dk   <= k2_d1 - k_d1;
    end

  // ================================================================ D2: R_V, phi_E, glitch filter
  logic [14:0] rr_q10;             // R_R mod 32, 5.10
  logic [14:0] rv_q10;             // R_V mod 32, 5.10
  logic signed [14:0] phr_q10;     // raw phi_E = wrap32(R_R - R_V)
  logic signed [15:0] phe_q10;     // phi_E the filter uses (glitch-held), 5.10 signed
  logic signed [14:0] dv_q10;      // wrap32(R_V[k] - R_V[k-1] - FCW): frequency error, UI a cycle
  logic signed [11:0] theta_q12;   // FREF behind the R sampler, CK4 periods, wrapped to [-1/2, 1/2)
  logic        held;
  logic [7:0]  glitch_cnt;
  logic        rv_ok, dv_ok;
  logic signed [11:0] phl_q10;     // phe_q10 limited to +-2 UI: the filter's input

  logic [4:0]  nv_d2, ri_d2;
  logic [14:0] rv_d2, phr_d2, dphe_d2;
  logic signed [11:0] phl_d2;
  logic [12:0] u_d2;               // n mod 4 + 1 - eps: CKV periods since the edge of state 0, 2^-10
  logic        glitch;

  // R_V = n + 1 - eps;  phi_E = R_R - R_V = (R_R - (n + 1)) + eps
  assign nv_d2  = n_fref + 5'd1;
  assign ri_d2  = rr_q10[14:10] - nv_d2;
  assign rv_d2  = {nv_d2, 10'd0} - {5'd0, eps_q10};
  assign phr_d2 = {ri_d2, rr_q10[9:0]} + {5'd0, eps_q10};
  assign phl_d2 = ($signed(phr_d2) > 15'sd2047)  ? 12'sd2047 :
                  ($signed(phr_d2) < -15'sd2048) ? -12'sd2048 : 12'(phr_d2);
  assign u_d2   = {1'b0, n_fref[1:0], 10'd0} + 13'd1024 - {3'd0, eps_q10};

  // glitch filter (the 60 GHz ADPLL's, "Phase Detection and Glitch Removal"): a jump of more than
  // 1/2 UI from the value used last cycle is held for one cycle; never twice in a row, so a true
  // step passes a cycle late. Active with the loop closed.
  assign dphe_d2 = {ri_d2, rr_q10[9:0]} + {5'd0, eps_q10} - phe_q10[14:0];
  assign glitch  = closed && !held && tdc_hit && !hold_f &&
                   (($signed(dphe_d2) > 15'sd512) || ($signed(dphe_d2) < -15'sd512));

  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n) begin
      rv_q10 <= '0; phr_q10 <= '0; phe_q10 <= '0; phl_q10 <= '0; dv_q10 <= '0; theta_q12 <= '0;
      held <= 1'b0; rv_ok <= 1'b0; dv_ok <= 1'b0;
    end else begin
      rv_ok     <= tdc_hit;
      dv_ok     <= tdc_hit && rv_ok;
      rv_q10    <= rv_d2;
      phr_q10   <= phr_d2;
      if (tdc_hit && !glitch) begin   // a sample without a TDC transition (after reset) is held too
        phe_q10 <= 16'($signed(phr_d2));
        phl_q10 <= phl_d2;
      end
      held      <= glitch;
      dv_q10    <= rv_d2 - rv_q10 - 15'(FCW << 10);
      theta_q12 <= 12'(u_d2 - 13'(thr_pos));
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)                             glitch_cnt <= '0;
    else if (glitch && glitch_cnt != 8'hff) glitch_cnt <= glitch_cnt + 8'd1;

  // R_R += FCW every CKR (a no-op mod 32 for FCW = 32); loaded from R_V in ALIGN (R3)
  logic load_rr;
  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n)      rr_q10 <= '0;
    else if (load_rr || realign) rr_q10 <= rv_d2;
    else              rr_q10 <= rr_q10 + 15'(FCW << 10);

  // sel_fall: F when FREF lies within a quarter CK4 period of the R sampler's edge, R beyond, with
  // 1/16 hysteresis, from theta carried forward by 5 cycles of measured frequency error (the select
  // set at CKR edge k+4 serves FREF edge k+5). The dv used is the last one that agreed within 1/2 UI
  // with the one before it, so a count error never steers the select.
  localparam int SEL_AHEAD = 5;
  logic signed [14:0] dv_prev, dvp, ddv;
  logic [11:0] th_pred, th_abs;
  logic        dv_agree;         // dv within 1/2 UI of the one before it (also the windows' test)
  assign ddv      = dv_q10 - dv_prev;
  assign dv_agree = dv_ok && (ddv <= 15'sd512) && (ddv >= -15'sd512);
  assign th_pred = 12'(theta_q12 + SEL_AHEAD * dvp);
  assign th_abs  = th_pred[11] ? 12'(-th_pred) : th_pred;
  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n) begin
      sel_fall <= 1'b0; dv_prev <= '0; dvp <= '0;
    end else begin
      dv_prev <= dv_q10;
      if (dv_agree) dvp <= dv_q10;
      if (rv_ok) begin
        if      (th_abs < 12'd896)  sel_fall <= 1'b1;   // 1/4 - 1/32
        else if (th_abs > 12'd1152) sel_fall <= 1'b0;   // 1/4 + 1/32
      end
    end

  // ================================================================ learning
  // TDC period (R18): the distance between the first two transitions of a code is P - RF after a
  // rising first transition and P + RF after a falling one (P, RF in steps); 2^P_LOG of each,
  // taken while the phase sweeps, give P and RF to a fraction of a step. Learning reads D1.
  localparam int PN = 1 << P_LOG;
  logic [10:0] sum_r, sum_f;
  logic [P_LOG:0] num_r, num_f;
  logic        per_en, per_clear, per_full;
  logic [15:0] p_new_q8;
  logic signed [15:0] rf_new_q8;
  logic signed [31:0] rf_prod;
  assign per_full  = (num_r == (P_LOG+1)'(PN)) && (num_f == (P_LOG+1)'(PN));
  assign p_new_q8  = 16'({5'd0, sum_r} + {5'd0, sum_f}) << (7 - P_LOG);
  assign rf_new_q8 = 16'($signed({5'd0, sum_f}) - $signed({5'd0, sum_r})) <<< (7 - P_LOG);

  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n) begin
      sum_r <= '0; sum_f <= '0; num_r <= '0; num_f <= '0;
    end else if (per_clear) begin
      sum_r <= '0; sum_f <= '0; num_r <= '0; num_f <= '0;
    end else if (per_en && per_ok && !hold) begin
      if (!per_fall && num_r != (P_LOG+1)'(PN)) begin sum_r <= sum_r + 11'(per_dk); num_r <= num_r + 1'b1; end
      if ( per_fall && num_f != (P_LOG+1)'(PN)) begin sum_f <= sum_f + 11'(per_dk); num_f <= num_f + 1'b1; end
    end

  // the divider for the calibration's quotients (below)
  logic        div_start, div_busy, div_done;
  logic [39:0] div_num, div_quot;
  logic [15:0] div_den;
  logic [6:0]  div_bits;

  // the state window (R14) and the samplers' instants: one histogram, used twice
  logic        h_clear, h_en, h_obs, h_scan, h_full, h_grew, h_done, h_ok, h_kind_ok;
  logic [4:0]  h_bin, h_start;
  logic [5:0]  h_len;
  logic        learn_t;              // 1: the histogram takes theta's samples
  il_hist32 #(.FILL(12)) u_hist (
    .clk(ckr), .rst_n(arst_n), .clear(h_clear), .en(h_en), .bin(h_bin), .obs(h_obs), .scan(h_scan),
    .full(h_full), .grew(h_grew), .done(h_done), .ok(h_ok), .start(h_start), .len(h_len));
  assign h_bin = learn_t ? u_d2[11:7] : eps_q10[9:5];
  assign h_obs = learn_t ? obs_t : obs_d;

  // the state window is learned for each kind of edge in turn (h_kind 0: rising-bit edges, 1:
  // falling-bit ones) on the samples whose sb reads 01 (it has seen edge 1, a rising g0, and not
  // edge 2) or 10 (edge 3, a falling g0): sa and sb then disagree exactly on (d - D, d) of that edge
  // alone; every other reading near d also arises from a neighbouring edge. Near d and near d - D the
  // samplers read either state over the clock path's window, so the histogram's run of disagreement
  // ends anywhere inside those two regions; its middle is the window's middle all the same, and the
  // share of disagreements among the pass's samples (the phase sweeps evenly) is D. d is the middle
  // plus D/2. The falling kind's d is taken within half a period of the rising kind's, so that both
  // count the same edge.
  logic        h_kind;
  logic [11:0] dn_all, dn_dis;       // the pass's samples and disagreements
  logic [10:0] dw_q10;               // D from their ratio (the divider, during the scan)
  logic signed [12:0] ld_dsep, ld_dadj, ld_dmid;
  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n)                    begin dn_all <= '0; dn_dis <= '0; end
    else if (h_clear)               begin dn_all <= '0; dn_dis <= '0; end
    else if (h_en && cstep == C_D && dn_all != 12'hfff) begin
      dn_all <= dn_all + 12'd1;
      dn_dis <= dn_dis + 12'(obs_d);
    end
  assign dw_q10  = div_quot[10:0];
  assign ld_dmid = (13'(11'd1024 - 11'({h_start, 5'd0}) - 11'({h_len, 4'd0})) & 13'h3FF) + 13'(dw_q10 >> 1);
  assign h_kind_ok = (sb_d == (h_kind ? 2'b10 : 2'b01));

  // tracking: tau = 1 - eps against d and d - D of each kind, the CK4 phase against both instants.
  // Before TRACK, while the phase sweeps, d_r is tracked on the samples with sb = 01 and d_f on those
  // with sb = 10, as they are learned (a reading of 00 or 11 on both samplers near d also arises from
  // the sb switch of the edge before), and each kind's d - D follows its d. In TRACK FREF stands
  // still, so its samples all come from one state of the divider and one edge: a sample counts for
  // the d of the kind of sb's last switch (sb[0] = 1: rising-bit), and for the d - D of that kind
  // when sa and sb disagree, else of the kind of sb's next switch (sb[1] = 0: rising-bit). Each edge
  // moves on its own: one whose either-state region holds FREF settles where FREF is, and moving the
  // others with it (tried) dragged them all by up to half that region.
  logic        trk_en, ld_d, ld_t, trk_d_en, trk_fast, kb_d, kb_e2;
  logic signed [12:0] tau, del_dr, del_df, del_e2r, del_e2f, ld_dval, ld_e2val;
  logic signed [11:0] del_r, del_f, ld_rval, ld_fval;
  logic signed [1:0]  dir_dr, dir_df, dir_e2r, dir_e2f;
  assign tau     = 13'sd1024 - 13'($signed({1'b0, eps_q10}));
  assign del_dr  = 13'($signed(10'(tau - d_r_pos)));
  assign del_df  = 13'($signed(10'(tau - d_f_pos)));
  assign del_e2r = 13'($signed(10'(tau - e2_r_pos)));
  assign del_e2f = 13'($signed(10'(tau - e2_f_pos)));
  assign kb_d    = sb_d[0];
  assign kb_e2   = obs_d ? sb_d[0] : !sb_d[1];
  assign del_r  = 12'(u_d2) - thr_pos;
  assign del_f  = 12'(u_d2) - thf_pos;
  assign ld_dsep  = ld_dmid - d_r_pos;
  assign ld_dadj  = !h_kind ? 13'sd0 : (ld_dsep > 13'sd512) ? -13'sd1024 :
                    (ld_dsep <= -13'sd512) ? 13'sd1024 : 13'sd0;
  assign ld_dval  = ld_dmid + ld_dadj;
  assign ld_e2val = ld_dval - 13'(dw_q10);
  assign ld_fval  = 12'({h_start, 7'd0});
  assign ld_rval  = 12'({h_start, 7'd0} + {h_len, 7'd0});
  // the state's edges are tracked from their learning on (in FAIL too: the decode stays right while
  // the loop is open), by 2 units before TRACK (the histogram's edge lies anywhere in the region where
  // the samplers read either state), by 1/16 in TRACK
  assign trk_d_en = tdc_hit && !hold && (seq_state != S_ALIVE) &&
                    ((seq_state != S_CAL) || (cstep >= C_T));
  assign trk_fast = (seq_state != S_TRACK);

  il_edge_track #(.W(13), .FRAC(4), .WIN(128), .RESET(STATE_D_Q10), .FAST(5)) u_trk_d (
    .clk(ckr), .rst_n(arst_n), .load(ld_d && !h_kind), .load_val(ld_dval),
    .en(trk_d_en && (trk_fast ? sb_d == 2'b01 : kb_d)), .fast(trk_fast), .delta(del_dr), .obs(obs_d),
    .after(1'b0), .ext(1'b0), .ext_step(4'sd0), .dir(dir_dr), .pos(d_r_pos));
  il_edge_track #(.W(13), .FRAC(4), .WIN(128), .RESET(STATE_D_Q10), .FAST(5)) u_trk_df (
    .clk(ckr), .rst_n(arst_n), .load(ld_d && h_kind), .load_val(ld_dval),
    .en(trk_d_en && (trk_fast ? sb_d == 2'b10 : !kb_d)), .fast(trk_fast), .delta(del_df), .obs(obs_d),
    .after(1'b0), .ext(1'b0), .ext_step(4'sd0), .dir(dir_df), .pos(d_f_pos));
  il_edge_track #(.W(13), .FRAC(4), .WIN(128), .RESET(STATE_D_Q10 - STATE_W_Q10), .FAST(5)) u_trk_e2 (
    .clk(ckr), .rst_n(arst_n), .load(ld_d && !h_kind), .load_val(ld_e2val),
    .en(trk_d_en && !trk_fast && kb_e2), .fast(trk_fast), .delta(del_e2r), .obs(obs_d), .after(1'b1),
    .ext(trk_fast), .ext_step(4'(dir_dr)), .dir(dir_e2r), .pos(e2_r_pos));
  il_edge_track #(.W(13), .FRAC(4), .WIN(128), .RESET(STATE_D_Q10 - STATE_W_Q10), .FAST(5)) u_trk_e2f (
    .clk(ckr), .rst_n(arst_n), .load(ld_d && h_kind), .load_val(ld_e2val),
    .en(trk_d_en && !trk_fast && !kb_e2), .fast(trk_fast), .delta(del_e2f), .obs(obs_d), .after(1'b1),
    .ext(trk_fast), .ext_step(4'(dir_df)), .dir(dir_e2f), .pos(e2_f_pos));
  il_edge_track #(.W(12), .FRAC(4), .WIN(256), .RESET(THETA_CK4_Q12)) u_trk_r (
    .clk(ckr), .rst_n(arst_n), .load(ld_t), .load_val(ld_rval), .en(trk_en && tdc_hit),
    .fast(1'b0), .delta(del_r), .obs(obs_t), .after(1'b0), .ext(1'b0), .ext_step(4'sd0), .dir(),
    .pos(thr_pos));
  il_edge_track #(.W(12), .FRAC(4), .WIN(256), .RESET(THETA_CK4_Q12 + 2048)) u_trk_f (
    .clk(ckr), .rst_n(arst_n), .load(ld_t), .load_val(ld_fval), .en(trk_en && tdc_hit),
    .fast(1'b0), .delta(del_f), .obs(obs_t), .after(1'b1), .ext(1'b0), .ext_step(4'sd0), .dir(),
    .pos(thf_pos));

  // the divider for the calibration's quotients
  il_div #(.NW(40), .DW(16)) u_div (
    .clk(ckr), .rst_n(arst_n), .start(div_start), .num(div_num), .den(div_den), .nbits(div_bits),
    .busy(div_busy), .done(div_done), .quot(div_quot));

  // ================================================================ F1, F2: PI filter, fine code
  logic        gear;               // 1 wide, 0 tracking
  logic signed [33:0] p_q22;       // F1: (G_P + G_I) phi, fine LSB Q22
  logic signed [33:0] inc_q22;     // F1: G_I phi
  logic signed [31:0] integ;       // integrator rho * sum(phi_E), fine LSB, 22 fraction bits
  logic [7:0]  fi_cnt;             // fine code, 0 .. 128
  logic [7:0]  fi_cnt_out;         // the fine count driven
  logic [127:0] fi_q;              // the fine bank's lines
  logic signed [33:0] p_f1, inc_f1;
  logic signed [31:0] integ_nx;
  logic [7:0]  fi_nx, fi_sel;
  logic [127:0] fi_th;
  logic        closed_f1;
  logic        restart;            // loss of lock out of band, failed re-centring or wide-gear timeout
  logic        relock;             // loss of lock in band: ALIGN again on the same codes (R49)
  logic        fi_load;            // the sequencer sets the fine code (measurements, ALIGN)
  logic [7:0]  fi_load_val;
  logic        rc_go, rc_up;       // re-centring: move the integrator now, the mid code next cycle
  logic [20:0] g_q12 [4];          // alpha_trk, rho_trk, alpha_wid, rho_wid in fine LSB per UI
  logic [20:0] g_f;
  logic [1:0]  g_sel;
  logic [20:0] gpi_trk, gpi_wid;

  // one multiplier forms the four gains in turn, each refreshed every 4 cycles (the registers and
  // the scale change only between calibrations)
  il_gain_scale u_gs (.m(gain_m_k[g_sel]), .s(gain_s_k[g_sel]), .scale_q12(scale_q12), .g_q12(g_f));
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      for (int j = 0; j < 4; j++) g_q12[j] <= '0;
      g_sel <= '0;
    end else begin
      g_q12[g_sel] <= g_f;
      g_sel <= g_sel + 2'd1;
    end
  assign gpi_trk = g_q12[0] + g_q12[1];
  assign gpi_wid = g_q12[2] + g_q12[3];

  // The phase error's offset and dither in TRACK (rtl/il_dither.sv: half a TDC step moves the lock
  // point from a bin's centre to its edge, and a white part half a step wide breaks the limit cycle
  // inside one step); the lock detector and the glitch filter see phi_E without it.
  logic signed [11:0] dith_q10;    // offset and dither, 2^-10 UI
  logic signed [12:0] phd_sum;
  logic signed [11:0] phd_q10;     // the filter's input: phl_q10 + dith_q10, held to 12 bits
  il_dither u_dither (.clk(ckr), .rst_n(arst_n), .en(seq_state == S_TRACK), .g_q16(g_q16),
                      .off_q3(4'd4), .wid_q3(4'd4), .d_q10(dith_q10));
  assign phd_sum = 13'(phl_q10) + 13'(dith_q10);
  assign phd_q10 = (phd_sum > 13'sd2047) ? 12'sd2047 : (phd_sum < -13'sd2048) ? -12'sd2048 : 12'(phd_sum);

  il_pi_gain u_gain (
    .phi_q10(phd_q10), .gear(gear), .gpi_trk(gpi_trk), .gi_trk(g_q12[1]), .gpi_wid(gpi_wid),
    .gi_wid(g_q12[3]), .p_q22(p_f1), .inc_q22(inc_f1));
  il_pi_sum #(.FI_CENTRE(FI_CENTRE)) u_sum (
    .p_q22(p_q22), .inc_q22(inc_q22), .integ(integ), .integ_nx(integ_nx), .fi_cnt(fi_nx));
  assign fi_sel = fi_load ? fi_load_val : fi_nx;
  il_therm u_th (.cnt(fi_sel), .fi(fi_th));

  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n) begin
      p_q22 <= '0; inc_q22 <= '0; closed_f1 <= 1'b0;
      integ <= '0; fi_cnt <= 8'(FI_CENTRE); fi_q <= FI_RESET;
    end else begin
      // with the loop open the products are 0, so that in ALIGN the fine code follows the integrator
      // alone (after a relock in band it holds the frequency the loop had)
      p_q22     <= (closed && !restart && !relock) ? p_f1 : 34'sd0;
      inc_q22   <= (closed && !restart && !relock) ? inc_f1 : 34'sd0;
      closed_f1 <= closed && !restart && !relock;
      if (restart) begin
        integ <= '0; fi_cnt <= 8'(FI_CENTRE); fi_q <= FI_RESET;
      end else if (fi_load) begin
        integ <= '0; fi_cnt <= fi_load_val; fi_q <= fi_th;
      end else if (seq_state == S_ALIGN && !hold) begin
        fi_cnt <= fi_nx; fi_q <= fi_th;
      end else if (closed && closed_f1 && !hold_f) begin
        // a re-centring moves the integrator by the mid step now and the mid code at the next
        // edge, when the fine code that follows from the moved integrator reaches the DCO with it
        integ  <= rc_go ? (rc_up ? integ_nx + 32'({mstep_q8, 14'd0}) : integ_nx - 32'({mstep_q8, 14'd0}))
                        : integ_nx;
        fi_cnt <= fi_nx; fi_q <= fi_th;
      end
    end

  // lock: |phi_E| < 1/8 for LOCK_IN consecutive cycles; loss: |phi_E| > 1/2 for LOCK_OUT cycles, or
  // a failed re-centring; all held while HOLD is set
  logic [6:0]  lk_cnt;
  logic [15:0] phe_abs;
  logic        lock_lost, rc_fail, in_band, loss_fail;
  logic [7:0]  loss_cnt;
  logic [1:0]  loss_tries;         // losses since lock last held LOCK_GOOD cycles (R37; LOSS_TRIES <= 4)
  logic [11:0] good_cnt;
  assign phe_abs   = phe_q10[15] ? 16'(-phe_q10) : 16'(phe_q10);
  assign lock_lost = lock && !hold_f && (((phe_abs > 16'd512) && (lk_cnt == 7'(LOCK_OUT - 1))) || rc_fail);
  // the frequency still in band: no failed re-centring and the integrator well inside its range
  assign in_band   = !rc_fail && (integ < $signed(32'(RELOCK_INTEG <<< 22))) &&
                     (integ > -$signed(32'(RELOCK_INTEG <<< 22)));
  assign loss_fail = lock_lost && (loss_tries == 2'(LOSS_TRIES - 1));
  assign relock    = lock_lost && in_band && !loss_fail;
  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n) begin
      lock <= 1'b0; lk_cnt <= '0;
    end else if (!closed || restart || relock) begin
      lock <= 1'b0; lk_cnt <= '0;
    end else if (hold_f) begin
      // lock and its counter held
    end else if (!lock) begin
      if (phe_abs < 16'd128) begin
        if (lk_cnt == 7'(LOCK_IN - 1)) begin lock <= 1'b1; lk_cnt <= '0; end
        else lk_cnt <= lk_cnt + 7'd1;
      end else lk_cnt <= '0;
    end else begin
      if (phe_abs > 16'd512) begin
        if (lk_cnt == 7'(LOCK_OUT - 1)) begin lock <= 1'b0; lk_cnt <= '0; end
        else lk_cnt <= lk_cnt + 7'd1;
      end else lk_cnt <= '0;
    end
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)                                 loss_cnt <= '0;
    else if (lock_lost && loss_cnt != 8'hff)    loss_cnt <= loss_cnt + 8'd1;

  // losses are counted until lock holds LOCK_GOOD cycles; the LOSS_TRIES-th ends in FAIL, so a
  // target that no band holds does not cycle search, lock, loss without end
  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n) begin
      loss_tries <= '0; good_cnt <= '0;
    end else if (restart_req || manual_k) begin
      loss_tries <= '0; good_cnt <= '0;
    end else if (lock_lost) begin
      loss_tries <= loss_tries + 2'd1; good_cnt <= '0;
    end else if (lock && !hold_f) begin
      if (good_cnt == 12'(LOCK_GOOD - 1)) loss_tries <= '0;
      else good_cnt <= good_cnt + 12'd1;
    end

  // ================================================================ sequencer
  // Band search: binary, a bank bit at 1 lowers f; trial = found bits | the bit under test; the
  // window sums dv (frequency error, UI a cycle); a positive sum (too fast) keeps the bit. After the
  // last bit the code's neighbour across the target is measured and the nearer kept (R3).
  logic [3:0]  co_q;
  logic [5:0]  mi_q;
  logic [12:0] cnt;                // settle / window / wait counter
  logic [1:0]  ph;                 // 0 settling after a code change, 1 summing, 2 deciding
  logic [2:0]  sbit;
  logic        nb;
  logic signed [23:0] acc;         // window sum of dv, UI 5.10
  logic signed [23:0] err_last;
  logic [5:0]  code_last;
  logic signed [23:0] sum_a, sum_b, sum_c;
  logic        mid_down;           // window C was taken at mi - 1
  logic [9:0]  stall;              // cycles without a new filled group
  logic [3:0]  co_steps;           // CO steps for lack of a sweep (R24)
  logic [2:0]  wide_fails;
  logic [3:0]  rc_wait;
  logic        rc_pend, rc_pend_up;
  logic [10:0] p_wait;

  logic signed [23:0] acc_abs, err_abs, dab, dac;
  logic [5:0]  code_cur, code_max, code_keep, code_nb, code_done;
  logic [12:0] win_last;
  logic        keep, win_end, settled;
  // a window's sum telescopes to R_V at its two ends, so a count error there stays in it (R36): the
  // window is taken again when its first dv or the dv after its last fails dv_agree (a count error
  // at R_V[k] moves dv[k] and dv[k + 1] by opposite counts), at most three times running
  logic        win_bad;          // the window's first dv failed dv_agree
  logic        dec_first;        // the first cycle of a window's decision
  logic        redo_win;
  logic [1:0]  redo;
  assign redo_win = dec_first && (win_bad || !dv_agree) && (redo != 2'd3);
  assign code_cur  = (seq_state == S_COARSE) ? {2'b00, co_q} : mi_q;
  assign code_max  = (seq_state == S_COARSE) ? 6'd15 : 6'd63;
  assign win_last  = (seq_state == S_COARSE) ? 13'(COARSE_WIN - 1) :
                     (seq_state == S_MID)    ? 13'(MID_WIN - 1) : 13'(MEAS_WIN - 1);
  assign keep      = (acc > 0);
  assign code_keep = keep ? code_cur : (code_cur & ~(6'd1 << sbit));
  assign code_nb   = keep ? code_cur + 6'd1 : code_cur - 6'd1;
  assign acc_abs   = acc[23]      ? -acc      : acc;
  assign err_abs   = err_last[23] ? -err_last : err_last;
  assign code_done = (nb && !(acc_abs < err_abs)) ? code_last : code_cur;
  assign settled   = (ph == 2'd0) && (cnt == 13'(SEARCH_SETTLE - 1));
  assign win_end   = (ph == 2'd1) && (cnt == win_last);
  assign dab       = sum_a - sum_b;
  assign dac       = mid_down ? sum_c - sum_a : sum_a - sum_c;

  // at a band end (mid code 63 and the loop wants it higher, or 0 and lower) there is no re-centring:
  // the loop holds lock on the fine code's outer codes, and loses it only when the fine code rails
  assign rc_fail  = (seq_state == S_TRACK) && !hold_f && closed_f1 &&
                    (((fi_nx == 8'd128) && (mi_q == 6'd63)) || ((fi_nx == 8'd0) && (mi_q == 6'd0)));
  assign restart  = (lock_lost && !relock) || (seq_state == S_WIDE && cnt == 13'(WIDE_TIMEOUT - 1) && !hold_f);
  assign load_rr  = (seq_state == S_ALIGN) && (cnt == 13'(SETTLE_CYCLES - 1));
  assign per_en   = (seq_state == S_CAL) && (cstep == C_P || cstep == M_A || cstep == M_B);
  assign learn_t  = (cstep == C_T);
  assign h_en     = (seq_state == S_CAL) && tdc_hit && !hold &&
                    (cstep == C_P || (cstep == C_D && h_kind_ok) || cstep == C_T);
  assign trk_en   = (seq_state == S_TRACK) && !hold;
  assign ld_d     = (seq_state == S_CAL) && (cstep == C_DSCAN) && h_done && h_ok && !div_busy && !div_start;
  assign ld_t     = (seq_state == S_CAL) && (cstep == C_TSCAN) && h_done && h_ok;

  // re-centring (R3): in TRACK, FI outside 32 .. 96 steps the mid code by one; FI < 32 (the loop
  // wants more frequency) lowers it and takes the mid step off the integrator. Not while
  // |phi_E| > 1/2: after a phase hit the proportional path alone takes FI out of 32 .. 96.
  assign rc_up = fi_nx > 8'd96;
  assign rc_go = (seq_state == S_TRACK) && !hold_f && closed_f1 && (rc_wait == 4'd0) && !rc_pend &&
                 (phe_abs <= 16'd512) &&
                 ((fi_nx < 8'd32) || (fi_nx > 8'd96)) && (rc_up ? (mi_q != 6'd63) : (mi_q != 6'd0));

  // divider operands
  always_comb begin
    div_num = '0; div_den = '0; div_bits = 7'd40;
    case (cstep)
      C_PDIV, M_C: begin div_num = 40'd1 << 24; div_den = p_new_q8;      div_bits = 7'd25; end
      M_KDIV:      begin div_num = 40'd1 << 36; div_den = 16'(dab <<< 1); div_bits = 7'd37; end
      C_DSCAN:     begin div_num = 40'(dn_dis) << 10; div_den = 16'(dn_all); div_bits = 7'd22; end
      default:     begin div_num = 40'(dac) << 15; div_den = 16'(dab);    div_bits = 7'd40; end
    endcase
  end
  assign rf_prod = rf_new_q8 * $signed({2'b0, div_quot[13:0]});

  always_ff @(posedge ckr or negedge arst_n)
    if (!arst_n) begin
      seq_state <= S_ALIVE; cstep <= C_P; gear <= 1'b1; h_kind <= 1'b0;
      co_q <= 4'd8; mi_q <= 6'd32;
      cnt <= '0; ph <= 2'd0; sbit <= 3'd3; nb <= 1'b0;
      acc <= '0; err_last <= '0; code_last <= '0;
      sum_a <= '0; sum_b <= '0; sum_c <= '0; mid_down <= 1'b0;
      stall <= '0; co_steps <= '0; wide_fails <= '0;
      rc_wait <= '0; rc_pend <= 1'b0; rc_pend_up <= 1'b0; p_wait <= '0;
      win_bad <= 1'b0; dec_first <= 1'b0; redo <= '0;
      h_clear <= 1'b1; h_scan <= 1'b0; per_clear <= 1'b1; div_start <= 1'b0;
      fi_load <= 1'b0; fi_load_val <= 8'(FI_CENTRE);
      g_q16 <= 14'(G_RESET); rf_q10 <= 10'(TDC_RF_Q10); p_q8 <= 16'(P_RESET_Q8);
      khat <= 16'(KHAT_RESET); scale_q12 <= 24'(SCALE_RESET); mstep_q8 <= 16'(MSTEP_RESET);
    end else if (restart_req || (manual_k && seq_state != S_ALIVE)) begin
      // RESTART, or MANUAL set: back to ALIVE on the reset codes
      seq_state <= S_ALIVE; cstep <= C_P; gear <= 1'b1;
      co_q <= 4'd8; mi_q <= 6'd32; cnt <= '0; ph <= 2'd0; nb <= 1'b0;
      co_steps <= '0; wide_fails <= '0; rc_pend <= 1'b0;
      h_clear <= 1'b1; per_clear <= 1'b1; fi_load <= 1'b1; fi_load_val <= 8'(FI_CENTRE);
    end else if (relock) begin
      // lock lost in band (a phase hit): align again on the codes and the integrator it had
      seq_state <= S_ALIGN; gear <= 1'b1; cnt <= '0; rc_pend <= 1'b0;
    end else if (restart) begin
      // lock lost out of band, a failed re-centring or no lock in the wide gear: search again from
      // the reset codes; the last of WIDE_TRIES timeouts or of LOSS_TRIES losses ends in FAIL
      if ((!lock_lost && wide_fails == 3'(WIDE_TRIES - 1)) || loss_fail) seq_state <= S_FAIL;
      else                                                                 seq_state <= S_COARSE;
      if (!lock_lost) wide_fails <= wide_fails + 3'd1;
      gear <= 1'b1; co_q <= 4'd8; mi_q <= 6'd32;
      cnt <= '0; ph <= 2'd0; sbit <= 3'd3; nb <= 1'b0; acc <= '0; rc_pend <= 1'b0;
    end else if (hold) begin
      fi_load <= 1'b0;
    end else begin
      h_clear <= 1'b0; h_scan <= 1'b0; per_clear <= 1'b0; div_start <= 1'b0; fi_load <= 1'b0;
      dec_first <= win_end;
      if (dec_first && !redo_win) redo <= '0;
      case (seq_state)
        S_ALIVE:
          if (manual_k) cnt <= '0;
          else if (cnt == 13'(ALIVE_CYCLES - 1)) begin
            seq_state <= S_CAL; cstep <= C_P; cnt <= '0; stall <= '0;
            co_q <= 4'd8; mi_q <= 6'd32; h_clear <= 1'b1; per_clear <= 1'b1;
          end else cnt <= cnt + 13'd1;

        S_CAL:
          case (cstep)
            // learning on the reset band; the phase must visit every bin (R24)
            C_P, C_D, C_T: begin
              if (h_clear || per_clear) ;   // the histogram clears at this edge
              else if ((cstep == C_P && h_full && per_full) || (cstep != C_P && h_full)) begin
                stall <= '0;
                if (cstep == C_P) begin cstep <= C_PDIV; div_start <= 1'b1; end
                else begin
                  cstep <= (cstep == C_D) ? C_DSCAN : C_TSCAN; h_scan <= 1'b1;
                  div_start <= (cstep == C_D);   // D = 1024 dn_dis / dn_all during the scan
                end
              end else if (h_grew) stall <= '0;
              else if (stall == 10'(STALL_CYCLES - 1)) begin
                // the phase stands still: step CO and learn again
                stall <= '0; h_clear <= 1'b1; per_clear <= 1'b1; cstep <= C_P;
                co_q <= co_q + 4'd1; co_steps <= co_steps + 4'd1;
                if (co_steps == 4'd15) seq_state <= S_FAIL;
              end else stall <= stall + 10'd1;
            end

            C_PDIV:
              if (p_new_q8 < 16'(P_MIN_Q8) || p_new_q8 > 16'(P_MAX_Q8)) seq_state <= S_FAIL;
              else if (div_done) begin
                g_q16  <= div_quot[13:0];
                rf_q10 <= 10'(rf_prod >>> 14);
                p_q8   <= p_new_q8;
                cstep  <= C_D; h_kind <= 1'b0; h_clear <= 1'b1;
              end

            C_DSCAN, C_TSCAN:
              if (h_done && !div_busy && !div_start) begin
                if (!h_ok) seq_state <= S_FAIL;
                else if (cstep == C_DSCAN && !h_kind) begin
                  // the rising-bit edges' window is known: the falling-bit edges' next
                  cstep <= C_D; h_kind <= 1'b1; h_clear <= 1'b1; stall <= '0;
                end else if (cstep == C_DSCAN) begin cstep <= C_T; h_clear <= 1'b1; stall <= '0; end
                else begin
                  seq_state <= S_COARSE; cnt <= '0; ph <= 2'd0; sbit <= 3'd3; nb <= 1'b0;
                  co_q <= 4'd8; mi_q <= 6'd32;
                end
              end

            // measurements on the found band: windows of MEAS_WIN cycles
            M_A, M_B, M_C: begin
              // g and rf of the found band arrive during window C
              if (cstep == M_C && div_done) begin
                g_q16  <= div_quot[13:0];
                rf_q10 <= 10'(rf_prod >>> 14);
                p_q8   <= p_new_q8;
              end
              case (ph)
                2'd0: if (settled) begin ph <= 2'd1; cnt <= '0; acc <= '0; end
                      else cnt <= cnt + 13'd1;
                2'd1: begin
                  acc <= acc + 24'(dv_q10);
                  if (cnt == 13'd0) win_bad <= !dv_agree;
                  if (win_end) begin ph <= 2'd2; cnt <= '0; end
                  else cnt <= cnt + 13'd1;
                end
                default:
                  if (redo_win) begin
                    ph <= 2'd1; acc <= '0; redo <= redo + 2'd1;
                  end else if (cstep == M_A) begin
                    sum_a <= acc; cstep <= M_B; ph <= 2'd0;
                    fi_load <= 1'b1; fi_load_val <= 8'd128;
                  end else if (cstep == M_B) begin
                    // wait for the period samples; window C next, one mid step up the code (down
                    // at the top), FI 0, while g and rf are divided
                    sum_b <= acc;
                    if (per_full) begin
                      if (p_new_q8 < 16'(P_MIN_Q8) || p_new_q8 > 16'(P_MAX_Q8)) seq_state <= S_FAIL;
                      else begin
                        cstep <= M_C; ph <= 2'd0; cnt <= '0; div_start <= 1'b1;
                        mid_down <= (mi_q == 6'd63);
                        mi_q <= (mi_q == 6'd63) ? mi_q - 6'd1 : mi_q + 6'd1;
                        fi_load <= 1'b1; fi_load_val <= 8'd0;
                      end
                    end else if (p_wait == 11'(P_TIMEOUT - 1)) seq_state <= S_FAIL;
                    else p_wait <= p_wait + 11'd1;
                  end else if (!div_busy) begin
                    sum_c <= acc; cstep <= M_KDIV; ph <= 2'd0;
                    mi_q <= mid_down ? mi_q + 6'd1 : mi_q - 6'd1;
                    fi_load <= 1'b1; fi_load_val <= 8'(FI_CENTRE);
                  end
              endcase
            end

            M_KDIV:
              if (ph == 2'd0) begin
                if ((dab <<< 1) < 24'sd4096 || (dab <<< 1) > 24'sd40000) seq_state <= S_FAIL;
                else begin khat <= 16'(dab <<< 1); div_start <= 1'b1; ph <= 2'd1; end
              end else if (div_done) begin
                // the mid step is divided while the loop aligns and closes (M_MDIV below)
                scale_q12 <= div_quot[23:0]; cstep <= M_MDIV; div_start <= 1'b1;
                seq_state <= S_ALIGN; cnt <= '0; ph <= 2'd0;
              end

            default: seq_state <= S_FAIL;
          endcase

        S_COARSE, S_MID:
          case (ph)
            2'd0: if (settled) begin ph <= 2'd1; cnt <= '0; acc <= '0; end
                  else cnt <= cnt + 13'd1;
            2'd1: begin
              acc <= acc + 24'(dv_q10);
              if (cnt == 13'd0) win_bad <= !dv_agree;
              if (win_end) begin ph <= 2'd2; cnt <= '0; end
              else cnt <= cnt + 13'd1;
            end
            default: if (redo_win) begin
              ph <= 2'd1; acc <= '0; redo <= redo + 2'd1;
            end else begin
              ph <= 2'd0;
              if (!nb && sbit != 3'd0) begin
                if (seq_state == S_COARSE) co_q <= 4'(code_keep | (6'd1 << (sbit - 3'd1)));
                else                       mi_q <= code_keep | (6'd1 << (sbit - 3'd1));
                sbit <= sbit - 3'd1;
              end else if (!nb && !(keep && code_cur == code_max) && !(!keep && code_cur == 6'd0)) begin
                err_last <= acc; code_last <= code_cur; nb <= 1'b1;
                if (seq_state == S_COARSE) co_q <= 4'(code_nb);
                else                       mi_q <= code_nb;
              end else begin
                nb <= 1'b0;
                if (seq_state == S_COARSE) begin
                  co_q <= 4'(code_done);
                  seq_state <= S_MID; sbit <= 3'd5; mi_q <= 6'd32;
                end else begin
                  // measure on the found band, from FI 0: window A, with period samples
                  mi_q <= code_done;
                  seq_state <= S_CAL; cstep <= M_A; per_clear <= 1'b1; p_wait <= '0;
                  fi_load <= 1'b1; fi_load_val <= 8'd0;
                end
              end
            end
          endcase

        // SETTLE_CYCLES after the last code change R_R <- R_V; two more for phi_E to pass D2
        S_ALIGN:
          if (cnt == 13'(SETTLE_CYCLES + 1)) begin
            seq_state <= S_WIDE; gear <= 1'b1; cnt <= '0;
          end else cnt <= cnt + 13'd1;

        S_WIDE:
          if (lock) begin seq_state <= S_TRACK; gear <= 1'b0; cnt <= '0; wide_fails <= '0; end
          else cnt <= cnt + 13'd1;

        S_TRACK: begin
          if (rc_wait != 4'd0) rc_wait <= rc_wait - 4'd1;
          if (rc_go) begin rc_pend <= 1'b1; rc_pend_up <= rc_up; rc_wait <= 4'(RECENTRE_WAIT - 1); end
          if (rc_pend) begin
            rc_pend <= 1'b0;
            mi_q <= rc_pend_up ? mi_q + 6'd1 : mi_q - 6'd1;
          end
        end

        default: ;   // S_FAIL: only RESTART or rst_n leaves it
      endcase

      // the mid step's division, started as the loop aligns
      if (cstep == M_MDIV && div_done && seq_state != S_CAL) begin
        if (div_quot < 40'(M_MIN_Q8) || div_quot > 40'(M_MAX_Q8)) seq_state <= S_FAIL;
        else mstep_q8 <= div_quot[15:0];
        cstep <= M_DONE;
      end
    end

  // ================================================================ read mux (unsynchronised: doc/design.md)
  logic signed [15:0] d_rd, th_rd, sk_rd;
  assign d_rd  = 16'(d_pos);
  assign sk_rd = 16'(skew_q10);
  assign th_rd = 16'(thr_pos);
  assign rd_data =
    (rd_addr == 7'h00) ? {5'd0, ctrl_b} :
    (rd_addr == 7'h01) ? {4'd0, co_man} :
    (rd_addr == 7'h02) ? {2'd0, mi_man} :
    (rd_addr == 7'h03) ? fi_man :
    (rd_addr == 7'h04) ? gain_m_b[0] :
    (rd_addr == 7'h05) ? {3'd0, gain_s_b[0]} :
    (rd_addr == 7'h06) ? gain_m_b[1] :
    (rd_addr == 7'h07) ? {3'd0, gain_s_b[1]} :
    (rd_addr == 7'h08) ? gain_m_b[2] :
    (rd_addr == 7'h09) ? {3'd0, gain_s_b[2]} :
    (rd_addr == 7'h0A) ? gain_m_b[3] :
    (rd_addr == 7'h0B) ? {3'd0, gain_s_b[3]} :
    (rd_addr == 7'h10) ? amp_tab[7:0] :
    (rd_addr == 7'h11) ? amp_tab[15:8] :
    (rd_addr == 7'h12) ? amp_tab[23:16] :
    (rd_addr == 7'h13) ? amp_tab[31:24] :
    (rd_addr == 7'h20) ? {wd_event ^ wd_ack, seq_state, gear, pd_path, cal_fail, lock} :
    (rd_addr == 7'h21) ? {4'd0, co} :
    (rd_addr == 7'h22) ? {2'd0, mi} :
    (rd_addr == 7'h23) ? fi_cnt_out :
    (rd_addr == 7'h24) ? khat[7:0] :
    (rd_addr == 7'h25) ? khat[15:8] :
    (rd_addr == 7'h26) ? p_q8[7:0] :
    (rd_addr == 7'h27) ? p_q8[15:8] :
    (rd_addr == 7'h28) ? d_rd[7:0] :
    (rd_addr == 7'h29) ? d_rd[15:8] :
    (rd_addr == 7'h2A) ? w_q10[7:0] :
    (rd_addr == 7'h2B) ? {5'd0, w_q10[10:8]} :
    (rd_addr == 7'h2C) ? th_rd[7:0] :
    (rd_addr == 7'h2D) ? th_rd[15:8] :
    (rd_addr == 7'h2E) ? glitch_cnt :
    (rd_addr == 7'h2F) ? loss_cnt :
    (rd_addr == 7'h30) ? rf_q10[7:0] :
    (rd_addr == 7'h31) ? {6'd0, rf_q10[9:8]} :
    (rd_addr == 7'h32) ? mstep_q8[7:0] :
    (rd_addr == 7'h33) ? mstep_q8[15:8] :
    (rd_addr == 7'h34) ? sk_rd[7:0] :
    (rd_addr == 7'h35) ? sk_rd[15:8] :
    8'd0;

  // ================================================================ outputs
  logic [127:0] fi_man_th;
  il_therm u_th_man (.cnt(fi_man), .fi(fi_man_th));
  // MANUAL drives the codes from the bank directly, so that they reach the DCO with CKR stopped
  assign co       = ctrl_b[1] ? co_man : co_q;
  assign mi       = ctrl_b[1] ? mi_man : mi_q;
  assign fi       = ctrl_b[1] ? fi_man_th : fi_q;
  assign fi_cnt_out = ctrl_b[1] ? fi_man : fi_cnt;
  assign amp      = amp_tab[{co, 1'b0} +: 2];
  assign force_r  = ctrl_k[0];
  assign cal_fail = (seq_state == S_FAIL);
endmodule
