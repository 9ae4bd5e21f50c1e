"""The loop bench's phase step against the model (benches/loop_lib.py step_agreement), on synthetic
runs (tests/cases/loop_agreement/logs.py: the loop run from its equations in one piece, the log in
loop_top.v's form). The log holds phi_E in 2^-10 UI, so a response equal to the model's reads
within 0.5 / 1024 UI of it everywhere: its figure is 0 within 100 x (0.5 / 1024) / (1/4) = 0.195 %."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop_agreement"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import loop_lib  # noqa: E402
import logs  # noqa: E402
from common import BenchError  # noqa: E402

Q10 = 100 * (0.5 / 1024) / loop_lib.STEP_UI      # the log's rounding, in % of the step


@pytest.fixture(scope="module")
def inp():
    settle, lock = logs.inputs()
    return loop_lib.step_inputs(settle, lock, CASES / "inputs.json")


COMPARED = list(range(logs.K_C + loop_lib.F2 + 1, loop_lib.STEP_LAST + 1))   # from the first answer


def agree(tmp_path, inp, text, z=None):
    path = tmp_path / "loop_log.txt"
    path.write_text(text)
    by_edge = loop_lib.lines_by_edge(loop_lib.read_log(path), logs.edges())
    return loop_lib.step_agreement(by_edge, logs.tank_crossings() if z is None else z, inp, path,
                                   logs.edges())


def loop_run(tmp_path, inp, fi_lag=loop_lib.F2, **kw):
    """step_agreement on a loop run from its equations, its log and its tank (logs.run's keywords)."""
    dfi = {}
    phi, xs = logs.run(inp, dfi_out=dfi, **kw)
    return agree(tmp_path, inp, logs.log_text(phi, dfi=dfi, fi_lag=fi_lag), z=logs.tank_crossings(xs))


def test_inputs_are_the_logic_s(inp):
    # wide gear: 164 x 2^-11 and 183 x 2^-18 (rtl reset values), scaled by f_ref / K_DCO learned
    assert inp["g_p"] == pytest.approx(164 * 5413539 / 2 ** 11 / 4096, abs=1 / 4096)
    assert inp["g_i"] == pytest.approx(183 * 5413539 / 2 ** 18 / 4096, abs=1 / 4096)
    assert inp["k_logic_hz"] == pytest.approx(125e6 * 4096 / 5413539)
    assert inp["tdc_ratio"] == pytest.approx(3034 / 65536 / (11.55778906863694e-12 * 4e9))


def test_response_equal_to_the_model_gives_zero(tmp_path, inp):
    s = agree(tmp_path, inp, logs.log_text(logs.respond(inp)))
    assert s["k_c"] == logs.K_C
    assert s["f_off"] == pytest.approx(logs.F_OFF, abs=1e3)
    assert s["latency"] == pytest.approx(logs.latency(), abs=1e-6)
    assert list(s["edges"]) == COMPARED
    assert s["error_pct"] <= Q10


def test_offset_of_a_tenth_of_the_step_gives_ten_percent(tmp_path, inp):
    phi = {k: v + loop_lib.STEP_UI / 10 for k, v in logs.respond(inp).items()}
    phi[logs.K_C] -= loop_lib.STEP_UI / 10            # the same start: only the step's edges move
    s = agree(tmp_path, inp, logs.log_text(phi))
    assert s["error_pct"] == pytest.approx(10.0, abs=Q10)


def test_step_off_by_a_known_factor_gives_the_known_figure(tmp_path, inp):
    # the loop's answer to a step 1.2 x the model's: it differs by 0.2 x the answer to the step alone
    good, big = logs.respond(inp), logs.respond(inp, step_ui=1.2 * loop_lib.STEP_UI)
    known = 100 * np.sqrt(np.mean([(big[k] - good[k]) ** 2 for k in COMPARED])) / loop_lib.STEP_UI
    assert 10 < known < 21                              # under 0.2 x the step: the loop has answered part
    s = agree(tmp_path, inp, logs.log_text(big))
    assert s["error_pct"] == pytest.approx(known, abs=Q10)


def test_swapped_sign_is_caught(tmp_path, inp):
    s = agree(tmp_path, inp, logs.log_text(logs.respond(inp, step_ui=-loop_lib.STEP_UI)))
    assert s["error_pct"] > 150


def test_response_one_cycle_late_fails_the_latency_not_the_agreement(tmp_path, inp):
    # the figure on 8 edges cannot see a response one cycle late (R43): the latency is held apart
    dfi = {}
    phi, xs = logs.run(inp, step_edge=loop_lib.STEP_EDGE + 1, dfi_out=dfi)
    s = agree(tmp_path, inp, logs.log_text(phi, dfi=dfi), z=logs.tank_crossings(xs))
    assert s["error_pct"] < 20
    assert s["latency_edges"] == loop_lib.F2 + 1


def test_correct_loop_passes_latency_and_gain(tmp_path, inp):
    s = loop_run(tmp_path, inp)
    assert s["latency_edges"] == loop_lib.F2
    assert s["gain_ratio"] == pytest.approx(1.0, abs=0.01)   # phi_E's rounding to 2^-10 UI only
    assert s["start_offset_hz"] == pytest.approx(logs.F_OFF, abs=1e3)
    assert s["fi_clamped"] == 0


@pytest.mark.parametrize("gain", [1.5, 1 / 1.5])
def test_loop_gain_off_by_half_fails_the_gain(tmp_path, inp, gain):
    s = loop_run(tmp_path, inp, gain=gain)
    assert s["gain_ratio"] == pytest.approx(gain, rel=0.01)
    assert 100 * abs(s["gain_ratio"] - 1) > 20           # the row loop_gain_error_pct (max 20) fails
    assert s["latency_edges"] == loop_lib.F2             # the latency is right


@pytest.mark.parametrize("gain", [1.1, 1 / 1.1])
def test_loop_gain_off_by_a_tenth_passes(tmp_path, inp, gain):
    s = loop_run(tmp_path, inp, gain=gain)
    assert s["gain_ratio"] == pytest.approx(gain, rel=0.01)
    assert 100 * abs(s["gain_ratio"] - 1) < 20


@pytest.mark.parametrize("gain, latency, fails", [(1.0, 0, ""), (1.5, 0, "gain"), (1 / 1.5, 0, "gain"),
                                                   (1.0, 1, "latency")])
def test_the_model_s_own_responses(tmp_path, inp, gain, latency, fails):
    # the log and tank of model/ilitrace_model.py step_response itself, with its DCO gain or latency off
    dfi = {}
    phi, xs = logs.model_run(inp, gain=gain, extra_latency=latency, dfi_out=dfi)
    s = agree(tmp_path, inp, logs.log_text(phi, dfi=dfi, fi_lag=loop_lib.F2 + latency), z=logs.tank_crossings(xs))
    gain_fails = 100 * abs(s["gain_ratio"] - 1) > 20
    latency_fails = s["latency_edges"] != loop_lib.F2
    assert latency_fails == (fails == "latency")
    assert gain_fails == (fails != "")          # a late answer reads as a low gain too (0.78)
    if not fails:
        assert s["gain_ratio"] == pytest.approx(1.0, abs=0.01)
        assert s["tank_error_pct"] < 0.1


def test_one_more_cycle_of_latency_fails_the_latency(tmp_path, inp):
    s = loop_run(tmp_path, inp, extra_latency=1, fi_lag=loop_lib.F2 + 1)
    assert s["latency_edges"] == loop_lib.F2 + 1         # the row latency_error (max 0) fails


def test_fine_code_at_the_bank_s_end_is_counted(tmp_path, inp):
    dfi = {}
    phi, xs = logs.run(inp, dfi_out=dfi)
    text = logs.log_text(phi, dfi=dfi, fi_at={loop_lib.STEP_LAST - 2: 128, loop_lib.LAST_EDGE: 0})
    s = agree(tmp_path, inp, text, z=logs.tank_crossings(xs))
    assert s["fi_clamped"] == 2


def test_fine_code_moved_before_the_first_answer_fails(tmp_path, inp):
    with pytest.raises(BenchError, match="moved at CKR edge 6"):
        agree(tmp_path, inp, logs.log_text(logs.respond(inp), fi_at={6: logs.FI0 + 1}))


def test_replay_of_the_model_s_own_readings_gives_its_phase(inp):
    # the replay is the model's filter and DCO: its phi_E replayed gives back its own x
    loop_lib.model_step(inp, logs.K_C, logs.PHI_C, 0.0, logs.latency())   # puts the model on the path
    import ilitrace_model
    kw = dict(k_fine_hz=inp["k_fine_hz"], k_fine_logic_hz=inp["k_logic_hz"], tdc_gain_ratio=inp["tdc_ratio"],
              latency=logs.latency(), gear=(inp["alpha"], inp["rho"]), f_ref=1 / loop_lib.T_REF,
              quantise=False)
    r = ilitrace_model.step_response(cycles=14, step_ui=loop_lib.STEP_UI, **kw)
    x = loop_lib.replay(r["phi_e"], inp, logs.latency())
    assert np.allclose(x, r["x"], atol=1e-12)
    assert np.max(np.abs(r["x"])) > 0.05


def test_pipeline_is_read_from_the_design_notes(tmp_path):
    assert (loop_lib.D1, loop_lib.D2, loop_lib.F2) == (2, 3, 5)
    doc = tmp_path / "design.md"
    doc.write_text("| edge | stage | holds |\n|---|---|---|\n| CKR k+2 | D1 | x |\n| CKR k+4 | D2 | y |\n"
                   "| CKR k+6 | F2 | z |\n")
    assert loop_lib.pipeline(doc)["F2"] == 6
    doc.write_text("no table\n")
    with pytest.raises(BenchError, match="no pipeline table"):
        loop_lib.pipeline(doc)


def test_tank_that_follows_the_model_gives_zero(tmp_path, inp):
    phi, xs = logs.run(inp)
    s = agree(tmp_path, inp, logs.log_text(phi), z=logs.tank_crossings(xs))
    assert s["error_pct"] <= Q10
    assert s["tank_error_pct"] < 0.1                    # linear phase between the edges


def test_tank_that_runs_free_gives_the_known_figure(tmp_path, inp):
    # the loop's phi_E logged, the tank never answering: it misses the model's correction x_k
    phi, xs = logs.run(inp)
    _, free = logs.run(inp, loop=False)
    known = 100 * np.sqrt(np.mean([(xs[k] - free[k]) ** 2 for k in COMPARED])) / loop_lib.STEP_UI
    assert known > 5
    s = agree(tmp_path, inp, logs.log_text(phi), z=logs.tank_crossings(free))
    assert s["tank_error_pct"] == pytest.approx(known, abs=0.1)


def test_tank_that_answers_a_step_of_the_other_sign_is_caught(tmp_path, inp):
    # the row's figure is the tank's: a tank that moves as the loop would for the opposite step fails
    phi, _ = logs.run(inp)
    _, wrong = logs.run(inp, step_ui=-loop_lib.STEP_UI)
    s = agree(tmp_path, inp, logs.log_text(phi), z=logs.tank_crossings(wrong))
    assert s["tank_error_pct"] > 20


def test_garbled_line_fails(tmp_path, inp):
    with pytest.raises(BenchError, match="no numeric phe_q10"):
        agree(tmp_path, inp, logs.log_text(logs.respond(inp), bad_line=loop_lib.STEP_EDGE + 3))


def test_line_with_missing_fields_fails(tmp_path, inp):
    lines = logs.log_text(logs.respond(inp)).splitlines()
    lines[loop_lib.STEP_EDGE + 4] = " ".join(lines[loop_lib.STEP_EDGE + 4].split()[:9])
    with pytest.raises(BenchError, match=f"no CKR line for FREF edge {loop_lib.STEP_EDGE + 3}"):
        agree(tmp_path, inp, "\n".join(lines) + "\n")


def test_short_log_fails(tmp_path, inp):
    with pytest.raises(BenchError, match="no CKR line for FREF edge"):
        agree(tmp_path, inp, logs.log_text(logs.respond(inp), last_line=loop_lib.LAST_EDGE - 1))


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="loop_log.txt"):
        loop_lib.read_log(tmp_path / "loop_log.txt")


def test_loop_not_closed_fails(tmp_path, inp):
    with pytest.raises(BenchError, match="not closed at the step"):
        agree(tmp_path, inp, logs.log_text(logs.respond(inp), seq_state=3))


def test_loop_out_of_the_wide_gear_fails(tmp_path, inp):
    with pytest.raises(BenchError, match="left the wide gear"):
        agree(tmp_path, inp, logs.log_text(logs.respond(inp), gear=0))


def test_no_tank_fails(tmp_path, inp):
    with pytest.raises(BenchError, match="no start frequency"):
        agree(tmp_path, inp, logs.log_text(logs.respond(inp)), z=np.array([1e-9, 2e-9]))


def test_missing_input_fails_with_its_file():
    settle, lock = logs.inputs()
    del settle["dco"]["fit"]["cfi"]
    with pytest.raises(BenchError, match="cfi.*inputs.json"):
        loop_lib.step_inputs(settle, lock, CASES / "inputs.json")


def test_zero_input_fails():
    settle, lock = logs.inputs()
    settle["learned"]["scale_q12"] = 0
    with pytest.raises(BenchError, match="scale_q12 not positive"):
        loop_lib.step_inputs(settle, lock, CASES / "inputs.json")


def test_logic_without_gain_registers_fails(tmp_path):
    sv = tmp_path / "ilitrace_logic.sv"
    sv.write_text("module ilitrace_logic; endmodule\n")
    settle, lock = logs.inputs()
    with pytest.raises(BenchError, match="gain_m_k"):
        loop_lib.step_inputs(settle, lock, CASES / "inputs.json", logic=sv)


def test_model_that_cannot_be_built_fails(inp):
    with pytest.raises(BenchError, match="step_response .* fails"):
        loop_lib.model_step({**inp, "k_logic_hz": 0.0}, logs.K_C, logs.PHI_C, logs.F_OFF, 5.2)
    with pytest.raises(BenchError, match="no finite response"):
        loop_lib.model_step({**inp, "k_fine_hz": float("nan")}, logs.K_C, logs.PHI_C, logs.F_OFF, 5.2)
