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
count between them, the count fi* that gives 4.0 GHz interpolated. The fine code is round(fi*) and
the integrator 64 - fi* (Q22), so that FI = 64 - round(G_P phi_E + I) gives it with phi_E = 0
(reported: loop.fi_shift, fi* minus the fit's count). A fi* off the bank (outside 4 ... 124) means
that the codes do not hold 4.0 GHz on transistors: an error, not a figure. The same runs give the
tank's amplitude (peak of VP - VN).

The deck (one ngspice transient, trap, KLU, largest step 5 ps, one thread): the corner's supplies (VDDD,
the digital blocks', ramped from 0 V after the operating point: with every latch undecided at full
supply the operating point does not converge), EN high, ilitrace_analog, the logic (rtl/, top ilitrace_logic) in Icarus through d_cosim with the wrapper
benches/cosim/loop_top.v, which resets it at t = 0, preloads the lock state by hierarchical
assignment (co_q, mi_q, integ, fi_cnt and fi, seq_state = ALIGN with its counter preset, gear wide)
and writes loop_log.txt (one line a CKR) in the run folder. The tank starts at its amplitude: from the
true operating point a current pulse from VN to VP puts the charge A x C_tank on it in 65 ps (a node
.ic on VP/VN would hold the coil's ends apart through the operating point and start the 1 nH with
A / R_coil = 0.2 A in it). FREF is an ideal 125 MHz clock (42 ps edges), first edge at 3 ns; from
edge STEP_EDGE on, every edge comes 62.5 ps earlier: a 1/4-UI step (1 UI = one CKV period, 250 ps).
The sequencer's ALIGN (counter preset ALIGN_CNT) loads R_R from R_V of one of the first FREF edges
and closes the loop in the wide gear two CKR edges later; the step comes one edge after the first
whose phi_E the closed loop takes (three cycles after the first counted one), and the run ends when
the step's thirteenth edge's phi_E is logged (168 ns). A CKR pulse while VDDD rises, before the
first FREF edge, only advances that counter; a log line more than half a reference period after its
FREF edge is no sample. Time: 1,404 transistors for the 168 ns took 44-54 minutes in the CI run of
7035b87, the 8 cores shared with every other job; ngspice is given 80.

Pipeline (doc/design.md): CKR edge j follows FREF edge j by one or two CK4 periods; the log line of
CKR edge j holds n_fref, eps_q10, tdc_hit of FREF edge j-2 (D1), rv_q10, phe_q10 of edge j-3 (D2),
and fi_cnt, integ answering edge j-5 (F2). A line is given its FREF edge by its time.

Figures (returned as a dict, name -> number; printed without the "loop." that signoff puts before
them):
  loop.count_errors  the count check. The true variable phase of the transistor DCO at FREF edge k:
                     Phi_k = i + (t_k - z_i) / (z_(i+1) - z_i), with z the rising zero crossings of
                     v(VP) - v(VN) (interpolated linearly between time points), z_i the last one
                     before t_k (FREF's mid-swing crossing) and i its index. The logic's R_V_k =
                     rv_q10 / 1024. Over the ten reference cycles k = K0+1 ... K0+10 after start-up
                     (K0 = COUNT_EDGE), relative to the first counted cycle K0 so that constant
                     offsets (buffer, TDC and divider delays) cancel:
                         err_k = wrap32((R_V_k - R_V_K0) - (Phi_k - Phi_K0)),  in [-16, 16) UI,
                     and count_errors = the number of k with |err_k| > 1/2 UI, or whose TDC code had
                     no transition (no R_V: counted as a slip). FREF's step moves R_V and Phi alike.
  loop.sign_errors   the first correction after the step: FREF edge s = STEP_EDGE is the first one
                     earlier; its phi_E reaches the filter at CKR edge s+3 and its fine code at s+5.
                     The change of fi_cnt from CKR edge s+4 to s+5 must be negative (FREF earlier ->
                     phi_E up -> FI down -> f up: the DCO's phase moves toward FREF); 1 if it is
                     positive or zero (wrong or absent), else 0.
  loop.power_mw      mean power from VDD and VDDD of ilitrace_analog (transistors only) from FREF
                     edge K0 to K0+10 (loop.power_dco_mw: VDD alone, bias and oscillator).
  loop.step_error_pct the phase step, model against transistors (step_agreement says exactly how):
                     the loop's output phase error (the tank's phase at each FREF edge against R_R)
                     at the FREF edges from the step's first, STEP_EDGE, to the last one whose phi_E
                     the run logs (LAST_EDGE - 3), against model/ilitrace_model.py step_response with
                     this run's gains, learned K_DCO and TDC gain, the DCO fit's fine step, the
                     latency of the CKR lines and the loop's start (phi_E when the loop closes, the
                     tank's frequency before any answer reaches it): 100 x rms(phase - model) /
                     (1/4 UI). Aligned by the edge numbers, not by a fit.
                     Reported beside it: loop.step_error_phie_pct (the logic's own reading phi_E,
                     phe_q10, in place of the tank's phase: each sample carries the TDC's
                     quantisation, up to half a step, which a linear model does not follow; one step
                     is 18.5 % of the 1/4-UI step at typ and 25.7 % at slow), loop.step_cycles,
                     loop.step_f_off_mhz, loop.step_latency, loop.step_fi_clamped (fine codes at the
                     bank's end that reach the phase inside the record: the model has no such clamp);
                     loop_step.csv in the run folder holds both responses and the model's, edge by edge.
  reported also:     loop.max_count_error_ui, loop.first_dfi_lsb (the change above), loop.step_phe_ui
                     (phi_E's jump seen by the filter, s+3 against s+2), loop.fi_shift (lock state's
                     fine code against the DCO fit's count), loop.f_start_mhz (the transistor DCO's
                     frequency in the deck before the loop closes, FREF edges 0 to 4, minus 4000 MHz),
                     loop.amp_v, loop.sim_minutes and loop.sim_cpu_minutes (the deck's transient,
                     wall and CPU), loop.points.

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
EDGE = 42e-12               # FREF's edges, 0-100 % (25 ps 20-80 %)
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
# The run ends when phi_E of FREF edge STEP_EDGE + 12 is logged (D2, CKR edge STEP_EDGE + 15): 13
# edges of the step's record, the last eight of them with the fine code's answer in the phase (the
# architecture's record: 18 reference cycles after the rails, about 165 ns; this run is 168 ns).
LAST_EDGE = STEP_EDGE + 15
T_CKR = 5e-9                # CKR follows its FREF edge by at most this (3.6 ns measured at typ)
T_STOP = T_FREF0 + LAST_EDGE * T_REF + T_CKR
T_MAX = 5e-12               # largest time step (architecture: <= 5 ps for counts); d_cosim's delay
T_RAMP = 0.5e-9             # VDDD's ramp from 0 V (the digital blocks' latches start decided)
T_KICK = 65e-12             # the start-up pulse's charge time (60 ps flat, 5 ps edges)
FI_SPAN = 16                # the fine check's two counts: the DCO fit's count -16 and +16
FI_CENTRE = 64
Q22 = 1 << 22
AMP = 2                     # the logic's reset value of the tail trim (nominal)
NQ = 46
INCLUDES = [ROOT / "spice" / f for f in ("coil.spice", "dco.spice", "clkpath.spice", "tdc.spice", "top.spice")]
INPUTS = [("ckr", 1), ("ckr_cap", 1), ("ck4", 1), ("q", NQ), ("sa", 2), ("sb", 2), ("cr", 3), ("cf", 3),
          ("path", 1)]
OUTPUTS = [("co", 4), ("mi", 6), ("fi", 128), ("amp", 2), ("sel_fall", 1), ("force_r", 1)]


def fref_edges():
    """Rising edges of FREF (start of each edge), s: the ideal 125 MHz grid, 62.5 ps earlier from
    STEP_EDGE on."""
    n = LAST_EDGE + 2
    return np.array([T_FREF0 + k * T_REF - (T_STEP if k >= STEP_EDGE else 0.0) for k in range(n)])


def fref_pwl(vdd):
    pts = ["0 0"]
    for t in fref_edges():
        pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd:g}", f"{t + T_REF / 2:.6e} {vdd:g}",
                f"{t + T_REF / 2 + EDGE:.6e} 0"]
    return " ".join(pts)


def lock_state(e, codes, workdir):
    """The lock state at this corner: codes, fine count and integrator for 4.0 GHz on the transistor
    DCO at the deck's largest step and method, and the tank's amplitude and C there. codes: co, mi and
    fi_count, the DCO fit's fine count for 4.0 GHz (rounded)."""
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
    amps = []
    for k in range(2):
        d = np.loadtxt(workdir / f"loop_dco_{k}.dat", skiprows=1)
        amps.append(float(np.max(np.abs(d[:, 1]))))
    fi_cnt = int(round(fi_star))
    return {"co": co, "mi": mi, "fi_cnt": fi_cnt, "fi_star": fi_star, "fi_fit": fc,
            "integ": int(round((FI_CENTRE - fi_star) * Q22)), "amp_v": float(np.mean(amps)),
            "c_tank": c_t, "f_check_hz": [float(x) for x in f]}


def params_vh(path, ls):
    Path(path).write_text("\n".join([
        "// Generated by benches/loop_lib.py: the lock state preloaded into the logic.",
        f"`define CO 4'd{ls['co']}",
        f"`define MI 6'd{ls['mi']}",
        f"`define INTEG 32'sd{ls['integ']}" if ls["integ"] >= 0 else f"`define INTEG -32'sd{-ls['integ']}",
        f"`define FI_CNT {ls['fi_cnt']}",
        f"`define ALIGN_CNT 13'd{ALIGN_CNT}",
        '`define LOG_FILE "loop_log.txt"', ""]))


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
    i_kick = ls["amp_v"] * ls["c_tank"] / T_KICK
    edges = fref_edges() + EDGE / 2
    k0, k1 = edges[COUNT_EDGE], edges[COUNT_EDGE + N_COUNT]
    return f"""
* the corner's supplies: VDD (bias, oscillator) from the operating point on; VDDD (clock path, TDC,
* retimer) from 0 V in the operating point to vdd in {T_RAMP * 1e9:g} ns, while the tank starts; EN high
vdd VDD 0 {vdd}
vddd VDDD 0 pwl(0 0 {T_RAMP:.4g} {vdd})
{chr(10).join(lines)}
* FREF: ideal 125 MHz, first edge at {T_FREF0 * 1e9:g} ns; from edge {STEP_EDGE} on 62.5 ps earlier (1/4 UI)
vfref fref 0 pwl({fref_pwl(vdd)})
* the tank started at its amplitude {ls['amp_v']:.3f} V: charge A x C_tank = {ls['amp_v'] * ls['c_tank'] * 1e12:.3f} pC
* from VN to VP in {T_KICK * 1e12:.0f} ps, from the true operating point
ikick xtop.vn xtop.vp pulse(0 {i_kick:.5g} 0 5p 5p 60p 1)
* the logic: ilitrace_logic with the lock state preloaded (benches/cosim/loop_top.v)
{cosim.spice(vdd=vdd, delay=T_MAX)}
.options method=trap klu
.save v(xtop.vp) v(xtop.vn) v(fref) v(ckr) i(vdd) i(vddd)
.control
set num_threads=1
tran {T_MAX:.3g} {T_STOP:.6g} 0 {T_MAX:.3g}
meas tran loop_iavg avg i(vdd) from={k0:.6e} to={k1:.6e}
meas tran loop_idavg avg i(vddd) from={k0:.6e} to={k1:.6e}
let loop_points = length(time)
print loop_points
let loop_vd = v(xtop.vp) - v(xtop.vn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_waves.dat loop_vd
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


def lines_by_edge(rows):
    """The log's lines by their FREF edge: a line belongs to the last FREF edge (mid-swing) before it,
    if it comes within half a reference period of it; other lines are no sample."""
    edges = fref_edges() + EDGE / 2
    by_edge = {}
    for r in rows:
        j = int(np.searchsorted(edges, r["t"])) - 1
        if j >= 0 and r["t"] - edges[j] < T_REF / 2:
            by_edge[j] = r
    return by_edge


def analyse(rows, t, vd, log, step_in):
    """The figures from the log lines and the tank's waveform (see the module's docstring); step_in,
    the model's parameters for this run (step_inputs), for the step's comparison (step_agreement)."""
    edges = fref_edges() + EDGE / 2            # FREF's mid-swing crossings
    z = rising_zero(t, vd)
    if len(z) < 100:
        raise BenchError(f"only {len(z)} tank cycles in the run: the DCO did not oscillate; see {log}")
    by_edge = lines_by_edge(rows)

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
        hit = row(k + 2, "D1")["tdc_hit"]
        v = row(k + 3, "D2")["rv_q10"]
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
    f4, f5 = row(s + 4, "F2")["fi_cnt"], row(s + 5, "F2")["fi_cnt"]
    p2, p3 = row(s + 2, "D2")["phe_q10"], row(s + 3, "D2")["phe_q10"]
    if None in (f4, f5, p2, p3):
        raise BenchError(f"unknown fine code or phi_E around the step; see {log}")
    dfi = f5 - f4
    # the DCO's frequency in the deck before the loop closes: crossings from FREF edge 0 to 4
    sel = z[(z > edges[0]) & (z < edges[4])]
    f_start = 1.0 / np.polyfit(np.arange(len(sel)), sel, 1)[0] if len(sel) > 10 else float("nan")
    good = [abs(x) for x in errs if x == x]
    return {"count": count, "errs": errs, "max_err": max(good) if good else float("nan"), "dfi": dfi,
            "sign": 0 if dfi < 0 else 1, "step_phe": (p3 - p2) / 1024.0, "f_start": f_start,
            "step": step_agreement(by_edge, z, step_in, log)}


# ---- the phase step against the model (loop.step_error_pct) -----------------------------------------

STEP_UI = T_STEP / UI        # the step's size, 1/4 UI
STEP_LAST = LAST_EDGE - 3    # the last FREF edge whose phi_E the run logs (D2 at CKR edge LAST_EDGE)
CLOSED = (4, 5)              # seq_state WIDE and TRACK: the loop closed
GEAR_WIDE = 1
OPEN_WINDOW = 5              # FREF edge k's fine code reaches the DCO at CKR edge k + 5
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


def step_agreement(by_edge, z, inp, log):
    """The transistor loop's answer to the 1/4-UI step against the model's (loop.step_error_pct is
    tank_error_pct below, loop.step_error_phie_pct is error_pct).

    Signals: phi_E as the logic's filter takes it, phe_q10 / 1024 (after the glitch filter, before the
    +-2 UI limit, which it does not reach), on the CKR line of FREF edge k + 3 (D2): the loop's own
    reading of the phase error that the model's step_response gives (its phi_e), and the one the
    fine code answers; and the loop's output phase error, the same from the tank's own phase (below).
    The row (model against transistors, the phase-step response) is taken on the output phase: the
    reading adds at every sample the TDC's quantisation, up to half a step, which the linear model
    does not follow (one step is 18.5 % of the step at typ, 25.7 % at slow: a perfect TDC can read
    past the row's 20 % from its start sample alone).
    Cycles: the FREF edges k = STEP_EDGE ... STEP_LAST, the step's first edge to the last one whose
    phi_E the run logs (13: CKR edges up to LAST_EDGE). The two are aligned by those edge numbers,
    from the FREF edges' times in the deck and the CKR lines' times, never by a fit.
    Model: model_step with this run's parameters (step_inputs) and its start, taken from the run before
    the loop has answered anything: the closing edge k_c, the first FREF edge whose phi_E the filter
    takes (its CKR line k_c + 3 closed: the filter's F2 at k_c + 5 needs the loop closed at CKR edges
    k_c + 4 and k_c + 5); phi_c, phi_E at k_c; f_off, the tank's mean frequency less 4.0 GHz from its
    zero crossings between FREF edges k_c and k_c + 5 (the fine code is still the lock state's then:
    the first answer reaches the DCO at CKR edge k_c + 5); latency, the mean time from FREF edge k
    to the CKR line k + 5 (the fine code's), k = k_c ... LAST_EDGE - 5, in reference periods.
        error_pct = 100 x rms_k(phi_E,k - phi_model,k) / (1/4 UI)
    The same with the tank's own phase error in place of phi_E (no TDC reading: Phi_k as the count
    check's, phi_c / g + 32 (k - k_c) - (Phi_k - Phi_k_c), against the model's phi_e / g, g the
    logic's TDC scale over the true one) is tank_error_pct, the row's figure: both it and the model
    start from the one sample phi_c, so its quantisation cancels, and the difference between the two
    figures is the TDC reading's share (its quantisation and non-linearity). A missing or
    non-numeric line, or a loop that is
    not closed in the wide gear over the record, fails (BenchError with the log's path)."""
    edges = fref_edges() + EDGE / 2
    k_c = next((k for k in range(STEP_EDGE + 1)
                if by_edge.get(k + 3, {}).get("seq_state") in CLOSED), None)
    if k_c is None:
        raise BenchError(f"the loop was not closed at the step (FREF edge {STEP_EDGE}): no step "
                         f"response to compare; see {log}")
    for j in range(k_c + 3, LAST_EDGE + 1):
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
    phi_c = by_edge[k_c + 3]["phe_q10"] / 1024.0
    win = z[(z > edges[k_c]) & (z < edges[k_c + OPEN_WINDOW])]
    if len(win) < 100:
        raise BenchError(f"only {len(win)} tank cycles between FREF edges {k_c} and "
                         f"{k_c + OPEN_WINDOW}: no start frequency for the model; see {log}")
    f_off = 1.0 / np.polyfit(np.arange(len(win)), win, 1)[0] - F_TARGET
    latency = float(np.mean([(by_edge[k + 5]["t"] - edges[k]) / T_REF for k in range(k_c, LAST_EDGE - 4)]))
    # Where the loop closes on the step's first edge (STEP_EDGE = k_c), phi_c holds the step already:
    # the model starts from the phase error without it and applies the step itself.
    phi_0 = phi_c - (STEP_UI * inp["tdc_ratio"] if k_c >= STEP_EDGE else 0.0)
    model = model_step(inp, k_c, phi_0, f_off, latency)[STEP_EDGE - k_c:]
    ks = np.arange(STEP_EDGE, STEP_LAST + 1)
    meas = np.array([by_edge[k + 3]["phe_q10"] / 1024.0 for k in ks])

    def tank(k):
        i = int(np.searchsorted(z, edges[k])) - 1
        if i < 0 or i + 1 >= len(z):
            raise BenchError(f"no tank crossing around FREF edge {k}; see {log}")
        return i + (edges[k] - z[i]) / (z[i + 1] - z[i])

    # fine codes at the bank's end (0 or 128) that reach the phase inside the record (answering
    # edges up to STEP_LAST - 6): the model's step_response has no such clamp
    clamped = sum(1 for k in range(k_c, STEP_LAST - 5) if by_edge[k + 5].get("fi_cnt") in (0, 128))
    # the tank's phase error: the true phase in place of the TDC's reading (the model's phi_e without
    # the logic's TDC scale), from the same start phi_c
    ratio = inp["tdc_ratio"]
    tank_c = tank(k_c)
    true = np.array([phi_c / ratio + 32 * (k - k_c) - (tank(k) - tank_c) for k in ks])

    def pct(x, y):
        return float(100 * np.sqrt(np.mean((x - y) ** 2)) / STEP_UI)

    return {"error_pct": pct(meas, model), "tank_error_pct": pct(true, model / ratio), "k_c": k_c,
            "phi_c": phi_c, "f_off": f_off, "latency": latency, "edges": ks, "phi_e": meas,
            "tank": true, "model": model, "fi_clamped": clamped}


def run(e, state, workdir, ls):
    """The loop on transistors at e's corner from the start state `state` (benches/pll.py loop_start)
    and the lock state `ls` (lock_state); returns the figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "lock_state.json").write_text(json.dumps(ls, indent=1) + "\n")
    # the step's model, built before the transient so that a missing input fails at once
    step_in = step_inputs(state, ls, f"{workdir / 'start' / 'start_state.json'}, {workdir / 'lock_state.json'}")
    model_step(step_in, COUNT_EDGE, 0.0, 0.0, 5.2)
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
    rows = read_log(workdir / "loop_log.txt")
    if not rows:
        raise BenchError(f"no CKR was logged: the loop never ran; see {log}")
    a = analyse(rows, w[:, 0], w[:, 1], log, step_in)
    with open(workdir / "loop_count.csv", "w") as fh:
        fh.write("fref_edge,err_ui\n")
        for i, x in enumerate(a["errs"]):
            fh.write(f"{COUNT_EDGE + 1 + i},{x:.5f}\n")
    st = a["step"]
    with open(workdir / "loop_step.csv", "w") as fh:
        fh.write("fref_edge,phi_e_ui,model_ui,tank_ui\n")
        for k, x, y, v in zip(st["edges"], st["phi_e"], st["model"], st["tank"]):
            fh.write(f"{k},{x:.5f},{y:.5f},{v:.5f}\n")
    print(f"loop at {e['corner']}: lock state co {ls['co']} mi {ls['mi']} fi {ls['fi_star']:.2f} "
          f"(DCO fit {ls['fi_fit']}), amplitude {ls['amp_v']:.3f} V; "
          f"transient {t_sim / 60:.1f} min ({c_sim / 60:.1f} CPU), {int(float(p.group(1)))} time points, {len(rows)} CKR; "
          f"run folder {workdir}", file=sys.stderr)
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
        "step_fi_clamped": st["fi_clamped"],
        "step_phe_ui": a["step_phe"],
        "fi_shift": ls["fi_star"] - ls["fi_fit"],
        "f_start_mhz": a["f_start"] / 1e6 - F_TARGET / 1e6,
        "amp_v": ls["amp_v"],
        "sim_minutes": t_sim / 60,
        "sim_cpu_minutes": c_sim / 60,
        "points": int(float(p.group(1))),
    }
