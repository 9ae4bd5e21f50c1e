"""The model bench: short block runs at the corner that signoff names, then the loop model.

    signoff sim signoff/ilitrace.toml model --corner typ --samples 0 -j 1 --out build/work-model/typ
    ILITRACE_PLOT=doc/phase_noise.png ...   also writes the phase-noise plot there

The runs, each on the corner's header and netlist, in $SIGNOFF_DIR:
- DCO codes (dco_lib.frequencies, core and coil loaded by the real cml2cmos): the reset codes and
  the coarse and mid LSB below them give those banks' gains and the band nearest FCW f_ref; at that
  band, fine counts 32 and 96 give the fine step over the tracking range and the offset at FI 64
  (five runs; the first three read 2 to 4 ns after the kick, the last two 3 to 7 ns).
- DCO phase noise: one transient at the lock code (FI 64) with 30 differential charge kicks of 2 %
  of the tank's charge, of alternate signs, at phases spread over the cycle; each one's lasting
  phase shift gives the impulse sensitivity s(x) = dphi/dq. Then `.noise` of the core with VP and
  VN held at 30 bias points of one cycle: the differential short-circuit current (i_p - i_n)/2 at
  f0 (white), and VP's side alone, i_p / 2, at 1 MHz (flicker: its excess over the white share).
  The coil's loss adds its 4kT/R_p. L(f) = mean(s^2 S_white) / (2 (2 pi f)^2)
  + 2 mean(s sqrt(S_flicker))^2 / (2 (2 pi f)^2): each side's flicker is one source that the cycle
  modulates, the two independent (a tail current's noise, which reaches both sides together, is
  taken as two halves).
- TDC: one conversion of the tdc bench's line deck, FREF from its pad through 50 ohm and fref_buf,
  stopped at 7.2 ns once FREF has passed stage 44: each stage's sample instant (FREF's delay from
  stage 0 less the CKV/2 edge's), so the model's quantiser has the line's own stage-by-stage step
  (its DNL) and the vernier step is the mean over 44 stages. The samplers' own decision offsets,
  which the tdc bench measures, are left out.
- Retimer: the retimer cell on the CK4 of tspc_div4 and tspc_cnt3, clocked by an ideal CKV_D with
  the buffer's own 10-90 % edges (measured on CKV_D in the kick run), with the plan's wire loads;
  FREF from its pad (100 ps edges) through 50 ohm and fref_buf with 30 fF of wire. A first run times
  the divider's second CK4 rise and the fall after it; then, in the same runs for both, FREF's delay
  after the R sampler's rise and after the F sampler's fall is bisected (7 runs) until each sampler
  flips (its aperture), and the samplers' delays with FREF 1 and 10 ps before their flips give their
  regeneration time constants; the window that resolves either way is where that delay would reach
  the next CK4 edge.
- FREF receiver: fref_buf's own jitter at a rising edge, stage by stage (receiver_noise): .noise of
  each stage's output current with the node held at its bias and the input at the chain's
  threshold, the node's capacitance and its slew in a transient from the pad.
- The logic's own learning: ilitrace_logic in Icarus around the behavioural loop built from the runs
  above (benches/logic.py learn; its TDC on the line run's own stage instants), from RST_N to lock;
  its learned K_DCO, TDC period and mid step, and the fine code's answer to a quarter-UI step (the
  pipeline's latency). Beside them the line's reach, the steps from its start to one CKV period,
  and tdc_wrap_error_lsb, that reach less the learned period: the decode's error, in its LSB, where
  it wraps (row tdc_wrap).
The model (model/ilitrace_model.py) then gives the figures, with the logic's learned K_DCO and TDC
gain against the corner's transistor fine step and TDC step (the loop gain, R35), its measured
latency, its gains as rtl/ holds them (model.read_rtl), the samplers' instants taken as learned, and
the logic's TDC quantisation of theta left as the misalignment that remains. The reference is the
logic's: R_R loaded from R_V in ALIGN (the centre of the TDC bin read then), and phi_E carries
il_dither's offset and dither; the receiver's jitter is added to the reference's, white. Not
modelled: supply ripple (no bench gives its edge delay yet), the fine bank's DNL, the TDC samplers
that do not regenerate.
"""

import dataclasses
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import common  # noqa: E402
from common import BenchError, ROOT, ngspice  # noqa: E402
import ilitrace_model as model  # noqa: E402

F_LOCK = model.FCW * model.F_REF
AMP = 2
RESET = (8, 32, 64)
# the DCO runs (2 ps: the offset at FI 64 is absolute). The bands' runs only choose the lock band;
# the lock runs give K_fine and the offset, which move the loop's figures at 10 kHz, so they keep
# their longer settle and window
DCO_RUN = dict(settle=2e-9, window=2e-9, step=2e-12, min_cycles=6)
LOCK_RUN = dict(settle=3e-9, window=4e-9, step=2e-12, min_cycles=10)
KICKS = 30
KICK_SHARE = 0.02             # of the tank's peak charge; alternate signs, so that the shift's part
                              # in dq^2 does not bias the ISF's mean (the flicker term); only in
                              # part: doc/failures.md, "the ISF's mean carries the kicks' dq^2"
KICK_START, KICK_GAP = 9e-9, 1.6e-9
KICK_SKIP = 0.7e-9            # amplitude settling after a kick, left out of the phase fit
KICK_STEP = 4e-12             # largest time step: 62 points a cycle (the phase shifts are differences)
V_NOMINAL = 0.37              # the tank's differential peak that sizes the kicks (measured after)
BIAS_POINTS = 30
F_FLICKER = 1e6
BOLTZMANN = 1.380649e-23


# ---- DCO codes ---------------------------------------------------------------------------------

def dco_gains(e, work):
    import dco_lib
    # the fine bank's own step is measured at the lock band below (fine counts 32 and 96)
    pts = [RESET, (7, 32, 64), (8, 31, 64)]
    f = dco_lib.frequencies(e, work, [pt + (AMP,) for pt in pts], load="buffer", name="dco_bands", **DCO_RUN)
    c = dco_lib.tank_c(f)
    c_co, c_mi = c[0] - c[1], c[0] - c[2]
    if min(c_co, c_mi) <= 0:
        raise BenchError(f"a bank does not lower the frequency: {f}; see {work}")
    # the band: the coarse and mid codes whose C at FI 64 comes nearest FCW f_ref's
    need = dco_lib.tank_c(F_LOCK) - c[0]
    co = int(np.clip(RESET[0] + math.floor(need / c_co), 0, 15))
    mi = int(np.clip(round(RESET[1] + (need - (co - RESET[0]) * c_co) / c_mi), 0, 63))
    g = dco_lib.frequencies(e, work, [(co, mi, 32, AMP), (co, mi, 96, AMP)], load="buffer", name="dco_lock",
                            **LOCK_RUN)
    k_fine = (g[0] - g[1]) / 64
    f64 = (g[0] + g[1]) / 2
    if not 0 < k_fine < 1e6 or abs(f64 - F_LOCK) > 64 * k_fine:
        raise BenchError(f"band ({co}, {mi}) gives {g[0] / 1e9:.4f}-{g[1] / 1e9:.4f} GHz: 4.0 GHz is not within "
                         f"the tracking range; see {work}")
    c_fine = (dco_lib.tank_c(g[1]) - dco_lib.tank_c(g[0])) / 64
    return {"co": co, "mi": mi, "k_fine": k_fine, "offset": f64 - F_LOCK, "f64": f64,
            "coarse_step": f[1] - f[0], "mid_step": f[2] - f[0],
            "c_co": float(c_co), "c_mi": float(c_mi), "c_fine": float(c_fine), "c_reset": float(c[0]),
            "c_lock": float((dco_lib.tank_c(g[0]) + dco_lib.tank_c(g[1])) / 2)}


# ---- DCO phase noise ---------------------------------------------------------------------------

def kick_deck(code, f0, c_tank, v_peak):
    import dco_lib
    T = 1 / f0
    dq = KICK_SHARE * c_tank * v_peak
    amp = dq / 5e-12                  # triangle 10 ps wide
    pts = ["0 0"]
    times = []
    signs = []
    for j in range(KICKS):
        t = KICK_START + j * KICK_GAP + (j / KICKS) * T
        sign = 1 - 2 * (j % 2)
        times.append(t)
        signs.append(sign)
        pts += [f"{t - 5e-12:.6e} 0", f"{t:.6e} {sign * amp:.6e}", f"{t + 5e-12:.6e} 0"]
    stop = KICK_START + KICKS * KICK_GAP
    body = dco_lib.circuit(code, "buffer") + "\n" + \
        f"* the kicks: 2 % of the tank's charge, VN to VP, of alternate signs\nikicks vn vp pwl({' '.join(pts)})\n" + \
        "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   "save vp vn ckv_d", f"tran {KICK_STEP:.1e} {stop:.4e} {KICK_START - 4e-9:.4e} {KICK_STEP:.1e}",
                   "wrdata kicks.dat v(vp) v(vn) v(ckv_d)", "echo kicks = done", ".endc"])
    return body, times, dq * np.array(signs)


def isf(e, work, code, f0, c_tank):
    """s(x) = dphi/dq at the kicks' phases x (rad of the cycle from VP - VN's rising zero crossing),
    one unkicked cycle of VP and VN, the period and the tank's differential peak before the kicks."""
    import dco_lib
    body, times, dq = kick_deck(code, f0, c_tank, V_NOMINAL)
    (work / "kicks.dat").unlink(missing_ok=True)
    text = ngspice("dco_kicks", body, work, extra_includes=dco_lib.INCLUDES, minutes=20)
    dat = work / "kicks.dat"
    if "kicks = done" not in text or not dat.exists():
        raise BenchError(f"the kick run left no data; see {work}")
    d = np.loadtxt(dat, skiprows=1)
    t, vp, vn = d[:, 0], d[:, 1], d[:, 2]
    edges = ckv_edges(t, d[:, 3], times[0], dat, e["vdd"])
    z = dco_lib.crossings(t, vp - vn)
    before = z[z < times[0] - 0.1e-9]
    if len(before) < 8:
        raise BenchError(f"too few cycles before the first kick; see {dat}")
    T = np.polyfit(np.arange(len(before)), before, 1)[0]
    quiet = (t > times[0] - 2e-9) & (t < times[0] - 0.1e-9)
    v_peak = float(np.max(np.abs(vp[quiet] - vn[quiet])))
    shifts, tau, resid = fit_kicks(z, np.asarray(times), before, dat)
    dphi = -2 * np.pi * shifts / T
    x = []
    for tk in times:
        last = z[z <= tk].max()
        x.append(2 * np.pi * ((tk - last) / T % 1.0))
    x, s = np.array(x), np.array(dphi) / dq
    order = np.argsort(x)
    t0 = before[-1]
    tb = t0 + np.arange(BIAS_POINTS) / BIAS_POINTS * T
    return x[order], s[order], {"t": tb, "vp": np.interp(tb, t, vp), "vn": np.interp(tb, t, vn)}, T, v_peak, edges


def ckv_edges(t, v, before, where, vdd):
    """CKV_D's mean 10-90 % rise and fall (s) over the 2 ns before the first kick: the edges that the
    buffer gives the divider (its load there is the divider's clock and wire, 30 fF)."""
    sel = (t > before - 2.1e-9) & (t < before - 0.1e-9)
    tt, vv = t[sel], v[sel]
    lo, hi = np.min(vv), np.max(vv)
    if hi - lo < 0.8 * vdd:
        raise BenchError(f"CKV_D swings {hi - lo:.2f} V before the kicks, not rail to rail; see {where}")
    out = {}
    for name, rising in (("rise", True), ("fall", False)):
        a = crossings(tt, vv, lo + 0.1 * (hi - lo), rising)
        b = crossings(tt, vv, lo + 0.9 * (hi - lo), rising)
        if rising:
            pairs = [(x, b[b > x][0]) for x in a if len(b[b > x])]
        else:
            pairs = [(y, a[a > y][0]) for y in b if len(a[a > y])]
        dt = [q - p for p, q in pairs if q - p < 0.2e-9]
        if len(dt) < 4:
            raise BenchError(f"fewer than four CKV_D {name} edges before the kicks; see {where}")
        out[name] = float(np.mean(dt))
    return out


def crossings(t, v, level, rising):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0] if rising else \
        np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def fit_kicks(z, times, before, where):
    """Each kick's lasting shift of the crossings (s). Every crossing's offset from the unkicked line
    is fitted jointly as a slow drift plus, for each kick j, a step D_j and a relaxing part
    A_j exp(-(t - t_j) / tau) (the amplitude settling back, through AM-PM); tau is the one of a
    short list that fits best. Returns (D, tau, rms residual)."""
    n_all = np.arange(len(z))
    a0 = np.polyfit(np.arange(len(before)), before, 1)
    off = z - np.polyval(a0, n_all)
    kicks = len(times)
    keep = np.min(np.abs(z[:, None] - times[None, :]), axis=1) > 15e-12
    zk, ok = z[keep], off[keep]
    best = None
    for tau in (0.2e-9, 0.35e-9, 0.5e-9, 0.7e-9, 1.0e-9, 1.4e-9, 2.0e-9, 2.8e-9):
        age = zk[:, None] - times[None, :]
        after = age > 0
        cols = [np.ones_like(zk), (zk - zk[0]) / 1e-9, after.astype(float), after * np.exp(-np.maximum(age, 0) / tau)]
        A = np.column_stack([cols[0], cols[1]] + [cols[2][:, j] for j in range(kicks)]
                            + [cols[3][:, j] for j in range(kicks)])
        sol, *_ = np.linalg.lstsq(A, ok, rcond=None)
        resid = float(np.sqrt(np.mean((A @ sol - ok) ** 2)))
        if best is None or resid < best[0]:
            best = (resid, tau, sol)
    resid, tau, sol = best
    if resid > 0.05 * np.max(np.abs(sol[2:2 + kicks])):
        raise BenchError(f"the kicks' phase shifts do not fit a step and a relaxation "
                         f"(rms {resid * 1e15:.0f} fs); see {where}")
    return sol[2:2 + kicks], tau, resid


def noise_deck(code, bias, f0):
    import dco_lib
    lv = dco_lib.levels(code)
    bits = " ".join(dco_lib.BITS)
    lines = ["* the core without its coil, VP and VN held at one bias point of the cycle",
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}", "xbias vdd 0 en idco icml bias_cgm",
             "xcmld icml icml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
             f"xcore vdd 0 vp vn idco {bits} dco_core",
             f"vhp vp 0 dc {bias['vp'][0]:.6f} ac 1", f"vhn vn 0 dc {bias['vn'][0]:.6f}",
             "* the differential short-circuit current (i_p - i_n) / 2, 1 V per A",
             "hp a 0 vhp 0.5", "hn out a vhn -0.5"]
    lines += [f"v{b} {b} 0 {{{lv[b]}*vdd}}" for b in dco_lib.BITS]
    ctl = [".control"]
    for i, (a, b) in enumerate(zip(bias["vp"], bias["vn"])):
        ctl += [f"alter vhp dc = {a:.6f}", f"alter vhn dc = {b:.6f}"]
        for tag, node, fq in (("w", "out", f0), ("f", "a", F_FLICKER)):
            ctl += [f"noise v({node}) vhp lin 1 {fq:.6e} {fq:.6e}", "let s = onoise_spectrum",
                    f'echo "nz{tag} {i} $&s"', "destroy all"]
    ctl.append(".endc")
    return "\n".join(lines + ctl)


def bias_noise(e, work, code, f0, bias):
    body = noise_deck(code, bias, f0)
    text = ngspice("dco_noise", body, work, minutes=15)
    out = {}
    for tag in ("w", "f"):
        vals = {int(i): float(v) for i, v in re.findall(rf"(?m)^nz{tag} (\d+) (\S+)", text)}
        if sorted(vals) != list(range(BIAS_POINTS)):
            raise BenchError(f".noise gave {len(vals)} of {BIAS_POINTS} bias points ({tag}); see {work}")
        out[tag] = np.array([vals[i] for i in range(BIAS_POINTS)]) ** 2
    return out["w"], out["f"]


def noise_terms(s, s_white, s_side):
    """L(1 MHz), white and flicker parts, from the ISF s (rad/C) at the bias points, the differential
    white current PSD there and one side's flicker current PSD at 1 MHz (A^2/Hz)."""
    w = 1 / (2 * (2 * np.pi * 1e6) ** 2)
    return float(np.mean(s ** 2 * s_white) * w), float(2 * np.mean(s * np.sqrt(s_side)) ** 2 * w)


def phase_noise(e, work, dco):
    import dco_lib
    code = (dco["co"], dco["mi"], 64, AMP)
    f0 = dco["f64"]
    c_tank = dco_lib.tank_c(f0)
    x, s, bias, T, pk, edges = isf(e, work, code, f0, c_tank)
    sw, sf = bias_noise(e, work, code, 1 / T, bias)
    xb = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    sb = np.interp(xb, x, s, period=2 * np.pi)
    # the coil's loss: series R of both halves at 4 GHz, as a parallel R across the tank
    kT = BOLTZMANN * (e["temp"] + 273.15)
    r_series = 2 * 2 * np.pi * 4e9 * 0.5e-9 / e["coil_q"]
    r_par = (2 * np.pi * f0 * 1e-9) ** 2 / r_series
    s_coil = 4 * kT / r_par / 4                  # as (i_p - i_n) / 2 of a floating source: i / 2 a side
    s_white = sw + s_coil
    # one side's low-frequency current, i_p / 2, less its white share: the flicker of that side,
    # one source that the cycle modulates; VN's side is the same half a cycle later, independent
    white, flick = noise_terms(sb, s_white, np.maximum(sf - sw / 2, 0.0) * (F_FLICKER / 1e6))
    q_max = c_tank * pk
    return {"white": white, "flicker": flick, "gamma_rms": float(np.sqrt(np.mean((sb * q_max) ** 2))),
            "gamma_dc": float(np.mean(sb * q_max)), "v_peak": pk, "period": T,
            "s_white_rms": float(np.sqrt(np.mean(s_white))), "ckv_rise": edges["rise"], "ckv_fall": edges["fall"]}


# ---- TDC ---------------------------------------------------------------------------------------

def line_instants(w, vdd, where, last=44):
    """The line's sample instants of stages 0 ... `last`, from stage 0's, in the CKV/2 edge's time
    (s): stage i reads CKV/2 as after an edge when that edge entered stage 0 less than s_i before
    FREF did, s_i = (FREF's delay from stage 0 to i) - (the edge's delay from stage 0 to i), for
    each CKV/2 edge near FREF at stage `last`, traced back stage by stage to stage 0, averaged over
    those edges (both directions). The step is s_last / last; s_i - i step is the line's DNL. The
    samplers' own decision offsets (the tdc bench's) are not in it. w: the line deck's waveforms
    (time, fref, f_i, c_i, with or without the xtdc. prefix)."""
    import tdc_lib
    t, half = w["time"], vdd / 2

    def v(n):
        for k in (f"v(xtdc.{n})", f"v({n})"):
            if k in w:
                return w[k]
        raise BenchError(f"the TDC run saved no {n}; see {where}")

    fref = tdc_lib.crossings(t, v("fref"), half, True, tdc_lib.T0 - 0.2e-9)
    if len(fref) != 1:
        raise BenchError(f"{len(fref)} FREF edges in the TDC run; see {where}")
    tf = np.array([tdc_lib.first(t, v(f"f_{i}"), half, i % 2 == 0, fref[0] - 50e-12, f"FREF at stage {i}")
                   for i in range(last + 1)])
    if t[-1] < tf[-1] + 0.5e-9:
        raise BenchError(f"the TDC run ends {(t[-1] - tf[-1]) * 1e12:.0f} ps after FREF reached stage {last}, "
                         f"inside the 0.5 ns the CKV/2 edges are taken from (TDC_STOP); see {where}")
    edges = {i: tdc_lib.crossings(t, v(f"c_{i}"), half) for i in range(last + 1)}
    near = edges[last][np.abs(edges[last] - tf[-1]) < 0.5e-9]
    if not len(near):
        raise BenchError(f"no CKV/2 edge at stage {last} near FREF; see {where}")
    traces = []
    for edge in near:
        at = [edge]
        for k in range(last - 1, -1, -1):
            before = edges[k][edges[k] < at[-1]]
            if not len(before):
                raise BenchError(f"a CKV/2 edge at stage {k + 1} has none before it at stage {k}; see {where}")
            at.append(before[-1])
        traces.append(at[::-1])
    ckv = np.mean(np.array(traces), axis=0)
    inst = (tf - tf[0]) - (ckv - ckv[0])
    step = inst[-1] / last
    if not 3e-12 < step < 40e-12:
        raise BenchError(f"a vernier step of {step * 1e12:.1f} ps; see {where}")
    if np.any(np.diff(inst) <= 0):
        raise BenchError(f"the line's sample instants do not rise stage by stage; see {where}")
    return inst


def vernier_step(w, vdd, where, last=44):
    """The FREF line's delay from stage 0 to `last` less the CKV/2 line's (each CKV/2 edge near FREF
    at stage `last` traced back, stage by stage, to stage 0), over `last` stages."""
    return line_instants(w, vdd, where, last)[-1] / last


def with_receiver(deck):
    """tdc_lib's line deck with FREF from its pad source through 50 ohm into fref_buf, whose output
    (with the wire) is the TDC's FREF; a deck that already has fref_buf is left as it is."""
    if re.search(r"(?mi)^x\S*\s.*\bfref_buf\s*$", deck):
        return deck
    deck, n = re.subn(r"(?m)^(rfref\s+frs\s+)fref(\s)", r"\1fref_pad\2", deck)
    if n != 1:
        raise BenchError("tdc_lib.line_deck has no one 'rfref frs fref' line to put fref_buf behind")
    return deck + "\n* the FREF receiver between the 50 ohm source and the line (on the TDC's rail)\n" \
        "xfrefbuf VDD 0 fref_pad fref fref_buf\n"


def tdc(e, work):
    """The line's sample instants (line_instants) from one conversion of the 46-stage line in the tdc
    bench's deck, FREF through fref_buf: the vernier step over stages 0 to 44 and each stage's own
    instant (the DNL), which the model's quantiser takes."""
    import tdc_lib
    text = Path(e["netlist"]).read_text().lower()
    missing = [c for c in tdc_lib.CELLS + ("fref_buf",) if f".subckt {c} " not in text]
    if missing:
        raise BenchError(f"the netlist lacks {', '.join(missing)}: list them in the model bench's cells")
    work.mkdir(parents=True, exist_ok=True)
    (work / "tdc.dat").unlink(missing_ok=True)
    # the line deck as the tdc bench runs it, stopped once FREF has passed stage 44 (its supply
    # current, which the tdc bench averages over the whole conversion, is not wanted here)
    deck, n_tran = re.subn(r"(?m)^tran (\S+) \S+ ", rf"tran \1 {TDC_STOP:.4e} ", tdc_lib.line_deck(e["vdd"], e["corner"], 1))
    deck, n_meas = re.subn(r"(?m)^meas tran iavg .*\n", "", deck)
    if n_tran != 1 or n_meas != 1:
        raise BenchError("tdc_lib.line_deck's control lines are not the ones the model bench shortens")
    ngspice("tdc_line", with_receiver(deck), work, extra_includes=[ROOT / "spice/tdc.spice"], minutes=20)
    inst = line_instants(tdc_lib.load(work / "tdc.dat"), e["vdd"], work)
    step = inst[-1] / (len(inst) - 1)
    n = int(math.ceil(1 / F_LOCK / step)) + 1          # the stages one CKV period reaches
    dnl = (np.diff(inst[:n + 1]) - step) / step
    return {"step": step, "edges": [float(x) for x in inst], "dnl_max": float(np.max(np.abs(dnl))),
            "inl_max": float(np.max(np.abs(inst[:n + 1] - step * np.arange(n + 1))) / step)}


TDC_STOP = 7.2e-9             # the line run's end: FREF reaches stage 44 by 6.5 ns at slow (CI run of
                              # 926402b), and the CKV/2 edges within 0.5 ns of it are all in; the
                              # steps of that run cut here are the same to the last digit at all corners


# ---- retimer samplers ----------------------------------------------------------------------------

# CK4 from the divider and the counter on an ideal CKV_D with the buffer's own edges (measured in the
# kick run), FREF from its pad through 50 ohm and fref_buf; both samplers are searched in the same
# runs: FREF's first rise is the R sampler's (at the CK4 rise TR), its second the F sampler's (at the
# fall half a CK4 period later). The first pulse falls 100 ps after TR: the R sampler has decided by
# then and the second rise (from TR + 200 ps at the earliest) finds FREF low.
CK_START = 1.5e-9                         # the first CK4 rise after this is the R sampler's edge: the
                                          # second one, so that both samplers have taken FREF low once
                                          # (they power up in either state)
CK_STOP = 3.2e-9                          # the timing run
READ_AFTER = 0.4e-9                       # both samplers read this long after the F edge
AP_R = (-240e-12, 0.0)                    # FREF's pad delay after each edge searched: R, F
AP_F = (-250e-12, 10e-12)
AP_ITER = 7
TAU_POINTS = (-10e-12, -1e-12)            # FREF this much before the flip: the sampler's delay
PULSE_FALL = 100e-12                      # the first FREF pulse falls this long after TR (pad)
EDGE_PAD = 100e-12                        # the pad's edges, 0-100 %


def retimer_deck(vdd, ckv, period):
    """The top's CK4 and FREF around the retimer. ckv: CKV_D's 10-90 % rise and fall (s); period: the
    DCO's at the lock code."""
    tr, tf = ckv["rise"] / 0.8, ckv["fall"] / 0.8
    return f"""
* KLU: 5 % less CPU on the first samplers' deck than the default solver, the same flips and delays
.options klu
.param dr=0 df=0 tr4=1n tf4=1.5n
vdd vdd 0 pwl(0 0 0.5n {vdd})
* CKV_D with the buffer's edges (10-90 % {ckv['rise'] * 1e12:.1f} / {ckv['fall'] * 1e12:.1f} ps, as 0-100 % ramps)
vckd ckv_d 0 pulse(0 {vdd} 0.1n {tr:.4e} {tf:.4e} {period / 2 - (tr + tf) / 2:.4e} {period:.4e})
xdiv vdd 0 ckv_d g_1 g_0 ck4 tspc_div4
xcnt vdd 0 ck4 c_2 c_1 c_0 tspc_cnt3
xret vdd 0 fref ck4 c_2 c_1 c_0 0 0 ckr ckr_cap cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 path retimer
* FREF: the pad's source, 50 ohm, fref_buf, 30 fF of wire; its rises dr after TR and df after TF
vpad pad 0 pwl(0 0 {{tr4 + dr - {EDGE_PAD / 2:g}}} 0 {{tr4 + dr + {EDGE_PAD / 2:g}}} {vdd}
+ {{tr4 + {PULSE_FALL:g}}} {vdd} {{tr4 + {PULSE_FALL + EDGE_PAD:g}}} 0
+ {{tf4 + df - {EDGE_PAD / 2:g}}} 0 {{tf4 + df + {EDGE_PAD / 2:g}}} {vdd})
rpad pad fref_a 50
xfrefbuf vdd 0 fref_a fref fref_buf
* the plan's wire loads
cw_d ckv_d 0 15f
cw_g1 g_1 0 10f
cw_g0 g_0 0 10f
cw_ck4 ck4 0 10f
cw_fref fref 0 30f
cw_c2 c_2 0 5f
cw_c1 c_1 0 5f
cw_c0 c_0 0 5f
cl_ckr ckr 0 20f
cl_cap ckr_cap 0 20f
"""


def ck4_edges(e, work, ckv, period):
    """The R sampler's CK4 rise (the first after CK_START) and the fall after it, from one run."""
    vdd = e["vdd"]
    body = retimer_deck(vdd, ckv, period) + f"""
.control
tran 2p {CK_STOP:.4e} 0 5p
meas tran tr4 when v(ck4) = {vdd / 2:g} rise=1 from={CK_START:.4e}
meas tran tf4 when v(ck4) = {vdd / 2:g} fall=1 from=tr4
echo "ck4 $&tr4 $&tf4"
.endc
"""
    text = ngspice("ck4_edges", body, work, minutes=10)
    m = re.search(r"(?m)^ck4 (\S+) (\S+)", text)
    if not m:
        raise BenchError(f"the CK4 run printed no edges; see {work}")
    tr4, tf4 = float(m.group(1)), float(m.group(2))
    if not 0 < tf4 - tr4 < 0.75 * 4 * period or tf4 + READ_AFTER > CK_STOP:
        raise BenchError(f"CK4 rises at {tr4 * 1e9:.3f} ns and falls at {tf4 * 1e9:.3f} ns; see {work}")
    return tr4, tf4


def retimer(e, work, ckv, period):
    """Both samplers' apertures on the divider's CK4 (FREF's crossing at the retimer less CK4's, at
    the flip), their regeneration time constants from the delays 1 and 10 ps before the flip, and
    the window that resolves either way (where that delay would reach the next CK4 edge)."""
    vdd = e["vdd"]
    tr4, tf4 = ck4_edges(e, work, ckv, period)
    read = tf4 + READ_AFTER
    res = {"R": (AP_R[1] - AP_R[0]) / 2 ** AP_ITER, "F": (AP_F[1] - AP_F[0]) / 2 ** AP_ITER}
    ctl = [".control", f"alterparam tr4 = {tr4:.6e}", f"alterparam tf4 = {tf4:.6e}",
           f"let lor = {AP_R[0]}", f"let hir = {AP_R[1]}", f"let lof = {AP_F[0]}", f"let hif = {AP_F[1]}",
           "let it = 0", f"while it < {AP_ITER}", "  let mr = (lor + hir) / 2", "  let mf = (lof + hif) / 2",
           "  alterparam dr = $&mr", "  alterparam df = $&mf", "  reset", f"  tran 2p {read:.5e} 0 5p",
           "  let qr = v(xret.r1)", "  let qf = v(xret.f1)",
           f"  if qr[length(qr) - 1] > {vdd / 2:g}", "    let lor = mr", "  else", "    let hir = mr", "  end",
           f"  if qf[length(qf) - 1] > {vdd / 2:g}", "    let lof = mf", "  else", "    let hif = mf", "  end",
           "  let it = it + 1", "end", "let flr = (lor + hir) / 2", "let flf = (lof + hif) / 2",
           'echo "flip R $&flr"', 'echo "flip F $&flf"']
    # the runs' delays as shell variables: a vector lives in its plot, and each tran makes a new one
    for k, d in enumerate(TAU_POINTS):
        ctl += [f"let ddr{k} = flr + ({d})", f"let ddf{k} = flf + ({d})", f'set sdr{k} = "$&ddr{k}"',
                f'set sdf{k} = "$&ddf{k}"']
    for k, d in enumerate(TAU_POINTS):
        ctl += [f"alterparam dr = $sdr{k}", f"alterparam df = $sdf{k}", "reset", f"tran 2p {read:.5e} 0 5p",
                f"meas tran qr{k} when v(xret.r1) = {vdd / 2:g} rise=1 from={tr4 - 0.1e-9:.5e}",
                f"meas tran cr{k} when v(ck4) = {vdd / 2:g} rise=1 from={tr4 - 0.2e-9:.5e}",
                f"meas tran qf{k} when v(xret.f1) = {vdd / 2:g} rise=1 from={tf4 - 0.1e-9:.5e}",
                f"meas tran cf{k} when v(ck4) = {vdd / 2:g} fall=1 from={tf4 - 0.2e-9:.5e}",
                f'echo "tau R {k} $&qr{k} $&cr{k}"', f'echo "tau F {k} $&qf{k} $&cf{k}"']
        if k == len(TAU_POINTS) - 1:
            # the crossings at the flip, from this run: FREF at the retimer moves with the pad's delay
            ctl += [f"meas tran ar when v(fref) = {vdd / 2:g} rise=1 from={tr4 - 0.4e-9:.5e}",
                    f"meas tran af when v(fref) = {vdd / 2:g} rise=1 from={tr4 + PULSE_FALL + EDGE_PAD:.5e}",
                    f"let ar = ar - ({d})", f"let af = af - ({d})",
                    'echo "cross R $&cr1 $&ar"', 'echo "cross F $&cf1 $&af"']
    ctl.append(".endc")
    text = ngspice("retimer_samplers", retimer_deck(vdd, ckv, period) + "\n".join(ctl), work, minutes=20)
    out = {}
    for which, (lo, hi) in (("R", AP_R), ("F", AP_F)):
        m = re.search(rf"(?m)^flip {which} (\S+)", text)
        c = re.search(rf"(?m)^cross {which} (\S+) (\S+)", text)
        if not m or not c:
            raise BenchError(f"the {which} sampler's search printed no result; see {work}")
        fl = float(m.group(1))
        if not lo + 2 * res[which] < fl < hi - 2 * res[which]:
            raise BenchError(f"the {which} sampler's flip lies outside the search; see {work}")
        aperture = float(c.group(2)) - float(c.group(1))
        delays = []
        for k, d in enumerate(TAU_POINTS):
            t = re.search(rf"(?m)^tau {which} {k} (\S+) (\S+)", text)
            if not t:
                raise BenchError(f"the {which} sampler's delay at {d * 1e12:+.0f} ps was not measured; see {work}")
            delays.append((abs(d), float(t.group(1)) - float(t.group(2))))
        (d1, t1), (d2, t2) = sorted(delays)
        tau = (t1 - t2) / math.log(d2 / d1)
        window = 2 * d1 * math.exp(-(4 * period - t1) / tau) if tau > 0 else 0.0
        out[which] = {"aperture": aperture, "tau": tau, "window": max(window, 0.0), "resolution": res[which]}
    out["ck4"] = (tr4, tf4)
    return out


# ---- the FREF receiver's own noise ---------------------------------------------------------------

NOISE_F_WHITE = 1e9             # the stages' current noise is taken as white from here
NOISE_BAND = (1e4, 1e8)         # its low-frequency part, which moves each stage's delay


def receiver_stages(netlist):
    """fref_buf's subcircuit as the netlist holds it: (its lines, its stage outputs in order from A,
    ending at Y). Each stage output is the drain node of the devices whose gates take the node
    before; anything but a chain of inverters fails (the estimate is made stage by stage)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(r"(?ims)^\.subckt\s+fref_buf\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\n(.*?)^\.ends", text)
    if not m:
        raise BenchError(f"the netlist {netlist} has no subcircuit fref_buf VDD VSS A Y")
    vdd, vss, a, y = (n.lower() for n in m.group(1, 2, 3, 4))
    body = [ln for ln in m.group(5).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    devs = []
    for ln in body:
        tok = ln.split()
        if tok[0][0].lower() not in "xm" or len(tok) < 6:
            raise BenchError(f"fref_buf holds a line that is not a transistor: {ln!r}")
        devs.append([n.lower() for n in tok[1:5]])
    order, node, seen = [], a, {a}
    while node != y:
        out = {d[0] for d in devs if d[1] == node}
        if len(out) != 1 or out & seen:
            raise BenchError(f"fref_buf is not a chain of inverters from {a} to {y} (node {node} drives {sorted(out)})")
        node = out.pop()
        order.append(node)
        seen.add(node)
    if {d[0] for d in devs} - set(order) or len(order) > 6:
        raise BenchError("fref_buf has drains that are not its chain's nodes")
    ports = {vdd: "VDD", vss: "VSS", a: "A", y: "Y"}
    inner = [n for n in order if n != y]
    probe = [f".subckt fref_buf_probe VDD VSS A Y {' '.join('P_' + n for n in inner)}"]
    for ln in body:
        tok = ln.split()
        nodes = [ports.get(n.lower(), "P_" + n.lower() if n.lower() in inner else n) for n in tok[1:5]]
        probe.append(" ".join([tok[0]] + nodes + tok[5:]))
    probe.append(".ends fref_buf_probe")
    return "\n".join(probe), [f"p{i}" for i in range(len(inner))] + ["fref"]


def receiver_load(vdd):
    return f"""vdd vdd 0 {vdd}
xret vdd 0 fref 0 0 0 0 0 0 ckr ckr_cap cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 path retimer
cw_fref fref 0 30f
"""


def receiver_noise(e, work):
    """The receiver's own jitter at a rising FREF edge, stage by stage (s rms). Each stage's output
    node k is charged by its devices' current, whose noise S_k the run reads in a source that holds
    the node at its bias with the input at the chain's threshold (where the node crosses mid-rail),
    so that no stage's gain at threshold multiplies the noise of the one before. From its start to
    the crossing the node charges for t_c = (VDD/2) / slew_k; white noise integrates on C_k to
    sigma_v^2 = S_k(white) t_c / (2 C_k^2), a time error sigma_v / slew_k; the low-frequency part
    (10 kHz to 100 MHz) moves the stage's delay t_c by its share of the charging current C_k slew_k.
    slew_k from a transient from the pad's 100 ps edge through 50 ohm; C_k from the holding source's
    admittance at 1 GHz. Load: the retimer and 30 fF of wire (the TDC's input is left out)."""
    vdd = e["vdd"]
    probe, nodes = receiver_stages(e["netlist"])
    work.mkdir(parents=True, exist_ok=True)
    ports = " ".join(nodes[:-1])
    free = probe + "\n" + receiver_load(vdd) + f"""
vpad pad p2 dc 0
vpul p2 0 pulse(0 {vdd} 1n {EDGE_PAD:g} {EDGE_PAD:g} 1.9n 4n)
rpad pad fref_a 50
xfb vdd 0 fref_a fref {ports} fref_buf_probe
.control
dc vpad 0 {vdd} 1m
meas dc vth when v(fref) = {vdd / 2:g} cross=1
let vt = vth
echo "vth $&vt"
alter vpad dc = $&vt
op
""" + "".join(f'let o{k} = v({n})\necho "op {k} $&o{k}"\n' for k, n in enumerate(nodes)) + f"""alter vpad dc = 0
tran 1p 2.6n 0 2p
""" + "".join(f"meas tran t{k} when v({n}) = {vdd / 2:g} cross=1 from=1n\nlet d{k} = deriv(v({n}))\n"
              f"meas tran s{k} find d{k} at=t{k}\n" f'echo "slew {k} $&s{k}"\n' for k, n in enumerate(nodes)) + \
        "* stop here: batch mode would take the control lines once more\nquit\n.endc\n"
    text = ngspice("receiver_op", free, work, minutes=10)

    def grab(tag):
        vals = {int(i): float(v) for i, v in re.findall(rf"(?m)^{tag} (\d+) (\S+)", text)}
        if sorted(vals) != list(range(len(nodes))):
            raise BenchError(f"the receiver's run printed {len(vals)} of {len(nodes)} '{tag}' values; see {work}")
        return [vals[i] for i in range(len(nodes))]

    vth = re.search(r"(?m)^vth (\S+)", text)
    if not vth:
        raise BenchError(f"the receiver's threshold was not found; see {work}")
    bias, slew = grab("op"), [abs(x) for x in grab("slew")]
    held = probe + "\n" + receiver_load(vdd) + f"""
vpad pad 0 dc {float(vth.group(1)):.6f} ac 1
rpad pad fref_a 50
xfb vdd 0 fref_a fref {ports} fref_buf_probe
* each stage's output held at its bias, its current read as a voltage (1 V per A)
""" + "".join(f"vh{k} {n} hn{k} dc 0\nvb{k} hn{k} 0 dc {b:.6f}\nhx{k} o{k} 0 vh{k} 1\n"
              for k, (n, b) in enumerate(zip(nodes, bias)))
    ctl = [".control"]
    for k in range(len(nodes)):
        # onoise_total is the rms over the sweep (V, here A): the white density from a 20 % band
        ctl += [f"noise v(o{k}) vpad dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                f"let lf{k} = onoise_total * onoise_total", f'echo "lf {k} $&lf{k}"', "destroy all",
                f"noise v(o{k}) vpad lin 3 {0.9 * NOISE_F_WHITE:g} {1.1 * NOISE_F_WHITE:g}",
                f"let sw{k} = onoise_total * onoise_total / {0.2 * NOISE_F_WHITE:g}", f'echo "sw {k} $&sw{k}"',
                "destroy all"]
    ctl += ["alter vpad acmag = 0"]
    for k in range(len(nodes)):
        ctl += [f"alter vb{k} acmag = 1", f"ac lin 1 {NOISE_F_WHITE:g} {NOISE_F_WHITE:g}",
                f"let cc{k} = abs(imag(i(vb{k}))) / (2 * pi * {NOISE_F_WHITE:g})", f'echo "cap {k} $&cc{k}"',
                f"alter vb{k} acmag = 0", "destroy all"]
    ctl += ["quit", ".endc"]
    text = ngspice("receiver_noise", held + "\n".join(ctl), work, minutes=10)
    lf, sw, cap = grab("lf"), grab("sw"), grab("cap")
    parts = []
    for k in range(len(nodes)):
        if not (sw[k] > 0 and cap[k] > 0 and slew[k] > 0 and lf[k] >= 0):
            raise BenchError(f"the receiver's stage {k} gave S {sw[k]}, C {cap[k]}, slew {slew[k]}; see {work}")
        t_c = vdd / 2 / slew[k]
        white = sw[k] * t_c / (2 * cap[k] ** 2) / slew[k] ** 2
        low = t_c ** 2 * lf[k] / (cap[k] * slew[k]) ** 2
        parts.append({"node": nodes[k], "white_s": math.sqrt(white), "low_s": math.sqrt(low),
                      "cap_f": cap[k], "slew": slew[k], "s_white": sw[k]})
    total = math.sqrt(sum(q["white_s"] ** 2 + q["low_s"] ** 2 for q in parts))
    return {"jitter": total, "stages": parts}


# ---- the logic's own learning -------------------------------------------------------------------

def line_46(edges):
    """The 46 stages' instants (ps) from the line run's 45 (stages 0 to 44): stage 45 one step of
    its own kind (stage 43's, the same polarity) past stage 44."""
    if len(edges) != 45:
        raise BenchError(f"the line run gave {len(edges)} stage instants, not 45")
    ps = [x * 1e12 for x in edges]
    return ps + [ps[44] + ps[43] - ps[42]]


def learning(e, work, dco, td, rt):
    """ilitrace_logic's learning from RST_N to lock in Icarus (benches/logic.py learn) around the
    behavioural loop built from this bench's runs at the corner: the tank (the coil's 1 nH, each
    bank's capacitance from the coarse and mid LSB runs as binary weights, the fine unit from the
    lock band's two runs, C0 such that the lock code (FI 64) has the measured frequency), the TDC's
    stage instants (the line run, so that the logic learns its period on the line's own steps, not
    on an even line), the retimer samplers' instant and window (their runs). The clock path's
    delays, the state's window and the TDC front's offsets are benches/logic/model.toml's at the
    corner (the plan's figures from the settle and tdc benches): the logic learns them itself and
    they move neither its TDC period (the mean over both transitions' polarities) nor K_DCO (counted
    in whole CKV edges), only whether its decode counts right, which the run checks."""
    import tomllib
    import dco_lib
    import logic
    try:
        plan = tomllib.loads((ROOT / "benches/logic/model.toml").read_text())[e["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"benches/logic/model.toml has no [{e['corner']}] table: {error}") from None
    co, mi = dco["co"], dco["mi"]
    cco = [dco["c_co"] * 2 ** i for i in range(4)]
    cmi = [dco["c_mi"] * 2 ** i for i in range(6)]
    c0 = dco["c_lock"] - sum(cco[i] for i in range(4) if co >> i & 1) - \
        sum(cmi[i] for i in range(6) if mi >> i & 1) - 64 * dco["c_fine"]
    v = dict(plan)
    v.update({"fref_ps": 1e12 / model.F_REF, "l_coil_h": dco_lib.L_DIFF, "c0_f": c0, "cco_f": cco, "cmi_f": cmi,
              "cfi_f": dco["c_fine"], "tdc_step_ps": td["step"] * 1e12, "tdc_inst_ps": line_46(td["edges"]),
              "ret_aperture_ps": rt["R"]["aperture"] * 1e12,
              "ret_window_ps": max(rt["R"]["window"], rt["F"]["window"]) * 1e12})
    f = logic.learn(v, work)
    f["reset_error_hz"] = dco_lib.freq_of_c(c0 + sum(cco[i] for i in range(4) if RESET[0] >> i & 1) +
                                            sum(cmi[i] for i in range(6) if RESET[1] >> i & 1) +
                                            64 * dco["c_fine"]) - dco_lib.freq_of_c(dco["c_reset"])
    return f


def loop_figures(p, rtl=model.RTL):
    """Bandwidth (Hz) and peaking (dB) of the tracking gear with the logic's gains as rtl holds them."""
    return model.bandwidth_peaking(p, model.read_rtl(rtl)["gears"]["tracking"])


# ---- the bench ---------------------------------------------------------------------------------

def run(e):
    work = e["dir"]
    clock = {}
    start = time.time()
    dco = dco_gains(e, work / "dco")
    clock["dco_s"] = time.time() - start
    t = time.time()
    pn = phase_noise(e, work / "pn", dco)
    clock["pn_s"] = time.time() - t
    t = time.time()
    td = tdc(e, work / "tdc")
    clock["tdc_s"] = time.time() - t
    t = time.time()
    rt = retimer(e, work / "retimer", {"rise": pn["ckv_rise"], "fall": pn["ckv_fall"]}, 1 / dco["f64"])
    clock["retimer_s"] = time.time() - t
    t = time.time()
    rx = receiver_noise(e, work / "receiver")
    clock["receiver_s"] = time.time() - t
    t = time.time()
    lg = learning(e, work / "learn", dco, td, rt)
    clock["learn_s"] = time.time() - t

    # the logic's learned K_DCO (as its gains take it: f_ref / scale_q12) and TDC gain, and its
    # latency, against the corner's transistor gains (R35)
    p = model.Params(k_fine_hz=dco["k_fine"], tdc_step_s=td["step"], dco_white_1mhz=pn["white"],
                     dco_flicker_1mhz=pn["flicker"], offset_hz=dco["offset"], tdc_edges_s=td["edges"],
                     k_fine_logic_hz=4096 * model.F_REF / lg["scale_q12"], tdc_gain_logic=lg["g_q16"] / 65536,
                     latency=lg["latency"], fref_jitter_s=rx["jitter"],
                     aperture_r_s=rt["R"]["aperture"], aperture_f_s=rt["F"]["aperture"],
                     aperture_logic_r_s=rt["R"]["aperture"], aperture_logic_f_s=rt["F"]["aperture"],
                     meta_window_s=max(rt["R"]["window"], rt["F"]["window"])).checked()
    (work / "model_params.json").write_text(json.dumps(p.__dict__, indent=1))
    t = time.time()
    bw, pk = loop_figures(p)
    by_source = model.jitter_by_source(p)
    runs, spread = {}, {}
    for mode in ("dual", "fallback"):
        theta, scores = model.worst_phase(p, mode)
        runs[mode] = (theta, model.simulate(p, mode, theta, n=1 << 17, seed=1))
        tag = "" if mode == "dual" else "_fallback"
        spread[f"phase_rms_min{tag}_ps"] = min(scores) * p.t_v * 1e12
        spread[f"phase_rms_median{tag}_ps"] = float(np.median(scores)) * p.t_v * 1e12
    clock["model_s"] = time.time() - t
    # the line's reach: the steps from its start to one CKV period (its stage instants, interpolated);
    # the decode reads a transition that far in at reach / P periods, so reach - P is its error in
    # LSB where it wraps
    reach = float(np.interp(p.t_v, td["edges"], np.arange(len(td["edges"]))))
    figures = {
        "jitter_ps": model.run_jitter_ps(p, runs["dual"][1]),
        "spur_dbc": model.spur_dbc(p, runs["dual"][1])[0],
        "bandwidth_mhz": bw / 1e6,
        "peaking_db": pk,
        "jitter_fallback_ps": model.run_jitter_ps(p, runs["fallback"][1]),
        "spur_fallback_dbc": model.spur_dbc(p, runs["fallback"][1])[0],
        "dco_pn_1mhz_dbc": 10 * math.log10(pn["white"] + pn["flicker"]),
    }
    # the loop with the logic's reset values in place of its learned TDC gain and K_DCO (R18)
    fixed = dataclasses.replace(p, tdc_gain_logic=model.LOGIC["tdc_gain_reset"],
                                k_fine_logic_hz=model.LOGIC["k_fine_reset_hz"])
    try:
        bw_fixed, pk_fixed = model.bandwidth_peaking(fixed)
        figures["bandwidth_fixed_mhz"], figures["peaking_fixed_db"] = bw_fixed / 1e6, pk_fixed
    except model.ParameterError as error:
        print(f"# with the logic's fixed constants: {error}")
    # the same loop on a line of uniform steps: what the line's own DNL does (R39)
    uni = dataclasses.replace(p, tdc_edges_s=[])
    th_u, _ = model.worst_phase(uni, "dual")
    ru = model.simulate(uni, "dual", th_u, n=1 << 17, seed=1)
    figures["jitter_uniform_tdc_ps"], figures["spur_uniform_tdc_dbc"] = \
        model.run_jitter_ps(uni, ru), model.spur_dbc(uni, ru)[0]
    for name, v in by_source.items():
        figures[f"jitter_{name}_ps"] = v
    figures.update(spread)
    figures["jitter_linear_ps"] = math.sqrt(sum(v ** 2 for v in by_source.values()))
    r0 = model.simulate(p, "dual", runs["dual"][0], n=1 << 17, seed=1, retimer=False)
    figures["jitter_retimer_ps"] = math.sqrt(max(figures["jitter_ps"] ** 2 - model.run_jitter_ps(p, r0) ** 2, 0))
    figures["jitter_retimer_fallback_ps"] = math.sqrt(max(figures["jitter_fallback_ps"] ** 2
                                                          - model.run_jitter_ps(p, r0) ** 2, 0))
    for mode in ("dual", "fallback"):
        th, r = runs[mode]
        tag = "" if mode == "dual" else "_fallback"
        figures[f"lock_phase{tag}_ck4"] = th
        figures[f"glitches{tag}"] = r.glitches
        figures[f"count_errors{tag}"] = r.count_errors
    figures.update({
        "k_fine_khz": dco["k_fine"] / 1e3, "coarse_step_mhz": dco["coarse_step"] / 1e6,
        "mid_step_mhz": dco["mid_step"] / 1e6, "dco_offset_mhz": dco["offset"] / 1e6,
        "lock_coarse": dco["co"], "lock_mid": dco["mi"],
        "dco_white_1mhz_dbc": 10 * math.log10(pn["white"]),
        "dco_flicker_1mhz_dbc": 10 * math.log10(max(pn["flicker"], 1e-30)),
        "isf_gamma_rms": pn["gamma_rms"], "isf_gamma_dc": pn["gamma_dc"], "dco_vpeak_v": pn["v_peak"],
        "tdc_step_ps": td["step"] * 1e12, "tdc_gain_q16": p.tdc_gain() * 65536,
        "retimer_aperture_r_ps": rt["R"]["aperture"] * 1e12, "retimer_aperture_f_ps": rt["F"]["aperture"] * 1e12,
        "retimer_tau_r_ps": rt["R"]["tau"] * 1e12, "retimer_tau_f_ps": rt["F"]["tau"] * 1e12,
        "loop_gain": p.loop_gain(),
        "loop_gain_kdco": p.k_fine_hz / p.k_logic(), "loop_gain_tdc": p.tdc_gain() / (p.tdc_step_s / p.t_v),
        "learned_kdco_khz": p.k_logic() / 1e3, "learned_khat_khz": lg["khat"] * model.F_REF / 2 ** 24 / 1e3,
        "learned_tdc_period_steps": lg["p_q8"] / 256, "tdc_period_steps": p.t_v / p.tdc_step_s,
        "tdc_reach_steps": reach, "tdc_wrap_error_lsb": reach - lg["p_q8"] / 256,
        "learned_rf_q10": lg["rf_q10"],
        "learned_mid_step_lsb": lg["mstep_q8"] / 256, "learn_loop_mid_step_lsb": lg["loop_mid_hz"] / lg["loop_fine_hz"],
        "learned_coarse": lg["co"], "learned_mid": lg["mi"], "learned_fine": lg["fi"],
        "learn_lock_time_us": lg["lock_time_us"], "learn_loop_fine_khz": lg["loop_fine_hz"] / 1e3,
        "learn_reset_error_mhz": lg["reset_error_hz"] / 1e6,
        "latency": p.latency, "latency_cycles": lg["latency_cycles"],
        "tdc_dnl_max_lsb": td["dnl_max"], "tdc_inl_max_lsb": td["inl_max"],
        "fref_jitter_ps": rx["jitter"] * 1e12,
        "ckv_d_rise_ps": pn["ckv_rise"] * 1e12, "ckv_d_fall_ps": pn["ckv_fall"] * 1e12,
        "ck4_rise_ns": rt["ck4"][0] * 1e9,
        "dither_offset_lsb": model.DITHER.offset, "dither_width_lsb": model.DITHER.white,
    })
    clock["total_s"] = time.time() - start
    for k, v in clock.items():
        print(f"# time {k} {v:.0f}")
    for q in rx["stages"]:
        print(f"# receiver node {q['node']}: white {q['white_s'] * 1e15:.1f} fs, low-frequency {q['low_s'] * 1e15:.1f} fs "
              f"(C {q['cap_f'] * 1e15:.1f} fF, slew {q['slew'] / 1e9:.1f} V/ns, S {q['s_white']:.3e} A^2/Hz)")
    print("# not modelled: supply ripple, the fine bank's DNL, the TDC samplers' own offsets in its DNL")
    common.report(figures)
    plot = os.environ.get("ILITRACE_PLOT")
    if plot:
        write_plot(p, plot, e["corner"])


def write_plot(p, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = model.offsets(600)
    psd = model.source_psds(p, f)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, s in psd.items():
        ax.semilogx(f, np.where(s > 0, model.dbc_hz(s), np.nan), label=name.replace("_", " "))
    ax.semilogx(f, model.dbc_hz(sum(psd.values())), "k", lw=1.5, label="total")
    ax.semilogx(f, model.dbc_hz(model.dco_free_psd(p, f)), "k:", lw=1, label="DCO free-running")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -70)
    ax.set_title(f"ilitrace phase noise by source, linear model (model bench, {corner})", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    common.main(run)
