# ---------------------------------------------------------------------------
# tools/phasenoise.py: ring phase noise from its ISF and noise currents
# ---------------------------------------------------------------------------
"""Phase noise of a ring oscillator from its impulse sensitivity function (ISF) and the
cyclostationary noise currents into its nodes, after Hajimiri and Lee, "A general theory of
phase noise in electrical oscillators" (sections III and IV).

The kicks give the ISF already divided by q_max: g(phi) = Gamma(phi)/q_max = dphi/dq in
rad/C, where a positive g is a phase advance for charge pushed into the node. For a node with
one-sided short-circuit noise current S(phi, f) in A^2/Hz, read at the operating point of
phase phi with the outputs held, the single-sideband phase noise at offset df is

    L(df) = 1 / (2 dw^2) * {  [mean_phi g(phi) sqrt(S(phi, df))]^2
                            + mean_phi g(phi)^2 S(phi, f_w)
                            - [mean_phi g(phi) sqrt(S(phi, f_w))]^2 },   dw = 2 pi df

The noise is taken as one stationary process modulated over the cycle, i(t) =
alpha(phi) n(t), so that sqrt(S(phi, f)) = alpha(phi) sqrt(S_n(f)) and Gamma_eff = Gamma
alpha. Noise near dc (flicker and white alike) reaches the phase through the dc term of
Gamma_eff alone, which is the first term, read at df itself. Noise near the harmonics k f0
(k >= 1) reaches it through the other Fourier terms of Gamma_eff, whose power is
mean(Gamma_eff^2) - mean(Gamma_eff)^2; there the noise is white (read at f_w, the ring's
own frequency, far above the flicker corner), which gives the last two terms. For white
stationary noise the bracket is g_rms^2 S, Hajimiri and Lee's eq. (21).

A source on every stage at once (the tail gate's voltage) is coherent: with Kv = df/dv in
Hz/V and one-sided S_v in V^2/Hz, narrowband FM gives L(df) = Kv^2 S_v(df) / (2 df^2). The
ISF form of the same, Kv = mean_phi sum_i g_i(phi) G_i(phi) / (2 pi) with G_i the current
into node i per volt, is the check that the ISF's scale and sign are right.

Phase jitter behind a first-order loop of bandwidth f_c: the phase variance is the
integral of 2 L(f) |f / (f + j f_c)|^2 over the band, and the time jitter is its root over
2 pi f0.
"""

from __future__ import annotations

import math

import numpy as np

__all__ = [
    "PhaseNoiseError",
    "kick_shifts",
    "periodic_interp",
    "isf_terms",
    "fundamental_phase",
    "interp_loglog",
    "node_l",
    "tail_l",
    "without_shares",
    "kv_from_isf",
    "jitter_s",
    "dbc",
    "worst_db",
]

TWO_PI = 2 * math.pi


class PhaseNoiseError(ValueError):
    """Input that cannot give a phase-noise figure."""


def _array(x, name, ndim=1, size=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != ndim:
        raise PhaseNoiseError(f"{name}: {a.ndim}-D, need {ndim}-D")
    if a.size < size:
        raise PhaseNoiseError(f"{name}: {a.size} values, need {size}")
    if not np.all(np.isfinite(a)):
        raise PhaseNoiseError(f"{name}: non-finite values")
    return a


# ---------------------------------------------------------------- kicks

def kick_shifts(series, kicks, period, settle, margin, lead):
    """Time shift of the zero crossings at each kick.

    series: arrays of crossing times, one per kind of crossing (the first is the phase
    reference). kicks: kick times, rising. period: a first estimate of the period, within
    a few percent. The crossings are read in windows between the kicks, from each kick plus
    settle to the next minus margin, with one more window before the first kick (from lead
    before it) and after the last (to lead after it). Every crossing is the window's
    intercept plus its series' offset plus whole periods; one period and one offset a
    series hold over the whole run, and the offsets come first from the window before the
    first kick, which must hold two crossings of every series. A kick's shift is the step
    of the intercepts across it. Returns a dict with 'shift' (s, positive when the
    crossings come later), 'period' (s), 'phase' (rad in [0, 2 pi), the kick's time after
    the reference series' crossing) and 'residual' (s, rms of the fit).
    """
    kicks = _array(kicks, "kicks")
    if np.any(np.diff(kicks) <= 0):
        raise PhaseNoiseError("kicks: not rising")
    if not period > 0:
        raise PhaseNoiseError("period: not positive")
    if len(series) < 1:
        raise PhaseNoiseError("no crossing series")
    series = [_array(s, f"series {k}", size=0) for k, s in enumerate(series)]
    lo = np.concatenate([[kicks[0] - lead], kicks + settle])
    hi = np.concatenate([kicks - margin, [kicks[-1] + lead]])
    if np.any(hi <= lo):
        raise PhaseNoiseError("kicks closer than settle plus margin")

    # offsets from the window before the first kick
    first = []
    for s, cr in enumerate(series):
        x = cr[(cr >= lo[0]) & (cr <= hi[0])]
        if x.size < 2:
            raise PhaseNoiseError(f"series {s}: {x.size} crossings before the first kick, need 2")
        first.append(x)
    t = float(np.median(np.concatenate([np.diff(x) for x in first])))
    if abs(t / period - 1) > 0.05:
        raise PhaseNoiseError(f"period {t:g} s against the estimate {period:g} s")
    offset = np.array([((x[0] - first[0][0]) / t) % 1.0 * t for x in first])

    # crossings by window, as phase-aligned times
    rows = []
    for w in range(lo.size):
        ys, ss = [], []
        for s, cr in enumerate(series):
            x = cr[(cr >= lo[w]) & (cr <= hi[w])]
            ys.append(x - offset[s])
            ss.append(np.full(x.size, s))
        y, sid = np.concatenate(ys), np.concatenate(ss)
        if y.size < 1:
            raise PhaseNoiseError(f"no crossing in window {w} ({lo[w]:.5g} to {hi[w]:.5g} s)")
        n = np.round((y - y.min()) / t)
        rows += [(w, int(si), ni, xi) for si, ni, xi in zip(sid, n, y + offset[sid])]

    # one period, an intercept a window and an offset a series (the first's is zero)
    n_w, n_s = lo.size, len(series)
    a = np.zeros((len(rows), 1 + n_w + n_s - 1))
    rhs = np.zeros(len(rows))
    x0 = kicks[0]
    for r, (w, s, n, x) in enumerate(rows):
        a[r, 0] = n
        a[r, 1 + w] = 1.0
        if s > 0:
            a[r, n_w + s] = 1.0
        rhs[r] = x - x0
    sol, *_ = np.linalg.lstsq(a, rhs, rcond=None)
    t = float(sol[0])
    if not t > 0:
        raise PhaseNoiseError(f"fitted period {t:g} s")
    residual = float(np.sqrt(np.mean((a @ sol - rhs) ** 2)))
    b = sol[1:1 + n_w] + x0

    # the step across each kick, whole periods taken out
    step = np.diff(b)
    step -= np.round(step / t) * t
    if np.any(np.abs(step) > t / 4):
        raise PhaseNoiseError(f"a kick shifts the phase by over a quarter period "
                              f"({np.max(np.abs(step)):g} s)")
    phase = TWO_PI * (((kicks - b[:-1]) / t) % 1.0)
    return {"shift": step, "period": t, "phase": phase, "residual": residual}


# ---------------------------------------------------------------- ISF

def periodic_interp(phase, value, at):
    """value(phase), periodic in 2 pi, linear between the samples, at the phases at."""
    phase = _array(phase, "phase", size=3)
    value = _array(value, "value", size=3)
    if phase.shape != value.shape:
        raise PhaseNoiseError("phase and value differ in length")
    p = phase % TWO_PI
    order = np.argsort(p)
    p, v = p[order], value[order]
    if np.any(np.diff(p) <= 0):
        raise PhaseNoiseError("two samples at one phase")
    at = np.asarray(at, dtype=float) % TWO_PI
    return np.interp(at, p, v, period=TWO_PI)


def isf_terms(phase, value, points=4096):
    """dc term and rms over the cycle of the periodic interpolation of the samples."""
    x = TWO_PI * np.arange(points) / points
    g = periodic_interp(phase, value, x)
    return float(np.mean(g)), float(np.sqrt(np.mean(g ** 2)))


def fundamental_phase(phase, value):
    """theta of value ~ A cos(phi - theta) + ..., from samples uniform over one cycle."""
    phase = _array(phase, "phase", size=3)
    value = _array(value, "value", size=3)
    if phase.shape != value.shape:
        raise PhaseNoiseError("phase and value differ in length")
    z = np.mean(value * np.exp(1j * phase))
    if abs(z) <= 1e-12 * (np.max(np.abs(value)) + 1e-300):
        raise PhaseNoiseError("no fundamental")
    return float(np.angle(z) % TWO_PI)


# ---------------------------------------------------------------- spectra

def interp_loglog(f, s, f_at):
    """s(f) at f_at, linear in log-log between the points (no extrapolation)."""
    f = _array(f, "frequency", size=2)
    s = np.asarray(s, dtype=float)
    if s.shape[-1] != f.size:
        raise PhaseNoiseError("spectrum and frequency differ in length")
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise PhaseNoiseError("spectrum: not positive and finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise PhaseNoiseError("frequency: not positive and rising")
    f_at = np.asarray(f_at, dtype=float)
    if np.any(f_at < f[0] * (1 - 1e-9)) or np.any(f_at > f[-1] * (1 + 1e-9)):
        raise PhaseNoiseError(f"frequency {f_at} outside {f[0]:g} to {f[-1]:g} Hz")
    x = np.log(np.clip(f_at, f[0], f[-1]))
    ls = np.log(s)
    flat = ls.reshape(-1, f.size)
    out = np.array([np.interp(x, np.log(f), row) for row in flat])
    return np.exp(out.reshape(s.shape[:-1] + np.shape(f_at)))


def node_l(g, s_low, s_white, df):
    """L(df) of one node (linear, not dB), see the module's formula.

    g: ISF over q_max at the noise phases (rad/C), uniform over one cycle. s_low: S(phi,
    df) at those phases (A^2/Hz), shape (phases,) or (phases, offsets) with df of shape
    (offsets,). s_white: S(phi, f_w), shape (phases,)."""
    g = _array(g, "g", size=2)
    s_white = _array(s_white, "s_white")
    s_low = np.asarray(s_low, dtype=float)
    df = np.asarray(df, dtype=float)
    if s_white.shape != g.shape or s_low.shape[0] != g.size:
        raise PhaseNoiseError("g, s_low and s_white differ in phases")
    if not np.all(np.isfinite(s_low)) or np.any(s_low < 0) or np.any(s_white < 0):
        raise PhaseNoiseError("noise: negative or non-finite")
    if np.any(df <= 0) or not np.all(np.isfinite(df)):
        raise PhaseNoiseError("offset: not positive")
    gs = g.reshape((-1,) + (1,) * (s_low.ndim - 1))
    low = np.mean(gs * np.sqrt(s_low), axis=0) ** 2
    white = np.mean(g ** 2 * s_white) - np.mean(g * np.sqrt(s_white)) ** 2
    return (low + white) / (2 * (TWO_PI * df) ** 2)


def tail_l(kv, s_v, df):
    """L(df) of a coherent source on the tuning node: Kv^2 S_v / (2 df^2)."""
    s_v = np.asarray(s_v, dtype=float)
    df = np.asarray(df, dtype=float)
    if not math.isfinite(kv) or not np.all(np.isfinite(s_v)) or np.any(s_v < 0):
        raise PhaseNoiseError("tail: non-finite gain or negative noise")
    if np.any(df <= 0):
        raise PhaseNoiseError("offset: not positive")
    return kv ** 2 * s_v / (2 * df ** 2)


def without_shares(total, shares, floor=1e-6):
    """A noise spectrum less some of its sources: total - sum(shares), each in V^2/Hz on
    one frequency grid. The sources are independent, so their powers add. A share above
    the total (less floor of it) is not one of its parts and fails."""
    total = _array(total, "total")
    if np.any(total <= 0):
        raise PhaseNoiseError("total: not positive")
    rest = total.copy()
    for k, share in enumerate(shares):
        share = _array(share, f"share {k}")
        if share.shape != total.shape:
            raise PhaseNoiseError(f"share {k}: {share.size} points against {total.size}")
        if np.any(share < 0):
            raise PhaseNoiseError(f"share {k}: negative")
        rest -= share
    if np.any(rest <= floor * total):
        raise PhaseNoiseError("the shares take the whole total")
    return rest


def kv_from_isf(g, gain):
    """Kv (Hz/V) from the nodes' ISFs g[i, phase] (rad/C) and their currents per volt
    gain[i, phase] (A/V) at the same phases, uniform over one cycle."""
    g = _array(g, "g", ndim=2)
    gain = _array(gain, "gain", ndim=2)
    if g.shape != gain.shape:
        raise PhaseNoiseError("g and gain differ in shape")
    return float(np.mean(np.sum(g * gain, axis=0)) / TWO_PI)


def jitter_s(f, l_lin, f0, f_loop, f_lo, f_hi, points=2000):
    """rms time jitter (s) of L(f) (linear) behind a first-order high-pass at f_loop,
    f_lo to f_hi, L interpolated log-log."""
    if not (0 < f_lo < f_hi) or not f0 > 0 or not f_loop > 0:
        raise PhaseNoiseError("jitter: band, carrier or loop not positive")
    x = np.geomspace(f_lo, f_hi, points)
    lx = interp_loglog(f, l_lin, x)
    y = 2 * lx * x ** 2 / (x ** 2 + f_loop ** 2)
    var = float(np.trapezoid(y * x, np.log(x)))
    return math.sqrt(var) / (TWO_PI * f0)


def dbc(l_lin):
    l_lin = np.asarray(l_lin, dtype=float)
    if np.any(l_lin <= 0) or not np.all(np.isfinite(l_lin)):
        raise PhaseNoiseError("L: not positive")
    return 10 * np.log10(l_lin)


def worst_db(values):
    """The largest magnitude of values (dB)."""
    v = _array(values, "values")
    return float(np.max(np.abs(v)))
