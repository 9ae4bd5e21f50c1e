"""Running ngspice for the bench scripts: the corner from signoff's environment, one thread, clear errors.

Every bench script runs under `signoff` (or `signoff sim`), which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and the corner's parameters. A script never runs outside it: the
header (models, temperature, vdd, coil_q) is signoff's, so that every figure is taken at the corner
that signoff names.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")


class BenchError(Exception):
    """A bench that can't give its figures: the message says why and where the log is."""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def env():
    """The corner's settings from signoff; a clear error where they are missing or unknown."""
    if not os.environ.get("PDK_ROOT") or not Path(os.environ["PDK_ROOT"], "ihp-sg13g2").is_dir():
        fail("PDK_ROOT is not set, or holds no ihp-sg13g2: set it to the folder of the process kits")
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set: run the bench through 'signoff sim signoff/ilitrace.toml BENCH --corner typ'")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        fail(f"unknown corner {corner!r}: the corners are {', '.join(CORNERS)}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": corner,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "coil_q": float(os.environ.get("SIGNOFF_COIL_Q", "11")),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


ERRORS = re.compile(r"(?im)^(error|.*\berror\b:|.*fatal|.*singular matrix|.*timestep too small|"
                    r".*could not find a valid modelname|.*unknown subckt|.*no such vector|.*measure .* failed)")


def ngspice(name, body, workdir, header=True, netlist=True, minutes=30, extra_includes=(), nice=0):
    """Write NAME.sp in workdir (models, cells, the given body, .end), run it with one thread (at the
    given nice level), and return the log's text. Raise BenchError with the log's path on any ngspice error, a non-zero exit,
    a time-out or an empty log."""
    e = env()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name} at {e['corner']}"]
    if header:
        lines.append(f".include {e['header']}")
    if netlist:
        lines.append(f".include {e['netlist']}")
    lines += [f".include {Path(p).resolve()}" for p in extra_includes]
    lines += [body, ".end", ""]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = workdir / f"{name}.log"
    run_env = dict(os.environ)
    if not run_env.get("SPICE_USERINIT_DIR"):  # signoff gives its own start-up file (one thread, the kit's OSDI)
        pdk = os.environ["PDK_ROOT"]
        osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        (workdir / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {p}\n" for p in osdi))
        run_env["SPICE_USERINIT_DIR"] = str(workdir)
    try:
        # nice(1) in the command, not a preexec_fn: the benches start runs from threads
        argv = (["nice", "-n", str(nice)] if nice else []) + ["ngspice", "-b", deck.name]
        done = subprocess.run(argv, cwd=workdir, capture_output=True, text=True,
                              timeout=minutes * 60, env=run_env)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over {minutes} minutes on {deck}; see {log}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    if not text.strip():
        raise BenchError(f"ngspice printed nothing for {deck}; see {log}")
    bad = [m.group(0) for m in ERRORS.finditer(text)]
    if bad:
        raise BenchError(f"ngspice reported '{bad[0].strip()}' on {deck}; see {log}")
    return text


def bisection(param, lo, hi, halvings, tran, probe, early, label):
    """ngspice control lines that bisect the deck's parameter `param` over [lo, hi] (numbers as the
    deck is to read them) `halvings` times: each run is `tran`, then the last value of `probe` is rv,
    and where the condition `early` on rv holds the flip lies above the middle. The bracket's final
    middle is echoed as "label <value>"."""
    return f"""let lo = {lo}
let hi = {hi}
let it = 0
while it < {halvings}
  let mid = (lo + hi) / 2
  alterparam {param} = $&mid
  reset
  {tran}
  let rr = {probe}
  let rv = rr[length(rr) - 1]
  if {early}
    let lo = mid
  else
    let hi = mid
  end
  let it = it + 1
end
let fl = (lo + hi) / 2
echo "{label} $&fl"
"""


def measures(text, names):
    """Values of `name = number` lines in an ngspice log; a missing or failed one is an error."""
    found = {}
    for name in names:
        m = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not m:
            raise BenchError(f"the measure {name} is missing or failed")
        found[name] = float(m.group(1))
    return found


def report(figures):
    """Print the figures as signoff reads them: name = number."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_minutes():
    """CPU time of this process and of every simulator run it has waited for, in minutes."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def main(run):
    """Call run(env) and turn a BenchError into one line and a non-zero exit, never a traceback.
    A bench that ends prints its own cost beside its figures: cpu_minutes (its own and its
    simulators' CPU time) and wall_minutes."""
    start = time.time()
    try:
        run(env())
    except BenchError as error:
        fail(str(error))
    report({"cpu_minutes": cpu_minutes(), "wall_minutes": (time.time() - start) / 60})
