"""The loop on transistors: the whole analog top (spice/top.spice) with the real logic through d_cosim,
started in the lock state that the script finds itself: ten counted reference cycles, with a 1/4-UI
FREF phase step in the wide gear among them.

    import loop_lib
    figures = loop_lib.run(e, state, workdir)   # e = common.env(); state = settle_state.json's dict

The lock state. The coarse and mid codes are the settle run's (state["codes"]). The fine code for
4.0 GHz is checked on the transistor DCO at this corner (benches/dco_lib.py `frequencies`, core and
coil loaded by the real cml2cmos and the wire to it, as in the deck): two runs at the settle run's fine count -16 and +16, the tank C linear
in the count between them, the count fi* that gives 4.0 GHz interpolated. The fine code is round(fi*)
and the integrator 64 - fi* (Q22), so that FI = 64 - round(G_P phi_E + I) gives it with phi_E = 0;
the settle run's own integrator is replaced by it (reported: loop.fi_shift, fi* minus the settle
count). A fi* off the bank (outside 4 ... 124) means that the settle codes do not hold 4.0 GHz on
transistors: an error, not a figure. The same runs give the tank's amplitude (peak of VP - VN).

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
and closes the loop in the wide gear two CKR edges later; the step comes four cycles after the first
counted one, with the loop closed, and the run ends when the last counted cycle's R_V is logged
(128 ns). A CKR pulse while VDDD rises, before the first FREF edge, only advances that counter; a
log line more than half a reference period after its FREF edge is no sample. Time: 1,404
transistors for 128 ns took 24 minutes at typ in CI (about 8 ms of one core a transistor and
simulated ns, d_cosim included); ngspice is given 80.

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
  reported also:     loop.max_count_error_ui, loop.first_dfi_lsb (the change above), loop.step_phe_ui
                     (phi_E's jump seen by the filter, s+3 against s+2), loop.fi_shift (lock state's
                     fine code against the settle count), loop.f_start_mhz (the transistor DCO's
                     frequency in the deck before the loop closes, FREF edges 0 to 4, minus 4000 MHz),
                     loop.amp_v, loop.sim_minutes, loop.points.

A failed or empty simulation, a missing log line or a missing crossing raises common.BenchError with
the log's path: no figure is computed from it.
"""

import json
import re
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
# The step comes inside the counted cycles, once the loop has closed (CKR edge 7): the count compares
# R_V with the tank's own phase at the same FREF edges, so the step does not move it. The run ends
# when the last counted edge's R_V has passed D2 (CKR edge K0 + N_COUNT + 3), by which the fine code
# has answered the step (CKR edge s + 5).
STEP_EDGE = COUNT_EDGE + 4  # the first FREF edge after the step
LAST_EDGE = COUNT_EDGE + N_COUNT + 3
T_CKR = 5e-9                # CKR follows its FREF edge by at most this (3.6 ns measured at typ)
T_STOP = T_FREF0 + LAST_EDGE * T_REF + T_CKR
T_MAX = 5e-12               # largest time step (architecture: <= 5 ps for counts); d_cosim's delay
T_RAMP = 0.5e-9             # VDDD's ramp from 0 V (the digital blocks' latches start decided)
T_KICK = 65e-12             # the start-up pulse's charge time (60 ps flat, 5 ps edges)
FI_SPAN = 16                # the fine check's two counts: settle count -16 and +16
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


def lock_state(e, state, workdir):
    """The lock state at this corner: codes, fine count and integrator for 4.0 GHz on the transistor
    DCO, and the tank's amplitude and C there."""
    try:
        co = int(state["codes"]["co"])
        mi = int(state["codes"]["mi"])
        fc = int(state["codes"]["fi_count"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"the settle state has no numeric codes co, mi, fi_count: {state.get('codes')}") from None
    lo, hi = max(0, fc - FI_SPAN), min(128, fc + FI_SPAN)
    workdir = Path(workdir)
    f = dco_lib.frequencies(e, workdir, [(co, mi, lo, AMP), (co, mi, hi, AMP)], name="loop_dco",
                            load="buffer")
    c_lo, c_hi = dco_lib.tank_c(f)
    c_t = float(dco_lib.tank_c(F_TARGET))
    fi_star = lo + (c_t - c_lo) / (c_hi - c_lo) * (hi - lo)
    if not (4 <= fi_star <= 124):
        raise BenchError(f"the settle codes co {co}, mi {mi} do not hold 4.0 GHz on the transistor DCO at "
                         f"{e['corner']}: f = {f[0] / 1e6:.3f} MHz at fi {lo}, {f[1] / 1e6:.3f} MHz at fi {hi}, "
                         f"fi* = {fi_star:.1f}; see {workdir}")
    amps = []
    for k in range(2):
        d = np.loadtxt(workdir / f"loop_dco_{k}.dat", skiprows=1)
        amps.append(float(np.max(np.abs(d[:, 1]))))
    fi_cnt = int(round(fi_star))
    return {"co": co, "mi": mi, "fi_cnt": fi_cnt, "fi_star": fi_star, "fi_settle": fc,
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


def analyse(rows, t, vd, log):
    """The figures from the log lines and the tank's waveform (see the module's docstring)."""
    edges = fref_edges() + EDGE / 2            # FREF's mid-swing crossings
    z = rising_zero(t, vd)
    if len(z) < 100:
        raise BenchError(f"only {len(z)} tank cycles in the run: the DCO did not oscillate; see {log}")
    by_edge = {}
    for r in rows:
        j = int(np.searchsorted(edges, r["t"])) - 1
        if j >= 0 and r["t"] - edges[j] < T_REF / 2:
            by_edge[j] = r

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
            "sign": 0 if dfi < 0 else 1, "step_phe": (p3 - p2) / 1024.0, "f_start": f_start}


def run(e, state, workdir):
    """The loop on transistors at e's corner from `state` (settle_state.json); returns the figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    ls = lock_state(e, state, workdir / "lock")
    (workdir / "lock_state.json").write_text(json.dumps(ls, indent=1) + "\n")
    params_vh(workdir / "loop_params.vh", ls)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError(f"no logic in {ROOT / 'rtl'}: the loop runs the real ilitrace_logic")
    cosim = compile_cosim(workdir, "loop_top", rtl + [ROOT / "benches/cosim/loop_top.v"],
                          inputs=INPUTS, outputs=OUTPUTS, include_dirs=[workdir], name="loop")
    (workdir / "loop_log.txt").unlink(missing_ok=True)
    (workdir / "loop_waves.dat").unlink(missing_ok=True)
    t1 = time.time()
    text = ngspice("loop", deck_body(e, cosim, ls), workdir, minutes=80, extra_includes=INCLUDES)
    t_sim = time.time() - t1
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
    a = analyse(rows, w[:, 0], w[:, 1], log)
    with open(workdir / "loop_count.csv", "w") as fh:
        fh.write("fref_edge,err_ui\n")
        for i, x in enumerate(a["errs"]):
            fh.write(f"{COUNT_EDGE + 1 + i},{x:.5f}\n")
    print(f"loop at {e['corner']}: lock state co {ls['co']} mi {ls['mi']} fi {ls['fi_star']:.2f} "
          f"(settle {ls['fi_settle']}), amplitude {ls['amp_v']:.3f} V; check {t1 - t0:.0f} s, "
          f"transient {t_sim / 60:.1f} min, {int(float(p.group(1)))} time points, {len(rows)} CKR; "
          f"run folder {workdir}", file=sys.stderr)
    return {
        "count_errors": a["count"],
        "sign_errors": a["sign"],
        "power_mw": -(float(m.group(1)) + float(md.group(1))) * e["vdd"] * 1e3,
        "power_dco_mw": -float(m.group(1)) * e["vdd"] * 1e3,
        "max_count_error_ui": a["max_err"],
        "first_dfi_lsb": a["dfi"],
        "step_phe_ui": a["step_phe"],
        "fi_shift": ls["fi_star"] - ls["fi_settle"],
        "f_start_mhz": a["f_start"] / 1e6 - F_TARGET / 1e6,
        "amp_v": ls["amp_v"],
        "sim_minutes": t_sim / 60,
        "points": int(float(p.group(1))),
    }
