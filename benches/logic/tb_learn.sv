// the logic's own learning at one set of loop values: ilitrace_logic around the behavioural loop
// (lb_loop, lb_retimer) from RST_N to lock, no register written; then the registers it learned, and
// its fine code's answer to a quarter-UI FREF phase step in lock (the pipeline's latency). The
// values come from lb_learn.svh (task load_values), which benches/logic.py learn() writes from the
// model bench's own runs at a corner. Every line is one of
//   check learn NAME pass|fail DETAIL
//   figure learn NAME NUMBER
//   end learn checks=N failures=M
`timescale 1ps/1fs
module tb_learn;
  localparam int  LOCK_BOUND = 16384;       // reference cycles from reset to lock, at most
  localparam int  SETTLED    = 1024;        // cycles in lock before the registers are read
  localparam int  QUIET      = 16;          // CKR edges whose fine code is the one before the step
  localparam real STEP_UI    = 0.25;

  string  case_name = "learn";
  integer n_checks = 0, n_fail = 0;

  logic        fref = 1'b0, rst_n;
  logic        ckr, ckr_cap, ck4, path;
  logic [2:0]  c, cr, cf;
  logic [45:0] q;
  logic [1:0]  sa, sb, amp;
  logic [3:0]  co;
  logic [5:0]  mi;
  logic [127:0] fi;
  logic        sel_fall, force_r, lock;
  wire         spi_miso, cal_fail;
  integer      tag_ckr, tag_cap;

  lb_loop u_loop (.fref(fref), .co(co), .mi(mi), .fi(fi), .ck4(ck4), .c(c), .q(q), .sa(sa), .sb(sb));
  lb_retimer u_ret (.fref(fref), .ck4(ck4), .c(c), .sel_fall(sel_fall), .force_r(force_r), .ckr(ckr),
                    .ckr_cap(ckr_cap), .cr(cr), .cf(cf), .path(path), .tag_ckr(tag_ckr), .tag_cap(tag_cap));
  ilitrace_logic u_logic (
    .ckr(ckr), .ckr_cap(ckr_cap), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb), .cr(cr), .cf(cf),
    .path(path), .spi_csn(1'b1), .spi_sck(1'b0), .spi_mosi(1'b0), .spi_miso(spi_miso), .cal_fail(cal_fail),
    .co(co), .mi(mi), .fi(fi), .amp(amp), .sel_fall(sel_fall), .force_r(force_r), .lock(lock));

  task automatic check(input string name, input bit ok, input string detail);
    n_checks++;
    if (!ok) n_fail++;
    $display("check %s %s %s %s", case_name, name, ok ? "pass" : "fail", detail);
  endtask

  task automatic figure(input string name, input real value);
    $display("figure %s %s %0.6g", case_name, name, value);
  endtask

  function automatic int ones(input logic [127:0] w);
    int n = 0;
    for (int i = 0; i < 128; i++) n += (w[i] === 1'b1);
    return n;
  endfunction

  function automatic real f_at(input int co_v, input int mi_v, input int fc_v);
    real cap = 0.0;
    for (int i = 0; i < 4; i++) if (co_v >> i & 1) cap += u_loop.cco_f[i];
    for (int i = 0; i < 6; i++) if (mi_v >> i & 1) cap += u_loop.cmi_f[i];
    cap = u_loop.c0_f + u_loop.bank_scale * (cap + fc_v * u_loop.cfi_f);
    return 1.0 / (2.0 * 3.14159265358979 * $sqrt(u_loop.l_coil_h * cap));
  endfunction

  // FREF; a step delays every edge from the armed one on by step_ps
  real    fref_ps = 8000.0;        // set by load_values
  real    step_ps = 0.0;
  bit     step_arm = 1'b0;
  integer nf = 0;                  // FREF rising edges so far (lb_retimer's n_fref + 1)
  integer step_k = -1;             // the index of the first delayed edge
  real    t_step = 0.0;
  initial begin
    wait (u_loop.ready);
    #(3123.0);
    forever begin
      fref = 1'b1;
      #(fref_ps / 2.0) fref = 1'b0;
      if (step_arm) begin
        step_arm = 1'b0;
        step_k = nf;
        #(fref_ps / 2.0 + step_ps);
        t_step = $realtime;
      end else #(fref_ps / 2.0);
    end
  end
  always @(posedge fref) nf++;

  // the fine count and the FREF edge of each CKR edge, once the F2 register has taken it
  integer ck_tag [0:4095];
  real    ck_t [0:4095];
  int     ck_fi [0:4095];
  integer nck = 0;
  bit     rec = 1'b0;
  always @(posedge ckr) if (rec && nck < 4096) begin
    ck_t[nck] = $realtime;
    #1;
    ck_tag[nck] = tag_ckr;
    ck_fi[nck] = ones(fi);
    nck++;
  end

`include "lb_learn.svh"

  initial begin
    int   k, fc, answer, lat_n;
    real  t_rst, t_lock, fine_hz, f_lock, fi_mean, jump, want, lat;
    bit   ok;
    load_values();
    u_loop.ready = 1'b1;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;              // an edge, so that every asynchronous reset acts
    #(20000.0 - 1.0);
    rst_n = 1'b1;
    t_rst = $realtime;
    k = 0;
    while (k < LOCK_BOUND && lock !== 1'b1) begin
      @(posedge fref);
      k++;
    end
    ok = (lock === 1'b1);
    if (ok) check("locks", 1'b1, $sformatf("LOCK rose %0d reference cycles after RST_N's release", k));
    else    check("locks", 1'b0, $sformatf("no LOCK within %0d reference cycles of RST_N's release", LOCK_BOUND));
    if (ok) begin
      t_lock = $realtime;
      figure("lock_time_us", (t_lock - t_rst) / 1.0e6);
      repeat (SETTLED) @(posedge fref);
      fc = ones(fi);
      check("held", lock === 1'b1 && cal_fail === 1'b0 && u_logic.seq_state == 3'd5 && fc > 0 && fc < 128,
            $sformatf("%0d cycles on: lock %b cal_fail %b seq_state %0d fine %0d", SETTLED, lock, cal_fail, u_logic.seq_state, fc));
      // what the logic learned, and the loop's own values at the found band
      figure("co", co);
      figure("mi", mi);
      figure("fi", fc);
      figure("khat", u_logic.khat);
      figure("scale_q12", u_logic.scale_q12);
      figure("p_q8", u_logic.p_q8);
      figure("g_q16", u_logic.g_q16);
      figure("rf_q10", u_logic.rf_q10);
      figure("mstep_q8", u_logic.mstep_q8);
      figure("gpi_trk_q12", u_logic.gpi_trk);
      fine_hz = (f_at(co, mi, fc - 1) - f_at(co, mi, fc + 1)) / 2.0;
      f_lock = f_at(co, mi, fc);
      figure("loop_fine_hz", fine_hz);
      figure("loop_f_hz", f_lock);
      figure("loop_mid_hz", f_at(co, mi, fc) - f_at(co, mi + 1, fc));
      figure("loop_period_steps", 1.0e12 / f_lock / u_loop.tdc_step_ps);
      // the pipeline: a quarter-UI step at FREF edge step_k, and the first CKR edge whose fine code
      // answers it by half the proportional path's jump (gpi_trk x 1/4, fine LSB)
      want = u_logic.gpi_trk / 4096.0 * STEP_UI;
      rec = 1'b1;
      repeat (QUIET + 4) @(posedge fref);
      step_ps = STEP_UI * 1.0e12 / f_lock;
      step_arm = 1'b1;
      repeat (16) @(posedge fref);
      rec = 1'b0;
      fi_mean = 0.0;
      answer = -1;
      for (int j = 0; j < QUIET; j++) fi_mean += ck_fi[j];
      fi_mean = fi_mean / QUIET;
      for (int j = QUIET; j < nck && answer < 0; j++)
        if (ck_fi[j] - fi_mean > want / 2.0 || fi_mean - ck_fi[j] > want / 2.0) answer = j;
      ok = step_k > 0 && answer >= 0 && ck_tag[answer] >= step_k;
      jump = (answer >= 0) ? ck_fi[answer] - fi_mean : 0.0;
      check("step_answered", ok, $sformatf("the fine code answers the step at FREF edge %0d at CKR edge %0d (tag %0d) by %0.1f LSB, the proportional path's %0.1f",
                                           step_k, answer, (answer >= 0) ? ck_tag[answer] : -1, jump, want));
      if (ok) begin
        lat_n = ck_tag[answer] - step_k;
        lat = (ck_t[answer] - t_step) / fref_ps;
        figure("latency_cycles", lat_n);
        figure("latency", lat);
        figure("step_jump_lsb", jump);
        figure("step_want_lsb", want);
      end
    end
    $display("end %s checks=%0d failures=%0d", case_name, n_checks, n_fail);
    $finish(0);
  end
endmodule
