"""The DCO on transistors at a corner: frequency per code, device peaks, and the tank's C model.

Used by benches/dco.py and, later, by the settle/loop scripts that fit the Verilog-A DCO.

    from common import env, BenchError
    import dco_lib
    e = env()
    f = dco_lib.frequencies(e, e["dir"] / "dco", [(8, 32, 64, 2), (0, 0, 0, 2)])   # Hz, one per code
    c = dco_lib.tank_c(f)                       # differential tank C (F) that each frequency means
    pk = dco_lib.peaks(e, e["dir"] / "dco", (0, 0, 0, 2))  # {"peak_v": V, "device": name, ...}
    a = dco_lib.amplitude_changes(e["dir"] / "dco", "dco_freq", 2)   # each run's envelope over its window
    v = dco_lib.swings(e["dir"] / "dco", "dco_freq", 2)   # each run's differential swing (V, peak) at its end

A code is (co, mi, fi, amp): co 0..15 and mi 0..63 are the binary bank codes, fi 0..128 is the fine
count (thermometer: fi_0 ... fi_(fi-1) are 1), amp 0..3 the tail trim (2 is nominal, 2.5 mA).

Every call runs ngspice on the corner's header and netlist (signoff's SIGNOFF_HEADER and
SIGNOFF_NETLIST, which hold dco_core, bias_cgm and cml2cmos) with spice/coil.spice and spice/dco.spice:
the core and coil, fed by bias_cgm from the corner's supply, loaded by the real cml2cmos (on bias_cgm's
ICML, 20 fF of wire a side) with its own loads on its outputs. All codes of one call run in one ngspice session, one
transient each: the tank starts from a 0.55 pC current kick on its true operating point, runs
`settle` seconds, and the frequency is the slope of a straight-line fit of the next `window` seconds
of rising zero crossings of VP - VN, each crossing interpolated linearly between time points (the
step is at most `step`; dco.py uses 4 ps, 55 or more points a cycle, whose trap integration reads
about 0.1 % low against 2 ps, the same for every code, so steps and overlaps keep it out). A failed
or missing run raises BenchError (from common.py) with the log's path; no figure is computed from it.
The fit needs min_cycles crossings on a line; with max_decay it also fails an amplitude that falls
by more than that share over the window (a dying tank's crossings lie on a line too).

    g = dco_lib.start_growth(e, e["dir"] / "dco", (8, 32, 64, 2), temp=-40)   # swing's growth (%/ns)
                                                    # from a 1 mV kick, at -40 C on the corner's rest
    b = dco_lib.bias_startup(e, e["dir"] / "dco")   # bias_cgm alone: IDCO at its operating point,
                                                    # after a 1 ns and a 20 us supply ramp, EN off/on
    f2 = dco_lib.freq_of_c(c)                       # the inverse of tank_c: a C per code model
"""

import re
from pathlib import Path

import numpy as np

from common import BenchError, ngspice

ROOT = Path(__file__).resolve().parent.parent
INCLUDES = (ROOT / "spice/coil.spice", ROOT / "spice/dco.spice")
L_DIFF = 1.0e-9          # the coil's differential inductance (spice/coil.spice)
C_WIRE = 20e-15          # each side: wire from the tank to cml2cmos
C_SER = 80e-15           # CKV_P and CKV_N each: the serializer's 50 fF input and 30 fF of wire

BITS = [f"co_{i}" for i in range(3, -1, -1)] + [f"mi_{i}" for i in range(5, -1, -1)] \
    + [f"fi_{i}" for i in range(127, -1, -1)] + ["amp_1", "amp_0"]


def levels(code):
    """Logic level (0/1) of every bank bit for one (co, mi, fi, amp) code."""
    co, mi, fi, amp = code
    if not (0 <= co <= 15 and 0 <= mi <= 63 and 0 <= fi <= 128 and 0 <= amp <= 3):
        raise ValueError(f"code out of range: {code}")
    out = {}
    for i in range(4):
        out[f"co_{i}"] = (co >> i) & 1
    for i in range(6):
        out[f"mi_{i}"] = (mi >> i) & 1
    for i in range(128):
        out[f"fi_{i}"] = 1 if i < fi else 0
    for i in range(2):
        out[f"amp_{i}"] = (amp >> i) & 1
    return out


def circuit(code, load="buffer", kick=None):
    """The bench circuit (no analysis): supply, bias, DCO with coil, the real cml2cmos on ICML with its
    own loads and the wire to it (as in the loop), code sources. `load` is "buffer", the only one.
    `kick` (amperes, seconds) is the start-up kick's current and width in place of the full one."""
    lv = levels(code)
    lines = [
        "* the corner's supply; bias_cgm enabled",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en idco icml bias_cgm",
        "xdut vdd 0 vp vn idco " + " ".join(BITS) + " dco",
    ]
    if load == "buffer":
        lines += ["* the real buffer on ICML and the wire to it; the buffer's own loads: serializer and wire",
                  "* on CKV_P/N, the divider's clock and wire on CKV_D, wire and the TDC's divider on CKV_T",
                  "* on its own supply (VDDO, R15): vsup's current stays the DCO's and the bias's",
                  "vsupo vddo 0 {vdd}",
                  "xbuf vddo 0 vp vn icml ckv_p ckv_n ckv_d ckv_t cml2cmos",
                  f"cwp vp 0 {C_WIRE}",
                  f"cwn vn 0 {C_WIRE}",
                  f"cser_p ckv_p 0 {C_SER}",
                  f"cser_n ckv_n 0 {C_SER}",
                  "cdiv ckv_d 0 30f",
                  "cw_t ckv_t 0 40f",
                  "* at dc the buffer's third-stage latch is metastable: start it at one side",
                  ".nodeset v(xbuf.a3)=0 v(xbuf.a3b)={vdd}"]
    else:
        raise ValueError(f"unknown load {load!r}")
    lines += [f"v{b} {b} 0 {{{lv[b]}*vdd}}" for b in BITS]
    # start-up kick: 0.55 pC pushed from VN to VP in 60 ps, about 0.35 V across the tank. A kick, not
    # an .ic: the operating point stays the true one, so the bank plates and the divider nodes (time
    # constants near 10 ns) start at their DC values and the frequency does not drift in the window.
    if kick is None:
        lines.append("ikick vn vp pulse(0 9m 0 5p 5p 60p 1)")
    else:
        lines.append(f"ikick vn vp pulse(0 {kick[0]:g} 0 5p 5p {kick[1]:g} 1)")
    return "\n".join(lines)


def _alters(code, vdd):
    lv = levels(code)
    return [f"alter @v{b}[dc] = {lv[b] * vdd:g}" for b in BITS]


def crossings(t, v):
    """Times of the rising zero crossings of v, interpolated linearly between the points."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def amplitude_change(t, v):
    """Relative change of the oscillation's amplitude over the window: the amplitude of each cycle
    (half its peak-to-peak between rising crossings), a line fitted to its log against time, and that
    line's end over its start, less 1 (negative where the envelope decays)."""
    tc = crossings(t, v)
    if len(tc) < 3:
        raise BenchError(f"only {len(tc)} rising crossings in the window: the DCO did not oscillate")
    mid, amp = [], []
    for a, b in zip(tc[:-1], tc[1:]):
        sel = (t >= a) & (t < b)
        if np.count_nonzero(sel) < 4:
            raise BenchError("fewer than four points in a cycle: the step is too long for the envelope")
        mid.append((a + b) / 2)
        amp.append((np.max(v[sel]) - np.min(v[sel])) / 2)
    if min(amp) <= 0:
        raise BenchError("a cycle without swing in the window: the DCO did not oscillate")
    rate = np.polyfit(mid, np.log(amp), 1)[0]
    return float(np.expm1(rate * (t[-1] - t[0])))


def fit_frequency(t, v, min_cycles=10, *, max_decay=None):
    """Frequency from a least-squares line through the rising crossings (crossing n at t0 + n T).
    With max_decay, the amplitude must not fall by more than that share over the window: the
    crossings of a dying tank lie on a line as well as a sustained oscillation's do."""
    tc = crossings(t, v)
    if len(tc) < min_cycles:
        raise BenchError(f"only {len(tc)} rising crossings in the window: the DCO did not oscillate")
    n = np.arange(len(tc))
    period = np.polyfit(n, tc, 1)[0]
    resid = tc - np.polyval(np.polyfit(n, tc, 1), n)
    if np.max(np.abs(resid)) > 0.05 * period:
        raise BenchError("crossings do not lie on a line: the frequency is not steady in the window")
    if max_decay is not None:
        change = amplitude_change(t, v)
        if change < -max_decay:
            raise BenchError(f"the amplitude falls by {-100 * change:.1f} % over the window (at most "
                             f"{100 * max_decay:g} %): the DCO does not sustain its oscillation")
    return 1.0 / period


def frequencies(env, workdir, codes, settle=3e-9, window=8e-9, step=2e-12, name="dco_freq", minutes=30,
                load="buffer", *, min_cycles=10, max_decay=None, kick=None):
    """Frequency in Hz of each (co, mi, fi, amp) code, on transistors at the corner (one session),
    with the tank loaded and kicked as circuit() says; min_cycles and max_decay go to fit_frequency."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    codes = list(codes)
    if not codes:
        return []
    stop = settle + window
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "save vp vn"]
    for k, code in enumerate(codes):
        ctl += _alters(code, env["vdd"])
        ctl.append(f"tran {step} {stop} {settle} {step}")
        ctl.append(f"wrdata {name}_{k}.dat v(vp)-v(vn)")
        ctl.append(f"echo run_{k} = done")
        ctl.append("destroy all")
    ctl += [".endc"]
    body = circuit(codes[0], load, kick) + "\n" + "\n".join(ctl)
    for k in range(len(codes)):
        (workdir / f"{name}_{k}.dat").unlink(missing_ok=True)
    text = ngspice(name, body, workdir, extra_includes=INCLUDES, minutes=minutes)
    out = []
    for k, code in enumerate(codes):
        dat = workdir / f"{name}_{k}.dat"
        if not re.search(rf"(?m)^run_{k} = done", text) or not dat.exists():
            raise BenchError(f"run {k} (code {code}) left no data; see {workdir / (name + '.log')}")
        d = np.loadtxt(dat, skiprows=1)
        if d.ndim != 2 or len(d) < 100:
            raise BenchError(f"run {k} (code {code}) has too few points; see {dat}")
        try:
            out.append(fit_frequency(d[:, 0], d[:, 1], min_cycles, max_decay=max_decay))
        except BenchError as error:
            raise BenchError(f"code {code}: {error}; see {dat}") from None
    return out


def start_growth(env, workdir, code, temp=None, kick=(20e-6, 100e-12), settle=2e-9, window=8e-9, step=4e-12,
                 name="start"):
    """Start-up from a small kick at one code: the tank from its true operating point, kicked by
    `kick` (20 uA for 100 ps, 2 fC: about 1 mV across the tank), at the corner or at `temp` (deg C,
    the corner's header otherwise). The growth of the swing over `window` seconds after `settle`
    (a line fitted to the log of each cycle's amplitude) in %/ns, negative where the swing decays,
    and the supply current of core, coil's centre tap and bias at the operating point:
    {"growth_pct_ns", "f_hz", "amp_start_v", "amp_end_v", "isup_ma"}."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stop = settle + window
    ctl = ([f".temp {temp:g}"] if temp is not None else []) + [
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "save vp vn vsup#branch",
        "op", "let isup = -i(vsup)", "echo start_isup = $&isup", "destroy all",
        f"tran {step} {stop} {settle} {step}", f"wrdata {name}.dat v(vp)-v(vn)", "echo start_run = done",
        ".endc"]
    body = circuit(code, kick=kick) + "\n" + "\n".join(ctl)
    (workdir / f"{name}.dat").unlink(missing_ok=True)
    text = ngspice(name, body, workdir, extra_includes=INCLUDES)
    dat = workdir / f"{name}.dat"
    m = re.search(r"(?m)^start_isup = ([-+0-9.eE]+)", text)
    if not re.search(r"(?m)^start_run = done", text) or not dat.exists() or not m:
        raise BenchError(f"the start-up run (code {code}) left no data; see {workdir / (name + '.log')}")
    d = np.loadtxt(dat, skiprows=1)
    t, v = d[:, 0], d[:, 1]
    tc = crossings(t, v)
    if len(tc) < 10:
        raise BenchError(f"only {len(tc)} rising crossings in the start-up run: no ringing to read; see {dat}")
    mid, amp = [], []
    for a, b in zip(tc[:-1], tc[1:]):
        sel = (t >= a) & (t < b)
        if np.count_nonzero(sel) < 4:
            raise BenchError(f"fewer than four points in a cycle; see {dat}")
        mid.append((a + b) / 2)
        amp.append((np.max(v[sel]) - np.min(v[sel])) / 2)
    if min(amp) <= 0:
        raise BenchError(f"a cycle without swing in the start-up run; see {dat}")
    rate = np.polyfit(mid, np.log(amp), 1)[0]
    return {"growth_pct_ns": float(100 * np.expm1(rate * 1e-9)), "f_hz": float(1 / np.mean(np.diff(tc))),
            "amp_start_v": float(amp[0]), "amp_end_v": float(amp[-1]), "isup_ma": float(m.group(1)) * 1e3}


def amplitude_changes(workdir, name, count):
    """amplitude_change of each run of the last frequencies() call of that name in workdir."""
    out = []
    for k in range(count):
        dat = Path(workdir) / f"{name}_{k}.dat"
        if not dat.exists():
            raise BenchError(f"run {k} left no data; see {dat}")
        d = np.loadtxt(dat, skiprows=1)
        out.append(amplitude_change(d[:, 0], d[:, 1]))
    return out


def swings(workdir, name, count, last=1e-9):
    """The tank's differential swing of each run of the last frequencies() call of that name in
    workdir: the mean of the cycles' half peak-to-peak of VP - VN over the window's last `last`
    seconds (V, peak). The clock path's fits drive the buffer with it (R30), so it must come from a
    run at the corner on the real buffer (load="buffer")."""
    out = []
    for k in range(count):
        dat = Path(workdir) / f"{name}_{k}.dat"
        if not dat.exists():
            raise BenchError(f"run {k} left no data; see {dat}")
        d = np.loadtxt(dat, skiprows=1)
        t, v = d[:, 0], d[:, 1]
        tc = crossings(t, v)
        tc = tc[tc >= t[-1] - last]
        if len(tc) < 2:
            raise BenchError(f"run {k}: fewer than two rising crossings in the last {last * 1e9:g} ns; see {dat}")
        amp = []
        for a, b in zip(tc[:-1], tc[1:]):
            sel = (t >= a) & (t < b)
            if np.count_nonzero(sel) < 4:
                raise BenchError(f"run {k}: fewer than four points in a cycle; see {dat}")
            amp.append((np.max(v[sel]) - np.min(v[sel])) / 2)
        out.append(float(np.mean(amp)))
    return out


def tank_c(f):
    """Differential tank capacitance (F) that a frequency means with the coil's 1 nH:
    f = 1 / (2 pi sqrt(L C)). Additive per bank bit, so C(code) = C0 + sum of bit weights."""
    f = np.asarray(f, dtype=float)
    return 1.0 / ((2 * np.pi * f) ** 2 * L_DIFF)


def freq_of_c(c):
    """Inverse of tank_c."""
    return 1.0 / (2 * np.pi * np.sqrt(L_DIFF * np.asarray(c, dtype=float)))


# ---- the buffer's clock into the serializer (R30) --------------------------------------------------

def level_crossings(t, v, level, rising=True):
    """Times at which v crosses `level` upwards (or downwards), interpolated linearly between points."""
    if rising:
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        i = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def clock_edges(t, v, vdd, min_cycles=4):
    """Duty cycle at vdd/2 and 20-80 % edges of a rail-to-rail clock over the whole cycles of a record.
    Returns {"duty_pct": mean high time over period, "drift_pct": the mean duty of the record's later
    half less its earlier half's, "rise_ps", "fall_ps": the slowest edge of each kind, "cycles"}.
    A cycle more than 10 % off the median period or with other than one falling crossing fails."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    r, f = level_crossings(t, v, mid, True), level_crossings(t, v, mid, False)
    if len(r) < min_cycles + 1:
        raise BenchError(f"only {len(r)} rising crossings of VDD/2: the clock does not run ({min_cycles} cycles wanted)")
    periods = np.diff(r)
    odd = np.abs(periods - np.median(periods)) > 0.1 * np.median(periods)
    if np.any(odd):
        k = int(np.argmax(odd))
        raise BenchError(f"a cycle of {periods[k] * 1e12:.1f} ps at {r[k] * 1e9:.3f} ns against "
                         f"{np.median(periods) * 1e12:.1f} ps: a glitch")
    duty = []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise BenchError(f"{len(fall)} falling crossings of VDD/2 in the cycle at {a * 1e9:.3f} ns: a glitch")
        duty.append(100.0 * (fall[0] - a) / (b - a))
    duty = np.array(duty)
    half = len(duty) // 2

    def slowest(start, end, mids):
        # each edge: the last crossing of the start level before its VDD/2 crossing, the first of the
        # end level after it; edges cut by the record's ends are left out
        out = []
        for m in mids:
            s, e = start[start <= m], end[end >= m]
            if len(s) and len(e):
                out.append(e[0] - s[-1])
        if not out:
            raise BenchError("no whole edge in the record")
        return 1e12 * max(out)

    rise = slowest(level_crossings(t, v, lo, True), level_crossings(t, v, hi, True), r)
    fall_ps = slowest(level_crossings(t, v, hi, False), level_crossings(t, v, lo, False), f)
    return {"duty_pct": float(np.mean(duty)), "drift_pct": float(np.mean(duty[half:]) - np.mean(duty[:half])),
            "rise_ps": float(rise), "fall_ps": float(fall_ps), "cycles": len(duty)}


# ---- device peaks (R8) -------------------------------------------------------------------------------

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")


def core_devices(netlist):
    """(name, [nets]) of every device in dco_core, from the corner's netlist."""
    text = Path(netlist).read_text()
    m = re.search(r"(?ims)^\.subckt\s+dco_core\b(.*?)^\.ends", text)
    if not m:
        raise BenchError(f"no .subckt dco_core in {netlist}")
    body = re.sub(r"\n\+", " ", m.group(1))
    lines = body.splitlines()
    header = lines[0].split()
    ports = header
    devs = []
    for line in lines[1:]:
        tok = line.split()
        if not tok or not tok[0][0] in "xX":
            continue
        for j, t in enumerate(tok):
            if t in MODELS:
                devs.append((tok[0], tok[1:j], t))
                break
    return ports, devs


def _top_net(net, ports):
    """The vector name of a core net in the bench (ports map to the bench's nets)."""
    bench_ports = ["vdd", "0", "vp", "vn", "idco"] + BITS
    n = net.lower()
    low = [p.lower() for p in ports]
    if n in low:
        return bench_ports[low.index(n)]
    return f"xdut.xcore.{n}"


def read_raw(path):
    """An ngspice binary raw file (real transient) as {name: array}."""
    data = Path(path).read_bytes()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode(errors="replace")
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    var_block = head.split("\nVariables:\n")[1].split("Binary:")[0].strip().splitlines()
    names = [ln.split()[1].lower() for ln in var_block[:nvar]]
    arr = np.frombuffer(data[head_end:head_end + 8 * nvar * npts], dtype=np.float64).reshape(npts, nvar)
    out = {}
    for k, nm in enumerate(names):
        nm = re.sub(r"^v\((.*)\)$", r"\1", nm)
        out[nm] = arr[:, k]
    return out


def peaks(env, workdir, code, settle=3e-9, window=1.5e-9, step=2e-12, name="dco_peak"):
    """The largest gate-source, gate-drain or drain-source voltage of any transistor of the core over
    a cycle, after start-up, at one code (peak_v, device: the transistor and terminal pair), and the
    largest between any two terminals of any device, bulk included (peak_any_v, device_any); returns
    {"peak_v", "device", "peak_any_v", "device_any", "vdiff_v", "power_mw", "buffer_power_mw", "f_hz",
    "ckv_p", "ckv_n"}. vdiff_v is the peak differential swing |VP - VN|; power_mw is VDD times the
    supply's current (core, coil's centre tap and bias_cgm) averaged over the window, buffer_power_mw
    the same of cml2cmos's own supply; ckv_p and ckv_n are clock_edges of the buffer's serializer
    outputs over the window."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ctl = [".control", "set filetype=binary", f"tran {step} {settle + window} {settle} {step}",
           f"write {name}.raw", "echo peak_run = done", ".endc"]
    body = circuit(code) + "\n" + "\n".join(ctl)
    (workdir / f"{name}.raw").unlink(missing_ok=True)
    text = ngspice(name, body, workdir, extra_includes=INCLUDES)
    raw = workdir / f"{name}.raw"
    if "peak_run = done" not in text or not raw.exists():
        raise BenchError(f"the peak run left no data; see {workdir / (name + '.log')}")
    vec = read_raw(raw)
    ports, devs = core_devices(env["netlist"])
    t = vec["time"]
    npts = len(t)

    def v(net):
        key = _top_net(net, ports)
        if key == "0":
            return np.zeros(npts)
        if key not in vec:
            raise BenchError(f"net {net} ({key}) is not in {raw}")
        return vec[key]

    # The plan's stress limit (R13) holds each transistor's gate-source, gate-drain and drain-source
    # voltages (terminals d g s b: the first three); the largest voltage between any two terminals of
    # any device, bulk and passives included, is reported beside it.
    best, where, any_best, any_where = 0.0, "", 0.0, ""
    for dev, nets, model in devs:
        w = [v(n) for n in nets]
        mos = model in ("sg13_lv_nmos", "sg13_lv_pmos")
        for i in range(len(w)):
            for j in range(i + 1, len(w)):
                pk = float(np.max(np.abs(w[i] - w[j])))
                if pk > any_best:
                    any_best, any_where = pk, f"{dev} {nets[i]}-{nets[j]}"
                if mos and j < 3 and pk > best:
                    best, where = pk, f"{dev} {'dgs'[i]}{'dgs'[j]} ({nets[i]}-{nets[j]})"
    vd = vec["vp"] - vec["vn"]
    isup = vec.get("i(vsup)")
    if isup is None:
        raise BenchError(f"the supply current is not in {raw}")
    vdd = env["vdd"]
    tc = crossings(t, vd)              # average over whole cycles only
    if len(tc) < 3:
        raise BenchError(f"fewer than three cycles in the peak run; see {raw}")
    sel = (t >= tc[0]) & (t <= tc[-1])
    power = -float(np.trapezoid(isup[sel], t[sel]) / (t[sel][-1] - t[sel][0])) * vdd
    isupo = vec.get("i(vsupo)")
    if isupo is None:
        raise BenchError(f"the buffer's supply current is not in {raw}")
    power_buf = -float(np.trapezoid(isupo[sel], t[sel]) / (t[sel][-1] - t[sel][0])) * vdd
    if not where:
        raise BenchError(f"no transistor of dco_core found in {env['netlist']}")
    clocks = {}
    for net in ("ckv_p", "ckv_n"):
        if net not in vec:
            raise BenchError(f"the buffer's output {net} is not in {raw}")
        try:
            clocks[net] = clock_edges(t, vec[net], vdd)
        except BenchError as error:
            raise BenchError(f"{net.upper()}: {error}; see {raw}") from None
    return {"peak_v": best, "device": where, "peak_any_v": any_best, "device_any": any_where,
            "vdiff_v": float(np.max(np.abs(vd))),
            "power_mw": power * 1e3, "buffer_power_mw": power_buf * 1e3,
            "f_hz": float(fit_frequency(t, vd, min_cycles=3)), **clocks}


# ---- bias start-up -------------------------------------------------------------------------------------

def bias_startup(env, workdir, name="bias_startup"):
    """bias_cgm alone, each output into a stand-in diode (the DCO tail's: W 2 L 0.5), from two supply
    ramps: 0 to vdd in 1 ns (EN low from 100 to 150 ns, so that it must start again) and in 20 us.
    Returns {"idco_ua", "icml_ua" (DC operating point), "fast_ua", "restart_ua", "off_ua", "slow_ua"}:
    IDCO at the end of the fast ramp's first 100 ns, after EN's return, while EN is low, and at the
    end of the slow ramp's run."""
    workdir = Path(workdir)
    vdd = env["vdd"]
    circ = [
        "xbias vdd 0 en idco icml bias_cgm",
        "vmi idco idcod 0",
        "xdi idcod idcod 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "vmc icml icmld 0",
        "xdc icmld icmld 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
    ]
    # dc is the operating point's value; the transient follows the pwl from 0 V
    fast = (f"vsup vdd 0 dc {vdd} pwl(0 0 1n {vdd})",
            f"ven en 0 dc {vdd} pwl(0 0 1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd})")
    slow = (f"vsup vdd 0 pwl(0 0 20u {vdd})", f"ven en 0 pwl(0 0 20u {vdd})")
    ctl = [".control",
           "op", "print i(vmi) i(vmc)", "let iop = i(vmi)", "echo opi = $&iop", "let iopc = i(vmc)",
           "echo opc = $&iopc", "destroy all",
           "tran 0.1n 250n 0 0.5n",
           "meas tran fast_i find i(vmi) at=99n",
           "meas tran off_i find i(vmi) at=149n",
           "meas tran restart_i find i(vmi) at=249n",
           "destroy all",
           ".endc"]
    body = "\n".join(circ + list(fast) + ctl)
    text = ngspice(name + "_fast", body, workdir)
    body2 = "\n".join(circ + list(slow) + [".control", "tran 10n 25u 0 20n",
                                           "meas tran slow_i find i(vmi) at=24.9u", ".endc"])
    text2 = ngspice(name + "_slow", body2, workdir)
    m = re.search(r"(?m)^opi = ([-+0-9.eE]+)", text)
    mc = re.search(r"(?m)^opc = ([-+0-9.eE]+)", text)
    if not m or not mc:
        raise BenchError(f"the bias operating point is missing; see {workdir / (name + '_fast.log')}")
    from common import measures
    a = measures(text, ["fast_i", "off_i", "restart_i"])
    b = measures(text2, ["slow_i"])
    return {"idco_ua": float(m.group(1)) * 1e6, "icml_ua": float(mc.group(1)) * 1e6,
            "fast_ua": a["fast_i"] * 1e6, "off_ua": a["off_i"] * 1e6,
            "restart_ua": a["restart_i"] * 1e6, "slow_ua": b["slow_i"] * 1e6}
