import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import tdc_lib  # noqa: E402
import tdc_waves  # noqa: E402
from common import BenchError  # noqa: E402

APERTURE = {(o, r): tdc_waves.A for o in (0, 1) for r in (0, 1)}


def test_known_step_and_offsets():
    w = tdc_waves.waves(tdc_lib)
    m = tdc_lib.analyse(w, tdc_waves.VDD, APERTURE, tdc_waves.A_SA)
    assert m["step"] == pytest.approx(tdc_waves.STEP, abs=0.05e-12)
    assert m["offset"] == pytest.approx(tdc_waves.OFFSET, abs=0.3e-12)
    assert m["offset_fall"] == pytest.approx(tdc_waves.OFFSET_FALL, abs=0.3e-12)
    assert m["span"] == pytest.approx(45 * tdc_waves.STEP, abs=1e-12)
    assert m["wrong_bits"] == 0 and m["sab_errors"] == 0
    assert m["sb_delay"] == pytest.approx(120e-12, abs=0.5e-12)
    assert m["sa_offset"] == pytest.approx(30e-12 + tdc_waves.A_SA, abs=0.5e-12)
    assert m["fast_stage"] == pytest.approx(tdc_waves.DF, abs=0.5e-12)


def test_fit_conversions():
    """The loop benches' shorter fit (tdc_lib.FIT_CONVERSIONS) finds the same step and offsets, and
    a run with a different number of FREF edges than the analysis expects fails."""
    n = tdc_lib.FIT_CONVERSIONS
    w = tdc_waves.waves(tdc_lib, conversions=n)
    m = tdc_lib.analyse(w, tdc_waves.VDD, APERTURE, tdc_waves.A_SA, conversions=n)
    assert m["step"] == pytest.approx(tdc_waves.STEP, abs=0.05e-12)
    assert m["offset"] == pytest.approx(tdc_waves.OFFSET, abs=0.3e-12)
    assert m["offset_fall"] == pytest.approx(tdc_waves.OFFSET_FALL, abs=0.3e-12)
    with pytest.raises(BenchError, match="FREF rising edges"):
        tdc_lib.analyse(w, tdc_waves.VDD, APERTURE, tdc_waves.A_SA)


def test_swapped_lines_fail():
    w = tdc_waves.waves(tdc_lib, ds=tdc_waves.DF, df=tdc_waves.DS)
    with pytest.raises(BenchError, match="do not advance"):
        tdc_lib.analyse(w, tdc_waves.VDD, APERTURE, tdc_waves.A_SA)


def test_wrong_bit_counted():
    w = tdc_waves.waves(tdc_lib)
    q = w["v(q_20)"]
    w["v(q_20)"] = np.where(w["time"] > tdc_lib.T0 + 1e-9, tdc_waves.VDD - q, q)
    m = tdc_lib.analyse(w, tdc_waves.VDD, APERTURE, tdc_waves.A_SA)
    assert m["wrong_bits"] >= 5 and 20 in m["bad"]


def test_garbled_file_fails():
    with pytest.raises(BenchError):
        tdc_lib.load(ROOT / "tests" / "cases" / "tdc_garbled.dat")


def test_fref_buf_figures():
    """fref_buf's delay and edge from its input and output waveforms: linear 20 ps ramps, Y 50 ps
    after A, so 50 ps and 12 ps (20-80 % of a 20 ps ramp); a missing column or edge fails."""
    t = np.arange(0.0, tdc_lib.t_stop(tdc_lib.CONVERSIONS), 1e-12)
    tF = tdc_lib.T0 + np.arange(tdc_lib.CONVERSIONS) * tdc_lib.T_FREF + 50e-12
    edges = np.sort(np.concatenate([tF, tF + tdc_lib.T_FREF / 2]))
    w = {"time": t, "v(fref_a)": tdc_waves._wave(t, edges, 0), "v(fref)": tdc_waves._wave(t, edges + 50e-12, 0)}
    f = tdc_lib.fref_figures(w, tdc_waves.VDD)
    assert f["fref_delay"] == pytest.approx(50e-12, abs=0.1e-12)
    assert f["fref_edge"] == pytest.approx(12e-12, abs=0.1e-12)
    with pytest.raises(BenchError, match="edges"):
        tdc_lib.fref_figures(w, tdc_waves.VDD, conversions=tdc_lib.CONVERSIONS + 1)
    with pytest.raises(BenchError, match="lack v\\(fref_a\\)"):
        tdc_lib.fref_figures({"time": t, "v(fref)": w["v(fref)"]}, tdc_waves.VDD)
