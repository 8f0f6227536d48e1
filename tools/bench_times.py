#!/usr/bin/env python3
"""Prints the README's table of bench times from a sign-off run's folder: for each bench, how
many runs it made and the shortest and longest, each run's time taken from its folder as the
last write of its log (run.log, post.log or command.log) less the write of its netlist
(cells.spice), which signoff writes as the run starts. Runs share the machine with the rest of
the sign-off run, so a time is wall time under that load, not a bench's time alone.
Usage: python3 tools/bench_times.py build/signoff/dac8/spec
"""
import sys
from pathlib import Path

LOGS = ("run.log", "post.log", "command.log")


def run_seconds(folder):
    start = folder / "cells.spice"
    logs = [folder / name for name in LOGS if (folder / name).exists()]
    if not start.exists() or not logs:
        return None
    return max(log.stat().st_mtime for log in logs) - start.stat().st_mtime


def main(spec):
    spec = Path(spec)
    if not spec.is_dir():
        sys.exit(f"no sign-off run folder at {spec}")
    print("| Bench | Runs | Shortest run | Longest run |")
    print("|---|---|---|---|")
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        times = [t for t in (run_seconds(f) for f in sorted(bench.rglob("*")) if f.is_dir()) if t is not None]
        if not times:
            print(f"| {bench.name} | 0 | - | - |")
            continue
        print(f"| {bench.name} | {len(times)} | {min(times) / 60:.1f} min | {max(times) / 60:.1f} min |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dac8/spec")
