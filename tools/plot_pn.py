#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tools/plot_pn.py: ring phase noise by source from a pn run
# ---------------------------------------------------------------------------
"""Plot L(f) of the ring by source (ring devices, tail, total) from a pn bench run's pn.json."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

CURVES = ("f", "ring", "tail", "tail_kit", "total")
KEYS = CURVES + ("corner", "band", "code", "f_ring")


def read(path):
    try:
        rec = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise SystemExit(f"{path}: {e}") from None
    missing = [k for k in KEYS if k not in rec]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    curves = {k: np.asarray(rec[k], dtype=float) for k in CURVES}
    n = curves["f"].size
    if n < 2 or any(v.size != n for v in curves.values()):
        raise SystemExit(f"{path}: curves of unequal or no length")
    if any(np.any(~np.isfinite(v)) or np.any(v <= 0) for v in curves.values()):
        raise SystemExit(f"{path}: a curve is not positive and finite")
    return rec, curves


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("json")
    ap.add_argument("png")
    ap.add_argument("--run", required=True, help="the run that made the file, for the title")
    a = ap.parse_args(argv)
    rec, c = read(a.json)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for key, label, style in (("ring", "ring devices", "-"),
                              ("tail", "tail (bias, DAC, pump, replica)", "--"),
                              ("tail_kit", "tail without the xhigh poly bodies", ":"),
                              ("total", "total", "k-")):
        ax.semilogx(c["f"], 10 * np.log10(c[key]), style, lw=1.5, label=label)
    ax.axhline(-95, color="gray", lw=0.8, ls=":")
    ax.plot([1e6], [-95], "v", color="gray", label="-95 dBc/Hz at 1 MHz")
    ax.set_xlim(c["f"][0], c["f"][-1])
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(f"ring phase noise at {rec['f_ring'] / 1e6:.1f} MHz, {rec['corner']}, band "
                 f"{rec['band']} code {rec['code']}: estimate (ISF and .noise)\n{a.run}",
                 fontsize=9)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
