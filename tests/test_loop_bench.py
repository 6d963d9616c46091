"""The loop bench's own measurements (bench/loop.py: analyse, ref_pwl, step_sources) on
synthetic waveforms with known answers, and its refusal of a run it cannot judge."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import loop as bench  # noqa: E402
from tools import measure  # noqa: E402

VDD = 1.8
T_END = 1.0e-6


def square(t, period, delay, edge=50e-12):
    """0/VDD square wave, rising at delay + k period, 50% duty, linear edges."""
    ph = ((t - delay) % period) / period
    v = np.where(ph < 0.5, VDD, 0.0)
    # linear edges around each transition
    d_r = (t - delay) % period
    v = np.where(d_r < edge / 2, VDD * (0.5 + d_r / edge), v)
    v = np.where(period - d_r < edge / 2, VDD * (0.5 - (period - d_r) / edge), v)
    return v


def wave(skew, codes=None, slip_at=None, n=200001):
    t = np.linspace(0, T_END, n)
    ref = square(t, 20e-9, 10e-9)
    fb_delay = 10e-9 + skew
    fb = square(t, 20e-9, fb_delay)
    if slip_at is not None:       # one fb cycle lost: fb held low for a period
        lo, hi = slip_at, slip_at + 20e-9
        fb = np.where((t > lo) & (t < hi), 0.0, fb)
    w = {"scale": t, "v(ref)": ref, "v(fb)": fb,
         "v(clk_out)": square(t, 1 / 1.2e9, 0.1e-9), "i(vdd)": np.full_like(t, -1e-3)}
    code = np.full_like(t, 1000.0) if codes is None else codes(t)
    for k in range(11):
        w[f"v(code{k})"] = np.where((code.astype(int) >> k) & 1, VDD, 0.0)
    return w


def test_known_skew_locked():
    r = bench.analyse({}, wave(+40e-12), T_END, VDD)
    assert r["locked"] == 1
    assert r["phase_error_ps"] == pytest.approx(40, abs=2)      # a factor of 2 fails
    assert r["slips"] == 0 and r["code_span_lsb"] == 0
    assert r["power_analog_mw"] == pytest.approx(1.8, rel=1e-3)


def test_sign_of_skew_is_kept_per_cycle():
    late = bench.analyse({}, wave(+60e-12), T_END, VDD)
    early = bench.analyse({}, wave(-60e-12), T_END, VDD)
    pe_late = measure.edge_phase_error(late["t_ref"], late["t_fb"])
    pe_early = measure.edge_phase_error(early["t_ref"], early["t_fb"])
    assert np.median(pe_late) > 0 > np.median(pe_early)


def test_error_over_100ps_is_not_locked():
    assert bench.analyse({}, wave(+150e-12), T_END, VDD)["locked"] == 0
    assert bench.analyse({}, wave(-150e-12), T_END, VDD)["locked"] == 0


def test_code_span_over_8_is_not_locked():
    ramp = lambda t: 1000 + np.floor((t / 20e-9)) * 1.0      # one LSB a cycle: 19 in 20 cycles
    r = bench.analyse({}, wave(0.0, codes=ramp), T_END, VDD)
    assert r["code_span_lsb"] >= 18 and r["locked"] == 0
    small = lambda t: 1000 + (np.floor(t / 20e-9) % 4)        # 0..3 LSB: span 3
    assert bench.analyse({}, wave(0.0, codes=small), T_END, VDD)["locked"] == 1


def test_slip_in_window_is_not_locked():
    r = bench.analyse({}, wave(0.0, slip_at=T_END - 200e-9), T_END, VDD)
    assert r["locked"] == 0


def test_too_short_a_run_fails():
    w = wave(0.0)
    with pytest.raises(bench.BenchError):
        bench.analyse({}, w, T_END * 2, VDD)       # the window lies past the data


def test_ref_pwl_phase_step():
    pts = bench.ref_pwl(200e-9, 100e-9, 1e-9).split()
    times = [float(x) for x in pts[0::2]]
    levels = pts[1::2]
    mid = np.array([(times[i] + times[i - 1]) / 2 for i in range(1, len(times))
                    if levels[i] == "{vdd}" and levels[i - 1] == "0"])
    assert mid[0] == pytest.approx(20e-9)
    steps = np.diff(mid)
    assert steps[0] == pytest.approx(20e-9)
    assert max(steps) == pytest.approx(21e-9)        # the 1 ns step, once
    assert sum(abs(s - 21e-9) < 1e-12 for s in steps) == 1


def test_step_sources_bits():
    text = bench.step_sources([(0, 0), (5, 2047), (2, 1)], 1.8)
    lines = {ln.split()[0]: ln for ln in text.splitlines()}
    assert set(lines) == {f"vband{k}" for k in range(5)} | {f"vcode{k}" for k in range(11)}
    assert lines["vband0"].count("1.8") == 2       # 0 -> 1 -> 0
    assert lines["vband1"].count("1.8") == 1       # 0 -> 0 -> 1
    assert lines["vcode10"].count("1.8") == 2      # 0 -> 1 -> 0


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "loop.dat", ["v(ref)"])
