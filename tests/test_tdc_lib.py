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


def _scan_codes(steps, start, n=tdc_lib.SCAN_CONVERSIONS):
    """The first falling transition's stage for FREF slid SCAN_SLIDE a conversion, on a line whose
    stage i samples at s_i (the cumulative sum of steps): the code is the first stage that samples
    after the CKV/2 edge, and a later FREF moves it down."""
    s = np.concatenate([[0.0], np.cumsum(steps)])
    return [(int(np.searchsorted(s, start - k * tdc_lib.SCAN_SLIDE, side="right")), 0) for k in range(n)]


def test_slide_scan_even_bins():
    """A line of even 8.3 ps steps holds a code over at most 3 conversions (12 ps, 1.45 LSB) and
    moves 1 or 2 stages in 16 ps, wherever the scan starts."""
    step = 8.3e-12
    for start in np.arange(170e-12, 190e-12, 1e-12):
        f = tdc_lib.slide_figures(_scan_codes([step] * 45, start), step)
        assert f["hold"] <= 3 * tdc_lib.SCAN_SLIDE / step + 1e-9 and f["hold"] == f["hold_fall"]
        assert f["error"] < 1.0 and f["windows_fall"] == f["windows"] == tdc_lib.SCAN_CONVERSIONS - 4


def test_slide_scan_double_bins():
    """Falling transitions resolved at even stages only (steps of 0.5 and 16.5 ps: 2 LSB a pair)
    hold a code over 4 or 5 conversions (16 or 20 ps) as the scan's start moves: 1.9 to 2.4 LSB,
    the grid's 4 ps either side of the bin's 2 LSB."""
    steps = [0.5e-12, 16.5e-12] * 22 + [0.5e-12]
    step = float(np.mean(steps))
    holds = [tdc_lib.slide_figures(_scan_codes(steps, start), step)["hold"]
             for start in np.arange(170e-12, 190e-12, 1e-12)]
    assert min(holds) > 1.9 and max(holds) > 2.35


def test_slide_scan_needs_falling_windows():
    codes = [(10, 1)] * tdc_lib.SCAN_CONVERSIONS
    with pytest.raises(BenchError, match="SCAN_START"):
        tdc_lib.slide_figures(codes, 8.3e-12)
