#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "jr_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

BENCH_CASES = ["reset_strobe_high", "reset_load", "test_entry_load", "walk_to_255",
               "strobe_outside_test", "test_drop_mid_walk", "tsel_follows", "pass_through_idle_clock",
               "random"]
RESET_CASES = ["power_on_pass_through", "power_on_reset_test_mode", "reset_strobe_high",
               "reset_outside_test_mode", "vdd_loss"]

SUMMARY = re.compile(r"summary: (\d+) checks, (\d+) failures")
CASE = re.compile(r"case (\w+): (\d+) checks, (\d+) failures")


def read_log(text, cases):
    """Checks and failures of one bench run, from its case lines and summary line."""
    found = {}
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE.fullmatch(line)
            if not match:
                raise ValueError(f"unreadable case line: {line!r}")
            if match[1] in found:
                raise ValueError(f"case {match[1]} reported twice")
            found[match[1]] = (int(match[2]), int(match[3]))
        elif line.startswith("summary:"):
            match = SUMMARY.fullmatch(line)
            if not match:
                raise ValueError(f"unreadable summary line: {line!r}")
            summaries.append((int(match[1]), int(match[2])))

    if len(summaries) != 1:
        raise ValueError(f"{len(summaries)} summary lines, expected one")
    checks, failures = summaries[0]

    missing = [name for name in cases if name not in found]
    if missing:
        raise ValueError(f"cases not reported: {', '.join(missing)}")
    extra = [name for name in found if name not in cases]
    if extra:
        raise ValueError(f"unknown cases: {', '.join(extra)}")

    # the summary must agree with its cases, so a cut or mixed log is not read as a pass
    if sum(case[0] for case in found.values()) != checks:
        raise ValueError("case checks do not add up to the summary")
    if sum(case[1] for case in found.values()) != failures:
        raise ValueError("case failures do not add up to the summary")
    if checks == 0:
        raise ValueError("the bench made no checks")
    return checks, failures


def run(command, log):
    """Runs one tool, keeps its output in log, and raises if it fails."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise RuntimeError(f"{command[0]} not found")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def icarus(work, top, bench, cases):
    folder = work / f"icarus_{top}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(DESIGN), str(bench)],
        folder / "build.log")
    text = run(["vvp", "-n", str(image)], folder / "run.log")
    return read_log(text, cases)


def verilator(work, top, bench, cases):
    folder = work / f"verilator_{top}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # the design carries no timescale; the bench's delays are all nonzero
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--no-sched-zero-delay",
         "-j", "2", "--top-module", top, "--Mdir", str(folder / "obj"), str(DESIGN), str(bench)],
        folder / "build.log")
    text = run([str(folder / "obj" / f"V{top}")], folder / "run.log")
    return read_log(text, cases)


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: logic.py FOLDER (or run under signoff, which sets SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    bench = BENCHES / "jr_ctrl_tb.sv"
    reset_bench = BENCHES / "jr_ctrl_reset_tb.sv"
    parts = [
        ("icarus", lambda: icarus(work, "jr_ctrl_tb", bench, BENCH_CASES)),
        ("verilator", lambda: verilator(work, "jr_ctrl_tb", bench, BENCH_CASES)),
        ("reset", lambda: icarus(work, "jr_ctrl_reset_tb", reset_bench, RESET_CASES)),
    ]

    results = {}
    for name, part in parts:
        try:
            results[name] = part()
        except (RuntimeError, ValueError) as error:
            print(f"logic: {name}: {error}", file=sys.stderr)
            return 1

    for name, (checks, failures) in results.items():
        print(f"{name}_checks = {checks}")
        print(f"{name}_failures = {failures}")
    print(f"failures = {sum(failures for _, failures in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
