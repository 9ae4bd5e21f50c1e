"""Bench `tdc`: the 46-stage vernier tdc on transistors at signoff's corner (benches/tdc_lib.py).

Prints the figures of the locked rows:
  step_ps          the mean step over the line, (s_45 - s_0) / 45, both transition polarities
  range_ps         s_45 - s_0, cut short at the first stage with a wrong bit
and, reported:
  offset_ps        q_i samples ckv/2 at FREF + offset + i x step for transitions that rise in q
  offset_fall_ps   the same for transitions that fall; rf_offset_ps = fall - rise
  dnl_lsb          the largest |single step / mean step - 1|
  power_mw         the tdc's supply over the ten conversions
  devices          transistors in the tdc subcircuit, counted from the simulated netlist
  valid_ns         the latest time after FREF at which a bit of q settles (within 10 % of its rail)
  last_pulse_ps    the narrowest ckv/2 pulse at stage 45; last_pulse_stages in fast stage delays
  sa_offset_ps     sa's sampling instant after FREF; sb_delay_ps: D, sb's after sa's
  sampler_skew_ps  the largest |rising - falling| decision instant of a state sampler (sa, sb), against
                   FREF: how far apart in time it reads a rising and a falling g bit (the row
                   sampler_skew); sa_skew_ps and sb_skew_ps each sampler's falling less rising instant
                   (positive: a rising g bit is read earlier)
  wrong_bits       bits of q against ckv/2 at their samplers (ten conversions x 46)
  sab_errors       bits of sa and sb against the state before and after its step
  valid_ns counts the judged bits; bits with a data edge within a step of their decision (two in
  the sampler's late direction) are not judged:
  undecided_bits   those still between the rails when read (metastable; the logic's register resolves them)
  edge_settle_ns   the latest time after FREF at which one of them reached its rail
  fref_edge_ps     fref_buf's output (the TDC's FREF) into its load, 20-80 %, the slower direction
  fref_delay_ps    fref_buf's delay, input A to Y at vdd/2 (mean of both directions)
FREF is fref_buf's output Y throughout (the pad's source drives its input through 50 ohm).
At fast, and not under mismatch, the slide scan after it (tdc_lib.scan: FREF slid 4 ps a conversion,
40 conversions from where the first transition turns falling), in the line run's step:
  code_hold_lsb    the longest slide that leaves the code unmoved, successive conversions with one
                   code x 4 ps (the row tdc_code_hold); code_hold_fall_lsb over falling first
                   transitions alone
  slide_error_lsb  the largest |code change - 16 ps / step| over the scan's 16 ps windows whose two
                   first transitions have the same sign (the retimer row's test on the scan);
                   slide_error_fall_lsb over falling ones; slide_windows, slide_windows_fall their count
  scan_undecided_bits  bits read within 10 % of vdd of vdd/2; scan_cpu_minutes the scan's own CPU
"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tdc_lib  # noqa: E402
from common import main, report  # noqa: E402


def run(env):
    work = env["dir"] / "tdc"
    m = tdc_lib.measure(env, work)
    if m["bad"]:
        print(f"note: wrong bits at stages {m['bad'][:8]}; see {work}", file=sys.stderr)
    if m["sab_errors"]:
        print(f"note: {m['sab_errors']} wrong bits of sa, sb; see {work}", file=sys.stderr)
    steps = m["steps"]
    report({
        "step_ps": m["step"] * 1e12,
        "range_ps": m["span"] * 1e12,
        "offset_ps": m["offset"] * 1e12,
        "offset_fall_ps": m["offset_fall"] * 1e12,
        "rf_offset_ps": (m["offset_fall"] - m["offset"]) * 1e12,
        "dnl_lsb": float(max(abs(steps / m["step"] - 1))),
        "power_mw": m["power"] * 1e3,
        "devices": m["devices"],
        "valid_ns": m["valid"] * 1e9,
        "last_pulse_ps": m["last_pulse"] * 1e12,
        "last_pulse_stages": m["last_pulse"] / m["fast_stage"],
        "fast_stage_ps": m["fast_stage"] * 1e12,
        "slow_stage_ps": m["slow_stage"] * 1e12,
        "sa_offset_ps": m["sa_offset"] * 1e12,
        "sb_delay_ps": m["sb_delay"] * 1e12,
        "sampler_skew_ps": m["sampler_skew"] * 1e12,
        "sa_skew_ps": (m["state_instants"][("sa", 0)] - m["state_instants"][("sa", 1)]) * 1e12,
        "sb_skew_ps": (m["state_instants"][("sb", 0)] - m["state_instants"][("sb", 1)]) * 1e12,
        "wrong_bits": m["wrong_bits"],
        "sab_errors": m["sab_errors"],
        "undecided_bits": m["undecided"],
        "edge_settle_ns": m["settle_at_edge"] * 1e9,
        "fref_edge_ps": m["fref_edge"] * 1e12,
        "fref_delay_ps": m["fref_delay"] * 1e12,
    })
    if env["corner"] == tdc_lib.SCAN_CORNER and not os.environ.get("SIGNOFF_SEED"):
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        f = tdc_lib.scan(env, env["dir"] / "scan", m["step"])
        done = resource.getrusage(resource.RUSAGE_CHILDREN)
        report({"code_hold_lsb": f["hold"], "code_hold_fall_lsb": f["hold_fall"],
                "slide_error_lsb": f["error"], "slide_error_fall_lsb": f["error_fall"],
                "slide_windows": f["windows"], "slide_windows_fall": f["windows_fall"],
                "scan_undecided_bits": f["scan_undecided"],
                "scan_cpu_minutes": (done.ru_utime + done.ru_stime - cpu.ru_utime - cpu.ru_stime) / 60})
    (work / "steps.csv").write_text("stage,sample_ps,step_ps\n" + "".join(
        f"{i},{(m['s'][:, i] - m['s'][:, 0]).mean() * 1e12:.3f},"
        f"{steps[i] * 1e12 if i < len(steps) else float('nan'):.3f}\n" for i in range(tdc_lib.N)))


if __name__ == "__main__":
    main(run)
