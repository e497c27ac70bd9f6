#!/usr/bin/env python3
"""Bench run times of a signoff run

Usage: bench_minutes.py RUN_FOLDER

Prints the minutes of every bench run under RUN_FOLDER/spec, from the time its command line was written to the time its
log was last written. Each run is one ngspice thread, so on an unloaded core this is its CPU time.
"""

import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_minutes.py RUN_FOLDER")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_minutes: {spec} is not a folder")
    rows = {}
    commands = [*spec.glob("*/*/run.log.cmd"), *spec.glob("*/*/command.log.cmd")]
    for command in sorted(commands):
        log = command.with_suffix("")
        if not log.exists():
            sys.exit(f"bench_minutes: {log} is missing")
        bench, point = command.parent.parent.name, command.parent.name
        minutes = (log.stat().st_mtime - command.stat().st_mtime) / 60
        rows.setdefault(bench, []).append((point, minutes))
    if not rows:
        sys.exit(f"bench_minutes: no bench runs under {spec}")
    print("| Bench | Runs | Longest run (min) | All runs (min) |")
    print("|---|---|---|---|")
    for bench, runs in sorted(rows.items(), key=lambda item: -max(minutes for _, minutes in item[1])):
        longest = max(runs, key=lambda run: run[1])
        print(f"| {bench} | {len(runs)} | {longest[1]:.1f} ({longest[0]}) | {sum(minutes for _, minutes in runs):.1f} |")


if __name__ == "__main__":
    main()
