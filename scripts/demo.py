#!/usr/bin/env python3
"""certa demo: the whole macro wakes, writes its 16-word pattern and reads it back at typical.

    python3 scripts/demo.py [--out build/demo]

Runs `signoff sim signoff/certa.toml pattern --corner typical` (the extracted array, every other block
on transistors, the controller as its routed standard cells), says how long it has been running once a minute,
then prints each word read beside the word written and ends with one verdict line.
"""
import argparse
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_benches import WORDS, pattern_word  # noqa: E402  (the pattern the bench writes)

MINUTES_EXPECTED = 15   # the pattern bench at typical: 14.1 CPU-minutes in the README's run-time table


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/demo")
    args = parser.parse_args()
    command = ["signoff", "sim", "signoff/certa.toml", "pattern", "--corner", "typical", "--out", args.out]
    print(f"demo: simulating the whole macro at typical (0.9 V, 27 C): wake from POR_N, write 16 words, read "
          f"them back; about {MINUTES_EXPECTED} minutes of one core", flush=True)
    print(f"demo: {' '.join(command)}", flush=True)
    start = time.time()
    with open(os.path.join("build", "demo.log"), "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(5)
            elapsed = time.time() - start
            if int(elapsed) // 60 != int(elapsed - 5) // 60:
                print(f"demo: still simulating, {int(elapsed) // 60} min so far", flush=True)
    print(f"demo: the simulation ended after {(time.time() - start) / 60:.1f} min (log: build/demo.log)", flush=True)

    run_log = os.path.join(args.out, "spec", "pattern", "typical", "run.log")
    if not os.path.exists(run_log):
        print(f"demo: FAIL: no simulation log at {run_log}; see build/demo.log")
        return 1
    text = open(run_log).read()
    reads = {int(address): int(round(float(value)))
             for address, value in re.findall(r"^read\d+_a(\d+) = (\S+)", text, re.M)}
    errors = re.search(r"^errors = (\S+)", text, re.M)
    print("\nword  written  read    wrong bits")
    wrong_total = 0
    for address in range(WORDS):
        written = pattern_word(address)
        if address not in reads:
            print(f"{address:4d}  0x{written:04X}   (none)")
            wrong_total += 16
            continue
        wrong = bin(written ^ reads[address]).count("1")
        wrong_total += wrong
        print(f"{address:4d}  0x{written:04X}   0x{reads[address]:04X}  {wrong}")
    if errors is None:
        print("demo: FAIL: the bench printed no error count; see " + run_log)
        return 1
    bench_errors = int(round(float(errors.group(1))))
    if wrong_total == 0 and bench_errors == 0 and len(reads) == WORDS:
        print("demo: PASS: all 16 words read back as written, 0 wrong bits (whole macro, extracted array, typical)")
        return 0
    print(f"demo: FAIL: {wrong_total} wrong bits in the words read, {bench_errors} counted by the bench at the Q pins")
    return 1


if __name__ == "__main__":
    sys.exit(main())
