"""Short transistor runs that several benches of one corner need alike, made once and shared.

The clock path's delays (clk_lib.delays) and the TDC's short fit (tdc_lib.step) are taken by the
retimer, settle and loop benches at each corner, and the loop bench starts from the settle run's
lock state (the architecture's simulation budget: "the start codes come from the settle run").
signoff runs each bench as its own job in its own run folder, so without sharing every bench
would repeat those runs: about 21 minutes of one core a corner for the loop bench alone.

shared(kind, e, compute) runs compute() once for each key and hands its result to every later
caller with the same key. The key is a SHA-256 over everything that the result depends on:
  - the kind,
  - the corner's header as signoff wrote it ($SIGNOFF_HEADER: models, temperature, seed, vdd and
    the corner's parameters),
  - the text of every subcircuit in the bench's netlist ($SIGNOFF_NETLIST) that the kind uses
    (all of them but those in `skip`; the bench's own title line is left out),
  - every source file that a run reads or that computes the result: spice/*.spice, behav/*,
    rtl/*.sv, benches/*.py, benches/cosim/*, and the ILITRACE_RTL override if set,
  - the corner's settings in e (corner, vdd, temperature, coil Q, seed).
A change in any of them is another key, so a result is never taken across a change of design,
bench or corner. The results live in build/fitcache/KIND-CORNER-KEY/ (result.json and the run
folder of the bench that made them, `made_in`). One caller at a time holds the key's lock
(fcntl.flock on KEY.lock) while it looks and computes, so two benches that need the same runs at
once wait for one another instead of running them twice; a caller that dies releases the lock and
leaves no result, and the next caller computes. Every caller writes `shared.json` into its own
folder: the key, whether it computed or reused the result, and the folder that made it.
"""

import fcntl
import hashlib
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from common import ROOT, BenchError

CACHE = ROOT / "build" / "fitcache"
SOURCES = ("spice/*.spice", "behav/*", "rtl/*.sv", "benches/*.py", "benches/cosim/*")


def subcircuits(netlist):
    """{name: text} of every .subckt block in a netlist file."""
    text = Path(netlist).read_text()
    blocks = list(re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", text))
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if len(blocks) != len(names):
        raise BenchError(f"{netlist}: {len(names)} .subckt lines but {len(blocks)} whole blocks")
    return {m.group(1).lower(): m.group(0) for m in blocks}


def key(kind, e, skip=()):
    """The SHA-256 key of a kind of result at e's corner (see the module's text)."""
    h = hashlib.sha256()
    h.update(f"kind {kind}\n".encode())
    h.update(Path(e["header"]).read_bytes())
    cells = subcircuits(e["netlist"])
    for name in sorted(cells):
        if name not in skip:
            h.update(f"\n* cell {name}\n".encode())
            h.update(cells[name].encode())
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file():
                h.update(f"\n* file {path.relative_to(ROOT)}\n".encode())
                h.update(path.read_bytes())
    h.update(f"\nILITRACE_RTL={os.environ.get('ILITRACE_RTL', '')}\n".encode())
    h.update(json.dumps({k: e[k] for k in ("corner", "vdd", "temp", "coil_q", "seed")}, sort_keys=True).encode())
    return h.hexdigest()


def plain(x):
    """x with NumPy scalars and arrays turned into Python's, for JSON."""
    if isinstance(x, dict):
        return {str(k): plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [plain(v) for v in x]
    if isinstance(x, np.ndarray):
        return plain(x.tolist())
    if isinstance(x, np.integer):
        return int(x)
    if isinstance(x, np.floating):
        return float(x)
    return x


def shared(kind, e, workdir, compute, skip=()):
    """compute(workdir)'s result for this kind at e's corner: made here (in workdir) or taken from
    the bench that made it with the same key. Returns (result, the folder that made it)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    k = key(kind, e, skip)
    folder = CACHE / f"{kind}-{e['corner']}-{k[:20]}"
    CACHE.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    with open(CACHE / f"{kind}-{e['corner']}-{k[:20]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.time() - t0
        done = folder / "result.json"
        if done.is_file():
            record = json.loads(done.read_text())
            if record.get("key") != k:
                raise BenchError(f"{done} holds key {record.get('key')}, not {k}")
            how = "reused"
        else:
            result = plain(compute(workdir))
            record = {"kind": kind, "key": k, "corner": e["corner"], "made_in": str(workdir.resolve()),
                      "seconds": round(time.time() - t0 - waited, 1), "result": result}
            folder.mkdir(parents=True, exist_ok=True)
            tmp = folder / "result.json.tmp"
            tmp.write_text(json.dumps(record, indent=1) + "\n")
            tmp.replace(done)
            how = "computed"
    (workdir / "shared.json").write_text(json.dumps(
        {"kind": kind, "key": k, "how": how, "made_in": record["made_in"],
         "waited_s": round(waited, 1)}, indent=1) + "\n")
    if how == "reused":
        print(f"note: {kind} at {e['corner']}: reused the result made in {record['made_in']} "
              f"(same key {k[:12]}; waited {waited:.0f} s)", file=sys.stderr)
    return record["result"], Path(record["made_in"])


# --- the runs that the benches share -----------------------------------------------------------------
# The clock path and the TDC's fit hold neither the DCO nor its bias: their keys leave those cells
# out, so the retimer bench (whose netlist has neither) and the settle bench share them.
NO_DCO = ("bias_cgm", "dco_core")


def clock_path(e, workdir):
    """clk_lib.delays at e's corner, shared: (its dict, the folder that ran it)."""
    import clk_lib
    return shared("clk", e, workdir, lambda w: clk_lib.delays(e, w), skip=NO_DCO)


def tdc_fit(e, workdir):
    """tdc_lib.step at e's corner, shared: (its dict, the folder that ran it)."""
    import tdc_lib
    return shared("tdc", e, workdir, lambda w: tdc_lib.step(e, w), skip=NO_DCO)
