# ==============================================================================
# bench_time.py : core-minutes by bench of one signoff run folder
# ==============================================================================
"""Core-minutes by bench from the run folders that signoff leaves.

Each ngspice run is single-threaded and writes its deck (run.sp) before it
starts and its log (run.log) to the end, so the time between the two is
that run's time on one core. A run that shared its core with others reads
long by the load, which the caller states.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from a run's deck to the last write of its log."""
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise ValueError(f"{folder} has no run.sp and run.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{folder}: its log is older than its deck")
    return seconds


def bench_minutes(spec):
    """Core-minutes and run count of each bench under one spec folder."""
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for deck in sorted(Path(spec).glob("*/*/run.sp")):
        bench = deck.parent.parent.name
        minutes[bench] += run_seconds(deck.parent) / 60
        runs[bench] += 1
    if not runs:
        raise ValueError(f"no runs under {spec}")
    return dict(minutes), dict(runs)


def table(minutes, runs):
    width = max(len(name) for name in minutes)
    lines = [f"{'bench':<{width}}  runs  core-minutes"]
    for name in sorted(minutes, key=lambda key: -minutes[key]):
        lines.append(f"{name:<{width}}  {runs[name]:>4}  {minutes[name]:>12.1f}")
    lines.append(f"{'total':<{width}}  {sum(runs.values()):>4}  {sum(minutes.values()):>12.1f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs, e.g. build/signoff/wurx/spec")
    args = parser.parse_args(argv)
    try:
        for spec in args.spec:
            print(spec)
            print(table(*bench_minutes(spec)))
    except (OSError, ValueError) as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
