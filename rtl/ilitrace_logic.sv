// ilitrace: the loop logic on the retimed reference CKR (architecture, "Phase detector", "Logic";
// contract in doc/design.md). First cut: phase detector with glitch filter, start-up sequencer
// with coarse and mid band search by counting, type-II PI filter with two gears, lock detector.
// The SPI register file, TDC normalisation, DCO gain, re-centring and the CK4 watchdog are later
// work; their registers are the parameters below (reset values), and force_r is 0.
//
// Pipeline (R5). FREF edge k is sampled by the TDC, the state samples (sa at FREF, sb at FREF + D)
// and the retimer; then
//   CKR_CAP(k)  S1: q, sa, sb, cr, cf, path registered, no logic before (ckr_cap domain)
//   CKR(k+1)    S2: S1 registered once more on CKR, no logic before
//   CKR(k+2)    D1: TDC decode -> eps; sa or sb by eps; edge count n  (n_fref, eps_q10)
//   CKR(k+3)    D2: R_V, raw phi_E, glitch filter, theta, dv          (rv_q10, phe_q10)
//   CKR(k+4)    F1: PI filter products                                 (p_q22, inc_q22)
//   CKR(k+5)    F2: PI sum, rounding, fine code -> fi[], integrator    (fi, fi_cnt, integ)
// TOTAL LATENCY: the fine code reacts to FREF edge k at CKR edge k+5, i.e. 5 reference cycles plus
// CKR's delay behind FREF (1 to 2 CK4 periods, ~0.2 cycle): 5.2 REFERENCE CYCLES (the model uses it).
// Each stage is one decode, one multiply or one add deep. Why five: decode to fine code in two
// stages took 8-11 ns on the slow library (1.08 V, 125 C) against CKR's 6.5 ns; in these five,
// placed and repaired by OpenROAD on that library with ideal clocks, every path meets 6.5 ns (an
// estimate; the flow bench signs timing off). The loop gains below are set for this latency.
// The band search reads dv from D2: a code change at CKR edge j is clean in dv from CKR edge j+5.
`timescale 1ns/1ps
module ilitrace_logic #(
  parameter int N_TDC         = 46,        // TDC stages
  // step/T_CKV and the falling CKV/2 edges' offset against the rising ones, 2^-10 CKV periods: the
  // typical tdc bench (11.47 ps step, falling edges read 97.2 ps late); constants for now
  parameter int TDC_GAIN_Q10  = 47,
  parameter int TDC_RF_Q10    = 398,
  // the divider state's switch d after the TDC's CKV edge and its window w (2^-10 CKV periods):
  // sb is used where FREF falls within w/2 of d, sa elsewhere (il_pd_decode). d is the clock path's
  // switch after CKV_T (benches/clk_lib.py at typ: 129.6 ps, w 65.5 ps) in the TDC's frame, whose
  // sampling instants run 131.5 ps ahead of FREF and sa 23.7 ps behind it (tdc bench at typ):
  // -25.6 ps. w covers the clock path's window and the state samplers' 56 ps between rising and
  // falling g bits, up to D (111.7 ps). Constants now, registers in later work (R2, R14).
  parameter int STATE_D_Q10   = -105,
  parameter int STATE_W_Q10   = 457,
  // CK4's sampling instant behind the TDC's CKV edge, 2^-12 CK4 periods: CKV_D -> CK4 225 ps less
  // CKV_T's 2 ps lead (clk_lib at typ), plus the R sampler's aperture, 39 ps after CK4 (the
  // retimer's unit bench at typ), less the TDC frame's 131.5 ps lead: 130.5 ps of a 1 ns CK4 period
  parameter int THETA_CK4_Q12 = 534,
  parameter int FREF_HZ       = 125_000_000,
  parameter int KFINE_HZ      = 87_500,    // mean fine step near 4 GHz, typical dco bench (signoff sim dco --corner typ): a constant for now
  // loop gains, 8-bit mantissa and shift, for the 5.2-cycle latency below (z-domain check):
  // tracking 0.0359 / 1.50e-4: 1.02 MHz, 0.85-1.22 MHz over +-15 % loop gain, <= 0.86 dB peaking;
  // wide 0.0801 / 6.98e-4: 3.5 MHz, <= 0.96 dB peaking (settling and the phase-step test)
  parameter int ALPHA_TRK_M   = 147, parameter int ALPHA_TRK_S = 12,
  parameter int RHO_TRK_M     = 157, parameter int RHO_TRK_S   = 20,
  parameter int ALPHA_WID_M   = 164, parameter int ALPHA_WID_S = 11,
  parameter int RHO_WID_M     = 183, parameter int RHO_WID_S   = 18,
  parameter int ALIVE_CYCLES  = 16,        // CKR edges seen before the search starts
  parameter int SETTLE_CYCLES = 8,         // after a code change: DCO settling + the pipeline
  parameter int COARSE_WIN    = 64,        // coarse search window, CKR cycles
  parameter int MID_WIN       = 256,       // mid search window, CKR cycles
  parameter int LOCK_IN       = 64,        // |phi_E| < 1/8 for this many cycles: lock
  parameter int LOCK_OUT      = 4,         // |phi_E| > 1/2 for this many cycles: loss
  parameter int WIDE_TIMEOUT  = 4096,      // no lock in the wide gear within this: search again
  parameter logic [1:0] AMP_NOM = 2'd2     // DCO tail trim: 2 = nominal 2.5 mA (binary fingers around it)
) (
  input  logic         ckr,
  input  logic         ckr_cap,
  input  logic         ck4,        // for the CK4 watchdog (later work); unused here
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
  output logic         lock
);
  localparam int FCW       = 32;
  localparam int FI_CENTRE = 64;
  localparam logic [127:0] FI_RESET = {{(128 - FI_CENTRE){1'b0}}, {FI_CENTRE{1'b1}}};

  // sequencer states (seq_state)
  localparam logic [2:0] S_ALIVE  = 3'd0,  // count CKR edges: CKR is alive
                         S_COARSE = 3'd1,  // coarse 4-bit binary search, 64-cycle windows
                         S_MID    = 3'd2,  // mid 6-bit binary search, 256-cycle windows
                         S_ALIGN  = 3'd3,  // settle, then R_R <- R_V
                         S_WIDE   = 3'd4,  // loop closed, wide gear, until lock
                         S_TRACK  = 3'd5;  // loop closed, tracking gear (hitless switch)

  logic [2:0]  seq_state;
  logic        closed;                     // loop closed (S_WIDE, S_TRACK)
  assign closed = (seq_state == S_WIDE) || (seq_state == S_TRACK);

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

  // ================================================================ D1: TDC decode, edge count
  logic [2*N_TDC-1:0] first_d1;
  logic [5:0]  k_d1;
  logic [9:0]  eps_d1;
  logic        hit_d1;
  logic [4:0]  n_d1;

  il_tdc_decode #(.N(N_TDC), .TDC_GAIN_Q10(TDC_GAIN_Q10), .TDC_RF_Q10(TDC_RF_Q10)) u_tdc (
    .q(q_r), .first(first_d1), .k(k_d1), .eps_q10(eps_d1), .hit(hit_d1));

  il_pd_decode #(.N(N_TDC), .TDC_GAIN_Q10(TDC_GAIN_Q10), .TDC_RF_Q10(TDC_RF_Q10), .STATE_D_Q10(STATE_D_Q10),
                 .STATE_W_Q10(STATE_W_Q10), .THETA_CK4_Q12(THETA_CK4_Q12)) u_pd (
    .first(first_d1), .sa(sa_r), .sb(sb_r), .cr(cr_r), .cf(cf_r), .path(path_r), .n(n_d1));

  logic [4:0]  n_fref;      // CKV edge count at FREF, mod 32
  logic [9:0]  eps_q10;     // eps, 10 fraction bits
  logic        pd_path;     // retimer path of this sample (1: F)
  logic        tdc_hit;     // the TDC code had a transition

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      n_fref <= '0; eps_q10 <= '0; pd_path <= 1'b0; tdc_hit <= 1'b0;
    end else begin
      n_fref <= n_d1; eps_q10 <= eps_d1; pd_path <= path_r; tdc_hit <= hit_d1;
    end

  // ================================================================ D2: R_V, phi_E, glitch filter
  logic [14:0] rr_q10;             // R_R mod 32, 5.10
  logic [14:0] rv_q10;             // R_V mod 32, 5.10
  logic signed [14:0] phr_q10;     // raw phi_E = wrap32(R_R - R_V)
  logic signed [15:0] phe_q10;     // phi_E the filter uses (glitch-held), 5.10 signed
  logic signed [14:0] dv_q10;      // wrap32(R_V[k] - R_V[k-1] - FCW): frequency error, UI a cycle
  logic signed [11:0] theta_q12;   // FREF behind the CK4 rise, CK4 periods, wrapped to [-1/2, 1/2)
  logic        held;               // phe_q10 is a held value
  logic [7:0]  glitch_cnt;
  logic        rv_ok, dv_ok;       // rv_q10 (dv_q10) comes from valid TDC codes
  logic signed [11:0] phl_q10;     // phe_q10 limited to +-2 UI: the filter's input

  logic [4:0]  nv_d2, ri_d2;
  logic [14:0] rv_d2, phr_d2, dphe_d2;
  logic signed [11:0] phl_d2;
  logic [12:0] u_d2;
  logic        glitch;

  // R_V = n + 1 - eps;  phi_E = R_R - R_V = (R_R - (n + 1)) + eps: the integer subtraction is 5 bits
  // wide and only the fraction is added across all 15 (mod 32 = the 15-bit wrap)
  assign nv_d2  = n_fref + 5'd1;
  assign ri_d2  = rr_q10[14:10] - nv_d2;
  assign rv_d2  = {nv_d2, 10'd0} - {5'd0, eps_q10};
  assign phr_d2 = {ri_d2, rr_q10[9:0]} + {5'd0, eps_q10};
  assign phl_d2 = ($signed(phr_d2) > 15'sd2047)  ? 12'sd2047 :
                  ($signed(phr_d2) < -15'sd2048) ? -12'sd2048 : 12'(phr_d2);
  // theta = (n mod 4 + 1 - eps)/4 - theta_ck4; (n mod 4 + 1 - eps) in CKV periods, 2^-10, is
  // the CK4 phase in 2^-12 CK4 periods
  assign u_d2   = {1'b0, n_fref[1:0], 10'd0} + 13'd1024 - {3'd0, eps_q10};

  // glitch filter (the 60 GHz ADPLL's, "Phase Detection and Glitch Removal"): a jump of more than
  // 1/2 UI from the value used last cycle is held for one cycle; never twice in a row, so a true
  // step passes a cycle late. Active with the loop closed; in search phe_q10 follows the raw value.
  assign dphe_d2 = {ri_d2, rr_q10[9:0]} + {5'd0, eps_q10} - phe_q10[14:0];
  assign glitch  = closed && !held && tdc_hit &&
                   (($signed(dphe_d2) > 15'sd512) || ($signed(dphe_d2) < -15'sd512));

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      rv_q10 <= '0; phr_q10 <= '0; phe_q10 <= '0; phl_q10 <= '0; dv_q10 <= '0; theta_q12 <= '0;
      held <= 1'b0; glitch_cnt <= '0; rv_ok <= 1'b0; dv_ok <= 1'b0;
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
      if (glitch && glitch_cnt != 8'hff) glitch_cnt <= glitch_cnt + 8'd1;
      dv_q10    <= rv_d2 - rv_q10 - 15'(FCW << 10);   // FCW is 0 mod 32: kept for reading
      theta_q12 <= 12'(u_d2 - 13'(THETA_CK4_Q12));
    end

  // R_R += FCW every CKR (a no-op mod 32 for FCW = 32, written as the equation); loaded from R_V
  // at the end of the band search (state S_ALIGN) so that phi_E starts near 0 (R3).
  logic load_rr;
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)       rr_q10 <= '0;
    else if (load_rr) rr_q10 <= rv_d2;
    else              rr_q10 <= rr_q10 + 15'(FCW << 10);

  // sel_fall: F when FREF lies within a quarter CK4 period of the rising edge, R beyond, with 1/16
  // hysteresis (+-1/32 around 1/4), from the previous cycle's theta. The select set at CKR edge
  // k+4 serves FREF edge k+5, five cycles after the theta it comes from; FREF moves against CK4 by
  // dv/4 CK4 periods a cycle (dv in UI), which is dv in 2^-12 CK4 units, so theta is carried
  // forward by 5 dv: zero in lock, and it keeps the select fresh during the band search (frequency
  // off by up to 10 %). The dv used (dvp) is the last one that agreed within 1/2 UI with the one
  // before it, so a count error (which moves dv one way, then back) never steers the select.
  localparam int SEL_AHEAD = 5;
  logic signed [14:0] dv_prev, dvp, ddv;
  logic [11:0] th_pred, th_abs;
  assign ddv     = dv_q10 - dv_prev;
  assign th_pred = 12'(theta_q12 + SEL_AHEAD * dvp);
  assign th_abs  = th_pred[11] ? 12'(-th_pred) : th_pred;
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      sel_fall <= 1'b0; dv_prev <= '0; dvp <= '0;
    end else begin
      dv_prev <= dv_q10;
      if (dv_ok && (ddv <= 15'sd512) && (ddv >= -15'sd512)) dvp <= dv_q10;
      if (rv_ok) begin
        if      (th_abs < 12'd896)  sel_fall <= 1'b1;   // 1/4 - 1/32
        else if (th_abs > 12'd1152) sel_fall <= 1'b0;   // 1/4 + 1/32
      end
    end

  // ================================================================ F1, F2: PI filter, fine code
  logic        gear;               // 1 wide, 0 tracking
  logic signed [33:0] p_q22;       // F1: (G_P + G_I) phi, fine LSB Q22
  logic signed [33:0] inc_q22;     // F1: G_I phi
  logic signed [31:0] integ;       // integrator rho * sum(phi_E), fine LSB, 22 fraction bits
  logic [7:0]  fi_cnt;             // fine code, 0 .. 128
  logic signed [33:0] p_f1, inc_f1;
  logic signed [31:0] integ_nx;
  logic [7:0]  fi_nx;
  logic [127:0] fi_th;
  logic        closed_f1;          // the F1 products come from a closed-loop cycle
  logic        restart;            // loss of lock or wide-gear timeout: search again

  il_pi_gain #(.FREF_HZ(FREF_HZ), .KFINE_HZ(KFINE_HZ),
               .ALPHA_TRK_M(ALPHA_TRK_M), .ALPHA_TRK_S(ALPHA_TRK_S),
               .RHO_TRK_M(RHO_TRK_M), .RHO_TRK_S(RHO_TRK_S),
               .ALPHA_WID_M(ALPHA_WID_M), .ALPHA_WID_S(ALPHA_WID_S),
               .RHO_WID_M(RHO_WID_M), .RHO_WID_S(RHO_WID_S)) u_gain (
    .phi_q10(phl_q10), .gear(gear), .p_q22(p_f1), .inc_q22(inc_f1));
  il_pi_sum #(.FI_CENTRE(FI_CENTRE)) u_sum (
    .p_q22(p_q22), .inc_q22(inc_q22), .integ(integ), .integ_nx(integ_nx), .fi_cnt(fi_nx));
  il_therm u_th (.cnt(fi_nx), .fi(fi_th));

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      p_q22 <= '0; inc_q22 <= '0; closed_f1 <= 1'b0;
      integ <= '0; fi_cnt <= 8'(FI_CENTRE); fi <= FI_RESET;
    end else begin
      p_q22     <= p_f1;
      inc_q22   <= inc_f1;
      closed_f1 <= closed && !restart;
      if (restart) begin
        integ <= '0; fi_cnt <= 8'(FI_CENTRE); fi <= FI_RESET;
      end else if (closed && closed_f1) begin
        integ <= integ_nx; fi_cnt <= fi_nx; fi <= fi_th;
      end
    end

  // lock: |phi_E| < 1/8 for LOCK_IN consecutive cycles; loss: |phi_E| > 1/2 for LOCK_OUT cycles
  logic [6:0]  lk_cnt;
  logic [15:0] phe_abs;
  logic        lock_lost;
  assign phe_abs   = phe_q10[15] ? 16'(-phe_q10) : 16'(phe_q10);
  assign lock_lost = lock && (phe_abs > 16'd512) && (lk_cnt == 7'(LOCK_OUT - 1));
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0; lk_cnt <= '0;
    end else if (!closed || restart) begin
      lock <= 1'b0; lk_cnt <= '0;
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

  // ================================================================ sequencer and band search
  // Binary search of a bank (bank bits at 1 lower f): trial = found bits | the bit under test; the
  // window sums dv, the frequency error in units of f_ref/window; a positive sum (too fast) keeps
  // the bit. After the last bit the code's neighbour on the other side of the target is measured
  // and the nearer of the two kept (R3): residual <= 1/2 step + one count.
  logic [3:0]  co_q;
  logic [5:0]  mi_q;
  logic [12:0] cnt;                // settle / window / wait counter
  logic [1:0]  ph;                 // 0 settling after a code change, 1 summing, 2 deciding
  logic [2:0]  sbit;               // bit under test
  logic        nb;                 // measuring the neighbour
  logic signed [23:0] acc;         // window sum of dv, UI 5.10 (+8 bits for 256 cycles)
  logic signed [23:0] err_last;    // error of the last binary-search trial
  logic [5:0]  code_last;          // the last binary-search trial

  logic signed [23:0] acc_abs, err_abs;
  logic [5:0]  code_cur, code_max, code_keep, code_nb, code_done;
  logic [12:0] win_last;
  logic        keep;
  assign code_cur  = (seq_state == S_COARSE) ? {2'b00, co_q} : mi_q;
  assign code_max  = (seq_state == S_COARSE) ? 6'd15 : 6'd63;
  assign win_last  = (seq_state == S_COARSE) ? 13'(COARSE_WIN - 1) : 13'(MID_WIN - 1);
  assign keep      = (acc > 0);
  assign code_keep = keep ? code_cur : (code_cur & ~(6'd1 << sbit));
  assign code_nb   = keep ? code_cur + 6'd1 : code_cur - 6'd1;
  assign acc_abs   = acc[23]      ? -acc      : acc;
  assign err_abs   = err_last[23] ? -err_last : err_last;
  // the search's result: the nearer of the last trial and its neighbour (or the trial at the rail)
  assign code_done = (nb && !(acc_abs < err_abs)) ? code_last : code_cur;

  assign restart = lock_lost || (seq_state == S_WIDE && cnt == 13'(WIDE_TIMEOUT - 1));
  assign load_rr = (seq_state == S_ALIGN) && (cnt == 13'(SETTLE_CYCLES - 1));

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      seq_state <= S_ALIVE; gear <= 1'b1;
      co_q <= 4'd8; mi_q <= 6'd32;
      cnt <= '0; ph <= 2'd0; sbit <= 3'd3; nb <= 1'b0;
      acc <= '0; err_last <= '0; code_last <= '0;
    end else if (restart) begin
      seq_state <= S_COARSE; gear <= 1'b1;
      co_q <= 4'd8; mi_q <= 6'd32;
      cnt <= '0; ph <= 2'd0; sbit <= 3'd3; nb <= 1'b0; acc <= '0;
    end else begin
      case (seq_state)
        S_ALIVE:
          if (cnt == 13'(ALIVE_CYCLES - 1)) begin
            seq_state <= S_COARSE; cnt <= '0; ph <= 2'd0; sbit <= 3'd3; nb <= 1'b0;
            co_q <= 4'd8; mi_q <= 6'd32;
          end else cnt <= cnt + 13'd1;

        S_COARSE, S_MID:
          case (ph)
            2'd0:   // settle after a code change
              if (cnt == 13'(SETTLE_CYCLES - 1)) begin ph <= 2'd1; cnt <= '0; acc <= '0; end
              else cnt <= cnt + 13'd1;
            2'd1: begin   // sum the window
              acc <= acc + 24'(dv_q10);
              if (cnt == win_last) begin ph <= 2'd2; cnt <= '0; end
              else cnt <= cnt + 13'd1;
            end
            default: begin   // acc is the frequency error of code_cur
              ph <= 2'd0;
              if (!nb && sbit != 3'd0) begin
                // keep or clear this bit, try the next lower one
                if (seq_state == S_COARSE) co_q <= 4'(code_keep | (6'd1 << (sbit - 3'd1)));
                else                       mi_q <= code_keep | (6'd1 << (sbit - 3'd1));
                sbit <= sbit - 3'd1;
              end else if (!nb && !(keep && code_cur == code_max)) begin
                // last bit done: measure the neighbour across the target
                err_last <= acc; code_last <= code_cur; nb <= 1'b1;
                if (seq_state == S_COARSE) co_q <= 4'(code_nb);
                else                       mi_q <= code_nb;
              end else begin
                nb <= 1'b0;
                if (seq_state == S_COARSE) begin
                  co_q <= 4'(code_done);
                  seq_state <= S_MID; sbit <= 3'd5; mi_q <= 6'd32;
                end else begin
                  mi_q <= code_done;
                  seq_state <= S_ALIGN;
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
          if (lock) begin seq_state <= S_TRACK; gear <= 1'b0; cnt <= '0; end
          else cnt <= cnt + 13'd1;

        S_TRACK: ;   // loss of lock restarts the search (above)

        default: seq_state <= S_ALIVE;
      endcase
    end

  assign co      = co_q;
  assign mi      = mi_q;
  assign amp     = AMP_NOM;
  assign force_r = 1'b0;   // the register file's FORCE_R (later work): dual-edge from reset
endmodule
