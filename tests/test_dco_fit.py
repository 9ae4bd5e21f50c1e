"""dco_lib's frequency fit on known waveforms (a steady tone, a dying tank, too few cycles), the
buffer's duty and edge reader on known clocks, and the bench circuit's load."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_lib  # noqa: E402
from common import BenchError  # noqa: E402

F0 = 4.0e9
STEP = 4e-12                       # the dco bench's largest time step


def tone(window, tau=None, settle=2e-9, f=F0, a=0.45):
    """VP - VN sampled every STEP over [settle, settle + window]; tau: the envelope's time constant
    (positive decays, negative grows), None for a steady amplitude."""
    t = np.arange(settle, settle + window + STEP / 2, STEP)
    env = np.ones_like(t) if tau is None else np.exp(-(t - settle) / tau)
    return t, a * env * np.sin(2 * np.pi * f * t + 0.3)


@pytest.mark.parametrize("window", [1.5e-9, 2e-9, 3e-9, 6e-9])
def test_steady_tone_gives_its_frequency(window):
    t, v = tone(window)
    assert dco_lib.fit_frequency(t, v, 5, max_decay=0.05) == pytest.approx(F0, rel=2e-6)
    assert abs(dco_lib.amplitude_change(t, v)) < 1e-3


def bench_runs():
    """The frequency runs of the dco and model benches, as they call dco_lib.frequencies."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import dco
    import model
    return {"dco coarse": dco.COARSE_RUN, "dco band": dco.BAND_RUN, "model bands": model.DCO_RUN,
            "model lock": model.LOCK_RUN}


@pytest.mark.parametrize("name", ["dco coarse", "dco band", "model bands", "model lock"])
def test_each_bench_run_reads_a_steady_tone_at_its_corners_lowest(name):
    # the slow corner's lowest frequency (3.45 GHz) gives the run its crossings
    run = bench_runs()[name]
    t, v = tone(run["window"], settle=run["settle"], f=3.4e9)
    assert dco_lib.fit_frequency(t, v, run["min_cycles"]) == pytest.approx(3.4e9, rel=2e-6)


@pytest.mark.parametrize("name", ["dco coarse", "dco band"])
def test_the_envelope_rate_does_not_depend_on_the_window(name):
    # the dco bench reports each code's fall in %/ns: the short window reads what a long one does
    run = bench_runs()[name]
    tau = 2 * 150 / (2 * np.pi * 3.5e9)      # a dying tank: the core makes up 93 % of Q 11's loss
    rates = []
    for window in (run["window"], 6e-9):
        t, v = tone(window, tau=tau, f=3.5e9)
        rates.append(np.log1p(dco_lib.amplitude_change(t, v)) / window)
    assert rates[0] == pytest.approx(-1 / tau, rel=0.02)
    assert rates[1] == pytest.approx(-1 / tau, rel=0.02)


def test_dying_tank_fails_the_envelope_check():
    t, v = tone(2e-9, tau=2 * 150 / (2 * np.pi * F0))
    with pytest.raises(BenchError, match="does not sustain"):
        dco_lib.fit_frequency(t, v, 6, max_decay=0.1)
    t, v = tone(2e-9, tau=2e-9 / 0.04)         # settling from above, 4 % over the window
    assert dco_lib.fit_frequency(t, v, 6, max_decay=0.1) == pytest.approx(F0, rel=2e-6)


def test_dying_tank_passes_the_crossings_check_alone():
    # why the envelope check is there: the crossings of a decaying tone lie on a line
    t, v = tone(6e-9, tau=5e-9)
    assert dco_lib.fit_frequency(t, v) == pytest.approx(F0, rel=2e-6)


def test_growing_and_settling_envelopes_pass():
    t, v = tone(2e-9, tau=-100e-9)
    assert dco_lib.amplitude_change(t, v) > 0
    dco_lib.fit_frequency(t, v, 5, max_decay=0.03)
    t, v = tone(2e-9, tau=200e-9)          # 1 % over the window: an amplitude settling from above
    dco_lib.fit_frequency(t, v, 5, max_decay=0.03)


def test_too_few_cycles():
    t, v = tone(1.0e-9)
    with pytest.raises(BenchError, match="rising crossings"):
        dco_lib.fit_frequency(t, v)
    with pytest.raises(BenchError, match="rising crossings"):
        dco_lib.fit_frequency(t, v, 5)


def test_defaults_unchanged():
    # the loop and pll benches call these with their defaults: no envelope check, ten cycles
    t, v = tone(2.6e-9, tau=5e-9)
    assert dco_lib.fit_frequency(t, v) == pytest.approx(F0, rel=2e-6)
    t, v = tone(2.0e-9)
    with pytest.raises(BenchError):
        dco_lib.fit_frequency(t, v)


def test_a_chirp_fails_the_crossings_check():
    t = np.arange(2e-9, 5e-9, STEP)
    v = np.sin(2 * np.pi * (F0 * t + 0.5 * 0.3 * F0 / 3e-9 * (t - 2e-9) ** 2))
    with pytest.raises(BenchError, match="line"):
        dco_lib.fit_frequency(t, v)


VDD = 1.2


def clock(duty, edge, period=250e-12, cycles=14, start=5e-9, step=STEP, drift=0.0):
    """A trapezoid clock between 0 and VDD: `edge` from 0 to VDD (so 20-80 % takes 0.6 edge), high for
    duty (at VDD/2) of each period; `drift` moves the duty linearly over the record (share of a period)."""
    t = np.arange(start, start + cycles * period + step / 2, step)
    x = (t - start) / period
    e = edge / period
    ph = x + e / 2 - np.floor(x + e / 2)                  # 0 where a rising edge starts
    d = duty + drift * (x / cycles - 0.5)
    up = np.clip(ph / e, 0, 1)                            # crosses VDD/2 at x = 0, 1, ...
    down = np.clip((d + e - ph) / e, 0, 1)                # crosses VDD/2 at x = d, 1 + d, ...
    return t, VDD * np.minimum(up, down)


@pytest.mark.parametrize("duty,edge", [(0.5, 30e-12), (0.48, 50e-12), (0.53, 20e-12)])
def test_clock_edges_read_a_known_clock(duty, edge):
    t, v = clock(duty, edge, step=0.5e-12)
    c = dco_lib.clock_edges(t, v, VDD)
    assert c["duty_pct"] == pytest.approx(100 * duty, abs=0.01)
    assert c["rise_ps"] == pytest.approx(0.6 * edge * 1e12, abs=0.05)
    assert c["fall_ps"] == pytest.approx(0.6 * edge * 1e12, abs=0.05)
    assert abs(c["drift_pct"]) < 0.01 and c["cycles"] >= 12


def test_clock_edges_at_the_bench_step_read_slow():
    # 4 ps points on a 25 ps edge: linear interpolation holds the figures near, never much faster
    t, v = clock(0.5, 40e-12)
    c = dco_lib.clock_edges(t, v, VDD)
    assert c["duty_pct"] == pytest.approx(50, abs=0.1)
    assert 24 - 0.5 < c["rise_ps"] < 24 + 2


def test_clock_edges_see_a_drifting_duty():
    t, v = clock(0.5, 30e-12, step=1e-12, drift=0.01)
    assert dco_lib.clock_edges(t, v, VDD)["drift_pct"] == pytest.approx(0.5, abs=0.1)


def test_clock_edges_fail_a_glitch_and_a_stopped_clock():
    t, v = clock(0.5, 30e-12, step=1e-12)
    g = v.copy()
    g[(t > 5.81e-9) & (t < 5.82e-9)] = 0.0               # a dip through VDD/2 in a high phase
    with pytest.raises(BenchError, match="glitch"):
        dco_lib.clock_edges(t, g, VDD)
    with pytest.raises(BenchError, match="does not run"):
        dco_lib.clock_edges(t, np.full_like(t, 0.6 * VDD), VDD)
    with pytest.raises(BenchError, match="does not run"):
        dco_lib.clock_edges(*clock(0.5, 30e-12, cycles=3), VDD)


def test_the_circuit_is_the_real_buffer():
    text = dco_lib.circuit((7, 32, 64, 2))
    assert "cml2cmos" in text and text == dco_lib.circuit((7, 32, 64, 2), "buffer")
    assert "cser_p ckv_p 0 8e-14" in text and "cser_n ckv_n 0 8e-14" in text
    with pytest.raises(ValueError):
        dco_lib.circuit((7, 32, 64, 2), "budget")
