#!/usr/bin/env python3
"""Time by bench of a signoff run, from its run folders.

    tools/bench_times.py [build/signoff]

Every folder DIR/.../spec/BENCH/RUN is one run (a corner, or a corner and a mismatch sample); its time is the span of
its files' modification times, from the first file written to the last. Each ngspice run has one thread, so on a
machine running no more runs than it has cores this is the run's CPU time to within its start and its last write.
Prints one line a configuration and bench (`runs`, `minutes`), then the sum; exits 1 when no run folder is found.
"""
import os
import sys
from collections import defaultdict


def span(path):
    times = []
    for d, _, files in os.walk(path):
        times += [os.stat(os.path.join(d, f)).st_mtime for f in files]
    return (max(times) - min(times)) if times else 0.0


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    total = defaultdict(float)
    runs = defaultdict(int)
    for d, dirs, _ in os.walk(root):
        parts = os.path.relpath(d, root).split(os.sep)
        if len(parts) >= 3 and parts[-2] != "spec" and parts[-3] == "spec":
            where = "/".join(parts[:-3]) or "."
            key = (where, parts[-2])
            total[key] += span(d)
            runs[key] += 1
            dirs[:] = []
    if not total:
        print(f"bench_times: no run folder under {root}", file=sys.stderr)
        sys.exit(1)
    print(f"{'configuration':40s} {'bench':16s} {'runs':>5s} {'minutes':>8s}")
    for (where, bench), s in sorted(total.items(), key=lambda kv: -kv[1]):
        print(f"{where:40s} {bench:16s} {runs[(where, bench)]:5d} {s / 60:8.1f}")
    print(f"{'all':40s} {'':16s} {sum(runs.values()):5d} {sum(total.values()) / 60:8.1f}")


if __name__ == "__main__":
    main()
