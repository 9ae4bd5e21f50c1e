"""The retimer sweep's analysis (benches/retimer.py) on synthetic logs (tests/cases/retimer_logs.py):
chunk times and joining, known step errors, a backward step, and logs that must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import retimer  # noqa: E402
import retimer_logs  # noqa: E402
from common import BenchError  # noqa: E402

P_TRUE = retimer_logs.T_CKV / retimer_logs.STEP      # the CKV period in TDC steps
GAIN_Q10 = retimer_logs.GAIN_Q10


def write(tmp_path, per_chunk=None, mode="dual"):
    """Four chunk folders with this mode's logs; per_chunk[c] gives chunk_log's arguments."""
    per_chunk = per_chunk or {}
    works = []
    for c in range(retimer.CHUNKS):
        w = tmp_path / f"chunk{c}"
        w.mkdir(parents=True, exist_ok=True)
        (w / f"retimer_{mode}.log").write_text(retimer_logs.chunk_log(retimer, c, **per_chunk.get(c, {})))
        works.append(w)
    return works


def samples(works, mode="dual"):
    out = []
    for c, w in enumerate(works):
        rows, drain = retimer.read_log(w / f"retimer_{mode}.log")
        out.append(retimer.chunk_samples(rows, drain, c, w))
    return out


def test_chunks_cover_the_sweep():
    """Each chunk judges 17 FREF edges 16 ps apart in phase; chunk c's first is chunk c-1's last, and
    the four cover 64 steps, 1.024 ns: one CK4 period and a step."""
    phases = []
    t00 = retimer.chunk_times(0)["judged"][0]
    for c in range(retimer.CHUNKS):
        t = retimer.chunk_times(c)
        # FREF's phase against CKV (which starts alike in every chunk), from chunk 0's first judged
        # edge: 8 ns is 32 CKV periods
        ph = [((x - t00) % 8e-9) for x in t["judged"]]
        phases.append(np.round(np.array(ph) * 1e12, 3))
        assert len(t["judged"]) == retimer.PER_CHUNK + 1
        assert t["drain"] < t["tstop"] and t["drain"] - t["judged"][-1] > 6.6e-9
        assert t["set"] < t["tfref0"]
    for c in range(1, retimer.CHUNKS):
        assert phases[c][0] == phases[c - 1][-1]
    allp = np.unique(np.concatenate(phases))
    assert len(allp) == retimer.N_STEPS + 1
    assert allp[-1] - allp[0] == pytest.approx(1024.0)


def test_clean_sweep_joins_64_steps(tmp_path):
    works = write(tmp_path)
    r = retimer.sweep(samples(works), GAIN_Q10)
    # the sweep passes the case where a falling edge before its samplers' start leaves the next
    # edge's transition first, which the logic reads less one period (and so must the bench)
    assert r["wraps"] >= 2
    assert len(r["err_lsb"]) == retimer.N_STEPS
    assert r["backward"] == 0
    assert r["P"] == pytest.approx(P_TRUE, rel=0.03)
    assert r["err"] < 1.0
    assert r["logic_err"] < 1.0
    # steps.csv: the first edge and the 16 more of each chunk, the slide from 0 to 1024 ps
    assert len(r["table"]) == retimer.N_STEPS + 1
    assert [row[-1] for row in r["table"]] == pytest.approx([16.0 * j for j in range(retimer.N_STEPS + 1)])
    n = retimer.PER_CHUNK
    logic = [(np.zeros(n + 1), np.zeros(n), np.zeros(n))] * retimer.CHUNKS
    retimer.write_steps(tmp_path / "dual" / "steps.csv", r["table"], logic)
    lines = (tmp_path / "dual" / "steps.csv").read_text().splitlines()
    assert lines[0] == ("t_ns,path,n,k,code_ui,step_ui,error_lsb,chunk,slide_ps,"
                        "logic_phe_ui,logic_step_ui,logic_error_lsb")
    assert len(lines) == retimer.N_STEPS + 2
    with pytest.raises(BenchError, match="replayed"):
        retimer.write_steps(tmp_path / "x.csv", r["table"], logic[:3])


def test_code_error_of_known_size(tmp_path):
    """The TDC code of chunk 2's edge 7 read 5 stages late: the steps into and out of it are 5 LSB
    off (within one LSB of quantisation), and the code goes backward once (5 LSB back against the
    slide's 1.4)."""
    works = write(tmp_path, {2: {"bumps": {7: (0, 5)}}})
    r = retimer.sweep(samples(works), GAIN_Q10)
    j = 2 * retimer.PER_CHUNK + 7            # step into the edge (steps are numbered from 1)
    assert r["err_lsb"][j - 1] == pytest.approx(5, abs=1.0)
    assert r["err_lsb"][j] == pytest.approx(5, abs=1.0)
    others = np.delete(r["err_lsb"], [j - 1, j])
    assert np.max(others) < 1.0
    assert r["backward"] == 1


def test_count_error_is_a_backward_step(tmp_path):
    """n one count high at chunk 0's edge 16 (its last): one step a whole CKV period (P LSB) off,
    going the slide's way, and none lost at the boundary: chunk 1's first step is judged from its
    own first two edges, clean."""
    works = write(tmp_path, {0: {"bumps": {16: (1, 0)}}})
    r = retimer.sweep(samples(works), GAIN_Q10)
    assert r["err_lsb"][15] == pytest.approx(r["P"], abs=1.0)
    assert r["err_lsb"][16] < 1.0
    assert r["backward"] == 0
    works = write(tmp_path, {0: {"bumps": {16: (-1, 0)}}})
    r = retimer.sweep(samples(works), GAIN_Q10)
    assert r["backward"] == 1 and r["err_lsb"][15] == pytest.approx(r["P"], abs=1.0)


def test_garbled_or_missing_logs_fail(tmp_path):
    works = write(tmp_path)
    log = works[1] / "retimer_dual.log"
    good = log.read_text()
    # a line cut short
    lines = good.splitlines()
    lines[8] = " ".join(lines[8].split()[:12])
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="bad line"):
        samples(works)
    # a code that is not hexadecimal
    lines = good.splitlines()
    lines[8] = lines[8].rsplit(" ", 1)[0] + " 12g4"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="bad line"):
        samples(works)
    # the wrapper's error line
    log.write_text(good + "# error: a capture at 150000.0 ps, after the drain's guard\n")
    with pytest.raises(BenchError, match="after the drain"):
        samples(works)
    # a run that ended before the drain
    log.write_text(good.split("# drain")[0])
    with pytest.raises(BenchError, match="no drain"):
        samples(works)
    # no log at all
    log.unlink()
    with pytest.raises(BenchError, match="wrote no log"):
        samples(works)


def test_select_from_a_start_up_edge_fails(tmp_path):
    """The wrapper sets the select from the last CK4 rise before T_SET: a rise a CK4 period or more
    before it is a start-up edge (the divider not yet running), and the chunk fails."""
    works = write(tmp_path)
    t_set = retimer.chunk_times(0)["set"]
    assert retimer.start_edge(works[0] / "retimer_dual.log", 0) == pytest.approx(t_set - 0.2e-9)
    # the rise a period and 2 ps before T_SET: the bridge had not passed the next one yet (typ, chunk 2)
    lag = t_set - retimer.T4 - 2e-12
    works = write(tmp_path / "lag", {0: {"ck4_start": lag}})
    assert retimer.start_edge(works[0] / "retimer_dual.log", 0) == pytest.approx(lag)
    works = write(tmp_path / "late", {0: {"ck4_start": 0.7015e-9}})
    with pytest.raises(BenchError, match="not running"):
        retimer.start_edge(works[0] / "retimer_dual.log", 0)
    log = works[0] / "retimer_dual.log"
    log.write_text("\n".join(x for x in log.read_text().splitlines() if not x.startswith("# start")))
    with pytest.raises(BenchError, match="no start line"):
        retimer.start_edge(log, 0)


def test_lost_ckr_fails(tmp_path):
    """A CKR edge missing in the middle of a chunk moves every line before it by one edge."""
    works = write(tmp_path, {3: {"drop": 9}})
    with pytest.raises(BenchError, match="lost or added"):
        samples(works)


def test_too_few_chunks_fail(tmp_path):
    works = write(tmp_path)
    with pytest.raises(BenchError, match="judged edges a chunk"):
        retimer.sweep(samples(works)[:3], GAIN_Q10)


def test_logic_start_from_typical_runs():
    """The typical runs' figures give the logic's start values: the state's switch as the clock path
    refers it to CKV_T (the deck's CKV_T is the buffer's own), theta_ck4 with the buffer's CKV_D
    after CKV_T (2 ps here) added."""
    clk = {"in_to_ckvd_ps": 52.0, "in_to_ckvt_ps": 50.0, "state_d_ps": 129.6, "state_w_ps": 65.5,
           "ckvd_to_ck4_ps": 225.0}
    tdc = {"step_ps": 11.47, "offset_ps": -131.5, "offset_fall_ps": -131.5 + 97.2, "sa_offset_ps": 23.7,
           "sb_delay_ps": 111.7}
    p = retimer.logic_start(clk, tdc, 39.0)
    assert p == {"TDC_GAIN_Q10": 47, "TDC_RF_Q10": 398, "STATE_D_Q10": round((129.6 - 131.5 - 23.7) / 250 * 1024),
                 "STATE_W_Q10": 458, "THETA_CK4_Q12": round((2 + 225 + 39 - 131.5) * 4.096)}
    with pytest.raises(BenchError, match="outside"):
        retimer.logic_start(dict(clk, state_d_ps=900.0), tdc, 39.0)


def line_code(phase_ps, step_ps, rf_steps, nq=retimer.NQ, t_ckv=250.0):
    """A TDC code of the CKV/2 line: stage i samples at phase_ps + i x step_ps; CKV/2 is high from
    2k T_CKV to (2k + 1) T_CKV; a falling edge is read rf_steps later, so it shows rf_steps lower in
    the code (rise -> fall P - rf steps apart, as benches/retimer.py normalisation takes it)."""
    q = []
    for i in range(nq):
        x = phase_ps + i * step_ps
        k, r = divmod(x, 2 * t_ckv)
        q.append(1 if r < t_ckv - rf_steps * step_ps else 0)
    return q


def test_normalisation_on_a_short_line():
    """At fast the 46 stages hold 1.57 periods (8.29 ps steps): few codes hold two transitions, and
    the normalisation still finds P and rf from them (the CI run of 7035b87 had 8 and 24 pairs)."""
    step, rf = 8.29, 8.0
    chunks = [[{"q": line_code(17.0 + 16.0 * (17 * c + j), step, rf)} for j in range(17)] for c in range(4)]
    p, rf_found = retimer.normalisation(chunks, "test")
    assert p == pytest.approx(250.0 / step, abs=0.3)
    assert rf_found == pytest.approx(rf, abs=0.3)


def test_normalisation_with_too_few_pairs_fails():
    step = 8.29
    chunks = [[{"q": line_code(17.0 + 16.0 * j, step, 8.0)} for j in range(3)]]
    with pytest.raises(BenchError, match="too few neighbouring transitions"):
        retimer.normalisation(chunks, "test")


def test_fits_run_in_their_own_folders(tmp_path, monkeypatch):
    """The short runs are the bench's own: each is called with a folder under the bench's, the clock
    path and the aperture search take the tank's swing that the bench's own DCO run gave, and the
    start values are computed from what they return (no result taken from elsewhere)."""
    import clk_lib
    import tdc_lib
    called = {}
    clk = {"in_to_ckvd_ps": 52.0, "in_to_ckvt_ps": 50.0, "state_d_ps": 129.6, "state_w_ps": 65.5,
           "ckvd_to_ck4_ps": 225.0, "count_errors": 0}
    tdc = {"step_ps": 11.47, "offset_ps": -131.5, "offset_fall_ps": -34.3, "sa_offset_ps": 23.7,
           "sb_delay_ps": 111.7}

    def fake(kind, value, swing=False):
        def run(e, workdir, *v):
            assert len(v) == int(swing) and (not swing or v[0] == 0.351)
            called[kind] = Path(workdir)
            return value
        return run

    monkeypatch.setattr(retimer, "tank", fake("dco", (0.351, (8, 32, 64, 2), 3.957e9)))
    monkeypatch.setattr(clk_lib, "delays", fake("clk", clk, True))
    monkeypatch.setattr(tdc_lib, "step", fake("tdc", tdc))
    monkeypatch.setattr(retimer, "r_aperture", fake("aperture", (39.0e-12, 122e-12), True))
    start = retimer.fits({"corner": "typ", "coil_q": 11.0}, tmp_path / "fits")
    assert set(called) == {"dco", "clk", "tdc", "aperture"}
    assert all(w.parent == tmp_path / "fits" for w in called.values())
    assert len({str(w) for w in called.values()}) == 4
    assert start["p"] == retimer.logic_start(clk, tdc, 39.0) and start["ap"] == 39.0e-12
    assert start["d_rx"] == 122e-12 and start["vtank"] == 0.351
    assert start["rtank"] == pytest.approx(11 * 2 * np.pi * 4e9 * 1e-9 / 2)
    assert (tmp_path / "fits" / "logic_start.json").is_file()


def test_aperture_search_moves_to_the_flip(tmp_path, monkeypatch):
    """The search starts around AP_RATIO times the retimer's ck delay, less the receiver's delay (the
    pad is what it moves); one that ends at a side moves a span that way and searches again; one
    that never brackets the flip fails. The aperture is at FREF's port: the pad's plus that delay."""
    tc, ck_delay, d_rx = 5.56e-9, 128e-12, 122e-12
    t = np.arange(0, retimer.T_PAD_PROBE + 0.4e-9, 2e-12)
    ramp = lambda t0: np.clip((t - t0) / 170e-12 + 0.5, 0, 1) * 1.2   # noqa: E731
    w = np.column_stack([t, ramp(tc), ramp(tc + ck_delay), ramp(retimer.T_PAD_PROBE + d_rx)])
    decks = []

    def fake(flip):
        def ngspice(name, body, workdir, **kw):
            if name == "ck4_edges":
                Path(workdir).mkdir(parents=True, exist_ok=True)
                np.savetxt(Path(workdir) / "ck4.dat", w)
                return ""
            lo = float(body.split("let lo = ")[1].split()[0])
            hi = float(body.split("let hi = ")[1].split()[0])
            decks.append((lo, hi))
            res = (hi - lo) / 2 ** retimer.AP_ITER
            return f"r_aperture {min(max(flip, lo + res / 2), hi - res / 2):.6e}\n"
        return ngspice

    e = {"vdd": 1.2, "coil_q": 11.0}
    monkeypatch.setattr(retimer, "ngspice", fake(-60e-12))
    ap, d = retimer.r_aperture(e, tmp_path / "a", 0.35)
    assert d == pytest.approx(d_rx, abs=0.5e-12)
    assert ap == pytest.approx(-60e-12 + d, abs=1e-15) and len(decks) == 1
    assert decks[0][0] < retimer.AP_RATIO * ck_delay - d < decks[0][1]
    decks.clear()
    monkeypatch.setattr(retimer, "ngspice", fake(20e-12))
    assert retimer.r_aperture(e, tmp_path / "b", 0.35)[0] == pytest.approx(20e-12 + d, abs=1e-15)
    assert len(decks) == 2 and decks[1][0] > decks[0][0]
    monkeypatch.setattr(retimer, "ngspice", fake(900e-12))
    with pytest.raises(BenchError, match="did not bracket"):
        retimer.r_aperture(e, tmp_path / "c", 0.35)


# --- the logic's own figure: the captures through the RTL --------------------------------------------
def replayed(tmp_path, per_chunk=None):
    works = write(tmp_path, per_chunk)
    chunks = samples(works)
    return retimer.replay(works, "dual", chunks, retimer_logs.PARAMS), retimer.sweep(chunks, GAIN_Q10)


def test_replay_learns_the_line_and_judges_its_own_code(tmp_path):
    """The captures of a clean sweep through ilitrace_logic in Icarus: from start values that are off
    (gain 40, rf 300 in Q10), the logic learns the line's period and rise/fall offset itself, and its
    own phi_E steps by the slide within the code's quantisation, as the bench's fit does."""
    r, fit = replayed(tmp_path)
    regs = r["regs"]
    assert regs["p_q8"] / 256 == pytest.approx(P_TRUE, abs=0.05)
    assert regs["rf_q10"] == pytest.approx(retimer_logs.RF / P_TRUE * 1024, abs=2)
    assert regs["g_q16"] == pytest.approx(65536 / P_TRUE, rel=0.003)
    assert regs["learn_captures"] > retimer.N_STEPS        # the sweep's codes more than once
    assert len(r["err_lsb"]) == retimer.N_STEPS
    assert r["backward"] == 0 and r["err"] < 1.0
    assert fit["backward"] == 0 and fit["err"] < 1.0
    log = (tmp_path / "replay_dual" / "replay.log").read_text()
    assert "# learned after" in log and log.rstrip().endswith("# end")


def test_replay_catches_code_and_count_errors(tmp_path):
    """A code read 5 stages late moves the logic's step into and out of it by 5 LSB (within one of
    quantisation) and goes backward once; a counter capture one count high at an edge is a whole
    CK4 period (4 UI) off."""
    r, _ = replayed(tmp_path, {2: {"bumps": {7: (0, 5)}}})
    j = 2 * retimer.PER_CHUNK + 7
    assert r["err_lsb"][j - 1] == pytest.approx(5, abs=1.0)
    assert r["err_lsb"][j] == pytest.approx(5, abs=1.0)
    assert np.max(np.delete(r["err_lsb"], [j - 1, j])) < 1.0 and r["backward"] == 1
    r, _ = replayed(tmp_path / "c", {1: {"bumps": {5: (0, 0, 1)}}})
    j = retimer.PER_CHUNK + 5
    assert r["err_lsb"][j - 1] == pytest.approx(4 * P_TRUE, abs=1.0)
    assert r["err_lsb"][j] == pytest.approx(4 * P_TRUE, abs=1.0)
    assert r["backward"] == 1


def replay_text(n, moved=None):
    head = "# " + " ".join(retimer.REPLAY_FIELDS)
    lines = [head, "0 0 -1 0 0 0 0 0 0 0 2560 300 6553 -105 -105 -562 -562 698 -1350 0", "# learned after 140 captures"]
    for k in range(n + 3):
        tag = k - 2 if 0 <= k - 2 < n else -1
        th = 699 if moved == k else 698
        lines.append(f"{200 + k} 1 {tag} 3 {500 - 3 * k} 1 {4000 + 66 * k} {-4000 - 66 * k} 6 2 3004 398 5584 "
                     f"-105 -105 -562 -562 {th} -1350 0")
    return "\n".join(lines + ["# end"]) + "\n"


def test_replay_log_known_and_garbled():
    """A known replay log gives each judged capture its D1 row and the D2 row after it; an error
    line, a line that does not parse, no end marker, a capture missing or a learned register that
    moves while the judged captures pass fail."""
    out, regs = retimer.replay_samples(replay_text(5), 5, "test")
    assert [s["phe"] for s in out] == [-4000 - 66 * (k + 3) for k in range(5)]
    assert regs["learn_captures"] == 140 and regs["p_q8"] == 5584
    good = replay_text(5)
    with pytest.raises(BenchError, match="not learned"):
        retimer.replay_samples(good + "# error: g and rf not learned after 780 cycles\n", 5, "test")
    lines = good.splitlines()
    lines[5] = " ".join(lines[5].split()[:9])
    with pytest.raises(BenchError, match="bad line"):
        retimer.replay_samples("\n".join(lines), 5, "test")
    lines = good.splitlines()
    lines[5] = lines[5].replace(" 398 ", " 39x ")
    with pytest.raises(BenchError, match="bad line"):
        retimer.replay_samples("\n".join(lines), 5, "test")
    with pytest.raises(BenchError, match="no end"):
        retimer.replay_samples(good.replace("# end", ""), 5, "test")
    with pytest.raises(BenchError, match="not 0 .. 5"):
        retimer.replay_samples(good, 6, "test")
    with pytest.raises(BenchError, match="th_r moved"):
        retimer.replay_samples(replay_text(5, moved=4), 5, "test")


def test_logic_sweep_in_its_own_lsb():
    """The logic's figure in its own LSB (its learned g): an edge 1 LSB late (the steps into and out
    of it 1 LSB off), and a step going backward across the wrap of phi_E at -16 UI."""
    g_q16 = 3004
    lsb = g_q16 / 65536
    applied = -retimer.SLIDE / retimer.T_CKV
    phe = [-15.8 + applied * i for i in range(17)]
    phe[9] += lsb
    phe[16] = phe[15] + 0.01 + 32                       # backward, through the wrap
    chunk = [{"phe": round(x * 1024)} for x in phe]
    r = retimer.logic_sweep([chunk], {"g_q16": g_q16}, "test")
    assert r["err_lsb"][8] == pytest.approx(1, abs=0.05) and r["err_lsb"][9] == pytest.approx(1, abs=0.05)
    assert r["backward"] == 1
    assert r["err_lsb"][15] == pytest.approx((0.01 - applied) / lsb, abs=0.05)
    with pytest.raises(BenchError, match="TDC step"):
        retimer.logic_sweep([chunk], {"g_q16": 0}, "test")
