"""The loop bench's start state (benches/pll.py loop_start): the logic's registers computed from the
short runs as the logic learns them, on synthetic fits (a tank of binary banks at 4.0 GHz, a TDC of
the typical corner's step)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pll  # noqa: E402
from common import BenchError  # noqa: E402

F_REF = 125e6


def tank(c_ref_shift=0.0, fine=71e-18, mid=1.74e-15, coarse=23.7e-15):
    """A fitted tank: 4.0 GHz at the reset codes (8, 32, 64) when c_ref_shift is 0."""
    p = {f"cco{i}": coarse * (1 << i) for i in range(4)}
    p.update({f"cmi{i}": mid * (1 << i) for i in range(6)})
    p["cfi"] = fine
    p["c0"] = pll.tank_c(4.0e9) + c_ref_shift - p["cco3"] - p["cmi5"] - 64 * fine
    return p


def nearest(p, co=None):
    """The code nearest 4.0 GHz by brute force: coarse at mid 32, or mid at this coarse code."""
    if co is None:
        return min(range(16), key=lambda c: abs(pll.dco_model(p, c, 32, 64) - 4.0e9))
    return min(range(64), key=lambda m: abs(pll.dco_model(p, co, m, 64) - 4.0e9))


@pytest.mark.parametrize("shift", [0.0, 7e-15, -13e-15, 40e-15, -55e-15, 123e-15])
def test_band_search_finds_the_nearest_codes(shift):
    p = tank(shift)
    co, mi = pll.band_search(p)
    assert co == nearest(p)
    assert mi == nearest(p, co)
    assert 0 <= pll.fine_count(p, co, mi) <= 128


def test_fine_count_gives_the_target():
    p = tank(5e-15)
    co, mi = pll.band_search(p)
    fc = pll.fine_count(p, co, mi)
    assert pll.dco_model(p, co, mi, fc) == pytest.approx(4.0e9, rel=1e-12)


def test_dco_registers_are_the_logic_s_measurements():
    p = tank(3e-15)
    co, mi = pll.band_search(p)
    r = pll.dco_registers(p, co, mi)
    k = (pll.dco_model(p, co, mi, 0) - pll.dco_model(p, co, mi, 128)) / 128
    assert r["khat"] == pytest.approx(k * 2 ** 24 / F_REF, abs=2)
    assert r["scale_q12"] == (1 << 36) // r["khat"]
    step = pll.dco_model(p, co, mi, 0) - pll.dco_model(p, co, mi + 1, 0)
    assert r["mstep_q8"] / 256 == pytest.approx(step / k, rel=2e-3)


def test_dco_registers_outside_the_logic_s_bounds_fail():
    with pytest.raises(BenchError):
        pll.dco_registers(tank(fine=1e-18), 8, 32)       # a fine step of about 1 kHz


def test_tdc_registers_are_the_logic_s_divisions():
    t = {"step_ps": 11.558, "offset_ps": -134.87, "offset_fall_ps": -37.55}
    r = pll.tdc_registers(t)
    p = 250 / 11.558
    assert r["p_q8"] % 8 == 0 and abs(r["p_q8"] - 256 * p) <= 4
    assert r["g_q16"] == (1 << 24) // r["p_q8"]
    assert r["rf_q10"] == pytest.approx((-37.55 + 134.87) / 250 * 1024, abs=2)


def test_theta_wraps_to_the_signed_register():
    assert pll.wrap12(4100) == 4
    assert pll.wrap12(2047.4) == 2047
    assert pll.wrap12(2048) == -2048
    assert pll.wrap12(-2049) == 2047


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(pll.crossings(t, v, 0.5, True)) == [0.5, 2.5]
    assert list(pll.crossings(t, v, 0.5, False)) == [1.5]


@pytest.mark.parametrize("d_r, e2_r, frame", [(-36, -546, 1024), (988, 478, 0), (300, -200, 0),
                                              (1300, 800, -1024), (-1100, -1600, 2048)])
def test_state_switch_in_the_logic_s_frame(d_r, e2_r, frame):
    assert pll.logic_frame(d_r, e2_r) == frame
    mid = d_r + frame - (d_r - e2_r) / 2
    assert 0 <= mid < 1024
