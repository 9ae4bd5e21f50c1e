"""The state samplers' skew (tdc_lib.state_instants, sampler_skew) from aperture files with known
crossings: each file's FREF rises through vdd/2 at 300 ps and g_1 steps at the instant given after it;
the samplers' own clocks cross elsewhere, and are not the reference."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import tdc_lib  # noqa: E402
from common import BenchError  # noqa: E402
from tdc_waves import VDD, _wave  # noqa: E402

T_CK = 300e-12


def write_ap(folder, name, rise, instant, columns=None):
    """ap_{name}_{rise}.dat as the aperture run writes it: time, g_1, FREF, both clocks, the output;
    sb's clock crosses 15 ps later in a falling g_1's file, as ckb does on the kit."""
    t = np.arange(0.0, 0.8e-9, 1e-12)
    cols = {"v(g_1)": _wave(t, [T_CK + instant], 1 - rise), "v(fref)": _wave(t, [T_CK], 0),
            "v(xfront.cks)": _wave(t, [T_CK + 20e-12], 0),
            "v(xfront.ckb)": _wave(t, [T_CK + 130e-12 + (15e-12 if not rise else 0.0)], 0),
            f"v({name}_1)": _wave(t, [T_CK + 50e-12], 1 - rise)}
    names = columns or list(cols)
    rows = np.column_stack([t] + [cols[n] for n in names])
    text = " ".join(["time"] + names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows)
    (Path(folder) / f"ap_{name}_{rise}.dat").write_text(text + "\n")


def write_all(folder, inst):
    for (name, rise), v in inst.items():
        write_ap(folder, name, rise, v)


def test_known_skew(tmp_path):
    want = {("sa", 1): 10e-12, ("sa", 0): 14e-12, ("sb", 1): -5e-12, ("sb", 0): 3e-12}
    write_all(tmp_path, want)
    inst = tdc_lib.state_instants(tmp_path, VDD)
    for k, v in want.items():
        assert inst[k] == pytest.approx(v, abs=0.1e-12)
    assert tdc_lib.sampler_skew(inst) == pytest.approx(8e-12, abs=0.2e-12)


def test_falling_read_earlier_counts_too(tmp_path):
    """A falling g bit read 20 ps before a rising one is as far apart as one read 20 ps after."""
    write_all(tmp_path, {("sa", 1): 30e-12, ("sa", 0): 10e-12, ("sb", 1): 0.0, ("sb", 0): 1e-12})
    assert tdc_lib.sampler_skew(tdc_lib.state_instants(tmp_path, VDD)) == pytest.approx(20e-12, abs=0.2e-12)


def test_missing_file_or_column_fails(tmp_path):
    write_all(tmp_path, {("sa", 1): 0.0, ("sa", 0): 0.0, ("sb", 1): 0.0})
    with pytest.raises(BenchError):
        tdc_lib.state_instants(tmp_path, VDD)
    write_ap(tmp_path, "sb", 0, 0.0, columns=["v(g_1)", "v(xfront.cks)", "v(xfront.ckb)", "v(sb_1)"])
    with pytest.raises(BenchError, match="lacks v\\(fref\\)"):
        tdc_lib.state_instants(tmp_path, VDD)


def test_wrong_direction_fails(tmp_path):
    """A rising file whose g_1 falls has no rising crossing: an error, never a default."""
    write_all(tmp_path, {("sa", 1): 0.0, ("sa", 0): 0.0, ("sb", 1): 0.0, ("sb", 0): 0.0})
    write_ap(tmp_path, "sa", 0, 0.0)
    (tmp_path / "ap_sa_0.dat").rename(tmp_path / "ap_sa_1.dat")
    with pytest.raises(BenchError, match="rising crossing of g_1"):
        tdc_lib.state_instants(tmp_path, VDD)
