"""The samplers' aperture searches (tdc_lib.bracketed): a bisection from a narrow bracket around the
known flip, widened on the side where a bracket end does not hold, up to the case's limits.
run() stands for one deck's bisection against a sampler that flips at a given delay."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tdc_lib  # noqa: E402
from common import BenchError  # noqa: E402

LIMITS = (-100e-12, 200e-12)


def sampler(flip, runs):
    """run(lo, hi, halvings) as the deck does it: the edge is early (the bit reads it) before flip."""
    def run(lo, hi, halvings):
        runs.append((lo, hi, halvings))
        for _ in range(halvings):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if mid < flip else (lo, mid)
        return (lo + hi) / 2
    return run


def test_known_flip_in_one_deck():
    runs = []
    fl, res, decks = tdc_lib.bracketed(sampler(112.3e-12, runs), 110e-12, LIMITS, "test")
    assert decks == 1 and len(runs) == 1
    assert res <= tdc_lib.AP_RES * (1 + 1e-9)
    assert fl == pytest.approx(112.3e-12, abs=res)
    lo, hi, _ = runs[0]
    assert hi - lo <= 2 * tdc_lib.AP_HALF + 1e-18


@pytest.mark.parametrize("flip", [131e-12, 70e-12, 195e-12, -97e-12, 118.2e-12, 101.9e-12])
def test_flip_outside_first_bracket_found_by_widening(flip):
    runs = []
    fl, res, decks = tdc_lib.bracketed(sampler(flip, runs), 110e-12, LIMITS, "test")
    assert decks > 1
    assert res <= tdc_lib.AP_RES * (1 + 1e-9)
    assert fl == pytest.approx(flip, abs=res)
    # every later bracket overlaps the one before and lies within the limits
    for (lo0, hi0, _), (lo1, hi1, _) in zip(runs, runs[1:]):
        assert lo1 < hi0 and hi1 > lo0
        assert LIMITS[0] <= lo1 < hi1 <= LIMITS[1]


@pytest.mark.parametrize("flip", [250e-12, -150e-12, 199.9e-12])
def test_flip_past_the_limits_fails(flip):
    with pytest.raises(BenchError, match="did not bracket"):
        tdc_lib.bracketed(sampler(flip, []), 110e-12, LIMITS, "test")


def test_search_that_turns_back_fails():
    """A sampler read as late at one end and early at the other, whichever bracket: never a flip."""
    def run(lo, hi, halvings):
        return hi - 1e-13 if len(calls) % 2 == 0 else lo + 1e-13
    calls = []

    def counted(lo, hi, halvings):
        fl = run(lo, hi, halvings)
        calls.append(fl)
        return fl
    with pytest.raises(BenchError, match="did not bracket"):
        tdc_lib.bracketed(counted, 110e-12, LIMITS, "test")
    assert len(calls) == 2


def test_every_case_has_a_known_flip_and_limits():
    for corner in ("typ", "slow", "fast"):
        for case in tdc_lib.ap_cases():
            known = tdc_lib.AP_KNOWN[corner][case]
            lo, hi = tdc_lib.AP_LIMIT[case[0]]
            assert lo + tdc_lib.AP_HALF < known < hi - tdc_lib.AP_HALF


def test_decks_are_small():
    """Each search's deck holds its own sampler and what loads it, not the others; the front's
    deck has the five stages ahead of it (its mismatch draw), their sources still."""
    for case in tdc_lib.ap_cases():
        deck = tdc_lib.aperture_deck(1.2, case, 100e-12, 116e-12, 5)
        stages = deck.count("tdc_stage_")
        if case[0] in ("sa", "sb"):
            assert stages == 5 and deck.count("tdc_front") == 1
            assert deck.index("x4 VDD") < deck.index("xfront") and "vf fa 0 1.2\n" in deck
        else:
            assert stages == case[0] + 2 and "tdc_front" not in deck
        assert "let hi = 1.160000e-10" in deck and "while it < 5" in deck


def fake_ngspice(flips, decks):
    """ngspice for search(): reads the deck's bracket and halvings and bisects against flips[case]."""
    import re

    def run(name, body, workdir, **kw):
        decks.append(name)
        lo = float(re.search(r"let lo = (\S+)", body).group(1))
        hi = float(re.search(r"let hi = (\S+)", body).group(1))
        n = int(re.search(r"while it < (\d+)", body).group(1))
        flip = flips[name]
        if flip is None:
            return "no result\n"
        return f"flip {sampler(flip, [])(lo, hi, n):.6e}\n"
    return run


def test_search_reads_each_deck(monkeypatch, tmp_path, capsys):
    known = tdc_lib.AP_KNOWN["slow"]
    flips = {"tdc_ap_3_0": known[(3, 0)] + 1.2e-12, "tdc_ap_sb_1": known[("sb", 1)] + 40e-12,
             "tdc_ap_2_1": None}
    decks = []
    monkeypatch.setattr(tdc_lib, "ngspice", fake_ngspice(flips, decks))
    env = {"corner": "slow", "vdd": 1.14}
    assert tdc_lib.search(env, tmp_path, (3, 0)) == pytest.approx(flips["tdc_ap_3_0"], abs=0.5e-12)
    assert decks == ["tdc_ap_3_0"] and "widened" not in capsys.readouterr().err
    assert tdc_lib.search(env, tmp_path, ("sb", 1)) == pytest.approx(flips["tdc_ap_sb_1"], abs=0.5e-12)
    assert decks.count("tdc_ap_sb_1") > 1 and "sb (rising g_1) widened" in capsys.readouterr().err
    with pytest.raises(BenchError, match="stage 2 \\(rising data\\) printed no result"):
        tdc_lib.search(env, tmp_path, (2, 1))


def test_instances_in_the_single_decks_order():
    """Under mismatch a deck draws its devices in the order of its lines: every deck's instances are
    the first ones of the single aperture deck before (line inverters, stages 0-4, the front), in that
    order, so that each sampler keeps its draw. The state decks' FREF receiver (xfref) comes after
    the front."""
    single = ["xif0", "xif1", "xic0", "xic1"] + [f"x{i}" for i in range(5)] + ["xfront"]
    for case in tdc_lib.ap_cases():
        deck = tdc_lib.aperture_deck(1.2, case, 100e-12, 116e-12, 5)
        names = [line.split()[0] for line in deck.splitlines() if line[:1] == "x"]
        if case[0] in ("sa", "sb"):
            assert names[-1] == "xfref"
            names = names[:-1]
        assert names == single[:len(names)]
        assert names[-1] == ("xfront" if case[0] in ("sa", "sb") else f"x{case[0] + 1}")


def test_fref_through_the_receiver():
    """The line deck and the state decks take FREF from the pad through 50 ohm into fref_buf, whose
    Y (node fref) is what the TDC's port gets, with the wire on it; the stage decks have no FREF pin."""
    decks = [tdc_lib.line_deck(1.2, "typ")] + [tdc_lib.aperture_deck(1.2, (n, 1), 100e-12, 116e-12, 5)
                                               for n in ("sa", "sb")]
    for deck in decks:
        assert "rfref frs fref_a 50" in deck and "xfref VDDF 0 fref_a fref fref_buf" in deck
        assert "cw_f fref 0 30f" in deck and deck.count(" frs ") == 2
        assert not any(w.startswith("r") and " fref " in w + " " for w in deck.splitlines())
        assert "xtdc VDD 0 fref " in deck or "xfront VDD 0 fref " in deck
    for st in (2, 3):
        assert "fref_buf" not in tdc_lib.aperture_deck(1.2, (st, 1), 0.0, 16e-12, 5)
