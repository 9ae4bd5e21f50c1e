"""The retimer sweep: retimer, Johnson divider, counter and the 46-stage TDC on transistors, the real
logic through d_cosim, FREF sliding across one CK4 period.

Two ngspice runs side by side at the corner that signoff names (benches/common.py):
  dual      the retimer's FORCE_R is the logic's force_r (0 from reset): dual-edge, the logic's
            sel_fall chooses the path;
  fallback  the retimer's FORCE_R tied to VDD: rising-edge sampler only.
Each run: an ideal 4 GHz CKV (two CMOS clock sources, CKV_D and CKV_T, 42 ps 0-100 % edges, i.e.
25 ps 20-80 %, as the CML-to-CMOS buffer gives), the Johnson divide-by-4 on CKV_D and the counter on
its CK4 (cells tspc_div4, tspc_cnt3), the retimer (cell retimer), the TDC (spice/tdc.spice, which
samples the divider's state g_1 g_0 as sa and sb), the plan's wire loads; FREF at 125 MHz with a
period of 8 ns + 16 ps, so that it slides 16 ps later against CKV every reference cycle, 64 steps
over the sweep (1.024 ns, one CK4 period and a step). The logic (rtl/, top ilitrace_logic) runs in
Icarus inside ngspice (benches/cosim.py), with the wrapper benches/cosim/retimer_top.v logging its
observed signals at every CKR (retimer.log in each run's folder).

The normalised phase-error code. For FREF edge k the logic gives n_fref (the CKV edge count mod 32
from the counter capture, the path, and the state samples sa/sb) and the TDC code q (logged with it).
The code is normalised to the CKV period as the architecture's TDC normalisation does it: the line
carries CKV/2, so every transition marks a CKV edge; P, the CKV period in TDC steps, is half the
mean distance between successive like transitions (0->1 to 0->1, 1->0 to 1->0) in the codes of this
run, rf the line's offset of falling against rising transitions (from the distances between
neighbouring transitions of opposite polarity), and
    eps = (k + rf [falling] - 1/2) / P     (k: index of the first transition, as rtl/il_tdc_decode.sv)
    R_V = n_fref + 1 - eps, phi_E = wrap32(R_R - R_V), R_R += 32 = 0 mod 32,
so the code's step from one reference cycle to the next is -wrap32(R_V[k] - R_V[k-1]). The 16 ps
slide moves it by -16 ps / T_CKV (T_CKV = 250 ps) each cycle.
One TDC LSB is one TDC step, normalised: 1/P of a CKV period (T_CKV/P in ps).
    backward_steps   steps whose sign is opposite to the slide's (the code goes backward);
    step_error_lsb   worst |code step - applied slide| in LSB, i.e. P * |step - 16 ps/T_CKV| in UI.
The logic's own normalisation (its constant TDC_GAIN_Q10, from the typical TDC bench)
is reported beside it as logic_step_error_lsb, from its rv_q10.
The first WARM reference cycles after the first valid TDC code are not judged: the logic's sel_fall
for FREF edge k comes from the phase of edge k-5 (its pipeline), so before that the select is its
reset value (R), whatever the phase.

Printed (name = number): retimer.backward_steps, retimer.step_error_lsb (dual-edge),
retimer.fallback_backward_steps, retimer.fallback_step_error_lsb, and reported: retimer.lsb_ps,
retimer.steps, retimer.f_steps (steps made by F in dual-edge), retimer.logic_step_error_lsb,
retimer.ckr_min_high_ns, retimer.ckr_min_low_ns (no runt: CKR's shortest high and low times,
dual-edge), retimer.power_mw (the retimer cell alone, dual-edge), retimer.r_aperture_ps (where the
R sampler decides, after CK4's rising crossing: the part of theta_ck4 that is the retimer's, from the
fallback run) and retimer.ckr_delay_ps (CKR after the CK4 edge that makes it).
A failed or empty simulation, or a sweep that gives fewer steps than it must, exits non-zero with
the log's path. Cost, measured at typ with the first TDC (52 stages): 2370 PSP transistors (TDC
1857, retimer 404, counter 73, divider 36), ~280 time points and ~1000 Newton iterations a simulated ns, ~11 us of one core a
transistor and iteration: 27 s of one core per simulated ns (6 ns with KLU), so ~4.8 h for each
run's 644 ns, the two runs side by side: far over the plan's 20 minutes (design review R10) and the
bench's `minutes` in signoff/ilitrace.toml. The TDC is 80 % of it. The deck solves with KLU
(transient only; KLU breaks .noise, which this bench does not run) and saves only what it reads.
Each run also writes steps.csv (per step: time, path, n, k, code and its error) for the model's
code-error map, and the bench retimer_sweep.png (each step's error, both modes).
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, main, ngspice, report  # noqa: E402
from cosim import compile_cosim  # noqa: E402

T_CKV = 250e-12              # ideal CKV: 4.0 GHz
EDGE = 42e-12                # CKV and FREF source edges, 0-100 % (25 ps 20-80 %)
SLIDE = 16e-12               # FREF later against CKV by this each reference cycle
T_REF = 8e-9 + SLIDE         # so FREF's period is 8 ns + 16 ps
N_STEPS = 64                 # judged steps: 64 x 16 ps = 1.024 ns, one CK4 period and one step
WARM = 8                     # reference cycles after the first valid code not judged (sel_fall's pipeline: 5)
LATENCY = 3                  # CKR edges from a FREF edge to its last logged stage (D2)
T_FREF0 = 3e-9               # first FREF rising edge: the dividers and counter run by then
T_RAMP = 0.5e-9              # supplies ramp from 0 to vdd
T_RST = (0.7e-9, 1.2e-9)     # rst_n: up with the supply, low at 0.7 ns (its falling edge resets), up at 1.2 ns
T_CKV0 = 0.8e-9              # first CKV edge, after the ramp
START_CYCLES = 3             # FREF edges before the first valid code: retimer select and both pipelines fill
T_STOP = T_FREF0 + (START_CYCLES + WARM + N_STEPS + 1 + LATENCY + 1) * T_REF
T_MAX = 5e-12                # largest time step (architecture: <= 5 ps for counts)
NQ = 46


def deck_body(vdd, top, mode):
    """Sources, the blocks on transistors, the logic, one transient; waveforms of CKR and its
    neighbours to waves.dat; the retimer's own supply current."""
    force = "force_r" if mode == "dual" else "VDD"
    qs = " ".join(f"q_{i}" for i in range(NQ - 1, -1, -1))
    logic_lines = [f"q_{i}" for i in range(NQ)] + ["sa_1", "sa_0", "sb_1", "sb_0", "cr_2", "cr_1", "cr_0",
                                                   "cf_2", "cf_1", "cf_0", "path", "ckr", "ckr_cap"]
    loads = "\n".join(f"cw_{n} {n} 0 5f" for n in logic_lines)
    half = T_CKV / 2
    logic = top.spice(vdd=vdd, delay=T_MAX)   # d_cosim's delay >= the largest step (benches/cosim.py)
    return f"""
* supplies, ramped from 0 in 0.5 ns (the operating point of ~2000 transistors with every latch
* undecided does not converge at full supply); the retimer on its own source, to measure its power
vdd VDD 0 pwl(0 0 {T_RAMP:.4g} {vdd})
vddr VDDR 0 pwl(0 0 {T_RAMP:.4g} {vdd})
* ideal 4 GHz CKV into the divider (CKV_D) and the TDC (CKV_T)
vckd ckv_d 0 pulse(0 {vdd} {T_CKV0:.4g} {EDGE:.4g} {EDGE:.4g} {half - EDGE:.6g} {T_CKV:.6g})
vckt ckv_t 0 pulse(0 {vdd} {T_CKV0:.4g} {EDGE:.4g} {EDGE:.4g} {half - EDGE:.6g} {T_CKV:.6g})
* FREF: 125 MHz, 8 ns + 16 ps a period, so it slides 16 ps later against CKV each cycle
vfref fref 0 pulse(0 {vdd} {T_FREF0:.6g} {EDGE:.4g} {EDGE:.4g} {T_REF / 2 - EDGE:.6g} {T_REF:.8g})
* rst_n: up with the supply, down (the logic resets on this falling edge), up again
vrst rst_n 0 pwl(0 0 {T_RAMP:.4g} {vdd} {T_RST[0]:.4g} {vdd} {T_RST[0] + 50e-12:.4g} 0 {T_RST[1]:.4g} 0 {T_RST[1] + 50e-12:.4g} {vdd})
* clock path on CKV_D: the Johnson divide-by-4 (state g_1 g_0, a Gray code; CK4 = not g_1), the
* counter on CK4
xdiv VDD 0 ckv_d g_1 g_0 ck4 tspc_div4
xcnt VDD 0 ck4 c_2 c_1 c_0 tspc_cnt3
* the retimer: FORCE_R from the logic (dual-edge) or VDD (fallback)
xret VDDR 0 fref ck4 c_2 c_1 c_0 sel_fall {force} ckr ckr_cap cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 path retimer
* the TDC
xtdc VDD 0 fref ckv_t g_1 g_0 {qs} sa_1 sa_0 sb_1 sb_0 tdc
* wire loads of the plan: 15 fF on CKV_D, 40 fF on CKV_T, 10 fF on the divider's outputs, 30 fF on
* FREF, 5 fF on each logic line
cw_ckd ckv_d 0 15f
cw_ckt ckv_t 0 40f
cw_g1 g_1 0 10f
cw_g0 g_0 0 10f
cw_ck4 ck4 0 10f
cw_fref fref 0 30f
{loads}
* the logic; its force_r drives the net force_r (the retimer's FORCE_R only in dual-edge)
{logic}
.options method=trap klu
.save v(fref) v(ck4) v(ckr) v(ckr_cap) v(path) v(sel_fall) i(vddr)
.control
set num_threads=1
tran {T_MAX:.3g} {T_STOP:.6g} 0 {T_MAX:.3g}
meas tran iret avg i(vddr) from={T_FREF0 + 2 * T_REF:.6g} to={T_STOP:.6g}
let p_ret = -iret * {vdd}
print p_ret
set wr_singlescale
wrdata waves.dat v(fref) v(ck4) v(ckr) v(ckr_cap) v(path) v(sel_fall)
.endc
"""


COSIM_IN = [("ckr", 1), ("ckr_cap", 1), ("ck4", 1), ("rst_n", 1), ("q", NQ), ("sa", 2), ("sb", 2),
            ("cr", 3), ("cf", 3), ("path", 1)]
COSIM_OUT = [("sel_fall", 1), ("force_r", 1), ("lock", 1)]


def compile_logic(work):
    """Icarus: the logic under the wrapper benches/cosim/retimer_top.v, in the run folder, by
    benches/cosim.py (its ports of at most 32 bits; q is the nets q_51 .. q_0)."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError(f"no logic in {ROOT / 'rtl'}: the bench runs the real ilitrace_logic")
    return compile_cosim(work, "retimer_top", rtl + [ROOT / "benches/cosim/retimer_top.v"],
                         inputs=COSIM_IN, outputs=COSIM_OUT, name="lg")


def run(e, mode):
    """Compile the logic in this run's folder and run the deck there; return the folder."""
    work = Path(e["dir"]) / mode
    work.mkdir(parents=True, exist_ok=True)
    top = compile_logic(work)
    body = deck_body(e["vdd"], top, mode)
    ngspice(f"retimer_{mode}", body, work, minutes=330, extra_includes=[ROOT / "spice/tdc.spice"])
    return work


def power_of(work):
    """The retimer's mean power (W) from the run's log."""
    log = work / f"retimer_{work.name}.log"
    m = [ln for ln in log.read_text().splitlines() if ln.strip().startswith("p_ret")]
    if not m:
        raise BenchError(f"no retimer power in {log}")
    return float(m[-1].split("=")[1])


def waves_of(work):
    path = work / "waves.dat"
    if not path.is_file():
        raise BenchError(f"no waveforms {path}")
    w = np.loadtxt(path)
    if w.ndim != 2 or w.shape[0] < 1000:
        raise BenchError(f"{path} holds no waveform")
    return w


def read_log(path):
    if not path.is_file():
        raise BenchError(f"the logic wrote no log {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 17:
            raise BenchError(f"a bad line in {path}: {line!r}")
        # before the first FREF edge has gone through, the captures are unknown (x): such a row is
        # no sample (hit 0)
        known = not any(ch in "xXzZ" for ch in "".join(f[1:]))
        val = (lambda x: int(x)) if known else (lambda x: int(x) if x.lstrip("-").isdigit() else -1)
        names = ["n", "eps", "rv", "phr", "phe", "pd_path", "hit", "sel_fall", "force_r", "seq", "path",
                 "cr", "cf", "sa", "sb"]
        row = {"t": float(f[0]) * 1e-12}
        row.update({k: val(x) for k, x in zip(names, f[1:16])})
        row["q"] = [(int(f[16], 16) >> i) & 1 for i in range(NQ)] if known else None
        if not known:
            row["hit"] = 0
        rows.append(row)
    return rows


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


def sweep(rows, work):
    """The judged samples of one run: D1 fields of row j belong to FREF edge j-2's capture; the rows
    are consecutive FREF edges. Returns the per-step arrays and P."""
    valid = [j for j, r in enumerate(rows) if r["hit"] and r["q"] is not None and first_transition(r["q"])]
    if not valid:
        raise BenchError(f"no valid TDC code in {work / 'retimer.log'}")
    first = valid[0] + WARM
    sel = rows[first:first + N_STEPS + 1]
    if len(rows) < first + N_STEPS + 2 or any(not (r["hit"] and r["q"] is not None) for r in sel):
        raise BenchError(f"the sweep gave {len(sel) - 1} judged steps with valid codes, not {N_STEPS}; "
                         f"see {work / 'retimer.log'} and {work / 'retimer_' + work.name + '.log'}")
    # P: the CKV period in TDC steps, half the distance of like transitions (two CKV periods apart);
    # rf: how much later, in steps, the line reads a falling CKV/2 edge than a rising one, from the
    # distances rise -> fall (P - rf) and fall -> rise (P + rf)
    dist, up, down = [], [], []
    for r in rows[valid[0]:]:
        if r["q"] is None:
            continue
        rise, fall = transitions(r["q"])
        dist += [x / 2 for x in np.diff(rise)] + [x / 2 for x in np.diff(fall)]
        marks = sorted([(i, 0) for i in rise] + [(i, 1) for i in fall])
        for (i0, f0), (i1, f1) in zip(marks, marks[1:]):
            (down if f1 else up).append(i1 - i0)
    if len(dist) < N_STEPS or not up or not down:
        raise BenchError(f"too few whole CKV periods in the TDC codes ({len(dist)}) to normalise; "
                         f"see {work / 'retimer.log'}")
    P = float(np.mean(dist))
    rf = (float(np.mean(up)) - float(np.mean(down))) / 2
    first_k = [first_transition(r["q"]) for r in sel]
    k = np.array([i + (rf if f else 0.0) for i, f in first_k], float)
    n = np.array([r["n"] for r in sel], float)
    rv = np.mod(n + 1 - (k - 0.5) / P, 32)
    d = np.diff(rv)
    d = (d + 16) % 32 - 16                 # wrap32(R_V[k] - R_V[k-1] - 32), UI
    code_step = -d                          # the phase-error code's step, UI
    applied = -SLIDE / T_CKV                # the slide's step of the code, UI
    err_lsb = np.abs(code_step - applied) * P
    backward = int(np.sum(code_step * np.sign(applied) < 0))
    # the logic's own normalisation (rv_q10 of the D2 stage: one row later)
    rvl = np.array([rows[first + 1 + i]["rv"] for i in range(N_STEPS + 1)], float) / 1024
    dl = (np.diff(rvl) + 16) % 32 - 16
    gain = None
    with open(ROOT / "rtl/ilitrace_logic.sv") as fh:
        for line in fh:
            if "TDC_GAIN_Q10" in line and "parameter" in line:
                gain = float(line.split("=")[1].split(",")[0])
                break
    logic_err = float(np.max(np.abs(-dl - applied)) * 1024 / gain) if gain else float("nan")
    with open(work / "steps.csv", "w") as fh:
        fh.write("t_ns,path,n,k,code_ui,step_ui,error_lsb\n")
        for i, r in enumerate(sel):
            step = code_step[i - 1] if i else 0.0
            e = err_lsb[i - 1] if i else 0.0
            fh.write(f"{r['t'] * 1e9:.4f},{r['pd_path']},{r['n']},{k[i]:.2f},{-rv[i]:.5f},{step:.5f},{e:.3f}\n")
    return {"P": P, "err_lsb": err_lsb, "err": float(np.max(err_lsb)), "backward": backward, "logic_err": logic_err,
            "f_steps": int(sum(r["pd_path"] for r in sel[1:]))}


def pulses(w):
    """CKR's shortest high and low times (s), from its first rising edge after the first FREF edge
    (before it, the supply ramp and the undecided latches make one start-up pulse)."""
    t, v = w[:, 0], w[:, 3]
    vth = 0.5 * np.max(v)
    rise = crossings(t, v, vth, True)
    fall = crossings(t, v, vth, False)
    rise = rise[rise > T_FREF0]
    if len(rise) < 2:
        raise BenchError("CKR made fewer than two pulses after the first FREF edge")
    fall = fall[fall > rise[0]]
    n = min(len(rise), len(fall))
    high = fall[:n] - rise[:n]
    low = rise[1:n] - fall[:n - 1]
    return float(np.min(high)), float(np.min(low))


def crossings(t, v, vth, rising):
    b = v > vth
    idx = np.where((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[idx] + (vth - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def aperture(w, vdd):
    """Where the R sampler decides, from the fallback run: for each FREF edge, its delay after the
    last CK4 rising crossing (ph) and CKR's delay after FREF (lag). The lag grows by one CK4 period
    where FREF crosses the sampler's aperture. Returns the aperture (s after CK4's rising crossing:
    the mean of the phases either side of the drop) and CKR's delay after the CK4 edge that makes
    it (median, s), the second edge after the one that caught FREF."""
    t = w[:, 0]
    fref = crossings(t, w[:, 1], vdd / 2, True)
    ck4 = crossings(t, w[:, 2], vdd / 2, True)
    ckr = crossings(t, w[:, 3], vdd / 2, True)
    period = float(np.median(np.diff(ck4)))
    ph, lag = [], []
    for f in fref:
        prev = ck4[ck4 <= f]
        after = ckr[ckr > f]
        if len(prev) == 0 or len(after) == 0 or after[0] - f > 4 * period:
            continue
        ph.append(f - prev[-1])
        lag.append(after[0] - f)
    ph, lag = np.array(ph), np.array(lag)
    # FREF slides later, so CKR - FREF shrinks by the slide each cycle and grows by one CK4 period
    # where FREF passes the aperture (the next edge catches it); the run's ~80 cycles slide FREF
    # over more than one period, so it may pass the aperture twice, at the same phase
    jumps = np.where(np.abs(np.diff(lag)) > 0.5 * period)[0]
    if len(jumps) == 0 or np.any(np.diff(lag)[jumps] < 0):
        raise BenchError(f"the fallback run's CKR does not step one CK4 period later where FREF passes the "
                         f"R sampler (steps at {len(jumps)} edges)")
    aps = 0.5 * (ph[jumps] + ph[jumps + 1])
    if np.ptp(aps) > 2 * SLIDE:
        raise BenchError(f"the R sampler's aperture moves over the run: {aps * 1e12} ps after CK4")
    ap = float(np.mean(aps))
    d = lag + ph - np.where(ph < ap, 1, 2) * period
    return ap, float(np.median(d))


def analyse(dual_dir, fallback_dir, vdd):
    """Every figure, from the two runs' folders (logic logs, waveforms, ngspice logs)."""
    dual = sweep(read_log(dual_dir / "retimer.log"), dual_dir)
    fb = sweep(read_log(fallback_dir / "retimer.log"), fallback_dir)
    hi, lo = pulses(waves_of(dual_dir))
    ap, d_ckr = aperture(waves_of(fallback_dir), vdd)
    plot(dual, fb, dual_dir.parent / "retimer_sweep.png")
    return {
        "retimer.backward_steps": dual["backward"],
        "retimer.step_error_lsb": dual["err"],
        "retimer.fallback_backward_steps": fb["backward"],
        "retimer.fallback_step_error_lsb": fb["err"],
        "retimer.lsb_ps": T_CKV / dual["P"] * 1e12,
        "retimer.steps": N_STEPS,
        "retimer.f_steps": dual["f_steps"],
        "retimer.logic_step_error_lsb": dual["logic_err"],
        "retimer.ckr_min_high_ns": hi * 1e9,
        "retimer.ckr_min_low_ns": lo * 1e9,
        "retimer.power_mw": power_of(dual_dir) * 1e3,
        "retimer.r_aperture_ps": ap * 1e12,
        "retimer.ckr_delay_ps": d_ckr * 1e12,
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
    ax.set_xlabel("FREF slide (ps)")
    ax.set_ylabel("|step - 16 ps| (LSB)")
    ax.set_yscale("symlog", linthresh=2)
    ax.set_ylim(0, None)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def bench(e):
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {m: pool.submit(run, e, m) for m in ("dual", "fallback")}
        work = {m: j.result() for m, j in jobs.items()}
    report(analyse(work["dual"], work["fallback"], e["vdd"]))


if __name__ == "__main__":
    main(bench)
