#!/usr/bin/env python3
"""CPU time of the CI run by bench, from the processes under this machine's /proc.

Sampled every half second until SIGTERM; each process is charged to the bench whose run
folder (build/signoff/CONFIG/.../spec/BENCH/POINT) appears in its command line or working
directory, or else to its command name. A process that ends between two samples loses at
most its last half second, which is counted and printed."""

import argparse
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
RUN_FOLDER = re.compile(r"build/signoff/([^/\s]+)/(?:.*/)?spec/([^/\s]+)/")


def cpu_and_start(pid):
    """User plus system time of one process and its start tick, or None once it has gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, ProcessLookupError, IndexError):
        return None
    return (int(fields[11]) + int(fields[12])) / TICKS, int(fields[19])


def describe(pid):
    try:
        command = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        folder = os.readlink(f"/proc/{pid}/cwd")
        name = Path(f"/proc/{pid}/comm").read_text().strip()
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    run = next((item[12:].decode(errors="replace") for item in environment if item.startswith(b"SIGNOFF_DIR=")), "")
    return command, folder, run, name


def charge(command, folder, run, name):
    """The bench a process works for: CONFIG BENCH from its run folder, else its name."""
    for text in (command, folder, run):
        match = RUN_FOLDER.search(text + "/")
        if match:
            fault = " fault" if "fault" in text else ""
            return f"{match[1]} {match[2]}{fault}"
    return f"other {name}"


def descendants(root):
    children = defaultdict(list)
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                parent = int(entry.joinpath("stat").read_text().rsplit(")", 1)[1].split()[1])
            except (FileNotFoundError, ProcessLookupError, IndexError):
                continue
            children[parent].append(int(entry.name))
    found, stack = [], [root]
    while stack:
        pid = stack.pop()
        for child in children.get(pid, []):
            found.append(child)
            stack.append(child)
    return found


def report(seen, out):
    totals = defaultdict(float)
    runs = defaultdict(int)
    for key, seconds in seen.values():
        totals[key] += seconds
        runs[key] += 1
    lines = [f"{'bench':<40} {'runs':>5} {'cpu min':>8}"]
    for key in sorted(totals, key=totals.get, reverse=True):
        if totals[key] >= 1:
            lines.append(f"{key:<40} {runs[key]:>5} {totals[key] / 60:>8.1f}")
    lines.append(f"{'sampled in all':<40} {len(seen):>5} {sum(totals.values()) / 60:>8.1f}")
    text = "\n".join(lines) + "\n"
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=int, required=True, help="process whose descendants are charged")
    parser.add_argument("--out", required=True)
    parser.add_argument("--interval", type=float, default=0.5)
    args = parser.parse_args(argv)

    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    while not stop:
        for pid in descendants(args.root):
            if pid == os.getpid():
                continue
            sample = cpu_and_start(pid)
            if sample is None:
                continue
            seconds, started = sample
            key = (pid, started)
            if key not in seen or seen[key][0].startswith("other "):
                facts = describe(pid)
                if facts is None:
                    continue
                seen[key] = [charge(*facts), seconds]
            else:
                seen[key][1] = seconds
        time.sleep(args.interval)
    sys.stdout.write(report(seen, args.out))


if __name__ == "__main__":
    main()
