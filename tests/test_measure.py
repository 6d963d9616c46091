# ---------------------------------------------------------------------------
# tests/test_measure.py: known answers and refusals of tools/measure.py
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402


def square(f, duty, t_end, t_edge=20e-12, dt=1e-12):
    """A trapezoidal clock of frequency f and duty (between 50% points), sampled every dt;
    the rising 50% points fall at whole periods."""
    t = np.arange(0.0, t_end, dt)
    x = (t * f) % 1.0  # time into the period, in periods
    tr = t_edge * f
    v = np.where(x < duty, 1.0, 0.0)
    v = np.where(x < tr / 2, np.clip(0.5 + x / tr, 0, 1), v)
    v = np.where(x > 1.0 - tr / 2, np.clip(0.5 + (x - 1.0) / tr, 0, 1), v)
    v = np.where(np.abs(x - duty) < tr / 2, np.clip(0.5 - (x - duty) / tr, 0, 1), v)
    return t, v


# ---------------------------------------------------------------- read_wrdata

@pytest.mark.parametrize("name", ["pairs_names.txt", "pairs.txt", "single_names.txt",
                                  "single.txt"])
def test_read_wrdata_forms(name):
    d = measure.read_wrdata(CASES / name, ["v(a)", "v(b)"])
    assert d["scale"].size == d["v(a)"].size == d["v(b)"].size > 10
    assert np.all(np.diff(d["scale"]) > 0)
    assert d["v(a)"].max() == pytest.approx(1.0)
    assert 0 < d["v(b)"][-1] < 1  # the RC output has not settled


def test_read_wrdata_wrong_names():
    with pytest.raises(measure.MeasureError, match="header names"):
        measure.read_wrdata(CASES / "pairs_names.txt", ["v(b)", "v(a)"])


def test_read_wrdata_wrong_vector_count():
    with pytest.raises(measure.MeasureError,
                       match="pairs.txt: 4 columns for 3 vectors look like scale/value"):
        measure.read_wrdata(CASES / "pairs.txt", ["v(a)", "v(b)", "v(c)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="nothere.txt: wrdata file missing"):
        measure.read_wrdata(tmp_path / "nothere.txt", ["v(a)"])


def test_read_wrdata_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="no data rows"):
        measure.read_wrdata(tmp_path / "empty.txt", ["v(a)"])


def test_read_wrdata_garbled():
    with pytest.raises(measure.MeasureError, match="garbled.txt:7: non-numeric"):
        measure.read_wrdata(CASES / "garbled.txt", ["v(a)", "v(b)"])


def test_read_wrdata_wrong_columns():
    with pytest.raises(measure.MeasureError, match="wrongcols.txt.*3 columns"):
        measure.read_wrdata(CASES / "wrongcols.txt", ["v(a)", "v(b)"])


# ---------------------------------------------------------------- edges, frequency

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.25, "both")


def test_frequency_and_duty_of_a_square_wave():
    f, duty = 600e6, 0.3  # a duty far from 50% tells a swapped edge
    t, v = square(f, duty, 50e-9)
    assert measure.frequency(t, v, 0.5, 5e-9) == pytest.approx(f, rel=1e-4)
    highs, lows = measure.pulse_widths(t, v, 0.5, 5e-9)
    assert highs.mean() == pytest.approx(duty / f, rel=1e-3)
    assert lows.mean() == pytest.approx((1 - duty) / f, rel=1e-3)


def test_frequency_needs_three_edges():
    t, v = square(100e6, 0.5, 25e-9)  # rising edges at 0, 10, 20 ns: only 2 after 5 ns
    with pytest.raises(measure.MeasureError, match="2 rising crossings"):
        measure.frequency(t, v, 0.5, 5e-9)


@pytest.mark.parametrize("start_high", [False, True])
def test_pulse_widths_min_max_either_start(start_high):
    # highs alternate 0.4 ns and 0.6 ns in a 2 ns pair of periods
    t = np.arange(0.0, 20e-9, 1e-12)
    edges = []
    for k in range(10):
        base = k * 2e-9
        edges += [(base, base + 0.4e-9), (base + 1e-9, base + 1.6e-9)]
    v = np.zeros_like(t)
    for a, b in edges:
        v[(t >= a) & (t < b)] = 1.0
    if start_high:
        t, v = t[t >= 0.2e-9] - 0.2e-9, v[t >= 0.2e-9]
    highs, lows = measure.pulse_widths(t, v, 0.5, 0.0)
    assert highs.min() == pytest.approx(0.4e-9, abs=2e-12)
    assert highs.max() == pytest.approx(0.6e-9, abs=2e-12)
    assert lows.min() == pytest.approx(0.4e-9, abs=2e-12)
    assert lows.max() == pytest.approx(0.6e-9, abs=2e-12)
    if start_high:
        assert v[0] == 1.0


# ---------------------------------------------------------------- spur

def _j(n, x):
    from scipy.special import jv
    return jv(n, x)


@pytest.mark.parametrize("fc", [600e6, 600.37e6])
@pytest.mark.parametrize("beta", [0.02, 0.002])
def test_spur_of_phase_modulated_sine(fc, beta):
    fo = 50e6
    rng = np.random.default_rng(1)
    dt = rng.uniform(2e-12, 8e-12, size=120000)  # uneven steps, as a simulator's
    t = np.cumsum(dt)
    t = t[t < 400e-9]
    v = 0.9 + 0.9 * np.sin(2 * math.pi * fc * t + beta * np.sin(2 * math.pi * fo * t))
    expect = 20 * math.log10(_j(1, beta) / _j(0, beta))
    got = measure.spur_dbc(t, v, fc, fo, t_from=30e-9)
    assert got == pytest.approx(expect, abs=1.0)


def pm_square(fc, fo, beta, t_end, t_edge=20e-12):
    """A square clock 0..1.8 V whose phase is 2 pi fc t + beta sin(2 pi fo t), as a
    piecewise-linear waveform with exact edge times and t_edge linear edges."""
    k = np.arange(1, int(2 * fc * t_end) - 1)
    te = k / (2 * fc)
    for _ in range(6):  # Newton on fc t + beta/(2 pi) sin(2 pi fo t) = k/2
        g = fc * te + beta / (2 * math.pi) * np.sin(2 * math.pi * fo * te) - k / 2
        dg = fc + beta * fo * np.cos(2 * math.pi * fo * te)
        te = te - g / dg
    # the phase reaches k/2 cycles at edge k: a rising edge for even k, falling for odd
    hi = 1.8 * (k % 2 == 0)  # the level after edge k
    t = np.column_stack([te - t_edge / 2, te + t_edge / 2]).ravel()
    v = np.column_stack([1.8 - hi, hi]).ravel()
    return t, v


@pytest.mark.parametrize("beta", [0.01, 0.001])
def test_spur_of_phase_modulated_square_clock(beta):
    fc, fo = 600e6, 50e6
    t, v = pm_square(fc, fo, beta, 420e-9)
    expect = 20 * math.log10(_j(1, beta) / _j(0, beta))  # -46 and -66 dBc
    assert measure.spur_dbc(t, v, fc, fo, t_from=20e-9) == pytest.approx(expect, abs=1.0)


def test_spur_of_clean_carrier_is_low():
    fc, fo = 600.2e6, 50e6
    t = np.arange(0.0, 400e-9, 2e-12)
    v = np.sin(2 * math.pi * fc * t)
    assert measure.spur_dbc(t, v, fc, fo) < -80


def test_spur_needs_offset_periods():
    t = np.arange(0.0, 80e-9, 2e-12)
    v = np.sin(2 * math.pi * 600e6 * t)
    with pytest.raises(measure.MeasureError, match="need 6"):
        measure.spur_dbc(t, v, 600e6, 50e6)


# ---------------------------------------------------------------- edge phase error

def test_edge_phase_error_sign_and_pairing():
    ref = np.arange(10) * 20e-9
    late = ref + 1e-9
    early = ref[1:] - 0.5e-9
    assert measure.edge_phase_error(ref, late) == pytest.approx(np.full(10, 1e-9))
    err = measure.edge_phase_error(ref, early)
    assert err[1:] == pytest.approx(np.full(9, -0.5e-9))
    assert err[0] == pytest.approx(19.5e-9)  # nearest fb edge to the first ref edge
    with pytest.raises(measure.MeasureError):
        measure.edge_phase_error(ref, [])
