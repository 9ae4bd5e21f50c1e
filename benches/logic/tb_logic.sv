// self-checking bench of ilitrace_logic around the behavioural loop (lb_loop, lb_retimer); one
// case a run, chosen by +case=NAME. Every line it prints is one of
//   check CASE NAME pass|fail DETAIL
//   figure CASE NAME NUMBER
//   end CASE checks=N failures=M
// and "error ..." where the bench itself cannot go on; benches/logic.py reads nothing else.
`timescale 1ps/1fs
module tb_logic;
  localparam real UI_Q10 = 1024.0;
  localparam int  LOCK_BOUND = 16384;       // reference cycles from reset to lock, at most
  localparam int  CAL_BOUND  = 32768;       // reference cycles to a calibration failure, at most
  localparam int  WATCHDOG_BOUND = 2048;    // CK4 periods from FREF's last edge to LOCK low, at most

  string case_name;
  integer n_checks = 0, n_fail = 0;

  // the logic and its loop
  logic        fref = 1'b0, rst_n;
  logic        ckr, ckr_cap, ck4, path;
  logic [2:0]  c, cr, cf;
  logic [45:0] q;
  logic [1:0]  sa, sb, amp;
  logic [3:0]  co;
  logic [5:0]  mi;
  logic [127:0] fi;
  logic        sel_fall, force_r, lock;
  logic        spi_csn, spi_sck = 1'b0, spi_mosi = 1'b0;
  wire         spi_miso, cal_fail;
  integer      tag_ckr, tag_cap;

  lb_loop u_loop (.fref(fref), .co(co), .mi(mi), .fi(fi), .ck4(ck4), .c(c), .q(q), .sa(sa), .sb(sb));
  lb_retimer u_ret (.fref(fref), .ck4(ck4), .c(c), .sel_fall(sel_fall), .force_r(force_r), .ckr(ckr),
                    .ckr_cap(ckr_cap), .cr(cr), .cf(cf), .path(path), .tag_ckr(tag_ckr), .tag_cap(tag_cap));

  ilitrace_logic u_logic (
    .ckr(ckr), .ckr_cap(ckr_cap), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb), .cr(cr), .cf(cf),
    .path(path),
`ifdef LB_SPI
    .spi_csn(spi_csn), .spi_sck(spi_sck), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
`endif
`ifdef LB_CAL_FAIL
    .cal_fail(cal_fail),
`endif
    .co(co), .mi(mi), .fi(fi), .amp(amp), .sel_fall(sel_fall), .force_r(force_r), .lock(lock));

`ifndef LB_SPI
  assign spi_miso = 1'b0;
`endif
`ifndef LB_CAL_FAIL
  assign cal_fail = 1'b0;
`endif

  // reporting
  task automatic check(input string name, input bit ok, input string detail);
    n_checks++;
    if (!ok) n_fail++;
    $display("check %s %s %s %s", case_name, name, ok ? "pass" : "fail", detail);
  endtask

  task automatic figure(input string name, input real value);
    $display("figure %s %s %0.6g", case_name, name, value);
  endtask

  task automatic finish();
    $display("end %s checks=%0d failures=%0d", case_name, n_checks, n_fail);
    $finish(0);
  endtask

  // reference
  bit  fref_on = 1'b1;
  real fref_ps = 8000.0, fref_first_ps = 3123.0, fref_restart_ps = 1234.5;
  real hit_ps = 0.0;               // a phase hit: the next FREF edge this much late (taken once)
  integer hit_idx = -1;            // the truth index of the first FREF edge after the hit
  initial begin
    #(fref_first_ps);
    forever begin
      if (fref_on) begin
        fref = 1'b1;
        #(fref_ps / 2.0) fref = 1'b0;
        if (hit_ps != 0.0) begin
          #(fref_ps / 2.0 + hit_ps);
          hit_ps = 0.0;
          hit_idx = u_loop.truth_idx + 1;
        end else #(fref_ps / 2.0);
      end else begin
        @(fref_on);
        #(fref_restart_ps);
      end
    end
  end

  task automatic cycles(input int n);
    repeat (n) @(posedge fref);
  endtask

  // observers
  function automatic int ones(input logic [127:0] w);
    int n = 0;
    for (int i = 0; i < 128; i++) n += (w[i] === 1'b1);
    return n;
  endfunction

  function automatic bit known_outputs();
    // a reduction: Icarus's $isunknown reads a wide known vector as unknown
    return (^{co, mi, fi, amp, sel_fall, force_r, lock, spi_miso, cal_fail}) !== 1'bx;
  endfunction

  function automatic bit reset_codes();
    return co === 4'd8 && mi === 6'd32 && fi === {64'd0, {64{1'b1}}};
  endfunction

  // outputs on every CK4 edge once reset has been asserted
  bit     reset_seen = 1'b0;
  integer unknown_n = 0, therm_bad = 0;
  real    unknown_first = -1.0;
  always @(ck4) if (reset_seen && !known_outputs()) begin
    if (unknown_n == 0) unknown_first = $realtime;
    unknown_n++;
  end
  always @(fi) if (reset_seen && (^fi) !== 1'bx && fi !== ((128'd1 << ones(fi)) - 128'd1)) therm_bad++;

  // CKR_CAP edges, and those of the F path
  integer caps = 0, caps_f = 0;
  always @(posedge ckr_cap) begin caps++; caps_f += (path === 1'b1); end

  // watched while `watch` is set: code moves at CK4 edges, CKR edges outside TRACK, CKR edges in the
  // band search or the calibration
  bit     watch = 1'b0;
  logic [3:0]   co_w;
  logic [5:0]   mi_w;
  logic [127:0] fi_w;
  integer code_moves = 0, off_track = 0, in_search = 0;
  task automatic watch_from_now();
    co_w = co; mi_w = mi; fi_w = fi;
    code_moves = 0; off_track = 0; in_search = 0;
    watch = 1'b1;
  endtask
  always @(posedge ck4) if (watch && (co !== co_w || mi !== mi_w || fi !== fi_w)) begin
    code_moves++;
    co_w = co; mi_w = mi; fi_w = fi;
  end
  always @(posedge ckr) if (watch) begin
    off_track += (u_logic.seq_state !== 3'd5);
    in_search += (u_logic.seq_state === 3'd1 || u_logic.seq_state === 3'd2 || u_logic.seq_state === 3'd6);
  end

  // lock: rises, falls, time of the last rise
  integer lock_rises = 0, lock_falls = 0;
  real    lock_rise_t = -1.0, rst_release_t = 0.0;
  always @(posedge lock) begin lock_rises++; lock_rise_t = $realtime; end
  always @(negedge lock) if (reset_seen && rst_n === 1'b1) lock_falls++;

  // the decode against the truth: the logic's own pipeline, mirrored on the retimer's tags, gives
  // the FREF edge whose R_V rv_q10 holds after each CKR. R_V may differ from the truth by a
  // constant count (R_R is loaded from R_V), so a count error is a sample whose whole-count
  // difference from the truth is not the most common one of its set (the samples in lock, or every
  // sample of a sweep).
  real    truth [0:63];
  logic   path_of [0:63];
  integer s1 = -1, s2 = -1, d1 = -1, d2 = -1;
  always @(u_loop.truth_ev) truth[u_loop.truth_idx % 64] = u_loop.truth_r;
  always @(posedge ckr_cap or negedge rst_n) begin
    s1 = !rst_n ? -1 : tag_cap;
    if (rst_n) path_of[tag_cap % 64] = path;
  end
  always @(negedge rst_n) begin s2 = -1; d1 = -1; d2 = -1; end

  integer lk_n = 0, phe_max = 0;
  real    lk_emax = 0.0;
  // whole-count differences, 33 a set: set 0 the samples in lock, 1 every sample, 2 + b phase bin b
  localparam int LK = 0, ALL = 1, BIN = 2;
  integer hist [0:18 * 33 - 1];
  integer path_n [0:1];
  task automatic clear_stats();
    lk_n = 0; phe_max = 0; lk_emax = 0.0;
    for (int v = 0; v < 18 * 33; v++) hist[v] = 0;
    path_n[0] = 0; path_n[1] = 0;
  endtask
  initial clear_stats();

  function automatic int total(input int set);
    int all = 0;
    for (int v = 0; v < 33; v++) all += hist[33 * set + v];
    return all;
  endfunction
  function automatic int mode_of(input int set);
    int most = 0, at = 16;
    for (int v = 0; v < 33; v++) if (hist[33 * set + v] > most) begin most = hist[33 * set + v]; at = v; end
    return at - 16;
  endfunction
  function automatic int at_count(input int set, input int count);
    return hist[33 * set + count + 16];
  endfunction
  // samples of a set off its most common count
  function automatic int off_mode(input int set);
    return total(set) - at_count(set, mode_of(set));
  endfunction

  always @(posedge ckr) if (rst_n === 1'b1) begin : compare
    real    r, e, frac;
    integer b, phe, count;
    d2 = d1; d1 = s2; s2 = s1;
    #1;
    if (d2 >= 0 && (^u_logic.rv_q10) !== 1'bx) begin
      r = truth[d2 % 64];
      e = u_logic.rv_q10 / UI_Q10 - r;
      e = e - 32.0 * $floor((e + 16.0) / 32.0);
      count = $rtoi($floor(e + 0.5));
      frac = e - count;
      b = $rtoi($floor((r - 4.0 * $floor(r / 4.0)) * 4.0));
      hist[33 * ALL + count + 16]++;
      hist[33 * (BIN + b) + count + 16]++;
      path_n[path_of[d2 % 64] === 1'b1]++;
      if (lock === 1'b1) begin
        lk_n++;
        hist[33 * LK + count + 16]++;
        if ((frac < 0.0 ? -frac : frac) > lk_emax) lk_emax = (frac < 0.0 ? -frac : frac);
        phe = u_logic.phe_q10;
        if (phe < 0) phe = -phe;
        if (phe > phe_max) phe_max = phe;
      end
    end
  end

  // SPI (mode 0, 16-bit frames)
`ifdef LB_SPI
  localparam real SPI_HALF_PS = 50000.0;   // 10 MHz
  task automatic spi_frame(input logic [15:0] out, output logic [15:0] in);
    spi_csn = 1'b0;
    #(SPI_HALF_PS);
    for (int i = 15; i >= 0; i--) begin
      spi_mosi = out[i];
      #(SPI_HALF_PS) spi_sck = 1'b1;
      in[i] = spi_miso;
      #(SPI_HALF_PS) spi_sck = 1'b0;
    end
    #(SPI_HALF_PS) spi_csn = 1'b1;
    spi_mosi = 1'b0;
    #(SPI_HALF_PS);
  endtask

  localparam logic [6:0] CTRL = 7'h00, STATUS = 7'h20, KDCO = 7'h24, TDC_P = 7'h26, STATE_D = 7'h28;

  task automatic spi_write(input logic [6:0] addr, input logic [7:0] data);
    logic [15:0] unused;
    spi_frame({1'b0, addr, data}, unused);
  endtask

  task automatic spi_read(input logic [6:0] addr, output logic [7:0] data);
    logic [15:0] word;
    spi_frame({1'b1, addr, 8'h00}, word);
    data = word[7:0];
  endtask

  task automatic spi_read16(input logic [6:0] addr, output logic [15:0] data);
    logic [7:0] lo, hi;
    spi_read(addr, lo);
    spi_read(addr + 7'd1, hi);
    data = {hi, lo};
  endtask
`endif

  // steps shared by the cases
  // wait for LOCK within n reference cycles; true if it came
  task automatic wait_lock(input int n, output bit ok);
    int k = 0;
    while (lock !== 1'b1 && k < n) begin @(posedge fref); k++; end
    ok = (lock === 1'b1);
  endtask

  // the tank's frequency at these codes
  function automatic real f_at(input int co_v, input int mi_v, input int fc_v);
    real cap = 0.0;
    for (int i = 0; i < 4; i++) if (co_v >> i & 1) cap += u_loop.cco_f[i];
    for (int i = 0; i < 6; i++) if (mi_v >> i & 1) cap += u_loop.cmi_f[i];
    cap = u_loop.c0_f + u_loop.bank_scale * (cap + fc_v * u_loop.cfi_f);
    return 1.0 / (2.0 * 3.14159265358979 * $sqrt(u_loop.l_coil_h * cap));
  endfunction

  // c0 that puts f(co, mi, fc) at f_hz
  function automatic real c0_for(input real f_hz, input int co_v, input int mi_v, input int fc_v);
    real cap = 0.0;
    for (int i = 0; i < 4; i++) if (co_v >> i & 1) cap += u_loop.cco_f[i];
    for (int i = 0; i < 6; i++) if (mi_v >> i & 1) cap += u_loop.cmi_f[i];
    cap = u_loop.bank_scale * (cap + fc_v * u_loop.cfi_f);
    return 1.0 / ((2.0 * 3.14159265358979 * f_hz) ** 2 * u_loop.l_coil_h) - cap;
  endfunction

  // the checks every case that locks makes on its held lock
  task automatic held_checks(input int n, input string tag);
    integer falls0;
    longint e0;
    @(posedge fref);
    falls0 = lock_falls;
    e0 = u_loop.ne;
    cycles(n);
    check({tag, "_lock_held"}, lock === 1'b1 && lock_falls == falls0,
          $sformatf("lock %b, %0d losses in %0d cycles", lock, lock_falls - falls0, n));
    check({tag, "_frequency"}, (u_loop.ne - e0) >= 32 * n - 1 && (u_loop.ne - e0) <= 32 * n + 1,
          $sformatf("%0d CKV edges in %0d reference cycles", u_loop.ne - e0, n));
    check({tag, "_fine_in_range"}, fi_cnt_now() >= 8 && fi_cnt_now() <= 120,
          $sformatf("fine code %0d (co %0d, mi %0d)", fi_cnt_now(), co, mi));
  endtask

  function automatic int fi_cnt_now();
    return ones(fi);
  endfunction

  task automatic decode_checks();
    int lk_err;
    lk_err = off_mode(LK);
    check("no_count_error_locked", lk_n > 256 && lk_err == 0,
          $sformatf("%0d of %0d samples in lock off the most common count by a count or more", lk_err, lk_n));
    check("tdc_error_locked", lk_n > 256 && lk_emax <= 2.0 * u_loop.tdc_step_ps / 250.0,
          $sformatf("largest |R_V - R| in lock, less whole counts, %0.4f UI; 2 TDC steps %0.4f UI", lk_emax,
                    2.0 * u_loop.tdc_step_ps / 250.0));
    figure("count_offset", mode_of(LK));
    figure("count_errors_locked", lk_err);
  endtask

  task automatic unknown_check();
    check("no_unknown_output", unknown_n == 0,
          $sformatf("%0d CK4 edges with an x or z output, first at %0.0f ps", unknown_n, unknown_first));
    check("fine_thermometer", therm_bad == 0, $sformatf("%0d fine words that are no thermometer", therm_bad));
  endtask

  // rst_n and spi_csn leave x at 1 ps, so that every asynchronous reset sees its edge; rst_n is
  // released at 20 ns
  task automatic power_up();
    u_loop.ready = 1'b1;
    rst_n = 1'bx;
    spi_csn = 1'bx;
    #1 rst_n = 1'b0;
    spi_csn = 1'b1;
    reset_seen = 1'b1;
    #(20000.0 - 1.0);
    rst_n = 1'b1;
    rst_release_t = $realtime;
  endtask

  task automatic lock_from_reset(output bit ok);
    int n = LOCK_BOUND;
    wait_lock(LOCK_BOUND, ok);
    if (ok) check("locks", 1'b1, $sformatf("LOCK rose %0.2f us after reset", (lock_rise_t - rst_release_t) / 1.0e6));
    else    check("locks", 1'b0, $sformatf("no LOCK in %0d reference cycles", n));
  endtask

`include "lb_model.svh"

  // what the logic measured, read over SPI, against the loop's values
  task automatic learned_checks();
`ifdef LB_SPI
    logic [7:0]  st;
    logic [15:0] kd, tp, sd;
    real fine_hz, kd_hz, steps, d_model, d_read, d_diff;
    int  fc;
    fc = ones(fi);
    spi_read(STATUS, st);
    check("status_locked", st[0] === 1'b1 && st[1] === 1'b0 && st[6:4] === 3'd5,
          $sformatf("STATUS reads %b (lock 1, cal_fail 0, seq_state 5)", st));
    spi_read16(KDCO, kd);
    fine_hz = f_at(co, mi, fc - 1) - f_at(co, mi, fc + 1);
    fine_hz = fine_hz / 2.0;
    kd_hz = kd * 125.0e6 / 16777216.0;
    check("kdco_measured", kd_hz > 0.95 * fine_hz && kd_hz < 1.05 * fine_hz,
          $sformatf("KDCO %0d: %0.2f kHz, the loop's fine step %0.2f kHz (within 5 %%)", kd, kd_hz / 1e3, fine_hz / 1e3));
    spi_read16(TDC_P, tp);
    steps = 1.0e12 / 4.0e9 / u_loop.tdc_step_ps;
    check("tdc_period_measured", tp / 256.0 > 0.97 * steps && tp / 256.0 < 1.03 * steps,
          $sformatf("TDC_P %0d: %0.2f steps a CKV period, the loop's %0.2f (within 3 %%)", tp, tp / 256.0, steps));
    spi_read16(STATE_D, sd);
    // d is taken modulo the CKV period
    d_read = $signed(sd) * 250.0 / 1024.0;
    d_model = u_loop.state_d_ps + u_loop.tdc_off_ps - u_loop.tdc_sa_ps;
    d_diff = d_read - d_model - 250.0 * $floor((d_read - d_model + 125.0) / 250.0);
    check("state_d_learned", d_diff < 25.0 && d_diff > -25.0,
          $sformatf("STATE_D %0d: %0.1f ps, the loop's window centre %0.1f ps, %0.1f ps apart modulo the period (within 25 ps)",
                    $signed(sd), d_read, d_model, d_diff));
`else
    check("status_locked", 1'b0, "the logic has no SPI port");
    check("kdco_measured", 1'b0, "the logic has no SPI port");
    check("tdc_period_measured", 1'b0, "the logic has no SPI port");
    check("state_d_learned", 1'b0, "the logic has no SPI port");
`endif
  endtask


  // cases
  task automatic case_power_up();
    bit ok;
    u_loop.ready = 1'b1;
    rst_n = 1'bx;
    spi_csn = 1'bx;
    #1 rst_n = 1'b0;
    spi_csn = 1'b1;
    reset_seen = 1'b1;
    #(10000.0);
    check("reset_outputs_known", known_outputs(),
          $sformatf("co %b mi %b amp %b sel_fall %b force_r %b lock %b miso %b cal_fail %b fi %h",
                    co, mi, amp, sel_fall, force_r, lock, spi_miso, cal_fail, fi));
    check("reset_codes", reset_codes() && amp === 2'd2,
          $sformatf("co %0d mi %0d fine %0d amp %0d (8, 32, 64, 2)", co, mi, ones(fi), amp));
    check("reset_flags", sel_fall === 1'b0 && force_r === 1'b0 && lock === 1'b0 && cal_fail === 1'b0,
          $sformatf("sel_fall %b force_r %b lock %b cal_fail %b", sel_fall, force_r, lock, cal_fail));
    #(10000.0 - 1.0);
    rst_n = 1'b1;
    rst_release_t = $realtime;
    lock_from_reset(ok);
    if (ok) figure("lock_time_us", (lock_rise_t - rst_release_t) / 1.0e6);
    check("search_nearest_band", ok && f_at(co, mi, 0) >= 4.0e9 && f_at(co, mi, 128) <= 4.0e9,
          $sformatf("co %0d mi %0d: fine range %0.4f to %0.4f GHz", co, mi, f_at(co, mi, 128) / 1e9, f_at(co, mi, 0) / 1e9));
    held_checks(1024, "powerup");
    learned_checks();
    decode_checks();
    check("no_cal_fail", cal_fail === 1'b0, $sformatf("cal_fail %b", cal_fail));
    unknown_check();
  endtask

  task automatic case_reset_in_search();
    bit ok;
    int k = 0;
    power_up();
    while (reset_codes() && k < 4096) begin @(posedge fref); k++; end
    check("search_started", !reset_codes(), $sformatf("codes left reset after %0d cycles", k));
    cycles(37);
    #(2345.0);
    rst_n = 1'b0;
    #(1000.0);
    check("async_reset_codes", reset_codes() && amp === 2'd2,
          $sformatf("1 ns into reset: co %0d mi %0d fine %0d amp %0d", co, mi, ones(fi), amp));
    check("async_reset_flags", lock === 1'b0 && sel_fall === 1'b0 && force_r === 1'b0 && known_outputs(),
          $sformatf("lock %b sel_fall %b force_r %b, all known %b", lock, sel_fall, force_r, known_outputs()));
    #(99000.0);
    rst_n = 1'b1;
    rst_release_t = $realtime;
    clear_stats();
    lock_from_reset(ok);
    held_checks(512, "relock");
    decode_checks();
    unknown_check();
  endtask

  task automatic case_fref_stop();
    bit ok, seen_reset, relock, lock_while_stopped;
    int k;
    power_up();
    lock_from_reset(ok);
    cycles(256);
    fref_on = 1'b0;
    #(fref_ps);
    k = 0;
    while (lock === 1'b1 && k < WATCHDOG_BOUND) begin @(posedge ck4); k++; end
    check("watchdog_clears_lock", lock === 1'b0, $sformatf("LOCK %b %0d CK4 periods after FREF stopped", lock, k));
    seen_reset = 1'b0;
    lock_while_stopped = 1'b0;
    for (int i = 0; i < 2 * WATCHDOG_BOUND; i++) begin
      @(posedge ck4);
      seen_reset |= reset_codes();
      if (i > k) lock_while_stopped |= (lock === 1'b1);
    end
    check("stopped_no_lock", !lock_while_stopped, "LOCK stays low while FREF is stopped");
    fref_on = 1'b1;
    rst_release_t = $realtime + fref_restart_ps;
    for (int i = 0; i < 32; i++) begin @(posedge fref); seen_reset |= reset_codes(); end
    check("rearm_reset_codes", seen_reset,
          "the reset codes (8, 32, 64) are loaded between FREF's stop and its 32nd edge after the restart");
    clear_stats();
    wait_lock(LOCK_BOUND, relock);
    if (relock) check("relocks", 1'b1, $sformatf("LOCK rose %0.2f us after FREF came back", (lock_rise_t - rst_release_t) / 1.0e6));
    else        check("relocks", 1'b0, $sformatf("no LOCK in %0d reference cycles after FREF came back", LOCK_BOUND));
    held_checks(512, "relock");
`ifdef LB_SPI
    begin
      logic [7:0] st, st2;
      spi_read(STATUS, st);
      spi_read(STATUS, st2);
      check("watchdog_flag", st[7] === 1'b1 && st2[7] === 1'b0,
            $sformatf("STATUS reads %b, then %b (bit 7 set, then cleared by the read)", st, st2));
    end
`else
    check("watchdog_flag", 1'b0, "the logic has no SPI port");
`endif
    decode_checks();
    unknown_check();
  endtask

  task automatic case_fallback();
    bit ok;
    int n_f, n_c, glitch0;
    power_up();
    lock_from_reset(ok);
    cycles(256);
    clear_stats();
`ifdef LB_SPI
    begin
      logic [7:0] rd;
      glitch0 = u_logic.glitch_cnt;
      spi_write(CTRL, 8'h01);
      cycles(8);
      check("force_r_set", force_r === 1'b1, $sformatf("force_r %b 8 cycles after the write", force_r));
      spi_read(CTRL, rd);
      check("force_r_readback", rd === 8'h01, $sformatf("CTRL reads %h", rd));
      n_f = caps_f;
      n_c = caps;
      cycles(2048);
      check("path_r_only", caps - n_c > 2000 && caps_f == n_f,
            $sformatf("%0d of %0d captures in 2048 cycles from the F path", caps_f - n_f, caps - n_c));
      check("locked_in_fallback", lock === 1'b1, $sformatf("LOCK %b after 2048 cycles in the fallback", lock));
      held_checks(512, "fallback");
      spi_read(STATUS, rd);
      check("status_path_r", rd[0] === 1'b1 && rd[2] === 1'b0, $sformatf("STATUS reads %b (lock 1, path 0)", rd));
      figure("glitches", u_logic.glitch_cnt - glitch0);
      figure("count_errors", off_mode(ALL));
    end
`else
    check("force_r_set", 1'b0, "the logic has no SPI port");
    check("force_r_readback", 1'b0, "the logic has no SPI port");
    check("path_r_only", 1'b0, "the logic has no SPI port");
    check("locked_in_fallback", 1'b0, "the logic has no SPI port");
    check("status_path_r", 1'b0, "the logic has no SPI port");
`endif
    unknown_check();
  endtask

  task automatic case_drift();
    bit ok;
    int mi0, mi_top, falls0, fi_min, fi_max, n;
    real step_hz;
    power_up();
    lock_from_reset(ok);
    cycles(256);
    clear_stats();
    mi0 = mi;
    step_hz = f_at(co, mi, 64) - f_at(co, mi + 1, 64);
    falls0 = lock_falls;
    fi_min = 128; fi_max = 0;
    n = 6000;
    // up by three mid steps, then back down: more than the 2.6 mid steps of the fine codes 32 to 96,
    // so each way needs at least one re-centring
    for (int i = 1; i <= 2 * n; i++) begin
      @(posedge fref);
      u_loop.drift_hz = 3.0 * step_hz * ((i <= n) ? i : 2 * n - i) / n;
      if (ones(fi) < fi_min) fi_min = ones(fi);
      if (ones(fi) > fi_max) fi_max = ones(fi);
      if (i == n) begin
        mi_top = mi;
        check("recentred_up", mi >= mi0 + 1, $sformatf("mid code %0d to %0d for +%0.2f MHz", mi0, mi, 3.0 * step_hz / 1e6));
      end
    end
    check("recentred_down", mi_top >= mi + 1, $sformatf("mid code from %0d down to %0d (%0d before the ramp)", mi_top, mi, mi0));
    check("lock_through_drift", lock === 1'b1 && lock_falls == falls0, $sformatf("%0d losses", lock_falls - falls0));
    check("hitless", lk_n > 1000 && phe_max <= 256,
          $sformatf("largest |phi_E| in lock %0.3f UI over %0d samples (at most 0.25)", phe_max / UI_Q10, lk_n));
    check("fine_never_railed", fi_min > 0 && fi_max < 128, $sformatf("fine code %0d to %0d", fi_min, fi_max));
    figure("phi_max_ui", phe_max / UI_Q10);
    held_checks(512, "drift");
    decode_checks();
    unknown_check();
  endtask

  task automatic case_band(input bit low);
    bit ok;
    // the target 1.5 MHz inside the range's lowest (highest) frequency
    if (low) u_loop.c0_f = c0_for(4.0e9 - 1.5e6, 15, 63, 128);
    else     u_loop.c0_f = c0_for(4.0e9 + 1.5e6, 0, 0, 0);
    power_up();
    lock_from_reset(ok);
    check("band_edge_code", co === (low ? 4'd15 : 4'd0) && mi === (low ? 6'd63 : 6'd0),
          $sformatf("co %0d mi %0d at lock (%0d, %0d)", co, mi, low ? 15 : 0, low ? 63 : 0));
    held_checks(1024, low ? "band_low" : "band_high");
    decode_checks();
    unknown_check();
  endtask

  task automatic case_window_move();
    bit ok;
    int falls0;
    power_up();
    lock_from_reset(ok);
    cycles(256);
    clear_stats();
    falls0 = lock_falls;
    // +60 ps over 2000 cycles, held, to -60 ps over 4000, held, back to 0 over 2000
    for (int i = 1; i <= 2000; i++) begin @(posedge fref); u_loop.shift_ps = 60.0 * i / 2000; end
    cycles(500);
    for (int i = 1; i <= 4000; i++) begin @(posedge fref); u_loop.shift_ps = 60.0 - 120.0 * i / 4000; end
    cycles(500);
    for (int i = 1; i <= 2000; i++) begin @(posedge fref); u_loop.shift_ps = -60.0 + 60.0 * i / 2000; end
    check("lock_through_window", lock === 1'b1 && lock_falls == falls0, $sformatf("%0d losses", lock_falls - falls0));
    decode_checks();
    unknown_check();
  endtask

  task automatic case_exact_32();
    bit ok;
    // f(8, 32, 64) = 32 f_ref exactly, with sa's instant in the middle of the state's window
    u_loop.c0_f = c0_for(4.0e9, 8, 32, 64);
    u_loop.start_ps = fref_first_ps + u_loop.tdc_sa_ps - u_loop.t_buf_t_ps - u_loop.state_d_ps;
    u_loop.start_ps = u_loop.start_ps - 250.0 * $floor(u_loop.start_ps / 250.0) + 250.0;
    power_up();
    lock_from_reset(ok);
    check("no_cal_fail", cal_fail === 1'b0, $sformatf("cal_fail %b", cal_fail));
    held_checks(512, "exact");
    decode_checks();
    unknown_check();
  endtask

  task automatic case_cal_fail_tdc();
    int k = 0, lock_seen = 0;
    u_loop.tdc_dead = 1'b1;
    power_up();
`ifdef LB_CAL_FAIL
    check("cal_fail_port", 1'b1, "the logic has cal_fail");
`else
    check("cal_fail_port", 1'b0, "the logic has no cal_fail port");
`endif
    while (cal_fail !== 1'b1 && k < CAL_BOUND) begin @(posedge fref); k++; lock_seen += (lock === 1'b1); end
    check("cal_fail_set", cal_fail === 1'b1, $sformatf("cal_fail %b after %0d reference cycles (bound %0d)", cal_fail, k, CAL_BOUND));
    for (int i = 0; i < 256; i++) begin @(posedge fref); lock_seen += (lock === 1'b1); end
    check("cal_fail_holds", cal_fail === 1'b1, $sformatf("cal_fail %b 256 cycles later", cal_fail));
    check("no_lock", lock_seen == 0 && lock_rises == 0, $sformatf("LOCK high in %0d cycles, %0d rises", lock_seen, lock_rises));
    figure("cycles", k);
`ifdef LB_SPI
    begin
      logic [7:0] st;
      spi_read(STATUS, st);
      check("status_fail", st[1] === 1'b1 && st[0] === 1'b0 && st[6:4] === 3'd7,
            $sformatf("STATUS reads %b (cal_fail 1, lock 0, seq_state 7)", st));
      spi_write(CTRL, 8'h80);
      k = 0;
      while (cal_fail === 1'b1 && k < 64) begin @(posedge fref); k++; end
      check("restart_rearms", cal_fail === 1'b0, $sformatf("cal_fail %b %0d cycles after RESTART", cal_fail, k));
    end
`else
    check("status_fail", 1'b0, "the logic has no SPI port");
    check("restart_rearms", 1'b0, "the logic has no SPI port");
`endif
    unknown_check();
  endtask

  // the DCO held off the target so that FREF slides over every phase of CK4 (both samplers, every
  // state), the logic running its own sequence meanwhile
  task automatic case_sweep(input real df_hz);
    int m, k;
    u_loop.bank_scale = 0.0;
    u_loop.c0_f = c0_for(4.0e9 + df_hz, 0, 0, 0);
    power_up();
    // counted once the learning before the band search is over
    k = 0;
    while (u_logic.seq_state !== 3'd1 && k < 8192) begin @(posedge fref); k++; end
    check("reaches_search", u_logic.seq_state === 3'd1, $sformatf("COARSE search after %0d cycles", k));
    cycles(8);
    clear_stats();
    cycles(2000);
    m = mode_of(ALL);
    for (int b = 0; b < 16; b++)
      check($sformatf("phase_%0d_%0d", b / 4, b % 4), total(BIN + b) >= 20 && at_count(BIN + b, m) == total(BIN + b),
            $sformatf("%0d of %0d samples off the sweep's most common count (%0d) at %0d.%0d UI into the CK4 period",
                      total(BIN + b) - at_count(BIN + b, m), total(BIN + b), m, b / 4, 25 * (b % 4)));
    check("both_paths", path_n[0] >= 100 && path_n[1] >= 100, $sformatf("%0d samples on R, %0d on F", path_n[0], path_n[1]));
    figure("count_errors", off_mode(ALL));
    unknown_check();
  endtask

  // every bank's step three times the fitted one about the same reset frequency: the loop's gain
  // follows the measured fine step
  task automatic case_gain_x3();
    bit ok;
    real f_reset;
    f_reset = f_at(8, 32, 64);
    u_loop.bank_scale = 3.0;
    u_loop.c0_f = c0_for(f_reset, 8, 32, 64);
    power_up();
    lock_from_reset(ok);
    held_checks(1024, "gain");
    learned_checks();
    decode_checks();
    unknown_check();
  endtask

  // lock at the corner, then the DCO held 1 MHz off, so that FREF slides over every phase with the
  // learned decode
  task automatic case_corner();
    bit ok;
    int short_bins = 0;
    power_up();
    lock_from_reset(ok);
    held_checks(1024, "corner");
    learned_checks();
    decode_checks();
    u_loop.bank_scale = 0.0;
    u_loop.c0_f = c0_for(4.0e9 + 1.0e6, 0, 0, 0);
    cycles(16);
    clear_stats();
    cycles(2000);
    for (int b = 0; b < 16; b++) short_bins += (total(BIN + b) < 20);
    check("sweep_one_count", short_bins == 0 && off_mode(ALL) == 0,
          $sformatf("%0d of %0d samples off the most common count with FREF sliding over every phase; %0d of 16 phase bins under 20 samples",
                    off_mode(ALL), total(ALL), short_bins));
    figure("sweep_count_errors", off_mode(ALL));
    unknown_check();
  endtask

  // the eight learned values: address, the register's value at HOLD, the value read (module scope:
  // Icarus faults on unpacked arrays in an automatic task)
  logic [6:0]  addr [0:7];
  logic [15:0] want [0:7], got [0:7];

  // HOLD in lock for 30 us (R34): lock, the codes and the sequencer stay as they are while the eight
  // learned values are read, each read as the register holds it; then lock goes on after HOLD
  task automatic case_hold();
    bit ok;
    int falls0;
    real t0;
    power_up();
    lock_from_reset(ok);
    cycles(256);
`ifdef LB_SPI
    begin
      int bad, moved;
      addr[0] = KDCO; addr[1] = TDC_P; addr[2] = STATE_D; addr[3] = 7'h2A;     // STATE_W
      addr[4] = 7'h2C; addr[5] = 7'h30; addr[6] = 7'h32; addr[7] = 7'h34;      // THETA_CK4 TDC_RF MID_STEP STATE_SKEW
      spi_write(CTRL, 8'h04);
      cycles(8);
      t0 = $realtime;
      falls0 = lock_falls;
      watch_from_now();
      want[0] = u_logic.khat; want[1] = u_logic.p_q8; want[2] = u_logic.d_rd; want[3] = u_logic.w_q10;
      want[4] = u_logic.th_rd; want[5] = u_logic.rf_q10; want[6] = u_logic.mstep_q8; want[7] = u_logic.sk_rd;
      for (int i = 0; i < 8; i++) begin
        logic [15:0] v;
        spi_read16(addr[i], v);
        got[i] = v;
      end
      bad = 0;
      for (int i = 0; i < 8; i++) bad += (got[i] !== want[i]);
      check("hold_reads_as_one", bad == 0,
            $sformatf("%0d of 8 learned values read otherwise than the registers held at HOLD (KDCO %0d, TDC_P %0d, STATE_D %0d, STATE_W %0d)",
                      bad, got[0], got[1], $signed(got[2]), got[3]));
      while ($realtime - t0 < 30.0e6) @(posedge fref);
      moved = 0;
      moved += (u_logic.khat !== want[0]) + (u_logic.p_q8 !== want[1]) + (u_logic.d_rd !== want[2]);
      moved += (u_logic.mstep_q8 !== want[6]) + (u_logic.sk_rd !== want[7]);
      check("hold_lock_held", lock === 1'b1 && lock_falls == falls0,
            $sformatf("LOCK %b, %0d losses in %0.1f us of HOLD", lock, lock_falls - falls0, ($realtime - t0) / 1.0e6));
      check("hold_codes_held", code_moves == 0 && off_track == 0 && moved == 0,
            $sformatf("%0d code changes, %0d CKR edges outside TRACK, %0d learned values moved in HOLD", code_moves, off_track, moved));
      figure("hold_us", ($realtime - t0) / 1.0e6);
      watch = 1'b0;
      spi_write(CTRL, 8'h00);
      cycles(8);
      clear_stats();
      watch_from_now();
      held_checks(1024, "released");
      check("released_no_search", in_search == 0,
            $sformatf("%0d CKR edges in the search or calibration after HOLD", in_search));
      watch = 1'b0;
    end
`else
    check("hold_reads_as_one", 1'b0, "the logic has no SPI port");
    check("hold_lock_held", 1'b0, "the logic has no SPI port");
    check("hold_codes_held", 1'b0, "the logic has no SPI port");
`endif
    decode_checks();
    unknown_check();
  endtask

  // count errors at the ends of the K_DCO and mid-step windows (R36): at the FREF edge whose
  // frequency error window A sums last both state samplers read one state on (one count), and at
  // window C's last the retimer's captures read the counter one on (a 4-cycle slip); K_DCO and the
  // mid step still hold
  task automatic plant_at_window_end(input logic [3:0] step, input bit slip, input string tag);
    int k, m, size;
    // armed after the CKR edge that leaves the window's counter 4 before its last sample: the next
    // FREF edge is the window's last (the sum at CKR k + 4 takes the dv of FREF edge k)
    k = 0;
    while (!(u_logic.seq_state === 3'd6 && u_logic.cstep === step && u_logic.ph === 2'd1 && u_logic.cnt === 13'd59)
           && k < LOCK_BOUND) begin @(posedge ckr); #1; k++; end
    check({tag, "_window"}, k < LOCK_BOUND, $sformatf("window (cstep %0d) after %0d cycles", step, k));
    clear_stats();
    size = slip ? 4 : 1;
    if (slip) u_ret.slip = 1'b1;
    else      u_loop.plant = 1'b1;
    cycles(12);
    m = mode_of(ALL);
    check({tag, "_planted"}, off_mode(ALL) == 1 && at_count(ALL, m + size) == 1,
          $sformatf("%0d of %0d samples off the most common count (%0d), %0d of them %0d above it", off_mode(ALL), total(ALL), m,
                    at_count(ALL, m + size), size));
  endtask

  task automatic case_kdco_count_error();
    bit ok;
    real fine_hz, mid_hz, kd_hz, ms;
    power_up();
    plant_at_window_end(4'd6, 1'b0, "count_a");
    plant_at_window_end(4'd9, 1'b1, "slip_c");
    lock_from_reset(ok);
    cycles(64);
    learned_checks();
    begin
      int fc, mi2;
      fc = ones(fi);
      mi2 = (mi == 63) ? 62 : mi + 1;
      fine_hz = (f_at(co, mi, 0) - f_at(co, mi, 128)) / 128.0;
      mid_hz = (mi == 63) ? f_at(co, mi2, 0) - f_at(co, mi, 0) : f_at(co, mi, 0) - f_at(co, mi2, 0);
      ms = u_logic.mstep_q8 / 256.0;
      check("mid_step_measured", ms > 0.95 * mid_hz / fine_hz && ms < 1.05 * mid_hz / fine_hz,
            $sformatf("mid step %0.2f fine steps, the loop's %0.2f (within 5 %%)", ms, mid_hz / fine_hz));
      figure("mid_step_error_pct", 100.0 * (ms / (mid_hz / fine_hz) - 1.0));
      kd_hz = u_logic.khat * 125.0e6 / 16777216.0;
      fine_hz = (f_at(co, mi, fc - 1) - f_at(co, mi, fc + 1)) / 2.0;
      figure("kdco_error_pct", 100.0 * (kd_hz / fine_hz - 1.0));
    end
    unknown_check();
  endtask

  // FREF moved in ALIGN so that R_R is loaded with FREF at the R sampler's instant: lock on the F
  // path; then FORCE_R puts the R sampler on FREF (R37)
  task automatic case_fallback_f();
    bit ok;
    int k, th, n_f, n_c, glitch0, rises0;
    real t_ck4;
    power_up();
    k = 0;
    while (u_logic.seq_state !== 3'd3 && k < LOCK_BOUND) begin @(posedge ckr); #1; k++; end
    // theta of FREF edge j - 3 at CKR edge j; R_R takes R_V of FREF edge j + 5
    th = $signed(u_logic.theta_q12) + 8 * $signed(u_logic.dvp);
    t_ck4 = 4.0e12 / f_at(co, mi, ones(fi));
    hit_ps = t_ck4 * ((-th) & 4095) / 4096.0;
    lock_from_reset(ok);
    cycles(256);
    check("locked_on_f", lock === 1'b1 && sel_fall === 1'b1,
          $sformatf("LOCK %b, sel_fall %b, theta %0d of 4096 after the R sampler", lock, sel_fall, $signed(u_logic.theta_q12)));
    figure("theta_q12", $signed(u_logic.theta_q12));
`ifdef LB_SPI
    clear_stats();
    glitch0 = u_logic.glitch_cnt;
    rises0 = lock_rises;
    watch_from_now();
    spi_write(CTRL, 8'h01);
    cycles(8);
    n_f = caps_f;
    n_c = caps;
    cycles(2048);
    check("f_to_r_path_r_only", caps - n_c > 2000 && caps_f == n_f,
          $sformatf("%0d of %0d captures in 2048 cycles from the F path", caps_f - n_f, caps - n_c));
    check("f_to_r_no_search", in_search == 0 && lock === 1'b1,
          $sformatf("LOCK %b, %0d CKR edges in the search or calibration, %0d relocks", lock, in_search, lock_rises - rises0));
    watch = 1'b0;
    figure("glitches", u_logic.glitch_cnt - glitch0);
    figure("count_errors", off_mode(ALL));
    held_checks(512, "f_to_r");
`else
    check("f_to_r_path_r_only", 1'b0, "the logic has no SPI port");
    check("f_to_r_no_search", 1'b0, "the logic has no SPI port");
`endif
    unknown_check();
  endtask

  // the target 100 kHz (about one fine step) inside the range's lowest frequency: the fine code rails
  // in lock, so no band holds it, and the search, lock, loss cycle ends in FAIL (R37); a target
  // farther out never locks and ends in FAIL by the wide gear's timeouts
  task automatic case_out_of_range();
    int k = 0;
    u_loop.c0_f = c0_for(4.0e9 - 0.1e6, 15, 63, 128);
    power_up();
    while (cal_fail !== 1'b1 && k < CAL_BOUND) begin @(posedge fref); k++; end
    check("cal_fail_set", cal_fail === 1'b1,
          $sformatf("cal_fail %b after %0d reference cycles (bound %0d), %0d lock rises", cal_fail, k, CAL_BOUND, lock_rises));
    cycles(256);
    check("cal_fail_holds", cal_fail === 1'b1 && lock === 1'b0, $sformatf("cal_fail %b, LOCK %b 256 cycles later", cal_fail, lock));
    figure("cycles", k);
    figure("lock_rises", lock_rises);
    unknown_check();
  endtask

  // FREF phase hits in lock (R49): half a UI keeps the bands; a hit of 1.5 UI loses lock and relocks
  // from the alignment, on the same codes
  task automatic phase_hit(input real ui, input string tag);
    int n, good, rises0, falls0, co_s, mi_s;
    real t_hit, t_back;
    bit back;
    co_s = co; mi_s = mi;
    rises0 = lock_rises;
    falls0 = lock_falls;
    watch_from_now();
    hit_ps = ui * 1.0e12 / f_at(co, mi, ones(fi));
    wait (hit_ps == 0.0);
    t_hit = $realtime;
    // back: LOCK high and abs(phi_E) under 1/8 UI for 64 cycles running
    n = 0; good = 0; back = 1'b0;
    while (!back && n < LOCK_BOUND) begin
      @(posedge ckr); #1; n++;
      if (lock === 1'b1 && (u_logic.phe_q10 < 128 && u_logic.phe_q10 > -128)) good++;
      else good = 0;
      if (good == 64) begin back = 1'b1; t_back = $realtime - 64 * fref_ps; end
    end
    check({tag, "_back"}, back, back ? $sformatf("LOCK and abs(phi_E) < 1/8 from %0.2f us after the hit", (t_back - t_hit) / 1.0e6)
                                     : $sformatf("not back in %0d cycles", n));
    check({tag, "_no_search"}, in_search == 0 && co === co_s && mi === mi_s,
          $sformatf("%0d CKR edges in the search or calibration; co %0d mi %0d", in_search, co, mi));
    figure({tag, "_relock_us"}, back ? (t_back - t_hit) / 1.0e6 : -1.0);
    figure({tag, "_losses"}, lock_falls - falls0);
    watch = 1'b0;
  endtask

  task automatic case_phase_hit();
    bit ok;
    int co0, mi0;
    power_up();
    lock_from_reset(ok);
    cycles(512);
    co0 = co; mi0 = mi;
    phase_hit(0.5, "half_ui");
    check("half_ui_lock_held", lock_falls == 0, $sformatf("%0d losses", lock_falls));
    cycles(512);
    phase_hit(1.5, "ui_1p5");
    check("same_codes", co === co0 && mi === mi0, $sformatf("co %0d mi %0d, before the hits %0d %0d", co, mi, co0, mi0));
    clear_stats();
    held_checks(512, "after_hits");
    decode_checks();
    unknown_check();
  endtask

  // one case a run
  initial begin
    string corner;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("error tb_logic: no +case=NAME");
      $finish(0);
    end
    corner = "typ";
    if (case_name == "corner_slow") corner = "slow";
    if (case_name == "corner_fast") corner = "fast";
    load_model(corner);
    if      (case_name == "power_up")        case_power_up();
    else if (case_name == "reset_in_search") case_reset_in_search();
    else if (case_name == "fref_stop")       case_fref_stop();
    else if (case_name == "fallback")        case_fallback();
    else if (case_name == "drift")           case_drift();
    else if (case_name == "band_low")        case_band(1'b1);
    else if (case_name == "band_high")       case_band(1'b0);
    else if (case_name == "window_move")     case_window_move();
    else if (case_name == "exact_32")        case_exact_32();
    else if (case_name == "cal_fail_tdc")    case_cal_fail_tdc();
    else if (case_name == "gain_x3")         case_gain_x3();
    else if (case_name == "hold")            case_hold();
    else if (case_name == "kdco_count_error") case_kdco_count_error();
    else if (case_name == "fallback_f")      case_fallback_f();
    else if (case_name == "out_of_range")    case_out_of_range();
    else if (case_name == "phase_hit")       case_phase_hit();
    else if (case_name == "sweep_up")        case_sweep(1.0e6);
    else if (case_name == "sweep_down")      case_sweep(-1.0e6);
    else if (corner != "typ")                case_corner();
    else begin
      $display("error tb_logic: unknown case %s", case_name);
      $finish(0);
    end
    finish();
  end
endmodule
