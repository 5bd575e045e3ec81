"""Prints the time of each bench of a sign-off run from its run folders. Each ngspice log is created when
its run starts and last written when it ends, and every run has one ngspice thread, so a log's span bounds
that run's CPU time from above while no more runs than cores are active. A command bench's trials run in
worker processes through the shared library and record their own CPU seconds in trials.csv, which are
taken in place of the spans of its trial and command logs."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

# logs that span other runs or workers rather than one ngspice run
OUTER = ("command.log", "trials.log", "post.log")


def stamps(path):
    text = subprocess.run(["stat", "-c", "%W %Y", str(path)], capture_output=True, text=True, check=True).stdout
    born, modified = (int(value) for value in text.split())
    if born == 0:
        raise OSError(f"{path}: the file system gives no creation time")
    return born, modified


def log_span(log):
    """A log that ngspice writes as it runs spans its run; one written whole at the end starts at its deck."""
    born, modified = stamps(log)
    deck = log.with_suffix(".sp")
    if born == modified and deck.is_file():
        born = stamps(deck)[0]
    return modified - born


def bench_seconds(bench):
    seconds, runs = 0.0, 0
    for log in sorted(bench.rglob("*.log")):
        if log.name not in OUTER:
            seconds += log_span(log)
            runs += 1
    for trials in sorted(bench.rglob("trials.csv")):
        with open(trials, newline="") as handle:
            for record in csv.DictReader(handle):
                seconds += float(record["cpu_s"])
                runs += 1
    return seconds, runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the run's spec results, for example build/signoff/lysen_trip/spec")
    args = parser.parse_args()
    benches = sorted(path for path in Path(args.run).iterdir() if path.is_dir())
    if not benches:
        print(f"{args.run}: no bench folders", file=sys.stderr)
        return 1
    total = 0.0
    for bench in benches:
        seconds, runs = bench_seconds(bench)
        if runs == 0:
            print(f"{bench}: no run logs", file=sys.stderr)
            return 1
        total += seconds
        print(f"{bench.name}: {runs} runs and trials, {seconds / 60:.1f} minutes")
    print(f"all benches: {total / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
