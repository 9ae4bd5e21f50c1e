"""Synthetic loop runs for the step's comparison (benches/loop_lib.py step_agreement): the logic's log
(loop_log.txt, in the form benches/cosim/loop_top.v writes it) and the tank's rising zero crossings.

The loop is run here from its equations, one run from the loop's closing with the step inside it
(loop_lib builds the model's response as the sum of two step_response runs): phi_E at FREF edge k is
(phi_c + step [k >= step edge] - x_k) x the TDC gain ratio; the filter's fine-code change answering
edge k is -((G_P + G_I) phi_k + I_(k-1)), I_k = I_(k-1) + G_I phi_k, unrounded; the DCO's phase x
(UI) moves by f_off / f_ref a cycle and by the fine step times the codes that act over the cycle, the
code answering edge k from LATENCY reference periods after it. The CKR line of edge j comes LAG after
FREF edge j's mid-swing crossing, so the latency is 5 + LAG / T_REF less the step's 62.5 ps where
edge k + 5 is stepped and edge k is not, averaged over the edges the bench averages. The loop closes
at CKR edge 7 (seq_state 4, gear wide): the filter's first edge is 4. The log's fine code is the
lock state's FI0 plus the run's code change, rounded, F2 lines after the edge it answers (as the
logic's pipeline puts it). The tank's crossings follow the run's x, or a tank at 4.0 GHz + F_OFF
throughout."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))
import loop_lib  # noqa: E402

HERE = Path(__file__).resolve().parent
LAG = 2.05e-9                # CKR behind FREF (the CI run at typ: 1.6-2.1 ns)
F_OFF = -4.3e6               # the tank's start frequency less 4.0 GHz (the CI run at typ: -4.31 MHz)
PHI_C = 0.0918               # phi_E at the closing edge (94 / 1024, the CI run at typ)
K_C = 4                      # the first edge the filter takes: seq_state 4 from CKR edge 7
CLOSE_LINE = K_C + loop_lib.D2
FI0 = 71                     # the lock state's fine code
COLUMNS = ("t_ps co mi fi_cnt n_fref eps_q10 rv_q10 phr_q10 phe_q10 rr_q10 tdc_hit pd_path sel_fall "
           "seq_state gear lock glitch_cnt integ")


def inputs():
    raw = json.loads((HERE / "inputs.json").read_text())
    return raw["settle_state"], raw["lock_state"]


def edges():
    return loop_lib.fref_edges() + loop_lib.EDGE / 2


def latency():
    e = edges()
    f2 = loop_lib.F2
    return float(np.mean([(e[k + f2] + LAG - e[k]) / loop_lib.T_REF
                          for k in range(K_C, loop_lib.LAST_EDGE - f2 + 1)]))


def run(inp, step_ui=loop_lib.STEP_UI, step_edge=loop_lib.STEP_EDGE, phi_c=PHI_C, f_off=F_OFF,
        loop=True, gain=1.0, extra_latency=0, dfi_out=None):
    """phi_E (UI) by FREF edge K_C ... STEP_LAST, and the DCO's phase x (UI, against 4.0 GHz, 0 at
    K_C) by FREF edge 0 ... STEP_LAST + 1, of the loop run from its equations (loop False: the fine
    code never moves, the DCO runs free; gain: the DCO's answer to the fine code that many times the
    model's; extra_latency: that many more reference cycles before a code reaches the DCO). dfi_out,
    a dict, receives the fine code's change answering each edge (unrounded)."""
    f_ref = 1 / loop_lib.T_REF
    kv = gain * inp["k_fine_hz"] / f_ref if loop else 0.0
    gp, gi, ratio = inp["g_p"], inp["g_i"], inp["tdc_ratio"]
    lat = latency() + extra_latency
    n = math.floor(lat)
    fr = lat - n
    xs = {k: f_off / f_ref * (k - K_C) for k in range(K_C + 1)}
    x, integ, dfi, phi = 0.0, 0.0, {}, {}
    for k in range(K_C, loop_lib.STEP_LAST + 1):
        p = (phi_c / ratio + (step_ui if k >= step_edge else 0.0) - x) * ratio
        phi[k] = p
        dfi[k] = -((gp + gi) * p + integ)
        integ += gi * p
        x += f_off / f_ref - kv * ((1 - fr) * dfi.get(k - n, 0.0) + fr * dfi.get(k - n - 1, 0.0))
        xs[k + 1] = x
    if dfi_out is not None:
        dfi_out.update(dfi)
    return phi, xs


def respond(inp, **kw):
    """phi_E (UI) by FREF edge of the loop run from its equations (run's keywords)."""
    return run(inp, **kw)[0]


def log_text(phi, last_line=None, seq_state=4, gear=1, bad_line=None, dfi=None, fi_lag=loop_lib.F2,
             fi0=FI0, fi_at=None):
    """The log of a run whose phi_E (UI) by FREF edge is phi: phe_q10 = round(1024 phi) on the CKR
    line of edge k + D2, the loop closed (seq_state, gear) from CLOSE_LINE on; the fine code fi0 +
    round(dfi_k) on the line of edge k + fi_lag (fi0 where dfi is not given or has no entry);
    bad_line: that line's phe_q10 written as x (the logic's unknown); fi_at: {line: fine code}
    written in place of the run's."""
    e = edges()
    last = loop_lib.LAST_EDGE if last_line is None else last_line
    out = ["# " + COLUMNS]
    for j in range(last + 1):
        d2 = j - loop_lib.D2
        phe = str(int(round(1024 * phi[d2]))) if d2 in phi else "0"
        if j == bad_line:
            phe = "x"
        state = seq_state if j >= CLOSE_LINE else 3
        fi = fi0 + int(round(dfi[j - fi_lag])) if dfi and (j - fi_lag) in dfi else fi0
        if fi_at and j in fi_at:
            fi = fi_at[j]
        out.append(f"{(e[j] + LAG) * 1e12:.1f} 7 33 {fi} 30 400 31000 {phe} {phe} 31000 1 0 0 "
                   f"{state} {gear} 0 0 0")
    return "\n".join(out) + "\n"


def tank_crossings(xs=None, f_off=F_OFF):
    """Rising zero crossings (s) of the tank: its phase 32 k + x_k UI at the unstepped FREF grid
    (edge k's time were FREF not stepped), linear between (xs: run's x by edge); without xs, a tank
    at 4.0 GHz + f_off throughout."""
    if xs is None:
        f = loop_lib.F_TARGET + f_off
        return 0.1e-9 + np.arange(int(loop_lib.T_STOP * f)) / f
    ks = sorted(xs)
    grid = loop_lib.T_FREF0 + loop_lib.EDGE / 2 + np.array(ks) * loop_lib.T_REF
    ph = 0.3 + 32 * np.array(ks) + np.array([xs[k] for k in ks])
    return np.interp(np.arange(math.ceil(ph[0]), math.floor(ph[-1]) + 1), ph, grid)


def model_run(inp, gain=1.0, extra_latency=0, dfi_out=None):
    """As run, from model/ilitrace_model.py step_response itself (unrounded): its answer from the
    loop's closing (phi_c, f_off) and its answer to the step from STEP_EDGE, added (linear), with
    the DCO's gain `gain` times the model's and `extra_latency` more reference cycles."""
    sys.path.insert(0, str(ROOT / "model"))
    import ilitrace_model
    kw = dict(k_fine_hz=gain * inp["k_fine_hz"], k_fine_logic_hz=inp["k_logic_hz"],
              tdc_gain_ratio=inp["tdc_ratio"], latency=latency() + extra_latency,
              gear=(inp["alpha"], inp["rho"]), f_ref=1 / loop_lib.T_REF, quantise=False)
    s, last = loop_lib.STEP_EDGE, loop_lib.STEP_LAST
    a = ilitrace_model.step_response(cycles=last + 2 - K_C, step_ui=0.0, phi0_ui=PHI_C / inp["tdc_ratio"],
                                     offset_hz=F_OFF, **kw)
    b = ilitrace_model.step_response(cycles=last + 2 - s, step_ui=loop_lib.STEP_UI, **kw)
    out = {}
    for name in ("phi_e", "dfi", "x"):
        v = np.array(a[name], dtype=float)
        v[s - K_C:] += b[name]
        out[name] = {K_C + i: float(x) for i, x in enumerate(v)}
    xs = {k: F_OFF * loop_lib.T_REF * (k - K_C) for k in range(K_C)}
    xs.update(out["x"])
    if dfi_out is not None:
        dfi_out.update({k: v for k, v in out["dfi"].items() if k <= last})
    return {k: v for k, v in out["phi_e"].items() if k <= last}, xs
