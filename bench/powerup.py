#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/powerup.py: the band search from the supply's rise
# ---------------------------------------------------------------------------
"""The start from power-up: the supply rises from 0 to the corner's value in 20 ns, rst_n is
released as it ends and nothing is written, so the logic runs BIAS_WAIT and then the band
search at its reset ratio (N = 12) on its own.

Three ngspice runs at the corner:
  1. ring run: the tune fixture stepped over nine bands at mid code (0 to 31) gives the
     ring's frequency against the tail current at the osc's input;
  2. settled currents: bias, DAC and pump at rest into the ring's input network at their
     operating point with en high, the tail current at every band at mid code, and the
     slow gates (below) with en low;
  3. power-up: the same bias, DAC, pump and ring input network on transistors from the
     supply's rise, the logic's RTL in d_cosim (bench/cosim.py) on a digital reference, and a
     behavioural ring and divider: a digital oscillator at f(I) of run 1 over N, read from
     the tail current at each time point and gated by en and div_rst.
The figures: the search's end (FAIL or a band), the band it leaves against the band whose
settled current gives the least count error, the tail current over each of the search's
counts against its settled value, and when each slowly filtered gate of the tail's references
(gp, gc and pr) comes within a 0.05% step of the tail from its settled value.

signoff runs it once per corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR.
"""

from __future__ import annotations

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from bench import cosim  # noqa: E402
from bench.loop import T0_STEP, T_STEP, ring_deck, ring_point  # noqa: E402
from bench.run import (BAND_BITS, CODE_BITS, F_REF, N_DIV, BenchError, corner,  # noqa: E402
                       deck_head, ngspice, together)

# ---------------------------------------------------------------- constants

RAMP_NS = 20.0             # the supply's rise, 0 to the corner's value
MID_CODE = 1024            # the search's code
# ring run: from band 16 up, then down, so each step starts from a running ring; the low
# bands hold two or three steps, since one holds too few clk_out periods at ss_cold
RING_SETTINGS = ([(16, MID_CODE), (20, MID_CODE), (24, MID_CODE), (28, MID_CODE), (31, MID_CODE),
                  (12, MID_CODE)] + [(8, MID_CODE)] * 2 + [(4, MID_CODE)] * 2
                 + [(0, MID_CODE)] * 3)
# The run covers the logic's BIAS_WAIT (its cycles read from the RTL) and the search: band 16
# for 8 + 64 cycles, four binary steps of 4 + 64 and the two bracketing bands of 4 + 256, 864
# cycles, with 86 to spare.
SEARCH_CYCLES = 950
# ref and fb are digital and set no time point, so the step follows the bias and DAC alone;
# the oscillator reads the tail current once a time point
MAX_STEP = 50e-9
CTL_V_PER_A = 1e4          # the oscillator's control: 1 V per 100 uA
F_FLOOR = 1e3              # the oscillator's least frequency (d_osc takes no zero)
LONG_COUNT = 256           # the search's bracketing count, in reference cycles
SETTLE_SKIP_CYCLES = 4     # a band's count starts after the search's 4 settling cycles (8 for
                           # the first band, which also waits for the divider)
# The slow nodes from the supply, each with the step that moves the tail by 0.05% (of about
# 120 uA): gp, the band and code units' gate (gm/ID 7.5); gc, the code units' gate (weak
# inversion, 20 /V, on 5.6 uA at mid code); pr, the gate of the bias's 4 uA floor into itail
# (gm/ID about 8).
STANDBY_NODES = {"xdac.gp": 0.07e-3, "xdac.gc": 0.5e-3, "xbias.pr": 2e-3}
# what the power-up run writes: the tail current, the slow nodes and the logic's outputs
WAVE = (["i(vsense)"] + [f"v({n})" for n in STANDBY_NODES]
        + [f"v({n})" for n in ["en", "div_rst", "search_fail"]]
        + [f"v(band{i})" for i in range(BAND_BITS)] + [f"v(code{i})" for i in range(CODE_BITS)])
T_CLK0 = 5e-9              # the reference's first rise
CLOCK = "powerup_clock.txt"
TIMEOUT_MIN = 30
REVERSAL = re.compile(r"Error: time reversal \(([-+.e0-9]+)->([-+.e0-9]+)\) in Icarus Shim VPI!")

ANALOG = f"""\
* ---- bias, DAC, pump at rest and the ring's input network, as in the core ----
.include {ROOT}/bench/behav/txpll_ring_input.spice
xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac  vdd 0 en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+     code6 code7 code8 code9 code10 itail ip_ref txpll_dac
xpump vdd 0 en ib_pump ip_ref up dn vref itail txpll_pump
Vup up 0 0
Vdn dn 0 0
* the tail current into the ring's own input network, read by Vsense
Vsense itail isense 0
xringin vdd 0 en isense txpll_ring_input
* the duty buffers' and output buffers' bias, a diode as in the dac bench
XMPB ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_itail itail 0 8f
"""


def run_end():
    """The transient's stop time: the supply's rise, BIAS_WAIT and the search."""
    text = (ROOT / "rtl" / "txpll_logic.sv").read_text()
    hits = re.findall(r"\blocalparam\s+int\s+BIAS_WAIT_CYCLES\s*=\s*(\d+)\s*;", text)
    if len(hits) != 1:
        raise BenchError(f"rtl/txpll_logic.sv: {len(hits)} BIAS_WAIT_CYCLES found, expected one")
    return RAMP_NS * 1e-9 + (int(hits[0]) + SEARCH_CYCLES) / F_REF


# ---------------------------------------------------------------- run 1: the ring's f(I)

def ring_curve(c):
    """(tail current, f_ring) pairs of the stepped ring run, sorted by current; the ring's
    frequency must rise with the current."""
    run = "powerup_ring"
    ngspice(c, run, ring_deck(c, c["temp"], RING_SETTINGS).replace("ring.dat", f"{run}.dat"),
            timeout_min=TIMEOUT_MIN)
    wave = measure.read_wrdata(c["dir"] / f"{run}.dat", ["v(clk_out)", "i(xosc:itail)"])
    pts, i = [], 0
    while i < len(RING_SETTINGS):
        k = i
        while k + 1 < len(RING_SETTINGS) and RING_SETTINGS[k + 1] == RING_SETTINGS[i]:
            k += 1
        t_lo = T0_STEP + i * T_STEP + 2e-9
        t_hi = T0_STEP + (k + 1) * T_STEP - 0.1e-9
        i = k + 1
        f, itail = ring_point(wave["scale"], wave["v(clk_out)"], wave["i(xosc:itail)"],
                              t_lo, t_hi, c["vdd"])
        pts.append((itail, f))
    pts.sort()
    for itail, f in pts:
        print(f"note: ring run {itail * 1e6:8.3f} uA {f / 1e6:8.2f} MHz")
    if any(b[1] <= a[1] or b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise BenchError(f"ring run: the frequency does not rise with the current: {pts}")
    return pts


def f_ring(curve, i):
    """The ring's frequency at tail current i as the power-up deck's pwl() takes it: linear
    between the points of the curve (with 0 Hz at 0 A) and on from the end pairs."""
    pts = [(0.0, 0.0)] + list(curve)
    j = min(max(np.searchsorted([p[0] for p in pts], i), 1), len(pts) - 1)
    (i0, f0), (i1, f1) = pts[j - 1], pts[j]
    return max(f0 + (i - i0) * (f1 - f0) / (i1 - i0), 0.0)


# ---------------------------------------------------------------- run 2: settled currents

def settled_deck(c):
    bits = [f"band{i}" for i in range(BAND_BITS)] + [f"code{i}" for i in range(CODE_BITS)]
    lines = [deck_head(c, "power-up, settled currents"), "Vdd vdd 0 {vdd}", ANALOG,
             "Ven en 0 {vdd}"]
    lines += [f"V{b} {b} 0 0" for b in bits]
    lines += [".control", "set num_threads=1"]
    for k in range(CODE_BITS):
        lines.append(f"alter Vcode{k} dc={c['vdd'] if (MID_CODE >> k) & 1 else 0}")
    for band in range(2 ** BAND_BITS):
        lines += [f"alter Vband{k} dc={c['vdd'] if (band >> k) & 1 else 0}"
                  for k in range(BAND_BITS)]
        lines += ["op", f"echo settled_band {band}", "print i(vsense)"]
    lines += ["alter Ven dc=0", "op"]
    lines += [f"echo settled_standby {n}\nprint v({n})" for n in STANDBY_NODES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_settled(out):
    """From the settled run's output: {band: tail current at mid code} with en high and
    {node: voltage} with en low. A band or node not read fails."""
    tail, standby, key = {}, {}, None
    for ln in out.splitlines():
        words = ln.split()
        if words[:1] == ["settled_band"]:
            key = int(words[1])
        elif words[:1] == ["settled_standby"]:
            key = words[1]
        elif key is not None and "=" in ln and ln.split("=")[0].strip().startswith(("i(", "v(")):
            (standby if isinstance(key, str) else tail)[key] = float(ln.split("=")[1])
            key = None
    if sorted(tail) != list(range(2 ** BAND_BITS)) or sorted(standby) != sorted(STANDBY_NODES):
        raise BenchError(f"settled run: {len(tail)} of {2 ** BAND_BITS} bands and "
                         f"{len(standby)} of {len(STANDBY_NODES)} standby levels read")
    return tail, standby


def settled(c):
    out, _ = ngspice(c, "powerup_settled", settled_deck(c), timeout_min=TIMEOUT_MIN)
    return read_settled(out)


# ---------------------------------------------------------------- run 3: from the supply

def clock_file(path, t_end):
    """The reference as a digital clock (d_source vectors): rising edges at T_CLK0 + k/F_REF.
    Returns the rising edges' times."""
    n = int(math.ceil((t_end - T_CLK0) * F_REF)) + 1
    rises = [T_CLK0 + k / F_REF for k in range(n)]
    rows = ["* the reference, generated by bench/powerup.py"]
    for t in rises:
        rows += [f"{t:.6e} 1s", f"{t + 0.5 / F_REF:.6e} 0s"]
    Path(path).write_text("\n".join(rows) + "\n")
    return np.array(rises)


def powerup_deck(c, curve, t_end):
    # the curve from a near-zero frequency at zero current, and on from its top pair to
    # twice its top current, as f_ring() takes it
    (i1, f1), (i2, f2) = curve[-2], curve[-1]
    pts = [(0.0, F_FLOOR)] + list(curve) + [(2 * i2, f2 + i2 * (f2 - f1) / (i2 - i1))]
    ctl = " ".join(f"{i * CTL_V_PER_A:.6e}" for i, _ in pts)
    freq = " ".join(f"{max(f, F_FLOOR) / N_DIV:.6e}" for _, f in pts)
    lines = [deck_head(c, "power-up"),
             f"Vdd vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})",
             ANALOG,
             "* ---- reference: a digital clock into the logic (bench/cosim.py's lg_ref) ----",
             "* A threshold crossing on an analog ref cost each edge some nine Newton iterations.",
             f"Apu_ref [lg_ref] pu_ref",
             f'.model pu_ref d_source input_file="{CLOCK}"',
             "* the detector outputs held low (not used by the search)",
             "Vsign sign 0 0",
             "Vvalid valid 0 0",
             "* ---- ring and divider, behavioural: f(I) of the ring run over N as a digital",
             "* oscillator on the tail current (1 V per 100 uA), gated by en and div_rst as the",
             "* core's divider; its edges and the clock's set no analog time point",
             f"Bctl ctl 0 V = i(vsense)*{CTL_V_PER_A:g}",
             "Apu_osc ctl pu_osc pu_osc",
             f".model pu_osc d_osc(cntl_array=[{ctl}] freq_array=[{freq}] duty_cycle=0.5"
             " init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
             "Apu_divn lg_div_rst pu_divn pu_inv",
             ".model pu_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
             "Apu_run [lg_en pu_divn pu_osc] lg_fb pu_and",
             ".model pu_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
             cosim.logic_block(c["dir"], ROOT, band=0, code=0, ratio=2, ref_net=None,
                               fb_net=None, vss_net="0", release_ns=RAMP_NS,
                               include_cells=False),
             "* search_fail, read by the bench",
             "Apu_flag [lg_search_fail] [search_fail] lg_dac",
             ".save " + " ".join(WAVE),
             ".control",
             "set num_threads=1",
             f"tran 1n {t_end:.4e} 0 {MAX_STEP:.4e}",
             "let tend = time[length(time) - 1]",
             "print tend",
             "wrdata powerup.dat " + " ".join(WAVE),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(wave, names, times, vdd):
    """{name: array of 0/1} of the nets at times; a level within 10% of vdd from vdd/2 fails."""
    out = {}
    for n in names:
        v = np.interp(times, wave["scale"], wave[f"v({n})"])
        if np.any(np.abs(v - vdd / 2) < 0.1 * vdd):
            raise BenchError(f"{n} is not a level at one of the logic's cycles")
        out[n] = (v > vdd / 2).astype(int)
    return out


def search_windows(wave, rises, vdd, t_end):
    """The search read from the logic's outputs once a cycle (outputs change on ref's rise,
    div_rst on its fall): (start_s, end_s, failed, final band) and the counts as
    (band, t_from_s, t_to_s, cycles), each from its band's load plus the settling cycles to
    the next load."""
    # from 1 us: the kit buffers that stand for the logic's outputs float near vdd/2 while
    # the supply rises and come down over some 200 ns
    rises = rises[(rises > RAMP_NS * 1e-9 + 1e-6) & (rises + 0.75 / F_REF < t_end)]
    lv = levels(wave, ["en", "search_fail"] + [f"band{i}" for i in range(BAND_BITS)]
                + [f"code{i}" for i in range(CODE_BITS)], rises + 0.25 / F_REF, vdd)
    div = levels(wave, ["div_rst"], rises + 0.75 / F_REF, vdd)["div_rst"]
    band = sum(lv[f"band{i}"] << i for i in range(BAND_BITS))
    code = sum(lv[f"code{i}"] << i for i in range(CODE_BITS))
    on = np.nonzero(lv["en"])[0]
    if not on.size:
        raise BenchError("the logic never raised en (no search)")
    k0 = int(on[0])
    # the search ends on the edge whose fall raises div_rst again (WAKE or FAIL)
    ends = [k for k in range(k0 + 4, rises.size) if div[k] and not div[k - 1]]
    if not ends:
        raise BenchError(f"the search did not end by {t_end * 1e6:.1f} us")
    k1 = ends[0]
    if set(code[k0:k1]) != {MID_CODE}:
        raise BenchError(f"the search ran at codes {sorted(set(code[k0:k1]))}")
    # the search's schedule from its first edge: band 16 settles 8 cycles and counts 64, four
    # binary steps settle 4 and count 64, the two bracketing bands settle 4 and count 256
    loads, k = [k0], k0 + 8 + 64
    for cycles in [64] * 4 + [256] * 2:
        loads.append(k)
        k += SETTLE_SKIP_CYCLES + cycles
    loads.append(k)
    moved = [k for k in range(k0 + 1, k1 + 1) if band[k] != band[k - 1]]
    if k1 != loads[-1] or not set(moved) <= set(loads):
        raise BenchError(f"the search's edges ({k0} to {k1}, bands loaded at {moved}) do not "
                         f"follow its schedule ({loads})")
    counts = []
    for a, b in zip(loads, loads[1:]):
        skip = SETTLE_SKIP_CYCLES * (2 if a == k0 else 1)
        counts.append((int(band[a]), rises[a + skip], rises[b], b - a - skip))
    failed = bool(lv["search_fail"][k1])
    return (rises[k0], rises[k1], failed, int(band[k1])), counts


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def run_bench(c):
    (curve, (tail_set, standby_set)) = together([lambda: ring_curve(c), lambda: settled(c)], 2)
    t_end = run_end()
    rises = clock_file(c["dir"] / CLOCK, t_end)
    out, _ = ngspice(c, "powerup", powerup_deck(c, curve, t_end), timeout_min=TIMEOUT_MIN,
                     allowed=REVERSAL)
    # Icarus ahead of ngspice: a time step rejected after the logic had run to its end. The
    # logic waits for ngspice to catch up, so an input is taken up to that gap late.
    gaps = [float(a) - float(b) for a, b in REVERSAL.findall(out)]
    if gaps and max(gaps) > MAX_STEP:
        raise BenchError(f"the logic ran {max(gaps) * 1e9:.2f} ns ahead of ngspice, more "
                         f"than a time step")
    print(f"note: {len(gaps)} time steps rejected after the logic had run (the logic ahead by "
          f"{max(gaps, default=0) * 1e9:.2f} ns at most; ns of timing move no count)")
    tend = [ln for ln in out.splitlines() if ln.startswith("tend")]
    if not tend or "fail" in tend[0].lower() or float(tend[0].split("=")[1]) < t_end * (1 - 1e-6):
        raise BenchError("the power-up transient stopped before its end")
    wave = measure.read_wrdata(c["dir"] / "powerup.dat", WAVE)
    t, itail = wave["scale"], wave["i(vsense)"]
    (t_search, t_found, failed, band), counts = search_windows(wave, rises, c["vdd"], t_end)
    # each band's long count at its settled current (mid code) through the ring run's f(I),
    # and its error from 256: the band the search should leave is the one with the least
    f_set = {b: f_ring(curve, i) for b, i in tail_set.items()}
    target = N_DIV * F_REF
    error = {b: abs(LONG_COUNT * f / target - LONG_COUNT) for b, f in f_set.items()}
    nearest = min(error, key=lambda b: (error[b], b))

    worst = 0.0
    print(f"note: supply 0 to {c['vdd']:g} V in {RAMP_NS:g} ns, rst_n released at {RAMP_NS:g} ns, "
          f"no register write; search from {t_search * 1e6:.2f} to {t_found * 1e6:.2f} us")
    for b, t0, t1, cycles in counts:
        sel = (t >= t0) & (t <= t1)
        if np.count_nonzero(sel) < 2:
            raise BenchError(f"band {b}'s count from {t0 * 1e6:.3f} us: no samples")
        mean = float(np.trapezoid(itail[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        err = (mean / tail_set[b] - 1) * 100
        worst = max(worst, abs(err))
        print(f"note: band {b:2d} count {t0 * 1e6:7.3f} to {t1 * 1e6:7.3f} us: tail "
              f"{mean * 1e6:8.3f} uA against settled {tail_set[b] * 1e6:8.3f} uA, {err:+.3f}%, "
              f"{cycles} cycles at {f_ring(curve, mean) / 1e6:.2f} MHz ring")
    # each slow node from the supply: the last time before the search's en edge that it lay
    # further than its step from its settled value
    pre = t < t_search
    for node, tol in STANDBY_NODES.items():
        v = wave[f"v({node})"]
        off = np.nonzero(pre & (np.abs(v - standby_set[node]) > tol))[0]
        if off.size and off[-1] == np.count_nonzero(pre) - 1:
            print(f"note: {node} still {v[off[-1]] - standby_set[node]:+.4f} V from settled at "
                  f"the search's en edge")
        t_in = float(t[off[-1]]) if off.size else 0.0
        print(f"{node.split('.')[1]}_settle_us = {(t_in - RAMP_NS * 1e-9) * 1e6:.4g}")
    print(f"tail_error_pct = {worst:.4g}")
    print(f"search_fail = {int(failed)}")
    if failed:
        # FAIL leaves en low and band at zero: the bracketing bands are the last two counted
        band = counts[-1][0]
        print(f"note: the search failed between bands {counts[-2][0]} and {counts[-1][0]}")
    else:
        print(f"band = {band}")
    print(f"band_nearest = {nearest}")
    excess = LONG_COUNT if failed else error[band] - error[nearest]
    print(f"band_excess_counts = {excess:.4g}")
    print(f"note: settled long counts: band {band} {LONG_COUNT * f_set[band] / target:.2f}, band "
          f"{nearest} {LONG_COUNT * f_set[nearest] / target:.2f} against {LONG_COUNT}, from the "
          f"settled tail currents at mid code through the ring run's f(I); band_excess_counts "
          f"{LONG_COUNT} stands for a failed search (schematic; ring and divider behavioural)")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def main():
    try:
        run_bench(corner())
    except (BenchError, OSError, ValueError, measure.MeasureError) as e:
        print(f"powerup bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
