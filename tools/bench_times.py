#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py   Wall time of every bench run of a sign-off
# ----------------------------------------------------------------------------
"""Print the wall time of each bench run from its folder's file times.

Usage: bench_times.py build/signoff/NAME/report.json

A run's time is from its deck being written to its last log line. A
configuration without bench runs prints a line saying so.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_times(spec):
    times = defaultdict(dict)
    for deck in sorted(spec.glob("*/*/run.sp")) + sorted(spec.glob("*/*/header.spice")):
        folder = deck.parent
        logs = [path for path in folder.iterdir() if path.suffix == ".log"]
        if not logs:
            continue
        end = max(path.stat().st_mtime for path in logs)
        times[folder.parent.name][folder.name] = end - deck.stat().st_mtime
    return times


def main(report):
    spec = Path(report).parent / "spec"
    times = run_times(spec) if spec.is_dir() else {}
    if not times:
        print(f"bench times: no bench runs under {spec}")
        return 0
    # Every run is one ngspice thread, so its wall time is its CPU time as
    # long as the runs do not outnumber the cores.
    print("bench times (one thread a run, wall time of each run):")
    for bench, runs in sorted(times.items()):
        listed = ", ".join(f"{point} {seconds:.0f} s" for point, seconds in sorted(runs.items()))
        print(f"  {bench:<10} {sum(runs.values()):7.0f} s   {listed}")
    total = sum(sum(runs.values()) for runs in times.values())
    print(f"  {'sum':<10} {total:7.0f} s   ({total / 3600:.2f} core-hours)")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
