# ---------------------------------------------------------------------------
# bench/run.py: corner, deck header and ngspice runs for the bench scripts
# ---------------------------------------------------------------------------
"""Corner, deck header and ngspice runs shared by the loop bench's scripts."""

from __future__ import annotations

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

F_REF = 50e6           # reference
N_DIV = 12             # the loop rows' ratio: 1.2 GHz at clk_out
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BAND_BITS, CODE_BITS = 5, 11
WORKERS = 4            # ngspice runs of one bench at once, each on one thread
# With an XSPICE device in a deck (the logic's d_cosim and bridges) ngspice cuts trtol from 7
# to 1 for the whole circuit. `make loop`'s whole deck and the transistor run's two decks keep
# 7 with this, as every deck without the logic has it; the settling run does not
# (doc/notes/loop-xspice-trtol.md).
XTRTOL = "set xtrtol=7"


class BenchError(RuntimeError):
    """A simulation or measurement of this bench that cannot give a figure."""


# ---------------------------------------------------------------- corner and simulator

LEAF_CELLS = ["txpll_bias", "txpll_dac", "txpll_pump", "txpll_ring", "txpll_dutybuf",
              "txpll_halfadder", "txpll_outbuf", "txpll_div", "txpll_pfd", "txpll_bbpd"]
BEHAVIOURAL = ["txpll_osc", "txpll_ring", "txpll_dac", "txpll_pump", "txpll_div", "txpll_pfd",
               "txpll_bbpd"]


def local_corner(name, run_dir, behav):
    """Design-time form (not signoff's): the corner's header from tools/sizing.py, the leaf
    cells from spice/, and any of BEHAVIOURAL swapped for its bench aid in bench/behav/.
    The behavioural blocks are bench aids only; signoff's rows never run this form."""
    from tools import sizing
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # the start-up file signoff's own runs use: the kit's hvt pfet fails ngspice's model
    # check at ss and 125 C unless it is off
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                        "set numdgt=10\nset ngbehavior=hsa\n")
    header, vdd = sizing.corner_header(name)
    (run_dir / "header.spice").write_text(header)
    cells = []
    for cell in LEAF_CELLS:
        if cell == "txpll_ring" and "txpll_osc" in behav:
            continue
        src = ROOT / ("bench/behav" if cell in behav else "spice") / f"{cell}.spice"
        cells.append(f"* {cell} from {src.relative_to(ROOT)}\n" + src.read_text())
    (run_dir / "cells.spice").write_text("\n".join(cells))
    temp = sizing.CORNERS[name][3]
    osc = ROOT / ("bench/behav" if "txpll_osc" in behav else "spice") / "txpll_osc.spice"
    return {"header": str(run_dir / "header.spice"), "netlist": str(run_dir / "cells.spice"),
            "dir": run_dir, "name": name, "vdd": vdd, "temp": temp, "osc": osc}


def corner():
    """The corner signoff set, read from the environment; a missing variable fails."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def deck_head(c, title):
    """Title, corner header, cells, kit cells and the levels above the leaf cells."""
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise BenchError("PDK_ROOT is unset")
    return "\n".join([
        f"txpll {title} at {c['name']}",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f".include {STDCELLS.replace('$PDK_ROOT', pdk)}",
        f".include {c.get('osc', ROOT / 'spice/txpll_osc.spice')}",
        ".options method=trap",
    ]) + "\n"


def ngspice(c, name, text, timeout_min, allowed=None):
    """Run one deck in the corner's folder; a non-zero exit or an error line fails. allowed,
    a compiled pattern, names error lines that the caller reads and judges itself."""
    deck = c["dir"] / f"{name}.sp"
    log = c["dir"] / f"{name}.log"
    deck.write_text(text)
    t0 = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=c["dir"], capture_output=True,
                              text=True, timeout=timeout_min * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past {timeout_min} minutes") from None
    log.write_text(done.stdout + done.stderr)
    bad = [ln for ln in (done.stdout + done.stderr).splitlines()
           if (ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower())
           and not (allowed is not None and allowed.fullmatch(ln.strip()))]
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck}: ngspice failed (exit {done.returncode}): "
                         f"{'; '.join(bad[:3]) or 'see ' + str(log)}")
    return done.stdout, (time.time() - t0) / 60


def together(calls, workers=WORKERS):
    """Run independent calls (functions of no argument, each one or more ngspice runs) at
    most workers at a time; their results in order. The first failure is raised once all
    have ended."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(f) for f in calls]
        results, errors = [], []
        for fut in futures:
            try:
                results.append(fut.result())
            except BaseException as e:  # noqa: BLE001 - re-raised below
                results.append(None)
                errors.append(e)
    if errors:
        raise errors[0]
    return results


def values(text, prefix):
    """Lines 'prefix a b = value' -> {(a, b): value}."""
    out = {}
    for ln in text.splitlines():
        if ln.startswith(prefix) and "=" in ln:
            key, val = ln[len(prefix):].split("=", 1)
            out[tuple(int(k) for k in key.split())] = float(val)
    return out
