#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/wake.py: the whole transistor loop's wake from standby
# ---------------------------------------------------------------------------
"""The wake bench of txpll: the whole transistor deck from standby.

signoff runs it once per corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; the
design-time form takes --corner and --dir. The deck is the loop bench's whole transistor
deck, started from its operating point with en low, and the logic's own RTL wakes it from
register writes at the loop's preset. The ring's phase at the divider's release is moved by
kit delay cells on en's path into the core, one ngspice run for each. A simulation that
fails, or a waveform that cannot be measured, exits non-zero with the reason.
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from bench import cosim  # noqa: E402
from bench import loop  # noqa: E402
from bench.run import (CODE_BITS, F_REF, N_DIV, BenchError, XTRTOL,  # noqa: E402
                       corner, deck_head, local_corner, ngspice, together)


# ---------------------------------------------------------------- constants

PERIOD = 1 / F_REF
DELAY_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
# A delay cell moves the ring's phase at the release by 0.15 (ff_cold) to 0.23 (tt) of a ring
# cycle, so 0, 1 and 3 of them spread the three phases over 0.45 to 0.7 of a cycle.
PHASE_CELLS = (0, 1, 3)          # delay cells on en's path into the core, one run each
WORKERS = 2                      # phase runs at once
CYCLES = loop.FB_COUNT_CYCLES    # counted reference cycles from pen's rise
DECISIONS = 4                    # valid decisions printed after pen
T_START_NS = loop.T_START_NS     # the ref edge that takes the wake write

SAVE = (["v(ref)", "v(fb)", "v(en)", "v(en_core)", "v(pen)", "v(div_rst)",
         "v(xcore.ckdiv)", "v(xcore.up)", "v(xcore.dn)", "v(sign)", "v(valid)"])


# ---------------------------------------------------------------- preset

def preset(c, target):
    """The loop's preset at the corner, as its settling run takes it: the band search at mid
    code, then the band and its two neighbours held at the outer codes at the corner's
    temperature; of those, the band whose code for target lies nearest mid code."""
    band0, search, minutes = loop.band_search(c, target, workers=WORKERS)
    bands = [b for b in (band0 - 1, band0, band0 + 1) if 0 <= b < 2 ** 5]
    outer = (loop.RING_CODES[0], loop.RING_CODES[-1])
    held_set = [(b, k) for b in bands for k in outer]
    res, m = loop.ring_runs(c, [(c["temp"], [s]) for s in held_set], "ring_codes",
                            workers=WORKERS)
    at = {s: r[s] for s, r in zip(held_set, res)}
    at.update({(b, loop.MID_CODE): search[b] for b in bands if b in search})

    codes, misses = {}, []
    for b in bands:
        try:
            codes[b] = loop.code_for(at, b, target)
        except BenchError as e:
            misses.append(str(e))
    if not codes:
        raise BenchError("no band of " + ", ".join(map(str, bands)) + " reaches the target: "
                         + "; ".join(misses))
    band = min(codes, key=lambda b: abs(codes[b] - loop.MID_CODE))
    return band, codes[band], minutes + m


# ---------------------------------------------------------------- deck

def wake_deck(c, band, code, cells, t_end, run):
    """The whole transistor deck from standby, with cells delay cells and a buffer between
    the logic's en and the core's.

    The logic's writes are the loop bench's: reset, BAND, CODE, then CTRL with restart. The
    logic enters STANDBY by itself only at the end of its bias wait (1,024 cycles), which
    this deck cannot afford; until then its outputs are standby's (en and pen low, div_rst
    high, band and code inputs at zero), and a restart with the band kept takes the same
    WAKE order as a wake write from STANDBY."""
    logic = cosim.logic_block(run_dir=c["dir"], root=ROOT, band=band, code=code,
                              ratio=N_DIV - 10, t_start_ns=T_START_NS, vss_net="0",
                              include_cells=False, dump=c["dir"] / f"{run}_state.txt")
    chain, node = [], "en"
    for k in range(cells):
        chain.append(f"xdly{k} {node} 0 0 vdd vdd en_d{k} {DELAY_CELL}")
        node = f"en_d{k}"
    chain.append(f"xben {node} 0 0 vdd vdd en_core sky130_fd_sc_hd__buf_2")
    return "\n".join([
        deck_head(c, f"wake from standby, {cells} delay cells on en"),
        f".include {ROOT}/spice/txpll_core.spice",
        "Vdd vdd 0 {vdd}",
        "* reference: 50 MHz with 100 ps edges through a kit buffer",
        f"Vrefsrc ref_l 0 PWL({loop.ref_pwl(t_end, 2 * t_end, 0.0)})",
        "xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        logic,
        "* en into the core: the ring's phase at the divider's release",
        *chain,
        "xcore vdd 0 en_core pen div_rst ref r0 r1 band0 band1 band2 band3 band4",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10",
        "+ clk_out strobe fb sign valid txpll_core",
        "* serializer inputs",
        "Cser1 clk_out 0 50f",
        "Cser2 strobe 0 50f",
        ".save " + " ".join(SAVE),
        ".control",
        "set num_threads=1",
        XTRTOL,
        f"tran 5p {t_end:.4e} 0 33p",
        f"wrdata {run}.dat " + " ".join(SAVE),
        f"shell python3 {ROOT}/tools/cpu_minutes.py",
        ".endc",
        ".end",
    ]) + "\n"


# ---------------------------------------------------------------- analysis

def ring_at(ck, t):
    """The ring's phase at t in cycles of ckdiv since its last rise, and its frequency over
    the cycle around t."""
    j = int(np.searchsorted(ck, t))
    if j < 1 or j >= ck.size:
        raise BenchError(f"no ring cycle around {t * 1e9:.2f} ns")
    return (t - ck[j - 1]) / (ck[j] - ck[j - 1]), 1 / (ck[j] - ck[j - 1])


def mean_frequency(ck, t_lo, t_hi):
    """The ring's mean frequency over its whole cycles between t_lo and t_hi."""
    sel = ck[(ck >= t_lo) & (ck <= t_hi)]
    if sel.size < 3:
        raise BenchError(f"{sel.size} ring cycles from {t_lo * 1e9:.1f} to {t_hi * 1e9:.1f} ns")
    return (sel.size - 1) / (sel[-1] - sel[0])


def analyse(c, wave, states):
    vdd = c["vdd"]
    vm = vdd / 2
    t = wave["scale"]
    t_en = measure.crossings(t, wave["v(en_core)"], vm, "rise")
    if t_en.size != 1:
        raise BenchError(f"en rises {t_en.size} times at the core, expected once")
    t_rel = measure.crossings(t, wave["v(div_rst)"], vm, "fall")
    t_rel = t_rel[t_rel > t_en[0]]
    if t_rel.size != 1:
        raise BenchError(f"div_rst falls {t_rel.size} times after en, expected once")
    t_en, t_rel = float(t_en[0]), float(t_rel[0])
    t_pen = measure.crossings(t, wave["v(pen)"], vm, "rise")
    if t_pen.size != 1:
        raise BenchError(f"pen rises {t_pen.size} times, expected once")
    t_pen = float(t_pen[0])

    ck = measure.crossings(t, wave["v(xcore.ckdiv)"], vm, "rise")
    ck = ck[ck > t_en]
    phase, f_rel = ring_at(ck, t_rel)
    _, f_pen = ring_at(ck, t_pen)
    cycles_to_rel = float(np.interp(t_rel, ck, np.arange(ck.size)))
    f_wake = mean_frequency(ck, t_en + 15e-9, t_en + 25e-9)
    f_end = mean_frequency(ck, t[-1] - 10 * PERIOD, t[-1])

    counts = loop.fb_counts(t, wave["v(ref)"], wave["v(fb)"], wave["v(pen)"], vdd, CYCLES)
    falls = measure.crossings(t, wave["v(ref)"], vm, "fall")
    first = falls[falls <= t_pen][-1]
    t_ref = measure.crossings(t, wave["v(ref)"], vm, "rise")
    t_ref = t_ref[(t_ref > first) & (t_ref < first + CYCLES * PERIOD)]
    t_fb = measure.crossings(t, wave["v(fb)"], vm, "rise")
    pe = measure.edge_phase_error(t_ref, t_fb)
    fb_first = t_fb[t_fb > t_rel]
    if fb_first.size == 0:
        raise BenchError("no fb edge after the divider's release")

    # the logic's edges from pen on: the first that read a valid sign
    after = [s for s in states if s["time_ns"] * 1e-9 > t_pen]
    decided = [s for s in after if s["valid"]][:DECISIONS]
    if len(decided) < DECISIONS:
        raise BenchError(f"{len(decided)} valid decisions after pen, {DECISIONS} needed")
    return {
        "ring_t": ck[1:] - t_en,
        "ring_f": 1 / np.diff(ck),
        "en_to_pen_ns": (t_pen - t_en) * 1e9,
        "en_to_release_ns": (t_rel - t_en) * 1e9,
        "ring_cycles_to_release": cycles_to_rel,
        "ring_phase": phase,
        "f_ring_release_mhz": f_rel / 1e6,
        "f_ring_pen_mhz": f_pen / 1e6,
        "f_ring_wake_mhz": f_wake / 1e6,
        "f_ring_end_mhz": f_end / 1e6,
        "first_fb_ns": (fb_first[0] - t_rel) * 1e9,
        "first_fb_after_fall_ns": float((fb_first[0] - falls[falls <= fb_first[0]][-1]) * 1e9),
        "pen_after_fall_ns": (t_pen - first) * 1e9,
        "counts": counts,
        "slips": int(np.count_nonzero(counts != 1)),
        "phase_error_ps": pe * 1e12,
        "t_ref": t_ref,
        "decisions": decided,
        "after": after,
        "state_end": after[-1]["state"],
        "code_end": after[-1]["code"],
    }


def phase_run(c, band, code, cells, t_end):
    """One ring phase in its own folder: the logic's compiled wrapper names its own dump."""
    run = f"wake{cells}"
    c = dict(c, dir=c["dir"] / run)
    c["dir"].mkdir(parents=True, exist_ok=True)
    init = c["dir"].parent / ".spiceinit"
    if init.is_file():
        (c["dir"] / ".spiceinit").write_text(init.read_text())
    out, minutes = ngspice(c, run, wake_deck(c, band, code, cells, t_end, run),
                           timeout_min=90)
    cpu = [ln.split("=", 1)[1] for ln in out.splitlines() if ln.startswith("cpu_minutes =")]
    if len(cpu) != 1:
        raise BenchError(f"{run}: no cpu_minutes line in its log")
    wave = measure.read_wrdata(c["dir"] / f"{run}.dat", list(SAVE))
    if wave["scale"][-1] < t_end * (1 - 1e-6):
        raise BenchError(f"{run} ended at {wave['scale'][-1]:g} s, short of {t_end:g} s")
    from bench import transistor
    states = transistor.read_states(c["dir"] / f"{run}_state.txt")
    res = analyse(c, wave, states)
    res.update({"cells": cells, "minutes": minutes, "cpu_minutes": float(cpu[0])})
    return res


def plot(c, runs, path):
    """fb - ref at each ref rise from pen, and the ring's frequency from en, a line a phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 5))
    for k, r in enumerate(runs):
        label = f"{r['cells']} delay cells, ring phase {r['ring_phase']:.2f}"
        ax[0].plot(np.arange(r["phase_error_ps"].size), r["phase_error_ps"] / 1e3, ".-",
                   ms=3, label=label)
        ax[1].plot(r["ring_t"] * 1e9, r["ring_f"] / 1e6, lw=0.8, label=label)
    ax[0].set_xlabel("reference cycle from pen's rise")
    ax[0].set_ylabel("fb - ref (ns)")
    ax[0].set_title(f"txpll wake from standby at {c['name']}, N = {N_DIV} (schematic)")
    ax[0].legend(fontsize=7)
    ax[1].set_xlabel("time from en at the core (ns); dashed: div_rst's release, pen")
    ax[1].set_ylabel("ring (MHz)")
    for r in runs[:1]:
        for x in (r["en_to_release_ns"], r["en_to_pen_ns"]):
            ax[1].axvline(x, color="gray", ls="--", lw=0.5)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def report(k, r):
    """One phase's lines: figures with the suffix _k, the counts and traces as notes."""
    out = [f"{name}_{k} = {r[name]:.6g}" for name in
           ("cells", "ring_phase", "ring_cycles_to_release", "en_to_release_ns",
            "f_ring_wake_mhz", "f_ring_release_mhz", "f_ring_pen_mhz", "f_ring_end_mhz",
            "first_fb_ns", "first_fb_after_fall_ns", "pen_after_fall_ns",
            "state_end", "code_end", "slips", "cpu_minutes")]
    out.append(f"note: phase {k}: fb edges a cycle from pen's rise (ref fall to ref fall): "
               + " ".join(str(int(n)) for n in r["counts"]))
    out.append(f"note: phase {k}: fb - ref at each ref rise from pen (ps): "
               + " ".join(f"{e:.0f}" for e in r["phase_error_ps"]))
    dec = []
    for s in r["decisions"]:
        cycle = int(np.argmin(np.abs(r["t_ref"] - (s["time_ns"] * 1e-9 - 0.6e-9))))
        dec.append(f"edge {cycle} sign {s['sign']} acc {s['acc']} gear {s['gear']} "
                   f"state {s['state']}")
    out.append(f"note: phase {k}: the logic's state at each edge from pen's rise: "
               + " ".join(str(s["state"]) for s in r["after"]))
    out.append(f"note: phase {k}: first valid decisions read by the logic (edge counted from "
               "the first ref rise after pen): " + "; ".join(dec))
    return out


# ---------------------------------------------------------------- entry

def main(argv=None):
    ap = argparse.ArgumentParser(description="the wake bench of txpll")
    ap.add_argument("--corner", help="design-time run at this corner, outside signoff")
    ap.add_argument("--dir", default="build/wake", help="design-time run folder")
    ap.add_argument("--band", type=int, help="design-time: preset band (skips the ring runs)")
    ap.add_argument("--code", type=int, help="design-time: preset code")
    ap.add_argument("--cells", help="design-time: comma list of delay-cell counts")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            c = local_corner(args.corner, Path(args.dir).resolve() / args.corner, [])
        else:
            if args.band is not None or args.cells:
                raise BenchError("--band, --code and --cells are design-time options "
                                 "(with --corner)")
            c = corner()
        phases = (tuple(int(x) for x in args.cells.split(",")) if args.cells
                  else PHASE_CELLS)
        t_start = time.time()
        target = N_DIV * F_REF

        cpu0 = loop.cpu_minutes()
        if args.band is not None:
            band, code = args.band, args.code
            print("note: design-time preset, no ring runs")
        else:
            band, code, _ = preset(c, target)
        preset_cpu = loop.cpu_minutes() - cpu0
        print(f"preset_band = {band}")
        print(f"preset_code = {code}")
        print(f"preset_cpu_minutes = {preset_cpu:.3g}")

        seq = cosim.sequence_times(T_START_NS)
        t_end = (seq["pen"] + CYCLES * PERIOD * 1e9 + 5.0) * 1e-9
        runs = together([lambda n=n: phase_run(c, band, code, n, t_end) for n in phases],
                        workers=WORKERS)
        plot(c, runs, c["dir"] / "wake.png")
        for k, r in enumerate(runs):
            for line in report(k, r):
                print(line)
        print(f"slips = {max(r['slips'] for r in runs)}")
        print(f"note: slips: reference cycles from pen's rise to {CYCLES} after it with other "
              f"than one fb edge, worst of the {len(runs)} ring phases; every figure from the "
              "whole transistor deck woken from standby by the logic's RTL")
        print(f"bench_minutes = {(time.time() - t_start) / 60:.3g}")
        print(f"cpu_minutes = {loop.cpu_minutes():.4g}")
    except (BenchError, measure.MeasureError) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {loop.cpu_minutes():.4g}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
