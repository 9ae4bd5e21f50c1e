// the behavioural loop around the logic: DCO, clock path, divider and counter, TDC and its state
// samplers, in event time. Every value is set by the bench from benches/logic/model.toml.
`timescale 1ps/1fs
module lb_loop (
  input  logic         fref,
  input  logic [3:0]   co,
  input  logic [5:0]   mi,
  input  logic [127:0] fi,
  output logic         ck4,
  output logic [2:0]   c,
  output logic [45:0]  q,
  output logic [1:0]   sa,
  output logic [1:0]   sb
);
  localparam int NH = 64;          // DCO edges kept

  // tank
  real l_coil_h, c0_f, cfi_f;
  real cco_f [0:3];
  real cmi_f [0:5];
  real bank_scale = 1.0;           // every bank's capacitance times this (a DCO gain off)
  real drift_hz = 0.0;             // added to the tank's frequency (temperature drift)

  // clock path and divider
  real t_buf_d_ps, t_buf_t_ps, t_ck4_ps, t_cnt_ps;
  real state_d_ps, state_w_ps, sampler_skew_ps;
  real shift_ps = 0.0;             // the divider's outputs later by this (state window moving)

  // TDC
  real tdc_step_ps, tdc_off_ps, tdc_off_fall_ps, tdc_sa_ps, tdc_d_ps, tdc_aperture_ps, tdc_valid_ps;
  bit  tdc_dead = 1'b0;            // the line carries no CKV/2: q stays 0
  real tdc_inst_ps [0:45];         // each stage's own instant from stage 0 (a measured line), used
  bit  tdc_inst_set = 1'b0;        // when set; else stage i is at i tdc_step_ps
  real start_ps = 100.0;           // first DCO edge

  integer seed = 1;
  bit     ready = 1'b0;            // the bench has set every value
  bit     plant = 1'b0;            // one count error: at the next FREF edge both state samplers read
                                   // one Gray state on, so n reads one more (the bench clears it)
  bit     planted = 1'b0;          // set at the FREF edge that took the plant

  // truth at each FREF edge: CKV_T's phase at q_0's instant (FREF + tdc_off_ps), cycles mod 32
  real    truth_r;
  integer truth_idx = -1;          // FREF edges so far, less one
  event   truth_ev;

  real    te [0:NH-1];
  longint ne = 0;                  // DCO rising edges so far; edge k at te[k % NH]
  real    t_next;
  int     fc;

  function automatic int ones(input logic [127:0] w);
    int n = 0;
    for (int i = 0; i < 128; i++) n += (w[i] === 1'b1);
    return n;
  endfunction

  function automatic real freq_hz();
    real cap = 0.0;
    for (int i = 0; i < 4; i++) if (co[i] === 1'b1) cap += cco_f[i];
    for (int i = 0; i < 6; i++) if (mi[i] === 1'b1) cap += cmi_f[i];
    cap = c0_f + bank_scale * (cap + fc * cfi_f);
    return 1.0 / (2.0 * 3.14159265358979 * $sqrt(l_coil_h * cap)) + drift_hz;
  endfunction

  always @(fi) fc = ones(fi);

  // DCO: a new code is taken at the next rising edge; the divider and CK4 follow each edge through
  // transport delays
  initial begin
    ck4 = 1'b1; c = 3'd0; q = '0; sa = 2'd0; sb = 2'd0;
    for (int k = 0; k < NH; k++) te[k] = -1.0e18;
    wait (ready);
    t_next = start_ps;
    forever begin
      #(t_next - $realtime);
      ne = ne + 1;
      te[ne % NH] = $realtime;
      if (ne % 2 == 0) ck4 <= #(t_buf_d_ps + t_ck4_ps + shift_ps) (ne % 4 == 0);
      t_next = t_next + 1.0e12 / freq_hz();
    end
  end

  always @(posedge ck4) c <= #(t_cnt_ps + shift_ps) c + 3'd1;

  function automatic real edge_t(input longint k);   // CKV_T rising edge k
    return te[k % NH] + t_buf_t_ps;
  endfunction

  function automatic bit coin();
    return $random(seed) & 1;
  endfunction

  // (g1 g0) as a state sampler reads it at ts. Edge k switches one bit of the Gray state: up at
  // k mod 4 = 1 (g0) and 2 (g1), down at 3 and 0. The sampler reads a rising bit sampler_skew_ps
  // earlier than a falling one; inside the clock path's window about that instant it reads either.
  function automatic logic [1:0] state_at(input real ts);
    longint k;
    real    centre;
    int     n4;
    k = ne;
    while (k > 0 && k > ne - NH + 2) begin
      centre = edge_t(k) + state_d_ps + shift_ps
               + ((k % 4 == 1 || k % 4 == 2) ? -sampler_skew_ps / 2.0 : sampler_skew_ps / 2.0);
      if (centre - state_w_ps / 2.0 <= ts) break;
      k = k - 1;
    end
    if (k > 0 && ts < centre + state_w_ps / 2.0 && coin()) k = k - 1;
    n4 = k % 4;
    return (n4 == 0) ? 2'b00 : (n4 == 1) ? 2'b01 : (n4 == 2) ? 2'b11 : 2'b10;
  endfunction

  function automatic logic [1:0] gray_next(input logic [1:0] g);
    return {g[0], !g[1]};
  endfunction

  bit plant_now = 1'b0;
  always @(posedge fref) begin
    plant_now = plant;
    planted = plant;
    plant = 1'b0;
    #(tdc_sa_ps) sa = plant_now ? gray_next(state_at($realtime)) : state_at($realtime);
  end
  always @(posedge fref) begin
    #(tdc_sa_ps + tdc_d_ps) sb = plant_now ? gray_next(state_at($realtime)) : state_at($realtime);
  end

  // stage i's instant from stage 0
  function automatic real inst(input int i);
    return tdc_inst_set ? tdc_inst_ps[i] : i * tdc_step_ps;
  endfunction

  // q[i]: CKV/2 at FREF + offset + stage i's instant, where CKV/2 toggles at every CKV_T rising edge
  // (high after an odd edge); a rising transition is read at tdc_off_ps, a falling one at
  // tdc_off_fall_ps. Edge k is seen from stage first[k] on (the first stage whose instant is at or
  // past it); q[i] is the level after the latest edge seen at stage i.
  always @(posedge fref) begin
    real    tf, t0, lo, hi, at [0:15];
    longint k, k0, kt;
    int     m, first [0:15], lv [0:15], j, sel;
    tf = $realtime;
    #(tdc_valid_ps);
    lo = tf + ((tdc_off_ps < tdc_off_fall_ps) ? tdc_off_ps : tdc_off_fall_ps) - tdc_aperture_ps;
    hi = tf + ((tdc_off_ps > tdc_off_fall_ps) ? tdc_off_ps : tdc_off_fall_ps) + inst(45) + tdc_step_ps + tdc_aperture_ps;
    k0 = ne;
    while (k0 > 1 && k0 > ne - NH + 2 && edge_t(k0) > lo) k0 = k0 - 1;
    m = 0;
    for (k = k0; k <= ne && m < 16 && (k == k0 || edge_t(k) <= hi); k = k + 1) begin
      lv[m] = k % 2;
      at[m] = edge_t(k) - tf - ((k % 2) ? tdc_off_ps : tdc_off_fall_ps);   // seen where inst(i) >= at
      first[m] = 0;
      if (m > 0) begin
        first[m] = 46;
        for (int i = 45; i >= 0; i--) if (inst(i) >= at[m]) first[m] = i;
      end
      m = m + 1;
    end
    for (int i = 0; i < 46; i++) begin
      sel = 0;
      for (j = 1; j < m; j++) if (first[j] <= i) sel = j;
      q[i] = lv[sel];
      // a sampler this close to an edge reads either level
      for (j = 1; j < m; j++)
        if (at[j] - inst(i) < tdc_aperture_ps / 2.0 && inst(i) - at[j] < tdc_aperture_ps / 2.0 && coin())
          q[i] = lv[j - 1] ^ lv[sel] ^ lv[j];
    end
    if (tdc_dead) q = '0;
    t0 = tf + tdc_off_ps;
    kt = ne;
    while (kt > 1 && edge_t(kt) > t0) kt = kt - 1;
    truth_r = (kt % 32) + (t0 - edge_t(kt)) / (edge_t(kt) - edge_t(kt - 1));
    truth_idx = truth_idx + 1;
    -> truth_ev;
  end
endmodule
