#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# band_table.py: each corner's band table for the logic bench
# ---------------------------------------------------------------------------
"""Writes the band table that the logic bench's plant runs on, one entry a corner.

The ring's frequency at each band comes from the tune bench's log (lines
"band B code_pass P ghz = X": clk_out in GHz at code 0 for P = 0 and code 2047 for P = 1;
the ring runs at half of it). The curvature over the code, the proportional path, the DAC's
delay, the retiming flop's flip and the ring's drift per 10 C inward come from the
model_fit.json of the model bench (or of the loop bench, with --loop) at the same corner,
fitted by model/fit.py, and the DAC's error after en from the dac bench's wake_lsb figures.

The table carries circuits_sha256, a sha256 over the netlist content of spice/*.spice: each
file's name and statements, with comment lines, trailing $ comments and blank lines dropped,
continuation lines joined and white space collapsed, so an edit of a comment or of the
alignment leaves it unchanged. Every run read must have simulated exactly the subcircuits of
the present spice/: those in its folder's cells.spice and decks, and those of spice/ files
that its decks include by path, which are read as they stand now. A run on other circuits is
refused, and the logic bench refuses a table whose circuits_sha256 differs from spice/.
"""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import shlex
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
SPICE_DIR = ROOT / "spice"
TABLE = ROOT / "tests" / "cases" / "logic" / "band_table.json"
REGENERATE = ("signoff sim signoff/txpll.toml tune model dac --corner tt,ss_hot,ff_cold -j 2 "
              "--out build/table; .venv/bin/python tools/band_table.py --spec "
              "build/table/spec --run 'the signoff sim of COMMIT'")

# table format
TOP_KEYS = ("generated", "command", "circuits_sha256", "runs", "f_ref_hz", "code_max",
            "ring_hz", "corners")
NUMBER_KEYS = ("temp_c", "code_exponent", "alpha", "pump_tau_s", "dac_delay_s", "flip_s",
               "fit_gain_hz_per_lsb", "table_gain_hz_per_lsb", "drift_lsb_per_c")
ENTRY_KEYS = NUMBER_KEYS + ("bands_hz", "preset_band", "dac_wake_lsb")
RUN_KEYS = ("tune", "fit", "dac")


class TableError(ValueError):
    """An input the table cannot be built from, or a table the bench cannot run on."""


# ---------------------------------------------------------------- the circuits

def statements(text):
    """A netlist's statements: comments and blank lines dropped, continuations joined and
    white space collapsed."""
    out = []
    for line in text.splitlines():
        line = re.sub(r"(^|\s)\$.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise TableError(f"a continuation line with nothing before it: {line!r}")
            out[-1] += " " + " ".join(line[1:].split())
            continue
        out.append(" ".join(line.split()))
    return out


def subcircuits(lines):
    """Subcircuit name -> every body (its statements, .subckt to .ends) defined in lines."""
    defs = {}
    name = None
    for s in lines:
        word = s.split()[0].lower()
        if word == ".subckt":
            if name is not None:
                raise TableError(f".subckt {s.split()[1]} inside .subckt {name}")
            name, body = s.split()[1], [s]
        elif name is not None:
            body.append(s)
            if word == ".ends":
                defs.setdefault(name, []).append(body)
                name = None
    if name is not None:
        raise TableError(f".subckt {name} has no .ends")
    return defs


def fingerprint(spice_dir=SPICE_DIR):
    """sha256 over the netlist content of spice_dir/*.spice."""
    files = sorted(Path(spice_dir).glob("*.spice"))
    if not files:
        raise TableError(f"no *.spice in {spice_dir}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(f"{path.name}\n".encode())
        for s in statements(path.read_text()):
            digest.update(f"{s}\n".encode())
    return digest.hexdigest()


def tree_subcircuits(spice_dir=SPICE_DIR):
    out = {}
    for path in sorted(Path(spice_dir).glob("*.spice")):
        for name, bodies in subcircuits(statements(path.read_text())).items():
            if name in out or len(bodies) > 1:
                raise TableError(f"{path}: subcircuit {name} defined twice in spice/")
            out[name] = bodies[0]
    return out


def check_run(folder, tree, spice_dir=SPICE_DIR):
    """Refuse a bench run whose subcircuits differ from the present spice/."""
    folder = Path(folder)
    levels = {path.name for path in Path(spice_dir).glob("*.spice")}
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise TableError(f"{folder}: no cells.spice, so its circuits cannot be checked")
    seen = {}
    for deck in [cells] + sorted(folder.glob("*.sp")):
        lines = statements(deck.read_text())
        for s in lines:
            words = s.split()
            if words[0].lower() not in (".include", ".inc") or len(words) < 2:
                continue
            path = Path(words[1].strip("'\""))
            if path.parent.name != "spice" or path.name not in levels:
                continue
            if not path.is_absolute():
                path = folder / path
            if not path.is_file():
                raise TableError(f"{deck}: includes {path}, which is gone, so the circuits "
                                 f"it ran cannot be checked")
            for name, bodies in subcircuits(statements(path.read_text())).items():
                seen.setdefault(name, []).extend(bodies)
        for name, bodies in subcircuits(lines).items():
            seen.setdefault(name, []).extend(bodies)
    own = sorted(name for name in seen if name in tree)
    if not own:
        raise TableError(f"{folder}: none of the subcircuits of spice/ is in its netlists")
    differ = sorted(name for name in own if any(b != tree[name] for b in seen[name]))
    if differ:
        raise TableError(f"{folder}: ran other circuits than spice/ holds now "
                         f"({', '.join(differ)} differ)")


# ---------------------------------------------------------------- the benches' figures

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


def corner_entry(tune_dir, fit_dir, dac_dir):
    """One corner's entry: band ends, code exponent, loop constants and drift."""
    fit_json = Path(fit_dir) / "model_fit.json"
    record = json.loads(fit_json.read_text())
    params = fit(record["measurements"])
    ring, dac, pump, x = params["ring"], params["dac"], params["pump"], params["derived"]
    temp = params["temp"]
    band = dac["band"]
    if band not in ring["band_coeffs"]:
        raise TableError(f"{fit_json}: no ring line at the preset band {band}")
    if record["ring_drift_band"] != band:
        raise TableError(f"{fit_json}: the drift was read at band {record['ring_drift_band']}, "
                         f"the preset is band {band}")
    k = ring["temps"].index(temp)
    gamma = float(ring["band_coeffs"][band][k][0])
    others = [t for t in ring["temps"] if t != temp]
    if not others:
        raise TableError(f"{fit_json}: the ring was fitted at one temperature only")
    inward = 1.0 if min(others, key=lambda t: abs(t - temp)) > temp else -1.0
    drift_inward = float(record["ring_drift_lsb"])
    if not math.isfinite(drift_inward):
        raise TableError(f"{fit_json}: ring_drift_lsb is {drift_inward}")
    bands = read_tune(Path(tune_dir) / "run.log")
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
        "dac_wake_lsb": read_wake(Path(dac_dir) / "run.log"),
    }


# ---------------------------------------------------------------- the inputs

def parse_folders(option, items):
    """CORNER=DIR pairs, one a corner."""
    out = {}
    for item in items or []:
        corner, sep, folder = item.partition("=")
        if not sep or not folder:
            raise TableError(f"--{option} {item!r}: expected CORNER=DIR")
        if corner not in CORNERS:
            raise TableError(f"--{option} {item!r}: no corner {corner!r} "
                             f"(the table's are {', '.join(CORNERS)})")
        if corner in out:
            raise TableError(f"--{option}: {corner} given twice")
        out[corner] = Path(folder)
    return out


def bench_folder(folder, bench, corner):
    """A bench's run folder at a corner: DIR itself, or DIR/spec/BENCH/CORNER of a
    `signoff sim --out DIR`."""
    folder = Path(folder)
    nested = folder / "spec" / bench / corner
    if nested.is_dir():
        folder = nested
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder ({bench} at {corner})")
    if folder.name != corner or folder.parent.name != bench:
        raise TableError(f"{folder}: not the {bench} bench's run at {corner} "
                         f"(expected a folder {bench}/{corner})")
    return folder


def inputs(args):
    """Corner -> {"tune": folder, "fit": (bench, folder), "dac": folder}."""
    given = {name: parse_folders(name, getattr(args, name))
             for name in ("tune", "model", "loop", "dac")}
    spec = Path(args.spec) if args.spec else None
    out = {}
    for c in CORNERS:
        if c in given["model"] and c in given["loop"]:
            raise TableError(f"{c}: --model and --loop both given; the table takes one fit")
        fit_bench = "loop" if c in given["loop"] else "model"
        picks = {"tune": given["tune"].get(c), "fit": given[fit_bench].get(c),
                 "dac": given["dac"].get(c)}
        folders = {}
        for role, bench in (("tune", "tune"), ("fit", fit_bench), ("dac", "dac")):
            folder = picks[role]
            if folder is None:
                if spec is None:
                    raise TableError(f"{c}: no {role} run (give --{bench} {c}=DIR or --spec)")
                folder = spec / bench / c
            folders[role] = bench_folder(folder, bench, c)
        out[c] = {"tune": folders["tune"], "fit": (fit_bench, folders["fit"]),
                  "dac": folders["dac"]}
    return out


def cited(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------- the table

def check_table(table, name="the band table"):
    """Refuse a table that does not hold what this generator writes."""
    if not isinstance(table, dict):
        raise TableError(f"{name}: not a band table")
    missing = [key for key in TOP_KEYS if key not in table]
    if missing:
        raise TableError(f"{name}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{64}", str(table["circuits_sha256"])):
        raise TableError(f"{name}: circuits_sha256 is not a sha256")
    corners = table["corners"]
    if not isinstance(corners, dict) or set(corners) != set(CORNERS):
        have = ", ".join(sorted(corners)) if isinstance(corners, dict) else "none"
        raise TableError(f"{name}: corners {have}, expected {', '.join(CORNERS)}")
    if not isinstance(table["runs"], dict) or set(table["runs"]) != set(CORNERS):
        raise TableError(f"{name}: runs does not name each corner's runs")
    for c in CORNERS:
        entry, runs = corners[c], table["runs"][c]
        if not isinstance(runs, dict) or any(key not in runs for key in RUN_KEYS):
            raise TableError(f"{name}: {c} does not name its {', '.join(RUN_KEYS)} runs")
        if not isinstance(entry, dict):
            raise TableError(f"{name}: {c} is not an entry")
        missing = [key for key in ENTRY_KEYS if key not in entry]
        if missing:
            raise TableError(f"{name}: {c} has no {', '.join(missing)}")
        for key in NUMBER_KEYS:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise TableError(f"{name}: {c} {key} is not a number: {value!r}")
        bands = entry["bands_hz"]
        if not isinstance(bands, list) or len(bands) != BANDS or any(
                not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(f, (int, float)) for f in pair)
                or not 0 < pair[0] < pair[1] for pair in bands):
            raise TableError(f"{name}: {c} bands_hz is not {BANDS} rising pairs")
        if not isinstance(entry["preset_band"], int) or not 0 <= entry["preset_band"] < BANDS:
            raise TableError(f"{name}: {c} preset_band {entry['preset_band']!r} is no band")
        wake = entry["dac_wake_lsb"]
        if not isinstance(wake, list) or len(wake) != WAKE_POINTS or any(
                not isinstance(point, list) or len(point) != 2
                or not all(isinstance(v, (int, float)) for v in point) for point in wake):
            raise TableError(f"{name}: {c} dac_wake_lsb is not {WAKE_POINTS} points")
    return table


def load_present(path=TABLE, spice_dir=SPICE_DIR):
    """The table, refused when it is garbled or was made from other circuits than spice/."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise TableError(f"{path}: cannot read the band table: {exc}") from None
    check_table(table, str(path))
    present = fingerprint(spice_dir)
    if table["circuits_sha256"] != present:
        raise TableError(f"{path} was made from other circuits: its circuits_sha256 is "
                         f"{table['circuits_sha256']}, {spice_dir} now gives {present}; "
                         f"regenerate it from runs on the present circuits: {REGENERATE}")
    return table


def dump(table):
    """JSON with one band a line."""
    text = json.dumps(table, indent=1)
    return re.sub(r"\[\s*([0-9.e+-]+),\s*([0-9.e+-]+)\s*\]", r"[\1, \2]", text) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", help="a spec folder of signoff (build/signoff/txpll/spec of a "
                    "whole run, or OUT/spec of a signoff sim --out OUT): its tune/CORNER, "
                    "model/CORNER and dac/CORNER serve every corner and bench not given on "
                    "its own")
    ap.add_argument("--tune", nargs="+", action="extend", metavar="CORNER=DIR",
                    help="the tune bench's run at a corner: its folder, or a --out folder")
    ap.add_argument("--model", nargs="+", action="extend", metavar="CORNER=DIR",
                    help="the model bench's run (model_fit.json) at a corner")
    ap.add_argument("--loop", nargs="+", action="extend", metavar="CORNER=DIR",
                    help="the loop bench's run (model_fit.json), in place of the model's")
    ap.add_argument("--dac", nargs="+", action="extend", metavar="CORNER=DIR",
                    help="the dac bench's run (wake_lsb figures) at a corner")
    ap.add_argument("--run", required=True, help="the runs' name, as the table cites them")
    ap.add_argument("--out", default=str(TABLE), help="the table (default %(default)s)")
    args = ap.parse_args(argv)
    try:
        folders = inputs(args)
        tree = tree_subcircuits()
        for c in CORNERS:
            for folder in (folders[c]["tune"], folders[c]["fit"][1], folders[c]["dac"]):
                check_run(folder, tree)
        corners = {c: corner_entry(folders[c]["tune"], folders[c]["fit"][1], folders[c]["dac"])
                   for c in CORNERS}
        sha = fingerprint()
    except (OSError, KeyError, TableError, ValueError) as exc:
        print(f"band_table: {exc}", file=sys.stderr)
        return 1
    benches = sorted({folders[c]["fit"][0] for c in CORNERS})
    table = {
        "generated": (f"by tools/band_table.py from the tune, {' and '.join(benches)} and dac "
                      f"benches of {args.run} (tune/CORNER/run.log, "
                      f"{'|'.join(benches)}/CORNER/model_fit.json and dac/CORNER/run.log, "
                      f"schematic), each run checked to have simulated the circuits that "
                      f"circuits_sha256 names; do not edit"),
        "command": shlex.join([".venv/bin/python", "tools/band_table.py",
                               *(argv if argv is not None else sys.argv[1:])]),
        "circuits_sha256": sha,
        "runs": {c: {"tune": cited(folders[c]["tune"]),
                     "fit": f"{folders[c]['fit'][0]}: {cited(folders[c]['fit'][1])}",
                     "dac": cited(folders[c]["dac"])} for c in CORNERS},
        "f_ref_hz": 50e6,
        "code_max": CODE_MAX,
        "ring_hz": "f(b, k) = f0 (1 + r k / 2047) ** code_exponent, "
                   "r = (f2047 / f0) ** (1 / code_exponent) - 1",
        "corners": corners,
    }
    check_table(table, args.out)
    Path(args.out).write_text(dump(table))
    print(f"circuits_sha256 {sha} (spice/)")
    for c, e in corners.items():
        b = e["preset_band"]
        print(f"{c}: bands {e['bands_hz'][0][0] / 1e6:.1f} to {e['bands_hz'][-1][1] / 1e6:.1f} "
              f"MHz, code gain at band {b} {e['table_gain_hz_per_lsb'] / 1e3:.2f} kHz/LSB "
              f"(fit {e['fit_gain_hz_per_lsb'] / 1e3:.2f}), alpha {e['alpha']:.3f}, "
              f"drift {e['drift_lsb_per_c']:+.2f} LSB/C ({folders[c]['fit'][0]} bench)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
