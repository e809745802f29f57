#!/usr/bin/env python3
# ==============================================================================
# netlist_comparison.py  figures of two core netlists side by side
# ==============================================================================

"""Compares the figures of two signoff sim runs that differ in the core netlist.

Corner runs are compared run by run. Mismatch samples are compared by mean
and sigma, since two netlists draw different dies: a mean difference is
judged against twice its standard error, and a sigma ratio against twice the
standard error of a sigma over that many samples.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


def figures(folder):
    logs = [folder / name for name in ("post.log", "command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        return None
    log = logs[0]
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def runs(root):
    spec = root / "spec"
    if not spec.is_dir():
        sys.exit(f"error: {root} has no spec folder; give the --out folder of signoff sim")
    return {f"{bench.name}/{run.name}": run for bench in sorted(spec.iterdir()) if bench.is_dir()
            for run in sorted(bench.iterdir()) if run.is_dir()}


def main():
    parser = argparse.ArgumentParser(description="Figures of two core netlists side by side.")
    parser.add_argument("reference", type=pathlib.Path, help="run on Magic's netlist")
    parser.add_argument("candidate", type=pathlib.Path, help="run on the merged netlist")
    arguments = parser.parse_args()
    reference, candidate = runs(arguments.reference), runs(arguments.candidate)

    # corner runs, one by one
    print(f"{'run':<56} {'figure':<34} {'reference':>11} {'candidate':>11} {'change':>9}")
    samples = {}
    for name in sorted(set(reference) & set(candidate)):
        match = SAMPLE.match(name)
        if match:
            samples.setdefault(match.group(1), []).append(name)
            continue
        left, right = figures(reference[name]), figures(candidate[name])
        if left is None or right is None:
            print(f"{name:<56} no figures in one of the runs")
            continue
        for key in sorted(set(left) & set(right)):
            print(f"{name:<56} {key:<34} {left[key]:>11.5g} {right[key]:>11.5g} {right[key] - left[key]:>+9.4g}")

    # mismatch samples, mean and sigma
    for group, names in sorted(samples.items()):
        left = [figures(reference[name]) for name in names]
        right = [figures(candidate[name]) for name in names]
        pairs = [(a, b) for a, b in zip(left, right) if a is not None and b is not None]
        if len(pairs) < 3:
            print(f"{group}: fewer than three samples with figures in both runs")
            continue
        count = len(pairs)
        print(f"\n{group}: {count} samples a netlist")
        print(f"{'figure':<34} {'mean ref':>10} {'mean cand':>10} {'2 s.e.':>8} {'sigma ref':>10} "
              f"{'sigma cand':>10} {'ratio':>6} {'2 s.e.':>6}")
        for key in sorted(set(pairs[0][0]) & set(pairs[0][1])):
            a = np.array([p[0][key] for p in pairs if key in p[0]])
            b = np.array([p[1][key] for p in pairs if key in p[1]])
            if a.size < 3 or b.size < 3:
                continue
            sa, sb = a.std(ddof=1), b.std(ddof=1)
            error = 2 * math.sqrt(sa ** 2 / a.size + sb ** 2 / b.size)
            ratio = sb / sa if sa > 0 else float("nan")
            ratio_error = 2 * math.sqrt(1 / (2 * (a.size - 1)) + 1 / (2 * (b.size - 1)))
            print(f"{key:<34} {a.mean():>10.5g} {b.mean():>10.5g} {error:>8.3g} {sa:>10.4g} {sb:>10.4g} "
                  f"{ratio:>6.3f} {ratio_error:>6.3f}")


if __name__ == "__main__":
    main()
