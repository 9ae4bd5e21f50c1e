"""Synthetic logs of the retimer sweep's logic, in the form benches/cosim/retimer_top.v writes them.

An ideal phase detector: FREF edge j of the sweep (j = 16 c + i in chunk c, the warm-up edge i = -1)
lies PHI0 + j x 16 ps / 250 ps CKV periods after an arbitrary CKV edge, so R_V = phi mod 32
and eps = 1 - frac(phi), and n the count that goes with the logic's eps (n + 1 - eps = R_V). The TDC code holds ckv/2's level at FREF + i x STEP:
it starts at n mod 2 and flips at eps x T and every T after, a falling transition read RF steps
early (code()), and the logic's eps_q10 is formed from it with GAIN_Q10 and RF_Q10.
The captures are those of a divider and a retimer that agree with the logic's start values PARAMS:
the state (g_1 g_0, Gray) after CKV edge m switches D_Q10 / 1024 periods after it, sa reads it at
FREF and sb W_Q10 / 1024 later; the R sampler decides TH_Q12 / 1024 CKV periods after each edge of
state 0 (CK4's rise), and cr is the count of such instants before the one that catches FREF, less
one (mod 8); the path is R (cf = cr). A row at CKR edge m holds the D1 fields (n, eps, path, the code) of FREF edge m - 2 and the
D2 field rv of edge m - 3, or x before the first capture; CKR edge m comes CKR_LAG after FREF edge
m; the wrapper's drain marker and its three edges follow CKR edge 16.
"""

T_CKV = 250e-12
SLIDE = 16e-12
STEP = 11.47e-12            # the TDC step
RF = 97.2e-12 / STEP        # falling transitions read this many steps early (8.47)
GAIN_Q10, RF_Q10 = 47, 398  # the logic's parameters for this line
NQ = 46
PHI0 = 3.37                 # FREF edge 0's phase, CKV periods
CKR_LAG = 1.5e-9
D_Q10, W_Q10, TH_Q12 = -105, 457, 698   # the R instant half way between two of the sweep's phases
PARAMS = {"TDC_GAIN_Q10": 40, "TDC_RF_Q10": 300, "STATE_D_Q10": D_Q10, "STATE_W_Q10": W_Q10,
          "THETA_CK4_Q12": TH_Q12}   # the TDC's start values off, as the TDC fit's were: the logic learns them
GRAY = (0, 1, 3, 2)


def phase(j):
    return PHI0 + j * SLIDE / T_CKV


def code(phi, late=0.0):
    """The TDC code at phase phi: bit i is ckv/2's level at FREF + i x STEP, read by the line as the
    transistor TDC reads it: a falling transition RF steps early (its samplers start RF later), so a
    falling edge within RF of the line's start is not seen and the first transition is the next
    edge's; late moves every transition that much later (s)."""
    n = int(phi // 1)
    x0 = ((1 - (phi - n)) * T_CKV + late) / STEP      # the next CKV edge, in steps
    level0 = n % 2                                      # ckv/2 before it
    pos = []
    for m in range(4):
        falls = (level0 + m) % 2 == 1                   # the level before edge m is 1
        pos.append(x0 + m * T_CKV / STEP - (RF if falls else 0.0))
    out = 0
    for i in range(NQ):
        if (level0 + sum(1 for x in pos if x < i)) % 2:
            out |= 1 << i
    return out


def logic_eps(q):
    """eps_q10 as the logic forms it (rtl/il_tdc_decode.sv), from the first transition."""
    bits = [(q >> i) & 1 for i in range(NQ)]
    for k in range(1, NQ):
        if bits[k] != bits[k - 1]:
            e = ((2 * k - 1) * GAIN_Q10 + 1) // 2 + (RF_Q10 if bits[k - 1] == 1 else 0)
            return e % 1024
    return 0


def captures(phi, bump_c=0):
    """sa, sb, cr at phase phi (bump_c: cr that many counts off, a capture error)."""
    sa = GRAY[int((phi - D_Q10 / 1024) // 1) % 4]
    sb = GRAY[int((phi - (D_Q10 - W_Q10) / 1024) // 1) % 4]
    cr = (int((phi - TH_Q12 / 1024) // 4) + bump_c) % 8
    return sa, sb, cr


def fields(j, rv_j, bump_n=0, bump_k=0, path=0, bump_c=0):
    """The 16 fields after the time of a row whose D1 edge is j and D2 edge rv_j."""
    phi = phase(j)
    q = code(phi, bump_k * STEP)    # bump_k: the transitions that many stages later (a code error)
    eps = logic_eps(q)
    # a right count in the frame of the logic's eps: where the code's quantisation puts an edge just
    # after FREF at eps ~ 1 (unwrapped), the count holds that edge
    n = (round(phi - 1 + logic_eps(code(phi)) / 1024) + bump_n) % 32
    rv = round((phase(rv_j) % 32) * 1024) % 32768
    sa, sb, cr = captures(phi, bump_c)
    return [n, eps, rv, 0, 0, path, 1, 1, 0, 0, path, cr, cr, sa, sb, f"{q:012x}"]


def chunk_log(retimer, c, bumps=None, drop=None, extra=None, ck4_start=None):
    """The text of chunk c's log. bumps: {edge i: (dn, dk[, dc])} adds dn to n, moves the code by dk
    stages and the counter capture by dc counts at judged edge i of this chunk; ck4_start: the CK4
    rise (s) in the start line (by default 0.2 ns before the select is set); drop: a CKR edge index (-1 .. 16) left out; extra: a
    line appended as it is."""
    bumps = bumps or {}
    t = retimer.chunk_times(c)
    f0 = t["judged"][0]
    lines = ["# t_ps n_fref eps_q10 rv_q10 phr_q10 phe_q10 pd_path tdc_hit sel_fall force_r seq_state "
             "path cr cf sa sb q_hex",
             f"# start: theta 0.1000 of the first judged edge (CK4 rise at "
             f"{((t['set'] - 0.2e-9) if ck4_start is None else ck4_start) * 1e12:.1f} ps); sel_fall 1, dvp 66"]

    def row(m, when):
        i = m - 2                   # the D1 edge of CKR edge m, in this chunk
        if i < -1:
            return f"{when * 1e12:.1f} 0 0 0 0 0 0 0 0 0 0 x x x x x xxxxxxxxxxxx"
        dn, dk, *dc = bumps.get(i, (0, 0))
        f = fields(16 * c + i, 16 * c + i - 1, dn, dk, bump_c=dc[0] if dc else 0)
        return f"{when * 1e12:.1f} " + " ".join(str(x) for x in f)

    for m in range(-1, 17):
        if m != drop:
            lines.append(row(m, f0 + m * retimer.T_REF + CKR_LAG))
    lines.append("# drain")
    for m in range(17, 20):
        lines.append(row(m, t["drain"] + (m - 17) * 100e-12))
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"
