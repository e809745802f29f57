#!/usr/bin/env python3
# ==============================================================================
# bench_cost.py  run count and time of each bench of a sign-off run
# ==============================================================================

"""Sums the wall time of every run folder of a signoff run, by bench.

A run's time is that from its command file to the newest file in its folder.
With one simulation a core this is close to the run's CPU time. The factor
turns it into reference-machine seconds, as the speed probe prints it.
"""

import argparse
import collections
import pathlib
import sys


def run_seconds(folder):
    start_files = [path for path in folder.iterdir() if path.name.endswith(".cmd")]
    if not start_files:
        return None
    start = min(path.stat().st_mtime for path in start_files)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return max(0.0, end - start)


def main():
    parser = argparse.ArgumentParser(description="Run count and summed run time of each bench of a signoff run.")
    parser.add_argument("run", type=pathlib.Path, help="output folder of signoff run, such as build/signoff/pawl")
    parser.add_argument("--factor", type=float, default=1.0, help="speed probe factor to the reference machine")
    arguments = parser.parse_args()

    # Each planted fault reruns its benches in a copy under faults/NAME/run/spec.
    groups = [("spec", arguments.run / "spec")]
    faults = arguments.run / "faults"
    if faults.is_dir():
        groups += [(f"fault {fault.name}", fault / "run" / "spec") for fault in sorted(faults.iterdir())]
    groups = [(label, folder) for label, folder in groups if folder.is_dir()]
    if not groups:
        sys.exit(f"error: {arguments.run} has no spec or faults folder; run signoff run first")

    totals = collections.OrderedDict()
    for label, group in groups:
        for bench in sorted(path for path in group.iterdir() if path.is_dir()):
            runs = [folder for folder in bench.iterdir() if folder.is_dir()]
            times = [seconds for seconds in map(run_seconds, runs) if seconds is not None]
            if not times:
                continue
            key = f"{label}/{bench.name}"
            totals[key] = (len(times), sum(times) * arguments.factor)

    if not totals:
        sys.exit(f"error: no run folder with a command file under {arguments.run}")
    width = max(len(key) for key in totals)
    print(f"{'bench':<{width}}  {'runs':>5}  {'s a run':>8}  {'s in all':>9}")
    for key, (count, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{key:<{width}}  {count:>5}  {seconds / count:>8.0f}  {seconds:>9.0f}")
    print(f"{'total':<{width}}  {sum(c for c, _ in totals.values()):>5}  {'':>8}  "
          f"{sum(s for _, s in totals.values()):>9.0f}")


if __name__ == "__main__":
    main()
