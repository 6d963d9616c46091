# ---------------------------------------------------------------------------
# model/fit.py: fit of the loop model from the block runs
# ---------------------------------------------------------------------------
"""Fit of the loop model's parameters from the loop bench's block runs at one corner.

fit(measurements) -> params for model.loop.simulate; summary(params) -> printable text.

measurements (a dict; every key required, a missing or garbled one raises FitError naming it):
    {"corner": str, "n_div": int, "f_ref": Hz,
     "ring": [{"band": b, "code": k, "temp": C, "itail": A, "f_ring": Hz}, ...],
     "dac":  {"lsb_a": A, "band_a": A, "i_code0_a": A, "band": b,
              "step": {"t": [s], "i": [A], "from_code": k0, "to_code": k1}},
     "pump": {"i_p": A, "r": ohm, "c_p": F, "g_prop": A/V, "i_standing": A}}
An optional "pd": {"flip_s": s} holds the flip run at the corner: the skew (fb after ref at
the PFD's ports) at which the retiming flop's decision flips. Without it the flop flips at
zero skew.
An optional "temp" (C) names the corner's temperature; without it, the middle of three ring
temperatures, or of two the one farther from the middle of -40 to 125 C (the other lies 10 C
inward).

The ring: ln f_ring is fitted as a quadratic in ln I over every band at each temperature
(one curve, since the ring sees only its tail current), and as a line in ln I per band. A
band with its own line runs on it; the single curve serves the other bands when it holds
every point within RING_SINGLE_PCT, else the nearest band's line does.
The DAC's static current is read where the ring takes it: the ring runs' tail current (pump
at rest) against code at the corner's temperature gives the LSB, the band step and code 0,
and the DAC block run keeps the step's shape.
The DAC step (t = 0 at the code's edge at the DAC's buffer inputs) is fitted as a delay and
two first-order lags; one lag is the case share_fast = 1.
"""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares

from model.loop import ring_frequency, ring_noise_s

RING_SINGLE_PCT = 0.5      # the bands lie on one curve when every point is this close
T_LOGIC_S = 0.95e-9        # ref to the code at the DAC's buffer inputs: clock gate and
                           # tree 0.6 ns and the flops' clock to output 0.35 ns (estimates)
RING_L_DBC = -95.0         # the ring's phase-noise figure, at RING_L_OFFSET_HZ
RING_L_OFFSET_HZ = 1e6
T_MID = 42.5               # middle of the temperature range, -40 to 125 C
PAIR_MAX_S = 1e-9          # a flip this far from zero is a failed search


class FitError(ValueError):
    """A measurement the fit cannot use; the message names it."""


# ---------------------------------------------------------------- input checks

def _number(d, key, where, positive=True, integer=False):
    if not isinstance(d, dict) or key not in d:
        raise FitError(f"{where}: missing {key!r}")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float, np.integer, np.floating)):
        raise FitError(f"{where}.{key}: not a number ({v!r})")
    if integer and int(v) != v:
        raise FitError(f"{where}.{key}: not an integer ({v!r})")
    if not math.isfinite(v) or (positive and not v > 0):
        raise FitError(f"{where}.{key}: {v!r} is not a finite{' positive' if positive else ''} number")
    return int(v) if integer else float(v)


def _array(d, key, where):
    if key not in d:
        raise FitError(f"{where}: missing {key!r}")
    try:
        a = np.asarray(d[key], dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where}.{key}: not a list of numbers") from None
    if a.ndim != 1 or a.size < 8 or not np.all(np.isfinite(a)):
        raise FitError(f"{where}.{key}: needs at least 8 finite samples")
    return a


def _check(m):
    if not isinstance(m, dict):
        raise FitError("measurements: not a dict")
    for key in ("corner", "n_div", "f_ref", "ring", "dac", "pump"):
        if key not in m:
            raise FitError(f"measurements: missing {key!r}")
    if not isinstance(m["corner"], str) or not m["corner"]:
        raise FitError(f"measurements.corner: not a name ({m['corner']!r})")
    _number(m, "n_div", "measurements", integer=True)
    _number(m, "f_ref", "measurements")
    if not isinstance(m["ring"], list) or len(m["ring"]) < 3:
        raise FitError("measurements.ring: needs a list of at least 3 points")
    for i, pt in enumerate(m["ring"]):
        where = f"measurements.ring[{i}]"
        if not isinstance(pt, dict):
            raise FitError(f"{where}: not a dict")
        _number(pt, "band", where, positive=False, integer=True)
        _number(pt, "code", where, positive=False, integer=True)
        _number(pt, "temp", where, positive=False)
        _number(pt, "itail", where)
        _number(pt, "f_ring", where)
    dac = m["dac"]
    if not isinstance(dac, dict):
        raise FitError("measurements.dac: not a dict")
    for key in ("lsb_a", "band_a", "i_code0_a"):
        _number(dac, key, "measurements.dac")
    _number(dac, "band", "measurements.dac", positive=False, integer=True)
    if "step" not in dac or not isinstance(dac["step"], dict):
        raise FitError("measurements.dac: missing 'step'")
    step = dac["step"]
    t, i = _array(step, "t", "measurements.dac.step"), _array(step, "i", "measurements.dac.step")
    if t.size != i.size:
        raise FitError(f"measurements.dac.step: t has {t.size} samples and i {i.size}")
    if np.any(np.diff(t) <= 0):
        raise FitError("measurements.dac.step.t: not rising")
    k0 = _number(step, "from_code", "measurements.dac.step", positive=False, integer=True)
    k1 = _number(step, "to_code", "measurements.dac.step", positive=False, integer=True)
    if k0 == k1:
        raise FitError("measurements.dac.step: from_code equals to_code")
    if not isinstance(m["pump"], dict):
        raise FitError("measurements.pump: not a dict")
    for key in ("i_p", "r", "c_p", "g_prop", "i_standing"):
        _number(m["pump"], key, "measurements.pump")
    if "pd" in m:
        value = _number(m["pd"], "flip_s", "measurements.pd", positive=False)
        if not abs(value) < PAIR_MAX_S:
            raise FitError(f"measurements.pd.flip_s: {value:g} s is not a flip skew")


# ---------------------------------------------------------------- ring

def _corner_temp(m, temps):
    if "temp" in m:
        return _number(m, "temp", "measurements", positive=False)
    if len(temps) == 3:
        return temps[1]
    if len(temps) == 2:
        return max(temps, key=lambda t: abs(t - T_MID))
    raise FitError(f"measurements.ring: needs two or three temperatures, has {temps}")


def fit_ring(points):
    """Per temperature: the single curve ln f(ln I) (quadratic) and each band's line."""
    temps = sorted({float(p["temp"]) for p in points})
    coeffs, band_coeffs, worst_single, worst_band = [], {}, 0.0, 0.0
    for temp in temps:
        pts = [p for p in points if float(p["temp"]) == temp]
        lni = np.log([p["itail"] for p in pts])
        lnf = np.log([p["f_ring"] for p in pts])
        if np.ptp(lni) <= 0 or len(pts) < 3:
            raise FitError(f"measurements.ring at {temp:g} C: needs three or more distinct currents")
        c = np.polyfit(lni, lnf, 2 if len(pts) >= 4 else 1)
        coeffs.append(list(c))
        worst_single = max(worst_single, float(np.max(np.abs(np.expm1(lnf - np.polyval(c, lni))))))
        for band in sorted({int(p["band"]) for p in pts}):
            sel = [i for i, p in enumerate(pts) if int(p["band"]) == band]
            if len(sel) < 2 or np.ptp(lni[sel]) <= 0:
                continue
            cb = np.polyfit(lni[sel], lnf[sel], 1)
            band_coeffs.setdefault(band, []).append(list(cb))
            if len(sel) > 2:
                worst_band = max(worst_band, float(np.max(np.abs(np.expm1(
                    lnf[sel] - np.polyval(cb, lni[sel]))))))
    single = 100 * worst_single <= RING_SINGLE_PCT
    band_coeffs = {b: c for b, c in band_coeffs.items() if len(c) == len(temps)}
    if not single and not band_coeffs:
        raise FitError("measurements.ring: off one curve, and no band at every temperature")
    return {"temps": temps, "coeffs": coeffs, "band_coeffs": band_coeffs, "single": single,
            "single_resid_pct": 100 * worst_single, "band_resid_pct": 100 * worst_band}


# ---------------------------------------------------------------- DAC into the ring's tail

def fit_tail(points, dac, i_standing, temp):
    """The DAC's LSB, band step and code-0 current (at its band) from the ring runs' tail
    current at temp, less the pump's standing current; the block run's figures where the
    ring runs give no line at that band."""
    lines = {}
    for band in sorted({int(p["band"]) for p in points}):
        pts = [p for p in points if int(p["band"]) == band and float(p["temp"]) == temp]
        codes = np.array([p["code"] for p in pts], dtype=float)
        if codes.size < 2 or np.ptp(codes) <= 0:
            continue
        lines[band] = np.polyfit(codes, [p["itail"] for p in pts], 1)
    out = {"source": "block run", "lsb_a": dac["lsb_a"], "band_a": dac["band_a"],
           "i_code0_a": dac["i_code0_a"]}
    band = dac["band"]
    if band not in lines or not lines[band][0] > 0:
        return out
    out.update(source="ring runs", lsb_a=float(lines[band][0]),
               i_code0_a=float(lines[band][1]) - i_standing)
    mid = 1024.0
    below, above = lines.get(band - 1), lines.get(band + 1)
    if below is not None and above is not None:
        out["band_a"] = float(np.polyval(above, mid) - np.polyval(below, mid)) / 2
    elif below is not None or above is not None:
        other, sign = (above, 1) if above is not None else (below, -1)
        out["band_a"] = sign * float(np.polyval(other, mid) - np.polyval(lines[band], mid))
    if not out["band_a"] > 0:
        raise FitError(f"measurements.ring: the tail current falls with the band at {temp:g} C")
    return out


# ---------------------------------------------------------------- DAC step

def fit_dac_step(step):
    """Delay and two first-order lags of a code step (t = 0 at the code's edge): a share
    of the step settles with tau_s, the rest with tau_slow_s. A single lag is the case
    share_fast = 1."""
    t = np.asarray(step["t"], dtype=float)
    i = np.asarray(step["i"], dtype=float)
    before = i[t < 0]
    i0 = float(np.mean(before)) if before.size else float(i[0])
    i1 = float(np.mean(i[t >= t[0] + 0.8 * (t[-1] - t[0])]))
    if i1 == i0:
        raise FitError("measurements.dac.step: the current does not move")
    sel = t >= 0
    y = (i[sel] - i0) / (i1 - i0)
    ts = t[sel]

    def shape(p):
        delay, tau, tau_slow, share = p
        u = np.maximum(ts - delay, 0.0)
        return share * (1 - np.exp(-u / tau)) + (1 - share) * (1 - np.exp(-u / tau_slow))

    half = ts[np.argmax(y >= 0.5)] if np.any(y >= 0.5) else ts[-1] / 2
    span = ts[-1]
    one = least_squares(lambda p: shape([p[0], p[1], p[1], 1.0]) - y,
                        [0.3 * half, 0.7 * half + 1e-12], bounds=([0.0, 1e-13], [span, span]))
    lo, hi = np.array([0.0, 1e-13, 1e-13, 0.0]), np.array([span, span, span, 1.0])
    starts = [np.clip([one.x[0], one.x[1] / 2, k * one.x[1], a], lo + 1e-15, hi - 1e-15)
              for k in (3, 10, 30) for a in (0.5, 0.7, 0.9)]
    two = min((least_squares(lambda p: shape(p) - y, x0, bounds=(lo, hi)) for x0 in starts),
              key=lambda r: r.cost)
    delay, tau, tau_slow, share = (float(v) for v in two.x)
    if tau_slow < tau:
        tau, tau_slow, share = tau_slow, tau, 1 - share
    if two.cost > 0.8 * one.cost:
        # a second lag that buys little is dropped
        two = one
        delay, tau, tau_slow, share = float(one.x[0]), float(one.x[1]), float(one.x[1]), 1.0
    lsb = abs(step["to_code"] - step["from_code"])
    u = np.linspace(0, 10 * span, 20001)
    rest = share * np.exp(-u / tau) + (1 - share) * np.exp(-u / tau_slow)
    settle = delay + float(u[np.argmax(rest <= 1 / lsb)])
    return {"delay_s": delay, "tau_s": tau, "tau_slow_s": tau_slow, "share_fast": share,
            "resid_rms": float(np.sqrt(np.mean(two.fun ** 2))),
            "resid_rms_one_lag": float(np.sqrt(np.mean(one.fun ** 2))),
            "i_from": i0, "i_to": i1,
            "lsb_step_a": (i1 - i0) / (step["to_code"] - step["from_code"]),
            "settle_1lsb_s": settle}


# ---------------------------------------------------------------- the fit

def fit(measurements):
    """The model's parameters from the block runs at one corner."""
    m = measurements
    _check(m)
    ring = fit_ring(m["ring"])
    temp = _corner_temp(m, ring["temps"])
    step = fit_dac_step(m["dac"]["step"])
    block = {k: (int(m["dac"][k]) if k == "band" else float(m["dac"][k]))
             for k in ("lsb_a", "band_a", "i_code0_a", "band")}
    tail = fit_tail(m["ring"], block, float(m["pump"]["i_standing"]), temp)
    dac = {"band": block["band"], "lsb_a": tail["lsb_a"], "band_a": tail["band_a"],
           "i_code0_a": tail["i_code0_a"], "source": tail["source"], "block": block}
    dac.update(delay_s=step["delay_s"], tau_s=step["tau_s"], tau_slow_s=step["tau_slow_s"],
               share_fast=step["share_fast"], step_fit=step)
    pump = {k: float(m["pump"][k]) for k in ("i_p", "r", "c_p", "g_prop", "i_standing")}

    pd = ({"flip_s": float(m["pd"]["flip_s"]), "source": "flip run"} if "pd" in m
          else {"flip_s": 0.0, "source": "not measured"})
    params = {"corner": m["corner"], "n_div": int(m["n_div"]), "f_ref": float(m["f_ref"]),
              "temp": temp, "ring": ring, "dac": dac, "pump": pump, "pd": pd,
              "t_logic_s": T_LOGIC_S}
    f_target = params["n_div"] * params["f_ref"]
    params["noise_s"] = ring_noise_s(RING_L_DBC, RING_L_OFFSET_HZ, f_target, params["f_ref"])
    params["derived"] = derived(params)
    return params


def lock_current(params, temp=None, band=None):
    """Tail current (A) at which the ring runs at N f_ref (bisection on the fit)."""
    temp = params["temp"] if temp is None else temp
    target = params["n_div"] * params["f_ref"]
    lo, hi = 1e-6, 1e-2
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if ring_frequency(params, mid, temp, band) < target:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def lock_code(params, band=None, temp=None):
    """The DAC code (fractional) at which the loop rests with v_p at vref."""
    d = params["dac"]
    band = d["band"] if band is None else band
    i_need = lock_current(params, temp, band) - params["pump"]["i_standing"]
    return (i_need - d["i_code0_a"] - (band - d["band"]) * d["band_a"]) / d["lsb_a"]


def derived(params):
    """Loop figures at the preset band: the ring's gain, alpha, f_c, the ripple pole."""
    p, d = params["pump"], params["dac"]
    i_lock = lock_current(params)
    f0 = params["n_div"] * params["f_ref"]
    di = 1e-3 * i_lock
    k_ring = (ring_frequency(params, i_lock + di, params["temp"], d["band"])
              - ring_frequency(params, i_lock - di, params["temp"], d["band"])) / (2 * di)
    f_step = k_ring * p["g_prop"] * p["i_p"] * p["r"]
    alpha = f_step / f0
    out = {"i_lock_a": i_lock, "code_lock": lock_code(params), "k_ring_hz_per_a": k_ring,
           "lsb_ppm": 1e6 * k_ring * d["lsb_a"] / f0, "alpha": alpha,
           "f_c_hz": alpha * f0 / (2 * math.pi * params["n_div"]),
           "ripple_pole_hz": 1 / (2 * math.pi * p["r"] * p["c_p"])}
    temps = params["ring"]["temps"]
    other = [t for t in temps if t != params["temp"]]
    if other:
        t_in = min(other, key=lambda t: abs(t - params["temp"]))
        out["drift_lsb_10c"] = (lock_code(params, temp=t_in) - out["code_lock"]) \
            * 10 / abs(t_in - params["temp"])
    return out


def summary(params):
    """The fitted figures, one a line."""
    r, d, p, x = params["ring"], params["dac"], params["pump"], params["derived"]
    sf = d["step_fit"]
    lines = [
        f"model fit at {params['corner']}, N = {params['n_div']}, "
        f"f_ref = {params['f_ref'] / 1e6:g} MHz, ring at {params['temp']:g} C",
        f"  ring          each fitted band on its own line, "
        f"{'one curve over I' if r['single'] else 'the nearest band'} elsewhere: "
        f"single-curve residual {r['single_resid_pct']:.3f}%, per-band {r['band_resid_pct']:.3f}%, "
        f"temperatures {', '.join(f'{t:g}' for t in r['temps'])} C",
        f"  ring gain     {x['k_ring_hz_per_a'] / 1e12:.4g} MHz/uA at I = {x['i_lock_a'] * 1e6:.2f} uA "
        f"(N f_ref)",
        f"  DAC           LSB {d['lsb_a'] * 1e9:.3f} nA ({x['lsb_ppm']:.1f} ppm of f), band step "
        f"{d['band_a'] * 1e6:.3f} uA, code 0 at band {d['band']}: {d['i_code0_a'] * 1e6:.3f} uA "
        f"(from the {d['source']}; block run {d['block']['lsb_a'] * 1e9:.3f} nA, "
        f"{d['block']['band_a'] * 1e6:.3f} uA, {d['block']['i_code0_a'] * 1e6:.3f} uA)",
        f"  DAC step      delay {d['delay_s'] * 1e9:.3f} ns, lags {d['tau_s'] * 1e9:.3f} ns "
        f"({100 * d['share_fast']:.0f}%) and {d['tau_slow_s'] * 1e9:.3f} ns, fit rms "
        f"{100 * sf['resid_rms']:.1f}% of the step ({100 * sf['resid_rms_one_lag']:.1f}% with one "
        f"lag), {sf['lsb_step_a'] * 1e9:.3f} nA/LSB stepped, within 1 LSB after "
        f"{sf['settle_1lsb_s'] * 1e9:.2f} ns",
        f"  pump          I_p {p['i_p'] * 1e6:.3f} uA, R {p['r'] / 1e3:.2f} kOhm, "
        f"C_p {p['c_p'] * 1e12:.3f} pF, g_prop {p['g_prop'] * 1e6:.2f} uA/V, "
        f"standing {p['i_standing'] * 1e6:.2f} uA",
        f"  retiming flop flips at {params['pd']['flip_s'] * 1e12:+.1f} ps of fb after ref "
        f"({params['pd']['source']})",
        f"  loop          alpha {x['alpha']:.3f}, f_c {x['f_c_hz'] / 1e6:.2f} MHz, "
        f"ripple pole {x['ripple_pole_hz'] / 1e6:.2f} MHz, lock code {x['code_lock']:.1f}",
        f"  ring noise    {params['noise_s'] * 1e12:.2f} ps rms a cycle "
        f"({RING_L_DBC:g} dBc/Hz at {RING_L_OFFSET_HZ / 1e6:g} MHz, estimate)",
    ]
    if "drift_lsb_10c" in x:
        lines.append(f"  10 C drift    {x['drift_lsb_10c']:+.1f} LSB of code (inward)")
    return "\n".join(lines)
