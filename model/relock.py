#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model/relock.py: relock after a 10 C drift in standby
# ---------------------------------------------------------------------------
"""Relock after a 10 C drift in standby, run on the loop model at one corner.

The loop was locked at the worst code that tracking can leave, TRACK_MARGIN_LSB from a
rail, and the drift of 10 C moves its lock code towards that rail. The drift is carried as
the tail current of that many LSB, so the lock code moves by exactly that much, and the
DAC's wake error is carried the same way, as a table of its error in LSB against the time
from en. The logic wakes as the loop bench's start sequence has it: en on a ref edge, the
divider released at release_time(), pen at the sequence's pen, and the model's edge 0 is
the first ref edge after pen, with FREEZE_CYCLES frozen edges. Relock is timed from en to
the edge on which the logic's lock flag rises, whose constants, like the margin and the
freeze, are read from rtl/txpll_logic.sv by name.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.loop import DIV_LEAD, T_START_NS, release_time  # noqa: E402
from bench import cosim  # noqa: E402
from model import loop  # noqa: E402
from model.fit import derived, fit  # noqa: E402

RTL_LOGIC = ROOT / "rtl" / "txpll_logic.sv"
LOGIC_NAMES = ("LOCK_WINDOW", "LOCK_SPAN_LSB", "LOCK_REVERSALS", "TRACK_MARGIN_LSB",
               "WAKE_MARGIN_LSB", "BAND_CODE_LSB", "STEP_HOLD_WINDOWS", "FREEZE_CYCLES")
CODE_MAX = 2047
PLAN_DRIFT_LSB = 250.0     # the plan's drift per 10 C (1.2%)
RELOCK_CYCLES = 400
LIMIT_CYCLES = 100         # the last cycles of a noiseless run, for the limit cycle
PHASE_STEPS = 8            # start phases of the sweep, a period apart by eighths
SEED = 1
STEP_WINDOWS = 8           # lock windows judged before and after a band step in tracking
STEP_OFFSETS = range(0, 24, 4)  # cycles the step is moved by, across the limit cycle
STEP_RAMP_LSB = 1 / 12     # the logic bench's ramp, lock code a cycle


# ---------------------------------------------------------------- the logic's constants

def _number(literal, what, name):
    m = re.fullmatch(r"(?:(\d+)?'[sS]?([dhbDHB]))?([0-9a-fA-F_]+)", literal.strip())
    if not m:
        raise loop.ModelError(f"{name}: {what} is not a plain number: {literal.strip()!r}")
    base = {"d": 10, "h": 16, "b": 2}[(m.group(2) or "d").lower()]
    return int(m.group(3).replace("_", ""), base)


def logic_constants(path=None):
    """The lock flag's, the band step's and the freeze's localparams of the logic, by name;
    a missing file or name, or a name declared twice, raises ModelError."""
    path = Path(path or RTL_LOGIC)
    try:
        text = path.read_text()
    except OSError as e:
        raise loop.ModelError(f"{path}: {e.strerror}") from None
    out = {}
    for ident in LOGIC_NAMES:
        hits = re.findall(rf"\blocalparam\b[^;=]*\b{ident}\s*=\s*([^;]+);", text)
        if len(hits) != 1:
            raise loop.ModelError(f"{path.name}: {len(hits)} localparam {ident} found, "
                                  "expected one")
        out[ident] = _number(hits[0], ident, path.name)
    if not (out["LOCK_SPAN_LSB"] > 0 and out["LOCK_WINDOW"] > out["LOCK_REVERSALS"]):
        raise loop.ModelError(f"{path.name}: lock constants out of order: {out}")
    if not 0 < out["WAKE_MARGIN_LSB"] < out["TRACK_MARGIN_LSB"] < CODE_MAX / 2:
        raise loop.ModelError(f"{path.name}: TRACK_MARGIN_LSB {out['TRACK_MARGIN_LSB']} "
                              "leaves no code between the margins")
    return out


def wake_timing(f_ref):
    """The wake's times from en's ref edge: the divider's release, and the model's edge 0,
    the first ref edge after pen, with pen's time from it."""
    period = 1 / f_ref
    seq = cosim.sequence_times(T_START_NS, period * 1e9)
    t_pen = (seq["pen"] - seq["en"]) * 1e-9
    cycles = math.floor(t_pen / period + 1e-9) + 1
    return {"cycles": cycles, "pen_s": t_pen - cycles * period,
            "release_s": release_time() - seq["en"] * 1e-9}


# ---------------------------------------------------------------- the case

def start_code(consts, rail):
    """The worst code that tracking can leave: TRACK_MARGIN_LSB from the rail."""
    margin = consts["TRACK_MARGIN_LSB"]
    return CODE_MAX - margin if rail == "high" else margin


def wake_lsb(table, t):
    """The DAC's wake error (LSB, positive for more current) t seconds after en: linear
    between the table's points, held at the first before it and at the last after it."""
    if not table:
        return 0.0
    ts, errs = zip(*sorted(table))
    return float(np.interp(t, ts, errs))


def start_phase(params, band, code, i_extra, period, timing):
    """fb's first edge after pen (s from edge 0): the ring counted from the divider's
    release, DIV_LEAD ring cycles to the first fb edge and N a cycle after it."""
    t_rel = -timing["cycles"] * period + timing["release_s"]
    i_static = loop.dac_current(params, band, code) + params["pump"]["i_standing"]
    dt = period / 2000
    t, cycles, edge = t_rel, 0.0, DIV_LEAD
    while True:
        f = loop.ring_frequency(params, i_static + i_extra(t + dt / 2), params["temp"], band)
        if cycles + f * dt >= edge:
            t_edge = t + (edge - cycles) / f
            if t_edge > timing["pen_s"]:
                break
            edge += params["n_div"]
        cycles += f * dt
        t += dt

    # an edge on the half period itself would leave edge 0 without a side
    return min(t_edge, 0.499 * period)


TRACE_KEYS = ("t_ref", "phase_s", "code", "code_int", "acc_eighths", "gear", "sign", "valid",
              "v_p", "i_tail", "f_ring", "slips")


def band_step(trace, consts, band, first):
    """The logic's band step after a wake: the first edge from first on whose code, as the
    edge before left it, lies within WAKE_MARGIN_LSB of a rail with a band beyond it;
    (edge, +1 or -1 for the band) or None."""
    margin = consts["WAKE_MARGIN_LSB"]
    code = trace["code_int"]
    for n in range(max(first, 1), len(code)):
        if code[n - 1] >= CODE_MAX - margin and band < 31:
            return n, 1
        if code[n - 1] <= margin and band > 0:
            return n, -1
    return None


def sdm_error(acc_eighths, err=0):
    """The sigma-delta's error register after the given accumulator values."""
    for acc in acc_eighths:
        err = loop.sdm_step(int(acc), err)[1]
    return err


def relock(params, consts, timing, drift_lsb, rail, wake=(), noise=True, seed=SEED,
           n_cycles=RELOCK_CYCLES, phase_s=None):
    """The relock case at one rail; returns the figures and the model's trace. phase_s
    puts fb's first edge after pen elsewhere than the divider's release gives it.

    A band step of the logic (the code within WAKE_MARGIN_LSB of a rail) starts the model
    again from that edge: the band moves by one, the accumulator by BAND_CODE_LSB the other
    way, the gear returns to G_TOP without a last sign, and the lock count starts again.
    v_p, fb's phase and the resynchronised sign are carried over; up to the edge the DAC
    holds the old band's current, as a code of the new band."""
    period = 1 / params["f_ref"]
    band = params["dac"]["band"]
    code = start_code(consts, rail)
    drift = abs(drift_lsb)
    if drift >= consts["TRACK_MARGIN_LSB"]:
        raise loop.ModelError(f"a drift of {drift:g} LSB reaches the rail from "
                              f"{consts['TRACK_MARGIN_LSB']} LSB: the relock needs a band step")
    toward = 1 if rail == "high" else -1
    p = loop.anchored(params, band, code, params["n_div"] * params["f_ref"])
    lsb = params["dac"]["lsb_a"]
    t_en = -timing["cycles"] * period

    def i_extra(t):
        return (-toward * drift + wake_lsb(wake, t - t_en)) * lsb

    if phase_s is None:
        phase_s = start_phase(p, band, code, i_extra, period, timing)
    start = {"band": band, "code": code, "gear": loop.G_TOP,
             "freeze": consts["FREEZE_CYCLES"], "pen_s": timing["pen_s"], "phase_s": phase_s}
    trace = loop.simulate(p, start, n_cycles, noise=noise, seed=seed, i_extra=i_extra)
    steps, first = [], consts["FREEZE_CYCLES"]
    while True:
        k = flag_cycle(trace, consts, [s for s, _ in steps])
        step = band_step(trace, consts, band, first)
        if step is None or (k is not None and k < step[0]):
            break

        # the band step's edge starts the next part of the run
        edge, move = step
        acc = int(trace["acc_eighths"][edge - 1]) - move * 8 * consts["BAND_CODE_LSB"]
        held = int(trace["code"][edge - 1]) - move * round(params["dac"]["band_a"] / lsb)
        band += move
        steps.append((edge, move))
        part = {"band": band, "code": held, "acc_eighths": acc, "gear": loop.G_TOP,
                "err": sdm_error(trace["acc_eighths"][:edge]), "last": None,
                "v_p": float(trace["v_p"][edge]), "phase_s": float(trace["phase_s"][edge]),
                "freeze": 1, "sign": int(trace["sign"][edge]),
                "valid": bool(trace["valid"][edge])}
        rest = loop.simulate(p, part, n_cycles - edge, noise=noise, seed=seed + 1000 * len(steps),
                             i_extra=lambda t, t0=edge * period: i_extra(t + t0))
        rest["t_ref"] = rest["t_ref"] + edge * period
        kept = trace["fb_edges"][trace["fb_edges"] < (edge - 0.5) * period]
        fb_edges = np.concatenate([kept, rest["fb_edges"] + edge * period])
        trace = {key: np.concatenate([trace[key][:edge], rest[key]]) for key in TRACE_KEYS}
        trace["fb_edges"] = fb_edges
        first = edge + 1
    until = len(trace["code_int"]) if k is None else k + 1
    if np.any(trace["slips"][:until]):
        raise loop.ModelError("fb slips before the flag: the logic's count may read LOST, and "
                              "the model does not follow it")
    m = loop.lock_cycle(trace)
    return {"rail": rail, "drift_lsb": drift, "code_start": code,
            "code_lock": code + toward * drift, "phase_start_s": phase_s,
            "flag_cycle": k, "flag_s": None if k is None else (timing["cycles"] + k) * period,
            "lock_cycle": m, "lock_s": None if m is None else (timing["cycles"] + m) * period,
            "band_steps": steps, "slips": int(trace["slips"].sum()), "period": period,
            "wake_cycles": timing["cycles"], "trace": trace}


def reversals(trace, freeze, clears=()):
    """1 on each edge whose integrated sign reverses the last one integrated since the
    start or the last band step (the integral path's rev). A band step's edge integrates
    nothing."""
    out = np.zeros(len(trace["sign"]), dtype=int)
    last = None
    for n, (sign, valid) in enumerate(zip(trace["sign"], trace["valid"])):
        if n in clears:
            last = None
            continue
        if n < freeze or not valid:
            continue
        out[n] = int(last is not None and sign != last)
        last = sign
    return out


def flag_cycle(trace, consts, clears=()):
    """The edge on which the logic's lock flag rises: the LOCK_WINDOW-th passing edge in a
    row from the first edge after the freeze. Each edge reads the code's integer part as
    the edge before left it, the fb count of the cycle two before it (the count's two flops
    on ref's fall) and its own reversal. An edge fails on a count error, a code on a rail,
    or a code that takes the span since the count began past 2 LOCK_SPAN_LSB; it is not
    counted, and the count, span and reversals start again on the next edge. The
    LOCK_WINDOW-th edge passes only with LOCK_REVERSALS reversals in the count, else the
    count starts again after it. A band step's edge (clears) counts nothing and starts the
    count again after it."""
    width, freeze = consts["LOCK_WINDOW"], consts["FREEZE_CYCLES"]
    span, turns_needed = 2 * consts["LOCK_SPAN_LSB"], consts["LOCK_REVERSALS"]
    if freeze < 2:
        raise loop.ModelError("the flag's first count needs two frozen edges before it")
    code, slips = trace["code_int"], trace["slips"]
    rev = reversals(trace, freeze, clears)
    count = turns = 0
    low = high = None
    for n in range(freeze, len(code)):
        if n in clears:
            count = 0
            continue
        seen = int(code[n - 1])
        if count == 0:
            low = high = seen
            turns = 0
        low, high = min(low, seen), max(high, seen)
        if slips[n - 2] or seen in (0, CODE_MAX) or high - low > span:
            count = 0
            continue
        count += 1
        turns += int(rev[n])
        if count == width:
            if turns >= turns_needed:
                return n
            count = 0
    return None


def limit_cycle(result):
    """Rms of the phase error about its mean (s) and the span of the dithered DAC code (LSB)
    over the run's last LIMIT_CYCLES cycles, which must lie after the flag."""
    trace, k = result["trace"], result["flag_cycle"]
    n = len(trace["phase_s"])
    if k is None or k > n - LIMIT_CYCLES:
        raise loop.ModelError("the run is not locked over its last cycles")
    e = trace["phase_s"][-LIMIT_CYCLES:]
    code = trace["code"][-LIMIT_CYCLES:]
    return float(e.std()), int(code.max() - code.min())


def phase_sweep(params, consts, timing, drift_lsb, rail, wake, nominal_s, steps=PHASE_STEPS):
    """The noisy relock with fb's first edge after pen moved by whole eighths of a period
    from nominal_s; returns the worst time to the flag in us (us()) and its phase."""
    period = 1 / params["f_ref"]
    worst = (0.0, nominal_s)
    for k in range(steps):
        phase = (nominal_s + k * period / steps + period / 2) % period - period / 2
        r = relock(params, consts, timing, drift_lsb, rail, wake, phase_s=phase)
        worst = max(worst, (us(r), phase))
    return worst


# ---------------------------------------------------------------- tracking's band step

def window_results(trace, consts, first, count, clears=()):
    """Pass (True) or fail of count fixed lock windows of LOCK_WINDOW edges, the first
    starting on edge first, as the lock detector judges them with the flag high: no fb
    count error, LOCK_REVERSALS reversals, the code's integer part within 2 LOCK_SPAN_LSB
    and off its rails. Each edge reads the code as the edge before left it and the fb count
    of the cycle two before it."""
    width = consts["LOCK_WINDOW"]
    code, slips = trace["code_int"], trace["slips"]
    rev = reversals(trace, 0, clears)
    out = []
    for w in range(count):
        edges = range(first + w * width, first + (w + 1) * width)
        if edges[0] < 2 or edges[-1] >= len(code):
            raise loop.ModelError(f"window {w + 1} from edge {edges[0]} lies outside the run")
        seen = [int(code[n - 1]) for n in edges]
        out.append(not any(slips[n - 2] for n in edges)
                   and sum(int(rev[n]) for n in edges) >= consts["LOCK_REVERSALS"]
                   and max(seen) - min(seen) <= 2 * consts["LOCK_SPAN_LSB"]
                   and min(seen) > 0 and max(seen) < CODE_MAX)
    return out


def band_step_windows(params, consts, equivalent_lsb, move, ramp_lsb=0.0, noise=False,
                      seed=SEED, offset=0):
    """The lock windows before and after a band step taken in tracking, on the loop model.

    The loop runs locked at mid code on the fit's preset band, its lock code moving by
    ramp_lsb a cycle (a temperature ramp, carried as the tail current of that many LSB).
    The step moves the band by move (+1 up) and the accumulator by BAND_CODE_LSB the other
    way, while the current moves by a band worth equivalent_lsb codes, so it is carried as
    the code error it leaves, move (equivalent_lsb - BAND_CODE_LSB), on the present band's
    line. The gear returns to G_TOP without a last sign and the step's edge integrates
    nothing. Windows run from the edge after the step, as the lock detector's clear starts
    them. The step comes offset cycles later than its first edge, for another phase of the
    limit cycle. Returns the windows {"before": [...], "after": [...]}, STEP_WINDOWS each,
    the step's edge and the trace."""
    width = consts["LOCK_WINDOW"]
    period = 1 / params["f_ref"]
    band = params["dac"]["band"]
    code = CODE_MAX // 2 + 1
    p = loop.anchored(params, band, code, params["n_div"] * params["f_ref"])
    lsb = params["dac"]["lsb_a"]

    def i_ramp(t):
        return -ramp_lsb * t / period * lsb

    edge = (8 + STEP_WINDOWS) * width + offset
    before = loop.simulate(p, {"band": band, "code": code, "gear": loop.G_FLOOR}, edge,
                           noise=noise, seed=seed, i_extra=i_ramp)
    error = move * (equivalent_lsb - consts["BAND_CODE_LSB"])
    part = {"band": band, "code": int(before["code"][edge - 1]),
            "acc_eighths": int(before["acc_eighths"][edge - 1]) + int(round(8 * error)),
            "gear": loop.G_TOP, "err": sdm_error(before["acc_eighths"]), "last": None,
            "v_p": float(before["v_p"][edge - 1]), "phase_s": float(before["phase_s"][edge - 1]),
            "freeze": 1, "sign": int(before["sign"][edge - 1]),
            "valid": bool(before["valid"][edge - 1])}
    after = loop.simulate(p, part, (STEP_WINDOWS + 1) * width, noise=noise, seed=seed + 1000,
                          i_extra=lambda t: i_ramp(t + edge * period))
    trace = {key: np.concatenate([before[key], after[key]]) for key in TRACE_KEYS}
    return {"before": window_results(trace, consts, edge - STEP_WINDOWS * width, STEP_WINDOWS),
            "after": window_results(trace, consts, edge + 1, STEP_WINDOWS, clears=(edge,)),
            "edge": edge, "trace": trace}


def hold_needed(windows):
    """The windows a band step must hold lock through: the last failing one after it."""
    return max((k + 1 for k, ok in enumerate(windows["after"]) if not ok), default=0)


def band_step_lines(params, consts, equivalents, seeds=(1, 2)):
    """The band step's lines at each equivalent (LSB), both ways, with the logic bench's
    ramp towards the step's rail and without it: the windows of the noiseless runs at each
    of STEP_OFFSETS and of the noisy seeds, and the hold they need against
    STEP_HOLD_WINDOWS."""
    lines, worst = [], 0
    for equivalent in equivalents:
        for move in (1, -1):
            for ramp in (move * STEP_RAMP_LSB, 0.0):
                quiet = [band_step_windows(params, consts, equivalent, move, ramp, offset=k)
                         for k in STEP_OFFSETS]
                if not all(all(w["before"]) for w in quiet):
                    raise loop.ModelError(f"band step at {equivalent:g} LSB: the noiseless loop "
                                          "fails a window before the step")
                noisy = [band_step_windows(params, consts, equivalent, move, ramp, True, s)
                         for s in seeds]
                need = max(hold_needed(w) for w in quiet)
                worst = max(worst, need)
                marks = " ".join("".join("." if ok else "x" for ok in w["after"])
                                 for w in quiet + noisy)
                steady = sum(not ok for w in noisy for ok in w["before"])
                lines.append(
                    f"note: band step {'up' if move > 0 else 'down'} worth {equivalent:g} LSB "
                    f"(error {move * (equivalent - consts['BAND_CODE_LSB']):+g} LSB), ramp "
                    f"{ramp:+.4g} LSB a cycle: windows after it {marks} (noiseless at "
                    f"{len(quiet)} offsets, then seeds {', '.join(map(str, seeds))}; x fails), "
                    f"hold needed {need} noiseless, {max(hold_needed(w) for w in noisy)} noisy; "
                    f"{steady} of {len(seeds) * STEP_WINDOWS} noisy windows before the step fail")
    lines.append(f"step_hold_needed = {worst}")
    lines.append(f"note: step_hold_needed: the noiseless runs' last failing window after the "
                 f"step, against STEP_HOLD_WINDOWS {consts['STEP_HOLD_WINDOWS']} and "
                 f"BAND_CODE_LSB {consts['BAND_CODE_LSB']} of rtl/txpll_logic.sv, alpha "
                 f"{params['derived']['alpha']:.3g}")
    return lines


# ---------------------------------------------------------------- the figures

def us(result):
    """The flag's time from en in us; a run without a flag reads its own length."""
    if result["flag_s"] is not None:
        return result["flag_s"] * 1e6
    return (result["wake_cycles"] + len(result["trace"]["phase_s"])) * result["period"] * 1e6


def rail_distance(result):
    """The code's least distance (LSB) from the nearer rail up to the flag, or over the run."""
    k = result["flag_cycle"]
    code = result["trace"]["code_int"][:None if k is None else k + 1]
    return int(np.minimum(code, CODE_MAX - code).min())


def case(params, consts, timing, drift_lsb, wake):
    """Both rails at one drift, noisy (seed SEED) and noiseless; the worse rail's results."""
    rows = {}
    for rail in ("low", "high"):
        rows[rail] = {"noisy": relock(params, consts, timing, drift_lsb, rail, wake[rail]),
                      "quiet": relock(params, consts, timing, drift_lsb, rail, wake[rail],
                                      noise=False)}
    worse = max(rows, key=lambda r: us(rows[r]["noisy"]))
    return rows, worse


def bench_figures(params, drift_lsb, wake, consts, timing):
    """The model bench's lines: the relock row at the larger of the measured drift and the
    plan's, both relock figures, the noiseless limit cycle, the entry gear, f_c and the
    drift. wake: {"low": table, "high": table} at the two start codes."""
    drifts = {"measured": abs(drift_lsb), "plan": PLAN_DRIFT_LSB}
    row = max(drifts, key=drifts.get)
    margin = consts["TRACK_MARGIN_LSB"]
    run_us = (timing["cycles"] + RELOCK_CYCLES) / params["f_ref"] * 1e6
    lines, cases = [], {}
    for tag, drift in drifts.items():
        # A drift past the rail from tracking's margin leaves no lock code in the band, so
        # no relock is run and the figure reads the relock run's length, as for a run that
        # never raises the flag.
        if drift >= margin:
            lines += [f"note: {tag} drift {drift:.4g} LSB reaches past the rail from tracking's "
                      f"margin of {margin} LSB: no lock code in the band, no relock run",
                      f"relock_{tag}_us = {run_us:.4g}"]
            continue
        rows, worse = case(params, consts, timing, drift, wake)
        cases[tag] = (rows, worse)
        for rail, r in rows.items():
            n, q = r["noisy"], r["quiet"]
            lines.append(
                f"note: {tag} drift {drift:.4g} LSB, {rail} rail: code {n['code_start']} to "
                f"{n['code_lock']:.6g}, fb {n['phase_start_s'] * 1e9:+.2f} ns at edge 0, flag "
                f"{us(n):.3g} us (noiseless {us(q):.3g}), lasting lock of the loop bench's test "
                f"{'none' if n['lock_s'] is None else format(n['lock_s'] * 1e6, '.3g')} us, "
                f"band steps {len(n['band_steps'])} (noiseless {len(q['band_steps'])}), "
                f"slips {n['slips']}")
        lines.append(f"relock_{tag}_us = {us(rows[worse]['noisy']):.4g}")

    d = params["derived"]
    tail = [
        f"entry_gear = {loop.G_TOP}",
        f"note: entry gear {loop.G_TOP} ({2 ** loop.G_TOP / 8:g} LSB a step), floor "
        f"{loop.G_FLOOR}, from rtl/txpll_integ.sv; lock flag at {consts['LOCK_WINDOW']} passing "
        f"cycles in a row, +-{consts['LOCK_SPAN_LSB']} LSB, {consts['LOCK_REVERSALS']} reversals, "
        f"tracking margin {margin} LSB, band step after a wake within "
        f"{consts['WAKE_MARGIN_LSB']} LSB of a rail ({consts['BAND_CODE_LSB']} LSB), "
        f"{consts['FREEZE_CYCLES']} frozen edges, from rtl/txpll_logic.sv",
        f"alpha = {d['alpha']:.4g}",
        f"f_c_mhz = {d['f_c_hz'] / 1e6:.4g}",
    ]
    if row not in cases:
        return lines + [
            f"relock_us = {run_us:.4g}",
            f"note: relock_us: the {row} drift ({drifts[row]:.4g} LSB, the larger) reaches past "
            f"the rail from tracking's margin, so the figure reads the relock run's length "
            f"({RELOCK_CYCLES} cycles from en)"] + tail

    rows, worse = cases[row]
    r = rows[worse]["noisy"]
    closest = min(rail_distance(v["noisy"]) for v in rows.values())
    swept, phase = phase_sweep(params, consts, timing, drifts[row], worse, wake[worse],
                               r["phase_start_s"])
    if r["flag_s"] is None:
        lines.append(f"note: no lock flag within {RELOCK_CYCLES} cycles: relock_us and the "
                     "figures of runs without a flag read the run's length")
    lines += [
        f"relock_us = {us(r):.4g}",
        f"note: relock_us: wake to the lock flag, the {row} drift ({drifts[row]:.4g} LSB, the "
        f"larger), {worse} rail, from code {r['code_start']}, ring noise "
        f"{params['noise_s'] * 1e12:.2f} ps a cycle (estimate), seed {SEED}",
        f"relock_noiseless_us = {us(rows[worse]['quiet']):.4g}",
        f"relock_rail_lsb = {closest}",
        f"note: relock_rail_lsb: the code's least distance from the nearer rail before the flag, "
        f"either rail, the {row} drift; within {consts['WAKE_MARGIN_LSB']} LSB the band steps",
        f"relock_phases_us = {swept:.4g}",
        f"note: relock_phases_us: the worst of {PHASE_STEPS} start phases of fb a period apart "
        f"by eighths, same case (fb {phase * 1e9:+.2f} ns at edge 0 there)",
    ]
    try:
        rms = {rail: limit_cycle(rows[rail]["quiet"]) for rail in rows}
    except loop.ModelError:
        lines.append(f"note: no limit cycle: a noiseless run of the {row} drift is not locked "
                     f"over its last {LIMIT_CYCLES} cycles")
    else:
        rail_rms = max(rms, key=lambda k: rms[k][0])
        lines += [
            f"limit_cycle_rms_ps = {rms[rail_rms][0] * 1e12:.3g}",
            f"limit_cycle_span_lsb = {max(v[1] for v in rms.values())}",
            f"note: limit cycle: noiseless runs of the {row} drift, the last {LIMIT_CYCLES} of "
            f"{RELOCK_CYCLES} cycles, the larger of the two rails; rms of fb - ref about its "
            f"mean ({rms[rail_rms][0] * 1e12:.3g} ps at the {rail_rms} rail) and the span of the "
            "dithered DAC code"]
    return lines + tail


# ---------------------------------------------------------------- reading a run

def read_fit(path):
    """The model's parameters and the bench's record from a model_fit.json."""
    record = json.loads(Path(path).read_text())
    return fit(record["measurements"]), record


def read_wake(log_text):
    """A wake table from a log's wake_lsb_<T>ns and wake_lsb_<T>us figures, the tail's
    error against its static value T after en, signed, in LSB. A wake_lsb line that does
    not read as one of these fails."""
    table = {}
    for line in log_text.splitlines():
        if not line.strip().startswith("wake_lsb_"):
            continue
        m = re.fullmatch(r"\s*wake_lsb_(\d+)(ns|us)\s*=\s*"
                         r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*", line)
        if not m:
            raise loop.ModelError(f"log: cannot read {line.strip()!r}")
        t = float(m.group(1)) * (1e-9 if m.group(2) == "ns" else 1e-6)
        table[t] = float(m.group(3))
    if not table:
        raise loop.ModelError("no wake_lsb figure in the log")
    return sorted(table.items())


def parse_wake(text):
    """A wake table from "T_US:LSB,T_US:LSB" (time after en in us, error in LSB)."""
    table = []
    for item in filter(None, (text or "").split(",")):
        try:
            t_us, err = item.split(":")
            table.append((float(t_us) * 1e-6, float(err)))
        except ValueError:
            raise loop.ModelError(f"wake table: cannot read {item!r} as T_US:LSB") from None
    return table


def plot(result, path, title):
    """Phase error and code against the time from en, the flag marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    period = result["period"]
    t_us = (trace["t_ref"] + result["wake_cycles"] * period) * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    ax[0].plot(t_us, trace["phase_s"] * 1e9, lw=0.8)
    ax[0].set_ylabel("fb - ref (ns)")
    ax[0].set_title(title, fontsize=9)
    ax[1].step(t_us, trace["code_int"], where="post", lw=0.8)
    ax[1].set_ylabel("code (integer part)")
    ax[1].set_xlabel("time from en (us)")
    if result["flag_s"] is not None:
        for a in ax:
            a.axvline(result["flag_s"] * 1e6, color="red", lw=0.6)
        ax[1].set_xlim(0, min(t_us[-1], result["flag_s"] * 1e6 + 1.0))
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def main(argv=None):
    ap = argparse.ArgumentParser(description="relock after a 10 C drift, on the loop model, "
                                             "from the model bench's model_fit.json")
    ap.add_argument("fit", help="a model bench's model_fit.json")
    ap.add_argument("--drift", type=float, help="drift in LSB per 10 C in place of the "
                                                "larger of the measured one and the plan's")
    ap.add_argument("--rtl", help="the logic's file (rtl/txpll_logic.sv by default)")
    ap.add_argument("--plot", help="PNG of the worse rail")
    ap.add_argument("--band-step", help="band step equivalents in LSB, comma-separated: "
                                        "tracking's band step at each in place of the relock")
    ap.add_argument("--alpha", type=float, help="the proportional path scaled to this alpha "
                                                "(a pump not yet measured)")
    args = ap.parse_args(argv)
    try:
        params, record = read_fit(args.fit)
        consts = logic_constants(args.rtl)
        if args.alpha is not None:
            params["pump"]["g_prop"] *= args.alpha / params["derived"]["alpha"]
            params["derived"] = derived(params)
        if args.band_step:
            equivalents = [float(x) for x in args.band_step.split(",")]
            for line in band_step_lines(params, consts, equivalents):
                print(line)
            print(f"cpu_minutes = {cpu_minutes():.4g}")
            return 0
        timing = wake_timing(params["f_ref"])
        wake = {rail: [tuple(p) for p in record["wake"][rail]] for rail in ("low", "high")}
        drift = args.drift
        if drift is None:
            drift = max(abs(record["ring_drift_lsb"]), PLAN_DRIFT_LSB)
            for line in bench_figures(params, record["ring_drift_lsb"], wake, consts, timing):
                print(line)
        if drift >= consts["TRACK_MARGIN_LSB"] and args.drift is None and not args.plot:
            print(f"cpu_minutes = {cpu_minutes():.4g}")
            return 0
        rows, worse = case(params, consts, timing, drift, wake)
        if args.drift is not None:
            print(f"relock_us = {us(rows[worse]['noisy']):.4g}")
    except (ValueError, KeyError, OSError) as e:
        print(f"relock failed: {e!r}", file=sys.stderr)
        return 1
    if args.plot:
        r = rows[worse]["noisy"]
        plot(r, args.plot, f"txpll relock at {params['corner']} (model): {drift:.0f} LSB from "
                           f"code {r['code_start']}, {worse} rail; red: lock flag")
    print(f"cpu_minutes = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
