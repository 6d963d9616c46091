#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_report.py: CPU minutes of a sign-off run by bench
# ---------------------------------------------------------------------------
"""Sums the `cpu_minutes = X` figure of every run under a sign-off run's folder (a deck's
run.log, a command bench's command.log), by bench and by corner or sample, and prints the
total beside the run's wall time. A run without the figure, or a folder with no run, fails."""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_minutes = ([0-9.eE+-]+)\s*$", re.M)


def read_runs(top: Path) -> dict:
    """{(part, bench, where): minutes} for every run.log or command.log below top."""
    runs, missing = {}, []
    logs = sorted(list(top.rglob("run.log")) + list(top.rglob("command.log")))
    for log in logs:
        rel = log.relative_to(top).parts
        if len(rel) < 4:
            continue
        part, bench, where = rel[0], rel[-3], rel[-2]
        if part != "spec":
            part = "/".join(rel[:-3])
        found = FIGURE.findall(log.read_text(errors="replace"))
        if not found:
            missing.append(str(log))
            continue
        runs[(part, bench, where)] = float(found[-1])
    if missing:
        raise ValueError("no cpu_minutes in " + ", ".join(missing))
    if not runs:
        raise ValueError(f"no run log under {top}")
    return runs


def main(argv):
    if len(argv) != 3:
        print("usage: cpu_report.py REPORT_JSON WALL_SECONDS", file=sys.stderr)
        return 2
    top = Path(argv[1]).parent
    wall_s = float(argv[2])
    try:
        runs = read_runs(top)
    except (OSError, ValueError) as e:
        print(f"cpu_report: {e}", file=sys.stderr)
        return 1

    by_bench = defaultdict(dict)
    for (part, bench, where), minutes in runs.items():
        key = bench if part == "spec" else f"{part}/{bench}"
        by_bench[key][where] = minutes
    print("== CPU minutes by bench and run")
    for key in sorted(by_bench, key=lambda k: -sum(by_bench[k].values())):
        cells = "  ".join(f"{w} {m:.1f}" for w, m in sorted(by_bench[key].items()))
        print(f"{key:<24} {sum(by_bench[key].values()):7.1f}   {cells}")
    total = sum(runs.values())
    print(f"cpu_minutes_total = {total:.1f}")
    print(f"wall_minutes = {wall_s / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
