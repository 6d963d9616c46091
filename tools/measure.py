# ---------------------------------------------------------------------------
# tools/measure.py: waveform measurements for the benches
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

__all__ = [
    "MeasureError",
    "read_wrdata",
    "crossings",
    "frequency",
    "pulse_widths",
    "spur_dbc",
    "edge_phase_error",
]


class MeasureError(ValueError):
    """A waveform file or a measurement that cannot give a figure."""


def _is_number(tok: str) -> bool:
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding the vectors `names`, in that order.

    ngspice writes a scale column before every vector (2n columns), or one scale column
    with `set wr_singlescale` (n + 1), and a line of names first with `set wr_vecnames`.
    All four forms are accepted.

    Returns a dict: 'scale' (the time or sweep column) and one numpy array per name.
    Raises MeasureError on a missing or empty file, a header whose names differ, a
    row whose column count is neither 2*n nor 1+n, a non-numeric field, scale
    copies that disagree, or data split into several blocks.
    """
    path = Path(path)
    names = list(names)
    n = len(names)
    if n == 0:
        raise MeasureError(f"{path}: no vector names given")
    if not path.is_file():
        raise MeasureError(f"{path}: wrdata file missing")
    lines = path.read_text(errors="replace").splitlines()
    rows = []
    header = None
    blank_seen = False
    for lineno, line in enumerate(lines, start=1):
        toks = line.split()
        if not toks:
            if rows:
                blank_seen = True
            continue
        if blank_seen:
            raise MeasureError(
                f"{path}:{lineno}: data continues after a blank line "
                "(several sweeps or plots in one file)")
        if not rows and header is None and not all(_is_number(t) for t in toks):
            header = toks
            continue
        try:
            vals = [float(t) for t in toks]
        except ValueError:
            bad = next(t for t in toks if not _is_number(t))
            raise MeasureError(f"{path}:{lineno}: non-numeric field {bad!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{lineno}: non-finite value in row")
        rows.append(vals)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    ncol = len(rows[0])
    if any(len(r) != ncol for r in rows):
        bad = next(i for i, r in enumerate(rows) if len(r) != ncol)
        raise MeasureError(
            f"{path}: data row {bad + 1} has {len(rows[bad])} columns, "
            f"the first has {ncol}")
    if ncol == 2 * n:
        layout = "pairs"
    elif ncol == n + 1:
        layout = "single"
    else:
        raise MeasureError(
            f"{path}: {ncol} columns for {n} vectors "
            f"(expected {2 * n} as scale/value pairs or {n + 1} with one scale)")
    data = np.asarray(rows, dtype=float)
    if layout == "single" and header is None and ncol % 2 == 0 and ncol > 2:
        if all(np.array_equal(data[:, 2 * k], data[:, 0]) for k in range(1, ncol // 2)):
            raise MeasureError(
                f"{path}: {ncol} columns for {n} vectors look like scale/value pairs "
                f"for {ncol // 2} vectors")
    if layout == "pairs":
        scale = data[:, 0]
        for k in range(1, n):
            if not np.allclose(data[:, 2 * k], scale, rtol=1e-9, atol=0.0):
                raise MeasureError(
                    f"{path}: scale column of vector {names[k]!r} differs from the first")
        values = [data[:, 2 * k + 1] for k in range(n)]
        hdr_names = header[1::2] if header is not None else None
    else:
        scale = data[:, 0]
        values = [data[:, 1 + k] for k in range(n)]
        hdr_names = header[1:] if header is not None else None
    if header is not None:
        if len(header) != ncol:
            raise MeasureError(
                f"{path}: header has {len(header)} names for {ncol} columns")
        got = [h.lower() for h in hdr_names]
        want = [s.lower() for s in names]
        if got != want:
            raise MeasureError(f"{path}: header names {hdr_names} differ from {names}")
    out = {"scale": scale}
    for name, v in zip(names, values):
        out[name] = v
    return out


def crossings(t, v, level, edge="rise"):
    """Times where v crosses `level`, by linear interpolation between samples.

    edge='rise': v goes from below level to at-or-above it; 'fall': from above to
    at-or-below. Returns a numpy array (possibly empty).
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("t and v must be 1-D arrays of equal length")
    if t.size < 2:
        return np.empty(0)
    a, b = v[:-1], v[1:]
    if edge == "rise":
        idx = np.nonzero((a < level) & (b >= level))[0]
    else:
        idx = np.nonzero((a > level) & (b <= level))[0]
    frac = (level - a[idx]) / (b[idx] - a[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _after(t, v, t_from):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= t_from
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than 2 samples after t_from={t_from:g}")
    return t[keep], v[keep]


def frequency(t, v, level, t_from=0.0):
    """Mean frequency from the rising crossings after t_from: (n-1)/(last-first).

    Fails with fewer than 3 rising edges (two periods), which is too few to tell
    a clock from a glitch.
    """
    t, v = _after(t, v, t_from)
    r = crossings(t, v, level, "rise")
    if r.size < 3:
        raise MeasureError(
            f"frequency: {r.size} rising crossings of {level:g} after {t_from:g}; need 3")
    return (r.size - 1) / (r[-1] - r[0])


def pulse_widths(t, v, level, t_from=0.0):
    """(high widths, low widths) of the complete pulses after t_from.

    A high width runs from a rising crossing to the next falling one; a low width
    from a falling crossing to the next rising one. Works whichever edge comes
    first; incomplete pulses at either end are dropped.
    """
    t, v = _after(t, v, t_from)
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    highs = []
    lows = []
    for tr in r:
        nxt = f[f > tr]
        if nxt.size:
            highs.append(nxt[0] - tr)
    for tf in f:
        nxt = r[r > tf]
        if nxt.size:
            lows.append(nxt[0] - tf)
    return np.asarray(highs), np.asarray(lows)


def spur_dbc(t, v, f_carrier, f_offset, t_from=0.0, samples_per_cycle=256):
    """The larger reference sideband (at f_carrier +- f_offset) relative to the
    carrier, in dBc.

    The waveform after t_from is cut to a whole number K of offset periods (the
    last K that fit), resampled uniformly at samples_per_cycle points per carrier
    cycle (each sample the waveform's mean over its interval), and transformed with a Hann
    window. Why Hann: a whole number of offset periods puts the sidebands on
    bins, but the carrier is on a bin only if f_carrier is an exact multiple of
    f_offset/K, which a simulated clock never is exactly; with no window a carrier
    off its bin leaks as 1/f and at K bins away buries a -50 dBc spur, while
    Hann's leakage falls as 1/f^3. Each line's power is summed over +-2 bins
    around it (Hann's main lobe), so the ratio does not depend on where the line
    falls within its bin. Needs K >= 6 so that the lines' bands stay apart.
    """
    if f_offset <= 0 or f_carrier <= 2 * f_offset:
        raise MeasureError(
            f"spur_dbc: need 0 < f_offset < f_carrier/2 (got {f_carrier:g}, {f_offset:g})")
    t, v = _after(t, v, t_from)
    span = t[-1] - t[0]
    k_per = int(math.floor(span * f_offset * (1 + 1e-9)))
    if k_per < 6:
        raise MeasureError(
            f"spur_dbc: {span:g} s after t_from holds {k_per} offset periods; need 6")
    T = k_per / f_offset
    t0 = t[-1] - T
    n = int(math.ceil(T * f_carrier * samples_per_cycle))
    # Each uniform sample is the mean of the (piecewise-linear) waveform over its
    # interval, not a point value: that boxcar's nulls at multiples of the sample
    # rate keep the harmonics of a square clock, and their sidebands, from folding
    # onto the carrier's sidebands.
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    tb = t0 + np.arange(n + 1) * (T / n)
    vu = np.diff(np.interp(tb, t, cum)) / (T / n)
    vu = vu - vu.mean()
    w = np.hanning(n + 1)[:n]  # periodic Hann
    spec = np.abs(np.fft.rfft(vu * w)) ** 2
    df = 1.0 / T

    def band_power(f):
        k = int(round(f / df))
        lo, hi = max(k - 2, 1), min(k + 2, spec.size - 1)
        if lo > hi:
            raise MeasureError(f"spur_dbc: {f:g} Hz lies outside the spectrum")
        return float(spec[lo:hi + 1].sum())

    pc = band_power(f_carrier)
    if pc <= 0:
        raise MeasureError("spur_dbc: no carrier power")
    ps = max(band_power(f_carrier - f_offset), band_power(f_carrier + f_offset))
    if ps <= 0:
        return -math.inf
    return 10.0 * math.log10(ps / pc)


def edge_phase_error(t_ref, t_fb):
    """Per ref edge, the fb-minus-ref time difference to the nearest fb edge.

    t_ref and t_fb are edge times (e.g. rising crossings). Returns an array with
    one entry per ref edge. Fails if either list is empty.
    """
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.sort(np.asarray(t_fb, dtype=float))
    if t_ref.size == 0 or t_fb.size == 0:
        raise MeasureError(
            f"edge_phase_error: {t_ref.size} ref edges and {t_fb.size} fb edges; need both")
    j = np.searchsorted(t_fb, t_ref)
    j_lo = np.clip(j - 1, 0, t_fb.size - 1)
    j_hi = np.clip(j, 0, t_fb.size - 1)
    d_lo = t_fb[j_lo] - t_ref
    d_hi = t_fb[j_hi] - t_ref
    return np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)
