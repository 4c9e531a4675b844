"""Run time of every bench of a signoff run, summed over its corners and samples.

Each run of a deck is one ngspice process with one thread, so its run time,
from the writing of its deck to its last file, is close to its processor
time when the machine has a core for every run.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(run):
    files = [path for path in run.rglob("*") if path.is_file()]
    deck = [path for path in files if path.name in ("run.sp", "command.log.cmd", "run.log.cmd")]
    if not deck:
        return None
    start = min(path.stat().st_mtime for path in deck)
    return max(path.stat().st_mtime for path in files) - start


def main(folders):
    totals, counts = defaultdict(float), defaultdict(int)
    for folder in folders:
        spec = Path(folder, "spec")
        if not spec.is_dir():
            sys.exit(f"run_times: {spec} is missing")
        for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            seconds = run_seconds(run)
            if seconds is None:
                sys.exit(f"run_times: {run} holds no deck or command")
            totals[run.parent.name] += seconds
            counts[run.parent.name] += 1
    if not totals:
        sys.exit("run_times: no runs found")
    print(".. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - Runs\n     - Run time (s)")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"   * - {bench}\n     - {counts[bench]}\n     - {totals[bench]:.0f}")
    print(f"   * - all\n     - {sum(counts.values())}\n     - {sum(totals.values()):.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
