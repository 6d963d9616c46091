# ---------------------------------------------------------------------------
# model/loop.py: sampled model of the txpll loop
# ---------------------------------------------------------------------------
"""Sampled model of the txpll loop, one reference cycle a step.

simulate(params, start, n_cycles, step_cycle=None, step_s=0.0, noise=False, seed=1,
         temp=None, i_extra=None) -> dict of per-cycle numpy arrays
    params    fit(measurements) from model/fit.py
    start     {"band", "code", "acc_eighths", "gear", "err", "v_p", "phase_s", ...}, see START
    step_cycle, step_s
              every reference edge from step_cycle on comes step_s later (a 1 ns step: 1e-9)
    noise     ring noise as a seeded per-cycle phase kick of params["noise_s"] rms
    temp      the ring's temperature (C), params["temp"] by default
    i_extra   tail current (A) beside the DAC's static one, a function of t (s): a drift
              carried as current, or the DAC's wake error
    returns   t_ref (s), phase_s (fb - ref at each ref edge, to the nearest fb edge, s),
              code (the DAC code after edge n), code_int, acc_eighths, gear, sign, valid,
              v_p (v_p - vref at edge n, V), i_tail (A), f_ring (Hz), slips (per cycle)

anchored(params, band, code, f_ring) -> params with the ring at f_ring at that point, at rest
start_from_dump(held, edge0, v_p, phase_s) -> a start from a run's logic state dump
locked(trace) -> bool, the loop bench's definition over the last 20 cycles.
lock_cycle(trace) -> the first cycle from which every later 20-cycle window is locked.
settling_cycles(phase_s, band_s) -> cycles until |e| stays within band_s.
settling_time(phase_s, band_s) -> the same, read between the cycles' samples.
model_error_pct(model_phase_s, run_phase_s, n_cycles=40) -> percent.

Time runs from ref edge 0 at t = 0. The ring's phase is integrated inside each cycle on a
sub-step grid, with the pump's state switched exactly at the ref and fb edges, so the
proportional path sees the real pulse width |e| and v_p is carried from cycle to cycle.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- the logic's constants

RTL_INTEG = Path(__file__).resolve().parents[1] / "rtl" / "txpll_integ.sv"


def rtl_constants(text, name="txpll_integ.sv"):
    """The integral path's constants as the RTL declares them: ACC_MAX and G_TOP from their
    localparams, the accumulator's width from its declaration, and the floor gear from the
    comparison that stops the halving. Anything missing or inconsistent raises ModelError."""
    def number(literal, what):
        m = re.fullmatch(r"(?:(\d+)?'[sS]?([dhbDHB]))?([0-9a-fA-F_]+)", literal.strip())
        if not m:
            raise ModelError(f"{name}: {what} is not a plain number: {literal.strip()!r}")
        base = {"d": 10, "h": 16, "b": 2}[(m.group(2) or "d").lower()]
        return int(m.group(3).replace("_", ""), base)

    def localparam(ident):
        hits = re.findall(rf"\blocalparam\b[^;=]*\b{ident}\s*=\s*([^;]+);", text)
        if len(hits) != 1:
            raise ModelError(f"{name}: {len(hits)} localparam {ident} found, expected one")
        return number(hits[0], ident)

    acc = re.findall(r"\blogic\s*\[(\d+):0\]\s*acc\b", text)
    if len(acc) != 1:
        raise ModelError(f"{name}: {len(acc)} declarations of acc found, expected one")
    floor = re.findall(r"\bgear\s*!=\s*([0-9'a-fA-FdhbDHB_]+)\s*\)\s*\?\s*gear\s*-", text)
    if len(floor) != 1:
        raise ModelError(f"{name}: {len(floor)} floor gear comparisons (gear != G) found, "
                         "expected one")
    out = {"acc_max": localparam("ACC_MAX"), "g_top": localparam("G_TOP"),
           "acc_bits": int(acc[0]) + 1, "g_floor": number(floor[0], "the floor gear")}
    if not out["acc_max"] < 2 ** out["acc_bits"]:
        raise ModelError(f"{name}: ACC_MAX {out['acc_max']} does not fit {out['acc_bits']} bits")
    if not out["g_floor"] <= out["g_top"]:
        raise ModelError(f"{name}: floor gear {out['g_floor']} above G_TOP {out['g_top']}")
    return out


class ModelError(ValueError):
    """A model input that cannot give a trace."""


RTL = rtl_constants(RTL_INTEG.read_text(), RTL_INTEG.name)
ACC_MAX = RTL["acc_max"]   # the accumulator's top rail, 1/8 LSB
G_TOP = RTL["g_top"]       # entry gear: step = 2^G_TOP / 8 LSB
G_FLOOR = RTL["g_floor"]   # the gear no reversal halves further

LOCK_WINDOW = 20           # the loop bench's lock window (cycles)
LOCK_PHASE_S = 100e-12
LOCK_SPAN_LSB = 8
SUB_STEPS = 32             # ring phase integration steps a reference cycle

START = {
    "band": None,          # required
    "code": None,          # required: the DAC code now applied (registered)
    "acc_eighths": None,   # accumulator, 1/8 LSB; code * 8 by default
    "gear": G_TOP,         # g: step = 2^g / 8 LSB
    "err": 0,              # sigma-delta error register, 0..7
    "last": None,          # last integrated sign (0 or 1), None = no history
    "v_p": 0.0,            # v_p - vref (V)
    "phase_s": 0.0,        # fb edge 0 relative to ref edge 0 (s), |phase_s| < T/2
    "freeze": 0,           # edges 0 .. freeze-1 do not integrate (the start sequence)
    "sign": 0,             # the resynchronised sign read by edge 0
    "valid": False,        # its valid bit
    "pen_s": None,         # time pen rises (s); before the run by default
}


# ---------------------------------------------------------------- the logic, bit-exact

def integ_step(acc, gear, last, move, sign):
    """txpll_integ on one edge: returns (acc_d, gear, last). last is None without history."""
    rev = move and last is not None and sign != last
    g_eff = gear - 1 if (rev and gear != G_FLOOR) else gear
    if not move:
        return acc, gear, last
    step = 1 << g_eff
    acc_d = min(acc + step, ACC_MAX) if sign else max(acc - step, 0)
    return acc_d, g_eff, sign


def sdm_step(acc_d, err):
    """txpll_sdm on one edge: returns (code, err)."""
    s = err + (acc_d & 7)
    return (acc_d >> 3) + (s >> 3), s & 7


# ---------------------------------------------------------------- the blocks

def ring_frequency(params, current, temp, band=None):
    """The ring's frequency (Hz) at a tail current (A) and temperature (C), from the fit:
    ln f a polynomial in ln I (the band's own line where it was fitted, else the single
    curve, or the nearest band's line when the bands lie off one), interpolated linearly in
    temperature between the fitted ones."""
    ring = params["ring"]
    fitted = ring["band_coeffs"]
    curves = ring["coeffs"]
    if band in fitted:
        curves = fitted[band]
    elif not ring["single"]:
        curves = fitted[min(fitted, key=lambda b: abs(b - (band or 0)))]
    lni = math.log(max(current, 1e-9))
    logs = []
    for coeffs in curves:
        acc = 0.0
        for c in coeffs:
            acc = acc * lni + c
        logs.append(acc)
    temps = ring["temps"]
    scale = ring.get("scale", 1.0)
    if len(temps) == 1:
        return scale * math.exp(logs[0])
    k = 0
    while k < len(temps) - 2 and temp > temps[k + 1]:
        k += 1
    w = (temp - temps[k]) / (temps[k + 1] - temps[k])
    return scale * math.exp(logs[k] + w * (logs[k + 1] - logs[k]))


def anchored(params, band, code, f_ring):
    """params with the ring's curve scaled so that, at band and code with the pump at rest
    (v_p at vref), the ring runs at f_ring (Hz), a frequency measured on the deck the model
    is compared with; the curve's shape, and so its gain, keeps its fit."""
    if not f_ring > 0:
        raise ModelError(f"anchor frequency {f_ring!r} is not a positive number")
    i_rest = dac_current(params, band, code) + params["pump"]["i_standing"]
    out = dict(params)
    out["ring"] = dict(params["ring"], scale=1.0)
    out["ring"]["scale"] = f_ring / ring_frequency(out, i_rest, params["temp"], band)
    return out


def dac_current(params, band, code):
    """The DAC's static tail current (A) at band and code."""
    d = params["dac"]
    return d["i_code0_a"] + (band - d["band"]) * d["band_a"] + code * d["lsb_a"]


def dac_step_fraction(params, age):
    """Share of a code step reached age seconds after the code edge: a delay, then a fast
    and a slow lag."""
    d = params["dac"]
    if age <= d["delay_s"]:
        return 0.0
    u = age - d["delay_s"]
    return (d["share_fast"] * (1.0 - math.exp(-u / d["tau_s"]))
            + (1 - d["share_fast"]) * (1.0 - math.exp(-u / d["tau_slow_s"])))


def ring_noise_s(l_dbc_hz, offset_hz, f_ring, f_ref):
    """Rms timing kick a reference cycle of a ring with white-FM phase noise L(offset):
    c = L f_off^2 / f_ring^2, sigma^2 = c T_ref."""
    c = 10 ** (l_dbc_hz / 10) * offset_hz ** 2 / f_ring ** 2
    return math.sqrt(c / f_ref)


# ---------------------------------------------------------------- the loop

class _Loop:
    """The continuous state between events: ring phase, v_p, pump, DAC."""

    def __init__(self, params, band, code, v_p, temp, i_extra=None):
        self.p = params
        self.i_extra = i_extra
        self.pump = params["pump"]
        self.tau_p = self.pump["r"] * self.pump["c_p"]
        self.band = band
        self.temp = temp
        self.n_div = params["n_div"]
        self.x = v_p                  # v_p - vref
        self.pfd = 0                  # -1 dn, 0 rest, +1 up
        self.i_base = dac_current(params, band, code)
        self.steps = []               # (t_edge, delta_i) of DAC steps still moving
        self.theta = 0.0              # ring phase in fb cycles
        self.next_fb = 0              # the phase of the next fb edge
        self.t = 0.0

    def i_dac(self, t):
        i = self.i_base
        for t_edge, delta in self.steps:
            i += delta * dac_step_fraction(self.p, t - t_edge)
        if self.i_extra is not None:
            i += self.i_extra(t)
        return i

    def code_step(self, t, new_current, old_current):
        settle = self.p["dac"]["delay_s"] + 30 * self.p["dac"]["tau_slow_s"]
        for t_edge, delta in self.steps:
            if t - t_edge > settle:
                self.i_base += delta
        self.steps = [(te, d) for te, d in self.steps if t - te <= settle]
        self.steps.append((t, new_current - old_current))

    def x_at(self, dt):
        """v_p - vref dt after now, the pump's state held: R || C_p charged by pfd I_p."""
        x_inf = self.pfd * self.pump["i_p"] * self.pump["r"]
        return x_inf + (self.x - x_inf) * math.exp(-dt / self.tau_p)

    def f_fb(self, t, x):
        i_tail = self.i_dac(t) + self.pump["i_standing"] + self.pump["g_prop"] * x
        return ring_frequency(self.p, i_tail, self.temp, self.band) / self.n_div

    def advance(self, dt):
        """Phase gained over dt from now (Simpson), without moving the state."""
        f0 = self.f_fb(self.t, self.x)
        fm = self.f_fb(self.t + dt / 2, self.x_at(dt / 2))
        f1 = self.f_fb(self.t + dt, self.x_at(dt))
        return dt * (f0 + 4 * fm + f1) / 6

    def move(self, dt):
        self.theta += self.advance(dt)
        self.x = self.x_at(dt)
        self.t += dt

    def run_to(self, t_end, on_fb):
        """Integrate to t_end; at each fb edge (theta crossing an integer) call on_fb(t)."""
        h = 1.0 / (self.p["f_ref"] * SUB_STEPS)
        while self.t < t_end - 1e-18:
            dt = min(t_end - self.t, h)
            gain = self.advance(dt)
            k = self.next_fb
            if self.theta + gain < k:
                self.move(dt)
                continue
            # the fb edge inside dt: Newton on the phase, f nearly constant over dt
            tc = (k - self.theta) / gain * dt
            for _ in range(4):
                err = self.theta + self.advance(tc) - k
                tc -= err / self.f_fb(self.t + tc, self.x_at(tc))
                tc = min(max(tc, 0.0), dt)
            self.move(tc)
            self.theta = float(k)
            self.next_fb = k + 1
            on_fb(self.t)


def simulate(params, start, n_cycles, step_cycle=None, step_s=0.0, noise=False, seed=1,
             temp=None, i_extra=None):
    """Run the loop for n_cycles reference cycles; see the module's docstring."""
    s = dict(START)
    unknown = set(start) - set(START)
    if unknown:
        raise ModelError(f"unknown start keys: {sorted(unknown)}")
    s.update(start)
    for key in ("band", "code"):
        if s[key] is None:
            raise ModelError(f"start needs {key!r}")
    period = 1.0 / params["f_ref"]
    if not abs(s["phase_s"]) < period / 2:
        raise ModelError(f"start phase_s {s['phase_s']:g} s is not within half a period")
    temp = params["temp"] if temp is None else temp
    rng = np.random.default_rng(seed)
    kick_s = params["noise_s"] if noise else 0.0

    band, code = int(s["band"]), int(s["code"])
    acc = code * 8 if s["acc_eighths"] is None else int(s["acc_eighths"])
    gear, err, last = int(s["gear"]), int(s["err"]), s["last"]
    sync_sign, sync_valid = int(s["sign"]), bool(s["valid"])
    flop = {"sign": sync_sign, "valid": sync_valid}
    pen_s = -period if s["pen_s"] is None else s["pen_s"]
    t_logic = params["t_logic_s"]

    loop = _Loop(params, band, code, s["v_p"], temp, i_extra)

    # ring phase so that fb edge 0 lands at phase_s, from half a period before edge 0
    loop.t = -period / 2
    loop.theta = -(s["phase_s"] + period / 2) * loop.f_fb(loop.t, loop.x)
    loop.next_fb = 0

    def t_ref(n):
        return n * period + (step_s if step_cycle is not None and n >= step_cycle else 0.0)

    fb_edges = []
    flip_s = params["pd"]["flip_s"]
    pair = {"t_open": None}

    def close_pair(skew):
        # the retiming flop's decision on the pair's skew, against its measured flip
        flop["sign"] = 1 if skew > flip_s else 0
        flop["valid"] = True

    def on_fb(t):
        fb_edges.append(t)
        if loop.t < pen_s:
            return
        if loop.pfd == 1:
            close_pair(t - pair["t_open"])
        elif loop.pfd == 0:
            pair["t_open"] = t
        loop.pfd = max(loop.pfd - 1, -1)

    out = {k: np.zeros(n_cycles) for k in
           ("t_ref", "code", "code_int", "acc_eighths", "gear", "sign", "valid", "v_p",
            "i_tail", "f_ring")}

    for n in range(n_cycles):
        t_rise = t_ref(n)
        loop.run_to(t_rise, on_fb)
        if kick_s:
            loop.theta += rng.standard_normal() * kick_s * loop.f_fb(loop.t, loop.x)
        if loop.t >= pen_s:
            if loop.pfd == -1:
                close_pair(pair["t_open"] - loop.t)
            elif loop.pfd == 0:
                pair["t_open"] = loop.t
            loop.pfd = min(loop.pfd + 1, 1)
        out["t_ref"][n] = t_rise
        out["v_p"][n] = loop.x
        i_tail = loop.i_dac(loop.t) + loop.pump["i_standing"] + loop.pump["g_prop"] * loop.x
        out["i_tail"][n] = i_tail
        out["f_ring"][n] = ring_frequency(params, i_tail, temp, band)

        # logic edge n: the sign resynchronised on the fall before it
        loop.run_to(t_rise + t_logic, on_fb)
        move = n >= s["freeze"] and sync_valid
        acc_d, gear, last = integ_step(acc, gear, last, move, sync_sign)
        new_code, err = sdm_step(acc_d, err)
        acc = acc_d
        if new_code != code:
            loop.code_step(loop.t, dac_current(params, band, new_code),
                           dac_current(params, band, code))
            code = new_code
            loop.run_to(t_rise + t_logic + params["dac"]["delay_s"], on_fb)
        out["code"][n], out["code_int"][n], out["acc_eighths"][n] = code, acc >> 3, acc
        out["gear"][n], out["sign"][n], out["valid"][n] = gear, sync_sign, sync_valid

        # ref's fall: the resync flop takes the retiming flop's decision
        loop.run_to(t_rise + period / 2, on_fb)
        sync_sign, sync_valid = flop["sign"], flop["valid"]

    loop.run_to(t_ref(n_cycles) - period / 2, on_fb)
    out["phase_s"] = nearest_edge_error(out["t_ref"], np.array(fb_edges))
    out["slips"] = slip_count(out["t_ref"], np.array(fb_edges), period)
    out["fb_edges"] = np.array(fb_edges)
    return out


def start_from_dump(held, edge0, v_p, phase_s):
    """A start from two lines of the logic's state dump of a run: held, the last edge
    before the model's start, whose registers edge 0 begins from, and edge0, the line of
    edge 0 itself. v_p (v_p - vref, V) and phase_s are the run's at the start."""
    if not edge0["time_ns"] > held["time_ns"]:
        raise ModelError("the dump's edge 0 does not come after the held edge")

    # A dump line's sign and valid are those its own edge read, so the held line holds
    # edge -1's decision. Edge 0 reads the one resynchronised after it, from its own line.
    return {"band": int(held["band"]), "code": int(held["code"]),
            "acc_eighths": int(held["acc"]), "gear": int(held["gear"]),
            "err": int(held["err"]),
            "last": int(held["last"]) if int(held["have_last"]) else None,
            "v_p": float(v_p), "phase_s": float(phase_s), "freeze": int(held["frz"]),
            "sign": int(edge0["sign"]), "valid": bool(int(edge0["valid"]))}


# ---------------------------------------------------------------- what is read from a trace

def nearest_edge_error(t_ref, t_fb):
    """Per ref edge, fb minus ref to the nearest fb edge (the loop bench's measure)."""
    if t_fb.size == 0:
        raise ModelError("no fb edge in the run")
    j = np.searchsorted(t_fb, t_ref)
    lo = t_fb[np.clip(j - 1, 0, t_fb.size - 1)] - t_ref
    hi = t_fb[np.clip(j, 0, t_fb.size - 1)] - t_ref
    return np.where(np.abs(lo) <= np.abs(hi), lo, hi)


def slip_count(t_ref, t_fb, period):
    """Per ref edge, 1 where the period around it (+-T/2) holds other than one fb edge."""
    bounds = np.append(t_ref - period / 2, t_ref[-1] + period / 2)
    return (np.histogram(t_fb, bins=bounds)[0] != 1).astype(int)


def _window_locked(trace, end):
    sel = slice(end - LOCK_WINDOW + 1, end + 1)
    span = trace["code_int"][sel].max() - trace["code_int"][sel].min()
    return bool(np.all(np.abs(trace["phase_s"][sel]) <= LOCK_PHASE_S)
                and not np.any(trace["slips"][sel]) and span <= LOCK_SPAN_LSB)


def locked(trace):
    """Over the last 20 cycles: |phase error| <= 100 ps, no cycle slip, and the code's
    integer part spanning at most 8 LSB."""
    n = len(trace["phase_s"])
    if n < LOCK_WINDOW:
        raise ModelError(f"a run of {n} cycles is shorter than the lock window")
    return _window_locked(trace, n - 1)


def lock_cycle(trace):
    """The first cycle m from which every 20-cycle window ending at m or later is locked
    (the window's last cycle), or None."""
    n = len(trace["phase_s"])
    first = None
    for end in range(LOCK_WINDOW - 1, n):
        if _window_locked(trace, end):
            first = end if first is None else first
        else:
            first = None
    return first


def settling_cycles(phase_s, band_s=LOCK_PHASE_S):
    """Cycles from the first entry until |e| stays within band_s: the index of the first
    cycle after which (and at which) every |e| is within the band; len(phase_s) when the
    last cycle is outside it."""
    e = np.abs(np.asarray(phase_s, dtype=float))
    outside = np.nonzero(e > band_s)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def settling_time(phase_s, band_s=LOCK_PHASE_S):
    """Settling time in cycles, read between samples: the phase error is taken as linear
    between cycles, and the time is where it last enters the band. 0 when every |e| is
    within the band, len(phase_s) when the last is outside it."""
    e = np.asarray(phase_s, dtype=float)
    k = settling_cycles(e, band_s) - 1
    if k < 0 or k == e.size - 1:
        return float(k + 1)
    edge = math.copysign(band_s, e[k])
    return k + float((e[k] - edge) / (e[k] - e[k + 1]))


def _phase_trace(trace, name):
    e = trace["phase_s"] if isinstance(trace, dict) else trace
    if e is None:
        raise ModelError(f"{name}: no phase_s")
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise ModelError(f"{name}: phase_s must be a non-empty finite 1-D array")
    return e


def model_error_pct(model_trace, run_trace, n_cycles=40):
    """The model's error against a run, in percent of the run's own figures: the larger of
    the settling-time difference and the rms difference of the per-cycle phase error.

    Each trace is the per-cycle phase error (fb - ref, s) from the step's cycle on, as an
    array or a dict with "phase_s". Both are cut to n_cycles, or to the run's length when
    shorter (the model's must be at least as long). Settling time is settling_time with the
    100 ps band, read between the cycles' samples; a run that settles within one cycle counts
    as 1 cycle, so the share stays defined."""
    run = _phase_trace(run_trace, "run trace")
    mod = _phase_trace(model_trace, "model trace")
    n = min(n_cycles, run.size)
    if mod.size < n:
        raise ModelError(f"model trace of {mod.size} cycles is shorter than the run's {n}")
    run, mod = run[:n], mod[:n]
    t_run = max(settling_time(run), 1.0)
    t_mod = settling_time(mod)
    rms_run = math.sqrt(float(np.mean(run ** 2)))
    if rms_run == 0:
        raise ModelError("run trace is all zero: no step to compare")
    rms_diff = math.sqrt(float(np.mean((mod - run) ** 2)))
    return 100 * max(abs(t_mod - t_run) / t_run, rms_diff / rms_run)
