"""The dco bench's code table and the tuning plot's reader: a table written and read back, garbled ones."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
import plot_dco  # noqa: E402


def table(path, corner="slow", drop=None, fall_at=None):
    tops = [(co, 0, 0, 2) for co in range(16)]
    bots = [(co, 63, 128, 2) for co in range(16)]
    codes = [c for c in tops + bots if c != drop]
    freqs = [4.3e9 - 50e6 * co - (180e6 if mi else 0) for co, mi, fi, amp in codes]
    falls = [9.0 if co == fall_at else 0.5 for co, mi, fi, amp in codes]
    band = [(3, 0, 0, 2), (3, 32, 64, 2)]
    dco.write_codes(path, corner, [("coarse", codes, freqs, falls), ("band", band, [4.1e9, 4.0e9], [0, 0])])
    return path


def test_table_reads_back(tmp_path):
    corner, b = plot_dco.bands(table(tmp_path / "t.csv", fall_at=15))
    assert corner == "slow" and sorted(b) == list(range(16))
    lo, hi, falls = b[15]
    assert hi == pytest.approx(4.3e9 - 750e6, abs=0.1) and lo == pytest.approx(hi - 180e6, abs=0.1)
    assert falls and not b[14][2]


def test_a_missing_band_end_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_dco.bands(table(tmp_path / "t.csv", drop=(7, 63, 128, 2)))


def test_a_table_without_its_corner_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text("\n".join(ln for ln in path.read_text().splitlines() if not ln.startswith("# corner")))
    with pytest.raises(SystemExit):
        plot_dco.bands(path)


def test_a_garbled_row_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace("coarse,3,0,0,2,", "coarse,3,0,0,2,x"))
    with pytest.raises(SystemExit):
        plot_dco.bands(path)


def test_the_plot_is_written(tmp_path, monkeypatch):
    folders = []
    for corner in ("typ", "slow"):
        d = tmp_path / corner / "spec/dco" / corner / "dco"
        d.mkdir(parents=True)
        table(d / "dco_codes.csv", corner)
        folders.append(str(tmp_path / corner))
    monkeypatch.setattr(sys, "argv", ["plot_dco.py", str(tmp_path / "t.png"), *folders, "--run", "a test"])
    plot_dco.main()
    assert (tmp_path / "t.png").stat().st_size > 1000
