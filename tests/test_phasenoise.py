# ---------------------------------------------------------------------------
# tests/test_phasenoise.py: ISF phase-noise arithmetic, known answers
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import phasenoise as pn  # noqa: E402

A = 2.5e13              # rad/C, 0.025 rad a fC
S_W = 1e-22             # A^2/Hz
DF = 1e6
PHI = 2 * math.pi * np.arange(16) / 16


def dw2():
    return (2 * math.pi * DF) ** 2


# ---------------------------------------------------------------- one node

def test_sine_isf_white_noise():
    g = A * np.sin(PHI)
    s = np.full(16, S_W)
    got = pn.node_l(g, s, s, DF)
    assert got == pytest.approx(A ** 2 / 2 * S_W / (2 * dw2()), rel=1e-9)


def test_dc_term_takes_the_flicker():
    fc = 20e6
    g = A * (np.sin(PHI) + 1 / 3)
    s_low = np.full(16, S_W * (1 + fc / DF))
    s_white = np.full(16, S_W)
    c0, rms2 = A / 3, A ** 2 / 9 + A ** 2 / 2
    want = (c0 ** 2 * S_W * (1 + fc / DF) + (rms2 - c0 ** 2) * S_W) / (2 * dw2())
    assert pn.node_l(g, s_low, s_white, DF) == pytest.approx(want, rel=1e-9)
    # flicker through Gamma_rms instead would read 5.5 times higher
    assert pn.node_l(g, s_low, s_white, DF) < 0.3 * rms2 * S_W * (1 + fc / DF) / (2 * dw2())


def test_modulated_noise_uses_gamma_eff():
    alpha = 1 + np.sin(PHI)
    g = A * np.sin(PHI)
    s = alpha ** 2 * S_W
    # Gamma_eff = A sin (1 + sin): dc A/2, mean square A^2 (1/2 + 3/8)
    want = (A ** 2 / 4 * S_W + (A ** 2 * 7 / 8 - A ** 2 / 4) * S_W) / (2 * dw2())
    assert pn.node_l(g, s, s, DF) == pytest.approx(want, rel=1e-9)


def test_offsets_as_array():
    g = A * np.sin(PHI)
    df = np.array([1e5, 1e6])
    s_low = np.full((16, 2), S_W)
    got = pn.node_l(g, s_low, np.full(16, S_W), df)
    assert got[0] / got[1] == pytest.approx(100, rel=1e-9)


# ---------------------------------------------------------------- tail and jitter

def test_tail_fm():
    kv, sv = 6.67e9, (34e-9) ** 2
    assert pn.dbc(pn.tail_l(kv, sv, 1e6)) == pytest.approx(
        10 * math.log10(kv ** 2 * sv / 2e12), abs=1e-9)
    assert pn.dbc(pn.tail_l(kv, sv, 1e6)) == pytest.approx(-75.89, abs=0.01)


def test_kv_from_isf_sign():
    g = np.array([A * (np.sin(PHI) + 0.2), A * (np.sin(PHI + 1) + 0.2)])
    gain = np.full_like(g, 1e-4)
    assert pn.kv_from_isf(g, gain) == pytest.approx(2 * A * 0.2 * 1e-4 / (2 * math.pi), rel=1e-9)
    assert pn.kv_from_isf(g, -gain) < 0


def test_jitter_of_1_over_f2():
    a, fc, f0 = 1e3, 2e6, 600e6
    f = np.geomspace(1e3, 1e9, 61)
    got = pn.jitter_s(f, a / f ** 2, f0, fc, 1e4, 25e6, points=20000)
    var = 2 * a / fc * (math.atan(25e6 / fc) - math.atan(1e4 / fc))
    assert got == pytest.approx(math.sqrt(var) / (2 * math.pi * f0), rel=1e-4)


# ---------------------------------------------------------------- kicks

def crossings(t0, period, t_end, kicks, shifts):
    out, t = [], t0
    n = 0
    while t < t_end:
        late = sum(d for tk, d in zip(kicks, shifts) if tk < t)
        out.append(t0 + n * period + late)
        n += 1
        t = t0 + n * period
    return np.array(out)


def test_kick_shifts_known():
    T = 1 / 600e6
    kicks = 20e-9 + 3.618 * T * np.arange(6)
    shifts = [-6e-12, 3e-12, 0.0, -1e-12, 5e-12, 2e-12]
    ser = [crossings(1e-9, T, 80e-9, kicks, shifts),
           crossings(1e-9 + T / 2, T, 80e-9, kicks, shifts)]
    r = pn.kick_shifts(ser, kicks, T * 1.01, 2.5 * T, 0.02 * T, 4 * T)
    assert r["period"] == pytest.approx(T, rel=1e-9)
    assert r["shift"] == pytest.approx(shifts, abs=1e-16)
    before = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    want = 2 * math.pi * (((kicks - 1e-9 - before) / T) % 1)
    assert r["phase"] == pytest.approx(want, abs=1e-6)


def test_kick_shifts_no_crossing_fails():
    T = 1 / 600e6
    kicks = 20e-9 + 3.618 * T * np.arange(3)
    ser = [crossings(1e-9, T, 25e-9, kicks, [0, 0, 0])]
    with pytest.raises(pn.PhaseNoiseError):
        pn.kick_shifts(ser, kicks, T, 2.5 * T, 0.02 * T, 4 * T)


def test_kick_shifts_unsorted_fails():
    T = 1 / 600e6
    ser = [np.arange(100) * T]
    with pytest.raises(pn.PhaseNoiseError):
        pn.kick_shifts(ser, [40e-9, 30e-9], T, 2.5 * T, 0.02 * T, 4 * T)


# ---------------------------------------------------------------- ISF fit

def test_isf_terms_of_samples():
    ph = 2 * math.pi * np.arange(64) / 64
    v = 0.3 + np.sin(ph) - 0.5 * np.cos(2 * ph)
    c0, rms = pn.isf_terms(ph, v)
    assert c0 == pytest.approx(0.3, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5 + 0.125), rel=2e-3)


def test_periodic_interp_wraps():
    ph = np.array([0.5, 2.0, 6.0])
    v = np.array([1.0, 3.0, -1.0])
    # between 6.0 and 0.5 + 2 pi: the midpoint reads the mean
    mid = (6.0 + 0.5 + 2 * math.pi) / 2
    assert pn.periodic_interp(ph, v, [mid])[0] == pytest.approx(0.0, abs=1e-12)
    assert pn.periodic_interp(ph[::-1], v[::-1], [1.25])[0] == pytest.approx(2.0)


def test_fundamental_phase_lag():
    ph = 2 * math.pi * np.arange(64) / 64
    assert pn.fundamental_phase(ph, np.cos(ph - 0.7)) == pytest.approx(0.7, abs=1e-9)
    assert pn.fundamental_phase(ph, -np.cos(ph)) == pytest.approx(math.pi, abs=1e-9)


def test_worst_db_either_order():
    assert pn.worst_db([-0.5, 0.3]) == pytest.approx(0.5)
    assert pn.worst_db([0.3, -0.5]) == pytest.approx(0.5)
    assert pn.worst_db([0.7, -0.5]) == pytest.approx(0.7)
    assert pn.worst_db([-0.5, 0.7]) == pytest.approx(0.7)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("bad", [
    lambda: pn.node_l(np.ones(16), np.full(16, np.nan), np.ones(16), DF),
    lambda: pn.node_l(np.ones(16), np.ones(15), np.ones(16), DF),
    lambda: pn.node_l(np.ones(16), -np.ones(16), np.ones(16), DF),
    lambda: pn.node_l(np.ones(16), np.ones(16), np.ones(16), 0.0),
    lambda: pn.interp_loglog([1e3, 1e6], [1e-20, -1e-22], 1e4),
    lambda: pn.interp_loglog([1e3, 1e6], [1e-20, 1e-22], 1e7),
    lambda: pn.interp_loglog([1e6, 1e3], [1e-20, 1e-22], 1e4),
    lambda: pn.periodic_interp([0.1, 0.2], [1.0, 2.0], [0.0]),
    lambda: pn.periodic_interp([0.1, 0.2, 0.3], [1.0, 2.0], [0.0]),
    lambda: pn.periodic_interp([0.1, 0.1, 0.3], [1.0, 2.0, 3.0], [0.0]),
    lambda: pn.isf_terms([0.1, 0.2, 0.3], [1.0, float("nan"), 3.0]),
    lambda: pn.tail_l(float("nan"), 1e-15, 1e6),
    lambda: pn.kv_from_isf(np.ones((8, 16)), np.ones((8, 15))),
    lambda: pn.jitter_s([1e3, 1e9], [1e-6, 1e-18], 600e6, 2e6, 25e6, 1e4),
    lambda: pn.dbc(0.0),
    lambda: pn.worst_db([]),
    lambda: pn.worst_db([0.1, float("nan")]),
])
def test_bad_input_fails(bad):
    with pytest.raises(pn.PhaseNoiseError):
        bad()


# ---------------------------------------------------------------- tail less the poly bodies

def test_without_shares_known():
    total = np.array([5e-18, 2e-18])
    got = pn.without_shares(total, [np.array([1e-18, 0.5e-18]), np.array([2e-18, 0.0])])
    assert got == pytest.approx([2e-18, 1.5e-18], rel=1e-12)
    # powers subtract: 3 nV of 5 nV leaves 4 nV, not 2
    assert math.sqrt(pn.without_shares([25e-18], [[9e-18]])[0]) == pytest.approx(4e-9, rel=1e-12)


@pytest.mark.parametrize("total, shares", [
    ([1e-18, 1e-18], [[1e-18, 0.5e-18]]),
    ([1e-18, 1e-18], [[0.6e-18, 0.5e-18], [0.6e-18, 0.0]]),
    ([1e-18, 1e-18], [[0.5e-18]]),
    ([1e-18, 1e-18], [[-0.1e-18, 0.0]]),
    ([1e-18, float("nan")], [[0.1e-18, 0.0]]),
    ([0.0, 1e-18], []),
])
def test_without_shares_garbled_fails(total, shares):
    with pytest.raises(pn.PhaseNoiseError):
        pn.without_shares(total, shares)


# ---------------------------------------------------------------- the bench's poly stand-ins

from bench import pn as bench_pn  # noqa: E402
from bench.run import BenchError  # noqa: E402

NETLIST = """\
.subckt blk vdd vss
XR1 a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=135
XR2 a b vss SKY130_FD_PR__RES_XHIGH_PO w = 1.41
+ l = 20
XR3 b vss vss sky130_fd_pr__res_high_po_0p35 l=2.4
XI inner vss in2
.ends
.subckt in2 p q
XR4 p q q sky130_fd_pr__res_xhigh_po_5p73 l=7   $ trailing comment
.ends in2
"""
TOP = """\
* deck
xa vdd 0 blk
xb vdd 0 blk
xc a 0 sky130_fd_sc_hd__buf_2
"""


def test_standin_netlist_counts_and_names():
    text, count = bench_pn.standin_netlist(NETLIST)
    assert count == 3
    assert "pn_xhigh_po_0p35 l=135" in text
    assert "pn_xhigh_po_w w = 1.41" in text
    assert "pn_xhigh_po_5p73 l=7" in text
    assert "sky130_fd_pr__res_high_po_0p35" in text
    assert "xhigh_po" not in text.replace("pn_xhigh_po", "")


def test_cell_paths_nested():
    text, _ = bench_pn.standin_netlist(NETLIST)
    got = bench_pn.cell_paths([TOP, text], "pn_xhigh_po")
    assert got == ["xa.xr1", "xa.xr2", "xa.xi.xr4", "xb.xr1", "xb.xr2", "xb.xi.xr4"]


@pytest.mark.parametrize("texts", [
    [TOP, ".subckt blk a\nXR1 a 0 0\n"],
    [TOP, ".subckt blk a\nXR1 l=1 w=2\n.ends\n"],
    [TOP, ".subckt\n.ends\n"],
    ["+ l=1\nxa 0 blk\n"],
])
def test_cell_paths_garbled_fails(texts):
    with pytest.raises(BenchError):
        bench_pn.cell_paths(texts, "pn_xhigh_po")


def test_standin_netlist_refuses_a_kit_definition():
    with pytest.raises(BenchError):
        bench_pn.standin_netlist(".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 b\n.ends\n")


def test_fixture_without_drops_continuations():
    text = "xa 1 2 blk\nxdac 1 2\n+ 3 4 dac\nxpump 5 6 pump\nCw 1 0 1f\n"
    got = bench_pn.fixture_without(text, ("xdac", "xpump"))
    assert got == "xa 1 2 blk\nCw 1 0 1f\n"


def test_fixture_without_missing_instance_fails():
    with pytest.raises(BenchError):
        bench_pn.fixture_without("xa 1 2 blk\nxdac 1 2 dac\n", ("xdac", "xpump"))
