"""The drawn DCO core's bench (signoff/dco_core.toml, bench core): the range of the extracted core.

signoff runs this script once a corner with SIGNOFF_NETLIST holding the core that Magic extracted
from build/layout/dco_core.gds (capacitance only, as dco_core.toml sets it), or the schematic's with
--schematic. Around it stands the dco bench's circuit (dco_lib.circuit): the coil's pi model with
its centre tap on VDD, bias_cgm with EN high, the real cml2cmos on ICML with the serializer's
80 fF on CKV_P/N and its other loads, and 20 fF of wire on each of VP and VN. bias_cgm and cml2cmos
are their schematics (build/cells, `make netlists`): only the core is drawn.

Two codes, each one transient in one ngspice session: the top of the range (coarse 0, mid 0,
fine 0, AMP 2) and its bottom (coarse 15, mid 63, fine 128, AMP 2). The tank starts from its
operating point, kicked by 1 mA for 100 ps across it; the frequency is the line through the rising
crossings 7 to 10 ns after the kick (2 ps largest step, trap): by then the swing has grown to its
limit, where the pair's capacitance is the one the loop sees. A run whose swing falls by more than
5 % over that window fails (a dying tank's crossings lie on a line too).

Prints (dco_core.NAME): f_high_ghz, f_low_ghz, swing_top_v (VP - VN, peak, over the window's last
nanosecond at the top code) and tank_c_top_ff (the differential C that the top frequency means with
the coil's 1 nH).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, env, main, report  # noqa: E402
import dco_lib  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = (0, 0, 0, 2)
BOTTOM = (15, 63, 128, 2)
# 8 crossings: 3 ns at the slow corner's bottom (about 3.3 GHz) holds 9 or 10
RUN = dict(settle=7e-9, window=3e-9, step=2e-12, min_cycles=8, max_decay=0.05)
KICK = (1e-3, 100e-12)       # 0.1 pC across the tank


def cells(e):
    """One netlist file with the core that signoff gives and the schematics of its neighbours."""
    own = [ROOT / "build/cells" / f"{c}.spice" for c in ("bias_cgm", "cml2cmos")]
    missing = [str(p) for p in own if not p.is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing: run `make netlists` first")
    path = e["dir"] / "core_cells.spice"
    path.write_text("* the drawn core (from signoff) and the schematics of bias_cgm and cml2cmos\n"
                    + "".join(f".include {p}\n" for p in [Path(e["netlist"]).resolve(), *own]))
    return path


def run(e):
    work = e["dir"] / "core"
    # dco_lib's decks take their cells from SIGNOFF_NETLIST (common.ngspice): point it at the file
    # that adds the neighbours' schematics to the core
    os.environ["SIGNOFF_NETLIST"] = str(cells(e))
    codes = [TOP, BOTTOM]
    f = dco_lib.frequencies(env(), work, codes, name="core_freq", kick=KICK, **RUN)
    swing = dco_lib.swings(work, "core_freq", len(codes))
    for code, fk, dv in zip(codes, f, swing):
        print(f"# code {code}: {fk / 1e9:.4f} GHz, swing {dv:.3f} V peak")
    report({
        "f_high_ghz": f[0] / 1e9,
        "f_low_ghz": f[1] / 1e9,
        "swing_top_v": swing[0],
        "tank_c_top_ff": float(dco_lib.tank_c([f[0]])[0]) * 1e15,
    })


if __name__ == "__main__":
    main(run)
