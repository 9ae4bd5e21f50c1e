"""The lock transient as one small PNG: python3 benches/plot_loop.py RUN_FOLDER OUT.png [SETTLE_FOLDER]

RUN_FOLDER is a loop run's --out folder (`make loop`: build/loop-typ; signoff leaves the bench's files
in RUN_FOLDER/spec/loop/CORNER/), SETTLE_FOLDER a settle run's of the same corner (RUN_FOLDER where
not given: the two benches run apart, so a loop run holds no settle log). The script finds
settle_log.txt (the settle part, behavioural DCO, reset to lock) below SETTLE_FOLDER and
loop_log.txt (the transistor part) below RUN_FOLDER.
Left: the settle part against time: the coarse, mid and fine codes, and phi_E.
Right: the transistor part: phi_E and the fine code FI at every CKR, the 1/4-UI FREF step marked.
Exits non-zero with a message when a log is missing or empty.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def table(path):
    names, rows = None, []
    for line in path.read_text().splitlines():
        if line.startswith("# t_ps"):
            names = line[2:].split()
        elif line.strip() and not line.startswith("#") and names:
            v = line.split()
            if len(v) != len(names):
                continue
            r = {}
            for k, x in zip(names, v):
                try:
                    r[k] = float(x)
                except ValueError:
                    r[k] = float("nan")
            rows.append(r)
    return rows


def find(folder, name, bench):
    hits = sorted(Path(folder).rglob(name), key=lambda p: p.stat().st_mtime)
    if not hits:
        sys.exit(f"error: no {name} below {folder}: run the {bench} bench first "
                 f"(signoff sim signoff/ilitrace.toml {bench} --corner CORNER --out FOLDER)")
    return hits[-1]


def main(folder, out, settle_folder=None):
    settle = table(find(settle_folder or folder, "settle_log.txt", "settle"))
    loop_path = find(folder, "loop_log.txt", "loop")
    loop = table(loop_path)
    if not settle or not loop:
        sys.exit(f"error: an empty log below {folder}")
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from loop_lib import EDGE, STEP_EDGE, fref_edges
    t_step = (fref_edges()[STEP_EDGE] + EDGE / 2) * 1e9

    fig, ax = plt.subplots(2, 2, figsize=(9, 5.2), sharex="col")
    ts = [r["t_ps"] * 1e-6 for r in settle]
    ax[0, 0].plot(ts, [r["co"] for r in settle], label="CO", drawstyle="steps-post")
    ax[0, 0].plot(ts, [r["mi"] for r in settle], label="MI", drawstyle="steps-post")
    ax[0, 0].plot(ts, [r["fc"] for r in settle], label="FI", drawstyle="steps-post", lw=0.8)
    ax[0, 0].set_ylabel("code")
    ax[0, 0].legend(loc="upper right", fontsize=7, ncol=3)
    ax[0, 0].set_title("settle: reset to lock (behavioural DCO)", fontsize=9)
    ax[1, 0].plot(ts, [r["phe_q10"] / 1024 for r in settle], lw=0.8, color="C3")
    ax[1, 0].set_ylabel("phi_E (UI)")
    ax[1, 0].set_xlabel("time (us)")
    ax[1, 0].set_ylim(-2.2, 2.2)

    tl = [r["t_ps"] * 1e-3 for r in loop]
    ax[0, 1].plot(tl, [r["fi_cnt"] for r in loop], marker=".", drawstyle="steps-post", color="C2")
    ax[0, 1].set_ylabel("FI")
    ax[0, 1].set_title("transistors: 1/4-UI FREF step, wide gear", fontsize=9)
    ax[1, 1].plot(tl, [r["phe_q10"] / 1024 for r in loop], marker=".", drawstyle="steps-post", color="C3")
    ax[1, 1].set_ylabel("phi_E (UI)")
    ax[1, 1].set_xlabel("time (ns)")
    for a in ax[:, 1]:
        a.axvline(t_step, color="k", lw=0.6, ls="--")
    ax[0, 1].text(t_step, ax[0, 1].get_ylim()[1], " step", va="top", fontsize=7)
    for a in ax.flat:
        a.grid(alpha=0.3)
        a.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out} from {loop_path.parent}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python3 benches/plot_loop.py RUN_FOLDER OUT.png [SETTLE_FOLDER]")
    main(*sys.argv[1:])
