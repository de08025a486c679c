#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst."""

import argparse
import pathlib
import re
import subprocess
import sys

CONFIG = "benches/crossings.toml"
BENCHES = ["vti_loop", "dac", "loop", "settle", "mux", "sequencing"]
CROSSINGS = [
    ("slow_hot", "ss, 85 C, VDD 1.08 V, VDDH 3.0 V, wcs passives"),
    ("ff_cold", "ff, 0 C, VDD 1.32 V, VDDH 3.6 V, bcs passives"),
    ("ff_hot_low", "ff, 85 C, VDD 1.08 V, VDDH 3.0 V, bcs passives"),
    ("ss_cold_split", "ss, 0 C, VDD 1.08 V, VDDH 3.6 V, wcs passives"),
    ("ss_bcs", "ss MOS, bcs passives, 85 C, VDD 1.08 V, VDDH 3.0 V"),
    ("ff_wcs", "ff MOS, wcs passives, 0 C, VDD 1.32 V, VDDH 3.6 V"),
]


def read_table(path):
    """Rows of a signoff table.md as dictionaries keyed by its header."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table")
    header = cells_of(lines[0])
    rows = []
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise ValueError(f"{path}: garbled row {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def cells_of(line):
    """The cells of one table line; a pipe escaped as \\| belongs to its cell."""
    inner = line.strip()[1:-1] if line.strip().endswith("|") else line.strip()[1:]
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def status_word(status):
    return "met" if status.startswith("met") else status


def render(results, benches, commit="an unnamed commit"):
    """The rst page: one table of every row against every crossing."""
    names = [name for name, _ in CROSSINGS]
    rows = {}
    for name in names:
        for row in results[name]:
            rows.setdefault(row["Row"], {"Limit": row["Limit"], "Unit": row["Unit"]})[name] = row
    out = ["Crossings", "=========", ""]
    out.append("Each block's shortest bench was run once, on the extracted core and with no mismatch samples, at")
    out.append("the crossings of the specification's supply, temperature and process ranges. The table")
    out.append(f"was written by benches/crossings.py on {commit} from the runs of")
    out.append("")
    out.append(f"   ``signoff sim {CONFIG} {' '.join(benches)} --corner NAME --samples 0``")
    out.append("")
    out.append("for each crossing below (``make crossings``). The corners are defined in benches/crossings.toml.")
    out.append("")
    out.append(".. list-table:: Crossings")
    out.append("   :header-rows: 1")
    out.append("")
    out.append("   * - Name")
    out.append("     - Process, temperature, supplies")
    for name, text in CROSSINGS:
        out.append(f"   * - {name}")
        out.append(f"     - {text}")
    out.append("")
    out.append(".. list-table:: Rows at each crossing")
    out.append("   :header-rows: 1")
    out.append("")
    out.append("   * - Row")
    out.append("     - Limit")
    for name in names:
        out.append(f"     - {name}")
    for row, cells in rows.items():
        out.append(f"   * - {row}")
        out.append(f"     - {cells['Limit']} {cells['Unit']}")
        for name in names:
            cell = cells.get(name)
            out.append(f"     - {cell['Worst']} ({status_word(cell['Status'])})" if cell else "     - not run")
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=1, help="cores for each crossing's run")
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    # every crossing runs at once, each on its own folder and its given number of cores
    runs = {}
    for name, _ in CROSSINGS:
        folder = pathlib.Path(args.out) / name
        folder.parent.mkdir(parents=True, exist_ok=True)
        command = [args.signoff, "sim", CONFIG, *benches, "--corner", name, "--samples", "0", "-j", str(args.jobs), "--out", str(folder)]
        log = open(pathlib.Path(args.out) / f"{name}.log", "w")
        runs[name] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True), log, folder)
    results = {}
    for name, (run, log, folder) in runs.items():
        returncode = run.wait()
        log.close()
        table = folder / "spec" / "table.md"
        if returncode and not table.exists():
            sys.stderr.write((pathlib.Path(args.out) / f"{name}.log").read_text())
            raise SystemExit(f"crossing {name}: signoff sim failed with exit {returncode} and wrote no table")
        # a missed or unmeasured row also exits non-zero; it is kept in the table as it reads
        results[name] = read_table(table)
    sys.stdout.write(render(results, benches, commit()))


def commit():
    """The commit that was run, and whether the tree held changes beyond it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], stdout=subprocess.PIPE, text=True, check=True).stdout.strip()
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


if __name__ == "__main__":
    main()
