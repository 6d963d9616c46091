#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tools/plot_tune.py: tuning curves from a tune bench log
# ---------------------------------------------------------------------------
"""Plot clk_out against code for every band from a tune bench log."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^band (\d+) code_pass ([01]) ghz = (\S+)$")


def read(log):
    f = {}
    for ln in Path(log).read_text().splitlines():
        if ln.startswith("band ") and "code_pass" in ln:
            m = LINE.match(ln.strip())
            if not m:
                raise SystemExit(f"{log}: cannot read the line {ln!r}")
            f[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
    missing = [(b, c) for b in range(32) for c in (0, 1) if (b, c) not in f]
    if missing:
        raise SystemExit(f"{log}: no frequency for (band, code pass) {missing[:4]}...")
    if any(not v > 0 for v in f.values()):
        raise SystemExit(f"{log}: a band gave no frequency")
    return f


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("log")
    ap.add_argument("png")
    ap.add_argument("--title", default="txpll tuning at tt (schematic, tune bench)")
    a = ap.parse_args(argv)
    f = read(a.log)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4))
    for b in range(32):
        ax.plot([0, 2047], [f[(b, 0)], f[(b, 1)]], "-", lw=1.2)
    ax.axhspan(1.0, 1.2, color="gray", alpha=0.15, label="1.0 to 1.2 GHz")
    ax.set_xlabel("code (band lines 0 to 31, bottom to top)")
    ax.set_ylabel("clk_out (GHz)")
    ax.set_title(a.title)
    ax.legend(loc="upper left")
    fig.tight_layout()
    fig.savefig(a.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
