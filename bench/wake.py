#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/wake.py: the reduced deck's wake from standby
# ---------------------------------------------------------------------------
"""The wake bench of txpll: the reduced deck woken from standby at three ring phases.

signoff runs it once per corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
$SIGNOFF_CORNER; the design-time form takes --corner and --dir. A simulation that fails, or
a waveform that cannot be measured, exits non-zero with the reason.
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
from bench.run import (BAND_BITS, CODE_BITS, F_REF, N_DIV, BenchError, XTRTOL,  # noqa: E402
                       corner, deck_head, local_corner, ngspice, together)


# ---------------------------------------------------------------- constants

PERIOD = 1 / F_REF
F_TARGET = N_DIV * F_REF         # the ring at the loop's 1.2 GHz setting
F_TOLERANCE = 0.02               # the ring before pen against F_TARGET
DELAY_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
PHASE_CELLS = (0, 1, 3)          # delay cells on en's path into the core, one run each
WORKERS = 2                      # phase runs at once
CYCLES = 5                       # counted reference cycles from pen's rise
DECISIONS = 4                    # valid decisions needed after pen
T_START_NS = 2.0                 # the ref edge that takes the restart

# The logic's outputs change this long after the ref edge that sets them: its clock's gate
# and tree, its flops and the bridge's edge, as in the loop bench's logic block.
CLOCK_DELAY_NS = 0.6
OUTPUT_DELAY_NS = CLOCK_DELAY_NS + cosim.COSIM_DELAY_NS
EDGE_NS = cosim.DAC_EDGE_NS

# Preset band and code at each corner of the sign-off (loop bench at tt, model bench at
# ss_hot and ff_cold, signoff sim of b798d90, schematic), as in the duty bench. The run's
# own ring frequency over the reference period before pen checks them.
PRESET = {"tt": (13, 1106), "ss_hot": (24, 787), "ff_cold": (6, 1025)}

SAVE = ["v(ref)", "v(fb)", "v(en_core)", "v(pen)", "v(div_rst)", "v(ckdiv)", "v(sign)",
        "v(valid)"]


# ---------------------------------------------------------------- deck

def step(t_ns, rise):
    """PWL of a logic output that changes once, at t_ns, with the bridge's edge."""
    lo, hi = ("0", "{vdd}") if rise else ("{vdd}", "0")
    return f"PWL(0 {lo} {t_ns:.4f}n {lo} {t_ns + EDGE_NS:.4f}n {hi})"


def ref_pwl(t_end):
    """50 MHz with 100 ps edges, rising (50% point) at T_START_NS and every period after."""
    half, edge = PERIOD / 2, 100e-12
    pts, k = [(0.0, 0)], 0
    while T_START_NS * 1e-9 + k * half < t_end:
        t = T_START_NS * 1e-9 + k * half
        rising = k % 2 == 0
        pts.append((t - edge / 2, 0 if rising else 1))
        pts.append((t + edge / 2, 1 if rising else 0))
        k += 1
    return " ".join(f"{a:.6e} {'{vdd}' if b else 0}" for a, b in pts)


def logic_sources(band, code):
    """The logic's outputs from the restart on: en, band and code on the restart edge,
    div_rst low on ref's fall after the second edge, pen on the next fall. Band and code
    read zero while en is low, as the RTL holds them. Returns the lines and the net on
    each of the core's band, code and ratio pins."""
    seq = cosim.sequence_times(T_START_NS)
    t_en = seq["en"] + OUTPUT_DELAY_NS
    lines = [f"Ven_l      en_l      0 {step(t_en, True)}",
             f"Vdiv_rst_l div_rst_l 0 {step(seq['div_rst_low'] + OUTPUT_DELAY_NS, False)}",
             f"Vpen_l     pen_l     0 {step(seq['pen'] + OUTPUT_DELAY_NS, True)}",
             "Vlow_l     low_l     0 0",
             "Vhigh_l    high_l    0 {vdd}"]
    nets = ["en", "div_rst", "pen", "low", "high"]
    bits = ([(f"band{i}", band >> i & 1) for i in range(BAND_BITS)]
            + [(f"code{i}", code >> i & 1) for i in range(CODE_BITS)])
    ones = [name for name, bit in bits if bit]
    for name in ones:
        lines.append(f"V{name}_l {name}_l 0 {step(t_en, True)}")
    lines += [f"xlg_{n} {n}_l 0 0 vdd vdd {n} sky130_fd_sc_hd__buf_2" for n in nets + ones]

    # Outputs that stay low or high for the whole run share one buffer for each level.
    ratio = N_DIV - 10
    held = [(name, bit) for name, bit in bits if not bit] + [("r0", ratio & 1),
                                                              ("r1", ratio >> 1 & 1)]
    pins = {name: name for name in ones}
    pins.update({name: "high" if bit else "low" for name, bit in held})
    return "\n".join(lines), pins


def wake_deck(c, band, code, cells, t_end, run):
    """The reduced deck from standby, with cells delay cells and a buffer between the
    logic's en and the core's."""
    chain, node = [], "en"
    for k in range(cells):
        chain.append(f"xdly{k} {node} 0 0 vdd vdd en_d{k} {DELAY_CELL}")
        node = f"en_d{k}"
    chain.append(f"xben {node} 0 0 vdd vdd en_core sky130_fd_sc_hd__buf_2")
    sources, pins = logic_sources(band, code)
    band_pins = " ".join(pins[f"band{i}"] for i in range(BAND_BITS))
    code_pins = " ".join(pins[f"code{i}"] for i in range(CODE_BITS))
    return "\n".join([
        deck_head(c, f"wake from standby, reduced deck, {cells} delay cells on en"),
        "* KLU gives the same edges as the default solver in less time",
        ".options klu",
        "Vdd vdd 0 {vdd}",
        "",
        "* ---- reference, 100 ps edges through a kit buffer ----",
        f"Vrefsrc ref_l 0 PWL({ref_pwl(t_end)})",
        "xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "",
        "* ---- the logic's outputs ----",
        sources,
        "",
        "* ---- en into the core ----",
        *chain,
        "",
        "* ---- blocks as in txpll_core, output buffers left out ----",
        "xbias vdd 0 en_core ib_dac ib_pump ib_buf itail vref txpll_bias",
        f"xdac  vdd 0 en_core ib_dac {band_pins} {code_pins} itail ip_ref txpll_dac",
        "xpump vdd 0 en_core ib_pump ip_ref up dn vref itail txpll_pump",
        "xosc  vdd 0 en_core itail ib_buf xo ao ckdiv txpll_osc",
        f"xdiv  vdd 0 en_core div_rst ckdiv {pins['r0']} {pins['r1']} fb txpll_div",
        "xpfd  vdd 0 pen ref fb up dn txpll_pfd",
        "xbbpd vdd 0 pen ref up dn sign valid txpll_bbpd",
        "",
        "* ---- wire loads as in txpll_core ----",
        "Cw_itail itail  0 8f",
        "Cw_ckdiv ckdiv  0 4f",
        "Cw_fb    fb     0 10f",
        "Cw_ref   ref    0 6f",
        "Cw_up    up     0 3f",
        "Cw_dn    dn     0 3f",
        "Cw_xo    xo     0 3f",
        "Cw_ao    ao     0 3f",
        "Cw_ipref ip_ref 0 5f",
        "",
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


def one(edges, what):
    if edges.size != 1:
        raise BenchError(f"{what} {edges.size} times, expected once")
    return float(edges[0])


def analyse(c, wave):
    vdd = c["vdd"]
    vm = vdd / 2
    t = wave["scale"]
    t_en = one(measure.crossings(t, wave["v(en_core)"], vm, "rise"), "en rises at the core")
    t_rel = measure.crossings(t, wave["v(div_rst)"], vm, "fall")
    t_rel = one(t_rel[t_rel > t_en], "div_rst falls after en")
    t_pen = one(measure.crossings(t, wave["v(pen)"], vm, "rise"), "pen rises")

    # ring from en
    ck = measure.crossings(t, wave["v(ckdiv)"], vm, "rise")
    ck = ck[ck > t_en]
    phase, f_rel = ring_at(ck, t_rel)
    _, f_pen = ring_at(ck, t_pen)
    cycles_to_rel = float(np.interp(t_rel, ck, np.arange(ck.size)))
    f_wake = mean_frequency(ck, t_en + 15e-9, t_en + 25e-9)
    f_end = mean_frequency(ck, t[-1] - PERIOD, t[-1])
    # The preset is checked on the reference period before pen, with the pump at rest: from
    # pen on, the pump pulls the ring towards 600 MHz within a few cycles, whatever the preset.
    f_free = mean_frequency(ck, t_pen - PERIOD, t_pen)

    # fb a cycle, ref fall to ref fall, from pen's rise
    counts = loop.fb_counts(t, wave["v(ref)"], wave["v(fb)"], wave["v(pen)"], vdd, CYCLES)
    falls = measure.crossings(t, wave["v(ref)"], vm, "fall")
    first = falls[falls <= t_pen][-1]
    last = falls[falls >= first][CYCLES]
    t_ref = measure.crossings(t, wave["v(ref)"], vm, "rise")
    t_ref = t_ref[(t_ref > first) & (t_ref < last)]
    if t_ref.size != CYCLES:
        raise BenchError(f"{t_ref.size} ref rises in the {CYCLES} counted cycles")
    t_fb = measure.crossings(t, wave["v(fb)"], vm, "rise")
    pe = measure.edge_phase_error(t_ref, t_fb)
    fb_first = t_fb[t_fb > t_rel]
    if fb_first.size == 0:
        raise BenchError("no fb edge after the divider's release")

    # runts: every fb pulse after the release crosses 20%, 50% and 80% of vdd alike
    after = t >= t_rel
    rises = [measure.crossings(t[after], wave["v(fb)"][after], f * vdd, "rise").size
             for f in (0.2, 0.5, 0.8)]
    falls_fb = [measure.crossings(t[after], wave["v(fb)"][after], f * vdd, "fall").size
                for f in (0.2, 0.5, 0.8)]
    runts = max(rises) - min(rises) + max(falls_fb) - min(falls_fb)
    highs, lows = measure.pulse_widths(t, wave["v(fb)"], vm, t_rel)
    if highs.size == 0 or lows.size == 0:
        raise BenchError("no whole fb pulse after the divider's release")

    # sign and valid where the logic's clock samples them, on each ref rise from pen
    t_sample = t_ref + CLOCK_DELAY_NS * 1e-9
    valid = np.interp(t_sample, t, wave["v(valid)"]) > vm
    sign = np.interp(t_sample, t, wave["v(sign)"]) > vm
    decided = [(j, int(sign[j])) for j in range(CYCLES) if valid[j]]
    return {
        "ring_t": ck[1:] - t_en,
        "ring_f": 1 / np.diff(ck),
        "en_to_release_ns": (t_rel - t_en) * 1e9,
        "en_to_pen_ns": (t_pen - t_en) * 1e9,
        "ring_cycles_to_release": cycles_to_rel,
        "ring_phase": phase,
        "f_ring_wake_mhz": f_wake / 1e6,
        "f_ring_release_mhz": f_rel / 1e6,
        "f_ring_pen_mhz": f_pen / 1e6,
        "f_ring_end_mhz": f_end / 1e6,
        "f_ring_free_mhz": f_free / 1e6,
        "first_fb_ns": (fb_first[0] - t_rel) * 1e9,
        "first_fb_after_fall_ns": float((fb_first[0] - falls[falls <= fb_first[0]][-1]) * 1e9),
        "pen_after_fall_ns": (t_pen - first) * 1e9,
        "fb_high_min_ns": float(highs.min() * 1e9),
        "fb_low_min_ns": float(lows.min() * 1e9),
        "fb_runts": runts,
        "counts": counts,
        "slips": int(np.count_nonzero(counts != 1)),
        "phase_error_ps": pe * 1e12,
        "valid": valid,
        "sign": sign,
        "decisions": len(decided),
        "decided": decided,
    }


def phase_run(c, band, code, cells, t_end):
    run = f"wake{cells}"
    out, minutes = ngspice(c, run, wake_deck(c, band, code, cells, t_end, run), timeout_min=30)
    cpu = [ln.split("=", 1)[1] for ln in out.splitlines() if ln.startswith("cpu_minutes =")]
    if len(cpu) != 1:
        raise BenchError(f"{run}: no cpu_minutes line in its log")
    wave = measure.read_wrdata(c["dir"] / f"{run}.dat", SAVE)
    if wave["scale"][-1] < t_end * (1 - 1e-6):
        raise BenchError(f"{run} ended at {wave['scale'][-1]:g} s, short of {t_end:g} s")
    res = analyse(c, wave)
    res.update({"cells": cells, "minutes": minutes, "cpu_minutes": float(cpu[0])})
    return res


def plot(c, runs, path):
    """fb - ref at each ref rise from pen, and the ring's frequency from en, a line a phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 5))
    for r in runs:
        label = f"{r['cells']} delay cells, ring phase {r['ring_phase']:.2f}"
        ax[0].plot(np.arange(r["phase_error_ps"].size), r["phase_error_ps"] / 1e3, ".-",
                   ms=3, label=label)
        ax[1].plot(r["ring_t"] * 1e9, r["ring_f"] / 1e6, lw=0.8, label=label)
    ax[0].set_xlabel("reference cycle from pen's rise")
    ax[0].set_ylabel("fb - ref (ns)")
    ax[0].set_title(f"txpll wake from standby at {c['name']}, N = {N_DIV} "
                    "(reduced deck, schematic)")
    ax[0].legend(fontsize=7)
    ax[1].set_xlabel("time from en at the core (ns); dashed: div_rst's release, pen")
    ax[1].set_ylabel("ring (MHz)")
    for x in (runs[0]["en_to_release_ns"], runs[0]["en_to_pen_ns"]):
        ax[1].axvline(x, color="gray", ls="--", lw=0.5)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def report(k, r):
    """One phase's lines: figures with the suffix _k, the counts and traces as notes."""
    out = [f"{name}_{k} = {r[name]:.6g}" for name in
           ("cells", "ring_phase", "ring_cycles_to_release", "en_to_release_ns",
            "f_ring_wake_mhz", "f_ring_release_mhz", "f_ring_pen_mhz", "f_ring_end_mhz",
            "f_ring_free_mhz",
            "first_fb_ns", "first_fb_after_fall_ns", "pen_after_fall_ns",
            "fb_high_min_ns", "fb_low_min_ns", "fb_runts", "decisions", "slips",
            "cpu_minutes")]
    out.append(f"note: phase {k}: fb edges a cycle from pen's rise (ref fall to ref fall): "
               + " ".join(str(int(n)) for n in r["counts"]))
    out.append(f"note: phase {k}: fb - ref at each ref rise from pen (ps): "
               + " ".join(f"{e:.0f}" for e in r["phase_error_ps"]))
    out.append(f"note: phase {k}: valid and sign at each ref rise from pen, "
               f"{CLOCK_DELAY_NS} ns after it: "
               + " ".join(f"{int(v)}/{int(s)}" for v, s in zip(r["valid"], r["sign"])))
    return out


# ---------------------------------------------------------------- entry

def main(argv=None):
    ap = argparse.ArgumentParser(description="the wake bench of txpll")
    ap.add_argument("--corner", help="design-time run at this corner, outside signoff")
    ap.add_argument("--dir", default="build/wake", help="design-time run folder")
    ap.add_argument("--band", type=int, help="design-time: preset band")
    ap.add_argument("--code", type=int, help="design-time: preset code")
    ap.add_argument("--cells", help="design-time: comma list of delay-cell counts")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            c = local_corner(args.corner, Path(args.dir).resolve() / args.corner, [])
        else:
            if args.band is not None or args.code is not None or args.cells:
                raise BenchError("--band, --code and --cells are design-time options "
                                 "(with --corner)")
            c = corner()
        phases = (tuple(int(x) for x in args.cells.split(",")) if args.cells
                  else PHASE_CELLS)
        t_start = time.time()

        if (args.band is None) != (args.code is None):
            raise BenchError("--band and --code go together")
        if args.band is not None:
            band, code = args.band, args.code
            print("note: design-time preset")
        elif c["name"] in PRESET:
            band, code = PRESET[c["name"]]
        else:
            raise BenchError(f"no preset band and code for corner {c['name']}")
        print(f"preset_band = {band}")
        print(f"preset_code = {code}")

        seq = cosim.sequence_times(T_START_NS)
        t_end = (seq["pen"] + CYCLES * PERIOD * 1e9 + 0.5) * 1e-9
        runs = together([lambda n=n: phase_run(c, band, code, n, t_end) for n in phases],
                        workers=WORKERS)
        plot(c, runs, c["dir"] / "wake.png")
        for k, r in enumerate(runs):
            for line in report(k, r):
                print(line)
        print(f"slips = {max(r['slips'] for r in runs)}")
        print(f"runts = {max(r['fb_runts'] for r in runs)}")
        print(f"note: slips: reference cycles from pen's rise to {CYCLES} after it with other "
              f"than one fb edge, worst of the {len(runs)} ring phases, on the reduced deck "
              "woken from standby; runts: fb crossings after the release at 20 and 80% of vdd that "
              "differ in number from those at 50%")
        print(f"bench_minutes = {(time.time() - t_start) / 60:.3g}")

        off = [r for r in runs if abs(r["f_ring_free_mhz"] * 1e6 / F_TARGET - 1) > F_TOLERANCE]
        if off:
            raise BenchError(
                f"the ring runs at {off[0]['f_ring_free_mhz']:.1f} MHz before pen with "
                f"{off[0]['cells']} delay cells, over {F_TOLERANCE:.0%} from "
                f"{F_TARGET / 1e6:.0f} MHz: the preset band {band} and code {code} for "
                f"{c['name']} are stale")
        short = [r for r in runs if r["decisions"] < DECISIONS]
        if short:
            raise BenchError(f"{short[0]['decisions']} valid decisions after pen with "
                             f"{short[0]['cells']} delay cells, {DECISIONS} needed")
    except (BenchError, measure.MeasureError) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_minutes = {loop.cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
