"""The DCO's coarse bands as one small PNG: python3 benches/plot_dco.py OUT.png RUN_FOLDER... --run TEXT

Each RUN_FOLDER is a dco run's --out folder (signoff sim signoff/ilitrace.toml dco --corner C --out
F); the script finds the dco_codes.csv that benches/dco.py wrote below it (F/spec/dco/C/dco/), one
corner a folder. Each coarse code is drawn as a bar from its band's bottom (mid 63, fine 128) to its
top (mid 0, fine 0), the corners side by side; the grey strip is the loop's 3.90-4.10 GHz. A band
whose amplitude falls faster than FALL_MARK at either end after the bench's kick is drawn pale: it
may not sustain (R11). TEXT names the runs in the title (e.g. "signoff sim dco on commit abc1234").
Exits non-zero with a message when a folder holds no table, or a table lacks a corner line or a band
end.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
ORDER = ("slow", "typ", "fast")
FALL_MARK = 3.0                  # %/ns


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def bands(path):
    """(corner, {co: (f_bottom_hz, f_top_hz, falls)}) from one dco_codes.csv; falls: the band's ends'
    amplitude fall faster than FALL_MARK."""
    lines = path.read_text().splitlines()
    corner = next((ln.split()[-1] for ln in lines if ln.startswith("# corner ")), None)
    if corner not in COLOURS:
        fail(f"{path} names no corner (a '# corner typ|slow|fast' line)")
    rows = list(csv.DictReader(ln for ln in lines if not ln.startswith("#")))
    top, bot, fall = {}, {}, {}
    for r in rows:
        try:
            if r["session"] != "coarse":
                continue
            co, mi, fi, f = int(r["co"]), int(r["mi"]), int(r["fi"]), float(r["f_hz"])
            falls = float(r["fall_pct_ns"]) > FALL_MARK
        except (KeyError, TypeError, ValueError):
            fail(f"{path}: an unreadable row {r}")
        if (mi, fi) == (0, 0):
            top[co] = f
        elif (mi, fi) == (63, 128):
            bot[co] = f
        else:
            continue
        fall[co] = fall.get(co, False) or falls
    if sorted(top) != list(range(16)) or sorted(bot) != list(range(16)):
        fail(f"{path} lacks a band end: tops {sorted(top)}, bottoms {sorted(bot)}")
    return corner, {co: (bot[co], top[co], fall[co]) for co in range(16)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--run", required=True, help="the runs' name for the title")
    a = ap.parse_args()
    found = {}
    for folder in a.runs:
        tables = sorted(Path(folder).rglob("dco_codes.csv"))
        if len(tables) != 1:
            fail(f"{folder} holds {len(tables)} dco_codes.csv (one wanted): run the dco bench with --out {folder}")
        corner, b = bands(tables[0])
        if corner in found:
            fail(f"two runs at {corner}")
        found[corner] = b
    corners = [c for c in ORDER if c in found]
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.axhspan(3.90, 4.10, color="0.85", label="3.90-4.10 GHz")
    for k, corner in enumerate(corners):
        dx = (k - (len(corners) - 1) / 2) * 0.25
        for co, (lo, hi, falls) in found[corner].items():
            ax.plot([co + dx] * 2, [lo / 1e9, hi / 1e9], color=COLOURS[corner], lw=3,
                    alpha=0.35 if falls else 1.0, label=corner if co == 0 else None)
    if any(b[2] for c in corners for b in found[c].values()):
        ax.plot([], [], color="0.5", alpha=0.35, lw=3, label=f"amplitude falls > {FALL_MARK:g} %/ns")
    ax.set_xlabel("coarse code (each bar: mid 63/fine 128 .. mid 0/fine 0)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_xticks(range(0, 16, 2))
    ax.set_title(f"DCO coarse bands, transistors ({a.run})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out)


if __name__ == "__main__":
    main()
