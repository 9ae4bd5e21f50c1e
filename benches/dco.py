"""DCO bench: core + coil + bias_cgm on transistors at the corner (signoff sim ... dco --corner C),
loaded by the real cml2cmos with its own loads, as in the loop (dco_lib.circuit), in every run below.

Runs (all in $SIGNOFF_DIR/dco, each code one transient, tank started by a current kick):
0. bias_cgm alone: its operating point, and IDCO after a 1 ns and a 20 us supply ramp and after EN
   goes low and high again; the bench stops with an error if the bias does not start.
1. Every coarse code at both ends of its band: mid 0 and fine 0 (its top), mid 63 and fine 128 (its
   bottom), each read 1 to 3 ns after the kick. Range, coarse steps and coarse overlap come from these
   32 runs.
2. At the coarse code whose band centre lies nearest 4.0 GHz (the loop's band): the mid codes on both
   sides of every binary carry (0 1 2 3 4 7 8 15 16 31 32 63) at fine 0, and fine 128 at mid 0 and 63;
   the largest mid step is the largest of these carry steps and LSB steps, and the mid overlap is the
   smaller fine range (of mid 0 and 63) less the largest mid step, as a share of that fine range.
   These and the fine counts below are read 2 to 4 ns after the kick.
3. Fine counts 0 32 64 96 128 at mid 32 of that band. The fine step is taken
   from the bank's capacitance: the tank C of the five runs (f = 1/(2 pi sqrt(L C))) fitted by a
   quadratic in the count, which is smooth because the units are identical and only the divider bends
   the curve; the largest single step of that fit is the figure (the first one, at count 0).
4. Two runs with every node saved, at the top of the range (largest swing, the R8 case) and at the
   loop's band (coarse as above, mid 32, fine 64): the largest gate-source, gate-drain or
   drain-source voltage of any transistor of dco_core over the window is dco.peak_v (the larger of
   the two; the plan's stress limit, R13), printed with the transistor and its terminal pair; the
   largest voltage between any two terminals of any device, bulk included, is peak_any_v
   (reported: the pair's drains sit above a grounded bulk by design); the differential
   swing and the power (supply current of core, coil and bias; the buffer's own supply apart) are
   those at the loop's band. A third run at the top with AMP 1 shows what the trim down leaves (a #
   line, not a figure). The band's run is longer, for the buffer's clock into the serializer (CKV_P
   and CKV_N, 80 fF each): over its window, 10 to 13.5 ns after the kick, the duty at VDD/2 of the
   output farther from 50 % (ckv_duty_pct) and the slowest 20-80 % edge of either (ckv_edge_ps). At
   slow the duty's last 0.3 points settle with a time constant of about 6 ns (the buffer's AC
   coupling and bias): a duty that still moves by more than DUTY_DRIFT points between the two halves
   of the window (at most 0.2 points from its end value) fails the bench.

6. At slow only, the crossing the slow corner does not reach (R11, R22): the same corner's slow
   transistors, low supply, wcs passives and Q 10 at -40 C, where bias_cgm's current is lowest
   (1.64 mA of core and bias against 3.02 mA at 125 C, issue 25). One run at the reset code
   (coarse 8, mid 32, fine 64, AMP 2): the tank from its operating point, kicked by 2 fC (about
   1 mV), and the growth of its swing 2 to 10 ns after the kick (cold_start_growth_pct_ns, %/ns;
   negative where it dies). About 0.6 CPU-minutes.

Every code's frequency and the fall of its amplitude over its window (%/ns, negative where it
grows) go to dco/dco_codes.csv in the run folder (benches/plot_dco.py draws the bands from it). A
falling amplitude is reported, not failed: 2 ns after a full-amplitude kick a dying code (the slow
corner's lowest, R11) and a live one settling to a lower amplitude both fall; the start-up run from a
small kick tells them apart (R11, later work).

Prints (signoff names them dco.NAME): f_low_ghz, f_high_ghz, coarse_overlap_pct, mid_overlap_pct,
peak_v, peak_any_v, fine_step_khz, mid_step_mhz, coarse_step_mhz, vdiff_v, power_mw, amp_fall_pct_ns
(the fastest fall of any code's amplitude), ckv_duty_pct, ckv_edge_ps, buffer_power_mw, and at
slow cold_start_growth_pct_ns; lines
starting with # are the per-code detail.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, main, report  # noqa: E402
import dco_lib  # noqa: E402

AMP = 2                      # nominal tail, 2.5 mA
MID_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63]
FINE_CODES = [0, 32, 64, 96, 128]
# the frequency runs: settle after the kick, fit window, largest step, and the crossings the fit
# needs (6: 2 ns at 3.45 GHz holds 6 or 7). Against 2 + 3 ns and 3 + 6 ns (signoff sim at typ and
# slow, the same runs refitted) no figure moves by more than 1.1 MHz, 0.05 points or 0.1 kHz
COARSE_RUN = dict(settle=1e-9, window=2e-9, step=4e-12, min_cycles=6)
BAND_RUN = dict(settle=2e-9, window=2e-9, step=4e-12, min_cycles=6)
# the peak runs: 4 ps reads the fast corner's peak_v 0.6 mV higher than 2 ps (1.4560 against 1.4554 V)
PEAK_RUN = dict(settle=5e-9, step=4e-12)
# the band's, also the buffer's clock (13-14 cycles): at 4 ps the edges read 0.3 ps slower and the
# duty 0.01 points lower than at 1 ps (typ, a hand run of this circuit at coarse 7, mid 32, fine 64);
# at slow the window reads the duty 0.05 points above its value at 25-28.5 ns (a 30 ns hand run)
BAND_PEAK_RUN = dict(settle=10e-9, window=3.5e-9, step=4e-12)
DUTY_DRIFT = 0.05            # points, between the window's halves
RESET = (8, 32, 64, 2)       # the sequencer's codes at reset
COLD = -40.0                 # deg C: the cold end of the range, run at slow (6.)


def write_codes(path, corner, sessions):
    """Every code's frequency, one a row (benches/plot_dco.py draws the bands from it)."""
    rows = [f"# corner {corner}", "session,co,mi,fi,amp,f_hz,fall_pct_ns"]
    for name, codes, freqs, falls in sessions:
        rows += [f"{name},{co},{mi},{fi},{amp},{f:.1f},{x:.3f}"
                 for (co, mi, fi, amp), f, x in zip(codes, freqs, falls)]
    path.write_text("\n".join(rows) + "\n")


def run(env):
    work = env["dir"] / "dco"
    # 0. the bias alone: operating point, start-up from a fast and a slow supply ramp, EN off and on
    b = dco_lib.bias_startup(env, work)
    print(f"# bias: IDCO {b['idco_ua']:.2f} uA, ICML {b['icml_ua']:.2f} uA at the operating point; "
          f"IDCO {b['fast_ua']:.2f} uA after a 1 ns ramp, {b['slow_ua']:.2f} uA after a 20 us ramp, "
          f"{b['off_ua']:.3f} uA with EN low, {b['restart_ua']:.2f} uA after EN's return")
    for key in ("fast_ua", "slow_ua", "restart_ua"):
        if abs(b[key] - b["idco_ua"]) > 0.02 * b["idco_ua"]:
            raise BenchError(f"bias_cgm did not start ({key}: {b[key]:.2f} uA against "
                             f"{b['idco_ua']:.2f} uA); see {work}")
    if abs(b["off_ua"]) > 1.0:
        raise BenchError(f"bias_cgm does not stop with EN low ({b['off_ua']:.2f} uA); see {work}")
    # 1. coarse sweep, both ends of every band
    tops = [(co, 0, 0, AMP) for co in range(16)]
    bots = [(co, 63, 128, AMP) for co in range(16)]
    f = dco_lib.frequencies(env, work, tops + bots, name="coarse", load="buffer", **COARSE_RUN)
    fall = -100 * np.array(dco_lib.amplitude_changes(work, "coarse", 32)) / (COARSE_RUN["window"] * 1e9)
    hi, lo = np.array(f[:16]), np.array(f[16:])
    for co in range(16):
        print(f"# coarse {co:2d}: {lo[co] / 1e9:.4f} .. {hi[co] / 1e9:.4f} GHz; amplitude falls "
              f"{fall[16 + co]:+.2f} .. {fall[co]:+.2f} %/ns")
    if np.any(np.diff(hi) >= 0) or np.any(np.diff(lo) >= 0):
        raise BenchError("the coarse bank is not monotonic (frequency must fall as the code rises); "
                         f"see {work}")
    overlap = []
    for co in range(15):
        width = min(hi[co] - lo[co], hi[co + 1] - lo[co + 1])
        overlap.append(100.0 * (hi[co + 1] - lo[co]) / width)
    coarse_step = max(np.max(-np.diff(hi)), np.max(-np.diff(lo)))

    # 2. mid steps and fine range in the loop's band
    centre = dco_lib.freq_of_c((dco_lib.tank_c(hi) + dco_lib.tank_c(lo)) / 2)
    cs = int(np.argmin(np.abs(centre - 4.0e9)))
    print(f"# loop's band: coarse {cs} (centre {centre[cs] / 1e9:.4f} GHz)")
    # every figure of the band from this one session (same settling and window: no mixing of runs)
    mids = [(cs, m, 0, AMP) for m in MID_CODES]
    fines = [(cs, 0, 128, AMP), (cs, 63, 128, AMP)] + [(cs, 32, k, AMP) for k in FINE_CODES if k != 0]
    g = dco_lib.frequencies(env, work, mids + fines, name="band", load="buffer", **BAND_RUN)
    fall_band = -100 * np.array(dco_lib.amplitude_changes(work, "band", len(g))) / (BAND_RUN["window"] * 1e9)
    write_codes(work / "dco_codes.csv", env["corner"],
                [("coarse", tops + bots, f, fall), ("band", mids + fines, g, fall_band)])
    fm = dict(zip(MID_CODES, g[:len(mids)]))
    f_0_128, f_63_128 = g[len(mids)], g[len(mids) + 1]
    ff = dict(zip(FINE_CODES, [fm[32]] + g[len(mids) + 2:]))
    steps = {f"{a}->{b}": fm[a] - fm[b] for a, b in zip(MID_CODES[:-1], MID_CODES[1:])
             if b - a == 1 or b & (b - 1) == 0}
    for k, v in steps.items():
        print(f"# mid step {k}: {v / 1e6:.3f} MHz")
    if min(steps.values()) <= 0:
        raise BenchError(f"a mid step is not positive (the mid bank is not monotonic); see {work}")
    mid_step = max(steps.values())
    fine_range = min(fm[0] - f_0_128, fm[63] - f_63_128)
    print(f"# fine range: {(fm[0] - f_0_128) / 1e6:.3f} MHz at mid 0, "
          f"{(fm[63] - f_63_128) / 1e6:.3f} MHz at mid 63")
    mid_overlap = 100.0 * (fine_range - mid_step) / fine_range

    # 3. fine step from the quadratic C fit
    k = np.array(FINE_CODES, dtype=float)
    c = dco_lib.tank_c([ff[x] for x in FINE_CODES])
    p = np.polyfit(k, c, 2)
    resid = c - np.polyval(p, k)
    print("# fine: " + ", ".join(f"{x}: {ff[x] / 1e9:.6f} GHz" for x in FINE_CODES)
          + f"; fit residual {np.max(np.abs(resid)) * 1e18:.2f} aF")
    counts = np.arange(129)
    fk = dco_lib.freq_of_c(np.polyval(p, counts))
    fine_steps = -np.diff(fk)
    if np.min(fine_steps) <= 0:
        raise BenchError(f"the fine bank is not monotonic; see {work}")
    fine_step = np.max(fine_steps)
    print(f"# fine steps: {fine_steps[0] / 1e3:.1f} kHz at count 0, {fine_steps[-1] / 1e3:.1f} kHz "
          f"at 127; mean {np.mean(fine_steps) / 1e3:.1f} kHz")

    # 4. device peaks and swing
    top = dco_lib.peaks(env, work, (0, 0, 0, AMP), name="peak_top", **PEAK_RUN)
    band = dco_lib.peaks(env, work, (cs, 32, 64, AMP), name="peak_band", **BAND_PEAK_RUN)
    trim = dco_lib.peaks(env, work, (0, 0, 0, AMP - 1), name="peak_top_amp1", **PEAK_RUN)
    for nm, r in (("top", top), ("band", band), ("top with AMP 1 (2.3 mA)", trim)):
        print(f"# peak at the {nm}: {r['peak_v']:.3f} V ({r['device']}); any two terminals {r['peak_any_v']:.3f} V "
              f"({r['device_any']}); swing {r['vdiff_v']:.3f} V; {r['f_hz'] / 1e9:.4f} GHz; {r['power_mw']:.3f} mW")

    # 5. the buffer's clock into the serializer at the loop's band
    for net in ("ckv_p", "ckv_n"):
        c = band[net]
        print(f"# {net.upper()} at the loop's band: duty {c['duty_pct']:.3f} % over {c['cycles']} cycles "
              f"(drift {c['drift_pct']:+.3f} points), rise {c['rise_ps']:.1f} ps, fall {c['fall_ps']:.1f} ps "
              f"(20-80 %, slowest); the buffer's supply {band['buffer_power_mw']:.3f} mW")
        if abs(c["drift_pct"]) > DUTY_DRIFT:
            raise BenchError(f"{net.upper()}'s duty drifts by {c['drift_pct']:+.3f} points over the band's "
                             f"window (at most {DUTY_DRIFT}): not settled; see {work}")
    duty = max((band[n]["duty_pct"] for n in ("ckv_p", "ckv_n")), key=lambda d: abs(d - 50.0))
    edge = max(band[n][k] for n in ("ckv_p", "ckv_n") for k in ("rise_ps", "fall_ps"))

    # 6. at slow: start-up at the reset code from a 1 mV kick at the cold end
    cold = {}
    if env["corner"] == "slow":
        st = dco_lib.start_growth(env, work, RESET, temp=COLD, name="cold_start")
        print(f"# start-up at {COLD:g} C, reset code {RESET}: swing {st['amp_start_v'] * 1e3:.3f} mV -> "
              f"{st['amp_end_v'] * 1e3:.3f} mV over 2-10 ns, {st['f_hz'] / 1e9:.4f} GHz; core, coil and bias "
              f"{st['isup_ma']:.3f} mA at the operating point")
        cold = {"cold_start_growth_pct_ns": st["growth_pct_ns"]}

    report({
        "f_low_ghz": float(np.min(lo)) / 1e9,
        "f_high_ghz": float(np.max(hi)) / 1e9,
        "coarse_overlap_pct": float(min(overlap)),
        "mid_overlap_pct": float(mid_overlap),
        "peak_v": max(top["peak_v"], band["peak_v"]),
        "peak_any_v": max(top["peak_any_v"], band["peak_any_v"]),
        "fine_step_khz": float(fine_step) / 1e3,
        "mid_step_mhz": float(mid_step) / 1e6,
        "coarse_step_mhz": float(coarse_step) / 1e6,
        "vdiff_v": band["vdiff_v"],
        "amp_fall_pct_ns": float(max(np.max(fall), np.max(fall_band))),
        "power_mw": band["power_mw"],
        "ckv_duty_pct": float(duty),
        "ckv_edge_ps": float(edge),
        "buffer_power_mw": band["buffer_power_mw"],
        **cold,
    })


if __name__ == "__main__":
    main(run)
