#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/loop.py: the loop and model benches of txpll
# ---------------------------------------------------------------------------
"""The loop bench of txpll in the specification's two-run form, and with --model the model
bench: its own ring, block and wake runs at the corner, the fit and the model alone.

signoff runs it once per corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; the
design-time form takes --corner and --dir. Every deck and log stays in the run folder.
Each figure is printed as "name = number" with a note naming the run that made it. A
simulation that fails, or a waveform that cannot be measured, exits non-zero with the
reason and never prints a figure.
"""

from __future__ import annotations

import argparse
import inspect
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from bench import cosim  # noqa: E402

from bench.run import (BAND_BITS, CODE_BITS, F_REF, N_DIV, BEHAVIOURAL,  # noqa: E402
                       BenchError, WORKERS, XTRTOL, corner, deck_head, local_corner,
                       ngspice, together)


# ---------------------------------------------------------------- constants

T0_STEP, T_STEP = 14e-9, 12e-9   # ring runs: ring start-up, then one setting every 12 ns
# The low-threshold ring leaves its balanced operating point slowly (first clk_out edge 13 ns
# after the op at tt band 8, none by 30 ns at ss_hot band 20; bench/drift.sp, design-time,
# schematic), and a ring still growing runs fast, so each ring run starts it unbalanced.
RING_KICK = {"xosc.o1p": 1.5, "xosc.o1n": 0.3}
SEARCH_BANDS = (6, 14)           # the band search's first held runs, at mid code
SEARCH_RUNS = 8
MIN_PERIODS = 6                  # clk_out periods a ring point needs (even)
RING_CODES = (512, 1024, 1536)
MID_CODE = 1024
TEMP_INWARD = 10.0

T_START_NS = 100.0               # the ref edge that takes the restart write
T_PHASE_STEP = 0.3e-6            # the 1 ns reference phase step of the whole loop (--whole)
T_SETTLE_STEP = 0.8e-6           # the settling run's step, once the wake of bias and DAC has passed
STEP_S = 1e-9
T_END = 1.7e-6                   # whole transistor loop (--whole)
SETTLE_MODEL_CYCLES = 360        # the model's run that sets the settling run's end
SETTLE_MAX_STEP = 200e-12        # no 600 MHz waveform in the settling run: edges set the steps
LOCK_WINDOW = 20                 # cycles
FB_COUNT_CYCLES = 20             # reference cycles from pen whose fb edges are counted (F2)
FREEZE_CYCLES = 4                # the logic's frozen edges after TRACK's entry
DIV_LEAD = 5.5                   # ring cycles from the divider's release to its first fb edge

RUN_NOTES = {
    "ring": "note: preset_band, preset_code, ring_khz_per_lsb and code_gain_error_pct from the ring runs",
    "settle": "note: phase_error_ps and spur_dbc from the settling run",
    "transistor": "note: power_analog_mw and ring_error_pct from the transistor run",
    "both": "note: locked and model_error_pct from the settling run and the transistor run",
}


# ---------------------------------------------------------------- ring runs

def step_sources(settings, vdd, edge=100e-12):
    """PWL sources on the buffers' inputs band*_l and code*_l: settings[i] from
    T0_STEP + i T_STEP (the first from t = 0), with 100 ps edges."""
    out = []
    for name, width, pick in (("band", BAND_BITS, 0), ("code", CODE_BITS, 1)):
        for k in range(width):
            level = [(s[pick] >> k) & 1 for s in settings]
            pts = [(0.0, level[0])]
            for i in range(1, len(settings)):
                if level[i] != level[i - 1]:
                    t = T0_STEP + i * T_STEP
                    pts += [(t - edge / 2, level[i - 1]), (t + edge / 2, level[i])]
            pwl = " ".join(f"{t:.5e} {vdd if v else 0}" for t, v in pts)
            out.append(f"v{name}{k} {name}{k}_l 0 PWL({pwl})")
    return "\n".join(out)


def inward_temp(temp):
    """10 C towards the inside of the temperature range (towards tt's 27 C)."""
    mid = 27.0
    if abs(temp - mid) < 1e-9:
        return temp + TEMP_INWARD
    return temp - TEMP_INWARD if temp > mid else temp + TEMP_INWARD


def ring_point(t, clk, itail, t_lo, t_hi, vdd):
    """f_ring and the mean tail current over the whole clk_out periods in [t_lo, t_hi]."""
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    edges = edges[(edges >= t_lo) & (edges <= t_hi)]
    # An even number of periods is taken: the XOR's pulses from the ring's two edges
    # alternate by about 1%, so an odd count reads one of them once more.
    if edges.size % 2 == 0:
        edges = edges[:-1]
    if edges.size < MIN_PERIODS + 1:
        raise BenchError(f"ring point {t_lo * 1e9:.1f} to {t_hi * 1e9:.1f} ns: "
                         f"{max(edges.size - 1, 0)} clk_out periods, need {MIN_PERIODS}")
    f_clk = (edges.size - 1) / (edges[-1] - edges[0])
    sel = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(sel) < 2:
        raise BenchError("ring point: no tail current samples in its window")
    i_mean = float(np.trapezoid(itail[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return f_clk / 2, i_mean


def ring_deck(c, temp, settings):
    """One ring run: the tune fixture at temp, from the operating point of the first
    setting, stepping to the others (a held run has one setting)."""
    t_end = T0_STEP + len(settings) * T_STEP
    return "\n".join([deck_head(c, "ring run"),
                      f".include {ROOT}/bench/tune_fixture.spice",
                      step_sources(settings, c["vdd"]),
                      ".ic " + " ".join(f"v({n})={v}" for n, v in RING_KICK.items()),
                      ".probe i(xosc,4)",
                      ".save v(clk_out)",
                      ".control", "set num_threads=1",
                      f"option temp={temp:g}",
                      f"tran 5p {t_end:.5e} 0 33p",
                      "wrdata ring.dat v(clk_out) i(xosc:itail)",
                      ".endc", ".end"]) + "\n"


def ring_runs(c, runs, name, workers=WORKERS):
    """runs: [(temp, settings)], each one transient in the tune fixture from the operating
    point of its first setting, run side by side (workers at once). Returns one dict
    a run, {(band, code): (f_ring, itail)}, and the minutes."""
    t0 = time.time()

    def one(k, temp, settings):
        run = f"{name}_{k}"
        ngspice(c, run, ring_deck(c, temp, settings).replace("ring.dat", f"{run}.dat"),
                timeout_min=25)
        wave = measure.read_wrdata(c["dir"] / f"{run}.dat", ["v(clk_out)", "i(xosc:itail)"])
        pts = {}
        for i, s in enumerate(settings):
            t_lo = T0_STEP + i * T_STEP + 2e-9
            t_hi = T0_STEP + (i + 1) * T_STEP - 0.1e-9
            pts[s] = ring_point(wave["scale"], wave["v(clk_out)"], wave["i(xosc:itail)"],
                                t_lo, t_hi, c["vdd"])
        return pts

    out = together([lambda k=k, r=r: one(k, *r) for k, r in enumerate(runs)], workers)
    return out, (time.time() - t0) / 60


def fit_ring(points, i0, f_nom):
    """f_ring(I) - f_nom as a0 + a1 (I - i0) + a2 (I - i0)^2, least squares over points
    [(itail, f_ring)]; with fewer than four points, a straight line."""
    i = np.array([p[0] for p in points]) - i0
    f = np.array([p[1] for p in points]) - f_nom
    if i.size < 2 or np.ptp(i) <= 0:
        raise BenchError("ring fit: the points do not span any tail current")
    deg = 2 if i.size >= 4 else 1
    coef = np.polyfit(i, f, deg)[::-1]
    a = [float(x) for x in coef] + [0.0] * (3 - coef.size)
    if not a[1] > 0:
        raise BenchError(f"ring fit: the frequency does not rise with the current ({a[1]:g} Hz/A)")
    resid = f - (a[0] + a[1] * i + a[2] * i * i)
    return {"i0": i0, "a0": a[0], "a1": a[1], "a2": a[2],
            "worst_pct": float(np.max(np.abs(resid) / (f + f_nom)) * 100)}


def code_for(points, band, target):
    """The code of band that gives target (f_ring), from its ring points: linear between
    the two that bracket it (or the nearer pair)."""
    pts = sorted((code, f) for (b, code), (f, _) in points.items() if b == band)
    codes = np.array([p[0] for p in pts], dtype=float)
    freqs = np.array([p[1] for p in pts])
    if codes.size < 2 or np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band}: the frequency does not rise with the code: {pts}")
    j = int(np.clip(np.searchsorted(freqs, target), 1, codes.size - 1))
    slope = (freqs[j] - freqs[j - 1]) / (codes[j] - codes[j - 1])
    code = int(round(codes[j - 1] + (target - freqs[j - 1]) / slope))
    if not 0 <= code < 2 ** CODE_BITS:
        raise BenchError(f"band {band}: the target needs code {code}, off the DAC")
    return code


def band_position(bands, freqs, target):
    """Where target (f_ring) lies among the bands measured at mid code, as a fractional
    band: linear in log f between the two that bracket it, or on from the nearer end pair
    (the band steps are close to geometric)."""
    order = np.argsort(bands)
    b = np.asarray(bands, dtype=float)[order]
    f = np.log(np.asarray(freqs, dtype=float)[order])
    if b.size < 2:
        raise BenchError("band search: needs two bands")
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"the frequency does not rise with the band: {list(zip(bands, freqs))}")
    x = math.log(target)
    j = int(np.clip(np.searchsorted(f, x), 1, b.size - 1))
    return float(b[j - 1] + (x - f[j - 1]) * (b[j] - b[j - 1]) / (f[j] - f[j - 1]))


def band_search(c, target, workers=WORKERS):
    """The band whose mid code lies nearest target: held runs at mid code, first at
    SEARCH_BANDS, then each at the band that those measured place the target in, until
    that band has been measured. Returns the band, {band: (f_ring, itail)} and minutes."""
    top = 2 ** BAND_BITS - 1
    seen, minutes, todo = {}, 0.0, list(SEARCH_BANDS)
    for k in range(SEARCH_RUNS):
        res, m = ring_runs(c, [(c["temp"], [(b, MID_CODE)]) for b in todo], f"ring_search{k}",
                           **({} if workers == WORKERS else {"workers": workers}))
        minutes += m
        seen.update({b: r[(b, MID_CODE)] for b, r in zip(todo, res)})
        bands = sorted(seen)
        x = band_position(bands, [seen[b][0] for b in bands], target)
        band = int(round(min(max(x, 0.0), top)))
        if band in seen:
            if not -0.5 <= x <= top + 0.5:
                raise BenchError(f"the target {target:g} Hz lies outside the bands at mid code "
                                 f"(band {band}: {seen[band][0]:g} Hz)")
            return band, seen, minutes
        todo = [band]
    raise BenchError(f"band search: no band found in {SEARCH_RUNS} steps ({sorted(seen)})")


def ring_step(c, target):
    """Step 1: the band search, then that band and its two neighbours at the outer codes,
    and the band at mid code, at the corner's temperature and 10 C inward, each setting its
    own transient from its own operating point; and the band's three codes stepped in one
    transient a temperature, for the stepped readings beside the held ones (F3).

    The preset code comes from held settings, because a stepped code reads whatever the
    DAC has reached by then (doc/notes/loop-ring-stepped-code.md)."""
    band0, search, m1 = band_search(c, target)
    bands = [b for b in (band0 - 1, band0, band0 + 1) if 0 <= b < 2 ** BAND_BITS]
    temp, temp_in = c["temp"], inward_temp(c["temp"])
    outer = (RING_CODES[0], RING_CODES[-1])
    held_set = ([(t, b, k) for t in (temp, temp_in) for b in bands for k in outer]
                + [(temp_in, band0, MID_CODE)])
    stepped_runs = [(t, [(band0, k) for k in RING_CODES]) for t in (temp, temp_in)]
    res, m2 = ring_runs(c, stepped_runs + [(t, [(b, k)]) for t, b, k in held_set],
                        "ring_codes")
    stepped = dict(zip((temp, temp_in), res[:2]))
    held = {s: r[s[1:]] for s, r in zip(held_set, res[2:])}
    held.update({(temp, b, MID_CODE): search[b] for b in bands if b in search})
    at = {s[1:]: v for s, v in held.items() if s[0] == temp}

    # Of the three bands, the one whose code for the target lies on the DAC and nearest
    # mid code is taken: the search's interpolation can miss by a band.
    codes, misses = {}, []
    for b in bands:
        try:
            codes[b] = code_for(at, b, target)
        except BenchError as e:
            misses.append(str(e))
    if not codes:
        raise BenchError("no band of " + ", ".join(map(str, bands)) + " reaches the target: "
                         + "; ".join(misses))
    band = min(codes, key=lambda b: abs(codes[b] - MID_CODE))
    code = codes[band]

    def gain(pts, b):
        return (pts[(b, outer[1])][0] - pts[(b, outer[0])][0]) / (outer[1] - outer[0])

    gain_op, gain_held0, gain_step = gain(at, band), gain(at, band0), gain(stepped[temp], band0)
    if not (gain_op > 0 and gain_held0 > 0):
        raise BenchError(f"bands {band}, {band0}: no code gain from the held settings "
                         f"({gain_op:g}, {gain_held0:g} Hz/LSB)")
    per_10c = TEMP_INWARD / abs(temp_in - temp)
    f0, f1 = held[(temp, band0, MID_CODE)][0], held[(temp_in, band0, MID_CODE)][0]
    s0, s1 = stepped[temp][(band0, MID_CODE)][0], stepped[temp_in][(band0, MID_CODE)][0]
    own = sorted((k, i) for (b, k), (_, i) in at.items() if b == band)
    i_preset = float(np.interp(code, [k for k, _ in own], [i for _, i in own]))
    ring = [{"band": b, "code": k, "temp": t, "itail": i, "f_ring": f, "form": "held"}
            for (t, b, k), (f, i) in held.items() if b in bands]
    fit_pts = [(i, f) for (b, _), (f, i) in at.items() if b in bands]
    return {"band": band, "code": code, "gain_step": gain_step, "gain_op": gain_op,
            "code_gain_error_pct": abs(gain_step / gain_held0 - 1) * 100,
            "drift_band": band0, "drift_pct": abs(f1 / f0 - 1) * 100 * per_10c,
            "drift_stepped_pct": abs(s1 / s0 - 1) * 100 * per_10c,
            "drift_lsb": (f1 - f0) / gain_held0 * per_10c, "temps": (temp, temp_in),
            "ring": ring, "fit": fit_ring(fit_pts, i_preset, target),
            "minutes": m1 + m2, "band_pass": {b: v[0] for b, v in search.items()}}


# ---------------------------------------------------------------- the settling run

def ref_pwl(t_end, t_step, step_s, edge=100e-12):
    """A 50 MHz square wave, rising (50% point) at whole periods from 20 ns, falling half a
    period later; from t_step on every edge comes step_s later (the phase step)."""
    half = 0.5 / F_REF
    pts, k = [(0.0, 0)], 2
    while k * half < t_end:
        t = k * half + (step_s if k * half >= t_step else 0.0)
        rising = k % 2 == 0
        pts.append((t - edge / 2, 0 if rising else 1))
        pts.append((t + edge / 2, 1 if rising else 0))
        k += 1
    return " ".join(f"{a:.6e} {'{vdd}' if b else 0}" for a, b in pts)


def release_time(t_start_ns=T_START_NS, clk_delay_ns=0.6):
    """When div_rst falls at the divider: on ref's fall after the second edge after the
    restart, plus the logic's clock, output and buffer delays (estimates). The divider's
    first fb edge, DIV_LEAD ring cycles later, then lands near ref's rise."""
    seq = cosim.sequence_times(t_start_ns)
    return (seq["div_rst_low"] + clk_delay_ns + cosim.COSIM_DELAY_NS + cosim.DAC_EDGE_NS
            + 0.1) * 1e-9


SETTLE_SAVE = (["v(ref)", "v(fb)", "v(pen)", "v(xvco.dphi)", "i(vtail)", "v(itail)", "v(up)",
                "v(dn)", "v(sign)", "v(valid)", "v(xpump.vp)", "v(vref)"]
               + [f"v(code{k})" for k in range(CODE_BITS)])


def settle_deck(c, band, code, fit, t_end, t_step, step_s, dump):
    logic = cosim.logic_block(run_dir=c["dir"], root=ROOT, band=band, code=code,
                              ratio=N_DIV - 10, t_start_ns=T_START_NS, vss_net="0",
                              include_cells=False, dump=dump)
    f_nom = N_DIV * F_REF
    vco = (f"Xvco vdd 0 en div_rst itail_o fb txpll_oscdiv n={N_DIV} fnom={f_nom:.6e}"
           f" i0={fit['i0']:.6e} a0={fit['a0']:.6e} a1={fit['a1']:.6e} a2={fit['a2']:.6e}"
           f" trel={release_time():.6e} lead={DIV_LEAD}")
    return "\n".join([
        deck_head(c, "settling run"),
        f".include {ROOT}/bench/behav/txpll_oscdiv.spice",
        f".include {ROOT}/bench/behav/txpll_ring_input.spice",
        "Vdd vdd 0 {vdd}",
        "* reference: 50 MHz with 100 ps edges through a kit buffer",
        f"Vrefsrc ref_l 0 PWL({ref_pwl(t_end, t_step, step_s)})",
        "xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        logic,
        "* the blocks as in txpll_core, oscillator and divider behavioural",
        "xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias",
        "xdac  vdd 0 en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5",
        "+     code6 code7 code8 code9 code10 itail ip_ref txpll_dac",
        "xpump vdd 0 en ib_pump ip_ref up dn vref itail txpll_pump",
        "Vtail itail itail_o 0",
        vco,
        "xpfd  vdd 0 pen ref fb up dn txpll_pfd",
        "xbbpd vdd 0 pen ref up dn sign valid txpll_bbpd",
        "* the duty buffers' bias loads, inputs held",
        "xdb1 vdd 0 en ib_buf vdd 0 db1 txpll_dutybuf",
        "xdb2 vdd 0 en ib_buf vdd 0 db2 txpll_dutybuf",
        "xdb3 vdd 0 en ib_buf vdd 0 db3 txpll_dutybuf",
        "xdb4 vdd 0 en ib_buf vdd 0 db4 txpll_dutybuf",
        "* wire loads as in txpll_core",
        "Cw_itail itail 0 8f",
        "Cw_fb    fb    0 10f",
        "Cw_ref   ref   0 6f",
        "Cw_up    up    0 3f",
        "Cw_dn    dn    0 3f",
        "Cw_ipref ip_ref 0 5f",
        ".save " + " ".join(SETTLE_SAVE),
        ".control",
        "set num_threads=1",
        # ngspice's trtol of 1 for XSPICE decks, not XTRTOL: at 7 the 200 ps steps let the
        # DAC ring after a code carry (doc/notes/loop-xspice-trtol.md)
        f"tran 10p {t_end:.4e} 0 {SETTLE_MAX_STEP * 1e12:g}p",
        "wrdata settle.dat " + " ".join(SETTLE_SAVE),
        ".endc",
        ".end",
    ]) + "\n"


def codes_from_bits(wave, vdd):
    codes = np.zeros_like(wave["scale"])
    for k in range(CODE_BITS):
        codes += (wave[f"v(code{k})"] > vdd / 2) * (1 << k)
    return codes


def fb_counts(t, ref, fb, pen, vdd, cycles=FB_COUNT_CYCLES):
    """fb's rising edges in each of cycles reference cycles from pen's rise. A cycle runs
    from one fall of ref to the next, as the logic samples its count of fb; the first is
    the one in which pen rises."""
    t_pen = measure.crossings(t, pen, vdd / 2, "rise")
    if t_pen.size == 0:
        raise BenchError("pen never rises in the settling run")
    falls = measure.crossings(t, ref, vdd / 2, "fall")
    before = falls[falls <= t_pen[0]]
    if before.size == 0:
        raise BenchError("no fall of ref before pen rises")
    bounds = falls[falls >= before[-1]][:cycles + 1]
    if bounds.size < cycles + 1:
        raise BenchError(f"the settling run ends {bounds.size - 1} reference cycles after pen, "
                         f"short of {cycles}")
    t_fb = measure.crossings(t, fb, vdd / 2, "rise")
    return np.histogram(t_fb, bins=bounds)[0]


def lock_figures(t, ref, fb, codes, t_end, vdd):
    """Lock over the last LOCK_WINDOW reference cycles before t_end: every phase error
    within 100 ps, one fb edge in every cycle, the code's integer part within 8 LSB."""
    t_ref = measure.crossings(t, ref, vdd / 2, "rise")
    t_fb = measure.crossings(t, fb, vdd / 2, "rise")
    t_lo = t_end - LOCK_WINDOW / F_REF
    ref_w = t_ref[t_ref > t_lo]
    if ref_w.size < LOCK_WINDOW - 1:
        raise BenchError(f"only {ref_w.size} reference edges in the last {LOCK_WINDOW} cycles")
    pe = measure.edge_phase_error(ref_w, t_fb)
    half = 0.5 / F_REF
    bounds = np.append(ref_w - half, ref_w[-1] + half)
    slips = int(np.sum(np.histogram(t_fb, bins=bounds)[0] != 1))
    # the code sampled a quarter period after each ref edge, away from the bits' edges
    code_w = np.interp(ref_w + 0.25 / F_REF, t, codes)
    span = float(code_w.max() - code_w.min())
    locked = int(np.all(np.abs(pe) <= 100e-12) and slips == 0 and span <= 8)
    return {"locked": locked, "phase_error_ps": abs(float(np.mean(pe))) * 1e12,
            "phase_error_peak_ps": float(np.max(np.abs(pe))) * 1e12, "slips": slips,
            "code_span_lsb": span, "code_end": int(round(code_w[-1])),
            "t_ref": t_ref, "t_fb": t_fb, "t_lo": t_lo}


def phase_spur_dbc(t, dphi_cycles, t_from, t_to, f_offset=F_REF, samples=4096):
    """The f_offset sideband of clk_out from the ring's phase deviation (in ring cycles):
    clk_out's phase is twice the ring's, and a phase modulation of peak theta at f_offset
    gives sidebands of theta/2 (narrow band). A whole number of offset periods is taken,
    ending at t_to; a straight-line trend (a frequency offset) is removed first."""
    if t_to <= t_from or t_from < t[0] or t_to > t[-1] * (1 + 1e-12):
        raise BenchError(f"spur: {t_from:g} to {t_to:g} s lies outside the run")
    k = int(math.floor((t_to - t_from) * f_offset + 1e-9))
    if k < 4:
        raise BenchError(f"spur: {k} offset periods in the window, need 4")
    t0 = t_to - k / f_offset
    tu = t0 + (np.arange(samples) + 0.5) * (k / f_offset / samples)
    theta = 2 * 2 * math.pi * np.interp(tu, t, dphi_cycles)
    theta = theta - np.polyval(np.polyfit(tu - t0, theta, 1), tu - t0)
    amp = 2 * abs(np.mean(theta * np.exp(-2j * math.pi * f_offset * (tu - t0))))
    if amp <= 0:
        return -math.inf
    return 20 * math.log10(amp / 2)


def settle_run(c, band, code, fit, t_end, t_step):
    state_file = c["dir"] / "settle_state.txt"
    text = settle_deck(c, band, code, fit, t_end, t_step, STEP_S, dump=state_file)
    _, minutes = ngspice(c, "settle", text, timeout_min=60)
    wave = measure.read_wrdata(c["dir"] / "settle.dat", list(SETTLE_SAVE))
    t = wave["scale"]
    if t[-1] < t_end * (1 - 1e-6):
        raise BenchError(f"settling run ended at {t[-1]:g} s, short of {t_end:g} s")
    codes = codes_from_bits(wave, c["vdd"])
    res = lock_figures(t, wave["v(ref)"], wave["v(fb)"], codes, t_end, c["vdd"])
    res["spur_dbc"] = phase_spur_dbc(t, wave["v(xvco.dphi)"], res["t_lo"], t_end)
    res["fb_counts"] = fb_counts(t, wave["v(ref)"], wave["v(fb)"], wave["v(pen)"], c["vdd"])
    res["codes"] = codes
    res["wave"] = wave
    res["minutes"] = minutes
    # v_p and vref where the transistor run starts, before the last ref edge
    from bench import transistor
    t_vp = res["t_ref"][-1] - transistor.START_BEFORE_REF
    res["t_vp"] = t_vp
    res["v_p"] = float(np.interp(t_vp, t, wave["v(xpump.vp)"]))
    res["vref"] = float(np.interp(t_vp, t, wave["v(vref)"]))
    res["state_file"] = state_file
    return res


# ---------------------------------------------------------------- the model on the same runs

def model_vs_settle(loop_model, params, settle, band, code, t_step, lead=2):
    """The model from the settling run's own state lead cycles before the phase step: the
    logic's dumped state, v_p and the phase error there, then the same step. The start
    sequence before it (the wake of the DAC and ring) is the run's, not the model's.
    Compared from the step's cycle on."""
    from bench import transistor
    t_ref = settle["t_ref"]
    pe = measure.edge_phase_error(t_ref, settle["t_fb"])
    k_step = int(np.searchsorted(t_ref, t_step))
    k0 = k_step - lead
    if k0 < 1 or k_step >= t_ref.size - LOCK_WINDOW:
        raise BenchError("the settling run has too few cycles around its phase step")
    t0 = t_ref[k0] - transistor.START_BEFORE_REF
    states = transistor.read_states(settle["state_file"])
    held = transistor.read_state(settle["state_file"], before_ns=t0 * 1e9)
    after = [s for s in states if s["time_ns"] > t0 * 1e9]
    if not after:
        raise BenchError("the logic's state dump ends before the model's start")
    wave = settle["wave"]
    v_p = float(np.interp(t0, wave["scale"], wave["v(xpump.vp)"] - wave["v(vref)"]))
    start = loop_model.start_from_dump(held, after[0], v_p, float(pe[k0]))
    trace = loop_model.simulate(params, start, t_ref.size - k0, step_cycle=lead, step_s=STEP_S)
    return (loop_model.model_error_pct(trace["phase_s"][lead:], pe[k_step:]), trace,
            pe[k0:])


def model_vs_transistor(loop_model, params, state, trun, settle):
    """The model from the transistor run's start: the deposited state (corrected by the
    pre-run), v_p as deposited, fb 200 ps late, no step. Its ring is anchored where the deck
    starts: at the deposited code, the pre-run's ring frequency moved by the correction at
    the ring runs' operating-point code gain, the same figures that set the correction (the
    same deck, v_p at vref). Over ten cycles the fit's 0.1 to 0.4% offset from that deck
    would alone move fb by tens of ps a cycle, and the model's own code gain, fitted partly
    from stepped points, would misplace a correction of tens of LSB."""
    f_deposit = trun["f_ring_pre_hz"] + trun["correction_lsb"] * trun["code_gain_hz"]
    params = loop_model.anchored(params, int(state["band"]), int(state["code"]), f_deposit)
    start = {"band": int(state["band"]), "code": int(state["code"]),
             "acc_eighths": int(state["acc"]), "gear": int(state["gear"]),
             "err": int(state["err"]), "last": int(state["last"]) if int(state["have_last"]) else None,
             "v_p": settle["v_p"] - settle["vref"], "phase_s": trun["phase_error_ps"][0] * 1e-12,
             "freeze": 0, "sign": int(state["sign"]), "valid": bool(int(state["valid"]))}
    run_pe = np.array(trun["phase_error_ps"]) * 1e-12
    trace = loop_model.simulate(params, start, run_pe.size)
    return loop_model.model_error_pct(trace["phase_s"], run_pe, n_cycles=run_pe.size), trace


def compare_record(c, trun, settle):
    """The transistor run's figures that the comparison reads, beside model_fit.json, so
    that a change of the model can be checked on this run folder again without simulating."""
    keep = ("phase_error_ps", "up_ps", "dn_ps", "code", "f_ring_pre_hz", "correction_lsb",
            "code_gain_hz", "state")
    record = {"trun": {k: trun[k] for k in keep},
              "settle": {k: settle[k] for k in ("v_p", "vref", "t_vp")}}
    (c["dir"] / "model_compare.json").write_text(json.dumps(record, indent=1, default=float)
                                                 + "\n")


# ---------------------------------------------------------------- the whole transistor loop

def whole_deck(c, band, code, t_end, t_step, step_s):
    logic = cosim.logic_block(run_dir=c["dir"], root=ROOT, band=band, code=code,
                              ratio=N_DIV - 10, t_start_ns=T_START_NS, vss_net="0",
                              include_cells=False)
    return "\n".join([
        deck_head(c, "whole transistor loop"),
        f".include {ROOT}/spice/txpll_core.spice",
        "Vdd vdd 0 {vdd}",
        "* reference: 50 MHz with 100 ps edges through a kit buffer",
        f"Vrefsrc ref_l 0 PWL({ref_pwl(t_end, t_step, step_s)})",
        "xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        logic,
        "xcore vdd 0 en pen div_rst ref r0 r1 band0 band1 band2 band3 band4",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10",
        "+ clk_out strobe fb sign valid txpll_core",
        "* serializer inputs",
        "Cser1 clk_out 0 50f",
        "Cser2 strobe 0 50f",
        ".save v(ref) v(fb) v(clk_out) i(vdd) " + " ".join(f"v(code{k})" for k in range(CODE_BITS)),
        ".control",
        "set num_threads=1",
        # trtol 7 (XTRTOL): 2.4 times faster, the ring about 0.15% slow against a 5 ps step
        # (doc/notes/loop-xspice-trtol.md); the settling run keeps trtol 1
        XTRTOL,
        f"tran 5p {t_end:.4e} 0 33p",
        "wrdata loop.dat v(ref) v(fb) v(clk_out) i(vdd) "
        + " ".join(f"v(code{k})" for k in range(CODE_BITS)),
        ".endc",
        ".end",
    ]) + "\n"


def analyse(c, wave, t_end, vdd):
    """Lock, phase error, spur and supply power of a whole transistor run."""
    t = wave["scale"]
    codes = codes_from_bits(wave, vdd)
    res = lock_figures(t, wave["v(ref)"], wave["v(fb)"], codes, t_end, vdd)
    sel = t > res["t_lo"]
    res["power_analog_mw"] = float(-np.trapezoid(wave["i(vdd)"][sel], t[sel])
                                   / (t[sel][-1] - t[sel][0]) * vdd * 1e3)
    res["spur_dbc"] = measure.spur_dbc(t, wave["v(clk_out)"], N_DIV * 2 * F_REF, F_REF,
                                       t_from=res["t_lo"])
    res["codes"] = codes
    return res


def run_whole(c, band, code):
    t_step, t_end = c.get("t_step", T_PHASE_STEP), c.get("t_end", T_END)
    # about 45 minutes a microsecond of the whole deck at tt, doubled
    _, minutes = ngspice(c, "loop", whole_deck(c, band, code, t_end, t_step, STEP_S),
                         timeout_min=max(100, int(90 * t_end * 1e6)))
    names = ["v(ref)", "v(fb)", "v(clk_out)", "i(vdd)"] + [f"v(code{k})" for k in range(CODE_BITS)]
    wave = measure.read_wrdata(c["dir"] / "loop.dat", names)
    res = analyse(c, wave, t_end, c["vdd"])
    plot(c, wave["scale"], res, t_step, c["dir"] / "lock.png",
         c.get("form", "whole transistor loop (schematic)"))
    for k in ["locked", "phase_error_ps", "phase_error_peak_ps", "slips", "code_span_lsb",
              "spur_dbc", "power_analog_mw"]:
        print(f"{k} = {res[k]:.6g}")
    print("note: every figure above from the whole transistor loop")
    print(f"loop_minutes = {minutes:.3g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


# ---------------------------------------------------------------- plot

def plot(c, t, res, t_step, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pe = measure.edge_phase_error(res["t_ref"], res["t_fb"])
    sel_e = res["t_ref"] > 0.15e-6
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(res["t_ref"][sel_e] * 1e6, pe[sel_e] * 1e12, ".-", ms=3)
    for y in (100, -100):
        ax[0].axhline(y, color="gray", lw=0.5)
    ax[0].axvline(t_step * 1e6, color="red", lw=0.5)
    ax[0].set_ylabel("fb - ref at the PFD (ps)")
    ax[0].set_title(f"txpll lock at {c['name']}, N = {N_DIV}: {run}")
    # the code a quarter period after each ref edge, away from the bits' own edges
    code_e = np.interp(res["t_ref"] + 0.25 / F_REF, t, res["codes"])
    ax[1].step(res["t_ref"][sel_e] * 1e6, code_e[sel_e], where="post", lw=0.8)
    ax[1].set_ylabel("DAC code (buffer outputs)")
    ax[1].set_xlabel("time (us); red: 1 ns reference phase step")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------- the bench

def cpu_minutes():
    """CPU minutes of this process and of its ended children (every ngspice and iverilog
    run)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def run_bench(c, settle_only=False):
    t_start = time.time()
    target = N_DIV * F_REF
    minutes, cpu = {}, {}
    cpu_mark = cpu_minutes()

    def part_cpu(name):
        nonlocal cpu_mark
        now = cpu_minutes()
        cpu[name] = now - cpu_mark
        cpu_mark = now

    # ring runs and preset
    if c.get("preset"):
        raise BenchError("--band skips the ring runs the settling run is fitted from: use it with --whole")
    ring = ring_step(c, target)
    minutes["ring"] = ring["minutes"]
    part_cpu("ring")
    band, code, fit = ring["band"], ring["code"], ring["fit"]
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"ring_khz_per_lsb = {ring['gain_op'] / 1e3:.4g}")
    print(f"code_gain_error_pct = {ring['code_gain_error_pct']:.3g}")
    print(f"ring_fit_error_pct = {fit['worst_pct']:.3g}")
    print(RUN_NOTES["ring"])
    print(f"ring_drift_pct = {ring['drift_pct']:.4g}")
    print(f"ring_drift_stepped_pct = {ring['drift_stepped_pct']:.4g}")
    print(f"ring_drift_lsb = {ring['drift_lsb']:.4g}")
    print(f"ring_drift_band = {ring['drift_band']}")
    print(f"note: ring_drift_pct and ring_drift_lsb: band {ring['drift_band']} code {MID_CODE} "
          f"held at {ring['temps'][0]:g} and {ring['temps'][1]:g} C, each temperature its own "
          f"transient from its operating point, per 10 C; ring_drift_stepped_pct: the same "
          f"setting entered by a {MID_CODE - RING_CODES[0]} LSB step and read 2 to 12 ns after "
          f"it, one stepped run a temperature")

    # block runs and the model's fit
    from model import loop as loop_model
    tb = time.time()
    params = fit_model(c, ring, band, code)
    minutes["blocks"] = (time.time() - tb) / 60
    print(f"model_flip_ps = {params['pd']['flip_s'] * 1e12:.4g}")
    print("note: model_flip_ps: the flip run (the pump bench's deck at the preset band and code), "
          "the skew at which the retiming flop's decision flips, as the model's sign carries it")
    part_cpu("blocks")
    t_end, t_model_lock = settle_end(loop_model, params, band, code,
                                     t_step=c.get("t_step", T_SETTLE_STEP))
    t_end = c.get("t_end", t_end)

    # the settling run
    t_step = c.get("t_step", T_SETTLE_STEP)
    settle = settle_run(c, band, code, fit, t_end, t_step)
    minutes["settle"] = settle["minutes"]
    plot(c, settle["wave"]["scale"], settle, t_step, c["dir"] / "settle.png",
         "settling run (behavioural oscillator and divider)")
    for k in ["phase_error_ps", "spur_dbc"]:
        print(f"{k} = {settle[k]:.6g}")
    print(RUN_NOTES["settle"])
    print(f"settle_locked = {settle['locked']}")
    print(f"settle_phase_error_peak_ps = {settle['phase_error_peak_ps']:.4g}")
    print(f"settle_slips = {settle['slips']}")
    print(f"settle_code_span_lsb = {settle['code_span_lsb']:.3g}")
    print(f"settle_code_end = {settle['code_end']}")
    print(f"settle_end_us = {t_end * 1e6:.4g}")
    print(f"settle_step_us = {t_step * 1e6:.4g}")
    print(f"settle_model_lock_us = {t_model_lock * 1e6:.4g}")
    counts = settle["fb_counts"]
    print(f"settle_fb_miscount = {int(np.count_nonzero(counts != 1))}")
    print(f"note: settle_fb_miscount: reference cycles with other than one fb edge, over the "
          f"{counts.size} from pen's rise (ref fall to ref fall); edges a cycle: "
          + " ".join(str(int(n)) for n in counts))
    print("note: settle_* from the settling run")

    errors = []
    print("note: settle_model_lock_us: the model from the settling run's preset and start, "
          f"the last cycle of its first lasting lock window, entry gear {loop_model.G_TOP} "
          "read from the RTL")
    whole_end = settle_end(loop_model, params, band, code, t_step=T_PHASE_STEP)[0]
    print(f"model_whole_end_us = {whole_end * 1e6:.4g}")
    print("note: model_whole_end_us: the length make loop's whole transistor deck would take "
          "at this corner, from the model")
    err, _, pe = model_vs_settle(loop_model, params, settle, band, code, t_step)
    errors.append(err)
    print(f"model_error_settle_pct = {err:.4g}")
    print("note: model_error_settle_pct: the model against the settling run")

    part_cpu("settle")

    # the transistor run
    if settle_only:
        print("note: design-time run without the transistor run: locked and model_error_pct "
              "are not printed")
    else:
        from bench import transistor
        if not settle["state_file"].is_file():
            raise BenchError("the logic's state was not dumped in the settling run")
        state = transistor.read_state(settle["state_file"], before_ns=settle["t_vp"] * 1e9)
        oscillator = {"f_ring": transistor.fitted_ring(ring, band, target), "gain": ring["gain_op"]}
        trun = transistor.run(c, band, code, state, {"v_p": settle["v_p"]}, oscillator)
        minutes["transistor"] = trun["minutes"]
        for line in transistor.report(trun):
            if not line.startswith("minutes ="):
                print(line)
        for k in ["power_analog_mw", "ring_error_pct"]:
            if k not in trun:
                raise BenchError(f"the transistor run gave no {k}")
        print(RUN_NOTES["transistor"])
        print("note: ring_error_pct: the pre-run's ring (v_p at vref) against the settling run's "
              "fitted oscillator at the same band, code and tail current; "
              "transistor_correction_lsb: that error over the code gain, added to the deposit")
        err, mtrace = model_vs_transistor(loop_model, params, trun["state"], trun, settle)
        compare_record(c, trun, settle)
        errors.append(err)
        for k, e in enumerate(mtrace["phase_s"]):
            print(f"model_transistor_phase_error_ps_{k} = {e * 1e12:.6g}")
        print(f"model_error_transistor_pct = {err:.4g}")
        print("note: model_transistor_phase_error_ps_* and model_error_transistor_pct: the model "
              "from the transistor run's start, its ring anchored at the pre-run's frequency")
        print(f"locked = {int(settle['locked'] and trun['locked_transistor'])}")
        print(f"model_error_pct = {max(errors):.4g}")
        print(RUN_NOTES["both"])

    if not settle_only:
        part_cpu("transistor")
    for k, m in minutes.items():
        print(f"{k}_minutes = {m:.3g}")
    for k, m in cpu.items():
        print(f"{k}_cpu_minutes = {m:.3g}")
    print("note: *_minutes are wall-clock minutes of each part, *_cpu_minutes its CPU with "
          "its ngspice runs'")
    print(f"bench_minutes = {(time.time() - t_start) / 60:.3g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def ring_table(c):
    """Every band at the three codes, stepped, at the corner's temperature and 10 C inward
    (a make target, not CI); its gain at the CI ring runs' stepped band against theirs."""
    t_start = time.time()
    ring = ring_step(c, N_DIV * F_REF)
    grid = [(b, code) for b in range(2 ** BAND_BITS) for code in RING_CODES]
    temps = (c["temp"], inward_temp(c["temp"]))
    res, minutes = ring_runs(c, [(temp, grid) for temp in temps], "ring_table")
    for temp, pts in zip(temps, res):
        for (b, code), (f, i) in sorted(pts.items()):
            print(f"ring {b} {code} {temp:g} = {f:.6e} {i:.6e}")
    band = ring["drift_band"]
    lo, hi = (band, RING_CODES[0]), (band, RING_CODES[-1])
    gain = (res[0][hi][0] - res[0][lo][0]) / (hi[1] - lo[1])
    print(f"table_gain_error_pct = {abs(gain / ring['gain_step'] - 1) * 100:.3g}")
    print(f"note: table_gain_error_pct: the table's stepped gain at band {band} against "
          "the CI ring runs' stepped gain there")
    print(f"table_minutes = {minutes:.3g}")
    print(f"bench_minutes = {(time.time() - t_start) / 60:.3g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


# ---------------------------------------------------------------- the flip run

PAIR_DECK = ROOT / "bench" / "pump.sp"


def pair_netlist(band, code):
    """The pump bench's deck at the loop's band and code: the deck's own copy of the kit's
    cells dropped for the header's (as signoff drops it), and its DAC instance on band and
    code through its hi and lo nets."""
    lines = PAIR_DECK.read_text().splitlines()[1:]
    body = [ln.replace("$ROOT", str(ROOT)) for ln in lines
            if not (ln.lower().startswith(".include") and "sky130_fd_sc_hd.spice" in ln)]

    # the pump's current comes from the DAC's, and the flip moves with it
    at = [i for i, ln in enumerate(body) if ln.split()[:1] == ["xdac"]]
    if len(at) != 1 or not body[at[0] + 1].startswith("+"):
        raise BenchError(f"flip run: {len(at)} DAC instances of two lines in {PAIR_DECK.name}")
    bits = ([(band >> k) & 1 for k in range(BAND_BITS)]
            + [(code >> k) & 1 for k in range(CODE_BITS)])
    tail = body[at[0] + 1].split()[-3:]
    body[at[0]:at[0] + 2] = ["xdac vdd 0 en ib_dac " + " ".join("hi" if b else "lo" for b in bits),
                             "+ " + " ".join(tail)]
    return body


def printed(out, names, run):
    """Figures printed as 'name = number' by an ngspice run; a missing one fails."""
    found = {}
    for ln in out.splitlines():
        name, _, value = ln.partition("=")
        if name.strip() in names and value.strip():
            try:
                found[name.strip()] = float(value.split()[0])
            except ValueError:
                raise BenchError(f"{run}: {ln.strip()!r} is not a number") from None
    missing = [k for k in names if k not in found]
    if missing:
        raise BenchError(f"{run}: no {', '.join(missing)} printed (see its log)")
    return found


def flip_run(c, band, code):
    """The pump bench's deck at the loop's band and code: the skew (fb after ref at the PFD's
    ports) at which the retiming flop flips, bisected on bias, DAC, pump, PFD and retiming
    flop with their loads."""
    text = deck_head(c, "flip run") + "\n".join(pair_netlist(band, code)) + "\n"
    out, _ = ngspice(c, "model_flip", text, timeout_min=30)
    return {"flip_s": printed(out, ("flip_skew_ps",), "flip run")["flip_skew_ps"] * 1e-12}


# ---------------------------------------------------------------- the model's fit

def fit_model(c, ring, band, code):
    """The loop model fitted to this corner's ring runs and block runs."""
    from bench import blocks
    from model import fit as model_fit
    dac, pump, pd = together([lambda: blocks.dac(c, band), lambda: blocks.pump(c, band, code),
                              lambda: flip_run(c, band, code)])
    meas = {"corner": c["name"], "n_div": N_DIV, "f_ref": F_REF, "temp": c["temp"],
            "ring": [{k: p[k] for k in ("band", "code", "temp", "itail", "f_ring")}
                     for p in ring["ring"]],
            "dac": dac, "pump": pump, "pd": pd}

    # the fit's inputs and the ring's drift, for the model's relock case (model/relock.py)
    record = {"measurements": meas, "ring_drift_lsb": ring["drift_lsb"],
              "ring_drift_band": ring["drift_band"], "ring_temps": list(ring["temps"]),
              "preset_band": band, "preset_code": code}
    (c["dir"] / "model_fit.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    try:
        return model_fit.fit(meas)
    except ValueError as e:
        raise BenchError(f"model fit: {e}") from None


def settle_end(loop_model, params, band, code, t_step=T_SETTLE_STEP):
    """The run's end and the model's lock time. The model runs from the same start and step;
    its lock is the end of its first lock window that stays locked. The run goes on past it
    by half a window and a tenth of the model's time from the step, so that its own last
    window still falls in lock when it settles a little later than the model, and never
    ends before the cycles that the model's error is taken over after the step."""
    compare = inspect.signature(loop_model.model_error_pct).parameters["n_cycles"].default
    step_cycle = int(round((t_step - (T_START_NS * 1e-9 + 4 / F_REF)) * F_REF))
    trace = loop_model.simulate(params, {"band": band, "code": code, "freeze": FREEZE_CYCLES,
                                         "pen_s": -0.5 / F_REF}, SETTLE_MODEL_CYCLES,
                                step_cycle=step_cycle, step_s=STEP_S)
    k = loop_model.lock_cycle(trace)
    if k is None or k <= step_cycle:
        raise BenchError(f"the model does not relock after the step within {SETTLE_MODEL_CYCLES} "
                         f"cycles from band {band} code {code}")
    t0 = T_START_NS * 1e-9 + 4 / F_REF
    end = k + LOCK_WINDOW / 2 + 0.1 * (k - step_cycle)
    return max(t0 + end / F_REF, t_step + (max(compare, LOCK_WINDOW) + 1) / F_REF), t0 + k / F_REF


# ---------------------------------------------------------------- the model bench

MODEL_WORKERS = 2                # ngspice runs of the model bench at once
MODEL_FLIP_STEPS = 8             # bisection steps of the flip run: 6.25 ps in 400 ps
WAKE_STANDBY = (20e-9, 1020e-9)  # en, band and code low, as the dac bench's wake
WAKE_TIMES = (20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6)
WAKE_NAMES = [f"wake_lsb_{t * 1e9:.0f}ns" if t < 1e-6 else f"wake_lsb_{t * 1e6:.0f}us"
              for t in WAKE_TIMES]
WAKE_END = 3040e-9
WAKE_TAIL = "@m.xringin.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]"


def model_ring_step(c, target):
    """The ring runs that the relock case needs: the band search at mid code, then the
    band found at its outer codes at the corner's temperature and at its three codes 10 C
    inward, each held from its own operating point. The loop bench's neighbour bands and
    stepped runs are left out, since the relock holds its band."""
    band, search, m1 = band_search(c, target)
    temp, temp_in = c["temp"], inward_temp(c["temp"])
    held_set = ([(temp, band, k) for k in (RING_CODES[0], RING_CODES[-1])]
                + [(temp_in, band, k) for k in RING_CODES])

    # one ring run a call, so that no more than MODEL_WORKERS run at once
    res = together([lambda k=k, s=s: ring_runs(c, [(s[0], [s[1:]])], f"model_ring{k}")
                    for k, s in enumerate(held_set)], workers=MODEL_WORKERS)
    held = {s: r[0][0][s[1:]] for s, r in zip(held_set, res)}
    held[(temp, band, MID_CODE)] = search[band]
    at = {s[1:]: v for s, v in held.items() if s[0] == temp}
    code = code_for(at, band, target)
    gain = ((at[(band, RING_CODES[-1])][0] - at[(band, RING_CODES[0])][0])
            / (RING_CODES[-1] - RING_CODES[0]))
    if not gain > 0:
        raise BenchError(f"band {band}: no code gain from the held settings ({gain:g} Hz/LSB)")
    per_10c = TEMP_INWARD / abs(temp_in - temp)
    f0, f1 = held[(temp, band, MID_CODE)][0], held[(temp_in, band, MID_CODE)][0]
    ring = [{"band": b, "code": k, "temp": t, "itail": i, "f_ring": f}
            for (t, b, k), (f, i) in held.items()]
    return {"band": band, "code": code, "gain": gain, "temps": (temp, temp_in),
            "drift_lsb": (f1 - f0) / gain * per_10c,
            "drift_pct": abs(f1 / f0 - 1) * 100 * per_10c, "ring": ring,
            "minutes": m1 + sum(r[1] for r in res)}


def wake_deck(c, band, code):
    """Bias and DAC into the ring's tail input, as the dac bench's wake: band and code from
    their operating point, en, band and code low through WAKE_STANDBY, the stage tail's
    current read at WAKE_TIMES after en rises. Operating points at codes 0 and 2047 give the
    tail's LSB at the band."""
    vdd = c["vdd"]
    lo, hi = WAKE_STANDBY

    def level(on):
        if not on:
            return f"PWL(0 0 {WAKE_END:.4e} 0)"
        v = f"{vdd:g}"
        return (f"PWL(0 {v} {lo:.4e} {v} {lo + 0.1e-9:.4e} 0 {hi:.4e} 0 {hi + 0.1e-9:.4e} {v} "
                f"{hi + 200.1e-9:.4e} {v} {WAKE_END:.4e} {v})")

    bits = ([(f"band{k}", (band >> k) & 1) for k in range(BAND_BITS)]
            + [(f"code{k}", (code >> k) & 1) for k in range(CODE_BITS)])
    lines = [deck_head(c, "model wake"),
             f".include {ROOT}/bench/behav/txpll_ring_input.spice",
             "Vdd  vdd  0 {vdd}", "Vddr vddr 0 {vdd}",
             "xbias   vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias",
             "xdac    vdd 0 en ib_dac " + " ".join(n for n, _ in bits) + " itail ip_ref txpll_dac",
             "xringin vddr 0 en itail txpll_ring_input",
             "* the pump's ip_ref input and the bias's pump and buffer loads, as the dac bench",
             "XMNR ip_ref ip_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58",
             "XMPP ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58",
             "XMPB ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 "
             "pd=16.58 ps=16.58",
             "Cw_itail itail  0 8f", "Cw_ipref ip_ref 0 5f",
             f"ven en_l 0 {level(True)}",
             "xben en_l 0 0 vdd vdd en sky130_fd_sc_hd__buf_2"]

    # the wake's levels; the code bits' DC sources in series move the operating points
    for name, on in bits:
        if name.startswith("code"):
            lines += [f"v{name} {name}_p 0 {level(on)}", f"vd{name} {name}_l {name}_p 0"]
        else:
            lines += [f"v{name} {name}_l 0 {level(on)}"]
        lines += [f"xb{name} {name}_l 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]

    # the levels live in the const plot: ist[0] at code 0, ist[1] at 2047, ist[2] at code
    lines += [f".save v(en) {WAKE_TAIL}", ".control", "set num_threads=1", "let ist = vector(3)"]
    for j, target in enumerate((0, 2 ** CODE_BITS - 1, code)):
        for k in range(CODE_BITS):
            dv = (((target >> k) & 1) - ((code >> k) & 1)) * vdd
            lines.append(f"alter vdcode{k} dc = {dv:g}")
        lines += ["op", f"let ist[{j}] = {WAKE_TAIL}"]
    lines += ["* the stop time kept off the sources' breakpoints",
              f"tran 100p {WAKE_END + 0.37e-9:.5e} 0 2n",
              f"let iw = {WAKE_TAIL}",
              "let lsb = (ist[1] - ist[0])/2047",
              "let wake_start = -1",
              f"meas tran wake_start find iw at={lo - 1e-9:.4e}",
              "let wake_start_lsb = (wake_start - ist[2])/lsb",
              "print wake_start_lsb"]
    for t, name in zip(WAKE_TIMES, WAKE_NAMES):
        lines += [f"let w_{name} = -1", f"meas tran w_{name} find iw at={hi + 0.1e-9 + t:.5e}",
                  f"let {name} = (w_{name} - ist[2])/lsb", f"print {name}"]
    lines += ["print lsb", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_run(c, band, code, name):
    """The DAC's wake at band and code: [(time after en (s), tail error (LSB))]."""
    from model import relock
    out, _ = ngspice(c, name, wake_deck(c, band, code), timeout_min=30)
    levels = printed(out, ["wake_start"] + [f"w_{n}" for n in WAKE_NAMES], name)
    if min(levels.values()) <= 0:
        raise BenchError(f"{name}: a wake level did not measure")
    start = printed(out, ("wake_start_lsb",), name)["wake_start_lsb"]
    if abs(start) > 1:
        raise BenchError(f"{name}: the tail stood {start:.3g} LSB off its operating point "
                         "before standby")
    try:
        table = relock.read_wake(out)
    except ValueError as e:
        raise BenchError(f"{name}: {e}") from None
    if len(table) != len(WAKE_TIMES):
        raise BenchError(f"{name}: {len(table)} wake levels printed, expected {len(WAKE_TIMES)}")
    return table


def model_flip_run(c, band, code):
    """The flip run's bisection in MODEL_FLIP_STEPS steps (the bracket's two ends included),
    then the PFD's skew at the bracket's middle read from one short run. The pump's charge
    and held runs of the deck are left out."""
    body = pair_netlist(band, code)
    cut = [i for i, ln in enumerate(body) if ln.startswith("* ---- net charge")]
    steps = [i for i, ln in enumerate(body) if ln.strip() == "let nstep = 12"]
    if len(cut) != 1 or len(steps) != 1:
        raise BenchError(f"model flip run: {PAIR_DECK.name} has {len(cut)} charge sections "
                         f"and {len(steps)} bisection counts, expected one of each")
    body[steps[0]] = f"let nstep = {MODEL_FLIP_STEPS}"
    body = body[:cut[0]] + [
        "* the skew at the PFD's ports from the second pair, at the bracket's middle",
        "let sk = (lo + hi)/2",
        "alterparam skew = $&sk",
        "reset",
        "let pskew = 1",
        "tran 5p 33.5n 0 20p",
        "meas tran pskew trig v(ref) val=$vm td=20n rise=1 targ v(fb) val=$vm td=20n rise=1",
        "let flip_skew_ps = 1e12*pskew",
        "if bad = 0",
        "  print flip_skew_ps",
        "end",
        ".endc", ".end"]
    out, _ = ngspice(c, "model_flip", deck_head(c, "model flip run") + "\n".join(body) + "\n",
                     timeout_min=30)
    flip_ps = printed(out, ("flip_skew_ps",), "model flip run")["flip_skew_ps"]
    if not abs(flip_ps) < 1000:
        raise BenchError(f"model flip run: the skew did not measure ({flip_ps:g} ps)")
    return {"flip_s": flip_ps * 1e-12}


def run_model(c, rtl=None):
    """The model bench: ring runs at the preset band, block runs and the DAC's wake at the
    relock's start codes, the fit, then the relock case, limit cycle and loop figures."""
    from bench import blocks
    from model import fit as model_fit
    from model import relock

    try:
        consts = relock.logic_constants(rtl)
        timing = relock.wake_timing(F_REF)
    except ValueError as e:
        raise BenchError(f"model: {e}") from None
    target = N_DIV * F_REF

    cpu = {"ring": cpu_minutes()}
    ring = model_ring_step(c, target)
    band, code = ring["band"], ring["code"]
    cpu["blocks"] = cpu_minutes()
    starts = {rail: relock.start_code(consts, rail) for rail in ("low", "high")}
    dac, pump, pd, *wakes = together(
        [lambda: blocks.dac(c, band), lambda: blocks.pump(c, band, code),
         lambda: model_flip_run(c, band, code)]
        + [lambda r=r: wake_run(c, band, starts[r], f"model_wake_{r}") for r in starts],
        workers=MODEL_WORKERS)
    cpu["model"] = cpu_minutes()
    meas = {"corner": c["name"], "n_div": N_DIV, "f_ref": F_REF, "temp": c["temp"],
            "ring": ring["ring"], "dac": dac, "pump": pump, "pd": pd}
    wake = dict(zip(starts, wakes))
    record = {"measurements": meas, "ring_drift_lsb": ring["drift_lsb"],
              "ring_drift_band": band, "ring_temps": list(ring["temps"]),
              "preset_band": band, "preset_code": code,
              "wake": {r: [list(p) for p in t] for r, t in wake.items()},
              "wake_codes": starts}
    (c["dir"] / "model_fit.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    try:
        params = model_fit.fit(meas)
    except ValueError as e:
        raise BenchError(f"model fit: {e}") from None

    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"ring_khz_per_lsb = {ring['gain'] / 1e3:.4g}")
    print(f"ring_drift_pct = {ring['drift_pct']:.4g}")
    print(f"drift_lsb_per_10c = {ring['drift_lsb']:.4g}")
    print(f"note: ring runs at band {band}, codes {RING_CODES[0]} and {RING_CODES[-1]} at "
          f"{ring['temps'][0]:g} C and {', '.join(map(str, RING_CODES))} at {ring['temps'][1]:g} C, "
          f"each held from its own operating point; drift_lsb_per_10c: the ring's change at code "
          f"{MID_CODE} 10 C inward, in LSB of its code gain, signed")
    for rail, table in wake.items():
        print(f"note: DAC wake at band {band} code {starts[rail]} (LSB after en): "
              + ", ".join(f"{t * 1e9:g} ns {e:+.3g}" for t, e in table))
    for line in model_fit.summary(params).splitlines():
        if line.strip().startswith("10 C drift"):
            line = (f"the ring alone at a held tail current, {line.split()[3]} LSB per 10 C "
                    "inward (the fit's two temperatures); drift_lsb_per_10c holds the DAC's own change too")
        print("note: " + line.strip().replace(" = ", " "))
    try:
        for line in relock.bench_figures(params, ring["drift_lsb"], wake, consts, timing):
            print(line)
    except ValueError as e:
        raise BenchError(f"model: {e}") from None
    cpu["end"] = cpu_minutes()
    parts = list(cpu)
    for a, b in zip(parts, parts[1:]):
        print(f"{a}_cpu_minutes = {cpu[b] - cpu[a]:.3g}")
    print("note: ring_cpu_minutes: the ring runs; blocks_cpu_minutes: the DAC, pump, flip and "
          "wake runs; model_cpu_minutes: the fit and the model")
    print(f"cpu_minutes = {cpu['end']:.4g}")


# ---------------------------------------------------------------- entry

def main(argv=None):
    ap = argparse.ArgumentParser(description="the loop bench of txpll")
    ap.add_argument("--loop", action="store_true", help="the two-run loop bench")
    ap.add_argument("--model", action="store_true",
                    help="the model bench: its block runs, the fit and the model alone")
    ap.add_argument("--rtl", help="design-time, --model: the logic's file the model reads")
    ap.add_argument("--whole", action="store_true",
                    help="the whole transistor loop from the preset instead (make loop)")
    ap.add_argument("--corner", help="design-time run at this corner, outside signoff")
    ap.add_argument("--dir", default="build/aid", help="design-time run folder")
    ap.add_argument("--behav", default="", help="design-time: comma list of blocks to run "
                    "behavioural (bench aids): " + ",".join(b[6:] for b in BEHAVIOURAL))
    ap.add_argument("--cell", action="append", default=[],
                    help="design-time: CELL=FILE takes that cell from another file")
    ap.add_argument("--band", type=int, help="design-time, --whole: preset band")
    ap.add_argument("--code", type=int, help="design-time, --whole: preset code")
    ap.add_argument("--t-step", type=float, help="design-time: phase step time (s)")
    ap.add_argument("--t-end", type=float, help="design-time: end of the run (s)")
    ap.add_argument("--table", action="store_true",
                    help="the ring table over every band (a make target, not CI)")
    ap.add_argument("--settle-only", action="store_true",
                    help="design-time: stop after the settling run")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            behav = ["txpll_" + b for b in args.behav.split(",") if b]
            unknown = [b for b in behav if b not in BEHAVIOURAL]
            if unknown:
                raise BenchError(f"no behavioural form of {unknown}")
            c = local_corner(args.corner, Path(args.dir).resolve() / args.corner, behav)
            for item in args.cell:
                swap_cell(c, *item.split("=", 1))
            if behav or args.cell:
                c["form"] = "design-time aids: " + ", ".join(
                    [b[6:] for b in behav] + [i.split("=")[0] for i in args.cell])
            c["preset"] = (args.band, args.code) if args.band is not None else None
            if args.t_step:
                c["t_step"] = args.t_step
            if args.t_end:
                c["t_end"] = args.t_end
        else:
            if args.behav or args.band is not None or args.cell or args.settle_only or args.rtl:
                raise BenchError("--behav, --cell, --band, --settle-only and --rtl are "
                                 "design-time options (with --corner)")
            c = corner()
        if args.table:
            ring_table(c)
            return 0
        if args.model:
            run_model(c, rtl=args.rtl)
            return 0
        if not args.loop:
            raise BenchError("give --loop or --model")
        if args.whole:
            if c.get("preset"):
                band, code = c["preset"]
            else:
                ring = ring_step(c, N_DIV * F_REF)
                band, code = ring["band"], ring["code"]
                if "t_end" not in c:
                    from model import loop as loop_model
                    params = fit_model(c, ring, band, code)
                    c["t_end"] = settle_end(loop_model, params, band, code,
                                            t_step=c.get("t_step", T_PHASE_STEP))[0]
            print(f"preset_band = {band}")
            print(f"preset_code = {code}")
            print(f"whole_end_us = {c.get('t_end', T_END) * 1e6:.4g}")
            run_whole(c, band, code)
        else:
            run_bench(c, settle_only=args.settle_only)
    except (BenchError, measure.MeasureError) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1
    return 0


def swap_cell(c, cell, path):
    """Design-time: replace cell's definition in the run's netlist with the one in path."""
    text = Path(c["netlist"]).read_text()
    lines = text.splitlines()
    try:
        i0 = next(i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {cell} "))
        i1 = next(i for i in range(i0, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise BenchError(f"no subcircuit {cell} in {c['netlist']}") from None
    new = Path(path).read_text().splitlines()
    Path(c["netlist"]).write_text("\n".join(lines[:i0] + new + lines[i1 + 1:]) + "\n")


if __name__ == "__main__":
    sys.exit(main())
