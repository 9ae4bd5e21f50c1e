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


class FakeDCO:
    """dco_lib.frequencies on a tank of fine step K Hz a code, 4.0 GHz at fine count `centre` in the
    short runs; over the deck's start window (a run that starts later) `drift` Hz higher, as a tank
    whose bias settles after its start. Writes each short run's waveform for the amplitude."""

    def __init__(self, centre, k=98e3, drift=0.0):
        self.centre, self.k, self.drift, self.calls = centre, k, drift, []

    def __call__(self, e, workdir, codes, name="dco_freq", settle=3e-9, **kw):
        self.calls.append((name, [c[2] for c in codes], settle))
        t = np.arange(0, 2e-9, 5e-12)
        for i in range(len(codes)):
            np.savetxt(Path(workdir) / f"{name}_{i}.dat", np.c_[t, 0.36 * np.sin(2 * np.pi * 4e9 * t)],
                       header="time v")
        long = settle > 5e-9
        return [4.0e9 + self.k * (self.centre - c[2]) + (self.drift if long else 0.0) for c in codes]


def run_lock_state(tmp_path, monkeypatch, fake, fc=60):
    import loop_lib
    monkeypatch.setattr(loop_lib.dco_lib, "frequencies", fake)
    return loop_lib.lock_state({"corner": "typ", "vdd": 1.2}, {"co": 7, "mi": 31, "fi_count": fc}, tmp_path)


def test_fine_check_stops_at_the_nearest_code(tmp_path, monkeypatch):
    fake = FakeDCO(centre=71.3)
    ls = run_lock_state(tmp_path, monkeypatch, fake)
    assert ls["fi_cnt"] == 71 and len(ls["check_runs"]) == 1
    assert abs(ls["check_offset_steps"]) <= 0.5
    assert round(64 - ls["integ"] / 2 ** 22) == ls["fi_cnt"]      # FI = 64 - round(I) is the code


def test_fine_check_moves_the_code_by_the_window_s_offset(tmp_path, monkeypatch):
    # the tank runs 0.63 MHz high over the deck's start window: the check moves FI by 6.4 codes
    fake = FakeDCO(centre=71.3, drift=0.63e6)
    ls = run_lock_state(tmp_path, monkeypatch, fake)
    assert [r["fi"] for r in ls["check_runs"]] == [71, 78]         # 4.0 GHz at 71.3 + 6.43
    assert ls["fi_cnt"] == 78 and abs(ls["check_offset_steps"]) <= 0.5
    long = [c for c in fake.calls if c[0].startswith("loop_start")]
    import loop_lib
    assert all(c[2] == pytest.approx(loop_lib.start_window()[0]) for c in long)


def test_fine_check_reports_what_it_could_not_reach(tmp_path, monkeypatch):
    # a tank that reads another frequency at every run: the check stops after CHECK_RUNS and says so
    import loop_lib

    class Jumpy(FakeDCO):
        def __call__(self, e, workdir, codes, name="dco_freq", settle=3e-9, **kw):
            f = super().__call__(e, workdir, codes, name=name, settle=settle, **kw)
            return [x + (1 - 2 * (len(self.calls) % 2)) * 3 * self.k if settle > 5e-9 else x for x in f]

    ls = run_lock_state(tmp_path, monkeypatch, Jumpy(centre=71.3))
    assert len(ls["check_runs"]) == loop_lib.CHECK_RUNS
    assert abs(ls["check_offset_steps"]) > 1
