#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# band_table.py: each corner's band table for the logic bench
# ---------------------------------------------------------------------------
"""Writes the band table that the logic bench's plant runs on, one entry a corner.

The ring's frequency at each band comes from the tune bench's log (lines
"band B code_pass P ghz = X": clk_out in GHz at code 0 for P = 0 and code 2047 for P = 1;
the ring runs at half of it). The curvature over the code, the proportional path, the DAC's
delay and the retiming flop's flip come from the loop bench's model_fit.json of the same run,
fitted by model/fit.py, and the DAC's error after en from the dac bench's wake_lsb figures.
The ring's drift with temperature is given on the command line, in LSB of code per 10 C
towards the inside of the range, as the loop bench prints ring_drift_lsb.
"""

from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import fit  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = 32
CODE_MAX = 2047
LINE = re.compile(r"^\s*band\s+(\d+)\s+code_pass\s+([01])\s+ghz\s*=\s*(\S+)\s*$")
WAKE = re.compile(r"^\s*wake_lsb_(\d+)(ns|us)\s*=\s*(\S+)\s*$")
WAKE_POINTS = 7


class TableError(ValueError):
    """An input the table cannot be built from."""


def read_tune(path):
    """Ring frequency (Hz) at code 0 and 2047 for every band, from a tune bench log."""
    ends = {}
    for line in Path(path).read_text().splitlines():
        m = LINE.match(line)
        if not m:
            continue
        key = (int(m.group(1)), int(m.group(2)))
        try:
            ghz = float(m.group(3))
        except ValueError:
            raise TableError(f"{path}: cannot read {line.strip()!r}") from None
        if key in ends:
            raise TableError(f"{path}: band {key[0]} code_pass {key[1]} given twice")
        if not 0.1 < ghz < 10:
            raise TableError(f"{path}: band {key[0]} at {ghz} GHz is not a clk_out frequency")
        ends[key] = ghz * 1e9 / 2
    bands = []
    for b in range(BANDS):
        if (b, 0) not in ends or (b, 1) not in ends:
            raise TableError(f"{path}: band {b} lacks code 0 or code 2047")
        f0, f1 = ends[(b, 0)], ends[(b, 1)]
        if not f1 > f0:
            raise TableError(f"{path}: band {b} does not rise with the code ({f0:g}, {f1:g} Hz)")
        bands.append([f0, f1])
    for b in range(1, BANDS):
        if not bands[b][0] > bands[b - 1][0]:
            raise TableError(f"{path}: band {b} at code 0 is not above band {b - 1}")
    return bands


def read_wake(path):
    """The DAC's error (LSB, positive for more current) against the time after en (s)."""
    points = {}
    for line in Path(path).read_text().splitlines():
        m = WAKE.match(line)
        if not m:
            continue
        t = float(f"{int(m.group(1)) * (1e-9 if m.group(2) == 'ns' else 1e-6):.3g}")
        try:
            points[t] = float(m.group(3))
        except ValueError:
            raise TableError(f"{path}: cannot read {line.strip()!r}") from None
    if len(points) != WAKE_POINTS:
        raise TableError(f"{path}: {len(points)} wake_lsb figures, expected {WAKE_POINTS}")
    return [[t, points[t]] for t in sorted(points)]


def corner_entry(tune_log, fit_json, dac_log, drift_inward):
    """One corner's entry: band ends, code exponent, loop constants and drift."""
    record = json.loads(Path(fit_json).read_text())
    params = fit(record["measurements"])
    ring, dac, pump, x = params["ring"], params["dac"], params["pump"], params["derived"]
    temp = params["temp"]
    band = dac["band"]
    if band not in ring["band_coeffs"]:
        raise TableError(f"{fit_json}: no ring line at the preset band {band}")
    k = ring["temps"].index(temp)
    gamma = float(ring["band_coeffs"][band][k][0])
    others = [t for t in ring["temps"] if t != temp]
    if not others:
        raise TableError(f"{fit_json}: the ring was fitted at one temperature only")
    inward = 1.0 if min(others, key=lambda t: abs(t - temp)) > temp else -1.0
    bands = read_tune(tune_log)
    f0, f1 = bands[band]
    return {
        "temp_c": temp,
        "bands_hz": bands,
        "code_exponent": gamma,
        "alpha": float(x["alpha"]),
        "pump_tau_s": float(pump["r"] * pump["c_p"]),
        "dac_delay_s": float(params["t_logic_s"] + dac["delay_s"]
                             + dac["share_fast"] * dac["tau_s"]
                             + (1 - dac["share_fast"]) * dac["tau_slow_s"]),
        "flip_s": float(params["pd"]["flip_s"]),
        "preset_band": band,
        "fit_gain_hz_per_lsb": float(x["k_ring_hz_per_a"] * dac["lsb_a"]),
        "table_gain_hz_per_lsb": (f1 - f0) / CODE_MAX,
        "drift_lsb_per_c": drift_inward * inward / 10.0,
        "dac_wake_lsb": read_wake(dac_log),
    }


def parse_drift(items):
    out = {}
    for item in items:
        corner, _, value = item.partition("=")
        try:
            out[corner] = float(value)
        except ValueError:
            raise TableError(f"--drift {item!r}: expected CORNER=LSB") from None
    missing = set(CORNERS) - set(out)
    if missing:
        raise TableError(f"--drift: no figure for {', '.join(sorted(missing))}")
    return out


def dump(table):
    """JSON with one band a line."""
    text = json.dumps(table, indent=1)
    return re.sub(r"\[\s*([0-9.e+-]+),\s*([0-9.e+-]+)\s*\]", r"[\1, \2]", text) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", required=True,
                    help="a run's build/signoff/txpll/spec folder (tune/ and loop/ below it)")
    ap.add_argument("--run", required=True, help="the run's name, as the table cites it")
    ap.add_argument("--drift", nargs="+", required=True,
                    help="CORNER=LSB: the ring's drift per 10 C inward (ring_drift_lsb)")
    ap.add_argument("--drift-run", required=True, help="where the drift figures come from")
    ap.add_argument("--out", default=str(ROOT / "tests/cases/logic/band_table.json"))
    args = ap.parse_args(argv)
    try:
        drift = parse_drift(args.drift)
        spec = Path(args.spec)
        corners = {c: corner_entry(spec / "tune" / c / "run.log",
                                   spec / "loop" / c / "model_fit.json",
                                   spec / "dac" / c / "run.log", drift[c])
                   for c in CORNERS}
    except (OSError, KeyError, TableError, ValueError) as exc:
        print(f"band_table: {exc}", file=sys.stderr)
        return 1
    table = {
        "generated": (f"by tools/band_table.py from the tune, loop and dac benches of "
                      f"{args.run} (tune/CORNER/run.log, loop/CORNER/model_fit.json and "
                      f"dac/CORNER/run.log, schematic) and the ring's drift of "
                      f"{args.drift_run}; do not edit"),
        "command": " ".join(["tools/band_table.py", *(argv if argv is not None else sys.argv[1:])]),
        "f_ref_hz": 50e6,
        "code_max": CODE_MAX,
        "ring_hz": "f(b, k) = f0 (1 + r k / 2047) ** code_exponent, "
                   "r = (f2047 / f0) ** (1 / code_exponent) - 1",
        "corners": corners,
    }
    Path(args.out).write_text(dump(table))
    for c, e in corners.items():
        b = e["preset_band"]
        print(f"{c}: bands {e['bands_hz'][0][0] / 1e6:.1f} to {e['bands_hz'][-1][1] / 1e6:.1f} "
              f"MHz, code gain at band {b} {e['table_gain_hz_per_lsb'] / 1e3:.2f} kHz/LSB "
              f"(fit {e['fit_gain_hz_per_lsb'] / 1e3:.2f}), alpha {e['alpha']:.3f}, "
              f"drift {e['drift_lsb_per_c']:+.2f} LSB/C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
