import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_known_case():
    checks, failures, figures, failed = logic.parse("power_up", text("logic_good.txt"))
    assert (checks, failures) == (4, 1)
    assert figures == {"lock_time_us": 18.473, "count_errors_locked": 3.0, "count_errors_unlocked": 31.0}
    assert failed == ["no_count_error_locked: 3 of 1025 samples in lock off by a count or more"]


def test_line_of_another_case_fails():
    with pytest.raises(BenchError, match="not power_down"):
        logic.parse("power_down", text("logic_good.txt"))


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="not a line of the bench"):
        logic.parse("power_up", text("logic_garbled.txt"))


def test_unknown_figure_fails():
    with pytest.raises(BenchError, match="not a line of the bench"):
        logic.parse("power_up", text("logic_x_figure.txt"))


def test_missing_end_fails():
    with pytest.raises(BenchError, match="no end line"):
        logic.parse("power_up", text("logic_no_end.txt"))


def test_end_that_miscounts_fails():
    with pytest.raises(BenchError, match="counts 2 checks and 0 failures"):
        logic.parse("power_up", text("logic_miscount.txt"))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic.parse("power_up", "")


def test_line_after_end_fails():
    with pytest.raises(BenchError, match="after the end line"):
        logic.parse("power_up", text("logic_good.txt") + "check power_up late pass\n")


def test_model_file_gives_every_corner():
    svh = logic.model_svh(ROOT / "benches" / "logic" / "model.toml")
    for corner in logic.CORNERS:
        assert f'(corner == "{corner}")' in svh
    assert svh.count("u_loop.tdc_step_ps = ") == 3
    assert "u_loop.tdc_step_ps = 11.4709;" in svh and "u_loop.tdc_step_ps = 16.0871;" in svh
    assert "u_loop.cmi_f[5] = " in svh and "u_ret.ret_window_ps = " in svh


def test_short_model_file_fails():
    with pytest.raises(BenchError, match="lacks"):
        logic.model_svh(CASES / "logic_model_short.toml")


def test_model_value_not_finite_fails(tmp_path):
    good = (ROOT / "benches" / "logic" / "model.toml").read_text()
    bad = tmp_path / "model.toml"
    bad.write_text(good.replace("tdc_step_ps = 11.4709", "tdc_step_ps = nan", 1))
    with pytest.raises(BenchError, match="tdc_step_ps is not a finite number"):
        logic.model_svh(bad)
    bad.write_text(good.replace("cco_f = [3.6908845485e-14, ", "cco_f = [", 1))
    with pytest.raises(BenchError, match="list of 4"):
        logic.model_svh(bad)


def test_ports_and_their_flags():
    ports = logic.logic_ports([CASES / "logic_ports.sv"])
    assert ports == logic.BASE_PORTS | logic.SPI_PORTS | {"cal_fail"}
    assert logic.defines(ports) == ["-DLB_SPI", "-DLB_CAL_FAIL"]
    assert logic.defines(logic.BASE_PORTS) == []
    with pytest.raises(BenchError, match="does not drive"):
        logic.defines(ports | {"amp_det"})
    with pytest.raises(BenchError, match="part of the SPI port"):
        logic.defines(logic.BASE_PORTS | {"spi_csn"})
    with pytest.raises(BenchError, match="lacks the contract's ports"):
        logic.defines(ports - {"lock"})


def test_totals_over_cases(monkeypatch, capsys, tmp_path):
    """The totals add every case, whichever order the cases run in, and a case's figures keep its
    name."""
    runs = {"power_up": (4, 1, {"lock_time_us": 18.473}, ["a: x"]),
            "fref_stop": (12, 2, {"count_errors_locked": 0.0}, ["b: y", "c: z"])}
    monkeypatch.setattr(logic, "compile_bench", lambda run, model, rtl: ["-DLB_SPI", "-DLB_CAL_FAIL"])
    monkeypatch.setattr(logic, "run_case", lambda run, case: runs[case])
    for order in ("power_up,fref_stop", "fref_stop,power_up"):
        assert logic.main(["--cases", order, "--out", str(tmp_path)]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert out["failures"] == "3" and out["checks"] == "16"
        assert out["power_up_failures"] == "1" and out["fref_stop_checks"] == "12"
        assert out["lock_time_us"] == "18.473" and out["fref_stop_count_errors_locked"] == "0"


def test_bench_error_exits_non_zero(monkeypatch, capsys, tmp_path):
    def broken(run, case):
        raise BenchError(f"vvp exited with 1 in case {case}; see {run}/{case}.log")
    monkeypatch.setattr(logic, "compile_bench", lambda run, model, rtl: [])
    monkeypatch.setattr(logic, "run_case", broken)
    assert logic.main(["--cases", "power_up", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "power_up.log" in captured.err


def test_every_case_is_one_of_the_bench():
    """Each case that benches/logic.py runs is dispatched by tb_logic.sv (the corners by name)."""
    tb = (ROOT / "benches" / "logic" / "tb_logic.sv").read_text()
    for case in logic.CASES:
        assert re.search(rf'if\s+\(case_name == "{case}"\)', tb), case
