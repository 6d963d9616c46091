# ---------------------------------------------------------------------------
# tests/test_powerup.py: the powerup bench's reading of its runs
# ---------------------------------------------------------------------------
"""Known answers for the powerup bench's reading: the ring's f(I), the settled run's output,
the search read from the logic's outputs once a cycle, and the stop time from the RTL."""

import numpy as np
import pytest

from bench import powerup as P
from bench.run import BenchError

VDD = 1.8
PERIOD = 1 / P.F_REF


def test_f_ring_between_and_beyond_points():
    curve = [(1e-4, 500e6), (2e-4, 900e6)]
    assert P.f_ring(curve, 1.5e-4) == pytest.approx(700e6)
    assert P.f_ring(curve, 0.5e-4) == pytest.approx(250e6)     # towards 0 Hz at 0 A
    assert P.f_ring(curve, 3e-4) == pytest.approx(1300e6)      # on from the top pair
    assert P.f_ring(curve, -1e-6) == 0.0


def settled_text(skip_band=None, skip_node=None):
    lines = []
    for b in range(32):
        if b != skip_band:
            lines += [f"settled_band {b}", f"i(vsense) = {1e-4 + b * 1e-6:.6e}"]
    for n in P.STANDBY_NODES:
        if n != skip_node:
            lines += [f"settled_standby {n}", f"v({n}) = 0.5"]
    return "\n".join(lines)


def test_read_settled_known_answer():
    tail, standby = P.read_settled(settled_text())
    assert tail[31] == pytest.approx(1.31e-4)
    assert standby == {n: 0.5 for n in P.STANDBY_NODES}


@pytest.mark.parametrize("skip", [{"skip_band": 7}, {"skip_node": "xbias.pr"}])
def test_read_settled_missing_value_fails(skip):
    with pytest.raises(BenchError):
        P.read_settled(settled_text(**skip))


def search_wave(bands, k0=60, fail=False, end_shift=0, mid_level_at=None):
    """The logic's outputs as the power-up run writes them: en from edge k0, the search's
    schedule loading bands[i], div_rst high until k0 + 3 and again from the end's fall."""
    rises = P.T_CLK0 + PERIOD * np.arange(2000)
    loads = [k0, k0 + 72] + [k0 + 72 + 68 * i for i in range(1, 5)] + [k0 + 344 + 260]
    k1 = k0 + 864 + end_shift
    band = np.zeros(rises.size, dtype=int)
    for k, b in zip(loads, bands):
        band[k:] = b
    band[k1:] = 0 if fail else bands[-1]
    en = ((np.arange(rises.size) >= k0) & ((np.arange(rises.size) < k1) | (not fail))).astype(int)
    div = np.ones(rises.size, dtype=int)
    div[k0 + 3:k1] = 0
    # a point just after each edge (outputs) and after each fall (div_rst), levels held
    t = np.sort(np.concatenate([rises + 1e-9, rises + 0.5 * PERIOD + 1e-9]))
    idx = np.searchsorted(rises, t, side="right") - 1
    after_fall = (t - rises[idx]) > 0.5 * PERIOD
    div_t = np.where(after_fall, div[idx], div[np.maximum(idx - 1, 0)])
    wave = {"scale": t, "v(en)": VDD * en[idx], "v(div_rst)": VDD * div_t,
            "v(search_fail)": VDD * ((np.arange(rises.size) >= k1) & fail)[idx]}
    for i in range(5):
        wave[f"v(band{i})"] = VDD * ((band[idx] >> i) & 1)
    for i in range(11):
        wave[f"v(code{i})"] = VDD * ((((en[idx] * 1024) >> i) & 1))
    if mid_level_at is not None:
        wave["v(band0)"] = np.where(idx == mid_level_at, VDD / 2, wave["v(band0)"])
    return wave, rises


BANDS = [16, 8, 12, 10, 11, 11, 12]


def test_search_windows_known_answer():
    wave, rises = search_wave(BANDS)
    (t0, t1, failed, band), counts = P.search_windows(wave, rises, VDD, 60e-6)
    assert not failed and band == 12
    assert t0 == pytest.approx(rises[60]) and t1 == pytest.approx(rises[60 + 864])
    assert [c[0] for c in counts] == BANDS
    assert [c[3] for c in counts] == [64] * 5 + [256] * 2
    assert counts[0][1] == pytest.approx(rises[60 + 8])


def test_search_windows_failed_search():
    wave, rises = search_wave(BANDS, fail=True)
    (_, _, failed, _), counts = P.search_windows(wave, rises, VDD, 60e-6)
    assert failed and [c[0] for c in counts][-2:] == [11, 12]


def test_search_windows_off_schedule_fails():
    wave, rises = search_wave(BANDS, end_shift=8)
    with pytest.raises(BenchError):
        P.search_windows(wave, rises, VDD, 60e-6)


def test_search_windows_no_end_fails():
    wave, rises = search_wave(BANDS)
    with pytest.raises(BenchError):
        P.search_windows(wave, rises, VDD, rises[60 + 500])


def test_search_windows_mid_level_fails():
    wave, rises = search_wave(BANDS, mid_level_at=100)
    with pytest.raises(BenchError):
        P.search_windows(wave, rises, VDD, 60e-6)


def test_run_end_reads_the_wait(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "txpll_logic.sv").write_text("  localparam int BIAS_WAIT_CYCLES = 100;\n")
    monkeypatch.setattr(P, "ROOT", tmp_path)
    assert P.run_end() == pytest.approx(P.RAMP_NS * 1e-9 + (100 + P.SEARCH_CYCLES) * PERIOD)
    (tmp_path / "rtl" / "txpll_logic.sv").write_text("  localparam int OTHER = 100;\n")
    with pytest.raises(BenchError):
        P.run_end()
