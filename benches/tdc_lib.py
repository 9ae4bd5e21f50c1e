"""The vernier TDC on transistors at one corner: its samplers' apertures, then the line in its bench.

ngspice runs at the corner that signoff names (all in measure()):

1. aperture_deck, eight small decks: for an even stage (rising-edge sampler) and an odd one
   (falling-edge sampler), each with the stages before it and the one after it from ideal edges
   through line inverters, and for a rising and a falling edge at the sampler's data input, the data
   edge's delay after FREF's is bisected until the bit flips: a = t(data at vdd/2) - t(FREF line at
   vdd/2), both at the stage's inputs, is where that sampler decides. The same for the state samplers
   sa and sb, on the front behind five quiet stages, for a rising and a falling g_1 step at the TDC's
   port, against FREF's at the port (fref_buf's Y): their skew is the difference between the two
   directions' instants (sampler_skew). Each bisection starts from a 16 ps bracket around the corner's known flip
   and widens only where a bracket end does not hold (bracketed()). Under mismatch a deck draws its
   devices in the order of its lines: every deck holds its sampler in the place it had in the single
   aperture deck before, so a mismatch seed gives each sampler the same draw as there.
2. line_deck: spice/tdc.spice in the plan's bench. CKV_T from cml2cmos's TDC branch, fed by a
   tank-like sine; FREF from the pad (50 ohm, 100 ps edges) through fref_buf, ten conversions at a
   5 ns period (the
   phase against CKV slides 0.3 CKV periods a conversion). At each conversion and stage, the ckv/2
   edge of each direction nearest the sampler's decision is traced back, stage by stage, to the
   CKV_T rising edge that made it: the stage samples, in CKV_T's time, at
   s_i = t(FREF at stage i) + a - (that edge's delay from CKV_T to stage i).

FREF in these decks is what the TDC takes: fref_buf's output Y (FREF_I in spice/top.spice), from the
pad source through 50 ohm into its input, with 30 fF of wire and the retimer's samplers on Y. Every
time "from FREF" (offsets, sa's instant, the state samplers' instants) is from Y's crossing; the
aperture and state searches' delays (AP_KNOWN, G_SWITCH) are from the pad source's edge. The stage
searches drive the line at f_0 from ideal edges through line inverters, as the front does: no FREF
pin is in those decks, and their apertures are read between the stage's own inputs.

Conventions (doc/design.md): q_i is ckv/2's level at FREF + offset + i x step. A transition is
"rising" where q goes 0 -> 1 with i (ckv/2 rises in time). Times are taken at vdd/2 at the TDC's
ports. Every figure comes from these runs; a missing crossing or an edge that cannot be traced is an
error, never a default.
"""

import re
import sys
from pathlib import Path

import numpy as np

import common
from common import ROOT, BenchError, ngspice

N = 46                  # stages
T_FREF = 5e-9           # the bench's FREF period (the part's is 8 ns)
CONVERSIONS = 10
F_CKV = 4.06e9          # the tank
V_DIFF = 0.37           # tank swing, peak differential, around VDD
I_CML = 50e-6           # bias_cgm's ICML
T0 = 3.5e-9             # the first FREF edge: at slow the buffer starts CKV_T near 1.8 ns and ckv/2
                        # reaches stage 45 near 4.6 ns, before FREF does
FREF_EDGE = 100e-12     # the pad's edges, 0-100 %
R_SOURCE = 50.0         # the pad's source
C_FREF_WIRE = 30e-15    # FREF's wire, fref_buf to the TDC and the retimer (the plan's 30 fF)
C_FREF_RET = 2.5e-15    # the retimer's two FREF samplers (ret_dff inputs): by hand at slow, fref_buf's
                        # delay and edge into the TDC, the wire and one retimer's r1, f1 match the TDC,
                        # the wire and 2.5 fF (107.4 against 107.2 ps, 37.4 against 37.1 ps)
READ = 4.9e-9           # q, sa, sb are read this long after each FREF edge (just before the next)
FIT_CONVERSIONS = 4     # the settle, loop and retimer benches' fit of the behavioural TDC (step()):
                        # each code holds about four transitions, so four conversions give the step
                        # and both offsets, at 40 % of the bench's time


# The line run keeps ngspice's default sparse solver. KLU, side by side at slow: 209 against 223
# CPU-s (-6.5 %), figures equal; but at typ its operating point warns of a singular matrix (a PSP103
# noise node) before gmin stepping, which the run's check takes as an error (doc/failures.md). On the
# aperture decks (70 devices) it gained nothing (4.1-5.3 s either way).
# The line run's largest time step. At slow, 5 ps against 2 ps moved the step by 0.02 ps (16.087
# against 16.106 ps), the range by 0.9 ps and the offsets by 0.7 ps, in half the time (the CI run
# of d881814 at 2 ps; a hand run at 5 ps on the same netlist, not kept).
LINE_MAX_STEP = 5e-12


def t_stop(conversions):
    return T0 + (conversions - 1) * T_FREF + READ + 250e-12   # READ counts from Y: up to 160 ps after the pad's start
GRAY = [(0, 0), (0, 1), (1, 1), (1, 0)]
# the state steps (one Gray bit) this long after each FREF source edge (the pad), between sa's and
# sb's instants; the bench fails if it falls within SAB_GUARD of either
# (with FREF through fref_buf: the values before, 100 / 120 / 88 ps, moved as sa's and sb's flips did)
G_SWITCH = {"typ": 175e-12, "slow": 227e-12, "fast": 145e-12}
SAB_GUARD = 20e-12
GUARD_LSB = 2           # candidates for not judging: edges within this x 20 ps of the decision
CELLS = ("tdc_front", "tdc_stage_even", "tdc_stage_odd", "cml2cmos", "fref_buf")


def fref_source(vdd, src):
    """FREF as the part takes it: the pad source `src` (node frs) through 50 ohm into fref_buf's A
    (node fref_a), on its own rail VDDF so that the TDC's supply stays its own; Y is fref, with the
    wire and the retimer's samplers on it."""
    return f"""vddf VDDF 0 {vdd}
{src}
rfref frs fref_a {R_SOURCE}
xfref VDDF 0 fref_a fref fref_buf
cw_f fref 0 {C_FREF_WIRE * 1e15:g}f
cret fref 0 {C_FREF_RET * 1e15:g}f"""


def crossings(t, v, level, rising=None, after=-np.inf, before=np.inf):
    """Times where v crosses level (in the given direction, or either), within (after, before)."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        idx = idx[above[idx + 1] == rising]
    tc = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return tc[(tc > after) & (tc < before)]


def first(t, v, level, rising, after, what, before=np.inf):
    c = crossings(t, v, level, rising, after, before)
    if not len(c):
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {what} after {after * 1e9:.3f} ns")
    return c[0]


def load(path):
    """A wrdata file (one time column, names in the first line) as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}; see {path.parent}")
    with open(path) as fh:
        names = fh.readline().split()
        try:
            data = np.array(fh.read().split(), dtype=float)
        except ValueError:
            raise BenchError(f"{path} holds text that is not a number") from None
    if not names or data.size % len(names) or data.size < 100 * len(names):
        raise BenchError(f"{path} holds no complete waveform")
    data = data.reshape(-1, len(names))
    return {n: data[:, k] for k, n in enumerate(names)}


def count_devices(netlist, top="tdc"):
    """Transistors in subcircuit `top`, counted through its instances in the netlist text."""
    subs, cur = {}, None
    for raw in netlist.lower().splitlines():
        line = raw.strip()
        if line.startswith(".subckt"):
            cur = line.split()[1]
            subs[cur] = []
        elif line.startswith(".ends"):
            cur = None
        elif cur and line[:1] == "x":
            subs[cur].append(line.split())
    if top not in subs:
        raise BenchError(f"no subcircuit {top} in the netlist")

    def count(name, depth=0):
        if depth > 10:
            raise BenchError(f"subcircuit {name} nests too deep")
        n = 0
        for words in subs[name]:
            model = next((w for w in words[1:] if "=" not in w and w in subs), None) or \
                next((w for w in reversed(words) if "=" not in w), "")
            if model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
                n += 1
            elif model in subs:
                n += count(model, depth + 1)
        return n
    return count(top)


# --- 1. the samplers' apertures -----------------------------------------------------------------
# Each search bisects the data (or g_1) edge's delay after FREF's source edge until the sampler's bit
# flips, on a deck of its own, from a narrow bracket around where that sampler is known to flip at the
# corner (AP_KNOWN). A search whose result sits within two halvings of a bracket end did not bracket:
# it is run again on a wider bracket on that side, up to the case's limits (AP_LIMIT), and fails there.
AP_CASES = [(2, 1), (2, 0), (3, 1), (3, 0)]   # (stage, data rising at its input: 1, falling: 0)
EDGE = 30e-12
AP_STOP = 0.8e-9        # each search run's end, where its bit is read
AP_STATE_LATE = 0.4e-9  # the state samplers' runs end this much later: sb does not regenerate, and
                        # read at 0.8 ns (190 ps after its clock at slow, FREF through fref_buf) its
                        # falling flip sat 23 ps early; 1.0 and 1.2 ns moved it by 2.5 ps more
AP_RES = 0.5e-12        # every search's final bracket, at most: the skew and offsets are read to it
AP_HALF = 8e-12         # the first bracket: the known flip +- this (mismatch seeds 1-2 at slow move the
                        # stages' flips by up to 7 ps, sb's by 18 ps: one widening)
# the state samplers of g_1 (g_0's are sized alike): name, output, clock
STATE_SAMPLERS = (("sa", "sa_1", "cks"), ("sb", "sb_1", "ckb"))
# the widest searches, as the full-range bisections before: a flip outside is an error
# (sb decides D, 96-150 ps, after sa)
AP_LIMIT = {2: (-100e-12, 200e-12), 3: (-100e-12, 200e-12),
            "sa": (-100e-12, 300e-12), "sb": (0.0, 450e-12)}
# where each sampler flips (seconds of edge delay after FREF's source edge, the pad's for sa and sb), by
# corner. the stages: the full-range bisections (0.6-0.9 ps) of the aperture deck before it was split,
# signoff sim on 513132a; (3, 0), the odd stage's falling data, the searches of signoff sim on
# 0c158d6. sa and sb, FREF through fref_buf: search() by hand at each corner; 73-109 ps later than
# from 50 ohm straight onto the front (fref_buf's delay, less the front's gain on the sharper edge).
# a stale entry (the cells changed) costs a wider search, never a wrong flip
AP_KNOWN = {
    "typ": {(2, 1): 70.21e-12, (2, 0): -29.98e-12, (3, 1): -17.09e-12, (3, 0): 91.68e-12,
            ("sa", 1): 104.33e-12, ("sa", 0): 103.83e-12, ("sb", 1): 224.09e-12, ("sb", 0): 225.23e-12},
    "slow": {(2, 1): 97.75e-12, (2, 0): -47.56e-12, (3, 1): -31.74e-12, (3, 0): 128.67e-12,
             ("sa", 1): 128.86e-12, ("sa", 0): 130.92e-12, ("sb", 1): 274.68e-12, ("sb", 0): 273.91e-12},
    "fast": {(2, 1): 52.05e-12, (2, 0): -19.43e-12, (3, 1): -10.06e-12, (3, 0): 65.83e-12,
             ("sa", 1): 89.52e-12, ("sa", 0): 89.30e-12, ("sb", 1): 187.63e-12, ("sb", 0): 186.13e-12},
}


def ap_cases():
    return AP_CASES + [(name, rise) for name, *_ in STATE_SAMPLERS for rise in (1, 0)]


def bracketed(run, known, limits, what, where=""):
    """The flip of one search. run(lo, hi, halvings) bisects [lo, hi] that many times and returns the
    final bracket's middle. From known +- AP_HALF; where the result sits within two halvings of an end,
    the flip lies past it (or at it): again on a bracket twice as wide on that side, overlapping the
    last by AP_HALF, until the flip is inside or the bracket reaches the limits. A result that turns
    back (past the end it came from) is an error as well: the sampler's decision is not monotonic."""
    lim_lo, lim_hi = limits
    lo, hi = max(known - AP_HALF, lim_lo), min(known + AP_HALF, lim_hi)
    came = 0
    tried = []
    while True:
        halvings = max(1, int(np.ceil(np.log2((hi - lo) / AP_RES - 1e-9))))
        res = (hi - lo) / 2 ** halvings
        fl = run(lo, hi, halvings)
        tried.append(f"{lo * 1e12:.1f} to {hi * 1e12:.1f} ps")
        side = 1 if fl > hi - 2 * res else -1 if fl < lo + 2 * res else 0
        if not side:
            return fl, res, len(tried)
        if side == -came or (side > 0 and hi >= lim_hi) or (side < 0 and lo <= lim_lo):
            raise BenchError(f"the aperture search of {what} did not bracket the flip "
                             f"(tried {', '.join(tried)}){where}")
        width = 2 * (hi - lo)
        if side > 0:
            lo, hi = hi - AP_HALF, min(hi - AP_HALF + width, lim_hi)
        else:
            lo, hi = max(lo + AP_HALF - width, lim_lo), lo + AP_HALF
        came = side


def bisection(param, out, early_v, vdd, lo, hi, halvings, tag, wave_nodes, stop=AP_STOP):
    """The control lines of one search: bisect param over [lo, hi]; the bit out reads early_v (within
    vdd/2) where the edge comes before the sampler decides; then the waveforms at the flip."""
    search = common.bisection(param, f"{lo:.6e}", f"{hi:.6e}", halvings, f"tran 1p {stop:.4e} 0 2p", f"v({out})",
                       f"abs(rv - {early_v}) < {vdd / 2}", "flip")
    return f""".control
set wr_singlescale
set wr_vecnames
option numdgt=7
{search}alterparam {param} = $&fl
reset
tran 1p {stop:.4e} 0 2p
wrdata ap_{tag}.dat {' '.join(wave_nodes)}
.endc
"""


def line_start(vdd, stages, held=False):
    """Stages 0 to stages - 1 from ideal edges through line-sized inverters: FREF's source edge enters
    at 0.2 ns, the data edge dly later, rising (pol 1) or falling at c_0; held: both sources still."""
    if held:
        src = f"vf fa 0 {vdd}\nvc ca 0 {vdd}"
    else:
        src = f"""vf fa 0 pwl(0 {vdd} 0.2n {vdd} {0.2e-9 + EDGE:.4e} 0)
vc ca 0 pwl(0 {{pol * {vdd}}} {{0.2n + dly}} {{pol * {vdd}}} {{0.2n + {EDGE:.4e} + dly}} {{(1 - pol) * {vdd}}})"""
    xs = "\n".join(f"x{i} VDD 0 f_{i} c_{i} f_{i + 1} c_{i + 1} q_{i} {'tdc_stage_odd' if i % 2 else 'tdc_stage_even'}"
                   for i in range(stages))
    wires = "\n".join(f"cwf{i} f_{i} 0 1.5f\ncwc{i} c_{i} 0 1.5f" for i in range(stages + 1))
    return f"""{src}
xif0 f_0 fa 0 0 sg13_lv_nmos w=0.8u l=0.13u
xif1 f_0 fa VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xic0 c_0 ca 0 0 sg13_lv_nmos w=1.2u l=0.13u
xic1 c_0 ca VDD VDD sg13_lv_pmos w=2.4u l=0.13u
{xs}
{wires}"""


def aperture_deck(vdd, case, lo, hi, halvings):
    """One search's deck. A stage (2 or 3): line_start() to stage st + 1 (the next one loads st's
    outputs), the data edge rising (1) or falling (0) at stage st's input. sa or sb: the front, g_1
    stepping (1: 0 -> 1) gdly after FREF's pad edge (through fref_source()), behind line_start() of
    five stages held still:
    under mismatch a deck draws its devices in the order of its lines, and these give the front the
    draw that it had behind them in the single aperture deck before (a mismatch seed keeps its front)."""
    who, rise = case
    if who in ("sa", "sb"):
        out = dict((n, o) for n, o, _ in STATE_SAMPLERS)[who]
        # sa_1 (sb_1) reads the new value if g_1 steps early
        control = bisection("gdly", out, rise * vdd, vdd, lo, hi, halvings, f"{who}_{rise}",
                            ["v(g_1)", "v(fref)", "v(xfront.cks)", "v(xfront.ckb)", f"v({out})"],
                            stop=AP_STOP + AP_STATE_LATE)
        fref = fref_source(vdd, f"vfr frs 0 pwl(0 0 0.2n 0 {0.2e-9 + FREF_EDGE:.4e} {vdd})")
        return f"""
.param gdly=0 gpol={rise}
vdd VDD 0 {vdd}
* the mismatch draws ahead of the front's (quiet)
{line_start(vdd, 5, held=True)}
* g_1 steps gdly after FREF's pad edge
vg1 g1s 0 pwl(0 {{(1 - gpol) * {vdd}}} {{0.2n + gdly}} {{(1 - gpol) * {vdd}}} {{0.2n + {EDGE:.4e} + gdly}} {{gpol * {vdd}}})
rg1 g1s g_1 1k
cg1 g_1 0 10f
vck ckv_t 0 0
xfront VDD 0 fref ckv_t g_1 0 ff cf sa_1 sa_0 sb_1 sb_0 tdc_front
* FREF: the pad's edge through 50 ohm and fref_buf (after the front: the front keeps its draw)
{fref}
* the logic's register and wire on each state sampler's output, as in the line deck: a sampler
* does not regenerate, and near its flip its output drifts by the charge it drives
csa sa_1 0 5f
csb sb_1 0 5f
{control}"""
    st = who
    # the data edge at stage st rises (rise = 1) or falls; c_0 carries it inverted at odd stages
    up = rise if st % 2 == 0 else 1 - rise
    early = (1 - rise) if st % 2 == 0 else rise   # Q if the sampler sees the edge: not CI (even), CI (odd)
    control = bisection("dly", f"q_{st}", early * vdd, vdd, lo, hi, halvings, f"{st}_{rise}",
                        [f"v(f_{st})", f"v(c_{st})", f"v(q_{st})"])
    return f"""
.param dly=0 pol={up}
vdd VDD 0 {vdd}
* ideal edges into line inverters: FREF's rises at f_0, the data edge rises (pol 1) or falls at c_0
{line_start(vdd, st + 2)}
{control}"""


def state_instants(workdir, vdd):
    """inst[(name, rising)]: for the state samplers sa and sb, g_1's crossing at the port minus FREF's
    at the port where the sampler flips, for a rising (1) and a falling (0) g_1 step, from the
    aperture runs' ap_sa_*.dat and ap_sb_*.dat in workdir (seconds). FREF, not the sampler's own
    clock, is the reference: sb's clock (ckb, a slow edge) crosses up to 15 ps later when it finds
    sb's input stacks charged (g_1 high) than when they are not, so against ckb the two directions
    would differ by that much less than they do in time."""
    half = vdd / 2
    inst = {}
    for name, *_ in STATE_SAMPLERS:
        for rise in (1, 0):
            w = load(Path(workdir) / f"ap_{name}_{rise}.dat")
            for col in ("v(g_1)", "v(fref)"):
                if col not in w:
                    raise BenchError(f"ap_{name}_{rise}.dat in {workdir} lacks {col}")
            t = w["time"]
            tf = first(t, w["v(fref)"], half, True, 0.1e-9, "FREF")
            tg = first(t, w["v(g_1)"], half, bool(rise), 0.1e-9, "g_1")
            inst[(name, rise)] = float(tg - tf)
    return inst


def sampler_skew(inst):
    """The largest |rising - falling| decision instant over the state samplers (seconds): how far
    apart in time one sampler reads a rising and a falling g bit."""
    return max(abs(inst[(name, 1)] - inst[(name, 0)]) for name, *_ in STATE_SAMPLERS)


def search(env, workdir, case):
    """One sampler's flip at env's corner (seconds of edge delay after FREF's source edge), its deck
    run as often as the bracket needs (bracketed())."""
    who, rise = case
    what = (f"stage {who} ({'rising' if rise else 'falling'} data)" if who in (2, 3)
            else f"{who} ({'rising' if rise else 'falling'} g_1)")
    known = AP_KNOWN[env["corner"]][case]

    def run(lo, hi, halvings):
        log = ngspice(f"tdc_ap_{who}_{rise}", aperture_deck(env["vdd"], case, lo, hi, halvings), workdir,
                      minutes=10)
        m = re.search(r"(?m)^flip (\S+)", log)
        if not m:
            raise BenchError(f"the aperture search of {what} printed no result; see {workdir}")
        return float(m.group(1))
    fl, _, decks = bracketed(run, known, AP_LIMIT[who], what, f"; see {workdir}")
    if decks > 1:
        print(f"note: the aperture search of {what} widened its bracket {decks - 1} times: the flip at "
              f"{fl * 1e12:.2f} ps, {(fl - known) * 1e12:+.2f} ps from the corner's known one", file=sys.stderr)
    return fl


def aperture(env, workdir):
    """a[(odd, rising)]: data crossing minus FREF-line crossing at the stage's inputs where its sampler
    flips; a_sa: g_1's crossing at the port minus sa's clock's crossing where sa_1 flips (mean of
    both directions); inst: state_instants() of sa and sb, against FREF."""
    for case in ap_cases():
        search(env, workdir, case)
    half = env["vdd"] / 2
    a = {}
    for st, rise in AP_CASES:
        w = load(Path(workdir) / f"ap_{st}_{rise}.dat")
        t = w["time"]
        tf = first(t, w[f"v(f_{st})"], half, st % 2 == 0, 0.1e-9, f"FREF at stage {st}")
        tc = first(t, w[f"v(c_{st})"], half, bool(rise), 0.1e-9, f"data at stage {st}")
        a[(st % 2, rise)] = tc - tf
    a_sa = []
    for rise in (1, 0):
        w = load(Path(workdir) / f"ap_sa_{rise}.dat")
        t = w["time"]
        tk = first(t, w["v(xfront.cks)"], half, True, 0.1e-9, "sa's clock")
        tg = first(t, w["v(g_1)"], half, bool(rise), 0.1e-9, "g_1")
        a_sa.append(tg - tk)
    return a, float(np.mean(a_sa)), state_instants(workdir, env["vdd"])


# --- 2. the line in its bench ---------------------------------------------------------------------
def gray_pwl(vdd, bit, corner, conversions=CONVERSIONS):
    """g_bit: the Gray state steps once a conversion, G_SWITCH after each FREF source edge."""
    pts = [(0.0, GRAY[0][bit] * vdd)]
    for k in range(conversions):
        ts = T0 + k * T_FREF + G_SWITCH[corner]
        old, new = GRAY[k % 4][bit], GRAY[(k + 1) % 4][bit]
        pts += [(ts - 15e-12, old * vdd), (ts + 15e-12, new * vdd)]
    return "pwl(" + " ".join(f"{a:.5e} {b:g}" for a, b in pts) + ")"


def line_nodes():
    nodes = ["v(fref)", "v(fref_a)", "v(ckv_t)", "v(g_1)", "v(g_0)", "v(xtdc.xfront.dq)", "v(xtdc.xfront.te)",
             "v(xtdc.xfront.cks)", "v(xtdc.xfront.ckb)", "v(sa_1)", "v(sa_0)", "v(sb_1)", "v(sb_0)"]
    nodes += [f"v(xtdc.f_{i})" for i in range(N)]
    nodes += [f"v(xtdc.c_{i})" for i in range(N)]
    nodes += [f"v(q_{i})" for i in range(N)]
    return nodes


def clock_path(vdd):
    """The line's CKV_T: the buffer on a sine tank with its loads (the line deck's and the scan's)."""
    return f"""
* supplies: the tdc alone on vdd (its power), the buffer on its own rail (vddo in the part)
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
* the tank: a 4.06 GHz sine, {V_DIFF} V peak differential around VDD
vp vp 0 sin({vdd} {V_DIFF / 2} {F_CKV:g} 0 0 0)
vn vn 0 sin({vdd} {-V_DIFF / 2} {F_CKV:g} 0 0 0)
* ICML: 50 uA, what bias_cgm gives
iicml VDDO icml {I_CML:g}
xbuf VDDO 0 vp vn icml ckv_p ckv_n ckv_d ckv_t cml2cmos
* the buffer's loads: serializer input and wire on CKV_P/N, the divider's clock and wire on CKV_D,
* wire on CKV_T (the tdc is the rest of its load)
cser_p ckv_p 0 80f
cser_n ckv_n 0 80f
cdiv ckv_d 0 30f
cw_t ckv_t 0 40f
* at dc the buffer's third-stage latch is metastable: start it at one side
.nodeset v(xbuf.a3)=0 v(xbuf.a3b)={vdd}
"""


def line_deck(vdd, corner, conversions=CONVERSIONS):
    qs = " ".join(f"q_{i}" for i in range(N - 1, -1, -1))
    fref = fref_source(vdd, f"vfref frs 0 pulse(0 {vdd} {T0:.4e} {FREF_EDGE:.4e} {FREF_EDGE:.4e} "
                            f"{T_FREF / 2 - FREF_EDGE:.4e} {T_FREF:.4e})")
    return clock_path(vdd) + f"""* the divider's state through its output inverters (about 1 kohm) and 10 fF of wire, one Gray step
* a conversion between sa's and sb's instants
vg1 g1s 0 {gray_pwl(vdd, 0, corner, conversions)}
vg0 g0s 0 {gray_pwl(vdd, 1, corner, conversions)}
rg1 g1s g_1 1k
rg0 g0s g_0 1k
cg1 g_1 0 10f
cg0 g_0 0 10f
xtdc VDD 0 fref ckv_t g_1 g_0 {qs} sa_1 sa_0 sb_1 sb_0 tdc
* FREF: the pad (50 ohm, 100 ps edges, a {T_FREF * 1e9:g} ns period) through fref_buf, after the tdc
* (the tdc keeps its mismatch draw)
{fref}
* the logic's registers and wire on every output
""" + "".join(f"cq{i} q_{i} 0 5f\n" for i in range(N)) + \
        "".join(f"cs{n} {n} 0 5f\n" for n in ("sa_1", "sa_0", "sb_1", "sb_0")) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p {t_stop(conversions):.4e} 0 {LINE_MAX_STEP:.0e}
meas tran iavg avg i(vdd) from={T0:.4e} to={T0 + conversions * T_FREF - 0.1e-9:.4e}
wrdata tdc.dat {' '.join(line_nodes())}
.endc
"""


def _trace(edges_by_node, e, i):
    """The delay from the CKV_T rising edge that made the ckv/2 edge e at stage i to e: each node's
    latest crossing before the edge at the next, back to CKV_T."""
    t = e
    for k in range(i - 1, -1, -1):
        prev = edges_by_node[f"c_{k}"]
        prev = prev[prev < t]
        if not len(prev):
            raise BenchError(f"a ckv/2 edge at stage {k + 1} has no predecessor at stage {k}")
        t = prev[-1]
    for name in ("te", "dq", "ckv_t"):
        prev = edges_by_node[name]
        prev = prev[prev < t]
        if not len(prev):
            raise BenchError(f"a ckv/2 edge has no predecessor at {name}")
        t = prev[-1]
    return e - t


def measure(env, workdir, conversions=CONVERSIONS):
    """Both runs at env's corner; the figures (seconds, watts) and the per-stage arrays."""
    from common import measures
    workdir = Path(workdir)
    text = Path(env["netlist"]).read_text().lower()
    missing = [c for c in CELLS if f".subckt {c} " not in text]
    if missing:
        raise BenchError(f"the bench's netlist {env['netlist']} lacks {', '.join(missing)}: "
                         "list them in the bench's cell entry of signoff/ilitrace.toml")
    vdd = env["vdd"]
    half = vdd / 2
    a, a_sa, inst = aperture(env, workdir)
    log = ngspice("tdc_line", line_deck(vdd, env["corner"], conversions), workdir,
                  extra_includes=[ROOT / "spice/tdc.spice"], minutes=30)
    iavg = measures(log, ["iavg"])["iavg"]
    devices = count_devices(text + "\n" + (ROOT / "spice/tdc.spice").read_text())
    w = load(workdir / "tdc.dat")
    return analyse(w, vdd, a, a_sa, workdir, conversions) | fref_figures(w, vdd, conversions, workdir) | {
        "power": -iavg * vdd, "devices": devices, "a": a, "a_sa": a_sa,
        "state_instants": inst, "sampler_skew": sampler_skew(inst)}


def fref_figures(w, vdd, conversions=CONVERSIONS, where="the run"):
    """fref_buf's own figures in the line run: fref_delay, its input A (fref_a) at vdd/2 to its output
    Y (fref, the TDC's FREF) at vdd/2, the mean of every rising and falling edge; fref_edge, Y's 20-80 %
    time into its load, the slower of the mean rising and the mean falling edge (seconds)."""
    for col in ("v(fref)", "v(fref_a)"):
        if col not in w:
            raise BenchError(f"the waveforms of {where} lack {col}")
    t, a, y = w["time"], w["v(fref_a)"], w["v(fref)"]
    after, before = T0 - 0.2e-9, T0 + conversions * T_FREF
    delays, edges = [], {}
    for rising in (True, False):
        ta = crossings(t, a, vdd / 2, rising, after, before)
        ty = crossings(t, y, vdd / 2, rising, after, before)
        lo = crossings(t, y, 0.2 * vdd, rising, after, before)
        hi = crossings(t, y, 0.8 * vdd, rising, after, before)
        if not (len(ta) == len(ty) == len(lo) == len(hi) == conversions):
            raise BenchError(f"fref_buf's {'rising' if rising else 'falling'} edges in {where}: {len(ta)} at A, "
                             f"{len(ty)} at Y ({len(lo)}, {len(hi)} at 20 and 80 %), against {conversions}")
        d = ty - ta
        if np.any(d <= 0) or np.any(d > T_FREF / 4):
            raise BenchError(f"fref_buf's delay in {where} is not one edge's ({d.min() * 1e12:.0f} to {d.max() * 1e12:.0f} ps)")
        delays += list(d)
        edges[rising] = float(np.mean(hi - lo if rising else lo - hi))
    if min(edges.values()) <= 0:
        raise BenchError(f"fref_buf's 20-80 % edges in {where} do not follow its 50 % crossings")
    return {"fref_delay": float(np.mean(delays)), "fref_edge": max(edges.values())}


def analyse(w, vdd, a, a_sa, where="the run", conversions=CONVERSIONS):
    """The figures from the line's waveforms w (dict of arrays: time and the nodes of line_nodes(),
    without the xtdc. prefix inside v() allowed too) and the apertures."""
    half = vdd / 2
    t = w["time"]

    def V(n):
        for k in (f"v(xtdc.{n})", f"v(xtdc.xfront.{n})", f"v({n})"):
            if k in w:
                return w[k]
        raise BenchError(f"the waveforms of {where} lack {n}")

    # every ckv/2 edge at every node of the fast line and its source
    edges = {"ckv_t": crossings(t, V("ckv_t"), half, True)}
    for n in ("dq", "te") + tuple(f"c_{i}" for i in range(N)):
        edges[n] = crossings(t, V(n), half)
    rising_at = {n: crossings(t, V(n), half, True) for n in [f"c_{i}" for i in range(N)]}

    # the conversions' own edges: the run ends after the last one's read, when the next pad edge may
    # already have reached Y
    t_fref = crossings(t, V("fref"), half, True, T0 - 0.2e-9, T0 + (conversions - 0.5) * T_FREF)
    if len(t_fref) != conversions:
        raise BenchError(f"{len(t_fref)} FREF rising edges in {where}, against {conversions}")

    # the fast line's pulses at the last stage, and its stage delay, over the conversions
    lo, hi = t_fref[0] + 1.5e-9, t_fref[-1] + READ     # the line is full at every stage by then
    c_last = edges[f"c_{N - 1}"]
    c_last = c_last[(c_last > lo) & (c_last < hi)]
    if len(c_last) < (hi - lo) * F_CKV - 2:
        raise BenchError(f"ckv/2 at stage {N - 1}: {len(c_last)} edges in the {(hi - lo) * 1e9:.1f} ns of the "
                         f"conversions, against {(hi - lo) * F_CKV:.0f} CKV periods; its pulses die on the line ({where})")
    last_pulse = float(np.min(np.diff(c_last)))
    c_first = edges["c_0"][edges["c_0"] > t_fref[0]]
    to_last = np.mean([_trace(edges, e, N - 1) for e in c_last[len(c_last) // 2:len(c_last) // 2 + 8]])
    to_first = np.mean([_trace(edges, e, 0) for e in c_first[:8]])
    fast_stage = float((to_last - to_first) / (N - 1))

    gray_read = {(0, 0): 0, (0, 1): 1, (1, 1): 3, (1, 0): 2}
    S = {1: np.zeros((conversions, N)), 0: np.zeros((conversions, N))}
    TF = np.zeros((conversions, N))
    q_read = np.zeros((conversions, N))
    valid, bad, skipped, sab, sa_off, sb_del = [], set(), 0, 0, [], []
    undecided = 0
    judged = []
    for k, tF in enumerate(t_fref):
        t_read = tF + READ
        kr = int(np.searchsorted(t, t_read))
        if kr >= len(t):
            raise BenchError(f"the run ends before conversion {k} is read ({where})")
        for i in range(N):
            odd = i % 2
            TF[k, i] = first(t, V(f"f_{i}"), half, not odd, tF - 50e-12, f"FREF line at stage {i}",
                             before=tF + T_FREF - 0.2e-9)
            for qpol in (1, 0):
                # q rises with i (ckv/2 rises in time) where the data at an even stage falls, at an odd one rises
                drise = int(qpol == odd)
                dec = TF[k, i] + a[(odd, drise)]
                cand = rising_at[f"c_{i}"] if drise else np.setdiff1d(edges[f"c_{i}"], rising_at[f"c_{i}"])
                if not len(cand):
                    raise BenchError(f"no ckv/2 edge at stage {i} ({where})")
                e = cand[np.argmin(np.abs(cand - dec))]
                S[qpol][k, i] = dec - _trace(edges, e, i)
            # the bit against the data's level at the sampler's decision (edge of either direction):
            # the level after the last edge that came before its own decision
            c_all = edges[f"c_{i}"]
            near = c_all[np.abs(c_all - TF[k, i]) < T_FREF / 5]
            decided = [(ee - (TF[k, i] + a[(odd, int(r))]), int(r)) for ee, r in
                       ((ee, ee in rising_at[f"c_{i}"]) for ee in near)]
            seen = [r for dt, r in decided if dt < 0]
            lvl = seen[-1] if seen else (1 - decided[0][1] if decided else None)
            if lvl is None:
                raise BenchError(f"no ckv/2 edge near stage {i}'s decision in conversion {k} ({where})")
            qv = V(f"q_{i}")[kr]
            q_read[k, i] = qv
            # the early direction of a sampler (data falling at even stages, rising at odd ones)
            # decides before its clock and sharply, the late one after it and softly
            close = [(dt, r) for dt, r in decided if abs(dt) < (1 if r == odd else 2) * GUARD_LSB * 20e-12]
            # settled: the last time the bit is not within 10 % of its final rail after FREF
            qq = V(f"q_{i}")
            seg = slice(int(np.searchsorted(t, tF)), kr)
            off = np.nonzero(np.abs(qq[seg] - (vdd if qv > half else 0.0)) > 0.1 * vdd)[0]
            settle = t[seg][off[-1]] - tF if len(off) else 0.0
            judged.append((k, i, odd, lvl, qv, close, settle))
        # the state samplers: sa holds the state before the step, sb the one after
        t_a = first(t, V("cks"), half, True, tF - 50e-12, "sa's clock", before=tF + T_FREF / 2)
        t_b = first(t, V("ckb"), half, True, tF - 50e-12, "sb's clock", before=tF + T_FREF / 2)
        sa_off.append(t_a + a_sa - tF)
        sb_del.append(t_b - t_a)
        for g in ("g_1", "g_0"):
            tg = crossings(t, V(g), half, None, tF, tF + T_FREF / 2)
            if len(tg) > 1:
                raise BenchError(f"{g} steps {len(tg)} times in conversion {k} ({where})")
            if len(tg) and not (t_a + a_sa + SAB_GUARD < tg[0] < t_b + a_sa - SAB_GUARD):
                raise BenchError(f"{g} steps {(tg[0] - t_a - a_sa) * 1e12:.0f} ps after sa samples, "
                                 f"D = {(t_b - t_a) * 1e12:.0f} ps: not between the two with "
                                 f"{SAB_GUARD * 1e12:.0f} ps to spare; move G_SWITCH ({where})")
        for name, state in (("sa", GRAY[k % 4]), ("sb", GRAY[(k + 1) % 4])):
            for bit, want in zip((1, 0), state):
                v = V(f"{name}_{bit}")[kr]
                sab += int(min(v, vdd - v) > 0.1 * vdd or int(v > half) != want)

    s = (S[1] + S[0]) / 2                       # per conversion and stage, both polarities
    steps_k = np.diff(s, axis=1)
    steps = steps_k.mean(axis=0)
    if np.any(steps <= 0):
        raise BenchError(f"the sample times do not advance at stage {int(np.argmin(steps))} ({where})")
    step = float((s[:, -1] - s[:, 0]).mean() / (N - 1))
    # not judged: bits whose data edge lies within one step of the decision (two in the late
    # direction), as in the first line's bench; between the rails there, they are metastable
    late = 0.0
    for k, i, odd, lvl, qv, close, settle in judged:
        if any(abs(dt) < (1 if r == odd else 2) * step for dt, r in close):
            skipped += 1
            undecided += int(min(qv, vdd - qv) > 0.1 * vdd)
            late = max(late, settle)
            continue
        valid.append(settle)
        if min(qv, vdd - qv) > 0.1 * vdd or int(qv > half) != ((1 - lvl) if not odd else lvl):
            bad.add((k, i))
    rel = lambda X: X - t_fref[:, None] - np.arange(N)[None, :] * step
    offset = float(rel(S[1]).mean())
    offset_fall = float(rel(S[0]).mean())
    if not valid:
        raise BenchError(f"no bit of q was judged in {conversions} conversions ({where})")
    bad_stages = sorted({i for _, i in bad})
    first_bad = min(bad_stages, default=N)
    span = float((s[:, first_bad - 1] - s[:, 0]).mean()) if first_bad > 1 else 0.0
    return {
        "s": s, "steps": steps, "step": step, "offset": offset, "offset_fall": offset_fall,
        "span": span, "bad": bad_stages, "wrong_bits": len(bad), "skipped": skipped, "undecided": undecided, "sab_errors": sab,
        "valid": float(max(valid)), "settle_at_edge": late, "last_pulse": last_pulse,
        "fast_stage": fast_stage, "to_first": float(to_first), "slow_stage": float((TF[:, -1] - TF[:, 0]).mean() / (N - 1)),
        "sa_offset": float(np.mean(sa_off)), "sb_delay": float(np.mean(sb_del)), "q_read": q_read,
    }


def step(env, workdir, conversions=FIT_CONVERSIONS):
    """The measured step and offsets at env's corner, for the settle bench's behavioural TDC (ps):
    q_i = ckv/2's level at FREF + offset + i x step, offset_ps for the CKV_T edges whose ckv/2
    transition rises, offset_fall_ps for those whose falls; sa samples the state at
    FREF + sa_offset_ps, sb D = sb_delay_ps after sa."""
    m = measure(env, workdir, conversions)
    if m["bad"]:
        raise BenchError(f"the TDC code is wrong at stages {m['bad'][:4]}; see {workdir}")
    if m["sab_errors"]:
        raise BenchError(f"the state samplers sa, sb read {m['sab_errors']} wrong bits; see {workdir}")
    return {"step_ps": m["step"] * 1e12, "offset_ps": m["offset"] * 1e12,
            "offset_fall_ps": m["offset_fall"] * 1e12,
            "sa_offset_ps": m["sa_offset"] * 1e12, "sb_delay_ps": m["sb_delay"] * 1e12,
            "steps_ps": (m["steps"] * 1e12).tolist()}


# --- 3. the slide scan (fast corner) --------------------------------------------------------------
# FREF slid against CKV/2 by SCAN_SLIDE a conversion, four times finer than the retimer sweep's
# 16 ps a reference cycle. A code held over a slide of more than 2 LSB lets a slide of that length
# read an error of more than 2 LSB (the retimer row's limit) at some start phase, whatever the
# sweep's grid: the row's figure is the longest hold, the most successive conversions with one code
# times SCAN_SLIDE (each conversion stands for the slide around it), in the line run's step. Beside
# it, the sweep's own test on the scan: the largest |code change - 16 ps / step| over every 16 ps
# window whose two first transitions have the same sign. Each q_i is read SCAN_READ before the next
# FREF edge reaches stage i, so a conversion needs only FREF's period, not the line's delay and the
# settling after it.
SCAN_CORNER = "fast"
SCAN_SLIDE = 4e-12
SCAN_WINDOW = 16e-12                    # the retimer sweep's slide a reference cycle
SCAN_PERIOD = 6 / F_CKV + SCAN_SLIDE    # three CKV/2 periods and the slide
SCAN_CONVERSIONS = 40                   # 156 ps of slide, 36 windows
SCAN_START = T0 + 96e-12                # the first FREF source edge: the scan starts where the first
                                        # transition turns falling, at stage 22 (a scan from T0 by hand
                                        # at fast on 8d51657 found the turn 100 ps in)
SCAN_READ = 60e-12
SCAN_MIN_FALL = 12                      # windows of falling first transitions that the scan must hold


def scan_deck(vdd, conversions=SCAN_CONVERSIONS):
    """The line deck's circuit, FREF every SCAN_PERIOD from SCAN_START, g_1 g_0 held low."""
    qs = " ".join(f"q_{i}" for i in range(N - 1, -1, -1))
    fref = fref_source(vdd, f"vfref frs 0 pulse(0 {vdd} {SCAN_START:.4e} {FREF_EDGE:.4e} {FREF_EDGE:.4e} "
                            f"{SCAN_PERIOD / 2 - FREF_EDGE:.5e} {SCAN_PERIOD:.5e})")
    stop = SCAN_START + conversions * SCAN_PERIOD + 1.7e-9    # the last read: FREF's delay to stage 45 at fast
    nodes = ["v(fref)"] + [f"v(xtdc.f_{i})" for i in range(N)] + [f"v(q_{i})" for i in range(N)]
    return clock_path(vdd) + f"""vg1 g_1 0 0
vg0 g_0 0 0
xtdc VDD 0 fref ckv_t g_1 g_0 {qs} sa_1 sa_0 sb_1 sb_0 tdc
* FREF: the pad (50 ohm, 100 ps edges) through fref_buf, a period of three CKV/2 periods and {SCAN_SLIDE * 1e12:g} ps
{fref}
""" + "".join(f"cq{i} q_{i} 0 5f\n" for i in range(N)) + \
        "".join(f"cs{n} {n} 0 5f\n" for n in ("sa_1", "sa_0", "sb_1", "sb_0")) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p {stop:.4e} 0 {LINE_MAX_STEP:.0e}
wrdata scan.dat {' '.join(nodes)}
.endc
"""


def scan_codes(w, vdd, conversions=SCAN_CONVERSIONS, where="the scan"):
    """Each conversion's code: the index k of q's first transition and its sign (1: q rises with i,
    0: falls), q_i read SCAN_READ before the next FREF edge reaches stage i; and the bits read
    within 10 % of vdd of vdd/2."""
    half = vdd / 2
    t = w["time"]

    def V(n):
        for k in (f"v(xtdc.{n})", f"v({n})"):
            if k in w:
                return w[k]
        raise BenchError(f"the waveforms of {where} lack {n}")
    t_fref = crossings(t, V("fref"), half, True, SCAN_START - 0.2e-9,
                       SCAN_START + (conversions - 0.5) * SCAN_PERIOD)
    if len(t_fref) != conversions:
        raise BenchError(f"{len(t_fref)} FREF rising edges in {where}, against {conversions}")
    # FREF's edges at each stage, in order: the line holds two at once (its delay at fast is longer
    # than the period), so the k-th edge at a stage is conversion k's
    TF = np.zeros((conversions, N))
    for i in range(N):
        e = crossings(t, V(f"f_{i}"), half, i % 2 == 0, SCAN_START - 0.1e-9)
        if len(e) < conversions or np.any(np.abs(np.diff(e[:conversions]) - SCAN_PERIOD) > 0.2 * SCAN_PERIOD):
            raise BenchError(f"FREF's edges at stage {i} of {where} are not one a period")
        TF[:, i] = e[:conversions]
    if np.any(np.diff(TF, axis=1) <= 0) or np.any(TF[:, 0] < t_fref - 50e-12):
        raise BenchError(f"FREF's edges in {where} do not run down the line in order")
    codes, undecided = [], 0
    for k in range(conversions):
        bits = []
        for i in range(N):
            tr = TF[k, i] + SCAN_PERIOD - SCAN_READ
            if tr > t[-1]:
                raise BenchError(f"{where} ends before stage {i} of conversion {k} is read")
            v = float(np.interp(tr, t, V(f"q_{i}")))
            undecided += int(abs(v - half) < 0.1 * vdd)
            bits.append(int(v > half))
        edges = [i for i in range(1, N) if bits[i] != bits[i - 1]]
        if not edges:
            raise BenchError(f"conversion {k} of {where} has no transition in q")
        codes.append((edges[0], bits[edges[0]]))
    return codes, undecided


def slide_figures(codes, step):
    """The scan's figures in steps: hold, the longest run of successive conversions with one code
    (index and sign) times SCAN_SLIDE, and that over falling first transitions alone; error, the
    largest |code change - SCAN_WINDOW / step| over the windows (conversions SCAN_WINDOW / SCAN_SLIDE
    apart) whose two first transitions have the same sign (a later FREF moves the code down: the
    change is k before less k after), and that over falling ones alone."""
    lag = int(round(SCAN_WINDOW / SCAN_SLIDE))
    err = {0: [], 1: []}
    for (k0, s0), (k1, s1) in zip(codes, codes[lag:]):
        if s0 == s1:
            err[s0].append(abs((k0 - k1) - SCAN_WINDOW / step))
    if len(err[0]) < SCAN_MIN_FALL:
        raise BenchError(f"the scan holds {len(err[0])} windows of falling first transitions, against "
                         f"{SCAN_MIN_FALL}: move SCAN_START")
    runs, n = {0: [], 1: []}, 1
    for c0, c1 in zip(codes, codes[1:] + [None]):
        if c1 == c0:
            n += 1
        else:
            runs[c0[1]].append(n)
            n = 1
    hold = {s: max(r, default=0) * SCAN_SLIDE / step for s, r in runs.items()}
    return {"hold": max(hold.values()), "hold_fall": hold[0],
            "error": max(err[0] + err[1]), "error_fall": max(err[0]),
            "windows": len(err[0]) + len(err[1]), "windows_fall": len(err[0])}


def scan(env, workdir, step_s):
    """The slide scan at env's corner; its figures, step_s the line run's step (seconds)."""
    workdir = Path(workdir)
    ngspice("tdc_scan", scan_deck(env["vdd"]), workdir, extra_includes=[ROOT / "spice/tdc.spice"], minutes=30)
    codes, undecided = scan_codes(load(workdir / "scan.dat"), env["vdd"])
    (workdir / "scan_codes.csv").write_text("conversion,slide_ps,stage,sign\n" + "".join(
        f"{k},{k * SCAN_SLIDE * 1e12:g},{c},{'rise' if s else 'fall'}\n" for k, (c, s) in enumerate(codes)))
    return slide_figures(codes, step_s) | {"scan_undecided": undecided}
