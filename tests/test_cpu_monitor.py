import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cpu_monitor  # noqa: E402


def test_ngspice_run_charged_to_its_bench():
    command = "ngspice -b /tmp/clone/build/signoff/jewref/spec/settle/slow_hot/run.sp"
    assert cpu_monitor.charge(command, "/tmp/clone", "", "ngspice") == "jewref settle"


def test_command_bench_charged_by_its_run_folder():
    run = "/tmp/clone/build/signoff/jewref/spec/model/typical"
    assert cpu_monitor.charge("python3 benches/model.py", "/tmp/clone", run, "python3") == "jewref model"


def test_fault_run_marked():
    folder = "/tmp/clone/build/signoff/jewref/faults/gp_bias_mirror/spec/settle/typical"
    assert cpu_monitor.charge("ngspice -b run.sp", folder, "", "ngspice") == "jewref settle fault"


def test_unknown_process_charged_by_name():
    assert cpu_monitor.charge("klayout -b -r lvs.py", "/tmp/clone", "", "klayout") == "other klayout"


def test_report_adds_up(tmp_path):
    seen = {(1, 0): ["jewref settle", 120.0], (2, 0): ["jewref settle", 60.0], (3, 0): ["other make", 30.0]}
    text = cpu_monitor.report(seen, tmp_path / "cpu.txt")
    assert "jewref settle" in text and "3.0" in text
    assert text.splitlines()[-1].split()[-1] == "3.5"
