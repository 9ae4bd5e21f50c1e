// loop_top: the loop bench's Verilog side, one d_cosim instance around the real logic (rtl/,
// ilitrace_logic, untouched). The transistor analog top (spice/top.spice) gives the logic its
// inputs; the logic drives the codes, sel_fall and force_r back. This wrapper adds two things only:
//
// - the start "in lock" (doc/design.md, "Logic: signals the benches observe", the ALIGN route): a
//   reset pulse at the start, then the lock state preloaded by hierarchical assignment: the coarse
//   and mid codes, the integrator, the fine code that goes with it (so that the DCO runs at its
//   locked code from the start, not at the reset code), and the sequencer in ALIGN with its counter
//   preset, so that R_R is loaded from a valid R_V after the first FREF edges and the loop closes in
//   the wide gear two CKR edges later;
// - a log: at every CKR rising edge, 1 ps after (the logic's registers have taken the edge), one
//   line with the codes and the logic's observed signals.
//
// loop_params.vh is written by benches/loop_lib.py in the run folder: `CO, `MI, `INTEG (Q22),
// `FI_CNT, `ALIGN_CNT, `LOG_FILE; learned.vh by benches/pll.py: the logic's learned registers
// (TDC gain, period and falling offset, the state's switches of each kind of edge, the R and F
// sampler instants, K_DCO, the gains' scale and the mid step), each computed from the bench's own
// short runs at this corner as the logic learns it, preloaded with the lock state, so that the
// transistor loop starts on what the logic would have learned at the corner. The SPI port idles.
`timescale 1ps/1fs
`include "loop_params.vh"
`include "learned.vh"
module loop_top (
  input  wire        ckr, input wire ckr_cap, input wire ck4,
  input  wire [45:0] q, input wire [1:0] sa, input wire [1:0] sb,
  input  wire [2:0]  cr, input wire [2:0] cf, input wire path,
  output wire [3:0]  co, output wire [5:0] mi, output wire [127:0] fi, output wire [1:0] amp,
  output wire        sel_fall, output wire force_r
);
  reg rst_n;
  wire lock;
  ilitrace_logic u_logic (
    .ckr(ckr), .ckr_cap(ckr_cap), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb),
    .cr(cr), .cf(cf), .path(path),
    .co(co), .mi(mi), .fi(fi), .amp(amp), .sel_fall(sel_fall), .force_r(force_r), .lock(lock),
    .spi_csn(1'b1), .spi_sck(1'b0), .spi_mosi(1'b0), .spi_miso(), .cal_fail());

  // Reset on rst_n's falling edge (x -> 0 at time 0), release, then preload the lock state; all of
  // it within the first 2 ps of the run, before the first CKR edge.
  integer i;
  initial begin
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    #1;
    u_logic.co_q      = `CO;
    u_logic.mi_q      = `MI;
    u_logic.integ     = `INTEG;
    u_logic.fi_cnt    = `FI_CNT;
    for (i = 0; i < 128; i = i + 1) u_logic.fi_q[i] = (i < `FI_CNT);
    u_logic.g_q16     = `L_G_Q16;
    u_logic.rf_q10    = `L_RF_Q10;
    u_logic.p_q8      = `L_P_Q8;
    u_logic.khat      = `L_KHAT;
    u_logic.scale_q12 = `L_SCALE_Q12;
    u_logic.mstep_q8  = `L_MSTEP_Q8;
    u_logic.cstep     = 4'd12;       // calibration done
    u_logic.u_trk_d.acc   = (`L_DR_Q10)  * 16;   // the state's switches of each kind of edge
    u_logic.u_trk_df.acc  = (`L_DF_Q10)  * 16;
    u_logic.u_trk_e2.acc  = (`L_E2R_Q10) * 16;
    u_logic.u_trk_e2f.acc = (`L_E2F_Q10) * 16;
    u_logic.u_trk_r.acc  = (`L_THR_Q12) * 16;
    u_logic.u_trk_f.acc  = (`L_THF_Q12) * 16;
    u_logic.seq_state = 3'd3;        // ALIGN: R_R <- R_V when cnt reaches SETTLE_CYCLES - 1
    u_logic.cnt       = `ALIGN_CNT;
    u_logic.gear      = 1'b1;        // wide: it stays so until lock (64 cycles), after this run
  end

  // The log: one line a CKR rising edge.
  integer fd;
  initial begin
    fd = $fopen(`LOG_FILE, "w");
    $fdisplay(fd, "# t_ps co mi fi_cnt n_fref eps_q10 rv_q10 phr_q10 phe_q10 rr_q10 tdc_hit pd_path sel_fall seq_state gear lock glitch_cnt integ");
  end
  always @(posedge ckr) begin
    #1;
    $fdisplay(fd, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
              $realtime, co, mi, u_logic.fi_cnt, u_logic.n_fref, u_logic.eps_q10, u_logic.rv_q10,
              $signed(u_logic.phr_q10), $signed(u_logic.phe_q10), u_logic.rr_q10, u_logic.tdc_hit,
              u_logic.pd_path, sel_fall, u_logic.seq_state, u_logic.gear, lock, u_logic.glitch_cnt,
              $signed(u_logic.integ));
    $fflush(fd);
  end
endmodule
