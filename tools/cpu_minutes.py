#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_minutes.py: CPU minutes of the calling ngspice run
# ---------------------------------------------------------------------------
"""Prints "cpu_minutes = X" for the nearest ngspice process above this one (a deck's
`shell` line), from its user and system ticks in /proc. Exits non-zero when no ngspice
process is found, so a deck never prints a made-up figure."""

import os
import sys


def ticks(pid):
    with open(f"/proc/{pid}/stat") as f:
        fields = f.read().rsplit(")", 1)[1].split()
    return int(fields[11]) + int(fields[12]), int(fields[1])


def main():
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/comm") as f:
            name = f.read().strip()
        used, parent = ticks(pid)
        if name.startswith("ngspice"):
            print(f"\ncpu_minutes = {used / os.sysconf('SC_CLK_TCK') / 60:.4g}")
            return 0
        pid = parent
    print("cpu_minutes: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
