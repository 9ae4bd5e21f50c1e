"""Writes tests/cases/il_dither_q10.txt: il_dither's d_q10 (2^-10 UI) after each of the first 64 CKR
edges from reset, with g_q16 3129, OFF 4 and WID 4, from an Icarus run of rtl/il_dither.sv on
tests/cases/il_dither_tb.sv. tests/test_model.py runs it again and compares with the model.

    python3 tests/cases/il_dither_q10.py [OUT]
"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = Path(__file__).resolve().parent
OUT = HERE / "il_dither_q10.txt"
HEADER = ("# il_dither d_q10 (2^-10 UI) at the first 64 CKR edges after reset, g_q16 3129, off_q3 4, "
          "wid_q3 4:\n# written by tests/cases/il_dither_q10.py (Icarus, rtl/il_dither.sv on "
          "tests/cases/il_dither_tb.sv)\n")


def values():
    """The RTL's d_q10 values, from a fresh Icarus run; RuntimeError if the run fails."""
    with tempfile.TemporaryDirectory() as tmp:
        vvp = Path(tmp) / "tb.vvp"
        cmd = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "il_dither_tb",
               str(HERE / "il_dither_tb.sv"), str(ROOT / "rtl" / "il_dither.sv")]
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode != 0:   # its "sorry" notes on always_comb sensitivity are no failure
            raise RuntimeError(f"iverilog failed: {done.stdout}{done.stderr}")
        done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    lines = [ln for ln in done.stdout.splitlines() if ln.strip()]
    if done.returncode != 0 or done.stderr.strip() or len(lines) != 64:
        raise RuntimeError(f"vvp failed or printed {len(lines)} values, not 64: {done.stderr}")
    return [int(ln) for ln in lines]


def text():
    return HEADER + "".join(f"{v}\n" for v in values())


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    out.write_text(text())
