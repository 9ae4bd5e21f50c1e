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
- TDC: one conversion of the tdc bench's line deck, stopped at 7.2 ns once FREF has passed stage
  44: the FREF line's delay over 44 stages less the CKV/2 line's. The samplers' own decision offsets, which the tdc bench measures, are left out, and
  so is the DNL: the model's quantiser has a uniform step.
- Retimer: the retimer cell on a CK4 with the divider's slow edges (about 170 ps, 10-90 %) from
  500 ohm, FREF from 50 ohm with 100 ps edges. For the R and the F sampler the
  FREF delay after the CK4 edge is bisected (7 runs) until the sampler flips (its aperture), and the
  sampler's delay with FREF 1 and 10 ps before the flip gives its regeneration time constant; the
  window that resolves either way is where that delay would reach the next CK4 edge. The crossings
  that place the flip against the CK4 edge come from the run 1 ps before it (9 runs a sampler).
The model (model/ilitrace_model.py) then gives the figures, with the logic's learned values (TDC
gain, K_DCO, the samplers' instants) taken as the measured ones, and the logic's TDC quantisation of
theta left as the misalignment that remains. The reference is the logic's: R_R loaded from R_V in
ALIGN (the centre of the TDC bin read then), and phi_E carries il_dither's reset offset and dither. Not modelled: the FREF receiver (not built), supply
ripple (no bench gives its edge delay yet), the fine bank's DNL, the TDC samplers that do not
regenerate.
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
LOGIC_TDC_GAIN = 47 / 1024    # ilitrace_logic's reset values of the TDC gain and K_fine (typical)
LOGIC_K_FINE = 87.5e3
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
    return {"co": co, "mi": mi, "k_fine": k_fine, "offset": f64 - F_LOCK, "f64": f64,
            "coarse_step": f[1] - f[0], "mid_step": f[2] - f[0]}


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
                   "save vp vn", f"tran {KICK_STEP:.1e} {stop:.4e} {KICK_START - 4e-9:.4e} {KICK_STEP:.1e}",
                   "wrdata kicks.dat v(vp) v(vn)", "echo kicks = done", ".endc"])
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
    return x[order], s[order], {"t": tb, "vp": np.interp(tb, t, vp), "vn": np.interp(tb, t, vn)}, T, v_peak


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
    x, s, bias, T, pk = isf(e, work, code, f0, c_tank)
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
            "s_white_rms": float(np.sqrt(np.mean(s_white)))}


# ---- TDC ---------------------------------------------------------------------------------------

def vernier_step(w, vdd, where, last=44):
    """The FREF line's delay from stage 0 to `last` less the CKV/2 line's (each CKV/2 edge near FREF
    at stage `last` traced back, stage by stage, to stage 0), over `last` stages. w: the line deck's
    waveforms (time, fref, f_i, c_i, with or without the xtdc. prefix)."""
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
    tf = [tdc_lib.first(t, v(f"f_{i}"), half, i % 2 == 0, fref[0] - 50e-12, f"FREF at stage {i}")
          for i in (0, last)]
    if t[-1] < tf[1] + 0.5e-9:
        raise BenchError(f"the TDC run ends {(t[-1] - tf[1]) * 1e12:.0f} ps after FREF reached stage {last}, "
                         f"inside the 0.5 ns the CKV/2 edges are taken from (TDC_STOP); see {where}")
    edges = {i: tdc_lib.crossings(t, v(f"c_{i}"), half) for i in range(last + 1)}
    near = edges[last][np.abs(edges[last] - tf[1]) < 0.5e-9]
    if not len(near):
        raise BenchError(f"no CKV/2 edge at stage {last} near FREF; see {where}")
    delays = []
    for edge in near:
        at = edge
        for k in range(last - 1, -1, -1):
            before = edges[k][edges[k] < at]
            if not len(before):
                raise BenchError(f"a CKV/2 edge at stage {k + 1} has none before it at stage {k}; see {where}")
            at = before[-1]
        delays.append(edge - at)
    step = ((tf[1] - tf[0]) - float(np.mean(delays))) / last
    if not 3e-12 < step < 40e-12:
        raise BenchError(f"a vernier step of {step * 1e12:.1f} ps; see {where}")
    return step


def tdc(e, work):
    """The vernier step from one conversion of the 46-stage line in the tdc bench's deck: the FREF
    line's delay from stage 0 to 44 less the CKV/2 line's, over 44 stages. Even stage to even stage,
    so the two sampler types' decision offsets (which the tdc bench measures) drop out."""
    import tdc_lib
    text = Path(e["netlist"]).read_text().lower()
    missing = [c for c in tdc_lib.CELLS if f".subckt {c} " not in text]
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
    ngspice("tdc_line", deck, work, extra_includes=[ROOT / "spice/tdc.spice"], minutes=20)
    step = vernier_step(tdc_lib.load(work / "tdc.dat"), e["vdd"], work)
    return {"step": step, "edges": []}


TDC_STOP = 7.2e-9             # the line run's end: FREF reaches stage 44 by 6.5 ns at slow (CI run of
                              # 926402b), and the CKV/2 edges within 0.5 ns of it are all in; the
                              # steps of that run cut here are the same to the last digit at all corners


# ---- retimer samplers ----------------------------------------------------------------------------

T4 = 1e-9
CK_EDGE = 210e-12                        # 0-100 %: about 170 ps 10-90 % at CK4, as the divider drives it
EDGE_F, EDGE_R = 0.7e-9, 1.2e-9          # the CK4 fall and rise under test (CK4 first rises at 0.2 ns)
READ_F, READ_R = 1.1e-9, 1.6e-9
AP_LO, AP_HI, AP_ITER = -60e-12, 160e-12, 7
TAU_POINTS = (-10e-12, -1e-12)            # FREF this much before the flip: the sampler's delay


def retimer_deck(vdd):
    return f"""
* KLU: 5 % less CPU on this deck than the default solver, the same flips and delays
.options klu
.param dly=0 tedge={EDGE_R}
vdd vdd 0 {vdd}
vz zero 0 0
* CK4 as the divider's output inverter drives the counter, the retimer and the wire: 210 ps ramps
* through 500 ohm into 10 fF; it rises at 0.2 ns, falls at {EDGE_F * 1e9:g} ns and rises again at
* {EDGE_R * 1e9:g} ns
vck cks 0 pulse(0 {vdd} {0.2e-9 - CK_EDGE / 2:.4e} {CK_EDGE:.4e} {CK_EDGE:.4e} {T4 / 2 - CK_EDGE:.4e} {T4:.4e})
rck cks ck4 500
cck ck4 0 10f
* FREF from 50 ohm with 100 ps edges, 30 fF of wire, dly after the edge under test
vf frs 0 pwl(0 0 {{tedge + dly - 50p}} 0 {{tedge + dly + 50p}} {vdd})
rf frs fref 50
cf fref 0 30f
xret vdd 0 fref ck4 zero zero zero zero zero ckr ckr_cap cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 path retimer
cl_ckr ckr 0 20f
cl_cap ckr_cap 0 20f
"""


def retimer_control(which, edge, read):
    node = "xret.r1" if which == "R" else "xret.f1"
    lines = [f"alterparam tedge = {edge:.4e}",
             f"let lo = {AP_LO}", f"let hi = {AP_HI}", "let it = 0",
             f"while it < {AP_ITER}", "  let mid = (lo + hi) / 2", "  alterparam dly = $&mid", "  reset",
             f"  tran 2p {read:.4e} 0 2p", f"  let qq = v({node})", "  let qv = qq[length(qq) - 1]",
             "  if qv > vdd / 2", "    let lo = mid", "  else", "    let hi = mid", "  end",
             "  let it = it + 1", "end", "let fl = (lo + hi) / 2", f'echo "flip {which} $&fl"']
    for k, d in enumerate(TAU_POINTS):
        lines += [f"let dd = fl + ({d})", "alterparam dly = $&dd", "reset", f"tran 2p {read:.4e} 0 2p",
                  f"meas tran tq{k} when v({node}) = {{vdd / 2}} rise=1 from={edge - 0.1e-9:.4e}",
                  f"meas tran tc{k} when v(ck4) = {{vdd / 2}} {'rise' if which == 'R' else 'fall'}=1 from={edge - 0.2e-9:.4e}",
                  f'echo "tau {which} {k} $&tq{k} $&tc{k}"']
        if k == len(TAU_POINTS) - 1:
            # the crossings at the aperture, from this run: FREF's source is the flip's ramp moved
            # by d, and the line before the sampler is the same, so its crossing moves by d too
            lines += ["meas tran af when v(fref) = {vdd / 2} rise=1", f"let af = af - ({d})",
                      f'echo "cross {which} $&tc{k} $&af"']
    return lines


def retimer(e, work):
    vdd = e["vdd"]
    ctl = [".control", "let lo = 0", "let hi = 0", "let mid = 0", "let it = 0", "let fl = 0", "let dd = 0",
           f"let vdd = {vdd}"]
    ctl += retimer_control("F", EDGE_F, READ_F) + retimer_control("R", EDGE_R, READ_R) + [".endc"]
    body = retimer_deck(vdd) + "\n".join(ctl).replace("{vdd / 2}", f"{vdd / 2:g}")
    text = ngspice("retimer_samplers", body, work, minutes=20)
    res = (AP_HI - AP_LO) / 2 ** AP_ITER
    out = {}
    for which in ("R", "F"):
        m = re.search(rf"(?m)^flip {which} (\S+)", text)
        c = re.search(rf"(?m)^cross {which} (\S+) (\S+)", text)
        if not m or not c:
            raise BenchError(f"the {which} sampler's search printed no result; see {work}")
        fl = float(m.group(1))
        if not AP_LO + 2 * res < fl < AP_HI - 2 * res:
            raise BenchError(f"the {which} sampler's flip lies outside the search; see {work}")
        aperture = float(c.group(2)) - float(c.group(1))
        delays = []
        for k, d in enumerate(TAU_POINTS):
            t = re.search(rf"(?m)^tau {which} {k} (\S+) (\S+)", text)
            if not t:
                raise BenchError(f"the {which} sampler's delay at {d * 1e12:+.0f} ps was not measured; see {work}")
            delays.append((abs(d), float(t.group(1)) - float(t.group(2))))
        # the regeneration time constant from the delays 1 and 10 ps before the flip
        (d1, t1), (d2, t2) = sorted(delays)
        tau = (t1 - t2) / math.log(d2 / d1)
        window = 2 * d1 * math.exp(-(T4 - t1) / tau) if tau > 0 else 0.0
        out[which] = {"aperture": aperture, "tau": tau, "window": max(window, 0.0), "resolution": res}
    return out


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
    rt = retimer(e, work / "retimer")
    clock["retimer_s"] = time.time() - t

    p = model.Params(k_fine_hz=dco["k_fine"], tdc_step_s=td["step"], dco_white_1mhz=pn["white"],
                     dco_flicker_1mhz=pn["flicker"], offset_hz=dco["offset"], tdc_edges_s=td["edges"],
                     aperture_r_s=rt["R"]["aperture"], aperture_f_s=rt["F"]["aperture"],
                     aperture_logic_r_s=rt["R"]["aperture"], aperture_logic_f_s=rt["F"]["aperture"],
                     meta_window_s=max(rt["R"]["window"], rt["F"]["window"])).checked()
    (work / "model_params.json").write_text(json.dumps(p.__dict__, indent=1))
    t = time.time()
    bw, pk = model.bandwidth_peaking(p)
    by_source = model.jitter_by_source(p)
    runs, spread = {}, {}
    for mode in ("dual", "fallback"):
        theta, scores = model.worst_phase(p, mode)
        runs[mode] = (theta, model.simulate(p, mode, theta, n=1 << 17, seed=1))
        tag = "" if mode == "dual" else "_fallback"
        spread[f"phase_rms_min{tag}_ps"] = min(scores) * p.t_v * 1e12
        spread[f"phase_rms_median{tag}_ps"] = float(np.median(scores)) * p.t_v * 1e12
    clock["model_s"] = time.time() - t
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
    fixed = dataclasses.replace(p, tdc_gain_logic=LOGIC_TDC_GAIN, k_fine_logic_hz=LOGIC_K_FINE)
    try:
        bw_fixed, pk_fixed = model.bandwidth_peaking(fixed)
        figures["bandwidth_fixed_mhz"], figures["peaking_fixed_db"] = bw_fixed / 1e6, pk_fixed
    except model.ParameterError as error:
        print(f"# with the logic's fixed constants: {error}")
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
        "dither_offset_lsb": model.DITHER.offset, "dither_width_lsb": model.DITHER.white,
    })
    clock["total_s"] = time.time() - start
    for k, v in clock.items():
        print(f"# time {k} {v:.0f}")
    print("# not modelled: the FREF receiver (not built), supply ripple, the fine bank's DNL")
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
