# ---------------------------------------------------------------------------
# tests/test_loop_bench.py: the loop bench's own measurements, known answers
# ---------------------------------------------------------------------------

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


# ---------------------------------------------------------------- ring runs

def test_ring_point_known_frequency_and_current():
    t = np.linspace(0, 40e-9, 400001)
    clk = square(t, 1 / 1.2e9, 0.3e-9)
    itail = 100e-6 + 10e-6 * (t > 20e-9)
    f, i = bench.ring_point(t, clk, itail, 22e-9, 39e-9, VDD)
    assert f == pytest.approx(600e6, rel=1e-4)          # the ring is half of clk_out
    assert i == pytest.approx(110e-6, rel=1e-6)
    f, i = bench.ring_point(t, clk, itail, 2e-9, 38e-9, VDD)
    assert 100e-6 < i < 110e-6


def test_ring_point_too_few_periods_fails():
    t = np.linspace(0, 40e-9, 40001)
    clk = square(t, 1 / 1.2e9, 0.3e-9)
    with pytest.raises(bench.BenchError):
        bench.ring_point(t, clk, np.full_like(t, 1e-4), 10e-9, 13e-9, VDD)
    with pytest.raises(bench.BenchError):
        bench.ring_point(t, np.zeros_like(t), np.full_like(t, 1e-4), 0, 40e-9, VDD)


def test_fit_ring_known_curve():
    i = np.linspace(90e-6, 130e-6, 9)
    f = 600e6 + 4e12 * (i - 110e-6) + 2e16 * (i - 110e-6) ** 2
    fit = bench.fit_ring(list(zip(i, f)), 110e-6, 600e6)
    assert fit["a0"] == pytest.approx(0, abs=10)
    assert fit["a1"] == pytest.approx(4e12, rel=1e-6)
    assert fit["a2"] == pytest.approx(2e16, rel=1e-6)
    fit = bench.fit_ring(list(zip(i, f)), 110e-6, 590e6)
    assert fit["a0"] == pytest.approx(10e6, rel=1e-6)      # the offset's sign


def test_fit_ring_falling_or_flat_fails():
    i = np.linspace(90e-6, 130e-6, 9)
    with pytest.raises(bench.BenchError):
        bench.fit_ring(list(zip(i, 700e6 - 4e12 * (i - 90e-6))), 110e-6, 600e6)
    with pytest.raises(bench.BenchError):
        bench.fit_ring([(1e-4, 6e8), (1e-4, 6.1e8)], 1e-4, 6e8)


def test_code_for_interpolates_and_refuses():
    pts = {(9, 512): (590e6, 0), (9, 1024): (600e6, 0), (9, 1536): (610e6, 0),
           (10, 1024): (640e6, 0)}
    assert bench.code_for(pts, 9, 605e6) == 1280
    assert bench.code_for(pts, 9, 595e6) == 768
    with pytest.raises(bench.BenchError):
        bench.code_for(pts, 9, 700e6)                    # off the DAC
    bad = dict(pts)
    bad[(9, 1536)] = (595e6, 0)
    with pytest.raises(bench.BenchError):
        bench.code_for(bad, 9, 600e6)                    # not monotonic


def test_inward_temp():
    assert bench.inward_temp(125.0) == 115.0
    assert bench.inward_temp(-40.0) == -30.0
    assert bench.inward_temp(27.0) == 37.0


def test_step_sources_change_times():
    text = bench.step_sources([(0, 0), (1, 0), (0, 0)], 1.8)
    line = next(ln for ln in text.splitlines() if ln.startswith("vband0 "))
    times = [float(x) for x in line[line.index("(") + 1:-1].split()[0::2]]
    assert times[1:3] == pytest.approx([bench.T0_STEP + bench.T_STEP - 50e-12,
                                        bench.T0_STEP + bench.T_STEP + 50e-12])
    assert times[3] == pytest.approx(bench.T0_STEP + 2 * bench.T_STEP - 50e-12)


# ---------------------------------------------------------------- settling run

def test_phase_spur_known_modulation():
    t = np.linspace(0, 1e-6, 200001)
    amp = 1e-3                                          # ring cycles, peak
    dphi = 3.0 + amp * np.sin(2 * np.pi * 50e6 * t + 0.3)
    spur = bench.phase_spur_dbc(t, dphi, 0.6e-6, 1e-6)
    # clk_out: theta = 2 * 2 pi * amp rad, each sideband theta / 2
    assert spur == pytest.approx(20 * np.log10(2 * np.pi * amp), abs=0.05)
    drift = dphi + 2e5 * t                              # a frequency offset is not a spur
    assert bench.phase_spur_dbc(t, drift, 0.6e-6, 1e-6) == pytest.approx(spur, abs=0.05)
    other = 3.0 + amp * np.sin(2 * np.pi * 100e6 * t)   # a 100 MHz line is not the 50 MHz one
    assert bench.phase_spur_dbc(t, other, 0.6e-6, 1e-6) < spur - 40


def test_phase_spur_outside_run_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(bench.BenchError):
        bench.phase_spur_dbc(t, np.zeros_like(t), 0.6e-6, 1.2e-6)
    with pytest.raises(bench.BenchError):
        bench.phase_spur_dbc(t, np.zeros_like(t), 0.95e-6, 1e-6)


def test_swap_cell(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt a x y\nR1 x y 1\n.ends a\n.subckt txpll_bbpd vdd vss ref fb sign\n"
                   "R2 ref fb 1\n.ends txpll_bbpd\n.subckt b x\n.ends b\n")
    new = tmp_path / "new.spice"
    new.write_text(".subckt txpll_bbpd vdd vss pen ref up dn sign valid\nR9 up dn 1\n.ends\n")
    c = {"netlist": str(net)}
    bench.swap_cell(c, "txpll_bbpd", new)
    text = net.read_text()
    assert "R9 up dn" in text and "R2" not in text and "R1 x y" in text and ".subckt b x" in text
    with pytest.raises(bench.BenchError):
        bench.swap_cell(c, "txpll_nothere", new)


def test_band_position_interpolates_and_extrapolates():
    bands = [8, 20]
    freqs = [430e6 * 1.035 ** b for b in bands]
    assert bench.band_position(bands, freqs, 430e6 * 1.035 ** 9.4) == pytest.approx(9.4)
    assert bench.band_position(bands, freqs, 430e6 * 1.035 ** 3) == pytest.approx(3.0)
    assert bench.band_position(bands, freqs, 430e6 * 1.035 ** 25) == pytest.approx(25.0)
    with pytest.raises(bench.BenchError):
        bench.band_position(bands, freqs[::-1], 600e6)       # falling with the band
    with pytest.raises(bench.BenchError):
        bench.band_position([8], freqs[:1], 600e6)


# ---------------------------------------------------------------- ring runs on a known ring

def fake_ring(step_pct=0.0, drift_pct=5.0):
    """A ring whose f_ring grows 3.5% a band and 60 ppm an LSB, and drift_pct with 10 C;
    a code entered by a step reads step_pct low at 27 C and twice that at 37 C."""
    def f_of(temp, band, code):
        return 430e6 * 1.035 ** band * (1 + 60e-6 * (code - 1024)) * (1 + drift_pct / 100) ** ((temp - 27) / 10)

    calls = []

    def runs(c, runs, name):
        calls.append((name, runs))
        out = []
        for temp, settings in runs:
            pts = {}
            for k, (band, code) in enumerate(settings):
                f = f_of(temp, band, code) * (1 - step_pct / 100 * (1 + (temp - 27) / 10) if k else 1)
                pts[(band, code)] = (f, 1e-4 * f / 600e6)
            out.append(pts)
        return out, 0.1
    return runs, calls


def test_band_search_finds_the_band(monkeypatch):
    runs, calls = fake_ring()
    monkeypatch.setattr(bench, "ring_runs", runs)
    band, seen, _ = bench.band_search({"temp": 27.0}, 430e6 * 1.035 ** 12.3)
    assert band == 12 and 12 in seen
    assert all(len(s) == 1 for _, r in calls for _, s in r)       # held runs only
    assert len(seen) <= 4
    with pytest.raises(bench.BenchError):
        bench.band_search({"temp": 27.0}, 430e6 * 1.035 ** 40)    # above every band


def test_ring_step_held_drift_and_stepped_reading(monkeypatch):
    runs, calls = fake_ring(step_pct=0.5, drift_pct=5.0)
    monkeypatch.setattr(bench, "ring_runs", runs)
    target = 430e6 * 1.035 ** 12 * (1 + 60e-6 * (900 - 1024))
    r = bench.ring_step({"temp": 27.0}, target)
    assert r["band"] == 12 and abs(r["code"] - 900) <= 1
    assert r["drift_band"] == 12
    assert r["drift_pct"] == pytest.approx(5.0, rel=1e-9)           # held: the ring's own
    assert r["drift_stepped_pct"] != pytest.approx(5.0, abs=1e-3)   # stepped: read low
    assert r["drift_lsb"] == pytest.approx(0.05 / 60e-6, rel=0.02)
    assert r["code_gain_error_pct"] > 0.1
    stepped = [s for _, rr in calls for _, s in rr if len(s) > 1]
    assert len(stepped) == 2                                       # one a temperature
    # the fit sees held settings of the three bands only, at 27 and 37 C
    assert {p["form"] for p in r["ring"]} == {"held"}
    assert {p["band"] for p in r["ring"]} == {11, 12, 13}
    assert {p["temp"] for p in r["ring"]} == {27.0, 37.0}
    for b in (11, 12, 13):
        for temp in (27.0, 37.0):
            assert len({p["code"] for p in r["ring"] if p["band"] == b and p["temp"] == temp}) >= 2


def test_ring_point_takes_an_even_number_of_periods():
    t = np.linspace(0, 40e-9, 800001)
    # alternating 0.82 and 0.85 ns periods: a pair is 1.67 ns, the ring 1 / 1.67 ns
    edges = np.cumsum(np.tile([0.82e-9, 0.85e-9], 30))
    clk = np.zeros_like(t)
    for e in edges:
        clk = np.where((t >= e) & (t < e + 0.4e-9), VDD, clk)
    for t_hi in (20.0e-9, 20.9e-9):
        f, _ = bench.ring_point(t, clk, np.full_like(t, 1e-4), 2e-9, t_hi, VDD)
        assert f == pytest.approx(1 / 1.67e-9, rel=2e-4)


# ---------------------------------------------------------------- the settling run's fb count

def test_fb_counts_one_edge_a_cycle_and_misses():
    t = np.linspace(0, 1e-6, 400001)
    ref = square(t, 20e-9, 20e-9)
    pen = np.where(t > 171e-9, VDD, 0.0)
    fb = square(t, 20e-9, 20e-9 + 200e-12)
    counts = bench.fb_counts(t, ref, fb, pen, VDD)
    assert counts.size == 20 and np.all(counts == 1)
    # a ring 30% fast for the first 60 ns after pen: extra edges
    fast = square(t, 20e-9 / 1.3, 150e-9)
    fb2 = np.where(t < 230e-9, fast, fb)
    counts = bench.fb_counts(t, ref, fb2, pen, VDD)
    assert np.count_nonzero(counts != 1) >= 1 and counts.max() >= 2
    # a missing edge
    fb3 = np.where((t > 295e-9) & (t < 312e-9), 0.0, fb)
    counts = bench.fb_counts(t, ref, fb3, pen, VDD)
    assert list(counts).count(0) == 1
    with pytest.raises(bench.BenchError):
        bench.fb_counts(t, ref, fb, np.zeros_like(t), VDD)            # pen never rises
    with pytest.raises(bench.BenchError):
        bench.fb_counts(t[t < 400e-9], ref[t < 400e-9], fb[t < 400e-9], pen[t < 400e-9], VDD)


def test_settle_end_covers_the_model_comparison():
    from model import loop as loop_model

    class Quick:
        """The model locking 5 cycles after the step."""
        model_error_pct = staticmethod(loop_model.model_error_pct)

        @staticmethod
        def simulate(params, start, n, step_cycle=None, step_s=0.0):
            return {"step_cycle": step_cycle}

        @staticmethod
        def lock_cycle(trace):
            return trace["step_cycle"] + 5

    end, t_lock = bench.settle_end(Quick, {}, 12, 700, t_step=0.8e-6)
    assert t_lock == pytest.approx(0.8e-6 + 5 / 50e6, abs=1e-9)
    assert end >= 0.8e-6 + 40 / 50e6                     # the model's 40 compared cycles
