"""The clock path on transistors at one corner: the delays that the behavioural blocks and the logic need.

delays(env, workdir, v_diff) runs spice/clkpath.spice (cml2cmos, the synchronous Johnson divide-by-4 tspc_div4 and the
3-bit counter tspc_cnt3, with the plan's wire loads) from the tank at 4 GHz and an ideal 50 uA into ICML (bias_cgm's
output), and returns the figures below. The tank: a sine of v_diff (V, peak, differential) around VDD, the swing that
the caller's own DCO run at the corner gives on the real buffer (dco_lib.swings; a required argument, since the swing
moves with the corner: about 0.36 V at slow), behind each side's share of the coil's parallel loss at the corner's Q,
R_p / 2 = Q w L / 2 (126, 138, 151 ohm at Q 10, 11, 12): the tank's impedance at resonance, seen from the buffer.
The plan's 20 fF of wire sits on VP and VN, the buffer's side of that impedance; every delay is taken from VP - VN
there, and in_swing_v is the swing that reaches it:

    in_to_ckvd_ps      VP-VN rising zero crossing -> CKV_D rising (50 %), through the buffer's stages
    in_to_ckvt_ps      the same to CKV_T rising
    ckvd_to_g0_ps      CKV_D rising -> g_0 at 50 %, both directions (mean; _min, _max)
    ckvd_to_g1_ps      CKV_D rising -> g_1 at 50 %, both directions (mean; _min, _max)
    state_d_ps         the state's transition window referred to CKV_T's rising edge: its centre d
    state_w_ps         its width w: from the earliest 10 % to the latest 90 % point of any g_1 or g_0 edge (a bit
                       between 10 % and 90 % of its swing may be read either way by the TDC's samplers: this band is
                       the aperture taken), referred to the CKV_T edge of the same tank cycle as the CKV_D edge
                       that caused it
    state_d_q10        d in CKV periods x 1024 (the logic's units; above 1024 when d is longer than a period)
    state_w_q10        w in CKV periods x 1024
    ckvd_to_ck4_ps     CKV_D rising -> CK4 rising at the 10 -> 00 wrap (through g1's register and CK4's buffer)
    ck4_to_c_ps        CK4 rising -> c_2 c_1 c_0 (mean; _max)
    duty_{p,n,d,t}_pct duty of CKV_P, CKV_N, CKV_D, CKV_T at VDD/2
    edge_pn_ps         the slowest 20-80 % edge of CKV_P and CKV_N (80 fF each)
    power_mw           the whole path from VDD, ICML included
    in_swing_v         VP - VN at the buffer's input (V, peak: half its peak-to-peak over the measured cycles)
    count_errors       CKV_D edges after which the state (g_1 g_0), read just after the window closes (2 % of a
                       period after the latest 90 % point), is not gray2bin one up on the state read after the edge
                       before: the ideal count is one a CKV_D edge
    c_errors           CK4 periods where c, read just before each CK4 rise, did not step up by one
    r1_errors          design review R1: CK4 rises that do not follow an edge into state 00 (the wrap to 0), and
                       edges into 00 that no CK4 rise follows

Every figure comes from the simulation that this call runs; a missing edge raises BenchError.
Each delay is measured against the clock edge that causes it (a 50 % crossing lags its CKV_D edge by less than one
period at every corner), and summed stage by stage through the buffer, so no delay is cut to its remainder modulo T.
"""

import re
from pathlib import Path

import numpy as np

from common import ROOT, BenchError, ngspice

F_CKV = 4.0e9          # the tank frequency
L_TANK = 1.0e-9        # the coil's differential inductance (spice/coil.spice)
C_WIRE = 20e-15        # each side: the plan's wire from the tank to the buffer
I_CML = 50e-6          # bias_cgm's ICML
T_STOP = 14e-9         # 56 CKV cycles, 14 CK4 cycles
T_SETTLE = 4e-9        # bias and divider start-up left out of every figure
CELLS = ("cml2cmos", "tspc_div4", "tspc_cnt3")
GRAY2BIN = {0: 0, 1: 1, 3: 2, 2: 3}   # (g1 g0) as 2 g1 + g0 -> n mod 4
NODES = ["vp", "vn", "ckv_p", "ckv_n", "ckv_d", "ckv_t", "g_1", "g_0", "ck4", "c_2", "c_1", "c_0",
         "xclk.xbuf.a1", "xclk.xbuf.a2", "xclk.xbuf.a3", "xclk.xbuf.d3", "xclk.xbuf.t3"]
# the buffer's stages from the tank to CKV_D and CKV_T, each with the edge it makes on a rising VP - VN
BUF_D = [("xclk.xbuf.a1", True), ("xclk.xbuf.a2", False), ("xclk.xbuf.a3", True), ("xclk.xbuf.d3", False), ("ckv_d", True)]
BUF_T = BUF_D[:3] + [("xclk.xbuf.t3", False), ("ckv_t", True)]


def source_ohm(q):
    """Each side's share of the tank's parallel loss at resonance: R_p / 2 = Q w L / 2."""
    return q * 2 * np.pi * F_CKV * L_TANK / 2


def _deck(vdd, v_diff, r_side):
    T = 1 / F_CKV
    return f"""* clock path from the tank at the corner's swing
* at DC the buffer's self-biased stages sit mid-rail and its third-stage latch is metastable, which leaves every
* TSPC clock mid-rail and the operating point unsolvable: start the latch at one side
.nodeset v(xclk.xbuf.a3)=0 v(xclk.xbuf.a3b)={{vdd}}
VDD vdd 0 {{vdd}}
* the tank: v_diff / 2 a side around VDD (its centre tap), behind R_p / 2 a side
VTP tkp vdd sin(0 {v_diff / 2:.6g} {F_CKV:g} 0 0 0)
VTN tkn vdd sin(0 {-v_diff / 2:.6g} {F_CKV:g} 0 0 0)
RTP tkp vp {r_side:.6g}
RTN tkn vn {r_side:.6g}
CWP vp 0 {C_WIRE:g}
CWN vn 0 {C_WIRE:g}
IICML vdd icml {I_CML:g}
xclk vdd 0 vp vn icml ckv_p ckv_n ckv_d ckv_t g_1 g_0 ck4 c_2 c_1 c_0 clkpath
.tran 1p {T_STOP:g} 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata clkpath.txt {' '.join(f'v({n})' for n in NODES)}
meas tran clk_ivdd avg i(VDD) from={T_SETTLE + 8 * T:g} to={T_SETTLE + 40 * T:g}
* stop here, so that batch mode never runs the .tran line once more after this section
quit
.endc
"""


def _cross(t, v, level, rising):
    """Times where v crosses level in the given direction, linearly interpolated."""
    above = v > level
    i = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])


def _lags(events, clock, period):
    """Each event's delay after its clock edge, taken modulo the clock's period (stage by stage)."""
    lags = [(e - clock[clock <= e].max()) % period for e in events if (clock <= e).any()]
    if not lags:
        raise BenchError("an edge that the clock path must make is missing")
    return np.array(lags)


def _level(t, v, times, vdd):
    return (np.interp(times, t, v) > vdd / 2).astype(int)


def delays(env, workdir, v_diff):
    """Run the clock path at env's corner in workdir, driven by the tank's differential swing v_diff (V, peak) from
    the caller's own DCO run at that corner, and return its delays (ps), the state's window (ps and CKV periods x
    1024), duty (%), power (mW), the swing at the buffer's input (V) and count errors."""
    if not 0.05 <= float(v_diff) <= 1.5:
        raise BenchError(f"a tank swing of {v_diff} V (peak, differential) is no DCO's: pass dco_lib.swings' figure")
    text = Path(env["netlist"]).read_text().lower()
    missing = [c for c in CELLS if f".subckt {c} " not in text]
    if missing:
        raise BenchError(f"the bench's netlist {env['netlist']} lacks {', '.join(missing)}: "
                         "list them in the bench's cell entry of signoff/ilitrace.toml")
    workdir = Path(workdir)
    vdd = env["vdd"]
    log = ngspice("clkpath", _deck(vdd, float(v_diff), source_ohm(env["coil_q"])), workdir,
                  extra_includes=[ROOT / "spice" / "clkpath.spice"])
    data = workdir / "clkpath.txt"
    if not data.exists():
        raise BenchError(f"ngspice wrote no waveforms for the clock path; see {workdir / 'clkpath.log'}")
    raw = np.loadtxt(data, skiprows=1)
    t, w = raw[:, 0], {n: raw[:, k + 1] for k, n in enumerate(NODES)}
    T = 1 / F_CKV
    half = vdd / 2

    def edges(n, rising, level=half):
        e = _cross(t, w[n], level, rising)
        return e[e > T_SETTLE]

    def both(n):
        return np.sort(np.concatenate([edges(n, True), edges(n, False)]))

    diff = w["vp"] - w["vn"]
    z_rise = _cross(t, diff, 0.0, True)
    z_rise = z_rise[z_rise > T_SETTLE - 2 * T]
    cyc = [(a, b) for a, b in zip(z_rise[:-1], z_rise[1:]) if a > T_SETTLE]
    d_rise = edges("ckv_d", True)
    ck4_rise = edges("ck4", True)
    if len(d_rise) < 30 or len(ck4_rise) < 6 or len(both("g_1")) < 10 or len(both("g_0")) < 10:
        raise BenchError(f"the clock path does not run: {len(d_rise)} CKV_D, {len(ck4_rise)} CK4, "
                         f"{len(both('g_1'))} g_1 and {len(both('g_0'))} g_0 edges; see {workdir / 'clkpath.log'}")
    f = {}
    if len(cyc) < 20:
        raise BenchError(f"VP - VN makes {len(cyc)} cycles after the settling time; see {workdir / 'clkpath.log'}")
    f["in_swing_v"] = float(np.mean([np.ptp(diff[(t >= a) & (t < b)]) / 2 for a, b in cyc]))

    def through(stages):
        """VP - VN rising zero crossing to the last stage's edge, summed stage by stage (each under T), so the
        whole delay comes out, not its remainder modulo T."""
        total, before = 0.0, z_rise
        for node, rising in stages:
            e = _cross(t, w[node], half, rising)
            e = e[e > T_SETTLE - T]
            total += _lags(e[e > T_SETTLE], before, T).mean()
            before = e
        return total
    f["in_to_ckvd_ps"] = through(BUF_D) * 1e12
    f["in_to_ckvt_ps"] = through(BUF_T) * 1e12

    # each state edge against the CKV_D edge that caused it (its 50 % crossing lags that edge by under T), and its
    # 10 % and 90 % points, nearest to that crossing
    lo, hi = 0.1 * vdd, 0.9 * vdd
    g_lag, win_lo, win_hi = {}, [], []
    for n in ("g_1", "g_0"):
        lags = []
        for rising in (True, False):
            mids = edges(n, rising)
            first = _cross(t, w[n], lo if rising else hi, rising)
            last = _cross(t, w[n], hi if rising else lo, rising)
            for x in mids:
                if not ((d_rise <= x).any() and (first < x).any() and (last > x).any()):
                    continue
                cause = d_rise[d_rise <= x].max()
                lags.append(x - cause)
                win_lo.append(first[first < x].max() - cause)
                win_hi.append(last[last > x].min() - cause)
        if not lags:
            raise BenchError(f"{n} makes no edge after CKV_D; see {workdir / 'clkpath.log'}")
        g_lag[n] = np.array(lags) * 1e12
    for n, key in (("g_0", "ckvd_to_g0"), ("g_1", "ckvd_to_g1")):
        f[f"{key}_ps"], f[f"{key}_min_ps"], f[f"{key}_max_ps"] = g_lag[n].mean(), g_lag[n].min(), g_lag[n].max()
    # refer the window to CKV_T: the CKV_T edge of the tank cycle whose CKV_D edge caused the state edge
    skew = (f["in_to_ckvd_ps"] - f["in_to_ckvt_ps"]) * 1e-12
    start, end = min(win_lo) + skew, max(win_hi) + skew
    f["state_d_ps"] = (start + end) / 2 * 1e12
    f["state_w_ps"] = (end - start) * 1e12
    f["state_d_q10"] = f["state_d_ps"] * 1e-12 / T * 1024
    f["state_w_q10"] = f["state_w_ps"] * 1e-12 / T * 1024

    # CK4 = not g1 through its own buffer: each CK4 rise against the CKV_D edge that took g_1 down (the one g_1 fall
    # within two periods of it), so a delay longer than one period comes out whole
    g1_fall = edges("g_1", False)
    ck4_lag = []
    for x in ck4_rise:
        near = g1_fall[np.abs(g1_fall - x) < 2 * T]          # one g_1 fall in four CKV periods
        if len(near) == 1 and (d_rise <= near[0]).any():
            ck4_lag.append(x - d_rise[d_rise <= near[0]].max())
    if not ck4_lag:
        raise BenchError(f"no CK4 rise follows a fall of g_1; see {workdir / 'clkpath.log'}")
    ck4_lag = np.array(ck4_lag)
    f["ckvd_to_ck4_ps"] = ck4_lag.mean() * 1e12
    c = _lags(np.concatenate([both("c_2"), both("c_1"), both("c_0")]), ck4_rise, 4 * T)
    f["ck4_to_c_ps"], f["ck4_to_c_max_ps"] = c.mean() * 1e12, c.max() * 1e12

    for n, key in (("ckv_p", "p"), ("ckv_n", "n"), ("ckv_d", "d"), ("ckv_t", "t")):
        r, fl = edges(n, True), edges(n, False)
        highs = [fl[fl > x][0] - x for x in r[:-1] if (fl > x).any()]
        if len(highs) < 20:
            raise BenchError(f"{n} has too few edges to give its duty; see {workdir / 'clkpath.log'}")
        f[f"duty_{key}_pct"] = 100 * np.mean(highs) / np.mean(np.diff(r))
    slow = []
    for n in ("ckv_p", "ckv_n"):
        lo_, hi_ = _cross(t, w[n], 0.2 * vdd, True), _cross(t, w[n], 0.8 * vdd, True)
        lo_, hi_ = lo_[lo_ > T_SETTLE], hi_[hi_ > T_SETTLE]
        slow += [h - lo_[lo_ < h].max() for h in hi_ if (lo_ < h).any()]
        hi_, lo_ = _cross(t, w[n], 0.8 * vdd, False), _cross(t, w[n], 0.2 * vdd, False)
        hi_, lo_ = hi_[hi_ > T_SETTLE], lo_[lo_ > T_SETTLE]
        slow += [x - hi_[hi_ < x].max() for x in lo_ if (hi_ < x).any()]
    f["edge_pn_ps"] = max(slow) * 1e12

    m = re.search(r"(?im)^\s*clk_ivdd\s*=\s*([-+0-9.eE]+)", log)
    if not m:
        raise BenchError(f"the supply current of the clock path was not measured; see {workdir / 'clkpath.log'}")
    f["power_mw"] = -float(m.group(1)) * vdd * 1e3

    # the count: the state after each CKV_D edge k, read when the window has closed (once settled) and before the
    # next edge's window opens, must be gray2bin one up on the last (one state an edge, the ideal count)
    read = max(win_hi) + 0.02 * T                   # just after the window closes
    if read > T + min(win_lo) - 0.02 * T:
        raise BenchError(f"the state's transition window ({f['state_w_ps']:.0f} ps) fills the CKV period: "
                         f"no instant reads a settled state; see {workdir / 'clkpath.log'}")
    ks = d_rise[(d_rise > T_SETTLE + 2 * T) & (d_rise < t[-1] - 2 * T)]
    n_k = np.array([GRAY2BIN[2 * a + b] for a, b in zip(_level(t, w["g_1"], ks + read, vdd),
                                                         _level(t, w["g_0"], ks + read, vdd))])
    f["count_errors"] = int(np.sum((np.diff(n_k) - 1) % 4 != 0))
    # design review R1: every CK4 rise follows (by ckvd_to_ck4) an edge that takes the state to 00, and every such
    # edge is followed by a CK4 rise
    lag4 = ck4_lag.mean()
    wraps = ks[n_k == 0]
    inner = ck4_rise[(ck4_rise > ks[0] + lag4 + T / 2) & (ck4_rise < ks[-1] + lag4 - T / 2)]
    r1 = sum(int(np.min(np.abs(wraps + lag4 - x)) > T / 2) if len(wraps) else 1 for x in inner)
    wraps_in = wraps[(wraps + lag4 > inner[0] - T / 2) & (wraps + lag4 < inner[-1] + T / 2)] if len(inner) else wraps
    r1 += sum(int(np.min(np.abs(inner - lag4 - x)) > T / 2) if len(inner) else 1 for x in wraps_in)
    f["r1_errors"] = int(r1)
    ck4_late = ck4_rise[ck4_rise > T_SETTLE + 4 * T] - 2e-12
    n_c = sum(_level(t, w[f"c_{i}"], ck4_late, vdd) << i for i in range(3))
    f["c_errors"] = int(np.sum((np.diff(n_c) - 1) % 8 != 0))
    return f
