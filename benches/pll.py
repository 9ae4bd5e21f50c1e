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

The fits, three at once, each simulated at the corner and each only what the behavioural blocks
take; the clock path and the TDC through benches/fitcache.py, which makes them once a corner for
the retimer, settle and loop benches (the same netlists and sources: the same key), and the whole
settle run too, which the loop bench of the corner takes from this one:
- the DCO (benches/dco_lib.py `frequencies`, one session of six 7 ns runs): the tank model of
  behav/dco.va, f = 1 / (2 pi sqrt(L C)), C = c0 + coarse bits + mid bits + fine count x unit, with
  L = 1 nH. Six code points: the reset codes; each bank's MSB switched out (coarse, mid: its own
  weight); the lower coarse and mid bits all switched in (their sum, shared in binary steps, the
  banks being binary copies of one unit); the fine bank empty (the unit). The model meets all six
  exactly (the residual printed is only a check of the arithmetic): the binary split of the lower
  bits is the one assumption, from the banks' construction (doc/failures.md, "DCO: mid bank not
  binary");
- the clock path (benches/clk_lib.py `delays`, one run): the buffer's CKV_D and CKV_T, the Johnson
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
                       frequency, fitted parameters): `loop` starts its deck from it
    shared.json        (fitcache) whether this run made the settle state or took it, and where from
    settle.sp/.log     the deck and ngspice's log; fits/ holds the transistor fits' decks

A fit or a simulation that fails, or a log with no CKR, raises common.BenchError: one line with the
log's path and a non-zero exit, never a figure.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import fitcache  # noqa: E402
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


def fit_dco(e, workdir):
    """Tank capacitances from the transistor DCO at this corner (dco_lib.frequencies): a bit's weight
    is the change of C = 1 / ((2 pi f)^2 L) when that bit alone flips from the reset codes."""
    try:
        import dco_lib
    except ImportError:
        raise BenchError("benches/dco_lib.py is missing: the DCO fit needs the transistor DCO's frequencies") from None
    freqs = list(dco_lib.frequencies(e, workdir, [pt + (AMP,) for pt in DCO_POINTS],
                                     settle=DCO_SETTLE, window=DCO_WINDOW, load="buffer"))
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
    46-stage line), both through fitcache (shared with the other benches of this corner)."""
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
    # the TDC's offsets are times in CKV_T's frame and may fall before FREF; every other is a delay
    bad = [k for k, v in ps.items() if not (abs(v) < 1000) or not (v > 0 or k in ("off", "off_fall"))]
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


# The logic's learned registers as settle_top.v logs them (2^-10 CKV periods, 2^-12 CK4 periods,
# doc/design.md "Logic: register file"), and the names under which loop_top.v preloads them.
LEARNED = {"g_q16": "L_G_Q16", "rf_q10": "L_RF_Q10", "p_q8": "L_P_Q8",
           "d_r_q10": "L_DR_Q10", "d_f_q10": "L_DF_Q10", "e2_r_q10": "L_E2R_Q10", "e2_f_q10": "L_E2F_Q10",
           "th_r_q12": "L_THR_Q12", "thf_abs_q12": "L_THF_Q12", "khat": "L_KHAT",
           "scale_q12": "L_SCALE_Q12", "mstep_q8": "L_MSTEP_Q8"}


def learned_vh(path, learned):
    """loop_top.v's preload of the learned registers from the settle run's last line."""
    bad = [k for k in LEARNED if not isinstance(learned.get(k), int)]
    if bad:
        raise BenchError(f"the settle run logged no numeric {', '.join(bad)}: the loop cannot start on its learned registers")
    lines = ["// Generated by benches/pll.py: the logic's learned registers at the end of the settle run."]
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


def fits(e, workdir):
    """The three short transistor runs at this corner, at once: the clock path and the TDC's fit
    (fitcache: made once a corner for the retimer, settle and loop benches) and the DCO's codes."""
    workdir = Path(workdir)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=3) as pool:
        jc = pool.submit(fitcache.clock_path, e, workdir / "clk")
        jt = pool.submit(fitcache.tdc_fit, e, workdir / "tdc")
        jd = pool.submit(fit_dco, e, workdir / "dco")
        (d, clk_dir), (t, _) = jc.result(), jt.result()
        t_clk_tdc = time.time() - t0
        p, points, residual = jd.result()
    ps, info = fit_delays(e, d, clk_dir, t)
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


def settle_shared(e):
    """settle_run at e's corner through fitcache: the settle bench makes it, and the loop bench of
    the same corner, netlists and sources takes it from there (or makes it, run alone)."""
    return fitcache.shared("settle", e, e["dir"] / "settle", lambda w: settle_run(e, w))


def settle(e):
    result, _ = settle_shared(e)
    common.report(result["figures"])


def loop(e):
    """The whole transistor deck, started in the lock state that this corner's settle run found
    (behavioural, from reset to lock; the settle bench's own run, or this bench's where it runs
    alone): its coarse and mid codes and learned registers; loop_lib checks the fine code on the
    transistor DCO, and runs ten counted cycles and the 1/4-UI phase step (benches/loop_lib.py says
    how each figure is taken). The settle figures are the settle bench's and are not printed here."""
    result, made_in = settle_shared(e)
    import loop_lib
    state = result["state"]
    (e["dir"] / "loop").mkdir(parents=True, exist_ok=True)
    (e["dir"] / "loop" / "settle_state.json").write_text(
        json.dumps({"settle_run": str(made_in), **state}, indent=1) + "\n")
    learned_vh(e["dir"] / "loop" / "learned.vh", state.get("learned", {}))
    common.report(loop_lib.run(e, state, e["dir"] / "loop"))


def model(e):
    raise BenchError("the model bench is not built yet")


BENCHES = {"settle": settle, "loop": loop, "model": model}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        common.fail(f"usage: python3 benches/pll.py {{{'|'.join(BENCHES)}}}")
    common.main(BENCHES[sys.argv[1]])
