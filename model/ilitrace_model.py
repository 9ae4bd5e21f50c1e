"""The ilitrace loop at the reference rate: its transfer functions in z, its noise by source, a
time-domain run of the logic's arithmetic with the retimer's code-error map, and the phase-step
response that the loop bench compares with the transistor deck.

Units: phase in UI (one CKV period, 1/(FCW f_ref)), frequency in UI per reference cycle, time in
seconds, PSDs one-sided. The DCO's excess phase x is sampled at the FREF edges.
"""

from dataclasses import dataclass, field, fields
from pathlib import Path
import math
import json
import re

import numpy as np
import control

F_REF = 125e6
RTL = Path(__file__).resolve().parent.parent / "rtl"
INTEG_LIMIT = 64.0            # fine LSB
PHI_LIMIT = 2.0               # UI, the filter's input
GLITCH_UI = 0.5
BAND = (10e3, 100e6)
SELECT_IN, SELECT_OUT = 1 / 4 - 1 / 32, 1 / 4 + 1 / 32   # sel_fall hysteresis, CK4 periods
REF_FLOOR_DBC = -150.0        # reference clock's phase-noise floor at 125 MHz, dBc/Hz (assumed)
DITHER_SEED = 0x2A5A5A5A      # il_dither's LFSR after reset (31 bits, not zero)
DITHER_STEPS = 8              # LFSR shifts a CKR edge: 8 fresh bits a sample


class ParameterError(ValueError):
    """A parameter set that the model cannot use."""


# ---- the logic's constants, read from its sources ------------------------------------------------

def _one(pattern, text, what, where):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ParameterError(f"{where}: {len(found)} matches for {what}, not one")
    return found[0]


def read_rtl(rtl=RTL):
    """The logic's constants that the model takes, from its sources (never typed here):
    - gears: alpha and rho = m 2^-s of each gear, the reset values of gain_m and gain_s in
      il_spi.sv (ALPHA_TRK, RHO_TRK, ALPHA_WID, RHO_WID). The filter takes them from that bank
      whenever no SPI frame is in progress; ilitrace_logic.sv holds a second reset copy (gain_m_k,
      gain_s_k) for the first CKR edges, which must agree.
    - dither: il_dither's offset and width (1/8 LSB) as ilitrace_logic wires them.
    - tdc_gain_reset, k_fine_reset_hz: the TDC gain and K_fine the logic starts from
      (TDC_GAIN_Q10 / 1024, KFINE_HZ), which stay in use if it never learns.
    - fcw, fi_centre: its localparams.
    The latency is the pipeline's, seen in a run of the logic (benches/logic.py learn)."""
    rtl = Path(rtl)
    try:
        spi = (rtl / "il_spi.sv").read_text()
        top = (rtl / "ilitrace_logic.sv").read_text()
    except OSError as error:
        raise ParameterError(f"the logic's sources cannot be read: {error}") from None
    spi = re.sub(r"//[^\n]*", "", spi)
    top = re.sub(r"//[^\n]*", "", top)
    bank = {}
    for kind in ("m", "s"):
        hits = re.findall(rf"gain_{kind}\[(\d)\]\s*<=\s*\d+'d(\d+)\s*;", spi)
        idx = sorted(int(i) for i, _ in hits)
        if idx != [0, 1, 2, 3]:
            raise ParameterError(f"{rtl / 'il_spi.sv'}: the reset values of gain_{kind}[0..3] are not each "
                                 f"given once (found indices {idx})")
        bank[kind] = [int(v) for _, v in sorted(hits)]
    copy = {}
    for kind in ("m", "s"):
        fields_ = _one(rf"gain_{kind}_k\s*<=\s*\{{([^}}]*)\}}", top, f"gain_{kind}_k's reset value",
                       rtl / "ilitrace_logic.sv")
        vals = [int(v) for v in re.findall(r"\d+'d(\d+)", fields_)]
        if len(vals) != 4:
            raise ParameterError(f"{rtl / 'ilitrace_logic.sv'}: gain_{kind}_k's reset value has {len(vals)} fields")
        copy[kind] = vals[::-1]                   # {[3], [2], [1], [0]}
    if copy != bank:
        raise ParameterError(f"the gains' two reset copies differ: il_spi.sv m {bank['m']} s {bank['s']}, "
                             f"ilitrace_logic.sv m {copy['m']} s {copy['s']}")
    g = [bank["m"][i] / 2 ** bank["s"][i] for i in range(4)]

    def param(name):
        return int(_one(rf"parameter\s+int\s+{name}\s*=\s*([\d_]+)", top, name, rtl / "ilitrace_logic.sv")
                   .replace("_", ""))

    def local(name):
        return int(_one(rf"localparam\s+int\s+{name}\s*=\s*(\d+)", top, name, rtl / "ilitrace_logic.sv"))

    off = int(_one(r"\.off_q3\(\s*\d+'d(\d+)\s*\)", top, "il_dither's off_q3", rtl / "ilitrace_logic.sv"))
    wid = int(_one(r"\.wid_q3\(\s*\d+'d(\d+)\s*\)", top, "il_dither's wid_q3", rtl / "ilitrace_logic.sv"))
    return {"gears": {"tracking": (g[0], g[1]), "wide": (g[2], g[3])},
            "gain_m": bank["m"], "gain_s": bank["s"], "dither": (off / 8, wid / 8),
            "tdc_gain_reset": param("TDC_GAIN_Q10") / 1024, "k_fine_reset_hz": float(param("KFINE_HZ")),
            "fcw": local("FCW"), "fi_centre": local("FI_CENTRE")}


LOGIC = read_rtl()
GEARS = LOGIC["gears"]
FCW = LOGIC["fcw"]
FI_CENTRE, FI_MAX = LOGIC["fi_centre"], 2 * LOGIC["fi_centre"]


@dataclass
class Params:
    """Everything the model takes from the block runs at one corner (SI units)."""
    k_fine_hz: float                   # the DCO's fine step at the lock code
    tdc_step_s: float                  # TDC step
    dco_white_1mhz: float              # free-running L(1 MHz) of the white (1/f^2) part, linear
    dco_flicker_1mhz: float            # of the flicker (1/f^3) part, linear
    k_fine_logic_hz: float = 0.0       # K_fine the logic scales by (0: the measured one, trimmed)
    tdc_gain_logic: float = 0.0        # eps per TDC LSB in the logic (0: learned, to 2^-16)
    offset_hz: float = 0.0             # DCO at FI 64 less FCW f_ref
    latency: float = None              # FREF edge k to the fine code's arrival, reference cycles
                                       # (the logic's pipeline, seen in its own run): always given
    f_ref: float = F_REF
    fcw: int = FCW
    ref_floor_dbc: float = REF_FLOOR_DBC
    fref_jitter_s: float = 0.0         # the FREF receiver's own rms jitter at each edge (white)
    tdc_edges_s: list = field(default_factory=list)   # stage sample instants from stage 0 (DNL)
    aperture_r_s: float = 39e-12       # R sampler's decision after the CK4 rise
    aperture_f_s: float = 39e-12       # F sampler's decision after the CK4 fall
    aperture_logic_r_s: float = 39e-12  # the R and F instants the logic has learned (its theta_ck4
    aperture_logic_f_s: float = 39e-12  # and F boundary): the measured ones once it has learned them
    meta_window_s: float = 0.0         # FREF window around a decision that resolves either way

    @property
    def t_v(self):
        return 1.0 / (self.fcw * self.f_ref)

    @property
    def t_ck4(self):
        return 4 * self.t_v

    def checked(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if f.name == "tdc_edges_s":
                if not all(isinstance(e, (int, float)) and math.isfinite(e) for e in v):
                    raise ParameterError("tdc_edges_s holds a value that is not a number")
                continue
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ParameterError(f"{f.name} = {v!r} is not a finite number")
        for name in ("k_fine_hz", "tdc_step_s", "f_ref", "fcw", "latency"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        if self.dco_white_1mhz < 0 or self.dco_flicker_1mhz < 0:
            raise ParameterError("the DCO's noise must not be negative")
        if self.tdc_step_s > self.t_v / 4:
            raise ParameterError(f"a TDC step of {self.tdc_step_s * 1e12:.1f} ps is not a vernier step")
        return self

    def tdc_gain(self):
        """eps per TDC LSB in the logic: its learned step / T_V (2^-16) unless given."""
        if self.tdc_gain_logic > 0:
            return self.tdc_gain_logic
        return round(65536 * self.tdc_step_s / self.t_v) / 65536

    def k_logic(self):
        return self.k_fine_logic_hz if self.k_fine_logic_hz > 0 else self.k_fine_hz

    def loop_gain(self):
        """The loop gain against the one the gains were set for: DCO over its estimate, times the
        logic's TDC scale over the true one."""
        return self.k_fine_hz / self.k_logic() * self.tdc_gain() / (self.tdc_step_s / self.t_v)


def load_params(path):
    """A parameter file (JSON, the keys of Params); a missing, unknown or garbled entry fails."""
    try:
        raw = json.loads(open(path).read())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(raw, dict):
        raise ParameterError(f"{path} holds no object")
    known = {f.name for f in fields(Params)}
    unknown = sorted(set(raw) - known)
    if unknown:
        raise ParameterError(f"{path}: unknown parameters {', '.join(unknown)}")
    try:
        return Params(**raw).checked()
    except TypeError as error:
        raise ParameterError(f"{path}: {error}") from None


# ---- the loop in z ----------------------------------------------------------------------------------

def controller(alpha, rho, dt):
    """NTW = alpha phi[k] + rho sum(phi[j], j <= k): alpha + rho z / (z - 1)."""
    return control.tf([alpha + rho, -alpha], [1, -1], dt)


def dco(latency, dt):
    """Excess phase at the FREF edges from the frequency word: the word of edge k acts from
    (k + latency) T, so x[k+1] - x[k] = (1 - fr) v[k - n] + fr v[k - n - 1], n = floor(latency)."""
    n = int(math.floor(latency))
    fr = latency - n
    den = np.zeros(n + 3)
    den[0], den[1] = 1.0, -1.0        # z^(n+1) (z - 1)
    return control.tf([1 - fr, fr], den, dt)


def gains(gear):
    """(alpha, rho) of a gear by name, or given as a pair."""
    if isinstance(gear, str):
        if gear not in GEARS:
            raise ParameterError(f"unknown gear {gear!r}")
        return GEARS[gear]
    alpha, rho = gear
    return float(alpha), float(rho)


def open_loop(p, gear="tracking"):
    alpha, rho = gains(gear)
    dt = 1 / p.f_ref
    return p.loop_gain() * controller(alpha, rho, dt) * dco(p.latency, dt)


def closed_loop(p, gear="tracking"):
    """H: reference (and TDC error) to DCO phase; E = 1 - H: the DCO's own noise to its phase;
    F: a frequency error at the DCO (UI a cycle) to its phase."""
    L = open_loop(p, gear)
    H = control.feedback(L, 1)
    E = control.feedback(control.tf([1], [1], 1 / p.f_ref), L)
    F = control.feedback(dco(p.latency, 1 / p.f_ref), p.loop_gain() * controller(*gains(gear), 1 / p.f_ref))
    return H, E, F


def response(tf, f, f_ref):
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    num, den = np.ravel(tf.num[0][0]), np.ravel(tf.den[0][0])
    return np.polyval(num, z) / np.polyval(den, z)


def bandwidth_peaking(p, gear="tracking"):
    """-3 dB frequency of |H| (Hz) and its peaking (dB); an unstable loop fails."""
    H, _, _ = closed_loop(p, gear)
    poles = control.poles(H)
    if np.any(np.abs(poles) >= 1):
        raise ParameterError(f"the loop is unstable (pole at |z| = {np.max(np.abs(poles)):.3f})")
    f = np.logspace(3, math.log10(p.f_ref / 2 * 0.999), 6000)
    mag = np.abs(response(H, f, p.f_ref))
    peak_db = max(0.0, 20 * math.log10(mag.max()))
    below = np.nonzero((mag < 1 / math.sqrt(2)) & (f > f[np.argmax(mag)]))[0]
    if not len(below):
        raise ParameterError("|H| never falls 3 dB below its low-frequency value")
    i = below[0]
    from scipy.optimize import brentq
    g = lambda x: abs(response(H, [x], p.f_ref)[0]) - 1 / math.sqrt(2)
    return brentq(g, f[i - 1], f[i]), peak_db


# ---- noise by source --------------------------------------------------------------------------------

def dco_free_psd(p, f):
    """Free-running DCO phase, UI^2/Hz: S = 2 L / (2 pi)^2 in CKV periods."""
    f = np.asarray(f, dtype=float)
    L = p.dco_white_1mhz * (1e6 / f) ** 2 + p.dco_flicker_1mhz * (1e6 / f) ** 3
    return 2 * L / (2 * np.pi) ** 2


def source_psds(p, f, gear="tracking"):
    """Output phase PSD (UI^2/Hz) of each source at offsets f. Above f_ref/2 only the DCO's own
    noise is kept, free-running: the sampled sources' images there lie 30 dB or more below it."""
    f = np.asarray(f, dtype=float)
    H, E, F = closed_loop(p, gear)
    inside = f < p.f_ref / 2
    h2 = np.where(inside, np.abs(response(H, f, p.f_ref)) ** 2, 0.0)
    e2 = np.where(inside, np.abs(response(E, f, p.f_ref)) ** 2, 1.0)
    f2 = np.where(inside, np.abs(response(F, f, p.f_ref)) ** 2, 0.0)
    lsb = p.tdc_step_s / p.t_v
    white = 2 / p.f_ref                                  # a unit-variance sample stream, per Hz
    ref_ui2 = ref_variance_ui2(p)
    return {
        "tdc": h2 * lsb ** 2 / 12 * white,
        "reference": h2 * ref_ui2 * white,
        "dco_thermal": e2 * 2 * p.dco_white_1mhz * (1e6 / f) ** 2 / (2 * np.pi) ** 2,
        "dco_flicker": e2 * 2 * p.dco_flicker_1mhz * (1e6 / f) ** 3 / (2 * np.pi) ** 2,
        "fine_step": f2 * (p.k_fine_hz / p.f_ref) ** 2 / 12 * white,
        "dither": h2 * (DITHER.white * lsb) ** 2 / 12 * white,     # il_dither's white part, as the TDC's
    }


def ref_variance_ui2(p):
    """The reference's phase variance at each FREF edge (UI^2): the clock's floor over the Nyquist
    band and the receiver's own jitter, both white."""
    return 10 ** (p.ref_floor_dbc / 10) * p.f_ref * (p.fcw / (2 * np.pi)) ** 2 + (p.fref_jitter_s / p.t_v) ** 2


def integrate_ps(f, psd, t_v, band=BAND):
    """rms jitter (ps) of a phase PSD (UI^2/Hz) over the band, trapezoidal in log f."""
    f = np.asarray(f, dtype=float)
    sel = (f >= band[0]) & (f <= band[1])
    if sel.sum() < 2:
        raise ParameterError("no frequency points inside the band")
    return math.sqrt(np.trapezoid(np.asarray(psd)[sel], f[sel])) * t_v * 1e12


def offsets(n=4000, band=BAND):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), n)


def jitter_by_source(p, gear="tracking"):
    f = offsets()
    return {name: integrate_ps(f, s, p.t_v) for name, s in source_psds(p, f, gear).items()}


def dbc_hz(psd_ui2):
    """L(f) in dBc/Hz from a phase PSD in UI^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(psd_ui2) * (2 * np.pi) ** 2 / 2, 1e-300))


# ---- the retimer's code-error map -----------------------------------------------------------------

def wrap(u):
    return (u + 0.5) % 1.0 - 0.5


def capture_edge(u, aperture, window, rng):
    """Which CK4 edge the sampler takes for FREF at u (CK4 periods from the edge's crossing): 0 the
    edge at u = 0, 1 the next. Inside the window around the decision it resolves either way."""
    if abs(u - aperture) < window / 2:
        return int(rng.random() < 0.5)
    return int(u > aperture)


def retimer_error(theta, qerr, path, p, rng):
    """The count error (UI) of one sample: the logic takes the capture edge from its own theta (off
    the true one by qerr, the TDC's quantisation) and the sampler instant it has learned; the
    sampler takes the one its measured aperture gives. A sample taken an edge earlier than the
    logic assumes reads n one CK4 period (4 UI) low."""
    t4 = p.t_ck4
    half = 0.0 if path == "R" else 0.5
    aperture = (p.aperture_r_s if path == "R" else p.aperture_f_s) / t4
    learned = (p.aperture_logic_r_s if path == "R" else p.aperture_logic_f_s) / t4
    u = wrap(theta - half)
    actual = capture_edge(u, aperture, p.meta_window_s / t4, rng)
    assumed = int(u - learned + qerr > 0)          # the same edge as u's: the two never wrap apart
    return 4.0 * (actual - assumed)


# ---- the logic's decode and dither -----------------------------------------------------------------

def decode_eps(k, g, rf=0.0, fall=False):
    """il_tdc_decode's eps for a first transition at q index k (the CKV edge between k - 1 and k
    steps after the line's start), g = 1/P the learned step over T_V (2^-16), rf the falling
    transitions' offset (2^-10): the bin's centre (k - 1/2) g + rf, or for a bin whose lower edge
    lies below one period and its upper edge past it, the middle of its lower edge and the period,
    ((k - 1) g + rf + 1) / 2, whichever is smaller; each rounded to 2^-10 as the logic does; then
    mod 1. k = 0 (no transition) reads 0. The model's TDC sees rising edges only (rf = 0)."""
    if k < 1:
        return 0.0
    g_q16 = round(g * 65536)
    rf_q10 = round(rf * 1024) if fall else 0
    ec = (((2 * k - 1) * g_q16 + 64) >> 7) + rf_q10
    lo = (((2 * k - 2) * g_q16 + 64) >> 7) + rf_q10
    el = (lo + 1025) >> 1
    e = el if (lo < 1024 and el < ec) else ec
    return (e % 1024) / 1024


def lfsr_bytes(n, seed=DITHER_SEED, steps=DITHER_STEPS):
    """il_dither's LFSR: 31 bits, x^31 + x^28 + 1 (maximal, period 2^31 - 1), shifted `steps` times
    a CKR edge, new bit s[30] ^ s[27] into s[0]; the sample is s[7:0] after the shifts (8 bits
    no earlier sample has held). n samples from the seed, unsigned 0..255."""
    s = seed & 0x7FFFFFFF
    if s == 0:
        raise ParameterError("the dither's LFSR must not start at zero")
    out = np.empty(n, dtype=np.int64)
    for k in range(n):
        for _ in range(steps):
            s = ((s << 1) | (((s >> 30) ^ (s >> 27)) & 1)) & 0x7FFFFFFF
        out[k] = s & 0xFF
    return out


_LFSR_CACHE = {}


@dataclass(frozen=True)
class Dither:
    """il_dither's output, added to phi_E after the glitch filter in TRACK, in TDC LSB
    (times the logic's learned step g): a constant offset and a white uniform part `white` wide,
    centred (the LFSR's byte r: white (r - 128) / 256). The register holds both in 1/8 LSB."""
    offset: float = 0.0
    white: float = 0.0


DITHER_OFF = Dither()
# the logic's setting (its il_dither instance, read by read_rtl): ALIGN leaves the reference at
# the centre of a TDC bin, a dead zone one step wide in which the loop cycles; half a step moves it
# to the bin's edge, and a white half step keeps the two bins' readings from falling into a pattern
# when the edge is a few tenths of a step away (DNL, a drifting step).
DITHER = Dither(*LOGIC["dither"])


def dither_ui(p, d, n, seed=DITHER_SEED):
    """il_dither's output in UI for n CKR edges from its reset state, as the logic forms it:
    d_q10 = floor((256 OFF + (r - 128) WID) g_q16 / 2^17), OFF = 8 offset and WID = 8 white the
    register's fields (1/8 LSB), r the LFSR's byte."""
    if d == DITHER_OFF:
        return np.zeros(n)
    off_q3, wid_q3 = round(8 * d.offset), round(8 * d.white)
    if not (0 <= off_q3 <= 15 and 0 <= wid_q3 <= 15 and off_q3 == 8 * d.offset and wid_q3 == 8 * d.white):
        raise ParameterError(f"the dither {d} is not a register setting (0 .. 15/8 LSB in 1/8)")
    key = (seed, n)
    if key not in _LFSR_CACHE:
        _LFSR_CACHE[key] = lfsr_bytes(n, seed)
    total = off_q3 * 256 + (_LFSR_CACHE[key] - 128) * wid_q3
    g_q16 = round(p.tdc_gain() * 65536)
    return np.floor(total * g_q16 / 2 ** 17) / 1024


# ---- time domain ----------------------------------------------------------------------------------

def shaped_noise(psd, n, fs, rng):
    """A real sequence of n samples at fs whose one-sided PSD is psd(f) (circular, FFT-shaped)."""
    f = np.fft.rfftfreq(n, 1 / fs)
    amp = np.zeros_like(f)
    amp[1:] = np.sqrt(np.asarray(psd(f[1:])) * fs * n / 2)
    if n % 2 == 0:
        amp[-1] *= math.sqrt(2)
    spec = amp * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) / math.sqrt(2)
    spec[0] = 0
    if n % 2 == 0:
        spec[-1] = amp[-1] * rng.standard_normal() / math.sqrt(2)
    return np.fft.irfft(spec, n)


@dataclass
class Run:
    x: np.ndarray          # DCO excess phase at the FREF edges, UI (settling left out)
    phi: np.ndarray        # phi_E the filter used
    fi: np.ndarray
    glitches: int
    count_errors: int
    path_f: float          # share of samples taken on the F path


def simulate(p, mode="dual", theta0=0.0, n=1 << 16, seed=1, settle=4096, gear="tracking",
             noise=True, retimer=True, dither=None, align=True):
    """The loop at the reference rate with the logic's arithmetic: TDC quantiser (measured stage
    instants), glitch filter, il_dither's offset and dither added to phi_E after the glitch filter
    and before the filter's clamp (in the tracking gear: TRACK), PI filter with its rounding and
    clamps, fine code, latency, and the retimer's code errors in either mode ("dual" or "fallback")
    at lock phase theta0 (FREF in CK4 periods after the CK4 rise, as the samplers see it). With
    align, the reference R_R is the logic's: loaded from R_V in ALIGN, so its fraction is the decoded
    centre of the bin the DCO's phase stood in (here at x = 0); without, R_R is the true phase at
    theta0 (the reference anywhere in its bin). dither: a Dither (None: the logic's reset one)."""
    if mode not in ("dual", "fallback"):
        raise ParameterError(f"unknown retimer mode {mode!r}")
    rng = np.random.default_rng(seed)
    total = n + settle
    alpha, rho = gains(gear)
    kl = p.k_logic()
    gp, gi = alpha * p.f_ref / kl, rho * p.f_ref / kl
    kv = p.k_fine_hz / p.f_ref                       # UI a cycle per fine LSB
    nu0 = p.offset_hz / p.f_ref
    lat_n = int(math.floor(p.latency))
    fr = p.latency - lat_n
    gain = p.tdc_gain()
    t_v, t4 = p.t_v, p.t_ck4
    edges = np.asarray(p.tdc_edges_s, dtype=float) if len(p.tdc_edges_s) else \
        np.arange(int(t_v / p.tdc_step_s) + 3) * p.tdc_step_s

    if noise:
        step = shaped_noise(lambda f: np.abs(2 * np.sin(np.pi * f / p.f_ref)) ** 2 * dco_free_psd(p, f),
                            total, p.f_ref, rng)
        ref_sigma = math.sqrt(ref_variance_ui2(p))
        ref = rng.standard_normal(total) * ref_sigma
    else:
        step, ref = np.zeros(total), np.zeros(total)
    track = gains(gear) == GEARS["tracking"]
    dith = dither_ui(p, DITHER if dither is None else dither, total) if track else np.zeros(total)
    ref_off = 0.0
    if align:
        eps0 = (1.0 - 4 * theta0) % 1.0
        ref_off = wrap(eps0 - decode_eps(int(np.searchsorted(edges, eps0 * t_v, side="right")), gain))

    integ = -p.offset_hz / p.k_fine_hz
    if abs(integ) > INTEG_LIMIT:
        raise ParameterError(f"the DCO's offset ({p.offset_hz / 1e6:.2f} MHz) is beyond the fine bank")
    fi0 = FI_CENTRE - round(integ)
    fi_hist = [fi0] * (lat_n + 2)
    x = 0.0
    xs, phis, fis = np.zeros(total), np.zeros(total), np.zeros(total)
    phi_used, held, sel_f = 0.0, False, False
    glitches = errors = taken_f = 0
    theta_logic_prev = theta0
    for k in range(total):
        xt = x + ref[k]                                  # DCO phase at this FREF edge
        theta = theta0 + xt / 4
        eps = (1.0 - 4 * theta) % 1.0                    # FREF to the next CKV edge, CKV periods
        code = int(np.searchsorted(edges, eps * t_v, side="right"))   # bin k: [edge k-1, edge k)
        # the decode's error, mod 1: the logic counts the CKV edge before FREF by its eps (il_pd_decode
        # takes sa or sb, and whether the state has switched, from 1 - eps), so an eps read a whole
        # period off (a bin that the INL puts across the period, wrapped) moves its count by one too
        qe = wrap(eps - decode_eps(code, gain))
        qerr = qe / 4
        theta_logic = theta - p.aperture_logic_r_s / t4 + qerr
        if mode == "dual":
            d = abs(wrap(theta_logic_prev))
            if d < SELECT_IN:
                sel_f = True
            elif d > SELECT_OUT:
                sel_f = False
        path = "F" if (mode == "dual" and sel_f) else "R"
        taken_f += path == "F"
        err = retimer_error(theta, qerr, path, p, rng) if retimer else 0.0
        errors += err != 0
        theta_logic_prev = theta_logic
        phi_raw = wrap((-(xt + qe) - err + ref_off) / 32) * 32
        if not held and abs(phi_raw - phi_used) > GLITCH_UI:
            held = True
            glitches += 1
        else:
            held = False
            phi_used = phi_raw
        phi_f = min(max(phi_used + dith[k], -PHI_LIMIT), PHI_LIMIT)
        ntw = (gp + gi) * phi_f + integ
        integ = min(max(integ + gi * phi_f, -INTEG_LIMIT), INTEG_LIMIT)
        fi = min(max(FI_CENTRE - math.floor(ntw + 0.5), 0), FI_MAX)
        fi_hist.append(fi)
        nu_new = nu0 - kv * (fi_hist[-1 - lat_n] - FI_CENTRE)
        nu_old = nu0 - kv * (fi_hist[-2 - lat_n] - FI_CENTRE)
        xs[k], phis[k], fis[k] = xt - ref[k], phi_used, fi
        x += (1 - fr) * nu_new + fr * nu_old + step[k]
    s = slice(settle, total)
    return Run(xs[s], phis[s], fis[s], glitches, errors, taken_f / total)


def spectrum(x, f_ref):
    """Output phase PSD (UI^2/Hz, one-sided) of a run, Hann-windowed periodogram, and its bin width."""
    x = np.asarray(x, dtype=float) - np.mean(x)
    n = len(x)
    w = np.hanning(n)
    X = np.fft.rfft(x * w)
    psd = 2 * np.abs(X) ** 2 / (f_ref * np.sum(w ** 2))
    return np.fft.rfftfreq(n, 1 / f_ref), psd


def run_jitter_ps(p, run, band=BAND):
    """Jitter of a run over the band: its own spectrum up to f_ref/2, the free-running DCO above."""
    f, psd = spectrum(run.x, p.f_ref)
    sel = (f >= band[0]) & (f < p.f_ref / 2)
    inside = np.sum(psd[sel]) * (f[1] - f[0])
    hi = offsets(2000, (p.f_ref / 2, band[1]))
    above = np.trapezoid(dco_free_psd(p, hi), hi)
    return math.sqrt(inside + above) * p.t_v * 1e12


def spur_dbc(p, run, band=BAND, guard=13.0):
    """The largest tone of a run's output, in dBc: a tone is a bin 13 dB over the running median
    of its neighbours (a noise bin does so with a chance of 2e-9), its power the three Hann bins
    around it (a Hann tone's whole power). With no tone the figure is the detection limit, the highest such threshold: the
    result bounds every tone from above. Tones are resolved up to f_ref/2."""
    from scipy.ndimage import median_filter
    f, psd = spectrum(run.x, p.f_ref)
    df = f[1] - f[0]
    power = psd * df * (2 * np.pi) ** 2 / 2          # each sideband, carrier-relative
    floor = median_filter(power, size=65, mode="nearest") / math.log(2)   # median -> mean (exponential)
    sel = np.nonzero((f >= band[0]) & (f < p.f_ref / 2 - 4 * df))[0]
    tone = np.nonzero(power[sel] > floor[sel] * 10 ** (guard / 10))[0]
    limit = 10 * math.log10(np.max(floor[sel]) * 10 ** (guard / 10) * 1.5)
    if not len(tone):
        return limit, None
    best, where = -np.inf, None
    for i in sel[tone]:
        level = 10 * math.log10(np.sum(power[i - 1:i + 2]))
        if level > best:
            best, where = level, f[i]
    return max(best, limit), where


def worst_phase(p, mode, seed=1, n=4096, phases=40, dither=None, align=True):
    """The lock phase (CK4 periods) whose short run jitters most, and every candidate's rms phase
    (UI): a uniform grid and the points at and beside each sampler's decision and the logic's
    assumed one."""
    t4 = p.t_ck4
    cands = list(np.arange(phases) / phases)
    for centre in (p.aperture_r_s / t4, p.aperture_logic_r_s / t4,
                   0.5 + p.aperture_f_s / t4, 0.5 + p.aperture_logic_f_s / t4,
                   (p.aperture_r_s + p.aperture_logic_r_s) / 2 / t4):
        cands += [centre + d for d in (-0.004, -0.001, 0.0, 0.001, 0.004)]
    best, scores = None, []
    for th in cands:
        r = simulate(p, mode, th % 1.0, n=n, seed=seed, settle=1024, dither=dither, align=align)
        score = float(np.std(r.x))
        scores.append(score)
        if best is None or score > best[0]:
            best = (score, th % 1.0)
    return best[1], scores


# ---- the phase step (loop bench) ---------------------------------------------------------------------

def step_response(k_fine_hz, k_fine_logic_hz, tdc_gain_ratio=1.0, latency=None, cycles=18,
                  step_ui=0.25, gear="wide", phi0_ui=0.0, offset_hz=0.0, f_ref=F_REF, quantise=True):
    """The loop's answer to a FREF phase step of step_ui (FREF earlier: phi_E up) at FREF edge 0,
    over `cycles` reference cycles, started in lock with phi_E = phi0_ui.

    Inputs: k_fine_hz, the transistor DCO's fine step at its lock code; k_fine_logic_hz, the K_fine
    that the logic scales by; tdc_gain_ratio, the logic's eps per TDC LSB over the true one
    (1 when normalised); latency in reference cycles; offset_hz, the DCO's frequency error at the
    start that the integrator does not yet hold (0: in lock); quantise, the fine code rounded as the
    logic does. Returns per FREF edge k = 0 ... cycles-1: phi_e (UI, as the logic's phe_q10 / 1024,
    before the glitch filter), dfi (fine code less its value before the step) and x (the DCO's phase
    less its locked value, UI). latency has no default: it is the pipeline's, measured."""
    if latency is None or not latency > 0:
        raise ParameterError(f"step_response needs the loop's latency (reference cycles), not {latency!r}")
    alpha, rho = gains(gear)
    gp, gi = alpha * f_ref / k_fine_logic_hz, rho * f_ref / k_fine_logic_hz
    kv = k_fine_hz / f_ref
    lat_n = int(math.floor(latency))
    fr = latency - lat_n
    integ = 0.0
    fi_hist = [0] * (lat_n + 2)
    x = 0.0
    out = {"phi_e": [], "dfi": [], "x": []}
    for k in range(cycles):
        phi = (phi0_ui + step_ui - x) * tdc_gain_ratio
        phi_f = min(max(phi, -PHI_LIMIT), PHI_LIMIT)
        ntw = (gp + gi) * phi_f + integ
        integ = min(max(integ + gi * phi_f, -INTEG_LIMIT), INTEG_LIMIT)
        fi = -math.floor(ntw + 0.5) if quantise else -ntw
        fi_hist.append(fi)
        out["phi_e"].append(phi)
        out["dfi"].append(fi)
        out["x"].append(x)
        x += offset_hz / f_ref - kv * ((1 - fr) * fi_hist[-1 - lat_n] + fr * fi_hist[-2 - lat_n])
    return {k: np.array(v) for k, v in out.items()}


def step_error_pct(model_phi, measured_phi, step_ui=0.25):
    """rms difference of two phase-step responses over the record, in % of the step."""
    a, b = np.asarray(model_phi, dtype=float), np.asarray(measured_phi, dtype=float)
    if a.shape != b.shape or not len(a):
        raise ParameterError("the two responses differ in length")
    return 100 * math.sqrt(np.mean((a - b) ** 2)) / abs(step_ui)
