"""The retimer sweep: both retimers, the Johnson divider, the counter, the 46-stage TDC, the CML-to-CMOS
buffer and the FREF receiver on transistors, the real logic through d_cosim, FREF sliding across one
CK4 period and a step, in four chunks that run side by side.

The deck (benches/retimer.sp, one chunk) holds two retimers on one FREF, CK4, counter and TDC:
  dual      FORCE_R and SEL_FALL from its logic (force_r is 0 from reset): dual-edge;
  fallback  FORCE_R tied to VDD: the rising-edge sampler only.
Each block is driven by its neighbour (design review R16, R30): CKV_D and CKV_T are cml2cmos's
divider and TDC branches, the buffer driven by the tank at exactly 4 GHz (so the 16 ps slide stays
exact): a sine of the tank's differential swing at the corner (from this bench's own DCO run on the
real buffer, below) around the tank's centre tap, behind R_p / 2 = Q w L / 2 a side (the coil's
parallel loss at the corner's Q: the tank's impedance at resonance), 20 fF of wire on VP/VN, its
serializer branch loaded by the serializer's 50 fF and 30 fF of wire a side; ICML an ideal 50 uA.
FREF comes from the pad (100 ps edges) through 50 ohm into fref_buf, whose Y is the FREF that the
TDC and both retimers share (30 fF of wire). CKV_D clocks the divider (tspc_div4), whose CK4
clocks the counter (tspc_cnt3); the TDC (spice/tdc.spice) samples the divider's state g_1 g_0 as sa
and sb; the plan's wire loads. 1,280 PSP transistors: TDC 711, retimers 2 x 200, counter 73, buffer
56, divider 36, receiver 4. FREF's period is 8 ns + 16 ps, so it slides 16 ps later against CKV
every reference cycle. The logic (rtl/, ilitrace_logic) runs in Icarus inside ngspice
(benches/cosim.py): benches/cosim/retimer_top.v holds two instances, one on each retimer's CKR,
CKR_CAP, captures and PATH, both reading the shared TDC code and state samples, and logs each at
every CKR (retimer_dual.log, retimer_fallback.log) with the captures it took.

The chunks. The sweep's 64 steps of 16 ps (1.024 ns: one CK4 period and a step) are four chunks of
16 steps, each its own ngspice run in its own folder (chunk0 .. chunk3), the four at once. Chunk c's
first FREF edge comes c x 256 ps later against CKV than chunk 0's (CKV, the divider and the counter
start alike in every chunk), so chunk c's judged edges sit where edges 16c .. 16c + 16 of one long
sweep would. A chunk is 18 FREF edges: one of warm-up (the retimer's pulse chain and select come up
from the supply ramp), then 17 judged ones, 16 steps; the step at each chunk's boundary is judged
from the chunk's own first two edges, so no step is lost and no step joins two runs: 64 judged
steps. The run stops 7.5 ns after the last FREF edge, once its capture is made: at 7.2 ns the
wrapper gives both logics three CKR edges of its own, which only move the captures already made
through the logic's pipeline to the log (S2, D1 with n_fref and eps, D2 with rv), so the pipeline
costs no transistor time (an edge of CKR still high there, or a capture after it, fails the run).
About 149 ns a chunk: its first FREF edge comes at 5 ns, once the buffer has biased (on the
supply ramp its AC coupling and self-biased stages clock the divider from 3.2 ns).

The short runs at the corner, each the bench's own (run folder fits/): the DCO on the real buffer
(benches/dco_lib.py, load="buffer") at the reset codes (8, 32, 64, AMP 2), and at the coarse code
nearest 4 GHz where those lie more than a coarse step away, for the tank's swing (dco_lib.swings);
beside it the TDC fit (benches/tdc_lib.py `step`); after it, on that swing, the clock path
(benches/clk_lib.py `delays`) and the R sampler's aperture (`r_aperture`: the deck's own CK4 and
FREF, from the buffer, the divider with the counter, both retimers and the TDC's front, one CK4
rising edge timed and the receiver's delay from the pad, then the pad bisected against that edge in
8 runs over 87.5 ps around 0.449 of the retimer's own clock delay after it, the ratio at typ).

The logic's start state at each chunk, set, not learned (learning d, w and theta_ck4 is the logic
bench's and the loop's to show; the TDC period and offset that the rows use are learned, below):
- its learned registers' start values, as the parameters of ilitrace_logic, from the short runs,
  each taken as the logic's design notes take the typical constants (rtl/ilitrace_logic.sv):
    TDC_GAIN_Q10   the TDC step / 250 ps x 1024
    TDC_RF_Q10     (falling transitions' offset - rising ones') / 250 ps x 1024
    STATE_D_Q10    the state's switch after CKV_T (the clock path's window centre) + the TDC's
                   rising offset - sa's instant
    STATE_W_Q10    D, from sa's instant to sb's (the TDC fit's sb_delay_ps): the logic starts sb's
                   switch of each kind of edge at STATE_D - D (the logic's tracked edges of both
                   kinds start alike; their rising/falling skew is the samplers', sampler_skew)
    THETA_CK4_Q12  CKV_D after CKV_T + CK4 after CKV_D + the R sampler's aperture + the TDC's
                   rising offset (ps of a 1 ns CK4 period x 4.096)
  They are written to fits/logic_start.json, with the tank's swing, code and frequency.
- its R/F select and the frequency error that carries theta forward, set by the wrapper before
  the warm-up edge: sel_fall as a sweep arriving at the first judged edge's phase would hold it
  (theta from FREF's phase at the receiver's output after the last CK4 crossing less the R
  sampler's aperture, the logic's hysteresis met from below), dvp the slide (66 / 1024 CKV
  periods). The logic's own select takes over from the first valid sample that has passed its
  pipeline (the warm-up edge's: it serves the fifth judged edge on).

The rows: the phase-error code that the loop filter sees (R33, R50). Each mode's captures (q, sa,
sb, cr, cf, path as its logic's capture registers took them at every CKR_CAP) go through
ilitrace_logic itself in Icarus (`replay`, folder replay_<mode>): from reset it learns its TDC
period and rise/fall offset from them (the sweep's 65 captures in sweep order, again and again,
until its learning of g and rf ends: 2^P_LOG period samples of each polarity and its histogram full
in every eighth of the period), then each chunk's 17 judged captures pass through it once, and its
own phi_E (phe_q10, stage D2) is the code. Its d, w and theta_ck4 stay at the chunks' start values;
the replay fails if any of them, or g and rf, moves while the judged captures pass. R_R steps by
32 = 0 mod 32, so the code's step from one reference cycle to the next is wrap32(phi_E[k] -
phi_E[k-1]); the 16 ps slide moves it by -16 ps / T_CKV (T_CKV = 250 ps) each cycle. One LSB is the
logic's own TDC step, g (its learned g_q16 / 2^16) of a CKV period.
    backward_steps   steps whose sign is opposite to the slide's (the code goes backward);
    step_error_lsb   worst |code step - applied slide| / g.
Beside them, the bench's own fit of the same codes (fit_*): the line carries CKV/2, so every
transition marks a CKV edge, and neighbouring transitions are one CKV period apart: in the judged
codes of the four chunks, rise -> fall takes P - rf steps and fall -> rise P + rf, so P, the CKV
period in TDC steps, is the mean of the two means and rf, the line's offset of falling against
rising transitions, half their difference; and
    eps = (k + rf [falling] - 1/2) / P     (k: index of the first transition, as rtl/il_tdc_decode.sv),
          taken in the period of the logic's own eps_q10 (less one where the logic took the
          transition less one CKV period, eps mod 1: a falling edge before its samplers' start is
          read as the next edge), since n_fref counts in the logic's frame
    R_V = n_fref + 1 - eps, and the step -wrap32(R_V[k] - R_V[k-1]), its error in 1/P of a period.
start_step_error_lsb is the chunks' own logic's figure, on its start values (the TDC fit's gain
and offset), from its rv_q10.

Printed (name = number; signoff adds `retimer.`): backward_steps, step_error_lsb (dual-edge),
fallback_backward_steps, fallback_step_error_lsb (the logic's), fit_backward_steps,
fit_step_error_lsb, fit_fallback_backward_steps, fit_fallback_step_error_lsb (the bench's fit), and
reported: lsb_ps and fit_lsb_ps, logic_period_steps and fit_period_steps, logic_rf_q10 and fit_rf_q10
(the rise/fall offset, 2^-10 CKV periods), logic_learn_captures (captures the logic took to learn),
start_step_error_lsb, steps, f_steps (steps made by F in dual-edge), ckr_min_high_ns, ckr_min_low_ns
(no runt: CKR's shortest high and low times, dual-edge), power_mw (the dual-edge retimer cell alone,
over the judged edges), r_aperture_ps (where the R sampler decides, after CK4's rising crossing, from
the fallback's CKR in the chunks: the part of theta_ck4 that is the retimer's), ckr_delay_ps (CKR
after the CK4 edge that makes it), tank_swing_v (the swing that drives the buffer) and
fref_buf_delay_ps (the pad's mid-ramp to FREF's rising crossing). Files: dual/steps.csv and
fallback/steps.csv (per judged edge: time in its chunk's run, path, n, k, the fit's code, step and
error, the chunk, FREF's slide from the sweep's first edge, and the logic's phi_E, step and error)
for the model's code-error map, and retimer_sweep.png (each step's error on the logic's code, both
modes). A failed or empty simulation, a log line that does not parse, a missing log or an error
line of the wrapper or the replay, a chunk that gives fewer judged edges than it must, or one whose
select was set from a CK4 rise more than a CK4 period before T_SET (a start-up edge), exits non-zero
with the path.

Cost: 1,280 transistors x about 149 ns a chunk, at steps of at most 5 ps (2.5 ps gave the same codes
at every judged edge of chunk 0 at typ on the deck of ideal clocks; 7.5 and 10 ps, 19 % and 26 %
cheaper, moved a stage of the code at 2 and 3 of its 17 edges; on this deck a 2.5 ps run started the
divider one CKV period apart, so its codes were not compared edge by edge; doc/failures.md). Chunk 0 at typ run by
hand from one set of start values, side by side with a third run (CPU of each ngspice run): this
deck 13.8 CPU-minutes (30,237 time points), the deck of ideal CKV and FREF pulses before it (1,220
transistors x 147 ns, f6a9644) 16.1 (40,281): 14 % less, since the sine has no breakpoints where
the pulses' corners (four a CKV period a source) cut the step. signoff sim at typ on cf3ce6c (the
deck started at 3 ns), the cores shared: 18.9 minutes of wall time and 62.6 CPU-minutes, the short
runs about 5 of them (the DCO run 0.8, the TDC fit 3.4, the clock path 0.6 and the aperture search
beside), against 27 minutes and 92 core-minutes on 27be23f.
The R sampler's aperture is taken on the deck's own CK4, whose edge is about 170 ps 10-90 % (two
retimers, the counter and its wire on the divider's output inverter): an ideal 42 ps edge put it
53 ps early at typ, and the same CK4 replayed as an ideal source 0.5 ps late.
"""

import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, bisection, main, ngspice, report  # noqa: E402
from cosim import compile_cosim  # noqa: E402

T_CKV = 250e-12              # ideal CKV: 4.0 GHz
T4 = 4 * T_CKV               # CK4
F_CKV = 1 / T_CKV
PAD_EDGE = 100e-12           # FREF's pad edges, 0-100 %
SLIDE = 16e-12               # FREF later against CKV by this each reference cycle
T_REF = 8e-9 + SLIDE         # so FREF's period is 8 ns + 16 ps
N_STEPS = 64                 # judged steps: 64 x 16 ps = 1.024 ns, one CK4 period and one step
CHUNKS = 4
CHUNK_NICE = 10             # the chunks' scheduling priority (see run_chunk)
CHUNK_MINUTES = 110         # a chunk's time-out: a hung simulator, never a figure
PER_CHUNK = N_STEPS // CHUNKS          # steps a chunk; it judges PER_CHUNK + 1 FREF edges
T_FREF0 = 16e-9              # chunk 0's warm-up FREF edge: on the deck's ramped supply the buffer's AC
                             # coupling and self-biased stages clock the divider from 3.2 ns at typ but
                             # 7.7 ns at slow, where CK4 runs regularly from 12.4 ns (doc/failures.md)
T_DRAIN = 7.2e-9             # after the last FREF edge: its capture is made (<= 6.6 ns), CKR is low
T_TAIL = 7.5e-9              # the run's end after the last FREF edge
T_SET = 0.3e-9               # the select is set this long before the warm-up edge
START_LAG = 20e-12           # the bridge's lag on CK4 that the start check allows (four 5 ps steps)
T_MAX = 5e-12                # largest time step: 2.5 ps gives the same codes, 7.5 and 10 ps do not
NQ = 46
DVP_Q10 = round(SLIDE / T_CKV * 1024)   # the slide in the logic's dv units
# the logic's select hysteresis (rtl/ilitrace_logic.sv): F below |theta| 896/4096, R above 1152/4096
SEL_LOW, SEL_HIGH = 896 / 4096, 1152 / 4096
DEVICES = 1220
MIN_PAIRS = 6                # neighbouring transitions of each kind that the normalisation needs
COSIM_IN = [("ckr_d", 1), ("ckr_cap_d", 1), ("ckr_f", 1), ("ckr_cap_f", 1), ("ck4", 1), ("rst_n", 1),
            ("q", NQ), ("sa", 2), ("sb", 2), ("cr_d", 3), ("cf_d", 3), ("path_d", 1),
            ("cr_f", 3), ("cf_f", 3), ("path_f", 1)]
COSIM_OUT = [("sel_fall_d", 1), ("force_r_d", 1), ("sel_fall_f", 1)]
MODES = ("dual", "fallback")
# waves.dat columns after time
W_FREF, W_CK4, W_CKR_D, W_CAP_D, W_PATH_D, W_SEL_D, W_CKR_F, W_CAP_F = range(1, 9)
FIELDS = ["n", "eps", "rv", "phr", "phe", "pd_path", "hit", "sel_fall", "force_r", "seq", "path",
          "cr", "cf", "sa", "sb"]


# --- the chunks' times ------------------------------------------------------------------------------
def chunk_times(c):
    """Chunk c's FREF source times (s): the warm-up edge, the judged edges' 50 % crossings, the stop
    time and the drain."""
    t0 = T_FREF0 + c * PER_CHUNK * SLIDE
    judged = [t0 + (j + 1) * T_REF + PAD_EDGE / 2 for j in range(PER_CHUNK + 1)]
    last = t0 + (PER_CHUNK + 1) * T_REF
    return {"tfref0": t0, "judged": judged, "tstop": last + T_TAIL, "drain": last + T_DRAIN,
            "meas": (t0 + T_REF, last), "set": t0 - T_SET}


# --- the short runs: the logic's start values ---------------------------------------------------------
AP_WINDOW = (5.3e-9, 6.3e-9)     # the CK4 rising edge taken: the one in this window (the buffer at full
                                 # supply from the operating point: CK4 runs regularly from 4.6 ns at slow)
AP_RATIO = 0.449                 # the R sampler's decision / its own clock's delay after CK4 (typ)
AP_SPAN, AP_ITER = 87.5e-12, 8   # the search around that guess: 0.34 ps at the end
AP_TRIES = 3                     # a search that ends at a side moves one span that way, this often
T_PAD_PROBE = 6.5e-9             # the receiver's delay is timed on a pad edge here, after the window
DCO_RESET = (8, 32, 64, 2)       # the logic's reset codes (co, mi, fi, amp)
DCO_NEAR = 55e6                  # a coarse step: the reset band is kept within this of 4 GHz
# the kick leaves the tank above its amplitude, which at slow still falls 6.5 % over 3-8 ns (signoff's
# run at slow on 7ee8fcb): the window starts once it has settled
DCO_RUN = {"settle": 8e-9, "window": 4e-9, "step": 2e-12, "min_cycles": 10, "max_decay": 0.05}


def tank(e, workdir):
    """The tank's differential swing (V, peak) at the corner, from this bench's own DCO run on the
    real buffer (dco_lib, load="buffer") at the code nearest 4.0 GHz that two runs find: the reset
    codes, and where they lie more than a coarse step from 4 GHz, the coarse code that the first
    run's offset points to (the coarse bank lowers the frequency as its code rises, about 55 MHz a
    code). Returns the swing, the code and its frequency."""
    import dco_lib
    code = DCO_RESET
    f = dco_lib.frequencies(e, workdir, [code], name="tank", load="buffer", **DCO_RUN)[0]
    if abs(f - F_CKV) > DCO_NEAR:
        co = min(15, max(0, code[0] + round((f - F_CKV) / DCO_NEAR)))
        if co != code[0]:
            code = (co,) + code[1:]
            f = dco_lib.frequencies(e, workdir, [code], name="tank", load="buffer", **DCO_RUN)[0]
    v = dco_lib.swings(workdir, "tank", 1)[0]
    return v, code, f


def aperture_circuit(pad, v_diff, r_side):
    """The deck's CK4 and FREF as the chunks make them: the tank (v_diff behind r_side a side) into
    the buffer with its loads (at full supply from the operating point), the divider, the counter, both retimers on CK4 and c, the TDC's front
    on FREF and CKV_T, the pad (the source given) through 50 ohm into the receiver, the same wire
    loads."""
    return f"""
* the tank and the buffer at full supply from the operating point (on the ramp the buffer clocks the
* divider only from 7.7 ns at slow); at dc the buffer's third-stage latch is metastable: start it at
* one side. The rest ramps from 0 in 0.5 ns, as in the chunks
.nodeset v(xbuf.a3)=0 v(xbuf.a3b)={{vdd}}
vdd VDD 0 pwl(0 0 0.5n {{vdd}})
vtk tk 0 {{vdd}}
vtp tkp tk sin(0 {v_diff / 2:.6g} {F_CKV:g} 0 0 0)
vtn tkn tk sin(0 {-v_diff / 2:.6g} {F_CKV:g} 0 0 0)
rtp tkp vp {r_side:.6g}
rtn tkn vn {r_side:.6g}
vddo VDDO 0 {{vdd}}
iicml VDDO icml 50u
xbuf VDDO 0 vp vn icml ckv_p ckv_n ckv_d ckv_t cml2cmos
{pad}
rpad pad fref_a 50
xfref VDD 0 fref_a fref fref_buf
xdiv VDD 0 ckv_d g_1 g_0 ck4 tspc_div4
xcnt VDD 0 ck4 c_2 c_1 c_0 tspc_cnt3
xfront VDD 0 fref ckv_t g_1 g_0 f_0 c_0 sa_1 sa_0 sb_1 sb_0 tdc_front
xret VDD 0 fref ck4 c_2 c_1 c_0 0 VDD ckr ckr_cap cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 path retimer
xret2 VDD 0 fref ck4 c_2 c_1 c_0 0 VDD ckr2 ckr_cap2 cr2_2 cr2_1 cr2_0 cf2_2 cf2_1 cf2_0 path2 retimer
cw_vp vp 0 20f
cw_vn vn 0 20f
cw_p ckv_p 0 80f
cw_n ckv_n 0 80f
cw_ckd ckv_d 0 15f
cw_ckt ckv_t 0 40f
cw_g1 g_1 0 10f
cw_g0 g_0 0 10f
cw_ck4 ck4 0 10f
cw_fref fref 0 30f
cw_f0 f_0 0 1.5f
cw_c0 c_0 0 1.5f
"""


def aperture_deck(tc, lo, hi, vdd, v_diff, r_side):
    """Bisect the pad's edge dly after CK4's rising crossing at tc (its 100 ps ramp centred there),
    over lo .. hi, until the R sampler's first stage (r1) stops catching it at that edge."""
    pad = (f".param dly=0\nvpad pad 0 pwl(0 0 {{{tc - PAD_EDGE / 2:.5e} + dly}} 0 "
           f"{{{tc + PAD_EDGE / 2:.5e} + dly}} {{vdd}})")
    return aperture_circuit(pad, v_diff, r_side) + f"""
.control
set num_threads=1
{bisection("dly", f"{lo:.5e}", f"{hi:.5e}", AP_ITER, f"tran 2p {tc + 0.5e-9:.5e} 0 5p", "v(xret.r1)",
           f"rv > {vdd / 2:g}", "r_aperture")}quit
.endc
"""


def r_aperture(e, workdir, v_diff):
    """The R sampler's decision after CK4's rising crossing at its port, and the receiver's delay from
    the pad's mid-ramp to FREF's rising crossing (s). One run of the deck's clock path times one CK4
    rising edge, the retimer's own ck after it (its two clock inverters), and then one pad edge
    through the receiver; the bisection of the pad against that CK4 edge searches AP_SPAN around
    AP_RATIO times ck's delay (less the receiver's delay), and moves one span to the side where a
    search ends at a side. The decision is FREF's crossing at the port: the pad's less the
    receiver's delay."""
    import clk_lib
    workdir = Path(workdir)
    vdd = e["vdd"]
    r_side = clk_lib.source_ohm(e["coil_q"])
    pad = f"vpad pad 0 pwl(0 0 {T_PAD_PROBE - PAD_EDGE / 2:.5e} 0 {T_PAD_PROBE + PAD_EDGE / 2:.5e} {{vdd}})"
    find = aperture_circuit(pad, v_diff, r_side) + f"""
.control
set num_threads=1
tran 2p {T_PAD_PROBE + 0.4e-9:.5e} 0 5p
set wr_singlescale
wrdata ck4.dat v(ck4) v(xret.ck) v(fref)
quit
.endc
"""
    ngspice("ck4_edges", find, workdir, minutes=15)
    try:
        w = np.loadtxt(workdir / "ck4.dat")
    except (OSError, ValueError):
        raise BenchError(f"no CK4 waveform in {workdir}") from None
    if w.ndim != 2 or w.shape[1] != 4:
        raise BenchError(f"{workdir / 'ck4.dat'} holds no CK4, ck and FREF waveforms")
    t = w[:, 0]
    up = crossings(t, w[:, 1], vdd / 2, True)
    up = up[(up > AP_WINDOW[0]) & (up < AP_WINDOW[1])]
    if len(up) != 1:
        raise BenchError(f"{len(up)} CK4 rising edges in {AP_WINDOW} s, not one; see {workdir}")
    tc = float(up[0])
    ck = crossings(t, w[:, 2], vdd / 2, True)
    ck = ck[(ck > tc) & (ck < tc + T4 / 4)]
    if len(ck) != 1:
        raise BenchError(f"the retimer's ck does not rise once within {T4 / 4 * 1e12:.0f} ps of CK4; see {workdir}")
    fr = crossings(t, w[:, 3], vdd / 2, True)
    fr = fr[fr > T_PAD_PROBE - PAD_EDGE / 2]
    if len(fr) != 1 or not 0 < fr[0] - T_PAD_PROBE < 200e-12:
        raise BenchError(f"FREF does not rise once within 200 ps of the pad's edge at {T_PAD_PROBE * 1e9:g} ns; "
                         f"see {workdir}")
    d_rx = float(fr[0]) - T_PAD_PROBE
    lo = AP_RATIO * (float(ck[0]) - tc) - d_rx - AP_SPAN / 2
    res = AP_SPAN / 2 ** AP_ITER
    for n in range(AP_TRIES):
        hi = lo + AP_SPAN
        log = ngspice(f"r_aperture{n or ''}", aperture_deck(tc, lo, hi, vdd, v_diff, r_side), workdir, minutes=15)
        m = re.search(r"(?m)^r_aperture\s+([-+0-9.eE]+)\s*$", log)
        if not m:
            raise BenchError(f"the aperture search printed no result; see {workdir}")
        ap = float(m.group(1))
        if ap < lo + 2 * res:
            lo -= AP_SPAN - 4 * res
        elif ap > hi - 2 * res:
            lo += AP_SPAN - 4 * res
        else:
            return ap + d_rx, d_rx
    raise BenchError(f"the aperture search did not bracket the R sampler's decision in {AP_TRIES} spans; see {workdir}")


def logic_start(clk, tdc, ap_ps):
    """The logic's learned registers' start values (its parameters) from the short runs (ps)."""
    per = T_CKV * 1e12
    skew = clk["in_to_ckvd_ps"] - clk["in_to_ckvt_ps"]      # the buffer's CKV_D after its CKV_T
    switch = clk["state_d_ps"]                               # after CKV_T (clk_lib refers it there)
    w_ps = tdc["sb_delay_ps"]
    p = {
        "TDC_GAIN_Q10": round(tdc["step_ps"] / per * 1024),
        "TDC_RF_Q10": round((tdc["offset_fall_ps"] - tdc["offset_ps"]) / per * 1024),
        "STATE_D_Q10": round((switch + tdc["offset_ps"] - tdc["sa_offset_ps"]) / per * 1024),
        "STATE_W_Q10": round(w_ps / per * 1024),
        "THETA_CK4_Q12": round((skew + clk["ckvd_to_ck4_ps"] + ap_ps + tdc["offset_ps"]) / (T4 * 1e12) * 4096),
    }
    d, w = p["STATE_D_Q10"], p["STATE_W_Q10"]
    if not (0 < w < 1024 and w / 2 - 1024 < d < 2048 - w / 2) or not 0 < p["TDC_GAIN_Q10"] < 200 \
            or not 0 <= p["TDC_RF_Q10"] < 1024:
        raise BenchError(f"the short runs give start values outside the logic's ranges: {p}")
    return p


def fits(e, workdir):
    """The short runs, each in its own folder under workdir (this bench's own: no result is taken
    from another bench's run): the TDC fit beside the DCO run for the tank's swing, then the clock
    path and the aperture search on that swing (three at once at most). Returns the chunks' start:
    the logic's start values (p), the R sampler's aperture (ap, s), the receiver's delay (d_rx, s),
    the tank's swing (vtank, V) and source (rtank, ohm)."""
    import clk_lib
    import tdc_lib
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    def clock_side():
        v, code, f = tank(e, workdir / "dco")
        with ThreadPoolExecutor(max_workers=2) as inner:
            jc = inner.submit(clk_lib.delays, e, workdir / "clk", v)
            ja = inner.submit(r_aperture, e, workdir / "aperture", v)
            return v, code, f, jc.result(), ja.result()

    with ThreadPoolExecutor(max_workers=2) as pool:
        jk = pool.submit(clock_side)
        jt = pool.submit(tdc_lib.step, e, workdir / "tdc")
        (v, code, f, clk, (ap, d_rx)), tdc = jk.result(), jt.result()
    miscount = {k: clk[k] for k in ("count_errors", "c_errors", "r1_errors") if clk.get(k)}
    if miscount:
        print(f"note: the transistor clock path miscounts at {e['corner']}: {miscount}; see {workdir / 'clk'}",
              file=sys.stderr)
    p = logic_start(clk, tdc, ap * 1e12)
    start = {"p": p, "ap": ap, "d_rx": d_rx, "vtank": v, "rtank": clk_lib.source_ohm(e["coil_q"])}
    info = {"logic": p, "r_aperture_ps": ap * 1e12, "fref_buf_delay_ps": d_rx * 1e12,
            "tank": {"swing_v": v, "code": list(code), "f_ghz": f / 1e9, "rtank_ohm": start["rtank"]},
            "clk": {k: v for k, v in clk.items() if isinstance(v, (int, float))},
            "tdc": {k: v for k, v in tdc.items() if isinstance(v, (int, float))}}
    (workdir / "logic_start.json").write_text(json.dumps(info, indent=1) + "\n")
    return start


# --- one chunk --------------------------------------------------------------------------------------
def deck_text(e, c, logic_cir, start):
    """benches/retimer.sp with this corner's header and netlist, chunk c's parameters and the
    corner's tank (start: fits')."""
    t = chunk_times(c)
    src = (ROOT / "benches/retimer.sp").read_text()
    inc = {"header.spice": e["header"], "cells.spice": e["netlist"],
           "tdc.spice": str(ROOT / "spice/tdc.spice"), "retimer_logic.cir": str(logic_cir)}
    out, seen = [], set()
    for line in src.splitlines():
        low = line.strip().lower()
        if low.startswith(".include"):
            name = Path(line.split()[1]).name
            if name not in inc:
                raise BenchError(f"benches/retimer.sp includes {name}, which the script does not know")
            seen.add(name)
            line = f".include {inc[name]}"
        elif low.startswith(".param tfref0"):
            seen.add("param")
            line = (f".param tfref0={t['tfref0']:.6e} tstop={t['tstop']:.6e} tmeas0={t['meas'][0]:.6e} "
                    f"tmeas1={t['meas'][1]:.6e} tmax={T_MAX:g} tref={T_REF:.6e} tpad={PAD_EDGE:g} "
                    f"vtank={start['vtank']:.6g} rtank={start['rtank']:.6g}")
        elif low == ".end":
            continue
        out.append(line)
    if seen != set(inc) | {"param"}:
        raise BenchError(f"benches/retimer.sp lacks {sorted(set(inc) | {'param'} - seen)}")
    return "\n".join(out)


def run_chunk(e, c, start, minutes):
    """Compile the logic for chunk c in its folder and run its deck there; return the folder."""
    from pll import extra_ports, logic_sources
    work = Path(e["dir"]) / f"chunk{c}"
    work.mkdir(parents=True, exist_ok=True)
    t = chunk_times(c)
    rtl = logic_sources()
    # T_F0: the first judged edge's crossing at the receiver's output, which the retimers see
    params = dict(start["p"], T_F0=f"{(t['judged'][0] + start['d_rx']) * 1e12:.1f}",
                  T_SET=f"{t['set'] * 1e12:.1f}", AP=f"{start['ap'] * 1e12:.2f}", T4=f"{T4 * 1e12:.1f}", DVP_Q10=DVP_Q10,
                  T_DRAIN=f"{t['drain'] * 1e12:.1f}")
    top = compile_cosim(work, "retimer_top", rtl + [ROOT / "benches/cosim/retimer_top.v"],
                        inputs=COSIM_IN, outputs=COSIM_OUT, name="lg", parameters=params,
                        defines={"LOGIC_EXTRA_PORTS": extra_ports(rtl)})
    cir = work / "retimer_logic.cir"
    # d_cosim's delay >= the largest step (benches/cosim.py)
    cir.write_text(top.spice(vdd=e["vdd"], delay=T_MAX) + "\n")
    # signoff counts the bench as one job while its four chunks run at once: at nice 10 they take the
    # cores that the other jobs leave and never slow a serial bench beside them
    ngspice("retimer", deck_text(e, c, cir, start), work, header=False, netlist=False, minutes=minutes, nice=CHUNK_NICE)
    return work


# --- reading the runs -----------------------------------------------------------------------------
def read_log(path):
    """The CKR lines of one logic's log and the index of the first of the wrapper's drain edges.
    A line that does not parse, an error line, or no drain marker is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the logic wrote no log {path}")
    rows, drain = [], None
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("#"):
            if line.startswith("# error"):
                raise BenchError(f"{path}: {line[2:]}")
            if line.strip() == "# drain":
                drain = len(rows)
            continue
        f = line.split()
        if len(f) != 17:
            raise BenchError(f"a bad line in {path}: {line!r}")
        # before the first FREF edge has gone through, the captures are unknown (x): such a row is
        # no sample (hit 0)
        known = not any(ch in "xXzZ" for ch in "".join(f[1:]))
        try:
            row = {"t": float(f[0]) * 1e-12}
            if known:
                row.update({k: int(x) for k, x in zip(FIELDS, f[1:16])})
                row["q"] = [(int(f[16], 16) >> i) & 1 for i in range(NQ)]
            else:
                row.update({k: (int(x) if x.lstrip("-").isdigit() else -1) for k, x in zip(FIELDS, f[1:16])})
                row["q"] = None
                row["hit"] = 0
        except ValueError:
            raise BenchError(f"a bad line in {path}: {line!r}") from None
        rows.append(row)
    if drain is None:
        raise BenchError(f"{path} has no drain marker: the run ended before its last capture went through")
    return rows, drain


def start_edge(path, c):
    """The wrapper's start line in the dual-edge logic's log: the select is set from the last CK4
    rise before T_SET, which must be one of the running divider's (within a CK4 period of T_SET),
    not a start-up edge; returns its time (s)."""
    m = re.search(r"(?m)^# start: theta (\S+) .*CK4 rise at ([-+0-9.eE]+) ps", Path(path).read_text())
    if not m:
        raise BenchError(f"{path} has no start line: the wrapper did not set the select")
    t_ck4, t_set = float(m.group(2)) * 1e-12, chunk_times(c)["set"]
    # the adc bridge passes CK4's rise a time step or two after its crossing: a rise just before
    # T_SET may not be seen yet, and the wrapper then takes the one a period earlier, which gives
    # the same theta (taken mod one CK4 period); START_LAG allows for it
    if not t_set - T4 - START_LAG < t_ck4 <= t_set:
        raise BenchError(f"{path}: the select was set from a CK4 rise at {t_ck4 * 1e9:.3f} ns, not within a CK4 "
                         f"period before {t_set * 1e9:.3f} ns: the divider was not running yet")
    return t_ck4


def chunk_samples(rows, drain, c, where):
    """The judged edges of chunk c from one logic's log: per edge its D1 row (n, q, path) and the D2
    row after it (rv). The wrapper's first drain edge is CKR edge PER_CHUNK + 1 (judged edges 0 ..
    PER_CHUNK; D1 of edge k comes at CKR edge k + 2), so edge k's D1 row is drain - PER_CHUNK + 1 + k.
    Every judged edge must hold a valid TDC code, and each D1 row before the drain must come
    within 0.2 .. 3.5 ns after FREF edge k + 2 (so no CKR was lost or added)."""
    t = chunk_times(c)
    base = drain - PER_CHUNK + 1
    if base < 0 or len(rows) < drain + 3:
        raise BenchError(f"{where}: {len(rows)} CKR lines with the drain at {drain}: too few for "
                         f"{PER_CHUNK + 1} judged edges")
    out = []
    for k in range(PER_CHUNK + 1):
        r, r2 = rows[base + k], rows[base + k + 1]
        if not (r["hit"] and r["q"] is not None and first_transition(r["q"])):
            raise BenchError(f"{where}: judged edge {k} has no valid TDC code (line at {r['t'] * 1e9:.3f} ns)")
        if base + k < drain:
            t_edge = t["judged"][0] + (k + 2) * T_REF if k + 2 <= PER_CHUNK else None
            if t_edge is not None and not (0.2e-9 < r["t"] - t_edge < 3.5e-9):
                raise BenchError(f"{where}: the CKR line of judged edge {k} at {r['t'] * 1e9:.3f} ns is not "
                                 f"0.2-3.5 ns after FREF edge {k + 2} ({t_edge * 1e9:.3f} ns): a CKR was lost or added")
        out.append({"t": t["judged"][k], "n": r["n"], "eps": r["eps"], "q": r["q"], "pd_path": r["pd_path"],
                    "rv": r2["rv"], "sa": r["sa"], "sb": r["sb"], "cr": r["cr"], "cf": r["cf"], "path": r["path"]})
    return out


def transitions(q):
    """Indices i >= 1 with q[i-1] != q[i] (each marks one CKV rising edge: the line carries CKV/2),
    split into rising (0->1) and falling."""
    rise = [i for i in range(1, NQ) if q[i - 1] == 0 and q[i] == 1]
    fall = [i for i in range(1, NQ) if q[i - 1] == 1 and q[i] == 0]
    return rise, fall


def first_transition(q):
    """(index, 1 if it falls) of the first transition of either polarity, or None."""
    rise, fall = transitions(q)
    if not rise and not fall:
        return None
    return (fall[0], 1) if not rise or (fall and fall[0] < rise[0]) else (rise[0], 0)


def normalisation(chunks, where):
    """P (the CKV period in TDC steps) and rf (how much later, in steps, the line reads a falling
    CKV/2 edge than a rising one) from every judged code: neighbouring transitions are one CKV period
    apart, rise -> fall P - rf steps and fall -> rise P + rf."""
    up, down = [], []
    for samples in chunks:
        for s in samples:
            rise, fall = transitions(s["q"])
            marks = sorted([(i, 0) for i in rise] + [(i, 1) for i in fall])
            for (i0, f0), (i1, f1) in zip(marks, marks[1:]):
                (down if f1 else up).append(i1 - i0)
    # Each distance is a whole number of steps; over FREF phases spread across the sweep their mean
    # lands within about 0.5 / sqrt(n) steps of P -+ rf. At fast the line holds only 1.57 periods, so
    # a code holds two transitions only where its first lies near the line's start: about 8 of the
    # 68 judged codes give fall -> rise, 24 rise -> fall (the CI run of 7035b87). MIN_PAIRS of each
    # keep P within about 0.15 step (0.5 % at fast).
    if len(up) < MIN_PAIRS or len(down) < MIN_PAIRS:
        raise BenchError(f"too few neighbouring transitions in the TDC codes ({len(up)} fall -> rise, "
                         f"{len(down)} rise -> fall; {MIN_PAIRS} of each needed) to normalise ({where})")
    return (float(np.mean(up)) + float(np.mean(down))) / 2, (float(np.mean(up)) - float(np.mean(down))) / 2


def sweep(chunks, gain_q10, where="the sweep"):
    """The judged steps of one mode, joined across the chunks (each chunk's PER_CHUNK + 1 edges give
    its PER_CHUNK steps). The bench's eps is taken in the period of the logic's own (eps_q10, logged
    with n): where the logic read a transition less one CKV period, so does the bench. gain_q10 is
    the logic's TDC gain, for logic_step_error_lsb. Returns the per-step errors, the figures and the
    rows of steps.csv."""
    if len(chunks) != CHUNKS or any(len(s) != PER_CHUNK + 1 for s in chunks):
        raise BenchError(f"{where}: {[len(s) for s in chunks]} judged edges a chunk, not {CHUNKS} x {PER_CHUNK + 1}")
    P, rf = normalisation(chunks, where)
    applied = -SLIDE / T_CKV                # the slide's step of the code, UI
    err, back, logic_err, f_steps, table, wraps = [], 0, [], 0, [], 0
    for c, samples in enumerate(chunks):
        first_k = [first_transition(s["q"]) for s in samples]
        k = np.array([i + (rf if f else 0.0) for i, f in first_k], float)
        eps = (k - 0.5) / P
        wrap = np.round(eps - np.array([s["eps"] for s in samples], float) / 1024)
        wraps += int(np.sum(wrap != 0))
        n = np.array([s["n"] for s in samples], float)
        rv = np.mod(n + 1 - (eps - wrap), 32)
        d = (np.diff(rv) + 16) % 32 - 16            # wrap32(R_V[k] - R_V[k-1] - 32), UI
        step = -d                                   # the phase-error code's step, UI
        e = np.abs(step - applied) * P
        err += list(e)
        back += int(np.sum(step * np.sign(applied) < 0))
        rvl = np.array([s["rv"] for s in samples], float) / 1024
        dl = (np.diff(rvl) + 16) % 32 - 16
        logic_err += list(np.abs(-dl - applied) * 1024 / gain_q10)
        f_steps += int(sum(s["pd_path"] for s in samples[1:]))
        for i, s in enumerate(samples):
            if c and not i:
                continue                            # the boundary edge: the chunk before gave it
            table.append((s["t"] * 1e9, s["pd_path"], s["n"], k[i], -rv[i], step[i - 1] if i else 0.0,
                          e[i - 1] if i else 0.0, c, (c * PER_CHUNK + i) * SLIDE * 1e12))
    err = np.array(err)
    return {"P": P, "rf": rf, "err_lsb": err, "err": float(np.max(err)), "backward": back,
            "logic_err": float(np.max(logic_err)), "f_steps": f_steps, "table": table, "wraps": wraps}


# --- the logic's own figure: the captures replayed through the RTL -----------------------------------
# The rows hold the phase-error code that the loop filter sees (design review R33, R50): each mode's
# captures, as its logic's capture registers took them at every CKR_CAP in the chunks, go through
# ilitrace_logic itself in Icarus. From reset the logic learns its TDC period and rise/fall offset
# from them (the sweep's captures in sweep order, again and again until its learning of g and rf has
# ended: that learning takes 2^P_LOG period samples of each polarity and a histogram full in every
# eighth of the period); then each chunk's judged captures go through it once, and its own phi_E
# (phe_q10, D2) is the code judged. Its other learned registers (d, w, theta_ck4) keep the start
# values that the chunks' logic had; the replay fails if any of them, or g and rf, moves while the
# judged captures pass.
REPLAY_MAX_PASSES = 12
REPLAY_DRAIN = 4
REPLAY_TB = r"""// retimer_replay: the retimer sweep's captures through ilitrace_logic (generated by benches/retimer.py)
`timescale 1ps/1fs
module retimer_replay;
  reg ckr = 1'b0, ckr_cap = 1'b0, ck4 = 1'b0, rst_n = 1'b1;
  reg [45:0] q = 46'd0;
  reg [1:0]  sa = 2'd0, sb = 2'd0;
  reg [2:0]  cr = 3'd0, cf = 3'd0;
  reg        path = 1'b0;
  wire [3:0] co; wire [5:0] mi; wire [127:0] fi; wire [1:0] amp; wire sel_fall, force_r, lock;
  ilitrace_logic #(@PARAMS@) u (
    .ckr(ckr), .ckr_cap(ckr_cap), .ck4(ck4), .rst_n(rst_n), .q(q), .sa(sa), .sb(sb), .cr(cr), .cf(cf),
    .path(path), `LOGIC_EXTRA_PORTS
    .co(co), .mi(mi), .fi(fi), .amp(amp), .sel_fall(sel_fall), .force_r(force_r), .lock(lock));

  // CK4 runs as in the chip (the watchdog sees CKR every 8 of its periods)
  always #500 ck4 = !ck4;

  // the index of each capture, through the same stages as the logic's S1 (CKR_CAP), S2 and D1 (CKR)
  integer tag = -1, tag_c = -1, tag_1 = -1, tag_2 = -1;
  always @(posedge ckr_cap) tag_c <= tag;
  always @(posedge ckr) begin tag_1 <= tag_c; tag_2 <= tag_1; end

  reg [45:0] lq [0:1023]; reg [1:0] lsa [0:1023], lsb [0:1023]; reg [2:0] lcr [0:1023], lcf [0:1023];
  reg lp [0:1023];
  reg [45:0] jq [0:1023]; reg [1:0] jsa [0:1023], jsb [0:1023]; reg [2:0] jcr [0:1023], jcf [0:1023];
  reg jp [0:1023];
  integer fo, nl, nj, k, cyc, rc, fd;
  reg judged;

  task load(input [8*64-1:0] name, output integer n, input integer which);
    reg [45:0] a; integer b, c, d, e, f;
    begin
      n = 0;
      fd = $fopen(name, "r");
      if (fd == 0) begin $fdisplay(fo, "# error: no %0s", name); $finish; end
      while (!$feof(fd)) begin
        rc = $fscanf(fd, "%h %d %d %d %d %d\n", a, b, c, d, e, f);
        if (rc == 6) begin
          if (which == 0) begin lq[n] = a; lsa[n] = b; lsb[n] = c; lcr[n] = d; lcf[n] = e; lp[n] = f; end
          else            begin jq[n] = a; jsa[n] = b; jsb[n] = c; jcr[n] = d; jcf[n] = e; jp[n] = f; end
          n = n + 1;
        end else if (rc != -1) begin $fdisplay(fo, "# error: a bad line in %0s", name); $finish; end
      end
      $fclose(fd);
    end
  endtask

  // one reference cycle: CKR rises (the logic's stages move; the line is logged), the capture's
  // inputs settle, CKR_CAP rises 4 ns after CKR, as the retimer makes it
  task cycle(input [45:0] q_i, input [1:0] sa_i, input [1:0] sb_i, input [2:0] cr_i, input [2:0] cf_i,
             input p_i, input integer tag_i);
    begin
      ckr = 1'b1;
      #1 $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                   cyc, judged, tag_2, u.n_fref, u.eps_q10, u.tdc_hit, u.rv_q10, $signed(u.phe_q10),
                   u.seq_state, u.cstep, u.g_q16, u.rf_q10, u.p_q8, $signed(u.d_r_pos), $signed(u.d_f_pos),
                   $signed(u.e2_r_pos), $signed(u.e2_f_pos), $signed(u.thr_pos), $signed(u.thf_pos),
                   u.pd_path);
      #1999 ckr = 1'b0;
      #1000 q = q_i; sa = sa_i; sb = sb_i; cr = cr_i; cf = cf_i; path = p_i; tag = tag_i;
      #1000 ckr_cap = 1'b1;
      #2000 ckr_cap = 1'b0;
      #2000 cyc = cyc + 1;
    end
  endtask

  initial begin
    fo = $fopen("replay.log", "w");
    $fdisplay(fo, "# cyc judged tag n_fref eps_q10 tdc_hit rv_q10 phe_q10 seq_state cstep g_q16 rf_q10 p_q8 d_r d_f e2_r e2_f th_r th_f pd_path");
    load("learn.txt", nl, 0);
    load("judged.txt", nj, 1);
    if (nl == 0 || nj == 0) begin $fdisplay(fo, "# error: no captures to replay"); $finish; end
    cyc = 0; judged = 1'b0;
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #1000;
    // learning: the sweep's captures again and again until g and rf are learned (C_D follows C_PDIV)
    k = 0;
    while (!(u.seq_state == 3'd6 && u.cstep == 4'd2) && cyc < @MAXCYC@) begin
      cycle(lq[k % nl], lsa[k % nl], lsb[k % nl], lcr[k % nl], lcf[k % nl], lp[k % nl], -2);
      k = k + 1;
      if (u.seq_state == 3'd7) begin $fdisplay(fo, "# error: the logic failed its calibration (S_FAIL)"); $finish; end
    end
    if (!(u.seq_state == 3'd6 && u.cstep == 4'd2)) begin
      $fdisplay(fo, "# error: g and rf not learned after %0d cycles (seq_state %0d, cstep %0d)", cyc, u.seq_state, u.cstep);
      $finish;
    end
    $fdisplay(fo, "# learned after %0d captures", k);
    judged = 1'b1;
    for (k = 0; k < nj; k = k + 1) cycle(jq[k], jsa[k], jsb[k], jcr[k], jcf[k], jp[k], k);
    for (k = 0; k < @DRAIN@; k = k + 1) cycle(jq[nj - 1], jsa[nj - 1], jsb[nj - 1], jcr[nj - 1], jcf[nj - 1], jp[nj - 1], -1);
    $fdisplay(fo, "# end");
    $fclose(fo);
    $finish;
  end
endmodule
"""
REPLAY_FIELDS = ["cyc", "judged", "tag", "n", "eps", "hit", "rv", "phe", "seq", "cstep", "g_q16", "rf_q10", "p_q8",
                 "d_r", "d_f", "e2_r", "e2_f", "th_r", "th_f", "pd_path"]
HELD = ("g_q16", "rf_q10", "p_q8", "d_r", "d_f", "e2_r", "e2_f", "th_r", "th_f")


def capture_line(s):
    q = sum(b << i for i, b in enumerate(s["q"]))
    return f"{q:012x} {s['sa']} {s['sb']} {s['cr']} {s['cf']} {s['path']}\n"


def replay_run(work, chunks, params, minutes=10):
    """Compile and run the replay of one mode's judged captures in work; return replay.log's text."""
    from pll import extra_ports, logic_sources
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    order = [s for c, samples in enumerate(chunks) for i, s in enumerate(samples) if not (c and not i)]
    (work / "learn.txt").write_text("".join(capture_line(s) for s in order))
    (work / "judged.txt").write_text("".join(capture_line(s) for samples in chunks for s in samples))
    rtl = logic_sources()
    tb = (REPLAY_TB.replace("@PARAMS@", ", ".join(f".{k}({v})" for k, v in params.items()))
          .replace("@MAXCYC@", str(REPLAY_MAX_PASSES * len(order))).replace("@DRAIN@", str(REPLAY_DRAIN)))
    (work / "retimer_replay.sv").write_text(tb)
    (work / "replay.log").unlink(missing_ok=True)
    cmd = ["iverilog", "-g2012", "-o", str(work / "replay.vvp"), "-s", "retimer_replay",
           f"-DLOGIC_EXTRA_PORTS={extra_ports(rtl)}", *map(str, rtl), str(work / "retimer_replay.sv")]
    try:
        done = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (work / "compile.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the replay; see {work / 'compile.log'}")
    try:
        done = subprocess.run(["vvp", "-n", "replay.vvp"], cwd=work, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the replay ran past {minutes} minutes; see {work}") from None
    (work / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited {done.returncode} on the replay; see {work / 'vvp.log'}")
    log = work / "replay.log"
    if not log.is_file():
        raise BenchError(f"the replay wrote no log in {work}")
    return log.read_text()


def replay_samples(text, n_judged, where):
    """Per judged capture (in judged.txt's order) its D1 row and the D2 row after it, and the learned
    registers, from replay.log's text. An error line, a line that does not parse, no end marker, a
    capture missing, or a learned register that moves while the judged captures pass is an error."""
    rows, learned, end = [], None, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("#"):
            if line.startswith("# error"):
                raise BenchError(f"{where}: {line[2:]}")
            m = re.match(r"# learned after (\d+) captures", line)
            if m:
                learned = int(m.group(1))
            end = end or line.strip() == "# end"
            continue
        f = line.split()
        if len(f) != len(REPLAY_FIELDS):
            raise BenchError(f"{where}: a bad line {line!r}")
        try:
            rows.append(dict(zip(REPLAY_FIELDS, map(int, f))))
        except ValueError:
            raise BenchError(f"{where}: a bad line {line!r}") from None
    if learned is None or not end:
        raise BenchError(f"{where}: the replay log has no {'learning' if learned is None else 'end'} marker")
    judged = [r for r in rows if r["judged"]]
    at = {r["tag"]: i for i, r in enumerate(judged) if r["tag"] >= 0}
    if sorted(at) != list(range(n_judged)) or any(at[k] + 1 >= len(judged) for k in at):
        raise BenchError(f"{where}: the replay's D1 rows hold captures {sorted(at)}, not 0 .. {n_judged - 1}")
    first = judged[0]
    moved = [k for k in HELD if any(r[k] != first[k] for r in judged)]
    if moved:
        raise BenchError(f"{where}: the logic's learned {', '.join(moved)} moved while the judged captures passed")
    out = []
    for k in range(n_judged):
        r, r2 = judged[at[k]], judged[at[k] + 1]
        if not r["hit"]:
            raise BenchError(f"{where}: the logic found no TDC transition in judged capture {k}")
        out.append({"n": r["n"], "eps": r["eps"], "pd_path": r["pd_path"], "rv": r2["rv"], "phe": r2["phe"]})
    regs = {k: first[k] for k in HELD}
    regs["learn_captures"] = learned
    return out, regs


def logic_sweep(chunks, regs, where):
    """The judged steps of one mode on the logic's own phi_E (phe_q10): per step the code's change,
    wrapped to [-16, 16) UI, against the slide's, in the logic's own LSB (its learned g)."""
    g = regs["g_q16"] / 65536
    if not 0 < g < 0.5:
        raise BenchError(f"{where}: the logic learned a TDC step of {regs['g_q16']} / 65536 CKV periods")
    applied = -SLIDE / T_CKV
    err, back, table = [], 0, []
    for c, samples in enumerate(chunks):
        phe = np.array([s["phe"] for s in samples], float) / 1024
        step = (np.diff(phe) + 16) % 32 - 16
        e = np.abs(step - applied) / g
        err += list(e)
        back += int(np.sum(step * np.sign(applied) < 0))
        table.append((phe, step, e))
    return {"err_lsb": np.array(err), "err": float(np.max(err)), "backward": back, "table": table, "g": g}


def replay(works, mode, chunks, params):
    """One mode's logic figure: its captures through the RTL in the folder replay_<mode> beside the
    chunks'."""
    work = Path(works[0]).parent / f"replay_{mode}"
    n = sum(len(s) for s in chunks)
    out, regs = replay_samples(replay_run(work, chunks, params), n, f"{work / 'replay.log'}")
    it = iter(out)
    per_chunk = [[next(it) for _ in samples] for samples in chunks]
    res = logic_sweep(per_chunk, regs, mode)
    res["regs"] = regs
    return res


def write_steps(path, table, logic_table):
    """steps.csv: per judged edge the bench's fit (k, code, step, error) and the logic's own (its phi_E,
    step and error in its LSB, from the replay)."""
    rows = []
    for c, (phe, step, err) in enumerate(logic_table):
        for i in range(len(phe)):
            if c and not i:
                continue
            rows.append((phe[i], step[i - 1] if i else 0.0, err[i - 1] if i else 0.0))
    if len(rows) != len(table):
        raise BenchError(f"{len(table)} fitted edges against {len(rows)} replayed ones")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fh.write("t_ns,path,n,k,code_ui,step_ui,error_lsb,chunk,slide_ps,logic_phe_ui,logic_step_ui,logic_error_lsb\n")
        for (t, p, n, k, code, step, e, c, sl), (lp, ls, le) in zip(table, rows):
            fh.write(f"{t:.4f},{p},{n},{k:.2f},{code:.5f},{step:.5f},{e:.3f},{c},{sl:.0f},{lp:.5f},{ls:.5f},{le:.3f}\n")


def waves_of(work):
    path = Path(work) / "waves.dat"
    if not path.is_file():
        raise BenchError(f"no waveforms {path}")
    try:
        w = np.loadtxt(path)
    except ValueError:
        raise BenchError(f"{path} holds text that is not a number") from None
    if w.ndim != 2 or w.shape[0] < 1000 or w.shape[1] != 9:
        raise BenchError(f"{path} holds no waveform of the deck's eight signals")
    return w


def power_of(work):
    """The dual-edge retimer's mean power (W) from the run's log."""
    log = Path(work) / "retimer.log"
    m = re.search(r"(?im)^\s*iret_d\s*=\s*([-+0-9.eE]+)", log.read_text() if log.is_file() else "")
    if not m:
        raise BenchError(f"no retimer supply current in {log}")
    return float(m.group(1))


def crossings(t, v, vth, rising):
    b = v > vth
    idx = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[idx] + (vth - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def pulses(w, t_first, col=W_CKR_D):
    """CKR's shortest high and low times (s), from its first rising edge after the chunk's first
    FREF edge (before it, the supply ramp and the undecided latches may make one start-up pulse)."""
    t, v = w[:, 0], w[:, col]
    vth = 0.5 * np.max(v)
    rise = crossings(t, v, vth, True)
    fall = crossings(t, v, vth, False)
    rise = rise[rise > t_first]
    if len(rise) < 2:
        raise BenchError("CKR made fewer than two pulses after the first FREF edge")
    fall = fall[fall > rise[0]]
    n = min(len(rise), len(fall))
    high = fall[:n] - rise[:n]
    low = rise[1:n] - fall[:n - 1]
    return float(np.min(high)), float(np.min(low))


def aperture(ws, vdd, col=W_CKR_F):
    """Where the R sampler decides, from the fallback's CKR in each chunk: for each FREF edge, its
    delay after the last CK4 rising crossing (ph) and CKR's delay after FREF (lag). The lag grows by
    one CK4 period where FREF crosses the sampler's aperture, which lies inside one chunk (each
    chunk's edges span 272 ps with its warm-up edge and overlap the next chunk's first). Returns the
    aperture (s after CK4's rising crossing: the mean of the phases either side of the step) and
    CKR's delay after the CK4 edge that makes it (median, s), the second edge after the one that
    caught FREF."""
    aps, dly = [], []
    for w in ws:
        t = w[:, 0]
        fref = crossings(t, w[:, W_FREF], vdd / 2, True)
        ck4 = crossings(t, w[:, W_CK4], vdd / 2, True)
        ckr = crossings(t, w[:, col], vdd / 2, True)
        ph, lag = [], []
        for f in fref:
            prev = ck4[ck4 <= f]
            after = ckr[ckr > f]
            if len(prev) == 0 or len(after) == 0 or after[0] - f > 4 * T4:
                continue
            ph.append(f - prev[-1])
            lag.append(after[0] - f)
        ph, lag = np.array(ph), np.array(lag)
        if len(ph) < 2:
            raise BenchError("the fallback's CKR follows fewer than two FREF edges in a chunk")
        jumps = np.where(np.abs(np.diff(lag)) > 0.5 * T4)[0]
        if np.any(np.diff(lag)[jumps] < 0):
            raise BenchError("the fallback's CKR comes a CK4 period earlier as FREF slides later")
        aps += list(0.5 * (ph[jumps] + ph[jumps + 1]))
        dly.append((ph, lag))
    if not aps:
        raise BenchError("the fallback's CKR does not step one CK4 period later anywhere in the sweep: "
                         "FREF never passed the R sampler")
    aps = np.array(aps)
    if np.ptp(aps) > 2 * SLIDE:
        raise BenchError(f"the R sampler's aperture moves over the sweep: {aps * 1e12} ps after CK4")
    ap = float(np.mean(aps))
    d = np.concatenate([lag + ph - np.where(ph < ap, 1, 2) * T4 for ph, lag in dly])
    return ap, float(np.median(d))


def analyse(works, vdd, params, png=None):
    """Every figure from the chunks' folders (logic logs, waveforms, ngspice logs) and the replay of
    their captures through the logic (params: the chunks' logic parameters, its start values)."""
    res, logic = {}, {}
    for mode in MODES:
        chunks = []
        for c, work in enumerate(works):
            rows, drain = read_log(Path(work) / f"retimer_{mode}.log")
            chunks.append(chunk_samples(rows, drain, c, Path(work) / f"retimer_{mode}.log"))
            if mode == "dual":
                start_edge(Path(work) / "retimer_dual.log", c)
        res[mode] = sweep(chunks, params["TDC_GAIN_Q10"], mode)
        logic[mode] = replay(works, mode, chunks, params)
        write_steps(Path(works[0]).parent / mode / "steps.csv", res[mode]["table"], logic[mode]["table"])
    ws = [waves_of(w) for w in works]
    hl = [pulses(w, chunk_times(c)["tfref0"]) for c, w in enumerate(ws)]
    ap, d_ckr = aperture(ws, vdd)
    p_mw = -np.mean([power_of(w) for w in works]) * vdd * 1e3
    if png:
        plot(logic["dual"], logic["fallback"], png)
    dual, fb, ld, lf = res["dual"], res["fallback"], logic["dual"], logic["fallback"]
    return {
        "backward_steps": ld["backward"],
        "step_error_lsb": ld["err"],
        "fallback_backward_steps": lf["backward"],
        "fallback_step_error_lsb": lf["err"],
        "fit_backward_steps": dual["backward"],
        "fit_step_error_lsb": dual["err"],
        "fit_fallback_backward_steps": fb["backward"],
        "fit_fallback_step_error_lsb": fb["err"],
        "lsb_ps": T_CKV * ld["g"] * 1e12,
        "fit_lsb_ps": T_CKV / dual["P"] * 1e12,
        "logic_period_steps": ld["regs"]["p_q8"] / 256,
        "fit_period_steps": dual["P"],
        "logic_rf_q10": ld["regs"]["rf_q10"],
        "fit_rf_q10": dual["rf"] / dual["P"] * 1024,
        "logic_learn_captures": ld["regs"]["learn_captures"],
        "start_step_error_lsb": dual["logic_err"],
        "steps": len(ld["err_lsb"]),
        "f_steps": dual["f_steps"],
        "ckr_min_high_ns": min(h for h, _ in hl) * 1e9,
        "ckr_min_low_ns": min(lo for _, lo in hl) * 1e9,
        "power_mw": p_mw,
        "r_aperture_ps": ap * 1e12,
        "ckr_delay_ps": d_ckr * 1e12,
    }


def plot(dual, fb, path):
    """The sweep: each step's error in LSB against FREF's slide, both modes (a small PNG)."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    x = np.arange(1, N_STEPS + 1) * SLIDE * 1e12
    ax.step(x, dual["err_lsb"], where="mid", label="dual-edge")
    ax.step(x, fb["err_lsb"], where="mid", label="fallback (R only)")
    ax.axhline(2, color="k", lw=0.8, ls="--")
    for c in range(1, CHUNKS):
        ax.axvline(c * PER_CHUNK * SLIDE * 1e12 + SLIDE * 1e12 / 2, color="0.8", lw=0.6)
    ax.set_xlabel("FREF slide (ps)")
    ax.set_ylabel("|step - 16 ps| (LSB)")
    ax.set_yscale("symlog", linthresh=2)
    ax.set_ylim(0, None)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def bench(e):
    t0 = time.time()
    start = fits(e, Path(e["dir"]) / "fits")
    p, ap = start["p"], start["ap"]
    t_fit = time.time() - t0
    with ThreadPoolExecutor(max_workers=CHUNKS) as pool:
        jobs = [pool.submit(run_chunk, e, c, start, CHUNK_MINUTES) for c in range(CHUNKS)]
        works = [j.result() for j in jobs]
    t_run = time.time() - t0 - t_fit
    figures = analyse(works, e["vdd"], p, Path(e["dir"]) / "retimer_sweep.png")
    figures["tank_swing_v"] = start["vtank"]
    figures["fref_buf_delay_ps"] = start["d_rx"] * 1e12
    print(f"retimer at {e['corner']}: short runs {t_fit / 60:.1f} min, chunks {t_run / 60:.1f} min (four at once); "
          f"logic start {p}, R aperture {ap * 1e12:.1f} ps", file=sys.stderr)
    report(figures)


if __name__ == "__main__":
    main(bench)
