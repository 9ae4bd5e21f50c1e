"""The loop on transistors: the whole analog top (spice/top.spice) with the real logic through d_cosim,
started in the lock state that the script finds itself: ten counted reference cycles, with a 1/4-UI
FREF phase step in the wide gear among them.

    import loop_lib
    ls = loop_lib.lock_state(e, codes, workdir / "check")
    figures = loop_lib.run(e, state, workdir, ls)
    # e = common.env(); codes and state from benches/pll.py loop_start (this bench's short runs)

The lock state. The coarse and mid codes and the fine count for 4.0 GHz come from the DCO fit at the
corner (codes: co, mi, fi_count). The fine code is checked on the transistor DCO (benches/dco_lib.py
`frequencies`, core and coil loaded by the real cml2cmos and the wire to it, as in the deck) at the
deck's largest step (T_MAX, 5 ps) and method (trap, the header's): trap reads a tank's frequency
low by about (omega h)^2 / 12, 5 MHz at 4 GHz and 5 ps, so a check at a finer step puts the deck's
tank that much below 4.0 GHz. Two runs at the fit's count -16 and +16, the tank C linear in the
count between them, give the count fi* for 4.0 GHz and the fine step there. Then the check runs at
round(fi*) over the deck's own start window (start_window: from t = 0 as the deck starts, the
tank's mean frequency from the first counted FREF edge to the loop's first answer, 19-75 ns: the
tank's bias and bank plates settle for tens of ns after a start, so a 3-11 ns window reads another
frequency), and moves the code by its offset / K_fine and runs again while the code is not the
nearest to 4.0 GHz, at most CHECK_RUNS runs. The fine code is the last run's, the integrator
64 - fi* (Q22, fi* from that run's offset, within half a code of it), so that FI = 64 -
round(G_P phi_E + I) gives it with phi_E = 0 (reported: loop.fi_shift, fi* minus the fit's count;
loop.check_offset_steps, the last run's offset in fine steps; loop.check_runs). A fi* off the
bank (outside 4 ... 124) means that the codes do not hold 4.0 GHz on transistors: an error, not a
figure. The short runs give the tank's amplitude (peak of VP - VN).

The deck (one ngspice transient, trap, KLU, largest step 5 ps, one thread): the corner's supplies (VDDD,
the digital blocks', ramped from 0 V after the operating point: with every latch undecided at full
supply the operating point does not converge), EN high, ilitrace_analog, the logic (rtl/, top
ilitrace_logic) in Icarus through d_cosim with the wrapper benches/cosim/loop_top.v, which resets
it at t = 0, preloads the lock state by hierarchical assignment (co_q, mi_q, integ, fi_cnt and fi,
seq_state = ALIGN with its counter preset, gear wide) and writes loop_log.txt (one line a CKR) in
the run folder. The codes (co, mi, fi, amp) are held at the lock state's levels through the
operating point and until T_HOLD, when the logic drives the same levels (held_codes): d_cosim's
outputs are 0 in the operating point, which started the tank with every bank and the tail trim off
in it. The tank starts at its amplitude: from the true operating point a current pulse from VN to
VP puts the charge A x C_tank on it in 65 ps (a node .ic on VP/VN would hold the coil's ends apart
through the operating point and start the 1 nH with A / R_coil = 0.2 A in it). FREF: a pad source
at 125 MHz with 100 ps edges (0-100 %), first edge at 3 ns, through 50 ohm into the top's FREF,
the input of fref_buf, whose output (xtop.fref_i, with its 30 fF of wire) feeds the TDC and the
retimer; from edge STEP_EDGE on, every pad edge comes 62.5 ps earlier: a 1/4-UI step (1 UI = one
CKV period, 250 ps). "FREF edge k" is the rising mid-swing crossing of xtop.fref_i that follows
the pad's edge k, each measured in the run (fref_crossings; loop.fref_delay_ps, their mean delay
after the pad's mid-swing, is reported). The sequencer's ALIGN (counter preset ALIGN_CNT) loads
R_R from R_V of one of the first FREF edges and closes the loop in the wide gear two CKR edges
later; the step comes one edge after the first whose phi_E the closed loop takes (three cycles
after the first counted one), and the run ends when the step's thirteenth edge's phi_E is logged
(168 ns). A CKR pulse while VDDD rises, before the first FREF edge, only advances that counter; a
log line more than half a reference period after its FREF edge is no sample. Time: 1,404
transistors for the 168 ns took 44-54 minutes in the CI run of 7035b87, the 8 cores shared with
every other job; ngspice is given 80.

Pipeline (pipeline(): read from doc/design.md's table, not typed here): CKR edge j follows FREF
edge j by one or two CK4 periods; the log line of CKR edge j holds n_fref, eps_q10, tdc_hit of
FREF edge j - D1, rv_q10, phe_q10 of edge j - D2, and fi_cnt, integ answering edge j - F2 (2, 3
and 5 in the table). A line is given its FREF edge by its time.

Figures (returned as a dict, name -> number; printed without the "loop." that signoff puts before
them):
  loop.count_errors  the count check. The true variable phase of the transistor DCO at FREF edge k:
                     Phi_k = i + (t_k - z_i) / (z_(i+1) - z_i), with z the rising zero crossings of
                     v(VP) - v(VN) (interpolated linearly between time points), z_i the last one
                     before t_k (FREF edge k) and i its index. The logic's R_V_k = rv_q10 / 1024.
                     Over the ten reference cycles k = K0+1 ... K0+10 after start-up
                     (K0 = COUNT_EDGE), relative to the first counted cycle K0 so that constant
                     offsets (buffer, TDC and divider delays) cancel:
                         err_k = wrap32((R_V_k - R_V_K0) - (Phi_k - Phi_K0)),  in [-16, 16) UI,
                     and count_errors = the number of k with |err_k| > 1/2 UI, or whose TDC code had
                     no transition (no R_V: counted as a slip). FREF's step moves R_V and Phi alike.
  loop.sign_errors   the first correction after the step: FREF edge s = STEP_EDGE is the first one
                     earlier; its phi_E reaches the filter at CKR edge s + D2 and its fine code at
                     s + F2. The change of fi_cnt from CKR edge s + F2 - 1 to s + F2 must be negative
                     (FREF earlier -> phi_E up -> FI down -> f up: the DCO's phase moves toward
                     FREF); 1 if it is positive or zero (wrong or absent), else 0.
  loop.power_mw      mean power from VDD and VDDD of ilitrace_analog (transistors only, fref_buf
                     included) from FREF edge K0 to K0+10 (loop.power_dco_mw: VDD alone, bias and
                     oscillator).
  loop.step_error_pct the phase step, model against transistors (step_agreement says exactly how):
                     the loop's output phase error (the tank's phase at each FREF edge against R_R)
                     at the FREF edges from the loop's first answer (k_c + F2 + 1, k_c the closing
                     edge) to the last one whose phi_E the run logs (LAST_EDGE - D2), against
                     model/ilitrace_model.py step_response with this run's gains, learned K_DCO and
                     TDC gain, the DCO fit's fine step, the latency of the CKR lines and the loop's
                     start (phi_E when the loop closes, the tank's frequency before any answer
                     reaches it): 100 x rms(phase - model) / (1/4 UI). Aligned by the edge numbers,
                     not by a fit; the edges before the first answer agree by construction and are
                     not compared (R31).
                     Reported beside it: loop.step_error_phie_pct (the logic's own reading phi_E,
                     phe_q10, in place of the tank's phase, over the same edges: each sample carries
                     the TDC's quantisation, up to half a step, which a linear model does not
                     follow), loop.step_cycles, loop.step_f_off_mhz, loop.step_latency; loop_step.csv
                     in the run folder holds both responses, the model's and the gain's two phases,
                     edge by edge.
  loop.start_offset_steps  the tank's mean frequency less 4.0 GHz from FREF edge COUNT_EDGE to the
                     loop's first answer (the fine code is the lock state's throughout: checked), in
                     the DCO fit's fine steps (row loop_start, within +-1: the deck starts in lock).
  loop.latency_edges, loop.latency_error  the CKR edge at which the fine code first answers the
                     step (a move of at least half the filter's answer), less STEP_EDGE; its
                     difference from the pipeline's F2 (row latency_error, 0).
  loop.gain_ratio, loop.loop_gain_error_pct  the run's phi_E codes replayed through the model's
                     filter and DCO gain (replay) against the tank's measured phase with the step
                     and the start ramp removed, over the compared edges; 100 x |ratio - 1| (row
                     loop_gain, max 20: a gain off by x1.5 reads 50).
  loop.fi_clamped    CKR lines COUNT_EDGE ... LAST_EDGE with the fine code at 0 or 128 (row
                     fi_clamped, 0: the model has no such clamp).
  reported also:     loop.max_count_error_ui, loop.first_dfi_lsb (the change above), loop.step_phe_ui
                     (phi_E's jump seen by the filter, s + D2 against s + D2 - 1), loop.fi_shift,
                     loop.check_offset_steps, loop.check_runs (the fine check, above),
                     loop.check_fine_step_khz (the fine step between the check's two short runs, at
                     the lock band) beside loop.fit_fine_step_khz (the DCO fit's, the model's K_fine),
                     loop.f_start_mhz (the transistor DCO's frequency in the deck before the loop
                     closes, FREF edges 0 to 4, minus 4000 MHz), loop.fref_delay_ps, loop.amp_v,
                     loop.sim_minutes and loop.sim_cpu_minutes (the deck's transient, wall and CPU),
                     loop.points.

A failed or empty simulation, a missing log line or a missing crossing raises common.BenchError with
the log's path: no figure is computed from it. So does a step model that cannot be built (a missing
start-state entry, the logic's gain registers not found, the model not loading or failing): that is
checked before the transient.
"""

import json
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
from common import ROOT, BenchError, ngspice  # noqa: E402
from cosim import compile_cosim  # noqa: E402

F_TARGET = 4.0e9            # FCW 32 x 125 MHz
T_REF = 8e-9                # FREF period
UI = 1.0 / F_TARGET         # one CKV period, 250 ps
T_STEP = UI / 4             # the phase step: FREF 62.5 ps earlier
EDGE = 100e-12              # the pad source's edges, 0-100 %
R_PAD = 50.0                # the pad source's resistance
T_FREF0 = 3e-9              # first FREF edge (edge 0): the tank and the dividers run by then
ALIGN_CNT = 2               # ALIGN counter preset: R_R <- R_V at CKR edge 5 (R_V of FREF edge 2)
COUNT_EDGE = 2              # K0: the first counted cycle (the reference of the comparison)
N_COUNT = 10                # counted cycles after it
# The step comes at the FREF edge after the first one whose phi_E the closed filter takes (the loop
# closes at CKR edge 7, which carries phi_E of FREF edge 4), inside the counted cycles: the count
# compares R_V with the tank's own phase at the same FREF edges, so the step does not move it. The
# closing edge's phi_E is the model's start, measured before the step, so the step's size stays known
# to the comparison (a step on the closing edge itself would be read into the start).
STEP_EDGE = COUNT_EDGE + 3  # the first FREF edge after the step
K_CLOSE = STEP_EDGE - 1     # the closing edge that ALIGN_CNT plans (the run's own is read from its log)
# The run ends when phi_E of FREF edge STEP_EDGE + 12 is logged (D2, CKR edge STEP_EDGE + 15): 13
# edges of the step's record, the last eight of them with the fine code's answer in the phase (the
# architecture's record: 18 reference cycles after the rails, about 165 ns; this run is 168 ns).
LAST_EDGE = STEP_EDGE + 15
T_CKR = 5e-9                # CKR follows its FREF edge by at most this (3.6 ns measured at typ)
T_STOP = T_FREF0 + LAST_EDGE * T_REF + T_CKR
T_MAX = 5e-12               # largest time step (architecture: <= 5 ps for counts); d_cosim's delay
T_RAMP = 0.5e-9             # VDDD's ramp from 0 V (the digital blocks' latches start decided)
T_KICK = 65e-12             # the start-up pulse's charge time (60 ps flat, 5 ps edges)
T_HOLD = 50e-12             # the codes held at the lock state's levels until the logic drives them
FI_SPAN = 16                # the fine check's two counts: the DCO fit's count -16 and +16
FI_CENTRE = 64
CHECK_RUNS = 3              # the fine check's runs at the chosen code, at most
Q22 = 1 << 22
AMP = 2                     # the logic's reset value of the tail trim (nominal)
NQ = 46
INCLUDES = [ROOT / "spice" / f for f in ("coil.spice", "dco.spice", "clkpath.spice", "tdc.spice", "top.spice")]
INPUTS = [("ckr", 1), ("ckr_cap", 1), ("ck4", 1), ("q", NQ), ("sa", 2), ("sb", 2), ("cr", 3), ("cf", 3),
          ("path", 1)]
OUTPUTS = [("co", 4), ("mi", 6), ("fi", 128), ("amp", 2), ("sel_fall", 1), ("force_r", 1)]
DESIGN_MD = ROOT / "doc" / "design.md"


def pipeline(path=DESIGN_MD):
    """The logic's pipeline for FREF edge k, as doc/design.md's table "Pipeline" gives it: each
    stage's CKR edge k + n, {stage: n} (S1 on CKR_CAP k is 0). The bench reads R_V and phi_E at D2
    and the fine code at F2 from it, and holds the run's latency to F2."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    out = {}
    for m in re.finditer(r"(?m)^\|\s*CKR(_CAP)?\s+k(?:\s*\+\s*(\d+))?\s*\|\s*(\w+)\s*\|", text):
        out[m.group(3)] = int(m.group(2) or 0)
    need = ("D1", "D2", "F2")
    if any(k not in out for k in need) or not 0 < out["D1"] < out["D2"] < out["F2"]:
        raise BenchError(f"no pipeline table with stages {', '.join(need)} in {path}")
    return out


PIPE = pipeline()
D1, D2, F2 = PIPE["D1"], PIPE["D2"], PIPE["F2"]


def fref_edges():
    """Start of each rising edge of the pad source, s: the ideal 125 MHz grid, 62.5 ps earlier from
    STEP_EDGE on (edges 0 ... LAST_EDGE, the ones inside the run)."""
    return np.array([T_FREF0 + k * T_REF - (T_STEP if k >= STEP_EDGE else 0.0) for k in range(LAST_EDGE + 1)])


def nominal_edges():
    """The pad source's mid-swing instants (for the check's window; the deck's FREF edges are
    measured on fref_buf's output)."""
    return fref_edges() + EDGE / 2


def fref_pwl(vdd):
    pts = ["0 0"]
    for t in fref_edges():
        pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd:g}", f"{t + T_REF / 2:.6e} {vdd:g}",
                f"{t + T_REF / 2 + EDGE:.6e} 0"]
    return " ".join(pts)


def fref_crossings(t, v, vdd, log):
    """FREF edge k as the TDC and the retimer see it: the rising mid-swing crossing of fref_buf's
    output (xtop.fref_i) that follows the pad source's edge k, each measured in the run."""
    up = np.nonzero((v[:-1] < vdd / 2) & (v[1:] >= vdd / 2))[0]
    x = t[up] + (vdd / 2 - v[up]) * (t[up + 1] - t[up]) / (v[up + 1] - v[up])
    out = []
    for k, p in enumerate(fref_edges() + EDGE / 2):
        c = x[(x > p - EDGE) & (x < p + 1e-9)]
        if len(c) != 1:
            raise BenchError(f"{len(c)} rising crossings of fref_buf's output within 1 ns of the pad's "
                             f"edge {k} ({p * 1e9:.3f} ns), not one; see {log}")
        out.append(float(c[0]))
    return np.array(out)


def start_window():
    """The deck's start window, s: from the first counted FREF edge to the planned closing edge's
    first answer (CKR edge K_CLOSE + F2 comes after FREF edge K_CLOSE + F2): the fine code is the
    lock state's throughout, and the start offset is the tank's mean frequency over it."""
    e = nominal_edges()
    return float(e[COUNT_EDGE]), float(e[K_CLOSE + F2])


def fine_runs(e, codes, workdir):
    """The fine check's two short runs at the DCO fit's count -16 and +16 (co, mi, fi_count of
    codes): fi* for 4.0 GHz (the tank C linear in the count), the fine step there, the tank's
    amplitude (peak of VP - VN) and its swing at the runs' end (dco_lib.swings, the mean of the two:
    the lock band's, which the clock path's fits take)."""
    try:
        co = int(codes["co"])
        mi = int(codes["mi"])
        fc = int(codes["fi_count"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"no numeric codes co, mi, fi_count: {codes}") from None
    lo, hi = max(0, fc - FI_SPAN), min(128, fc + FI_SPAN)
    workdir = Path(workdir)
    f = dco_lib.frequencies(e, workdir, [(co, mi, lo, AMP), (co, mi, hi, AMP)], name="loop_dco",
                            step=T_MAX, load="buffer")
    c_lo, c_hi = dco_lib.tank_c(f)
    c_t = float(dco_lib.tank_c(F_TARGET))
    fi_star = lo + (c_t - c_lo) / (c_hi - c_lo) * (hi - lo)
    if not (4 <= fi_star <= 124):
        raise BenchError(f"the codes co {co}, mi {mi} do not hold 4.0 GHz on the transistor DCO at "
                         f"{e['corner']}: f = {f[0] / 1e6:.3f} MHz at fi {lo}, {f[1] / 1e6:.3f} MHz at fi {hi}, "
                         f"fi* = {fi_star:.1f}; see {workdir}")
    k_check = (f[0] - f[1]) / (hi - lo)           # Hz a fine code, falling with the count
    if not k_check > 0:
        raise BenchError(f"the fine bank does not lower f at co {co}, mi {mi}: {f}; see {workdir}")
    amps = []
    for k in range(2):
        d = np.loadtxt(workdir / f"loop_dco_{k}.dat", skiprows=1)
        amps.append(float(np.max(np.abs(d[:, 1]))))
    return {"co": co, "mi": mi, "fi_fit": fc, "fi_star": fi_star, "k_check_hz": float(k_check),
            "f_check_hz": [float(x) for x in f], "amp_v": float(np.mean(amps)), "c_tank": c_t,
            "swing_v": float(np.mean(dco_lib.swings(workdir, "loop_dco", 2)))}


def lock_state(e, codes, workdir, fine=None):
    """The lock state at this corner: codes, fine count and integrator for 4.0 GHz on the transistor
    DCO at the deck's largest step and method, and the tank's amplitude and C there. codes: co, mi and
    fi_count, the DCO fit's fine count for 4.0 GHz (rounded); fine: fine_runs' result for them
    (run here if not given).

    fine_runs gives fi* and the fine step; then the check runs at round(fi*) over the deck's start
    window (start_window: from t = 0, as the deck starts, the tank's mean frequency from FREF edge
    COUNT_EDGE to the first answer), and while the code is not the nearest to 4.0 GHz (offset over
    half a fine step) one more such run at the code moved by offset / K_fine, at most CHECK_RUNS in
    all. The last run's code and fi* (its offset read as fine steps) are the lock state;
    check_offset_steps is that run's offset in fine steps."""
    workdir = Path(workdir)
    if fine is None:
        fine = fine_runs(e, codes, workdir)
    co, mi, fc, fi_star, k_check = fine["co"], fine["mi"], fine["fi_fit"], fine["fi_star"], fine["k_check_hz"]
    t0, t1 = start_window()
    runs, est = [], fi_star
    for i in range(CHECK_RUNS):
        code = int(round(est))
        if not 0 < code < 128:
            raise BenchError(f"the fine check moved the code to {code}, the bank's end; see {workdir}")
        g = dco_lib.frequencies(e, workdir, [(co, mi, code, AMP)], name=f"loop_start_{i}", step=T_MAX,
                                load="buffer", settle=t0, window=t1 - t0, minutes=20)[0]
        est = code + (g - F_TARGET) / k_check
        runs.append({"fi": code, "f_hz": float(g), "offset_steps": float((g - F_TARGET) / k_check)})
        if round(est) == code:
            break
    last = runs[-1]
    fi_cnt = last["fi"]
    fi_star = min(max(est, fi_cnt - 0.49), fi_cnt + 0.49)   # the integrator rounds to the code measured
    return {**fine, "fi_short": fine["fi_star"], "fi_cnt": fi_cnt, "fi_star": fi_star, "integ": int(round((FI_CENTRE - fi_star) * Q22)),
            "check_runs": runs, "check_offset_steps": last["offset_steps"], "check_window_s": [t0, t1]}


def params_vh(path, ls):
    Path(path).write_text("\n".join([
        "// Generated by benches/loop_lib.py: the lock state preloaded into the logic.",
        f"`define CO 4'd{ls['co']}",
        f"`define MI 6'd{ls['mi']}",
        f"`define INTEG 32'sd{ls['integ']}" if ls["integ"] >= 0 else f"`define INTEG -32'sd{-ls['integ']}",
        f"`define FI_CNT {ls['fi_cnt']}",
        f"`define ALIGN_CNT 13'd{ALIGN_CNT}",
        '`define LOG_FILE "loop_log.txt"', ""]))


def held_codes(cosim, ls):
    """The d_cosim instance with its code outputs renamed NAME_l, and the lines that drive each code
    port from them: held at the lock state's level through the operating point and until T_HOLD
    (the logic has driven them by then), from the logic after. d_cosim's outputs are 0 in the
    operating point: the tank would solve it with every bank and the tail trim off and start with
    its bias and bank plates away from their running values (doc/failures.md)."""
    from cosim import Cosim
    levels = dco_lib.levels((ls["co"], ls["mi"], ls["fi_cnt"], AMP))
    held = Cosim(cosim.name, cosim.vvp, cosim.input_ports, cosim.output_ports)
    held.outputs = [n + "_l" if n in levels else n for n in cosim.outputs]
    lines = [f"b{n} {n} 0 v = time < {T_HOLD:.3e} ? {levels[n] * ls['vdd']:g} : v({n}_l)"
             for n in cosim.outputs if n in levels]
    return held, lines


def deck_body(e, cosim, ls):
    vdd = e["vdd"]
    nets = (["VDD", "0", "VDDD", "VDD", "fref"] + cosim.outputs
            + ["ckv_p", "ckv_n", "ck4", "ckr", "ckr_cap"] + [f"q_{i}" for i in range(NQ - 1, -1, -1)]
            + ["sa_1", "sa_0", "sb_1", "sb_0", "cr_2", "cr_1", "cr_0", "cf_2", "cf_1", "cf_0", "path"])
    expect = ([f"co_{i}" for i in range(3, -1, -1)] + [f"mi_{i}" for i in range(5, -1, -1)]
              + [f"fi_{i}" for i in range(127, -1, -1)] + ["amp_1", "amp_0", "sel_fall", "force_r"])
    if cosim.outputs != expect:
        raise BenchError("the logic's output nets are not the top's code ports in order")
    lines, cur = [], "xtop"
    for n in nets + ["ilitrace_analog"]:
        if len(cur) + len(n) > 98:
            lines.append(cur)
            cur = "+"
        cur += " " + n
    lines.append(cur)
    held, hold_lines = held_codes(cosim, {**ls, "vdd": vdd})
    i_kick = ls["amp_v"] * ls["c_tank"] / T_KICK
    edges = nominal_edges()
    k0, k1 = edges[COUNT_EDGE], edges[COUNT_EDGE + N_COUNT]
    return f"""
* the corner's supplies: VDD (bias, oscillator) from the operating point on; VDDD (clock path, TDC,
* retimer, fref_buf) from 0 V in the operating point to vdd in {T_RAMP * 1e9:g} ns, while the tank starts; EN high
vdd VDD 0 {vdd}
vddd VDDD 0 pwl(0 0 {T_RAMP:.4g} {vdd})
{chr(10).join(lines)}
* FREF: the pad source, 125 MHz with {EDGE * 1e12:.0f} ps edges, first edge at {T_FREF0 * 1e9:g} ns, from edge
* {STEP_EDGE} on 62.5 ps earlier (1/4 UI), through {R_PAD:g} ohm into the top's FREF (fref_buf's input)
vfref fref_pad 0 pwl({fref_pwl(vdd)})
rfref fref_pad fref {R_PAD:g}
* the tank started at its amplitude {ls['amp_v']:.3f} V: charge A x C_tank = {ls['amp_v'] * ls['c_tank'] * 1e12:.3f} pC
* from VN to VP in {T_KICK * 1e12:.0f} ps, from the true operating point
ikick xtop.vn xtop.vp pulse(0 {i_kick:.5g} 0 5p 5p 60p 1)
* the logic: ilitrace_logic with the lock state preloaded (benches/cosim/loop_top.v)
{held.spice(vdd=vdd, delay=T_MAX)}
* the codes: the lock state's levels through the operating point, the logic's from {T_HOLD * 1e12:.0f} ps
{chr(10).join(hold_lines)}
.options method=trap klu
.save v(xtop.vp) v(xtop.vn) v(xtop.fref_i) v(ckr) i(vdd) i(vddd)
.control
set num_threads=1
tran {T_MAX:.3g} {T_STOP:.6g} 0 {T_MAX:.3g}
meas tran loop_iavg avg i(vdd) from={k0:.6e} to={k1:.6e}
meas tran loop_idavg avg i(vddd) from={k0:.6e} to={k1:.6e}
let loop_points = length(time)
print loop_points
let loop_vd = v(xtop.vp) - v(xtop.vn)
let loop_fref = v(xtop.fref_i)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_waves.dat loop_vd loop_fref
.endc
"""


def cpu_s():
    """CPU seconds of this process's finished children (the simulators)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def num(x):
    try:
        return int(x)
    except ValueError:
        return None


def read_log(path):
    if not Path(path).is_file():
        raise BenchError(f"the logic wrote no log {path}")
    names, rows = None, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("# t_ps"):
            names = line[2:].split()
        elif line.strip() and not line.startswith("#") and names:
            v = line.split()
            if len(v) == len(names):
                r = {k: num(x) for k, x in zip(names[1:], v[1:])}
                r["t"] = float(v[0]) * 1e-12
                rows.append(r)
    return rows


def rising_zero(t, v):
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def wrap32(x):
    return (x + 16.0) % 32.0 - 16.0


def lines_by_edge(rows, edges):
    """The log's lines by their FREF edge (edges: FREF edge k's time, s): a line belongs to the last
    FREF edge before it, if it comes within half a reference period of it; other lines are no
    sample."""
    by_edge = {}
    for r in rows:
        j = int(np.searchsorted(edges, r["t"])) - 1
        if j >= 0 and r["t"] - edges[j] < T_REF / 2:
            by_edge[j] = r
    return by_edge


def analyse(rows, t, vd, edges, log, step_in):
    """The figures from the log lines, the tank's waveform and FREF's edges as fref_buf's output
    gives them (see the module's docstring); step_in, the model's parameters for this run
    (step_inputs), for the step's comparison (step_agreement)."""
    z = rising_zero(t, vd)
    if len(z) < 100:
        raise BenchError(f"only {len(z)} tank cycles in the run: the DCO did not oscillate; see {log}")
    by_edge = lines_by_edge(rows, edges)

    def row(j, what):
        if j not in by_edge:
            raise BenchError(f"no CKR line for FREF edge {j} ({what}); see {log}")
        return by_edge[j]

    def phi(k):
        i = int(np.searchsorted(z, edges[k])) - 1
        if i < 0 or i + 1 >= len(z):
            raise BenchError(f"no tank crossing around FREF edge {k}; see {log}")
        return i + (edges[k] - z[i]) / (z[i + 1] - z[i])

    def rv(k):
        hit = row(k + D1, "D1")["tdc_hit"]
        v = row(k + D2, "D2")["rv_q10"]
        return v / 1024.0 if hit == 1 and v is not None else None

    k0 = COUNT_EDGE
    rv0, ph0 = rv(k0), phi(k0)
    if rv0 is None:
        raise BenchError(f"the first counted cycle (FREF edge {k0}) has no valid TDC code; see {log}")
    errs, count = [], 0
    for k in range(k0 + 1, k0 + N_COUNT + 1):
        r = rv(k)
        if r is None:
            count += 1
            errs.append(float("nan"))
            continue
        err = wrap32((r - rv0) - (phi(k) - ph0))
        errs.append(err)
        if abs(err) > 0.5:
            count += 1
    s = STEP_EDGE
    f4, f5 = row(s + F2 - 1, "F2")["fi_cnt"], row(s + F2, "F2")["fi_cnt"]
    p2, p3 = row(s + D2 - 1, "D2")["phe_q10"], row(s + D2, "D2")["phe_q10"]
    if None in (f4, f5, p2, p3):
        raise BenchError(f"unknown fine code or phi_E around the step; see {log}")
    dfi = f5 - f4
    # the DCO's frequency in the deck before the loop closes: crossings from FREF edge 0 to 4
    sel = z[(z > edges[0]) & (z < edges[4])]
    f_start = 1.0 / np.polyfit(np.arange(len(sel)), sel, 1)[0] if len(sel) > 10 else float("nan")
    good = [abs(x) for x in errs if x == x]
    return {"count": count, "errs": errs, "max_err": max(good) if good else float("nan"), "dfi": dfi,
            "sign": 0 if dfi < 0 else 1, "step_phe": (p3 - p2) / 1024.0, "f_start": f_start,
            "step": step_agreement(by_edge, z, step_in, log, edges)}


# ---- the phase step against the model (loop.step_error_pct) -----------------------------------------

STEP_UI = T_STEP / UI        # the step's size, 1/4 UI
STEP_LAST = LAST_EDGE - 3    # the last FREF edge whose phi_E the run logs (D2 at CKR edge LAST_EDGE)
CLOSED = (4, 5)              # seq_state WIDE and TRACK: the loop closed
GEAR_WIDE = 1
LOGIC_SV = ROOT / "rtl" / "ilitrace_logic.sv"
MODEL_PY = ROOT / "model" / "ilitrace_model.py"


def logic_gains(path=LOGIC_SV):
    """The wide gear's alpha and rho as mantissa and shift, as the logic holds them: the loop deck
    writes no register, so they are the reset values of gain_m_k and gain_s_k (ALPHA_TRK, RHO_TRK,
    ALPHA_WID, RHO_WID from bit 0 up)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no logic {path}: the step's model takes its gains from it")
    text = path.read_text()
    out = []
    for name in ("gain_m_k", "gain_s_k"):
        m = re.search(name + r"\s*<=\s*\{([^}]*)\}", text)
        vals = re.findall(r"\d+'d(\d+)", m.group(1)) if m else []
        if len(vals) != 4:
            raise BenchError(f"no reset value of {name} (four fields) in {path}")
        out.append([int(v) for v in reversed(vals)])
    (m, sh) = out
    return {"alpha": (m[2], sh[2]), "rho": (m[3], sh[3])}


def gain_q12(m, shift, scale_q12):
    """rtl/il_gain_scale.sv: g = m x scale >> shift, fine LSB per UI with 12 fraction bits,
    saturating at 2^21 - 1."""
    return min((m * scale_q12) >> min(shift, 24), (1 << 21) - 1)


def step_inputs(state, ls, where, logic=LOGIC_SV):
    """The model's parameters for this run (where: the files they come from, for the message).
    k_fine_hz: the DCO's fine step at the lock code from the DCO fit, F_TARGET / 2 x C_fine /
    C_tank (C_tank: the lock state's, for 4.0 GHz); k_logic_hz: the K_DCO the logic learned, f_ref x
    4096 / scale_q12; alpha, rho: the wide gear, as il_gain_scale forms G_P and G_I from the reset gain
    registers and scale_q12 (alpha = G_P / scale, so that alpha f_ref / k_logic is the logic's G_P to
    its 12 bits); tdc_ratio: the logic's eps per TDC step (g_q16 / 2^16) over the TDC fit's
    step / UI. A missing or non-numeric entry fails."""
    try:
        scale = int(state["learned"]["scale_q12"])
        g16 = int(state["learned"]["g_q16"])
        cfi = float(state["dco"]["fit"]["cfi"])
        tdc_s = float(state["delays_ps"]["step"]) * 1e-12
        c_tank = float(ls["c_tank"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the step's model needs learned scale_q12 and g_q16, the DCO fit's cfi, the "
                         f"TDC step and the tank C: {error!r} is missing or not a number in {where}") from None
    bad = [n for n, v in (("scale_q12", scale), ("g_q16", g16), ("cfi", cfi), ("TDC step", tdc_s),
                          ("c_tank", c_tank)) if not (np.isfinite(v) and v > 0)]
    if bad:
        raise BenchError(f"the step's model cannot be built: {', '.join(bad)} not positive in {where}")
    g = logic_gains(logic)
    ga, gr = gain_q12(*g["alpha"], scale), gain_q12(*g["rho"], scale)
    return {"k_fine_hz": F_TARGET / 2 * cfi / c_tank, "k_logic_hz": 4096 / T_REF / scale,
            "alpha": ga / scale, "rho": gr / scale, "g_p": ga / 4096, "g_i": gr / 4096,
            "tdc_ratio": (g16 / 65536) / (tdc_s * F_TARGET), "where": str(where)}


def model_step(inp, k_c, phi_c, f_off, latency):
    """The model's phi_E (UI) at FREF edges k_c ... STEP_LAST: model/ilitrace_model.py step_response,
    which applies its step at its first edge, so by superposition of two of its runs (linear: no
    rounding, the clamps not reached): from the loop's closing at k_c with phi_E = phi_c and the DCO
    f_off off 4.0 GHz, and the 1/4-UI step from STEP_EDGE on."""
    try:
        if str(MODEL_PY.parent) not in sys.path:
            sys.path.insert(0, str(MODEL_PY.parent))
        import ilitrace_model as model
    except Exception as error:          # noqa: BLE001 - any failure to load it fails the bench
        raise BenchError(f"the model {MODEL_PY} cannot be loaded: {error!r}") from None
    kw = dict(k_fine_hz=inp["k_fine_hz"], k_fine_logic_hz=inp["k_logic_hz"],
              tdc_gain_ratio=inp["tdc_ratio"], latency=latency, gear=(inp["alpha"], inp["rho"]),
              f_ref=1 / T_REF, quantise=False)
    try:
        a = model.step_response(cycles=STEP_LAST - k_c + 1, step_ui=0.0, phi0_ui=phi_c / inp["tdc_ratio"],
                                offset_hz=f_off, **kw)["phi_e"]
        b = model.step_response(cycles=STEP_LAST - STEP_EDGE + 1, step_ui=STEP_UI, **kw)["phi_e"]
        out = np.array(a, dtype=float)
        out[STEP_EDGE - k_c:] += np.asarray(b, dtype=float)
    except Exception as error:          # noqa: BLE001
        raise BenchError(f"the model's step_response ({MODEL_PY}) fails with the parameters of "
                         f"{inp['where']}: {error!r}") from None
    if out.shape != (STEP_LAST - k_c + 1,) or not np.all(np.isfinite(out)):
        raise BenchError(f"the model's step_response ({MODEL_PY}) gave no finite response of "
                         f"{STEP_LAST - k_c + 1} cycles with the parameters of {inp['where']}")
    return out


def replay(phi, inp, latency):
    """The model's filter and DCO gain (model/ilitrace_model.py step_response's equations, linear)
    driven by a given phi_E sequence (UI, one a FREF edge from the loop's closing) in place of its
    own: the fine code answering sample k, dfi_k = -((G_P + G_I) phi_k + I_(k-1)), I_k = I_(k-1) +
    G_I phi_k, and the DCO's phase x_(k+1) = x_k - K_fine / f_ref ((1 - fr) dfi_(k-n) + fr
    dfi_(k-n-1)), latency = n + fr reference periods (inp: step_inputs' g_p, g_i, k_fine_hz).
    Returns x (UI) at each sample's edge, 0 at the first."""
    n = int(np.floor(latency))
    fr = latency - n
    kv = inp["k_fine_hz"] * T_REF
    gp, gi = inp["g_p"], inp["g_i"]
    dfi, x, integ, out = [], 0.0, 0.0, []
    for k, p in enumerate(phi):
        out.append(x)
        dfi.append(-((gp + gi) * p + integ))
        integ += gi * p
        a = dfi[k - n] if k - n >= 0 else 0.0
        b = dfi[k - n - 1] if k - n - 1 >= 0 else 0.0
        x -= kv * ((1 - fr) * a + fr * b)
    return np.array(out)


def step_agreement(by_edge, z, inp, log, edges):
    """The transistor loop's answer to the 1/4-UI step against the model's, and its latency and gain
    checked apart (loop.step_error_pct is tank_error_pct below, loop.step_error_phie_pct is
    error_pct; latency_edges, gain_ratio, start_offset_hz, fi_clamped).

    Signals: phi_E as the logic's filter takes it, phe_q10 / 1024 (after the glitch filter, before the
    +-2 UI limit, which it does not reach), on the CKR line of FREF edge k + D2: the loop's own
    reading of the phase error that the model's step_response gives (its phi_e), and the one the
    fine code answers; and the loop's output phase error, the same from the tank's own phase (below).
    The row (model against transistors, the phase-step response) is taken on the output phase: the
    reading adds at every sample the TDC's quantisation, up to half a step, which the linear model
    does not follow.
    Edges: FREF edge k at edges[k] (fref_buf's output in the deck); a CKR line is given its FREF
    edge by its time (lines_by_edge). The two responses are aligned by those edge numbers, never by
    a fit. The closing edge k_c is the first FREF edge whose phi_E the filter takes (its CKR line
    k_c + D2 closed); its answer, the loop's first, reaches the DCO at CKR edge k_c + F2, so the
    compared edges are k = k_c + F2 + 1 ... STEP_LAST (the last one whose phi_E the run logs):
    the edges before the first answer agree by construction and are not compared.
    Model: model_step with this run's parameters (step_inputs) and its start, taken from the run
    before the loop has answered anything: phi_c, phi_E at k_c; f_off, the tank's mean frequency
    less 4.0 GHz from its zero crossings between FREF edges k_c and k_c + F2 (the fine code is still
    the lock state's then); latency, the mean time from FREF edge k to the CKR line k + F2 (the fine
    code's), k = k_c ... LAST_EDGE - F2, in reference periods.
        error_pct = 100 x rms_k(phi_E,k - phi_model,k) / (1/4 UI)
    The same with the tank's own phase error in place of phi_E (no TDC reading: Phi_k as the count
    check's, phi_c / g + 32 (k - k_c) - (Phi_k - Phi_k_c), against the model's phi_e / g, g the
    logic's TDC scale over the true one) is tank_error_pct, the row's figure.
    Latency (R43): the first CKR line j >= STEP_EDGE whose fine code moves from line j - 1's by at
    least half the filter's answer to the step, (G_P + G_I) x 1/4 UI x g / 2; latency_edges =
    j - STEP_EDGE, which the logic's pipeline makes F2 (1 + LAST_EDGE - STEP_EDGE where it never
    moves so).
    Gain (R43): the logged phi_E from k_c on replayed through the model's filter and DCO gain
    (replay, at this latency) gives the tank's phase the model expects from those readings, x_pred;
    the tank's measured phase against 4.0 GHz, the step's 1/4 UI taken out and the start ramp f_off
    removed, is x_meas; gain_ratio = sum(x_meas x_pred) / sum(x_pred^2) over the compared edges
    (1 for a loop whose filter and DCO gain are the model's; a gain x1.5 reads 1.5).
    Start offset (R21, R31): the tank's mean frequency less 4.0 GHz between FREF edges COUNT_EDGE
    and k_c + F2, over which the fine code is the lock state's (checked: a line that moves it fails).
    fi_clamped: the CKR lines COUNT_EDGE ... LAST_EDGE whose fine code is at the bank's end (0 or 128).
    A missing or non-numeric line, or a loop that is not closed in the wide gear over the record,
    fails (BenchError with the log's path)."""
    k_c = next((k for k in range(STEP_EDGE + 1)
                if by_edge.get(k + D2, {}).get("seq_state") in CLOSED), None)
    if k_c is None:
        raise BenchError(f"the loop was not closed at the step (FREF edge {STEP_EDGE}): no step "
                         f"response to compare; see {log}")
    for j in range(k_c + D2, LAST_EDGE + 1):
        r = by_edge.get(j)
        if r is None:
            raise BenchError(f"no CKR line for FREF edge {j} (the step's record); see {log}")
        if any(r.get(n) is None for n in ("phe_q10", "seq_state", "gear")):
            raise BenchError(f"the CKR line of FREF edge {j} has no numeric phe_q10, seq_state or "
                             f"gear; see {log}")
        if r["seq_state"] not in CLOSED or r["gear"] != GEAR_WIDE:
            raise BenchError(f"the loop left the wide gear at CKR edge {j} (seq_state "
                             f"{r['seq_state']}, gear {r['gear']}): the step's record is not the "
                             f"model's loop; see {log}")
    k0 = min(COUNT_EDGE, k_c)
    fi = {}
    for j in range(k0, LAST_EDGE + 1):
        v = by_edge.get(j, {}).get("fi_cnt")
        if v is None:
            raise BenchError(f"no numeric fine code on the CKR line of FREF edge {j}; see {log}")
        fi[j] = v
    moved = [j for j in range(k0, k_c + F2) if fi[j] != fi[k0]]
    if moved:
        raise BenchError(f"the fine code moved at CKR edge {moved[0]}, before the loop's first answer "
                         f"(CKR edge {k_c + F2}): the start is not the lock state's; see {log}")
    phi_c = by_edge[k_c + D2]["phe_q10"] / 1024.0

    def mean_f(a, b):
        w = z[(z > edges[a]) & (z < edges[b])]
        if len(w) < 100:
            raise BenchError(f"only {len(w)} tank cycles between FREF edges {a} and {b}: no start "
                             f"frequency; see {log}")
        return 1.0 / np.polyfit(np.arange(len(w)), w, 1)[0] - F_TARGET

    f_off = mean_f(k_c, k_c + F2)
    start_off = mean_f(k0, k_c + F2)
    latency = float(np.mean([(by_edge[k + F2]["t"] - edges[k]) / T_REF for k in range(k_c, LAST_EDGE - F2 + 1)]))
    # Where the loop closes on the step's first edge (STEP_EDGE = k_c), phi_c holds the step already:
    # the model starts from the phase error without it and applies the step itself.
    phi_0 = phi_c - (STEP_UI * inp["tdc_ratio"] if k_c >= STEP_EDGE else 0.0)
    k_first = k_c + F2 + 1
    full = model_step(inp, k_c, phi_0, f_off, latency)
    model = full[k_first - k_c:]
    ks = np.arange(k_first, STEP_LAST + 1)
    meas = np.array([by_edge[k + D2]["phe_q10"] / 1024.0 for k in ks])

    def tank(k):
        i = int(np.searchsorted(z, edges[k])) - 1
        if i < 0 or i + 1 >= len(z):
            raise BenchError(f"no tank crossing around FREF edge {k}; see {log}")
        return i + (edges[k] - z[i]) / (z[i + 1] - z[i])

    ratio = inp["tdc_ratio"]
    tank_c = tank(k_c)
    true = np.array([phi_c / ratio + 32 * (k - k_c) - (tank(k) - tank_c) for k in ks])

    # latency: the fine code's first move by half the step's answer
    half = (inp["g_p"] + inp["g_i"]) * STEP_UI * ratio / 2
    first = next((j for j in range(STEP_EDGE, LAST_EDGE + 1) if abs(fi[j] - fi[j - 1]) >= half), None)
    latency_edges = (first if first is not None else LAST_EDGE + 1) - STEP_EDGE

    # gain: the logged phi_E replayed through the model's filter and DCO gain against the tank
    phis = [by_edge[k + D2]["phe_q10"] / 1024.0 for k in range(k_c, STEP_LAST + 1)]
    x_pred = replay(phis, inp, latency)[k_first - k_c:]
    stepped = lambda k: STEP_UI if k >= STEP_EDGE else 0.0   # noqa: E731
    x_meas = np.array([tank(k) - tank_c - 32 * (k - k_c) + stepped(k) - stepped(k_c)
                       - f_off * T_REF * (k - k_c) for k in ks])
    norm = float(np.sum(x_pred ** 2))
    gain = float(np.sum(x_meas * x_pred) / norm) if norm > 0 else 0.0

    clamped = sum(1 for j in range(COUNT_EDGE, LAST_EDGE + 1) if fi.get(j) in (0, 128))

    def pct(x, y):
        return float(100 * np.sqrt(np.mean((x - y) ** 2)) / STEP_UI)

    return {"error_pct": pct(meas, model), "tank_error_pct": pct(true, model / ratio), "k_c": k_c,
            "phi_c": phi_c, "f_off": f_off, "start_offset_hz": start_off, "latency": latency,
            "latency_edges": latency_edges, "gain_ratio": gain, "edges": ks, "phi_e": meas,
            "tank": true, "model": model, "x_meas": x_meas, "x_pred": x_pred, "fi_clamped": clamped}


def run(e, state, workdir, ls):
    """The loop on transistors at e's corner from the start state `state` (benches/pll.py loop_start)
    and the lock state `ls` (lock_state); returns the figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "lock_state.json").write_text(json.dumps(ls, indent=1) + "\n")
    # the step's model, built before the transient so that a missing input fails at once
    step_in = step_inputs(state, ls, f"{workdir / 'start' / 'start_state.json'}, {workdir / 'lock_state.json'}")
    model_step(step_in, COUNT_EDGE, 0.0, 0.0, F2 + 0.25)
    params_vh(workdir / "loop_params.vh", ls)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError(f"no logic in {ROOT / 'rtl'}: the loop runs the real ilitrace_logic")
    cosim = compile_cosim(workdir, "loop_top", rtl + [ROOT / "benches/cosim/loop_top.v"],
                          inputs=INPUTS, outputs=OUTPUTS, include_dirs=[workdir], name="loop")
    (workdir / "loop_log.txt").unlink(missing_ok=True)
    (workdir / "loop_waves.dat").unlink(missing_ok=True)
    t1, c1 = time.time(), cpu_s()
    text = ngspice("loop", deck_body(e, cosim, ls), workdir, minutes=80, extra_includes=INCLUDES)
    t_sim, c_sim = time.time() - t1, cpu_s() - c1
    log = workdir / "loop.log"
    m = re.search(r"(?m)^loop_iavg\s*=\s*([-+0-9.eE]+)", text)
    md = re.search(r"(?m)^loop_idavg\s*=\s*([-+0-9.eE]+)", text)
    p = re.search(r"(?m)^loop_points\s*=\s*([-+0-9.eE]+)", text)
    if not m or not md or not p:
        raise BenchError(f"the power measure or the point count is missing; see {log}")
    waves = workdir / "loop_waves.dat"
    if not waves.is_file():
        raise BenchError(f"the run wrote no waveform {waves}; see {log}")
    w = np.loadtxt(waves, skiprows=1)
    if w.ndim != 2 or w.shape[1] != 3:
        raise BenchError(f"{waves} does not hold time, the tank's VP - VN and fref_buf's output; see {log}")
    edges = fref_crossings(w[:, 0], w[:, 2], e["vdd"], log)
    rows = read_log(workdir / "loop_log.txt")
    if not rows:
        raise BenchError(f"no CKR was logged: the loop never ran; see {log}")
    a = analyse(rows, w[:, 0], w[:, 1], edges, log, step_in)
    with open(workdir / "loop_count.csv", "w") as fh:
        fh.write("fref_edge,err_ui\n")
        for i, x in enumerate(a["errs"]):
            fh.write(f"{COUNT_EDGE + 1 + i},{x:.5f}\n")
    st = a["step"]
    with open(workdir / "loop_step.csv", "w") as fh:
        fh.write("fref_edge,phi_e_ui,model_ui,tank_ui,x_meas_ui,x_pred_ui\n")
        for k, x, y, v, xm, xp in zip(st["edges"], st["phi_e"], st["model"], st["tank"], st["x_meas"], st["x_pred"]):
            fh.write(f"{k},{x:.5f},{y:.5f},{v:.5f},{xm:.5f},{xp:.5f}\n")
    delay = edges - nominal_edges()
    print(f"loop at {e['corner']}: lock state co {ls['co']} mi {ls['mi']} fi {ls['fi_cnt']} (fi* {ls['fi_star']:.2f}, "
          f"DCO fit {ls['fi_fit']}, check {ls['check_offset_steps']:+.2f} fine steps after "
          f"{len(ls['check_runs'])} runs), amplitude {ls['amp_v']:.3f} V; FREF edges at fref_buf's output "
          f"{delay.min() * 1e12:.1f}-{delay.max() * 1e12:.1f} ps after the pad's mid-swing; "
          f"transient {t_sim / 60:.1f} min ({c_sim / 60:.1f} CPU), {int(float(p.group(1)))} time points, {len(rows)} CKR; "
          f"run folder {workdir}", file=sys.stderr)
    k_fine = step_in["k_fine_hz"]
    return {
        "count_errors": a["count"],
        "sign_errors": a["sign"],
        "power_mw": -(float(m.group(1)) + float(md.group(1))) * e["vdd"] * 1e3,
        "power_dco_mw": -float(m.group(1)) * e["vdd"] * 1e3,
        "max_count_error_ui": a["max_err"],
        "first_dfi_lsb": a["dfi"],
        "step_error_pct": st["tank_error_pct"],
        "step_error_phie_pct": st["error_pct"],
        "step_cycles": len(st["edges"]),
        "step_f_off_mhz": st["f_off"] / 1e6,
        "step_latency": st["latency"],
        "start_offset_steps": st["start_offset_hz"] / k_fine,
        "latency_edges": st["latency_edges"],
        "latency_error": abs(st["latency_edges"] - F2),
        "gain_ratio": st["gain_ratio"],
        "loop_gain_error_pct": 100 * abs(st["gain_ratio"] - 1),
        "fi_clamped": st["fi_clamped"],
        "step_phe_ui": a["step_phe"],
        "fi_shift": ls["fi_star"] - ls["fi_fit"],
        "check_offset_steps": ls["check_offset_steps"],
        "check_runs": len(ls["check_runs"]),
        "check_fine_step_khz": ls["k_check_hz"] / 1e3,
        "fit_fine_step_khz": k_fine / 1e3,
        "f_start_mhz": a["f_start"] / 1e6 - F_TARGET / 1e6,
        "fref_delay_ps": float(np.mean(delay)) * 1e12,
        "amp_v": ls["amp_v"],
        "sim_minutes": t_sim / 60,
        "sim_cpu_minutes": c_sim / 60,
        "points": int(float(p.group(1))),
    }
