"""ilitrace's loop benches, the model's side: `python3 benches/pll.py settle` (then `loop`, `model`).

settle: at the corner that signoff gives, fit the behavioural blocks on transistors, then close the
loop on them with the real logic from reset (RST_N alone, no register write) and print, as signoff
reads them under the bench's name (settle.locked, settle.lock_time_us):

    locked          1 when LOCK rose and held for N_AFTER reference cycles (5.1 us) before the stop time
    lock_time_us    time of LOCK's last rising edge from the start, RST_N released at 20 ns
                    (printed only when locked)
    decode_errors   the decode's count errors with the loop closed (WIDE or TRACK), against CKV_T's own
                    edges (row settle_decode, max 0); search_count_errors, those before (reported)
    phase_rms_ui, phase_peak_ui   the phase error phi_E (phe_q10) over the N_AFTER cycles of held
                    lock, rms and largest magnitude, in CKV cycles (reported; printed only when locked)

The fits, in the run's own folder (fits/dco and fits/tdc at once, then fits/clk on the DCO fit's
swing), each simulated at the corner and each only what the behavioural blocks take; no other
bench's result is read:
- the DCO (benches/dco_lib.py `frequencies`, one session of six 7 ns runs): the tank model of
  behav/dco.va, f = 1 / (2 pi sqrt(L C)), C = c0 + coarse bits + mid bits + fine count x unit, with
  L = 1 nH. Six code points: the reset codes; each bank's MSB switched out (coarse, mid: its own
  weight); the lower coarse and mid bits all switched in (their sum, shared in binary steps, the
  banks being binary copies of one unit); the fine bank empty (the unit). The model meets all six
  exactly (the residual printed is only a check of the arithmetic): the binary split of the lower
  bits is the one assumption, from the banks' construction (doc/failures.md, "DCO: mid bank not
  binary");
- the clock path (benches/clk_lib.py `delays`, one run, driven by the tank's swing at the end of the
  DCO fit's run nearest 4.0 GHz, dco_lib.swings on the real buffer: tank_swing): the buffer's CKV_D and CKV_T, the Johnson
  divider's g0, g1 and CK4 after CKV_D, and the counter after CK4; a path that miscounts on
  transistors fails the bench (the behavioural blocks would be fitted to a broken divider);
- the TDC (benches/tdc_lib.py `step`: its samplers' aperture and the line, four conversions where
  the tdc bench runs ten): the step and the offset of q_0, and the state samplers' instants, sa
  after FREF and sb D later.
The retimer's clock-to-Q and select delay and the TDC's code-valid time are assumed (T_RT_PS ...).
They are written to settle_params.vh (Verilog defines) and the DCO's .model line. Then behav/*.v,
benches/cosim/settle_top.v and the logic (rtl/*.sv) are compiled by Icarus for d_cosim in the run
folder, behav/dco.va by OpenVAF, and one ngspice transient runs from RST_N to LOCK + N_AFTER cycles
or the stop time, whichever is first. Outputs in the run folder ($SIGNOFF_DIR/settle):

    settle_log.txt     one line a CKR: codes, LOCK, PATH, captures, sa and sb, the logic's observed signals
    settle_truth.txt   CKV_T's phase at each FREF edge (at q_0's instant), counted from CKV_T's own edges:
                       the decode's n is judged against it (count errors, kept in settle_state.json and
                       printed with the run's summary; the search may take a few, the closed loop none)
    settle_state.json  the final state (codes, fine word, R_R and R_V, integrator, gear, sequencer,
                       the learned registers with each kind of state edge's switches, DCO phase and
                       frequency, fitted parameters), for reading by hand; no bench takes it
    settle.sp/.log     the deck and ngspice's log; fits/ holds the transistor fits' decks

loop: the whole transistor deck (benches/loop_lib.py, which says how each figure is taken), started
in lock from a state that this bench finds itself at the corner, with no settle run, in
$SIGNOFF_DIR/loop/start. Short runs, at most three at once:
- the DCO fit (fit_dco, the settle bench's six points) at the deck's largest step, 5 ps, and trap
  (the header's), so that the codes are the deck's tank's; then the fine check (loop_lib.lock_state,
  which moves the fine code until the tank is within half a fine step of 4.0 GHz over the deck's
  start window);
- beside the DCO fit, the TDC fit (tdc_lib.step, as the settle bench's);
- after the DCO fit, beside the fine check: the clock path (clk_lib.delays on the swing of the DCO
  fit's run nearest 4.0 GHz, as the settle bench's), then the retimer's samplers on the top's CK4
  (retimer_samplers: an ideal CKV_D into the divider, the counter and the retimer with the top's
  wire loads, FREF from a pad source with 100 ps edges through 50 ohm and fref_buf; one run times a
  CK4 rising edge, its fall, the CKV_D edge into state 0 and fref_buf's delay, then FREF at
  fref_buf's output is bisected against each for the R and F samplers' first stages).
From them, each of the logic's registers that loop_top.v preloads is computed as the logic learns it:
  co, mi         band_search: the logic's binary search (fine count 64) with its neighbour check, on
                 the fitted tank; fi_cnt and integ from the fine check, around the fit's count for
                 4.0 GHz (fine_count)
  g_q16, rf_q10, p_q8   tdc_registers: the period samples' P = 250 ps / step and RF = (falling
                 offset - rising offset) / step, and the logic's divisions
  d_r, d_f, e2_r, e2_f  state_registers: g_0's rising and falling switch after CKV_T from the
                 clock-path run's waveform, the TDC's rising offset, and the state samplers' instants
                 for a rising and a falling g bit (the TDC fit's line run, parted by its aperture runs)
  th_r, thf_abs  theta_registers: CK4's rise and fall after CKV_D and the R and F samplers' apertures
                 (the samplers run), CKV_D after CKV_T (clock path), the TDC's rising offset
  khat, scale_q12, mstep_q8   dco_registers: the logic's windows A, B, C on the fitted tank at the
                 found codes, and its divisions
Each learned value is the edge or gain to which the logic's learning and tracking settle, not one
histogram's draw. A value outside the logic's bounds is an error, as it would be the logic's FAIL.
The run folder's loop/start/start_state.json holds them with their inputs, loop/start_state.txt (and
the bench's log) the `# start state` block that lists each value and where it came from. Reported
beside loop_lib's figures: start_minutes and start_cpu_minutes (the short runs and the check, wall
and CPU of the simulators).

A fit or a simulation that fails, or a log with no CKR, raises common.BenchError: one line with the
log's path and a non-zero exit, never a figure.
"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BenchError, ROOT  # noqa: E402
from cosim import compile_cosim  # noqa: E402

T_REF = 8000.0          # reference period, ps (125 MHz)
FCW = 32
L_COIL = 1.0e-9         # the coil's inductance (spice/coil.spice); the fit's C are effective values
T_STOP_US = 150.0       # stop time of the settle run if LOCK never holds
N_AFTER = 640           # reference cycles LOCK must hold before the run stops: 5.1 us
TRUTH_NAME = "settle_truth.txt"   # CKV_T's phase at each FREF edge, from the Verilog side
# The largest time step; d_cosim's output delay is the same, so that an output never falls more than
# its delay before the step that ran the Verilog ends: d_cosim then never cuts a step back under a
# Verilog simulation that has already run past it (the ivlng shim's "time reversal"). The codes reach
# the DCO 100 ps after the logic's clock edge, as through its output flip-flops.
T_MAX = 100e-12
T_RST = 20000.0         # RST_N released at 20 ns, ps
T_FREF0 = 3123.0        # first FREF edge, ps (an arbitrary phase against the DCO)
AMP = 2                 # the DCO's tail trim: the logic's reset value, nominal 2.5 mA
# Not measured by the benches this script runs (assumed, from the retimer cell's first cut): the
# retimer's flip-flop clock-to-Q and its select multiplexer; and when the TDC's code is complete
# after FREF (the line spans < 0.6 ns; the logic takes it at CKR_CAP, >= FREF + 4.7 ns).
T_RT_PS, T_SEL_PS, T_VALID_PS = 60.0, 30.0, 3000.0
SA_LEAD_PS = 50.0       # sa's instant may lead FREF's crossing by up to this (a sharper FREF would fail)

# The DCO's fit points (co, mi, fi), each a transistor run of 7 ns: the reset codes (each bank's MSB
# in, the rest out, fine half full); each MSB out alone (its own weight: a binary bank's largest
# error is at its MSB); the lower coarse bits, and the lower mid bits, all in (their sum, shared in
# binary steps: every bit is made of copies of its bank's unit); the fine bank empty (its unit).
REF = (8, 32, 64)
CO_MSB_OUT = (0, 32, 64)
CO_LOW_IN = (15, 32, 64)
MI_MSB_OUT = (8, 0, 64)
MI_LOW_IN = (8, 63, 64)
FI_OUT = (8, 32, 0)
DCO_POINTS = [REF, CO_MSB_OUT, CO_LOW_IN, MI_MSB_OUT, MI_LOW_IN, FI_OUT]
DCO_SETTLE, DCO_WINDOW = 3e-9, 4e-9     # dco_lib: start-up left out, then the frequency's window


def tank_c(f):
    return 1.0 / ((2 * math.pi * f) ** 2 * L_COIL)


def dco_model(p, co, mi, fc):
    """The behavioural DCO's frequency at these codes (the same equation as behav/dco.va)."""
    c = (p["c0"] + sum(p[f"cco{i}"] for i in range(4) if co >> i & 1)
         + sum(p[f"cmi{i}"] for i in range(6) if mi >> i & 1) + fc * p["cfi"])
    return 1.0 / (2 * math.pi * math.sqrt(L_COIL * c))


def fit_dco(e, workdir, step=2e-12):
    """Tank capacitances from the transistor DCO at this corner (dco_lib.frequencies, largest time
    step `step`): a bit's weight is the change of C = 1 / ((2 pi f)^2 L) when that bit alone flips
    from the reset codes."""
    try:
        import dco_lib
    except ImportError:
        raise BenchError("benches/dco_lib.py is missing: the DCO fit needs the transistor DCO's frequencies") from None
    freqs = list(dco_lib.frequencies(e, workdir, [pt + (AMP,) for pt in DCO_POINTS],
                                     settle=DCO_SETTLE, window=DCO_WINDOW, step=step, load="buffer"))
    if len(freqs) != len(DCO_POINTS) or not all(f and f > 1e9 for f in freqs):
        raise BenchError(f"dco_lib.frequencies gave {freqs} for {DCO_POINTS}; see {workdir}")
    c = {pt: tank_c(f) for pt, f in zip(DCO_POINTS, freqs)}
    ref = c[REF]
    p = {"cco3": ref - c[CO_MSB_OUT], "cmi5": ref - c[MI_MSB_OUT]}
    for i in range(3):                      # coarse bits 0-2: 1, 2, 4 units of their sum (7)
        p[f"cco{i}"] = (c[CO_LOW_IN] - ref) * (1 << i) / 7
    for i in range(5):                      # mid bits 0-4: 1 ... 16 units of their sum (31)
        p[f"cmi{i}"] = (c[MI_LOW_IN] - ref) * (1 << i) / 31
    p["cfi"] = (ref - c[FI_OUT]) / REF[2]
    p["c0"] = ref - p["cco3"] - p["cmi5"] - REF[2] * p["cfi"]
    bad = [k for k, v in p.items() if not v > 0]
    if bad:
        raise BenchError(f"the DCO fit gave non-positive {', '.join(bad)} from {dict(zip(DCO_POINTS, freqs))}: "
                         f"a bank that does not lower f as its code rises; see {workdir}")
    residual = max(abs(dco_model(p, *pt) / f - 1) for pt, f in zip(DCO_POINTS, freqs))
    return p, dict(zip(DCO_POINTS, freqs)), residual


def fit_delays(e, d, clk_dir, t):
    """Clock-path and TDC delays in ps from the transistor runs at this corner: d from clk_lib.delays
    (spice/clkpath.spice from an ideal tank signal, one run, in clk_dir) and t from tdc_lib.step (the
    46-stage line), both run by this bench in its own folder."""
    need = ("in_to_ckvd_ps", "in_to_ckvt_ps", "ckvd_to_g0_ps", "ckvd_to_g1_ps", "ckvd_to_ck4_ps", "ck4_to_c_ps")
    missing = [k for k in need if k not in d]
    if missing:
        raise BenchError(f"clk_lib.delays gave no {', '.join(missing)} (it gave {sorted(d)})")
    # A clock path that miscounts on transistors fails the bench: its delays would fit the
    # behavioural blocks to a broken divider.
    miscount = {k: d[k] for k in ("count_errors", "c_errors", "r1_errors") if d.get(k)}
    if miscount:
        raise BenchError(f"the transistor clock path miscounts at {e['corner']} ({miscount}): the behavioural "
                         f"blocks would be fitted to a broken divider; see {clk_dir}")
    ps = {"buf_d": float(d["in_to_ckvd_ps"]), "buf_t": float(d["in_to_ckvt_ps"]),
          "g0": float(d["ckvd_to_g0_ps"]), "g1": float(d["ckvd_to_g1_ps"]),
          "ck4": float(d["ckvd_to_ck4_ps"]), "cnt": float(d["ck4_to_c_ps"]),
          "retimer": T_RT_PS, "sel": T_SEL_PS}
    need = ("step_ps", "offset_ps", "offset_fall_ps", "sa_offset_ps", "sb_delay_ps")
    missing = [k for k in need if k not in t]
    if missing:
        raise BenchError(f"tdc_lib.step gave no {', '.join(missing)} (it gave {sorted(t)})")
    ps["step"] = float(t["step_ps"])
    ps["off"] = float(t["offset_ps"])
    ps["off_fall"] = float(t["offset_fall_ps"])
    ps["sa"] = float(t["sa_offset_ps"])
    ps["d"] = float(t["sb_delay_ps"])
    # the TDC's offsets are times in CKV_T's frame and may fall before FREF, and sa's instant, taken
    # from fref_buf's output, may come a few ps before its mid-swing crossing (behav/tdc.v reads g
    # as it was then); every other is a delay
    bad = [k for k, v in ps.items() if not (abs(v) < 1000)
           or not (v > 0 or k in ("off", "off_fall") or (k == "sa" and v > -SA_LEAD_PS))]
    if bad:
        raise BenchError(f"delays out of range (ps): {', '.join(f'{k}={ps[k]:.4g}' for k in bad)}")
    # What the clock path and the TDC put in the logic's units (for the state decode's d and w): the
    # state's switch after the CKV edge that the TDC's q_0 frame sees, d = clock path's d + offset of
    # q_0 - sa's instant (sa sees the new state when tau > d), in 2^-10 CKV periods of 250 ps.
    info = {"clk_miscount": miscount,
            "state_d_ps": d.get("state_d_ps"), "state_w_ps": d.get("state_w_ps")}
    if d.get("state_d_ps") is not None:
        info["logic_d_q10"] = (float(d["state_d_ps"]) + ps["off"] - ps["sa"]) / 250.0 * 1024
    return ps, info


def logic_sources():
    """The logic's sources: rtl/*.sv (ILITRACE_RTL, a colon-separated list, replaces them)."""
    given = os.environ.get("ILITRACE_RTL")
    files = [Path(p) for p in given.split(":")] if given else sorted((ROOT / "rtl").glob("*.sv"))
    if not files or not all(f.is_file() for f in files):
        raise BenchError(f"the logic's sources are missing ({[str(f) for f in files] or 'rtl/*.sv'})")
    return files


def extra_ports(files):
    """Ties for the logic's ports beyond the bench's: the SPI register port idles (no register write)."""
    text = "\n".join(f.read_text() for f in files)
    m = re.search(r"module\s+ilitrace_logic\b(.*?)\);", text, re.S)
    if not m:
        raise BenchError("no module ilitrace_logic in the logic's sources")
    ports = set(re.findall(r"\b(\w+)\s*(?:,|$|\))", re.sub(r"//[^\n]*", "", m.group(1)), re.M))
    ties = []
    for name in sorted(ports):
        low = name.lower().removeprefix("spi_")
        if low in ("sck", "sclk", "sdi", "mosi"):
            ties.append(f".{name}(1'b0)")
        elif low in ("csn", "cs_n", "ss_n"):
            ties.append(f".{name}(1'b1)")
        elif low in ("sdo", "miso", "cal_fail"):
            ties.append(f".{name}()")
    return "".join(t + ", " for t in ties)


# The logic's learned registers as settle_top.v logs them and the loop bench computes them (2^-10 CKV
# periods, 2^-12 CK4 periods, doc/design.md "Logic: register file"), and the names under which
# loop_top.v preloads them.
LEARNED = {"g_q16": "L_G_Q16", "rf_q10": "L_RF_Q10", "p_q8": "L_P_Q8",
           "d_r_q10": "L_DR_Q10", "d_f_q10": "L_DF_Q10", "e2_r_q10": "L_E2R_Q10", "e2_f_q10": "L_E2F_Q10",
           "th_r_q12": "L_THR_Q12", "thf_abs_q12": "L_THF_Q12", "khat": "L_KHAT",
           "scale_q12": "L_SCALE_Q12", "mstep_q8": "L_MSTEP_Q8"}


def learned_vh(path, learned):
    """loop_top.v's preload of the learned registers (loop_start's)."""
    bad = [k for k in LEARNED if not isinstance(learned.get(k), int)]
    if bad:
        raise BenchError(f"no integer start value for {', '.join(bad)}: the loop cannot start on its learned registers")
    lines = ["// Generated by benches/pll.py: the logic's learned registers from the loop bench's short runs."]
    lines += [f"`define {name} {learned[k]}" for k, name in LEARNED.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def params_vh(path, ps, log_name):
    lines = ["// Generated by benches/pll.py at this corner: the behavioural blocks' fitted delays (ps).",
             f"`define T_REF {T_REF:.1f}", f"`define T_FREF0 {T_FREF0:.1f}", f"`define T_RST {T_RST:.1f}"]
    for key, name in (("buf_d", "T_BUF_D"), ("buf_t", "T_BUF_T"), ("g0", "T_G0"), ("g1", "T_G1"),
                      ("ck4", "T_CK4"), ("cnt", "T_CNT"), ("retimer", "T_RT"), ("sel", "T_SEL"),
                      ("step", "T_STEP"), ("off", "T_OFF"), ("off_fall", "T_OFF_FALL"), ("sa", "T_SA"),
                      ("d", "T_D")):
        lines.append(f"`define {name} {ps[key]:.4f}")
    lines += [f"`define T_VALID {T_VALID_PS:.1f}", f"`define N_AFTER {N_AFTER}",
              f"`define LOG_FILE \"{log_name}\"", f"`define TRUTH_FILE \"{TRUTH_NAME}\"", ""]
    Path(path).write_text("\n".join(lines))


def count_check(rows, truth_path):
    """The decode judged against the truth: the logic's R_V = n + 1 - eps (rv_q10, one a CKR line)
    against CKV_T's phase at each FREF edge (settle_truth.txt, from CKV_T's own edges). Their steps
    from one reference edge to the next must agree to within half a cycle; a count error (a wrong n)
    moves a step by a whole cycle. The CKR line that holds FREF edge k's R_V comes a fixed number of
    FREF edges after it (the pipeline): that lag is the one with the fewest disagreements. Returns
    (samples compared, count errors, lag, the times of the errors, ps)."""
    if not Path(truth_path).is_file():
        raise BenchError(f"the Verilog side wrote no {truth_path}: the loop never ran")
    truth = []
    for line in Path(truth_path).read_text().splitlines():
        if line and not line.startswith("#"):
            t, r = line.split()
            truth.append((float(t), int(r)))
    if len(truth) < 10:
        raise BenchError(f"the truth file {truth_path} has {len(truth)} FREF edges: the loop never ran")
    tf = [t for t, _ in truth]
    rt = [r for _, r in truth]
    import bisect
    lines = [(bisect.bisect_right(tf, float(r["t_ps"])), num(r["rv_q10"]), float(r["t_ps"])) for r in rows]
    lines = [x for x in lines if isinstance(x[1], int)]

    def wrap(x):                            # to [-16, 16) cycles, in q10
        return (x + 16 * 1024) % (32 * 1024) - 16 * 1024

    best = None
    for lag in range(1, 10):
        err, n, where = 0, 0, []
        for (m0, r0, _), (m1, r1, t1) in zip(lines, lines[1:]):
            k0, k1 = m0 - lag, m1 - lag
            if k0 < 1 or k1 != k0 + 1 or k1 >= len(rt):
                continue
            n += 1
            if abs(wrap((r1 - r0) - (rt[k1] - rt[k0]))) > 512:
                err += 1
                where.append(t1)
        if n and (best is None or err < best[1]):
            best = (n, err, lag, where)
    if best is None:
        raise BenchError(f"no CKR line could be matched to a FREF edge of {truth_path}")
    return best


def num(text):
    """A logged value: an integer, or the text as it was (x or z from the logic)."""
    try:
        return int(text)
    except ValueError:
        return text


def q10(*values):
    """The sum of logged 2^-10 values mod 32, in cycles; None where one is not a number."""
    v = [num(x) for x in values]
    return (sum(v) % (32 * 1024)) / 1024.0 if all(isinstance(x, int) for x in v) else None


def read_log(path):
    """CKR lines and LOCK events of settle_log.txt."""
    rows, events = [], []
    names = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("# t_ps"):
            names = line[2:].split()
        elif line.startswith("# lock"):
            m = re.match(r"# lock (\S+) at (\S+)", line)
            events.append((float(m.group(2)), m.group(1)))
        elif line and not line.startswith("#") and names:
            vals = line.split()
            if len(vals) == len(names):
                rows.append(dict(zip(names, vals)))
    return rows, events


def lock_codes(e, p, where):
    """The codes the logic's band search finds on the fitted tank, and the fit's fine count for
    4.0 GHz there (unrounded)."""
    co, mi = band_search(p)
    fc = fine_count(p, co, mi)
    if not 0 <= fc <= 128:
        raise BenchError(f"the DCO fit at {e['corner']} holds 4.0 GHz at co {co}, mi {mi} only at fine count "
                         f"{fc:.1f}, off the bank; see {where}")
    return {"co": co, "mi": mi, "fi_count": round(fc), "fi_fit": fc}


def tank_swing(e, dco_dir, p):
    """The tank's differential swing (V, peak) in the lock band, on the real buffer at this corner:
    one run of the transistor DCO at the codes the band search finds on the fit (lock_codes), its
    swing at the run's end (dco_lib.swings). The clock path's fits are driven by it (R30)."""
    import dco_lib
    c = lock_codes(e, p, dco_dir)
    code = (c["co"], c["mi"], c["fi_count"], AMP)
    dco_lib.frequencies(e, dco_dir, [code], name="lock_band", settle=DCO_SETTLE, window=DCO_WINDOW,
                        load="buffer")
    v = dco_lib.swings(dco_dir, "lock_band", 1)[0]
    if not 0.05 < v < 2.0:
        raise BenchError(f"the DCO's run at {code} ends with a swing of {v:.3f} V; see {dco_dir}")
    return v, code


def clock_path(e, workdir, v_diff):
    """clk_lib.delays driven by the tank's own swing v_diff (V, peak) at this corner."""
    import clk_lib
    return clk_lib.delays(e, workdir, v_diff)


def fits(e, workdir):
    """The short transistor runs at this corner, each in its own folder under workdir: the DCO's
    codes (dco/) and the TDC's fit (tdc/) at once, then the DCO at the codes the band search finds
    on the fit (dco/lock_band) and the clock path (clk/) on its swing."""
    import tdc_lib
    workdir = Path(workdir)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jt = pool.submit(tdc_lib.step, e, workdir / "tdc")
        jd = pool.submit(fit_dco, e, workdir / "dco")
        p, points, residual = jd.result()
        v_diff, v_at = tank_swing(e, workdir / "dco", p)
        jc = pool.submit(clock_path, e, workdir / "clk", v_diff)
        d, t = jc.result(), jt.result()
        t_clk_tdc = time.time() - t0
    ps, info = fit_delays(e, d, workdir / "clk", t)
    info["v_diff"], info["v_diff_code"] = v_diff, list(v_at)
    return ps, info, p, points, residual, t_clk_tdc


def settle_run(e, run):
    """From reset to lock at e's corner, in the folder run: the settle state and the figures."""
    run = Path(run)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    t0 = time.time()

    # 1. Fits on transistors at this corner.
    ps, info, p, points, residual, t_clk_tdc = fits(e, run / "fits")
    t_fit = time.time() - t0

    # 2. Compile: the DCO by OpenVAF, the Verilog side by Icarus.
    osdi = run / "dco.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "behav" / "dco.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    (run / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on behav/dco.va; see {run / 'openvaf.log'}")
    params_vh(run / "settle_params.vh", ps, "settle_log.txt")
    rtl = logic_sources()
    top = compile_cosim(run, "settle_top",
                        sorted((ROOT / "behav").glob("*.v")) + rtl + [ROOT / "benches/cosim/settle_top.v"],
                        inputs=[("ckv", 1)],
                        outputs=[("co", 4), ("mi", 6), ("fc", 8), ("lock", 1), ("done", 1)],
                        defines={"LOGIC_EXTRA_PORTS": extra_ports(rtl)}, include_dirs=[run])

    # 3. The loop: DCO (Verilog-A) -> adc_bridge -> Verilog (clock path, retimer, TDC, logic) -> codes.
    vdd = e["vdd"]
    model = " ".join(f"{k}={v:.6e}" for k, v in p.items())
    codes = " ".join(top.outputs[:18])
    body = "\n".join([
        ".options method=trap",
        f"* behavioural DCO fitted at {e['corner']}: {model}",
        f".model dco_fit ilitrace_dco vdd={vdd} l={L_COIL:g} {model} ph0=0.25 tedge=0.5e-12",
        f"ndco ckv ckv_n fmon {codes} dco_fit",
        "rckvn ckv_n 0 1meg",
        "rfmon fmon 0 1meg",
        top.spice(vdd=vdd, delay=T_MAX),
        *[f"rl_{n} {n} 0 1meg" for n in top.outputs],
        f".tran 10p {T_STOP_US}u 0 {T_MAX:g}",
        ".control",
        f"pre_osdi {osdi}",
        "stop when v(done) > 0.6",
        "run",
        "let settle_points = length(time)",
        "let settle_end_time = time[settle_points - 1]",
        "let settle_end_phase = v(ndco#ph)[settle_points - 1]",
        "let settle_end_fmon = v(fmon)[settle_points - 1]",
        "print settle_points settle_end_time settle_end_phase settle_end_fmon",
        ".endc",
    ])
    log_text = common.ngspice("settle", body, run, header=False, netlist=False,
                              minutes=max(5.0, 48 - (time.time() - t0) / 60))
    t_sim = time.time() - t0 - t_fit
    end = common.measures(log_text, ["settle_end_time", "settle_end_phase", "settle_end_fmon", "settle_points"])

    # 4. The log: lock, its time, the final state.
    rows, events = read_log(run / "settle_log.txt")
    failed = re.search(r"(?m)^# cal_fail 1 at (\S+)", (run / "settle_log.txt").read_text())
    if failed:
        raise BenchError(f"the logic raised cal_fail at {float(failed.group(1)) * 1e-6:.3f} us: its calibration "
                         f"could not succeed; see {run / 'settle_log.txt'}")
    if not rows:
        raise BenchError(f"no CKR was logged: the loop never ran; see {run / 'settle.log'} and {run / 'settle_log.txt'}")
    compared, count_errors, lag, error_times = count_check(rows, run / TRUTH_NAME)
    # Count errors while the loop is closed (WIDE or TRACK): the search tolerates a few (doc/design.md,
    # "State decode": a FREF near the switch may read +-1 while CKV is far off), the closed loop none.
    closed_at = {float(r["t_ps"]) for r in rows if num(r["seq_state"]) in (4, 5)}
    closed_errors = sum(1 for t in error_times if t in closed_at)
    last = rows[-1]
    lock_rises = [t for t, v in events if v == "1"]
    locked = 1 if (last["lock"] == "1" and lock_rises
                   and sum(1 for r in rows if float(r["t_ps"]) > lock_rises[-1]) >= N_AFTER) else 0
    if not locked and end["settle_end_time"] < 0.999 * T_STOP_US * 1e-6:
        raise BenchError(f"the run stopped at {end['settle_end_time'] * 1e6:.3f} us, before LOCK held and before "
                         f"its stop time; see {run / 'settle.log'}")
    prev = rows[-2] if len(rows) > 1 else last
    state = {
        "corner": e["corner"], "time_s": end["settle_end_time"], "locked": locked,
        "lock_time_s": lock_rises[-1] * 1e-12 if locked else None,
        "codes": {"co": num(last["co"]), "mi": num(last["mi"]), "fi_count": num(last["fc"]),
                  "fi_word_hex": last["fi_hex"],
                  **{k: num(last[k]) for k in ("amp", "sel_fall", "force_r")}},
        "phase_detector": {k: num(last[k]) for k in ("n_fref", "eps_q10", "rv_q10", "phe_q10", "pd_path",
                                                     "glitch_cnt", "cr", "cf", "path")},
        # R_V and phi_E as the filter used them: phi_E is one CKR behind R_V in the pipeline, so the
        # R_R of this phi_E is the previous line's R_V plus it.
        "r_v_cycles": q10(last["rv_q10"]),
        "r_r_cycles": q10(prev["rv_q10"], last["phe_q10"]),
        "filter": {k: num(last[k]) for k in ("integ", "gear", "seq_state")},
        "learned": {k: num(last[k]) for k in (*LEARNED, "d_q10", "e2_q10", "w_q10", "th_f_q12", "cal_fail",
                                               "loss_cnt") if k in last},
        "dco": {"phase_cycles": end["settle_end_phase"], "f_hz": end["settle_end_fmon"] * 1e9,
                "fit": p, "fit_points_hz": {str(k): v for k, v in points.items()}, "fit_residual": residual},
        "delays_ps": ps, "clock_path": info,
        "decode": {"compared": compared, "count_errors": count_errors, "closed_loop_errors": closed_errors,
                   "lag_fref": lag,
                   "error_times_ps": error_times[:50]},
        "run": {"fit_s": round(t_fit, 1), "fit_clk_tdc_s": round(t_clk_tdc, 1), "sim_s": round(t_sim, 1), "points": int(end["settle_points"]),
                "ckr_cycles": len(rows)},
    }
    (run / "settle_state.json").write_text(json.dumps(state, indent=1) + "\n")
    print(f"settle at {e['corner']}: fit {t_fit:.0f} s, loop {t_sim:.0f} s for {state['time_s'] * 1e6:.2f} us "
          f"({len(rows)} CKR, {int(end['settle_points'])} time points); DCO fit residual {residual * 1e6:.0f} ppm; "
          f"count errors {count_errors} of {compared} reference steps ({closed_errors} with the loop closed); "
          f"state in {run / 'settle_state.json'}", file=sys.stderr)
    figures = {"locked": locked,              # signoff reads them as settle.locked, settle.lock_time_us, ...
               "decode_errors": closed_errors, "search_count_errors": count_errors - closed_errors}
    if locked:
        figures["lock_time_us"] = lock_rises[-1] * 1e-6
        held = [num(r["phe_q10"]) for r in rows if float(r["t_ps"]) > lock_rises[-1]]
        held = [v / 1024 for v in held if isinstance(v, int)]
        if len(held) < N_AFTER:
            raise BenchError(f"{len(held)} numeric phase errors logged over the held lock, not {N_AFTER}; "
                             f"see {run / 'settle_log.txt'}")
        figures["phase_rms_ui"] = math.sqrt(sum(v * v for v in held) / len(held))
        figures["phase_peak_ui"] = max(abs(v) for v in held)
    return {"state": state, "figures": figures}


def settle(e):
    common.report(settle_run(e, e["dir"] / "settle")["figures"])


# ---- the loop bench's start state, from its own short runs ------------------------------------------

F_TARGET = FCW * 1e12 / T_REF     # 4.0 GHz
T_CKV_PS = 1e12 / F_TARGET        # 250 ps
T_CK4_PS = 4 * T_CKV_PS
FI_SEARCH = 64                    # the fine count through the band search: the reset code
MEAS_WIN = 64                     # the logic's K_DCO and mid-step windows, CKR cycles
# the logic's bounds on what it learns (rtl/ilitrace_logic.sv): outside them it goes to FAIL
P_MIN_Q8, P_MAX_Q8 = 8 * 256, 48 * 256
KHAT_MIN, KHAT_MAX = 4096, 40000
M_MIN_Q8, M_MAX_Q8 = 2 * 256, 100 * 256
# the retimer's samplers: FREF's mid-swing crossing after CK4's, bisected (0.34 ps), on the top's CK4
AP_LO, AP_HI, AP_ITER = -100e-12, 250e-12, 10
AP_PAD_EDGE = 100e-12             # FREF's pad source: 100 ps edges through 50 ohm into fref_buf
AP_PAD_R = 50.0
AP_FREF0 = 1.2e-9                 # the pad edge at which the samplers run times fref_buf's delay
AP_WINDOW = (5.3e-9, 6.3e-9)      # the CK4 rising edge taken: the buffer runs at full supply from the
                                  # operating point, and CK4 runs regularly from 4.6 ns at slow
AP_READ = 0.4e-9                  # the sampler's output read this long after the CK4 edge


def band_search(p):
    """The coarse and mid codes that the logic's band search finds on the fitted tank (dco_model):
    each bank binary from its MSB with the fine count at its reset value, a bit kept where the window
    reads the DCO fast, then the last trial against its neighbour across the target, the nearer kept
    (rtl/ilitrace_logic.sv, S_COARSE and S_MID). A window's sum of dv telescopes to its two ends, so
    it reads the sign of f - 4.0 GHz; the mid search runs on the coarse code found."""
    def search(width, err):
        code, bit, top = 1 << (width - 1), width - 1, (1 << width) - 1
        while True:
            acc = err(code)
            keep = acc > 0
            if bit:
                code = (code if keep else code & ~(1 << bit)) | (1 << (bit - 1))
                bit -= 1
            elif (keep and code == top) or (not keep and code == 0):
                return code
            else:
                nb = code + 1 if keep else code - 1
                return nb if abs(err(nb)) < abs(acc) else code
    co = search(4, lambda c: dco_model(p, c, 32, FI_SEARCH) - F_TARGET)
    mi = search(6, lambda m: dco_model(p, co, m, FI_SEARCH) - F_TARGET)
    return co, mi


def fine_count(p, co, mi):
    """The fitted tank's fine count (unrounded) for 4.0 GHz at these codes."""
    c = (tank_c(F_TARGET) - p["c0"] - sum(p[f"cco{i}"] for i in range(4) if co >> i & 1)
         - sum(p[f"cmi{i}"] for i in range(6) if mi >> i & 1))
    return c / p["cfi"]


def dco_registers(p, co, mi):
    """K_DCO, f_ref / K_DCO and the mid step as the logic measures them on the found band (CAL
    M_A ... M_MDIV): windows of 64 cycles summing dv = R_V's step - 32 in 2^-10 UI, telescoped to
    64 x 1024 x (f / f_ref - 32) and rounded once: A at FI 0, B at FI 128, C at FI 0 one mid code up
    (down at 63); khat = 2 (A - B), scale_q12 = 2^36 // khat, mstep_q8 = 2^15 (A - C) // (A - B),
    the serial divider's floor."""
    fref = 1e12 / T_REF

    def window(m, fi):
        return round(MEAS_WIN * 1024 * (dco_model(p, co, m, fi) / fref - FCW))
    down = mi == 63
    a, b, c = window(mi, 0), window(mi, 128), window(mi - 1 if down else mi + 1, 0)
    khat = 2 * (a - b)
    if not KHAT_MIN <= khat <= KHAT_MAX:
        raise BenchError(f"K_DCO from the DCO fit at co {co}, mi {mi} is {khat} x f_ref / 2^24, outside the "
                         f"logic's {KHAT_MIN} ... {KHAT_MAX}: the logic would fail its calibration")
    mstep = ((c - a if down else a - c) << 15) // (a - b)
    if not M_MIN_Q8 <= mstep <= M_MAX_Q8:
        raise BenchError(f"the mid step from the DCO fit at co {co}, mi {mi} is {mstep / 256:.2f} fine steps, "
                         f"outside the logic's {M_MIN_Q8 / 256:g} ... {M_MAX_Q8 / 256:g}")
    return {"khat": khat, "scale_q12": (1 << 36) // khat, "mstep_q8": mstep}


def tdc_registers(t):
    """The TDC's gain and falling offset as the logic learns them from its period samples (CAL C_P,
    C_PDIV): 16 distances of each kind sum to P - RF and P + RF steps each, so P_q8 = 256 P and
    RF_q8 = 256 RF on the logic's grid of 8 (1/32 step), P = T_CKV / step and RF = (falling offset -
    rising offset) / step from the TDC fit; g_q16 = 2^24 // P_q8 (the divider's floor), rf_q10 =
    RF_q8 x g_q16 >> 14 on 10 bits."""
    step = float(t["step_ps"])
    p_q8 = 8 * round(32 * T_CKV_PS / step)
    if not P_MIN_Q8 <= p_q8 <= P_MAX_Q8:
        raise BenchError(f"the TDC fit's step {step:.3f} ps puts {p_q8 / 256:.2f} steps in a CKV period, outside "
                         f"the logic's {P_MIN_Q8 / 256:g} ... {P_MAX_Q8 / 256:g}")
    g_q16 = (1 << 24) // p_q8
    rf_q8 = 8 * round(32 * (float(t["offset_fall_ps"]) - float(t["offset_ps"])) / step)
    return {"g_q16": g_q16, "rf_q10": ((rf_q8 * g_q16) >> 14) % 1024, "p_q8": p_q8}


def crossings(t, v, level, rising):
    above = v > level
    i = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])


def g0_switches(e, clk_dir, d):
    """g_0's switch after CKV_T (ps) for each kind of edge (True: rising, edge 1; False: falling,
    edge 3), from the clock-path run's own waveform (clk_lib.delays' clkpath.txt): the middle of each
    edge's 10-90 % band after the CKV_D edge that caused it, averaged, plus the buffer's CKV_D after
    its CKV_T (as clk_lib refers the state's window to CKV_T)."""
    import clk_lib
    path = Path(clk_dir) / "clkpath.txt"
    try:
        raw = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError):
        raise BenchError(f"the clock-path run left no waveform {path}") from None
    if raw.ndim != 2 or raw.shape[1] != len(clk_lib.NODES) + 1:
        raise BenchError(f"{path} does not hold time and {len(clk_lib.NODES)} nodes")
    t = raw[:, 0]
    w = {n: raw[:, k + 1] for k, n in enumerate(clk_lib.NODES)}
    vdd = e["vdd"]
    ckd = crossings(t, w["ckv_d"], vdd / 2, True)
    ckd = ckd[ckd > clk_lib.T_SETTLE]
    skew = float(d["in_to_ckvd_ps"]) - float(d["in_to_ckvt_ps"])
    out = {}
    for rising in (True, False):
        mids = crossings(t, w["g_0"], vdd / 2, rising)
        first = crossings(t, w["g_0"], (0.1 if rising else 0.9) * vdd, rising)
        last = crossings(t, w["g_0"], (0.9 if rising else 0.1) * vdd, rising)
        centres = [(first[first < x].max() + last[last > x].min()) / 2 - ckd[ckd <= x].max()
                   for x in mids[mids > clk_lib.T_SETTLE]
                   if (ckd <= x).any() and (first < x).any() and (last > x).any()]
        if len(centres) < 3:
            raise BenchError(f"g_0 makes {len(centres)} {'rising' if rising else 'falling'} edges after CKV_D "
                             f"in the clock-path run; see {clk_dir}")
        out[rising] = float(np.mean(centres)) * 1e12 + skew
    return out


def state_registers(e, d, clk_dir, t, tdc_dir):
    """The state samplers' switch of each kind of edge, as the logic learns it (CAL C_D, C_DSCAN: on
    the samples whose sb reads 01, then 10, sa and sb disagree exactly between sb's switch and sa's,
    d = that run's middle + D/2, D its share) and tracks it to its middle: in the TDC's frame
    (tau = FREF + offset - CKV_T's edge), 2^-10 CKV periods,
        d_K  = (g_0's switch of kind K after CKV_T + the TDC's rising offset - sa's instant for a
               g bit of that direction) / 250 ps x 1024,
        e2_K = d_K - (sb's instant - sa's) / 250 ps x 1024,
    with the samplers' instants from the TDC fit: the line run's sa_offset_ps and sb_delay_ps (their
    mean over both directions), parted by direction as its aperture runs read a rising and a falling
    g_1 step (tdc_lib.state_instants). The logic takes the run's middle mod one period, so its d_r
    lies in [D/2, 1024 + D/2): whole periods are moved to put it there, which moves the edge count n
    and with it the CK4 phase u (returned as `frame`, 2^-10 CKV periods, for theta_registers); d_f
    is taken within half a period of d_r, as the logic does."""
    import tdc_lib
    sw = g0_switches(e, clk_dir, d)
    try:
        inst = {k: v * 1e12 for k, v in tdc_lib.state_instants(tdc_dir, e["vdd"]).items()}
    except (OSError, ValueError, KeyError, AttributeError) as error:
        raise BenchError(f"the TDC fit's aperture runs give no state samplers' instants by direction "
                         f"({error!r}); see {tdc_dir}") from None
    sa0, sb0 = (inst[("sa", 1)] + inst[("sa", 0)]) / 2, (inst[("sb", 1)] + inst[("sb", 0)]) / 2
    off, sa, dd = float(t["offset_ps"]), float(t["sa_offset_ps"]), float(t["sb_delay_ps"])
    q = 1024 / T_CKV_PS
    out, info = {}, {}
    for kind, rise in (("r", 1), ("f", 0)):
        a = sa + inst[("sa", rise)] - sa0
        b = sa + dd + inst[("sb", rise)] - sb0
        out[f"d_{kind}_q10"] = round((sw[bool(rise)] + off - a) * q)
        out[f"e2_{kind}_q10"] = round((sw[bool(rise)] + off - b) * q)
        info[kind] = {"g0_switch_ps": sw[bool(rise)], "sa_ps": a, "sb_ps": b}
    frame = logic_frame(out["d_r_q10"], out["e2_r_q10"])
    for k in out:
        out[k] += frame
    sep = out["d_f_q10"] - out["d_r_q10"]
    shift = -1024 if sep > 512 else 1024 if sep <= -512 else 0
    out["d_f_q10"] += shift
    out["e2_f_q10"] += shift
    for kind in "rf":
        dw = out[f"d_{kind}_q10"] - out[f"e2_{kind}_q10"]
        if not (0 < dw < 1024 and -1024 < out[f"d_{kind}_q10"] < 2048):
            raise BenchError(f"the short runs put the state's switch outside the logic's ranges: {out}")
    return out, info, frame


def logic_frame(d_r, e2_r):
    """The whole periods (2^-10 CKV periods) that put d_r where the logic learns it, in
    [D/2, 1024 + D/2) with D = d_r - e2_r: the middle of the disagreement run is taken mod 1."""
    return -1024 * math.floor((d_r - (d_r - e2_r) / 2) / 1024)


def aperture_circuit(pad, v_diff, r_side):
    """The top's CK4: the tank (a sine of the corner's swing v_diff, V peak, behind r_side ohm a side,
    as clk_lib drives the clock path) into cml2cmos with its loads, its CKV_D branch into the divider
    and the counter with the clock path's wire loads (spice/clkpath.spice), the retimer on CK4 and c
    with FREF's and c's wires (spice/top.spice), FREF from the pad source `pad` (node fref_pad)
    through 50 ohm and fref_buf, as in the top; the TDC's state samplers on g are left out."""
    return f"""
* the tank and the buffer at full supply from the operating point (on a ramp the buffer clocks the
* divider only from 7.7 ns at slow); at dc the buffer's third-stage latch is metastable: start it at
* one side. The divider, counter, receiver and retimer ramp from 0 in 0.5 ns
.nodeset v(xbuf.a3)=0 v(xbuf.a3b)={{vdd}}
vdd VDD 0 pwl(0 0 0.5n {{vdd}})
vdd_o VDDO 0 {{vdd}}
vtk tk 0 {{vdd}}
vtp tkp tk sin(0 {v_diff / 2:.6g} {1e12 / T_CKV_PS:g} 0 0 0)
vtn tkn tk sin(0 {-v_diff / 2:.6g} {1e12 / T_CKV_PS:g} 0 0 0)
rtp tkp vp {r_side:.6g}
rtn tkn vn {r_side:.6g}
cw_vp vp 0 20f
cw_vn vn 0 20f
iicml VDDO icml 50u
xbuf VDDO 0 vp vn icml ckv_p ckv_n ckv_d ckv_t cml2cmos
cw_p ckv_p 0 80f
cw_n ckv_n 0 80f
cw_t ckv_t 0 40f
{pad}
rfref fref_pad fref_a {AP_PAD_R:g}
xfref VDD 0 fref_a fref fref_buf
xdiv VDD 0 ckv_d g_1 g_0 ck4 tspc_div4
xcnt VDD 0 ck4 c_2 c_1 c_0 tspc_cnt3
xret VDD 0 fref ck4 c_2 c_1 c_0 0 0 ckr ckr_cap cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 path retimer
cw_d ckv_d 0 15f
cw_g1 g_1 0 10f
cw_g0 g_0 0 10f
cw_ck4 ck4 0 10f
cw_fref fref 0 30f
cw_c2 c_2 0 5f
cw_c1 c_1 0 5f
cw_c0 c_0 0 5f
"""


def aperture_search(e, workdir, name, tc, node, buf, clock):
    """fref_buf's output crossing (FREF as the retimer sees it) after CK4's at tc (s) at which the
    sampler whose first stage is `node` stops catching FREF at that edge, bisected; the pad source's
    mid-swing is put `buf` (fref_buf's delay, s) before it."""
    t0 = tc - buf - AP_PAD_EDGE / 2
    pad = (f".param dly=0\nvfref fref_pad 0 pwl(0 0 {{{t0:.5e} + dly}} 0 "
           f"{{{t0 + AP_PAD_EDGE:.5e} + dly}} {{vdd}})")
    log = ngspice_run(name, aperture_circuit(pad, *clock) + f"""
.control
set num_threads=1
{common.bisection("dly", AP_LO, AP_HI, AP_ITER, f"tran 2p {tc + AP_READ:.5e} 0 5p", f"v({node})",
                  f"rv > {e['vdd'] / 2:g}", "aperture")}quit
.endc
""", workdir)
    m = re.search(r"(?m)^aperture\s+([-+0-9.eE]+)\s*$", log)
    if not m:
        raise BenchError(f"the aperture search of {node} printed no result; see {workdir / (name + '.log')}")
    ap = float(m.group(1))
    res = (AP_HI - AP_LO) / 2 ** AP_ITER
    if not AP_LO + 2 * res < ap < AP_HI - 2 * res:
        raise BenchError(f"the aperture search of {node} did not bracket its decision; see {workdir}")
    return ap


def ngspice_run(name, body, workdir):
    return common.ngspice(name, body, workdir, minutes=20)


def retimer_samplers(e, workdir, v_diff):
    """The R and F samplers' instants after the CKV_D edge into state 0 (ps), FREF taken at
    fref_buf's output, on the top's CK4: one run times a CK4 rising edge, the falling one after it
    and the CKV_D edge that made them (the last CKV_D rise before g_1's fall), and fref_buf's delay
    from the pad source's mid-swing to its output's on one pad edge (AP_FREF0); then FREF is
    bisected against each (R: xret.r1 on CK4's rise, F: xret.f1 on its fall)."""
    import clk_lib
    workdir = Path(workdir)
    clock = (v_diff, clk_lib.source_ohm(e["coil_q"]))
    pad = (f"vfref fref_pad 0 pwl(0 0 {AP_FREF0:.4e} 0 {AP_FREF0 + AP_PAD_EDGE:.4e} {{vdd}} "
           f"{AP_FREF0 + 0.4e-9:.4e} {{vdd}} {AP_FREF0 + 0.4e-9 + AP_PAD_EDGE:.4e} 0)")
    ngspice_run("ck4_edges", aperture_circuit(pad, *clock) + f"""
.control
set num_threads=1
tran 2p {AP_WINDOW[1] + 0.6e-9:.5e} 0 5p
set wr_singlescale
wrdata ck4.dat v(ckv_d) v(g_1) v(ck4) v(fref)
quit
.endc
""", workdir)
    try:
        w = np.loadtxt(workdir / "ck4.dat")
        t, ckd, g1, ck4, fref = w[:, 0], w[:, 1], w[:, 2], w[:, 3], w[:, 4]
    except (OSError, ValueError, IndexError):
        raise BenchError(f"no CK4 waveform in {workdir}") from None
    half = e["vdd"] / 2
    fr = crossings(t, fref, half, True)
    fr = fr[(fr > AP_FREF0) & (fr < AP_FREF0 + 0.4e-9)]
    if len(fr) != 1:
        raise BenchError(f"{len(fr)} rising edges of fref_buf's output after the pad's at {AP_FREF0 * 1e9:g} ns, "
                         f"not one; see {workdir}")
    buf = float(fr[0]) - (AP_FREF0 + AP_PAD_EDGE / 2)
    up = crossings(t, ck4, half, True)
    up = up[(up > AP_WINDOW[0]) & (up < AP_WINDOW[1])]
    if len(up) != 1:
        raise BenchError(f"{len(up)} CK4 rising edges in {AP_WINDOW} s, not one; see {workdir}")
    tc_r = float(up[0])
    down = crossings(t, ck4, half, False)
    down = down[down > tc_r]
    g1_fall = crossings(t, g1, half, False)
    g1_fall = g1_fall[(g1_fall < tc_r) & (g1_fall > tc_r - 2 * T_CKV_PS * 1e-12)]
    ckd_up = crossings(t, ckd, half, True)
    if not len(down) or len(g1_fall) != 1 or not (ckd_up < g1_fall[0]).any():
        raise BenchError(f"no CK4 fall after {tc_r * 1e9:.3f} ns, or no one fall of g_1 with its CKV_D edge "
                         f"before it; see {workdir}")
    tc_f = float(down[0])
    t0 = float(ckd_up[ckd_up < g1_fall[0]].max())
    ap_r = aperture_search(e, workdir, "aperture_r", tc_r, "xret.r1", buf, clock)
    ap_f = aperture_search(e, workdir, "aperture_f", tc_f, "xret.f1", buf, clock)
    return {"ck4_rise_ps": (tc_r - t0) * 1e12, "ck4_fall_ps": (tc_f - t0) * 1e12,
            "ap_r_ps": ap_r * 1e12, "ap_f_ps": ap_f * 1e12, "fref_buf_ps": buf * 1e12}


def wrap12(x):
    return (round(x) + 2048) % 4096 - 2048


def theta_registers(d, t, s, frame):
    """The retimer's sampler instants as the logic learns them (CAL C_T, C_TSCAN: the run of cr != cf
    over the CK4 phase u = n mod 4 + 1 - eps ends at the R sampler's instant and starts at the F
    sampler's) and tracks them: in the TDC's frame, after the CKV_T edge into state 0, 2^-12 CK4
    periods, signed mod 1,
        th_r = (CKV_D after CKV_T + CK4's rise after its CKV_D edge + R's aperture + the TDC's
               rising offset) / 1 ns x 4096 + frame,
        thf_abs = the same with CK4's fall and F's aperture,
    frame: state_registers' whole periods, by which the logic's edge count, and so its u, differ
    from the count of the CKV_T edge that made the state."""
    base = float(d["in_to_ckvd_ps"]) - float(d["in_to_ckvt_ps"]) + float(t["offset_ps"])
    q = 4096 / T_CK4_PS
    return {"th_r_q12": wrap12((base + s["ck4_rise_ps"] + s["ap_r_ps"]) * q + frame),
            "thf_abs_q12": wrap12((base + s["ck4_fall_ps"] + s["ap_f_ps"]) * q + frame)}


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def loop_start(e, workdir):
    """The loop's start state at e's corner from this bench's own short runs in workdir: the DCO fit
    at the deck's largest step (dco/) beside the TDC fit (tdc/); the band search on the fit and the
    fine check's short runs there (check/, loop_lib.fine_runs); then, on their swing, the clock path
    (clk/) and the retimer's samplers on the top's CK4 (samplers/) beside the rest of the fine check
    (loop_lib.lock_state). Returns the state loop_lib.run takes and the lock state."""
    import loop_lib
    import tdc_lib
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    t0, c0 = time.time(), cpu_s()

    def clock_and_samplers(v_diff):
        d = clock_path(e, workdir / "clk", v_diff)
        return d, retimer_samplers(e, workdir / "samplers", v_diff)

    # the DCO fit first, with the TDC fit beside it; then the fine check's short runs at the codes the
    # band search finds (their swing drives the clock path); then the clock path and the samplers
    # beside the rest of the fine check
    with ThreadPoolExecutor(max_workers=3) as pool:
        jt = pool.submit(tdc_lib.step, e, workdir / "tdc")
        jf = pool.submit(fit_dco, e, workdir / "dco", step=loop_lib.T_MAX)
        p, points, residual = jf.result()
        codes = lock_codes(e, p, workdir / "dco")
        fine = loop_lib.fine_runs(e, codes, workdir / "check")
        v_diff, v_at = fine["swing_v"], (codes["co"], codes["mi"], codes["fi_count"], AMP)
        jc = pool.submit(clock_and_samplers, v_diff)
        jd = pool.submit(loop_lib.lock_state, e, codes, workdir / "check", fine)
        (d, smp), t = jc.result(), jt.result()
        ls = jd.result()
    ps, info = fit_delays(e, d, workdir / "clk", t)        # the same range checks as the settle bench's
    learned = {**tdc_registers(t)}
    states, state_info, frame = state_registers(e, d, workdir / "clk", t, workdir / "tdc")
    learned.update(states)
    learned.update(theta_registers(d, t, smp, frame))
    learned.update(dco_registers(p, codes["co"], codes["mi"]))
    missing = [k for k in LEARNED if not isinstance(learned.get(k), int)]
    if missing:
        raise BenchError(f"no start value for {', '.join(missing)} from the short runs")
    state = {"corner": e["corner"], "codes": codes, "learned": learned,
             "dco": {"fit": p, "fit_points_hz": {str(k): v for k, v in points.items()}, "fit_residual": residual,
                     "fit_step_s": loop_lib.T_MAX},
             "delays_ps": ps, "clock_path": {**info, "v_diff": v_diff, "v_diff_code": list(v_at)},
             "samplers": {"state": state_info, "retimer": smp, "frame_q10": frame},
             "run": {"wall_s": round(time.time() - t0, 1), "cpu_s": round(cpu_s() - c0, 1)}}
    (workdir / "start_state.json").write_text(json.dumps(state, indent=1) + "\n")
    return state, ls


def start_block(state, ls):
    """The `# start state` block: each preloaded value and what it came from."""
    c, g = state["codes"], state["learned"]
    s = state["samplers"]
    ret = s["retimer"]
    rows = [
        ("co", c["co"], "band search (S_COARSE) on the DCO fit at the deck's step, fi 64"),
        ("mi", c["mi"], "band search (S_MID) on the DCO fit at the deck's step, fi 64"),
        ("fi_cnt", ls["fi_cnt"], f"fine check on the transistor DCO: fi* {ls['fi_star']:.2f} (DCO fit "
                                 f"{c['fi_fit']:.2f}); over the deck's start window "
                                 + ", ".join(f"fi {r['fi']} {r['offset_steps']:+.2f}" for r in ls["check_runs"])
                                 + " fine steps"),
        ("integ", ls["integ"], "(64 - fi*) x 2^22"),
        ("g_q16", g["g_q16"], f"TDC fit: step {state['delays_ps']['step']:.3f} ps, P_q8 {g['p_q8']}"),
        ("rf_q10", g["rf_q10"], f"TDC fit: falling offset {state['delays_ps']['off_fall']:.2f} ps - rising "
                                f"{state['delays_ps']['off']:.2f} ps"),
        ("p_q8", g["p_q8"], "TDC fit: 250 ps / step, on the logic's grid of 1/32 step"),
    ]
    for kind, name in (("r", "rising"), ("f", "falling")):
        k = s["state"][kind]
        rows.append((f"d_{kind}_q10", g[f"d_{kind}_q10"], f"clock path: g_0 {name} {k['g0_switch_ps']:.1f} ps after "
                     f"CKV_T; TDC fit: sa {k['sa_ps']:.1f} ps, offset {state['delays_ps']['off']:.2f} ps"))
        rows.append((f"e2_{kind}_q10", g[f"e2_{kind}_q10"], f"the same with sb {k['sb_ps']:.1f} ps"))
    rows[-4] = (rows[-4][0], rows[-4][1], rows[-4][2] + f"; {s['frame_q10']:+d} (the logic's frame)")
    rows += [
        ("th_r_q12", g["th_r_q12"], f"samplers run: CK4 rise {ret['ck4_rise_ps']:.1f} ps after CKV_D, R aperture "
                                    f"{ret['ap_r_ps']:.1f} ps (FREF at fref_buf's output, {ret['fref_buf_ps']:.1f} ps "
                                    f"after the pad); clock path's CKV_D-CKV_T on the tank's "
                                    f"{state['clock_path']['v_diff']:.3f} V; TDC offset; frame"),
        ("thf_abs_q12", g["thf_abs_q12"], f"samplers run: CK4 fall {ret['ck4_fall_ps']:.1f} ps, F aperture "
                                          f"{ret['ap_f_ps']:.1f} ps; the same"),
        ("khat", g["khat"], "DCO fit: 2 (A - B), windows at fi 0 and 128 on the found band"),
        ("scale_q12", g["scale_q12"], "2^36 // khat"),
        ("mstep_q8", g["mstep_q8"], "DCO fit: 2^15 (A - C) // (A - B), C one mid code over"),
    ]
    lines = [f"# start state at {state['corner']} (this bench's short runs; the logic's values as it learns them)"]
    lines += [f"#   {n:<12} {v:>10}   {why}" for n, v, why in rows]
    return "\n".join(lines)


def loop(e):
    """The whole transistor deck, started in lock from this bench's own short runs at the corner
    (loop_start: the codes, the fine check and the logic's learned registers, each computed as the
    logic learns it; the `# start state` block lists them and their sources); loop_lib runs ten
    counted cycles and the 1/4-UI phase step (benches/loop_lib.py says how each figure is taken)."""
    import loop_lib
    work = e["dir"] / "loop"
    work.mkdir(parents=True, exist_ok=True)
    state, ls = loop_start(e, work / "start")
    learned_vh(work / "learned.vh", state["learned"])
    block = start_block(state, ls)
    (work / "start_state.txt").write_text(block + "\n")
    print(block, file=sys.stderr)
    figures = loop_lib.run(e, state, work, ls)
    figures["start_minutes"] = state["run"]["wall_s"] / 60
    figures["start_cpu_minutes"] = state["run"]["cpu_s"] / 60
    common.report(figures)

def model(e):
    raise BenchError("the model bench is not built yet")


BENCHES = {"settle": settle, "loop": loop, "model": model}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        common.fail(f"usage: python3 benches/pll.py {{{'|'.join(BENCHES)}}}")
    common.main(BENCHES[sys.argv[1]])
