import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import control

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import ilitrace_model as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def params(**kw):
    base = dict(k_fine_hz=87.5e3, tdc_step_s=11.47e-12, dco_white_1mhz=1e-12, dco_flicker_1mhz=0.0,
                tdc_gain_logic=11.47 / 250, latency=5.2)
    base.update(kw)
    return m.Params(**base).checked()


def test_type_one_loop_bandwidth_against_closed_form():
    # no latency, no integrator: H = a / (z - 1 + a), |H| = 1/sqrt(2) where
    # cos(wT) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a))
    a = 0.05
    p = params(latency=1e-9)
    bw, pk = m.bandwidth_peaking(p, (a, 0.0))
    want = math.acos((1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a))) * p.f_ref / (2 * math.pi)
    assert bw == pytest.approx(want, rel=2e-3)
    assert pk < 0.01


def test_tracking_gear_at_the_logic_latency():
    # the contract's z-domain figures: 1.02 MHz, 0.85-1.22 MHz over +-15 % loop gain, <= 0.86 dB
    bw, pk = m.bandwidth_peaking(params())
    assert bw == pytest.approx(1.02e6, rel=0.02)
    lo, pk_lo = m.bandwidth_peaking(params(k_fine_hz=87.5e3 * 0.85, k_fine_logic_hz=87.5e3))
    hi, _ = m.bandwidth_peaking(params(k_fine_hz=87.5e3 * 1.15, k_fine_logic_hz=87.5e3))
    assert lo == pytest.approx(0.85e6, rel=0.02) and hi == pytest.approx(1.22e6, rel=0.02)
    assert 0.7 < pk_lo < 0.87
    # twice the gain, or the plan's 2.2 cycles, give other answers
    assert m.bandwidth_peaking(params(k_fine_hz=175e3, k_fine_logic_hz=87.5e3))[0] > 1.8e6
    assert m.bandwidth_peaking(params(latency=2.2))[0] < 0.9 * bw


def test_wide_gear():
    bw, pk = m.bandwidth_peaking(params(), "wide")
    assert bw == pytest.approx(3.5e6, rel=0.03) and pk < 0.97


def test_step_response_matches_the_transfer_function():
    # the time-domain arithmetic against H's own step response: sign and latency agree
    p = params(k_fine_hz=95e3, k_fine_logic_hz=87.5e3)
    r = m.step_response(95e3, 87.5e3, cycles=40, quantise=False, latency=5.2)
    with pytest.raises(m.ParameterError):
        m.step_response(95e3, 87.5e3, cycles=40)          # no latency: it is measured, never assumed
    H, _, _ = m.closed_loop(p, "wide")
    _, y = control.step_response(H, T=np.arange(40) / p.f_ref)
    assert np.allclose(r["x"], 0.25 * np.ravel(y), atol=1e-9)
    assert r["x"][5] == 0 and r["x"][6] > 0          # nothing moves before the latency has passed
    assert r["dfi"][0] < 0                            # FREF earlier: fine code down, DCO faster


def test_step_error_pct_both_orders_and_lengths():
    a, b = np.zeros(18), np.full(18, 0.025)
    assert m.step_error_pct(a, b) == pytest.approx(10.0)
    assert m.step_error_pct(b, a) == pytest.approx(10.0)
    with pytest.raises(m.ParameterError):
        m.step_error_pct(a, b[:10])


def test_flat_noise_integrates_to_its_area():
    p = params()
    f = m.offsets()
    s0 = 1e-14
    want = math.sqrt(s0 * (m.BAND[1] - m.BAND[0])) * p.t_v * 1e12
    assert m.integrate_ps(f, np.full_like(f, s0), p.t_v) == pytest.approx(want, rel=1e-3)


def test_shaped_noise_has_its_variance():
    rng = np.random.default_rng(3)
    x = m.shaped_noise(lambda f: np.full_like(f, 2e-9), 1 << 16, 125e6, rng)
    assert np.var(x) == pytest.approx(2e-9 * 125e6 / 2, rel=0.03)


def test_tone_level():
    p = params()
    n = 1 << 15
    k = np.arange(n)
    amp_ui = 1e-3                       # 2 pi 1e-3 rad peak: 20 log10(pi 1e-3) = -50.1 dBc
    x = amp_ui * np.sin(2 * np.pi * 1234 / n * k) + 1e-6 * np.random.default_rng(1).standard_normal(n)
    run = m.Run(x, x, x, 0, 0, 0.0)
    level, where = m.spur_dbc(p, run)
    assert level == pytest.approx(20 * math.log10(math.pi * 1e-3), abs=0.3)
    assert where == pytest.approx(1234 / n * p.f_ref, rel=1e-3)


def test_loop_locks_to_the_offset_with_the_right_sign():
    for offset in (1.5e6, -1.5e6):
        p = params(offset_hz=offset)
        r = m.simulate(p, "dual", 0.3, n=2048, settle=512, noise=False)
        assert abs(np.mean(r.phi)) < 0.05
        assert np.mean(r.fi) == pytest.approx(64 + offset / p.k_fine_hz, abs=1.0)


def test_retimer_map_in_both_modes_and_both_orders():
    # the reference at the true phase (align=False): the quantisation error moves theta across
    for ap in (30e-12, 48e-12):         # the sampler decides before and after the logic's 39 ps
        p = params(aperture_r_s=ap)
        mid = (ap + 39e-12) / 2 / p.t_ck4
        fb = m.simulate(p, "fallback", mid, n=1024, settle=256, noise=False, align=False)
        du = m.simulate(p, "dual", mid, n=1024, settle=256, noise=False, align=False)
        assert fb.count_errors > 0 and fb.glitches > 0
        assert du.count_errors == 0 and du.path_f == 1.0
    rng = np.random.default_rng(1)
    p = params(aperture_r_s=48e-12)
    th = 43e-12 / p.t_ck4                 # past the logic's instant, before the sampler's
    assert m.retimer_error(th, 0.0, "R", p, rng) == -4.0
    p = params(aperture_r_s=30e-12)
    th = 35e-12 / p.t_ck4
    assert m.retimer_error(th, 0.0, "R", p, rng) == 4.0
    # learned instants: no error unless the TDC's quantisation puts theta across the instant
    p = params(aperture_r_s=30e-12, aperture_logic_r_s=30e-12)
    assert m.retimer_error(35e-12 / p.t_ck4, 0.0, "R", p, rng) == 0.0
    assert m.retimer_error(35e-12 / p.t_ck4, -6e-12 / p.t_ck4, "R", p, rng) == 4.0
    p = params(aperture_f_s=-30e-12, aperture_logic_f_s=-30e-12)
    assert m.retimer_error(0.5 - 25e-12 / p.t_ck4, 0.0, "F", p, rng) == 0.0


def test_parameter_files():
    p = m.load_params(CASES / "model_typ.json")
    assert p.offset_hz == 1.234e6
    with pytest.raises(m.ParameterError):
        m.load_params(CASES / "model_garbled.json")
    with pytest.raises(m.ParameterError):
        m.load_params(CASES / "model_missing.json")
    raw = json.loads((CASES / "model_typ.json").read_text())
    with pytest.raises(m.ParameterError):
        m.Params(**(raw | {"tdc_step_s": float("nan")})).checked()
    with pytest.raises(m.ParameterError):
        m.Params(**(raw | {"k_fine_hz": -1.0})).checked()


def test_unstable_loop_fails():
    with pytest.raises(m.ParameterError):
        m.bandwidth_peaking(params(k_fine_hz=87.5e3 * 12, k_fine_logic_hz=87.5e3))


sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402


def test_kick_fit_recovers_steps_of_both_signs():
    period = 250e-12
    times = 9e-9 + np.arange(30) * 1.6e-9 + np.arange(30) / 30 * period
    want = 0.5e-12 * np.sin(2 * np.pi * np.arange(30) / 30) * (1 - 2 * (np.arange(30) % 2))
    z = 5e-9 + np.arange(int(55e-9 / period)) * period
    shift = np.zeros_like(z)
    for tk, d in zip(times, want):
        age = z - tk
        shift += np.where(age > 0, d + 0.3 * d * np.exp(-np.maximum(age, 0) / 1.4e-9), 0.0)
    got, tau, resid = bench.fit_kicks(z + shift, times, z[z < times[0] - 0.1e-9], "a test")
    assert np.allclose(got, want, atol=0.01e-12)
    assert tau == pytest.approx(1.4e-9)
    with pytest.raises(bench.BenchError):
        noisy = z + shift + 0.2e-12 * np.random.default_rng(1).standard_normal(len(z))
        bench.fit_kicks(noisy, times, z[z < times[0] - 0.1e-9], "a test")


def test_noise_terms_against_hand_figures():
    x = 2 * np.pi * np.arange(30) / 30
    s = 1e12 * np.cos(x)                           # rad/C
    white, flick = bench.noise_terms(s, np.full(30, 1e-22), np.full(30, 1e-20))
    w = 2 * (2 * np.pi * 1e6) ** 2
    assert white == pytest.approx(0.5e24 * 1e-22 / w)
    assert flick == pytest.approx(0.0, abs=1e-30)  # a symmetric source on an odd ISF: no upconversion
    side = (1e-10 * (1 + np.cos(x))) ** 2
    _, flick = bench.noise_terms(s, np.zeros(30), side)
    assert flick == pytest.approx(2 * (0.5e12 * 1e-10) ** 2 / w)


def line_waves(slow, fast, vdd=1.2):
    # FREF rises at the line's start and alternates polarity stage by stage; CKV/2 is a 500 ps
    # square wave entering stage 0 and delayed by `fast` a stage
    import tdc_lib
    t = np.arange(0, tdc_lib.T0 + 3e-9, 0.5e-12)
    ramp = lambda t0, up: np.clip((t - t0) / 20e-12 + 0.5, 0, 1) * vdd if up else \
        (1 - np.clip((t - t0) / 20e-12 + 0.5, 0, 1)) * vdd
    t_f = tdc_lib.T0 + 0.1e-9
    w = {"time": t, "v(fref)": ramp(t_f, True)}
    for i in range(46):
        w[f"v(xtdc.f_{i})"] = ramp(t_f + 30e-12 + i * slow, i % 2 == 0)
        phase = (t - 0.123e-9 - i * fast) % 500e-12
        w[f"v(xtdc.c_{i})"] = np.where(phase < 250e-12, vdd, 0.0)
    return w


def test_vernier_step_known_answer_and_swapped_lines():
    assert bench.vernier_step(line_waves(45e-12, 33e-12), 1.2, "a test") == pytest.approx(12e-12, abs=0.05e-12)
    assert bench.vernier_step(line_waves(40e-12, 31.5e-12), 1.2, "a test") == pytest.approx(8.5e-12, abs=0.05e-12)
    with pytest.raises(bench.BenchError):
        bench.vernier_step(line_waves(33e-12, 45e-12), 1.2, "a test")
    w = line_waves(45e-12, 33e-12)
    del w["v(xtdc.c_20)"]
    with pytest.raises(bench.BenchError):
        bench.vernier_step(w, 1.2, "a test")


def test_top_bin_reads_inside_the_period():
    # fast: 29.37 steps a period (g_q16 2231); the top bin (k = 30) is 0.37 full and closes at one
    # period; the logic rounds each term to 2^-10
    g = 2231 / 65536
    q = 1 / 1024
    assert m.decode_eps(10, g) == pytest.approx(9.5 * g, abs=q)
    top = m.decode_eps(30, g)
    assert top == pytest.approx((29 * g + 1) / 2, abs=q) and 29 * g < top < 1
    assert m.decode_eps(29, g) == pytest.approx(28.5 * g, abs=q)        # the bin below: its centre
    assert m.decode_eps(31, g) == pytest.approx(30.5 * g % 1.0, abs=q)  # wholly past one period
    assert m.decode_eps(0, g) == 0.0                                      # no transition
    # the logic's integer arithmetic (il_tdc_decode): (2k - 1) g_q16 + 64 >> 7, and (lo + 1025) >> 1
    assert m.decode_eps(30, g) * 1024 == (((58 * 2231 + 64) >> 7) + 1025) >> 1


def test_dither_matches_the_rtl():
    # il_dither's d_q10 after reset at g_q16 3129, OFF 4, WID 4, from a fresh Icarus run of the RTL
    # (tests/cases/il_dither_q10.py); the stored file is that generator's output
    spec = importlib.util.spec_from_file_location("il_dither_q10", CASES / "il_dither_q10.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    rtl = np.array(gen.values())
    assert (CASES / "il_dither_q10.txt").read_text() == gen.text()
    p = params(tdc_gain_logic=3129 / 65536)
    mod = m.dither_ui(p, m.Dither(offset=0.5, white=0.5), len(rtl)) * 1024
    assert np.array_equal(rtl, np.round(mod).astype(int))


def test_align_leaves_a_dead_zone_that_half_a_step_removes():
    # ALIGN loads R_R with the centre of the bin read: phi_E reads 0 across the whole bin, and the
    # fine code's rounding (offset 6.4 fine LSB) walks the phase to its edges: a limit cycle of
    # about 3 ps with no noise at all. Half a step on phi_E puts the lock point at the edge.
    p = params(offset_hz=6.4 * 87.5e3)
    for th in (0.1, 0.3):
        off = m.simulate(p, "dual", th, n=4096, settle=1024, noise=False, dither=m.DITHER_OFF)
        half = m.simulate(p, "dual", th, n=4096, settle=1024, noise=False, dither=m.Dither(offset=0.5))
        assert np.std(off.x) * p.t_v * 1e12 > 2.5
        assert np.std(half.x) * p.t_v * 1e12 < 1.0


# ---- the logic's constants from its sources, and its own learning --------------------------------

RTL = Path(__file__).resolve().parent.parent / "rtl"


def rtl_copy(tmp_path, edits):
    """rtl/ in a temporary folder, each (file, old, new) edit made once."""
    import shutil
    dst = tmp_path / "rtl"
    shutil.copytree(RTL, dst)
    for name, old, new in edits:
        text = (dst / name).read_text()
        assert text.count(old) == 1, (name, old)
        (dst / name).write_text(text.replace(old, new))
    return dst


def test_gears_come_from_the_rtl(tmp_path):
    got = m.read_rtl(RTL)
    assert got["gears"] == m.GEARS
    assert got["gears"]["tracking"] == (got["gain_m"][0] / 2 ** got["gain_s"][0], got["gain_m"][1] / 2 ** got["gain_s"][1])
    assert m.DITHER == m.Dither(*got["dither"])
    # ALPHA_TRK's mantissa lowered in both reset copies: the tracking bandwidth follows it
    m0 = got["gain_m"][0]
    low = round(m0 * 0.8)
    edits = [("il_spi.sv", f"gain_m[0] <= 8'd{m0};", f"gain_m[0] <= 8'd{low};"),
             ("ilitrace_logic.sv", f"8'd{m0}}};", f"8'd{low}}};")]
    changed = rtl_copy(tmp_path, edits)
    p = params()
    bw, _ = bench.loop_figures(p, RTL)
    bw_low, _ = bench.loop_figures(p, changed)
    assert m.read_rtl(changed)["gears"]["tracking"][0] == low / 2 ** got["gain_s"][0]
    assert bw_low == pytest.approx(bw * low / m0, rel=0.05) and bw_low < 0.9 * bw


def test_the_gains_two_copies_must_agree(tmp_path):
    m0 = m.read_rtl(RTL)["gain_m"][0]
    one = rtl_copy(tmp_path, [("il_spi.sv", f"gain_m[0] <= 8'd{m0};", f"gain_m[0] <= 8'd{m0 + 1};")])
    with pytest.raises(m.ParameterError, match="differ"):
        m.read_rtl(one)


def test_the_logic_learns_the_loop_it_runs_in():
    # the typical behavioural loop (benches/logic/model.toml): the learned K_DCO and TDC period
    # against the loop's own, and the fine code's answer five CKR edges after a FREF step
    import tomllib
    import logic
    values = tomllib.loads((Path(__file__).resolve().parent.parent / "benches/logic/model.toml").read_text())["typ"]
    values["tdc_inst_ps"] = [i * values["tdc_step_ps"] for i in range(46)]    # the even line
    import tempfile
    with tempfile.TemporaryDirectory() as out:
        f = logic.learn(values, out)
    assert f["latency_cycles"] == 5 and 5.0 < f["latency"] < 5.5
    assert f["khat"] * 125e6 / 2 ** 24 == pytest.approx(f["loop_fine_hz"], rel=0.02)
    assert f["p_q8"] / 256 == pytest.approx(f["loop_period_steps"], rel=0.02)
    assert f["step_jump_lsb"] == pytest.approx(f["step_want_lsb"], rel=0.25)


def test_the_learning_run_takes_the_line_s_own_instants():
    # the model bench's line of 45 instants grows a 46th of stage 43's kind; the learning run sets
    # every instant and refuses a line that does not rise stage by stage
    import tomllib
    import logic
    edges = [(11.0 * i + (1.5 if i % 2 else 0.0)) * 1e-12 for i in range(45)]
    line = bench.line_46(edges)
    assert len(line) == 46 and line[45] - line[44] == pytest.approx(line[43] - line[42])
    values = tomllib.loads((Path(__file__).resolve().parent.parent / "benches/logic/model.toml").read_text())["typ"]
    values["tdc_inst_ps"] = line
    svh = logic.learn_svh(values)
    assert "u_loop.tdc_inst_set = 1'b1;" in svh
    assert all(f"u_loop.tdc_inst_ps[{i}] = " in svh for i in range(46))
    values["tdc_inst_ps"] = line[:20] + [line[19]] + line[21:]
    with pytest.raises(logic.BenchError, match="rise"):
        logic.learn_svh(values)
    with pytest.raises(bench.BenchError, match="45"):
        bench.line_46(edges[:44])


def test_learned_gains_set_the_loop_gain():
    # K_DCO learned 10 % low and the TDC's period 5 % long: loop gain 1.1 / 1.05... as the product
    p = params(k_fine_logic_hz=87.5e3 / 1.10, tdc_gain_logic=11.47 / 250 / 1.05)
    assert p.loop_gain() == pytest.approx(1.10 / 1.05, rel=1e-6)
    assert m.bandwidth_peaking(p)[0] > m.bandwidth_peaking(params())[0]


# ---- the TDC's stage-by-stage step and the receiver ------------------------------------------------

def test_line_instants_recover_the_dnl():
    # slow line: even stages 47 ps, odd 43 ps (a rise/fall pair), fast line 33 ps: steps 14 and 10
    import tdc_lib
    vdd = 1.2
    t = np.arange(0, tdc_lib.T0 + 3e-9, 0.5e-12)
    ramp = lambda t0, up: np.clip((t - t0) / 20e-12 + 0.5, 0, 1) * vdd if up else \
        (1 - np.clip((t - t0) / 20e-12 + 0.5, 0, 1)) * vdd
    t_f = tdc_lib.T0 + 0.1e-9
    w = {"time": t, "v(fref)": ramp(t_f, True)}
    at = t_f + 30e-12
    for i in range(46):
        w[f"v(xtdc.f_{i})"] = ramp(at, i % 2 == 0)
        at += 47e-12 if i % 2 == 0 else 43e-12
        phase = (t - 0.123e-9 - i * 33e-12) % 500e-12
        w[f"v(xtdc.c_{i})"] = np.where(phase < 250e-12, vdd, 0.0)
    inst = bench.line_instants(w, vdd, "a test")
    assert np.allclose(np.diff(inst)[:10], [14e-12, 10e-12] * 5, atol=0.6e-12)     # the square wave's 0.5 ps grid
    assert bench.vernier_step(w, vdd, "a test") == pytest.approx(12e-12, abs=0.05e-12)


def test_the_quantiser_takes_the_line_instants():
    # one wide bin at the lock phase: the loop's phase wanders across it, unlike a uniform line
    p = params()
    uniform = np.arange(40) * p.tdc_step_s
    wide = uniform.copy()
    wide[4:] += 0.8 * p.tdc_step_s                   # bin 4, where eps stands (50 ps), 1.8 steps wide
    a = m.simulate(params(tdc_edges_s=list(uniform)), "dual", 0.2, n=4096, settle=1024, noise=False)
    b = m.simulate(params(tdc_edges_s=list(wide)), "dual", 0.2, n=4096, settle=1024, noise=False)
    assert not np.allclose(a.x, b.x)


def test_receiver_noise_adds_to_the_reference():
    base, rx = params(), params(fref_jitter_s=0.3e-12)
    assert m.ref_variance_ui2(rx) - m.ref_variance_ui2(base) == pytest.approx((0.3e-12 / base.t_v) ** 2)
    assert m.jitter_by_source(rx)["reference"] > m.jitter_by_source(base)["reference"]


def test_receiver_chain_parse(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("""* cells
.subckt fref_buf VDD VSS A Y
XMP1 m A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN1 m A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP2 Y m VDD VDD sg13_lv_pmos w=4.8u
+ l=0.13u ng=4 m=1
XMN2 Y m VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
.ends
""")
    probe, nodes = bench.receiver_stages(net)
    assert nodes == ["p0", "fref"]
    assert ".subckt fref_buf_probe VDD VSS A Y P_m" in probe and "XMP2 Y P_m VDD VDD" in probe
    net.write_text(net.read_text().replace("XMN2 Y m VSS", "XMN2 Y A VSS"))
    with pytest.raises(bench.BenchError, match="chain"):
        bench.receiver_stages(net)


def test_a_bin_across_the_period_costs_its_inl_not_a_period():
    # the first stages faster than the mean: stage 22 reaches 250 ps while the logic's 21.06 steps
    # put the period at stage 21: the bin across the period is decoded past it and wrapped, and
    # the logic's count (taken by the same eps) moves with it, so phi_E errs by the INL alone
    steps = [10.6e-12] * 16 + [12.8e-12] * 30
    edges = list(np.concatenate([[0.0], np.cumsum(steps)]))
    p = params(tdc_step_s=float(np.mean(steps)), tdc_edges_s=edges, tdc_gain_logic=1 / 21.06)
    k = int(np.searchsorted(edges, 0.999 * p.t_v, side="right"))
    assert (k - 1) / 21.06 > 1 > edges[k - 1] / p.t_v         # wholly past the period to the logic
    r = m.simulate(p, "dual", 0.0, n=2048, settle=512, noise=False)
    assert r.glitches == 0 and np.max(np.abs(np.diff(r.phi))) < 0.1
