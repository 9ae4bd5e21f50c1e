// retimer_top: the retimer bench's Verilog side, run in ngspice by d_cosim through benches/cosim.py
// (compile_cosim wraps it in its vector top). The transistor retimer, TDC (with its state samples
// sa, sb of the Johnson divider), divider and counter give the logic its inputs; the logic (rtl/,
// ilitrace_logic, untouched) drives sel_fall back to the retimer. This wrapper adds only a log: at
// every CKR rising edge, 1 ps after, when the logic's registers have taken the edge, one line with
// the logic's observed signals and, aligned with n_fref (stage D1, two CKR edges after the capture),
// the TDC code and the retimer outputs that the logic captured at CKR_CAP.
//
// Ports in the contract's order and names (q[45:0] is the nets q_45 .. q_0); compile_cosim splits
// its vectors into ports of at most 32 bits for ngspice 45's Icarus link. The log's name is
// `LOG_FILE (default retimer.log, in the run folder).
`timescale 1ps/1fs
`ifndef LOG_FILE
`define LOG_FILE "retimer.log"
`endif
module retimer_top (
  input  wire        ckr, input wire ckr_cap, input wire ck4, input wire rst_n,
  input  wire [45:0] q, input wire [1:0] sa, input wire [1:0] sb,
  input  wire [2:0]  cr, input wire [2:0] cf, input wire path,
  output wire        sel_fall, output wire force_r, output wire lock
);
  wire [3:0] co; wire [5:0] mi; wire [127:0] fi; wire [1:0] amp;
  ilitrace_logic u_logic (
    .ckr(ckr), .ckr_cap(ckr_cap), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb),
    .cr(cr), .cf(cf), .path(path),
    .co(co), .mi(mi), .fi(fi), .amp(amp), .sel_fall(sel_fall), .force_r(force_r), .lock(lock));

  // The same capture as the logic's S1 (at CKR_CAP) and S2 (at CKR), and one stage more, so that the
  // logged code belongs to the FREF edge whose n_fref and eps_q10 are logged on the same line.
  reg [45:0] q_c, q_1, q_2;
  reg [1:0]  sa_c, sb_c, sa_1, sb_1, sa_2, sb_2;
  reg [2:0]  cr_c, cf_c, cr_1, cf_1, cr_2, cf_2;
  reg        p_c, p_1, p_2;
  always @(posedge ckr_cap) begin
    q_c <= q; sa_c <= sa; sb_c <= sb; cr_c <= cr; cf_c <= cf; p_c <= path;
  end
  always @(posedge ckr) begin
    q_1 <= q_c; sa_1 <= sa_c; sb_1 <= sb_c; cr_1 <= cr_c; cf_1 <= cf_c; p_1 <= p_c;
    q_2 <= q_1; sa_2 <= sa_1; sb_2 <= sb_1; cr_2 <= cr_1; cf_2 <= cf_1; p_2 <= p_1;
  end

  integer fd;
  initial begin
    fd = $fopen(`LOG_FILE, "w");
    $fdisplay(fd, "# t_ps n_fref eps_q10 rv_q10 phr_q10 phe_q10 pd_path tdc_hit sel_fall force_r seq_state path cr cf sa sb q_hex");
  end
  // n_fref, eps_q10, pd_path (D1) and q_2 belong to FREF edge k at CKR edge k+2; rv_q10, phr_q10 and
  // phe_q10 (D2) to the edge before it.
  always @(posedge ckr) begin
    #1;
    $fdisplay(fd, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %h",
             $realtime, u_logic.n_fref, u_logic.eps_q10, u_logic.rv_q10, $signed(u_logic.phr_q10),
             $signed(u_logic.phe_q10), u_logic.pd_path, u_logic.tdc_hit, sel_fall, force_r,
             u_logic.seq_state, p_2, cr_2, cf_2, sa_2, sb_2, q_2);
    $fflush(fd);
  end
endmodule
