// the retimer as its contract states it, in event time: FREF sampled on CK4 rise (R) and fall (F),
// two stages each, the counter captured by the first stage's deciding edge, CKR from the selected
// path's second stage, CKR_CAP four CK4 periods after it and one period wide, and one re-arm after
// CKR_CAP. A sampler decides ret_aperture_ps after its edge; FREF within ret_window_ps/2 of that
// instant is taken by this edge or the next, at random. tag is the FREF edge index of CKR_CAP.
`timescale 1ps/1fs
module lb_retimer (
  input  logic       fref,
  input  logic       ck4,
  input  logic [2:0] c,
  input  logic       sel_fall,
  input  logic       force_r,
  output logic       ckr,
  output logic       ckr_cap,
  output logic [2:0] cr,
  output logic [2:0] cf,
  output logic       path,
  output integer     tag_ckr,
  output integer     tag_cap
);
  real ret_aperture_ps, ret_window_ps, ret_ckr_ps;
  integer seed = 7;
  bit     slip = 1'b0;             // a 4-cycle slip: the next FREF edge's captures read the counter
  bit     slip_now = 1'b0;         // one on (the bench sets it, the FREF edge takes and clears it)

  real    t_rise;                  // last FREF rising edge
  integer n_fref = -1;             // FREF rising edges so far, less one
  integer edges [0:1];             // CK4 edges so far, by polarity (0 fall, 1 rise)
  bit     got [0:1];               // a path's first stage has taken this FREF edge
  integer second [0:1];            // the edge count of that path's second stage
  bit     up [0:1];                // a path's second stage has fired
  bit     sel, done, busy;         // select frozen at the first candidate; CKR made; an edge in hand
  integer cap_at, cap_pol, tag;

  initial begin
    ckr = 1'b0; ckr_cap = 1'b0; cr = 3'd0; cf = 3'd0; path = 1'b0; tag_ckr = -1; tag_cap = -1;
    edges[0] = 0; edges[1] = 0; busy = 0; got[0] = 0; got[1] = 0; up[0] = 0; up[1] = 0;
    done = 0; sel = 0; cap_at = -1; cap_pol = 0; t_rise = -1.0e18;
  end

  always @(posedge fref) begin
    t_rise = $realtime;
    n_fref = n_fref + 1;
    slip_now = slip;
    slip = 1'b0;
  end

  real    tk;                      // the CK4 edge in hand
  always @(ck4) begin
    logic [2:0] cv;
    real    ta;
    integer p, e;
    bit     sees;
    tk = $realtime;
    busy = 1'b1;
    p = (ck4 === 1'b1) ? 1 : 0;
    cv = c;
    edges[p] = edges[p] + 1;
    e = edges[p];

    // second stage of this polarity's path; the select is frozen at the first candidate
    if (got[p] && !up[p] && e == second[p]) begin
      up[p] = 1'b1;
      if (!up[1 - p]) sel = sel_fall & ~force_r;
      if (!done && sel == (p == 0)) begin
        done = 1'b1;
        path <= #(ret_ckr_ps) (p == 0);
        tag_ckr <= #(ret_ckr_ps) tag;
        ckr <= #(ret_ckr_ps) 1'b1;
        ckr <= #(ret_ckr_ps + 2000.0) 1'b0;
        cap_at = e + 4;
        cap_pol = p;
      end
    end

    // CKR_CAP
    if (done && p == cap_pol && e == cap_at) begin
      tag_cap <= #(ret_ckr_ps) tag;
      ckr_cap <= #(ret_ckr_ps) 1'b1;
    end

    // first stage: does this edge see FREF high?
    #(ret_aperture_ps + ret_window_ps / 2.0);
    ta = tk + ret_aperture_ps;
    if (!got[p] && fref === 1'b1) begin
      if (ta - t_rise > ret_window_ps / 2.0) sees = 1'b1;
      else if (t_rise - ta > ret_window_ps / 2.0) sees = 1'b0;
      else sees = $random(seed) & 1;
      if (sees) begin
        got[p] = 1'b1;
        second[p] = e + 1;
        tag = n_fref;
        if (p == 1) cr = cv + 3'(slip_now); else cf = cv + 3'(slip_now);
      end
    end

    // CKR_CAP falls one CK4 period after it rose, and its pulse re-arms captures and select
    if (done && p == cap_pol && e == cap_at + 1) begin
      ckr_cap <= #(ret_ckr_ps) 1'b0;
      #(ret_ckr_ps - ret_aperture_ps - ret_window_ps / 2.0 + 1.0);
      got[0] = 0; got[1] = 0; up[0] = 0; up[1] = 0; done = 0;
    end
    busy = 1'b0;
  end

  // every CK4 edge is handled before the next one
  always @(ck4) if (busy && $realtime > tk) $display("error lb_retimer: a CK4 edge at %0.1f ps came while the last was still handled", $realtime);
endmodule
