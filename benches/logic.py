"""The logic bench: ilitrace_logic in Icarus around the behavioural loop of benches/logic/, one run a
case, and the figures that signoff reads under the bench's name:

    failures        checks that failed, over every case
    checks          checks made, over every case
    CASE_checks, CASE_failures          the same for each case (reported)
    CASE_NAME       each figure a case prints (reported), for example power_up_lock_time_us
    lock_time_us    LOCK's rise after RST_N's release in power_up (reported; the specification
                    gives lock time no limit)

    python3 benches/logic.py [--model FILE] [--cases a,b] [--out DIR] [--rtl DIR]

The loop (benches/logic/lb_loop.sv, lb_retimer.sv) runs in event time: the DCO's rising edges from
the tank equation of behav/dco.va (a new code is taken at the next edge), CKV_D and CKV_T behind
them, CK4 and the counter, the TDC's q from CKV/2 at each stage's instant (rising and falling
transitions at their own offsets), sa and sb read at random within the clock path's window about
each state switch (rising g bits the samplers' skew earlier than falling ones), and the retimer's
contract with a metastable window about each sampler's instant. Its values are
benches/logic/model.toml, one table a corner, written into the run folder as the bench's task
`load_model`. FREF is ideal, the DCO and the reference have no noise, and the AMP code does not act
on the tank.

| case | what | checks |
|---|---|---|
| power_up | RST_N alone, no SPI frame | outputs known and at reset values in reset; lock within 16,384 cycles; nearest band; lock held, frequency, fine code in range; STATUS, KDCO, TDC_P, STATE_D read against the loop; no count error in lock |
| reset_in_search | RST_N again once the search has moved a code | codes and flags reset at once; relock |
| fref_stop | FREF stopped in lock, then back at another phase | LOCK low within 2,048 CK4 periods and while stopped; reset codes reloaded; relock; STATUS bit 7 |
| fallback | FORCE_R written in lock | force_r, CTRL read back, R path only for 2,048 cycles, lock held |
| drift | the tank drifts up three mid steps and back, 6,000 cycles each way | mid code re-centred, lock and fine code never railed, abs(phi_E) at most 1/4 UI |
| band_low, band_high | the target 1.5 MHz inside the lowest (highest) frequency | edge codes, lock held |
| window_move | the divider's outputs move +60 ps, then -60 ps, in lock | lock held, no count error |
| exact_32 | the reset codes at exactly 32 f_ref, sa in the middle of the window | lock, no cal_fail, no count error (R24) |
| cal_fail_tdc | the TDC line dead | cal_fail within 32,768 cycles, never LOCK, STATUS, RESTART re-arms |
| gain_x3 | every bank step three times the fitted one, about the same reset frequency | lock, KDCO read against the tripled fine step |
| hold | HOLD written in lock for 30 us, the eight learned values read meanwhile (R34) | each value read as the register holds it; LOCK, the codes, the sequencer and the learned values unchanged; lock held after the release, no search |
| kdco_count_error | one count error at the last sample of K_DCO window A (both state samplers read one state on), a 4-cycle slip at window C's last (the retimer's captures read the counter one on) (R36) | each planted error seen against the truth; KDCO within 5 %, the mid step within 5 % of the loop's |
| fallback_f | FREF moved in ALIGN so that lock comes on the F path at the R sampler's instant, then FORCE_R (R37) | locked on F; R path only for 2,048 cycles with no search and LOCK high; lock held |
| out_of_range | the target 100 kHz inside the range's lowest frequency, where the fine code rails in lock (R37) | cal_fail within 32,768 cycles, held, LOCK low |
| phase_hit | FREF phase hits of 1/2 UI, then 1.5 UI, in lock (R49) | back to LOCK and abs(phi_E) < 1/8 for 64 cycles, no search, the same codes; no loss at 1/2 UI; the relock times reported |
| sweep_up, sweep_down | the DCO held 1 MHz above (below) the target | no count error in any of 16 phase bins of the CK4 period, both paths (R1) |
| corner_slow, corner_fast | every value of the loop at that corner | lock, the measured TDC period and state window, no count error in lock, then none with the DCO held 1 MHz off (R14, R18) |

Every case also checks that no output is x or z at any CK4 edge after reset and that the fine word
is a thermometer. The truth is CKV_T's phase at q_0's instant at each FREF edge, and R_V may differ
from it by a constant count, which R_R absorbs: a count error is a sample whose whole-count
difference from the truth is not the most common one of its set (the samples in lock, or every
sample of a sweep).

The logic is rtl/*.sv of the tree it runs in (or --rtl). Every line a case prints must be a check,
a figure or its closing count, and the count must agree with the checks read: anything else (a
compiler error, a line that is not understood, a missing end line, a vvp crash, output on stderr,
an x where a number belongs) stops the bench with the log's path and exit status 1, and prints no
figure.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import cpu_minutes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
CASES = ["power_up", "reset_in_search", "fref_stop", "fallback", "drift", "band_low", "band_high",
         "window_move", "exact_32", "cal_fail_tdc", "gain_x3", "hold", "kdco_count_error", "fallback_f",
         "out_of_range", "phase_hit", "sweep_up", "sweep_down", "corner_slow", "corner_fast"]
CORNERS = ("typ", "slow", "fast")
CASE_MINUTES = 30        # a case that runs longer than this is a hung simulator, not a result

# the model's keys and where the bench keeps each
TARGETS = {"fref_ps": "fref_ps", "ret_aperture_ps": "u_ret.ret_aperture_ps",
           "ret_window_ps": "u_ret.ret_window_ps", "ret_ckr_ps": "u_ret.ret_ckr_ps"}
LOOP_KEYS = ["l_coil_h", "c0_f", "cfi_f", "t_buf_d_ps", "t_buf_t_ps", "t_ck4_ps", "t_cnt_ps",
             "state_d_ps", "state_w_ps", "sampler_skew_ps", "tdc_step_ps", "tdc_off_ps",
             "tdc_off_fall_ps", "tdc_sa_ps", "tdc_d_ps", "tdc_aperture_ps", "tdc_valid_ps"]
TARGETS.update({k: f"u_loop.{k}" for k in LOOP_KEYS})
ARRAYS = {"cco_f": 4, "cmi_f": 6}

# the ports the bench drives, and the optional ones it drives when the logic has them
BASE_PORTS = {"ckr", "ckr_cap", "ck4", "rst_n", "q", "sa", "sb", "cr", "cf", "path",
              "co", "mi", "fi", "amp", "sel_fall", "force_r", "lock"}
SPI_PORTS = {"spi_csn", "spi_sck", "spi_mosi", "spi_miso"}

CHECK = re.compile(r"check (\S+) (\S+) (pass|fail)(?: (.*))?$")
FIGURE = re.compile(r"figure (\S+) (\S+) (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
END = re.compile(r"end (\S+) checks=(\d+) failures=(\d+)$")


class BenchError(Exception):
    """The bench could not give its figures: the message says why and where the log is."""


def model_svh(path):
    """The task load_model(corner) from the model file; every key present and finite, no other."""
    try:
        model = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the model file {path} cannot be read: {error}") from None
    lines = ["task automatic load_model(input string corner);"]
    for n, corner in enumerate(CORNERS):
        table = model.get(corner)
        if not isinstance(table, dict):
            raise BenchError(f"the model file {path} has no [{corner}] table")
        need = set(TARGETS) | set(ARRAYS)
        if set(table) != need:
            raise BenchError(f"the model file's [{corner}] lacks {sorted(need - set(table))} and has "
                             f"unknown {sorted(set(table) - need)}")
        lines.append(f"  {'if' if n == 0 else 'else if'} (corner == \"{corner}\") begin")
        for key, target in TARGETS.items():
            lines.append(f"    {target} = {number(table[key], corner, key)};")
        for key, size in ARRAYS.items():
            values = table[key]
            if not isinstance(values, list) or len(values) != size:
                raise BenchError(f"the model file's [{corner}] {key} must be a list of {size}")
            for i, v in enumerate(values):
                lines.append(f"    u_loop.{key}[{i}] = {number(v, corner, key)};")
        lines.append("  end")
    lines += ["  else $display(\"error tb_logic: no model for corner %s\", corner);", "endtask", ""]
    return "\n".join(lines)


def number(value, corner, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"the model file's [{corner}] {key} is not a finite number: {value!r}")
    return repr(float(value))


def logic_ports(files):
    """The port names of ilitrace_logic, from its module header."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", "\n".join(f.read_text() for f in files), flags=re.S)
    m = re.search(r"module\s+ilitrace_logic\b.*?\)\s*\((.*?)\);", text, re.S)
    if not m:
        raise BenchError("no module ilitrace_logic with a port list in rtl/*.sv")
    return set(re.findall(r"(\w+)\s*(?:,|$)", m.group(1).strip(), re.M))


def defines(ports):
    """+define flags for the optional ports; an unknown port is an error (the bench would leave it
    floating)."""
    unknown = ports - BASE_PORTS - SPI_PORTS - {"cal_fail"}
    if unknown:
        raise BenchError(f"ilitrace_logic has ports that the bench does not drive: {sorted(unknown)}")
    missing = BASE_PORTS - ports
    if missing:
        raise BenchError(f"ilitrace_logic lacks the contract's ports {sorted(missing)}")
    flags = []
    if SPI_PORTS <= ports:
        flags.append("-DLB_SPI")
    elif SPI_PORTS & ports:
        raise BenchError(f"ilitrace_logic has only part of the SPI port: {sorted(SPI_PORTS & ports)}")
    if "cal_fail" in ports:
        flags.append("-DLB_CAL_FAIL")
    return flags


def parse(case, text):
    """(checks, failures, figures, failed check lines) of one case's output; BenchError on anything
    that is not a line of the bench's own."""
    checks, failed, figures, ended = 0, [], {}, None
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ended is not None:
            raise BenchError(f"line {n} after the end line: {line!r}")
        if m := CHECK.match(line):
            if m.group(1) != case:
                raise BenchError(f"line {n} is of case {m.group(1)}, not {case}: {line!r}")
            checks += 1
            if m.group(3) == "fail":
                failed.append(f"{m.group(2)}: {m.group(4) or ''}")
        elif m := FIGURE.match(line):
            if m.group(1) != case:
                raise BenchError(f"line {n} is of case {m.group(1)}, not {case}: {line!r}")
            if m.group(2) in figures:
                raise BenchError(f"figure {m.group(2)} printed twice")
            figures[m.group(2)] = float(m.group(3))
        elif m := END.match(line):
            if m.group(1) != case:
                raise BenchError(f"the end line is of case {m.group(1)}, not {case}")
            ended = (int(m.group(2)), int(m.group(3)))
        else:
            raise BenchError(f"line {n} is not a line of the bench: {line!r}")
    if ended is None:
        raise BenchError("no end line: the case did not finish")
    if ended != (checks, len(failed)):
        raise BenchError(f"the end line counts {ended[0]} checks and {ended[1]} failures, the lines "
                         f"{checks} and {len(failed)}")
    if checks == 0:
        raise BenchError("the case made no check")
    return checks, len(failed), figures, failed


def compile_bench(run, model, rtl_dir):
    rtl = sorted(Path(rtl_dir).glob("*.sv"))
    if not rtl:
        raise BenchError(f"no {rtl_dir}/*.sv")
    (run / "lb_model.svh").write_text(model_svh(model))
    flags = defines(logic_ports(rtl))
    sources = [BENCH / "lb_loop.sv", BENCH / "lb_retimer.sv", BENCH / "tb_logic.sv"] + rtl
    log = run / "compile.log"
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(run / "tb_logic.vvp"),
           "-I", str(run), "-s", "tb_logic", *flags, *map(str, sources)]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    log.write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed; see {log}")
    return flags


def run_case(run, case):
    log = run / f"{case}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(run / "tb_logic.vvp"), f"+case={case}"], cwd=run,
                              capture_output=True, text=True, timeout=CASE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"case {case} ran past {CASE_MINUTES} minutes; see {log}") from None
    log.write_text(done.stdout + ("\n--- stderr\n" + done.stderr if done.stderr else ""))
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} in case {case}; see {log}")
    if done.stderr.strip():
        raise BenchError(f"vvp wrote to stderr in case {case}; see {log}")
    try:
        return parse(case, done.stdout)
    except BenchError as error:
        raise BenchError(f"case {case}: {error}; see {log}") from None


# ---- the logic's own learning at given loop values (the model bench's) ---------------------------

LEARN_FIGURES = ("lock_time_us", "co", "mi", "fi", "khat", "scale_q12", "p_q8", "g_q16", "rf_q10",
                 "mstep_q8", "gpi_trk_q12", "loop_fine_hz", "loop_f_hz", "loop_mid_hz", "loop_period_steps",
                 "latency_cycles", "latency", "step_jump_lsb", "step_want_lsb")


# the learning run's measured line: each of the 46 stages' instant from stage 0 (ps), in place of
# i x tdc_step_ps (model.toml's cases keep the even line)
LEARN_ARRAYS = {"tdc_inst_ps": 46}


def learn_svh(values):
    """The task load_values() of benches/logic/tb_learn.sv: one table of model.toml's keys and the
    measured line's instants (tdc_inst_ps), every key present and finite, no other."""
    need = set(TARGETS) | set(ARRAYS) | set(LEARN_ARRAYS)
    if set(values) != need:
        raise BenchError(f"the learning run's values lack {sorted(need - set(values))} and have "
                         f"unknown {sorted(set(values) - need)}")
    lines = ["task automatic load_values();"]
    for key, target in TARGETS.items():
        lines.append(f"  {target} = {number(values[key], 'learn', key)};")
    lines.append("  u_loop.tdc_inst_set = 1'b1;")
    for key, size in {**ARRAYS, **LEARN_ARRAYS}.items():
        vals = values[key]
        if not isinstance(vals, (list, tuple)) or len(vals) != size:
            raise BenchError(f"the learning run's {key} must be a list of {size}")
        if key in LEARN_ARRAYS and not all(b > a for a, b in zip(vals, vals[1:])):
            raise BenchError(f"the learning run's {key} must rise stage by stage")
        for i, v in enumerate(vals):
            lines.append(f"  u_loop.{key}[{i}] = {number(v, 'learn', key)};")
    return "\n".join(lines + ["endtask", ""])


def learn(values, out, rtl_dir=ROOT / "rtl", minutes=CASE_MINUTES):
    """ilitrace_logic's own learning from RST_N to lock around the behavioural loop with `values`
    (model.toml's keys), in Icarus (benches/logic/tb_learn.sv), in the folder out. Returns the
    figures of its log (LEARN_FIGURES: the learned registers khat, scale_q12, p_q8, g_q16, rf_q10,
    mstep_q8 as the logic holds them, the found codes, the loop's own fine step and period at them,
    and the fine code's answer to a quarter-UI step: latency_cycles, the CKR edges from the FREF
    edge to the fine code's move, and latency, the same in reference periods to that CKR edge).
    A failed check, a missing figure or anything the bench does not understand is a BenchError."""
    run = Path(out).resolve()
    run.mkdir(parents=True, exist_ok=True)
    rtl = sorted(Path(rtl_dir).glob("*.sv"))
    if not rtl:
        raise BenchError(f"no {rtl_dir}/*.sv")
    flags = defines(logic_ports(rtl))
    if "-DLB_SPI" not in flags or "-DLB_CAL_FAIL" not in flags:
        raise BenchError("the learning run needs ilitrace_logic's SPI and cal_fail ports")
    (run / "lb_learn.svh").write_text(learn_svh(values))
    log = run / "learn.log"
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(run / "tb_learn.vvp"), "-I", str(run),
           "-s", "tb_learn", str(BENCH / "lb_loop.sv"), str(BENCH / "lb_retimer.sv"), str(BENCH / "tb_learn.sv"),
           *map(str, rtl)]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (run / "compile.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed; see {run / 'compile.log'}")
    try:
        done = subprocess.run(["vvp", "-n", str(run / "tb_learn.vvp")], cwd=run, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the learning run went past {minutes} minutes; see {run}") from None
    log.write_text(done.stdout + ("\n--- stderr\n" + done.stderr if done.stderr else ""))
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"vvp failed in the learning run (exit {done.returncode}); see {log}")
    try:
        checks, failures, figures, failed = parse("learn", done.stdout)
    except BenchError as error:
        raise BenchError(f"the learning run: {error}; see {log}") from None
    if failures:
        raise BenchError(f"the learning run failed {failures} of {checks} checks ({'; '.join(failed)}); see {log}")
    missing = [k for k in LEARN_FIGURES if k not in figures]
    if missing:
        raise BenchError(f"the learning run printed no {', '.join(missing)}; see {log}")
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--model", default=str(BENCH / "model.toml"))
    ap.add_argument("--cases", default=",".join(CASES))
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="the logic's sources (default rtl/)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "work-bench" / "logic"))
    args = ap.parse_args(argv)
    start = time.time()
    cases = [c for c in args.cases.split(",") if c]
    unknown = [c for c in cases if c not in CASES]
    if unknown or not cases:
        print(f"error: unknown cases {unknown}; the cases are {', '.join(CASES)}", file=sys.stderr)
        return 2
    run = Path(args.out).resolve() / "logic"
    run.mkdir(parents=True, exist_ok=True)
    try:
        flags = compile_bench(run, args.model, args.rtl)
        results = {case: run_case(run, case) for case in cases}
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = sum(r[0] for r in results.values())
    failed = sum(r[1] for r in results.values())
    for case, (checks, failures, figures, lines) in results.items():
        for line in lines:
            print(f"note: {case} {line}", file=sys.stderr)
    if "-DLB_SPI" not in flags:
        print("note: the logic has no SPI port: the cases that write a register fail", file=sys.stderr)
    print(f"failures = {failed}")
    print(f"checks = {total}")
    for case, (checks, failures, figures, _) in results.items():
        print(f"{case}_checks = {checks}")
        print(f"{case}_failures = {failures}")
        for name, value in figures.items():
            print(f"{case}_{name} = {value:.6g}")
    if "power_up" in results and "lock_time_us" in results["power_up"][2]:
        print(f"lock_time_us = {results['power_up'][2]['lock_time_us']:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.6g}")
    print(f"wall_minutes = {(time.time() - start) / 60:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
