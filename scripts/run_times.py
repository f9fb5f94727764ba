#!/usr/bin/env python3
"""Prints the time each bench of a `signoff run` took, from its run folders: for a deck, the time from
its resolved deck (run.sp) to its log (run.log); for a command bench, from its command line
(command.log.cmd) to its log (command.log). Each run is one single-thread process (ngspice with
num_threads=1, or a command whose tools run one thread), so the time stands for its CPU time; with eight
runs going at once it reads a little high. Used for the README's run-time table.

    python3 scripts/run_times.py [build/signoff/certa]
"""
import collections
import glob
import os
import sys


def main():
    base = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/certa"
    runs = collections.defaultdict(list)
    for d in sorted(glob.glob(os.path.join(base, "spec", "*", "*"))):
        if not os.path.isdir(d):
            continue
        bench = os.path.basename(os.path.dirname(d))
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            s, e = os.path.join(d, start), os.path.join(d, end)
            if os.path.exists(s) and os.path.exists(e):
                runs[bench].append(os.path.getmtime(e) - os.path.getmtime(s))
    if not runs:
        sys.exit(f"run_times: no run folders under {base}/spec")
    print("| Bench | Runs | Minutes per run | Sum |")
    print("|---|---|---|---|")
    for bench in sorted(runs, key=lambda b: -sum(runs[b])):
        t = [x / 60 for x in runs[bench]]
        per = f"{min(t):.2f}" if len(t) == 1 else f"{min(t):.2f}-{max(t):.2f}"
        print(f"| {bench} | {len(t)} | {per} | {sum(t):.1f} |")
    print(f"| all | {sum(len(v) for v in runs.values())} | | {sum(map(sum, runs.values())) / 60:.1f} |")


if __name__ == "__main__":
    main()
