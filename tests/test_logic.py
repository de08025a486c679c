import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def bench_log(name):
    return (CASES / name).read_text()


# logs of real runs

def test_good_run_icarus():
    assert logic.read_log(bench_log("logic_bench_icarus.log"), logic.BENCH_CASES) == (4506, 0)


def test_good_run_verilator():
    assert logic.read_log(bench_log("logic_bench_verilator.log"), logic.BENCH_CASES) == (4506, 0)


def test_cleared_synchroniser_counted_exactly():
    text = bench_log("logic_bench_sync_cleared.log")
    assert logic.read_log(text, logic.BENCH_CASES) == (4506, 95)


def test_reset_test_with_cleared_synchroniser():
    text = bench_log("logic_reset_sync_cleared.log")
    assert logic.read_log(text, logic.RESET_CASES) == (118, 1)


# damaged logs

def test_missing_summary_fails():
    text = bench_log("logic_bench_icarus.log")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("summary:"))
    with pytest.raises(ValueError, match="0 summary lines"):
        logic.read_log(text, logic.BENCH_CASES)


def test_garbled_summary_fails():
    text = bench_log("logic_bench_icarus.log").replace("4506 checks, 0 failures", "4506 checks, x failures")
    with pytest.raises(ValueError, match="unreadable summary"):
        logic.read_log(text, logic.BENCH_CASES)


def test_garbled_case_fails():
    text = bench_log("logic_bench_sync_cleared.log").replace("24 checks, 18 failures", "24 checks, -18 failures")
    with pytest.raises(ValueError, match="unreadable case"):
        logic.read_log(text, logic.BENCH_CASES)


def test_cut_log_fails():
    text = bench_log("logic_bench_sync_cleared.log")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("case random:"))
    with pytest.raises(ValueError, match="random"):
        logic.read_log(text, logic.BENCH_CASES)


def test_summary_against_cases_fails():
    text = bench_log("logic_bench_sync_cleared.log").replace("4506 checks, 95 failures", "4506 checks, 0 failures")
    with pytest.raises(ValueError, match="failures do not add up"):
        logic.read_log(text, logic.BENCH_CASES)


def test_two_summaries_fail():
    text = bench_log("logic_bench_icarus.log") + bench_log("logic_bench_sync_cleared.log")
    with pytest.raises(ValueError):
        logic.read_log(text, logic.BENCH_CASES)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        logic.read_log("", logic.BENCH_CASES)


# a tool that can't run gives no figure

def test_missing_simulator_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic.main(["logic.py", str(tmp_path / "work")]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_no_folder_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py"]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_simulator_error_exits_nonzero(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (tools / "vvp").write_text(f"#!/bin/sh\ncat {CASES / 'logic_bench_icarus.log'}\nexit 1\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    assert logic.main(["logic.py", str(tmp_path / "work")]) != 0
    assert "failures =" not in capsys.readouterr().out
