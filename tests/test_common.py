import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import common  # noqa: E402


def test_cpu_minutes_counts_a_finished_child():
    before = common.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.6: pass"],
                   check=True)
    grown = (common.cpu_minutes() - before) * 60
    assert 0.5 < grown < 3.0


def test_main_prints_cost_after_the_figures(monkeypatch, capsys):
    monkeypatch.setattr(common, "env", lambda: {})
    common.main(lambda e: common.report({"x": 1.0}))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "x = 1"
    assert lines[1].startswith("cpu_minutes = ") and lines[2].startswith("wall_minutes = ")


def test_main_failure_prints_no_cost(monkeypatch, capsys):
    monkeypatch.setattr(common, "env", lambda: {})

    def broken(e):
        raise common.BenchError("no log")
    try:
        common.main(broken)
    except SystemExit as stop:
        assert stop.code == 1
    out = capsys.readouterr()
    assert "cpu_minutes" not in out.out and "error: no log" in out.err
