"""Runs benches/retimer_unit.sp at one corner and judges the retimer against its contract.

    python3 benches/retimer_unit.py --corner typ --out build/work-ret/typ
    (under signoff, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER are used instead)

At every FREF rising edge T (after two cycles of start-up):
  R decision edge: the first CK4 rise after T; F decision edge: the first CK4 fall after T. From
  APERTURE_EARLY before to APERTURE_LATE after an edge's crossing either edge is accepted, and the
  rest is checked against the edge taken.
  CKR: one rise, made by the CK4 edge one period after the decision edge of the path in use
  (R in the first and third mode, F in the second; the cycle after a switch may use either).
  CKR_CAP: one rise, made by the CK4 edge of the same polarity 4 periods after CKR's edge.
  cr = c in the CK4 period that ends at the R decision edge; cf = c at the F decision edge;
  PATH = 1 when CKR came from F; all three steady from SETUP before to HOLD after CKR_CAP's rise.
  No runt on CKR or CKR_CAP (each high and low at least MIN_PULSE).
Printed (name = number): retimer_unit.devices, .violations, .cycles, .power_mw, the CK4 -> CKR and
CK4 -> CKR_CAP delays by path (min, max) and FREF -> CKR_CAP (min, max). A missing edge or an empty
or failed simulation stops with an error; violations make the exit status 1.
Cost: 309 transistors (retimer 200, counter 73, divider 36) for 429 ns at 5 ps steps, about 14 minutes
of one core a corner (typ, with other benches on the machine); --stop cuts the run for a quick look.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"typ": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
           "slow": ("mos_ss", "res_wcs", "cap_wcs", 125, 1.14),
           "fast": ("mos_ff", "res_bcs", "cap_bcs", -40, 1.26)}
T4 = 1e-9                 # CK4 period from the ideal 4 GHz CKV_D
TREF = 8.0625e-9
TFREF0 = 4e-9
EDGE_SEL, EDGE_FORCE = 18, 35
# a CK4 edge samples FREF at its crossing plus the clock buffer's delay: FREF from APERTURE_EARLY before
# to APERTURE_LATE after a CK4 crossing may be taken by that edge or the next
APERTURE_EARLY, APERTURE_LATE = 30e-12, 150e-12
SETUP, HOLD = 150e-12, 150e-12
MIN_PULSE = 300e-12
CELL_FILES = ["tspc_div4", "tspc_cnt3", "retimer"]
COLS = ["t", "fref", "ck4", "c2", "c1", "c0", "ckr", "cap", "path", "cr2", "cr1", "cr0", "cf2", "cf1", "cf0", "iddr"]


class BenchError(Exception):
    pass


def header(corner):
    mos, res, cap, temp, vdd = CORNERS[corner]
    lib = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    return (f".lib {lib}/cornerMOSlv.lib {mos}\n.lib {lib}/cornerRES.lib {res}\n"
            f".lib {lib}/cornerCAP.lib {cap}\n.temp {temp}\n.param vdd={vdd}\n"), vdd


def deck(corner, stop_ns):
    body = (ROOT / "benches/retimer_unit.sp").read_text()
    if os.environ.get("SIGNOFF_HEADER"):
        vdd = float(os.environ["SIGNOFF_VDD"])
        head = f".include {os.environ['SIGNOFF_HEADER']}\n.param vdd={vdd}\n"
        body = re.sub(r"^\.include build/cells/\S+\n", "", body, flags=re.M)
        head += f".include {os.environ['SIGNOFF_NETLIST']}\n"
    else:
        head, vdd = header(corner)
        body = body.replace(".include build/cells/", f".include {ROOT}/build/cells/")
    if stop_ns:
        body = body.replace("tran 5p 429n", f"tran 5p {stop_ns}n")
    return f"* retimer_unit at {corner}\n" + head + body, vdd


def count_devices(netlist, top="retimer"):
    subs, cur = {}, None
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cur = f[1].lower()
            subs[cur] = []
        elif f[0].lower() == ".ends":
            cur = None
        elif cur and f[0][0] in "xX":
            model = [x for x in f[1:] if x.lower().startswith("sg13_")]
            subs[cur].append("*mos" if model else f[-1].lower())
    if top not in subs:
        raise BenchError(f"no .subckt {top} in {netlist}")

    def n(name):
        if name == "*mos":
            return 1
        if name not in subs:
            if name.startswith("sg13_"):
                return 1
            raise BenchError(f"subcircuit {name} not in {netlist}")
        return sum(n(x) for x in subs[name])
    return n(top)


def crossings(t, v, level, rising):
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a >= level) & (b < level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def value_at(t, w, names, when, vdd):
    i = np.searchsorted(t, when)
    return sum((1 << (len(names) - 1 - k)) for k, nm in enumerate(names) if w[nm][i] > vdd / 2)


def steady(t, w, names, t0, t1, vdd):
    lo, hi = np.searchsorted(t, t0), np.searchsorted(t, t1)
    for nm in names:
        s = w[nm][lo:hi + 1] > vdd / 2
        if s.size == 0 or s.min() != s.max():
            return False
    return True


def judge(w, vdd, t_stop):
    t = w["t"]
    half = vdd / 2
    fref = crossings(t, w["fref"], half, True)
    k4r = crossings(t, w["ck4"], half, True)
    k4f = crossings(t, w["ck4"], half, False)
    ckr_r, ckr_f = crossings(t, w["ckr"], half, True), crossings(t, w["ckr"], half, False)
    cap_r, cap_f = crossings(t, w["cap"], half, True), crossings(t, w["cap"], half, False)
    if len(k4r) < 20 or len(fref) < 3:
        raise BenchError("no CK4 or FREF edges in the waveforms")
    bad, rows = [], []
    delays = {"R": [], "F": []}
    cap_delays, fref_cap = {"R": [], "F": []}, []
    n = 0
    for k, T in enumerate(fref):
        if k < 2 or T + 7.5e-9 > t_stop:
            continue
        n += 1
        mode = 0 if k <= EDGE_SEL else (1 if k <= EDGE_FORCE else 2)
        want = {0: {"R"}, 1: {"F"}, 2: {"R"}}[mode]
        if k in (EDGE_SEL + 1, EDGE_FORCE + 1):
            want = {"R", "F"}
        rs = k4r[k4r > T - APERTURE_LATE][:3]
        fs = k4f[k4f > T - APERTURE_LATE][:3]
        okr = [rs[0]] if T < rs[0] - APERTURE_EARLY else list(rs[:2])
        okf = [fs[0]] if T < fs[0] - APERTURE_EARLY else list(fs[:2])
        rises = ckr_r[(ckr_r > T) & (ckr_r < T + 3.5e-9)]
        if len(rises) != 1:
            bad.append(f"FREF {k} at {T * 1e9:.3f} ns: {len(rises)} CKR rises")
            continue
        tc = rises[0]
        caps = cap_r[(cap_r > tc) & (cap_r < tc + 6e-9)]
        if len(caps) != 1:
            bad.append(f"FREF {k}: {len(caps)} CKR_CAP rises")
            continue
        tcap = caps[0]
        pa = int(w["path"][np.searchsorted(t, tcap)] > half)
        path = "F" if pa else "R"
        if path not in want:
            bad.append(f"FREF {k}: CKR from {path}, wanted {'/'.join(sorted(want))}")
        edges = k4r if path == "R" else k4f
        ok_dec = okr if path == "R" else okf
        # the edge one period after an accepted decision edge, within 0.9 period before CKR
        made = [e for e in edges if any(abs(e - x - T4) < 0.2 * T4 for x in ok_dec) and 0 < tc - e < 0.9 * T4]
        if len(made) != 1:
            bad.append(f"FREF {k}: CKR at {tc * 1e9:.3f} ns is not one period after a {path} decision edge")
            continue
        made = made[0]
        dec = made - T4
        delays[path].append(tc - made)
        # the decision edges: the one CKR shows for its own path, any accepted edge for the other
        crs = {value_at(t, w, ["c2", "c1", "c0"], x - 0.3 * T4, vdd) for x in ([dec] if path == "R" else okr)}
        cfs = {value_at(t, w, ["c2", "c1", "c0"], x, vdd) for x in ([dec] if path == "F" else okf)}
        ecap = edges[edges < tcap][-1]
        if abs(ecap - (made + 4 * T4)) > 0.2 * T4:
            bad.append(f"FREF {k}: CKR_CAP made by the edge {(ecap - made) / T4:.2f} periods after CKR's")
        cap_delays[path].append(tcap - ecap)
        fref_cap.append(tcap - T)
        if not steady(t, w, ["cr2", "cr1", "cr0", "cf2", "cf1", "cf0", "path"], tcap - SETUP, tcap + HOLD, vdd):
            bad.append(f"FREF {k}: cr, cf or PATH moves within {SETUP * 1e12:.0f} ps of CKR_CAP")
        cr = value_at(t, w, ["cr2", "cr1", "cr0"], tcap, vdd)
        cf = value_at(t, w, ["cf2", "cf1", "cf0"], tcap, vdd)
        if cr not in crs:
            bad.append(f"FREF {k}: cr = {cr}, wanted {sorted(crs)}")
        if cf not in cfs:
            bad.append(f"FREF {k}: cf = {cf}, wanted {sorted(cfs)}")
        rows.append((k, (T - TFREF0) % T4 * 1e12, path, cr, cf, pa, (tc - made) * 1e12, (tcap - ecap) * 1e12,
                     (tcap - T) * 1e9))
    for p, d in list(delays.items()) + list(cap_delays.items()):
        if d and max(d) - min(d) > 60e-12:
            bad.append(f"{p} path: delays spread over {(max(d) - min(d)) * 1e12:.0f} ps (a wrong edge or PATH)")
    for name, r, f in (("CKR", ckr_r, ckr_f), ("CKR_CAP", cap_r, cap_f)):
        r, f = r[r > fref[2]], f[f > fref[2]]
        highs = [x - y for y in r for x in f[f > y][:1]]
        lows = [x - y for y in f for x in r[r > y][:1]]
        if highs and min(highs) < MIN_PULSE:
            bad.append(f"{name}: a high pulse of {min(highs) * 1e12:.0f} ps")
        if lows and min(lows) < MIN_PULSE:
            bad.append(f"{name}: a low pulse of {min(lows) * 1e12:.0f} ps")
    return n, bad, rows, delays, cap_delays, fref_cap


def simulate(work, text, corner):
    (work / "retimer_unit.sp").write_text(text)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        osdi = sorted(Path(PDK, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        (work / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {p}\n" for p in osdi))
        env["SPICE_USERINIT_DIR"] = str(work)
    done = subprocess.run(["ngspice", "-b", "retimer_unit.sp"], cwd=work, capture_output=True, text=True, env=env)
    log = work / "retimer_unit.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?i)\berror\b|timestep too small|singular", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed at {corner}; see {log}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"), choices=sorted(CORNERS))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--stop", type=float, default=None, help="simulated ns (default: the deck's 429)")
    ap.add_argument("--judge", action="store_true", help="judge the run folder's waveforms again, no simulation")
    a = ap.parse_args()
    if not a.out:
        raise BenchError("give --out (a run folder under build/)")
    work = Path(a.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    text, vdd = deck(a.corner, a.stop)
    if not a.judge:
        simulate(work, text, a.corner)
    dat = work / "retimer_unit.dat"
    if not dat.is_file():
        raise BenchError(f"no waveforms {dat}")
    raw = np.loadtxt(dat, skiprows=1)
    if raw.ndim != 2 or raw.shape[0] < 1000 or raw.shape[1] != len(COLS):
        raise BenchError(f"{dat} holds no usable waveform")
    w = {c: raw[:, i] for i, c in enumerate(COLS)}
    netlist = os.environ.get("SIGNOFF_NETLIST") or ROOT / "build/cells/retimer.spice"
    devices = count_devices(netlist)
    n, bad, rows, delays, cap_delays, fref_cap = judge(w, vdd, w["t"][-1])
    if n == 0:
        raise BenchError("no FREF cycle judged")
    t = w["t"]
    lo = np.searchsorted(t, TFREF0 + 2 * TREF)
    power = -np.trapezoid(w["iddr"][lo:], t[lo:]) / (t[-1] - t[lo]) * vdd
    for r in rows:
        print("# FREF %2d phase %4.0f ps  %s  cr %d cf %d PATH %d  CK4->CKR %3.0f ps  ->CKR_CAP %3.0f ps  FREF->CKR_CAP %.2f ns" % r)
    for b in bad:
        print("# violation:", b)
    print(f"retimer_unit.devices = {devices}")
    print(f"retimer_unit.cycles = {n}")
    print(f"retimer_unit.violations = {len(bad)}")
    print(f"retimer_unit.power_mw = {power * 1e3:.4f}")
    for p in ("R", "F"):
        if not delays[p]:
            raise BenchError(f"no CKR from {p}: its delays cannot be measured")
        print(f"retimer_unit.ck4_to_ckr_{p.lower()}_ps_min = {min(delays[p]) * 1e12:.1f}")
        print(f"retimer_unit.ck4_to_ckr_{p.lower()}_ps_max = {max(delays[p]) * 1e12:.1f}")
        print(f"retimer_unit.ck4_to_cap_{p.lower()}_ps_min = {min(cap_delays[p]) * 1e12:.1f}")
        print(f"retimer_unit.ck4_to_cap_{p.lower()}_ps_max = {max(cap_delays[p]) * 1e12:.1f}")
    print(f"retimer_unit.fref_to_cap_ns_min = {min(fref_cap) * 1e9:.3f}")
    print(f"retimer_unit.fref_to_cap_ns_max = {max(fref_cap) * 1e9:.3f}")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
