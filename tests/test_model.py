# ---------------------------------------------------------------------------
# tests/test_model.py: known answers of the loop model and its fit
# ---------------------------------------------------------------------------

import copy
import shutil
import subprocess
import json
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from model import loop, relock  # noqa: E402
from model.fit import FitError, fit, lock_code, summary  # noqa: E402

F_REF, N_DIV = 50e6, 12
LSB_A, I_STANDING, BAND = 5.6e-9, 12e-6, 9


# ---------------------------------------------------------------- a typed-in corner

def measurements():
    """Block figures typed in near the tt corner: the ring on f = 600 MHz (I / 112 uA)^0.95,
    1.05% slower 10 C inward; the DAC's step a 0.5 ns delay and a 1 ns lag."""
    ring = []
    for temp, scale in ((27.0, 1.0), (37.0, 0.9895)):
        for band in (8, 9, 10):
            for code in (256, 1024, 1792):
                i = I_STANDING + 94.27e-6 + (band - BAND) * 3.85e-6 + code * LSB_A
                ring.append({"band": band, "code": code, "temp": temp, "itail": i,
                             "f_ring": scale * 600e6 * (i / 112e-6) ** 0.95})
    t = np.linspace(-2e-9, 20e-9, 221)
    i = 100e-6 + 64 * LSB_A * np.where(t < 0.5e-9, 0.0, 1 - np.exp(-(t - 0.5e-9) / 1e-9))
    return {"corner": "tt", "n_div": N_DIV, "f_ref": F_REF, "ring": ring,
            "dac": {"lsb_a": LSB_A, "band_a": 3.85e-6, "i_code0_a": 94.27e-6, "band": BAND,
                    "step": {"t": list(t), "i": list(i), "from_code": 1000, "to_code": 1064}},
            "pump": {"i_p": 7e-6, "r": 21.9e3, "c_p": 0.8e-12, "g_prop": 192e-6,
                     "i_standing": I_STANDING}}


@pytest.fixture(scope="module")
def params():
    p = fit(measurements())
    # the DAC's code 0 moved so that the loop rests exactly on code 1200 at 27 C
    p["dac"]["i_code0_a"] += (lock_code(p) - 1200) * LSB_A
    return p


def step_trace(params, n=60, step_s=1e-9):
    return loop.simulate(params, {"band": BAND, "code": 1200, "gear": 0}, n,
                         step_cycle=5, step_s=step_s)


# ---------------------------------------------------------------- fit

def test_fit_reads_the_blocks(params):
    d = params["derived"]
    assert params["temp"] == 27.0
    assert params["ring"]["single"]
    assert params["dac"]["delay_s"] == pytest.approx(0.5e-9, abs=0.1e-9)
    assert params["dac"]["tau_s"] == pytest.approx(1e-9, rel=0.1)
    assert d["k_ring_hz_per_a"] == pytest.approx(0.95 * 600e6 / 112e-6, rel=0.02)
    assert d["alpha"] == pytest.approx(0.25, rel=0.03)
    assert d["drift_lsb_10c"] == pytest.approx(0.0105 / 0.95 * 112e-6 / LSB_A, rel=0.05)
    assert "alpha" in summary(params)


def test_fit_takes_the_dac_as_the_ring_takes_it():
    """Ring runs whose tail current is 2% under the block run's LSB and band step, 0.2 uA
    over at code 0: the fit reads those, and the block run's figures are kept beside them."""
    m = measurements()
    for pt in m["ring"]:
        pt["itail"] = (I_STANDING + 94.47e-6 + (pt["band"] - BAND) * 0.98 * 3.85e-6
                       + pt["code"] * 0.98 * LSB_A)
    d = fit(m)["dac"]
    assert d["source"] == "ring runs"
    assert d["lsb_a"] == pytest.approx(0.98 * LSB_A, rel=1e-6)
    assert d["band_a"] == pytest.approx(0.98 * 3.85e-6, rel=1e-6)
    assert d["i_code0_a"] == pytest.approx(94.47e-6, rel=1e-6)
    assert d["block"]["lsb_a"] == LSB_A


def test_a_band_off_the_curve_runs_on_its_own_line():
    """Band 9 0.3% fast at every current: within the single-curve rule, yet the model runs
    that band on its own points."""
    m = measurements()
    for pt in m["ring"]:
        if pt["band"] == BAND:
            pt["f_ring"] *= 1.003
    p = fit(m)
    assert p["ring"]["single"]
    pt = next(q for q in m["ring"] if q["band"] == BAND and q["temp"] == 27.0)
    f = loop.ring_frequency(p, pt["itail"], 27.0, BAND)
    assert f == pytest.approx(pt["f_ring"], rel=1e-4)


@pytest.mark.parametrize("path", [("pump", "g_prop"), ("dac", "step", "from_code"), ("ring",)])
def test_fit_missing_input_fails(path):
    m = measurements()
    node = m
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(FitError, match=path[-1]):
        fit(m)


@pytest.mark.parametrize("where, key, value", [
    (("ring", 2), "f_ring", "600 MHz"),
    (("ring", 4), "itail", -1e-6),
    (("pump",), "r", float("nan")),
    (("dac", "step"), "i", [1e-6, 2e-6]),
])
def test_fit_garbled_input_fails(where, key, value):
    m = measurements()
    node = m
    for k in where:
        node = node[k]
    node[key] = value
    with pytest.raises(FitError, match=key):
        fit(m)


# ---------------------------------------------------------------- the logic, bit-exact

def test_accumulator_and_dither_follow_the_rtl():
    rows = [ln.split() for ln in (CASES / "integ_cycles.txt").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    assert len(rows) == 8
    acc, gear, last, err = 8000, 3, None, 0
    for edge, move, sign, want_acc, want_gear, want_code, want_err in (map(int, r) for r in rows):
        acc, gear, last = loop.integ_step(acc, gear, last, bool(move), sign)
        code, err = loop.sdm_step(acc, err)
        assert (acc, gear, code, err) == (want_acc, want_gear, want_code, want_err), f"edge {edge}"


def test_accumulator_saturates_at_both_rails():
    assert loop.integ_step(16370, 3, 1, True, 1)[0] == loop.ACC_MAX
    assert loop.sdm_step(loop.ACC_MAX, 7) == (2047, 7)
    assert loop.integ_step(5, 3, 0, True, 0)[0] == 0


def test_dither_mean_is_the_fraction():
    codes, err = [], 0
    for _ in range(64):
        code, err = loop.sdm_step(8 * 1000 + 3, err)
        codes.append(code)
    assert np.mean(codes) == pytest.approx(1000.375)
    assert set(codes) == {1000, 1001}


def test_start_from_a_dump_reads_edge_zeros_own_sign(params):
    """The ff_cold settling run's edge 0 read sign 0 after the held edge had read sign 1,
    and took 16 LSB off the code at gear 7 with no sign history."""
    lines = [ln.split() for ln in (CASES / "dump_edge0.txt").read_text().splitlines()
             if ln.strip() and not ln.startswith("#")]
    names = lines[0]
    held, edge0 = ({k: float(v) if k == "time_ns" else int(v) for k, v in zip(names, row)}
                   for row in lines[1:])
    start = loop.start_from_dump(held, edge0, -3.4e-3, -461e-12)
    assert (start["sign"], start["valid"], start["last"]) == (0, True, None)
    assert held["sign"] == 1

    trace = loop.simulate(params, start, 2)
    assert (trace["acc_eighths"][0], trace["gear"][0], trace["code"][0]) == \
        (edge0["acc"], edge0["gear"], edge0["code"])

    with pytest.raises(loop.ModelError, match="edge 0"):
        loop.start_from_dump(edge0, held, 0.0, 0.0)


# ---------------------------------------------------------------- linear loop

def test_proportional_step_matches_its_closed_form(params):
    """Integral frozen, a 20 ps step: each cycle's pulse I_p |e| charges C_p, so the ring's
    extra phase over the next cycles sums to alpha e, a share 1 - r of it in the first
    (r = exp(-T / R C_p)): e[n+1] = e[n] - alpha (1 - r) y[n], y[n] = r y[n-1] + e[n]."""
    n, step_at, step_s = 30, 3, 20e-12
    trace = loop.simulate(params, {"band": BAND, "code": 1200, "freeze": n}, n,
                          step_cycle=step_at, step_s=step_s)
    alpha = params["derived"]["alpha"]
    r = math.exp(-1 / (F_REF * params["pump"]["r"] * params["pump"]["c_p"]))
    t_fb, y, want = 0.0, 0.0, []
    for k in range(n):
        want.append(t_fb - (step_s if k >= step_at else 0.0))
        y = r * y + want[-1]
        t_fb -= alpha * (1 - r) * y
    want = np.array(want)
    assert np.max(np.abs(trace["phase_s"] - want)) < 0.05 * step_s
    assert np.all(trace["code"] == 1200)


# ---------------------------------------------------------------- the bang-bang loop

def test_preset_off_locks(params):
    trace = loop.simulate(params, {"band": BAND, "code": 1195, "gear": 3}, 200,
                          step_cycle=40, step_s=1e-9)
    assert loop.locked(trace)
    assert loop.lock_cycle(trace) < 150


def swapped_sign_model():
    """A copy of the model with the retiming flop's sign reversed (a planted fault)."""
    src = (ROOT / "model" / "loop.py").read_text()
    good = 'flop["sign"] = 1 if skew > flip_s else 0'
    assert src.count(good) == 1
    bad = types.ModuleType("loop_swapped")
    bad.__file__ = str(ROOT / "model" / "loop.py")   # the copy reads the same RTL
    exec(compile(src.replace(good, 'flop["sign"] = 0 if skew > flip_s else 1'),
                 "loop_swapped", "exec"), bad.__dict__)
    return bad


def test_swapped_sign_does_not_lock(params):
    bad = swapped_sign_model()
    trace = bad.simulate(params, {"band": BAND, "code": 1195, "gear": 3}, 200,
                         step_cycle=40, step_s=1e-9)
    assert not bad.locked(trace)


# ---------------------------------------------------------------- the pair's measured offsets

def with_flip(params, flip_s):
    p = copy.deepcopy(params)
    p["pd"]["flip_s"] = flip_s
    return p


def test_fit_reads_the_flip_run():
    m = measurements()
    assert fit(m)["pd"]["flip_s"] == 0.0
    m["pd"] = {"flip_s": -21.7e-12}
    p = fit(m)
    assert p["pd"]["flip_s"] == pytest.approx(-21.7e-12)
    assert "flips at -21.7 ps" in summary(p)


@pytest.mark.parametrize("value", ["n/a", 2e-9, None, float("nan")])
def test_fit_refuses_a_garbled_flip_run(value):
    m = measurements()
    m["pd"] = {"flip_s": value}
    with pytest.raises(FitError, match="flip_s"):
        fit(m)


@pytest.mark.parametrize("flip_ps", [-20.0, 0.0, 15.0])
def test_the_loop_settles_on_the_flip(params, flip_ps):
    """The integral path dithers where the retiming flop's decision flips, so the settled
    phase error sits on the flip skew, not on zero."""
    trace = loop.simulate(with_flip(params, flip_ps * 1e-12), {"band": BAND, "code": 1200,
                                                              "gear": 3}, 300)
    assert loop.locked(trace)
    assert np.mean(trace["phase_s"][-100:]) == pytest.approx(flip_ps * 1e-12, abs=3e-12)


def test_a_pair_decided_on_its_skew_against_the_flip(params):
    """fb 10 ps early reads early with the flip at zero or at -5 ps and late with it at
    -20 ps; the sign is read by the next edge."""
    for flip_s, want in ((0.0, 0), (-20e-12, 1), (-5e-12, 0)):
        trace = loop.simulate(with_flip(params, flip_s), {"band": BAND, "code": 1200,
                                                          "phase_s": -10e-12, "freeze": 3}, 2)
        assert trace["sign"][1] == want and trace["valid"][1]


def test_lock_needs_every_condition():
    n = 30
    good = {"phase_s": np.full(n, 50e-12), "slips": np.zeros(n), "code_int": np.full(n, 1000.0)}
    assert loop.locked(good)
    for key, value in (("phase_s", 150e-12), ("slips", 1), ("code_int", 1009.0)):
        bad = copy.deepcopy(good)
        bad[key][-5] = value
        assert not loop.locked(bad), key
    with pytest.raises(loop.ModelError):
        loop.locked({k: v[:10] for k, v in good.items()})


# ---------------------------------------------------------------- comparison

def ring_gain_scaled(params, factor):
    """The fit with the ring's gain (d ln f / d ln I) scaled about the lock current, on the
    single curve and on every band's own line."""
    p = copy.deepcopy(params)
    ln_i0 = math.log(params["derived"]["i_lock_a"])
    curves = p["ring"]["coeffs"] + [c for band in p["ring"]["band_coeffs"].values() for c in band]
    for coeffs in curves:
        c = np.array(coeffs)
        at = np.polyval(c, ln_i0)
        c = factor * c
        c[-1] += (1 - factor) * at
        coeffs[:] = list(c)
    return p


def test_model_error_reads_a_ring_gain_error(params):
    true = step_trace(params)
    off = step_trace(ring_gain_scaled(params, 1.3))
    assert loop.model_error_pct(true["phase_s"][5:], true["phase_s"][5:]) == 0
    assert loop.model_error_pct(off["phase_s"][5:], true["phase_s"][5:]) > 20
    assert loop.model_error_pct(true["phase_s"][5:], off["phase_s"][5:]) > 20


def test_anchor_sets_the_point_and_keeps_the_gain(params):
    i_rest = loop.dac_current(params, BAND, 1200) + params["pump"]["i_standing"]
    f0 = loop.ring_frequency(params, i_rest, params["temp"], BAND)
    moved = loop.anchored(params, BAND, 1200, 1.003 * f0)
    assert math.isclose(loop.ring_frequency(moved, i_rest, params["temp"], BAND), 1.003 * f0,
                        rel_tol=1e-12)
    i_hi = i_rest + 2e-6
    ratio = (loop.ring_frequency(moved, i_hi, params["temp"], BAND)
             / loop.ring_frequency(params, i_hi, params["temp"], BAND))
    assert math.isclose(ratio, 1.003, rel_tol=1e-12)
    assert params["ring"].get("scale", 1.0) == 1.0
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(loop.ModelError):
            loop.anchored(params, BAND, 1200, bad)


def test_anchor_does_not_hide_a_ring_gain_error(params):
    true = step_trace(params)
    i_rest = loop.dac_current(params, BAND, 1200) + params["pump"]["i_standing"]
    f_true = loop.ring_frequency(params, i_rest, params["temp"], BAND)
    off = loop.anchored(ring_gain_scaled(params, 1.3), BAND, 1200, f_true)
    assert loop.model_error_pct(step_trace(off)["phase_s"][5:], true["phase_s"][5:]) > 20


def test_model_error_known_answer():
    run = np.array([-1e-9, -0.5e-9, -0.2e-9, -0.05e-9] + [0.0] * 36)
    assert loop.settling_cycles(run) == 3
    assert loop.settling_time(run) == pytest.approx(2 + 2 / 3)
    late = np.array([-1e-9, -0.5e-9, -0.2e-9, -0.15e-9, -0.05e-9] + [0.0] * 35)
    assert loop.settling_time(late) == pytest.approx(3.5)
    rms_run = math.sqrt(np.mean(run ** 2))
    rms_diff = math.sqrt(np.mean((late - run) ** 2))
    want = 100 * max((3.5 - 8 / 3) / (8 / 3), rms_diff / rms_run)
    assert loop.model_error_pct(late, run) == pytest.approx(want)
    assert loop.model_error_pct({"phase_s": late}, {"phase_s": run}) == pytest.approx(want)


def test_settling_time_reads_an_overshoot_and_the_ends():
    """Through zero into the band from above, then from below after an overshoot; within the
    band throughout; outside it at the end."""
    assert loop.settling_time([1e-9, 0.3e-9, -0.05e-9, 0.0]) == pytest.approx(1 + 0.2 / 0.35)
    assert loop.settling_time([1e-9, 0.2e-9, -0.3e-9, -0.02e-9]) == pytest.approx(2 + 0.2 / 0.28)
    assert loop.settling_time([50e-12, -50e-12, 0.0]) == 0.0
    assert loop.settling_time([1e-9, 0.0, 0.2e-9]) == 3.0


def test_a_band_crossing_a_few_ps_apart_is_not_a_whole_cycle():
    """A design-time ff_cold settling run read -103 ps on the cycle where the model read
    -93 ps: a count of four against three, where the two traces enter the band within a
    twentieth of a cycle of each other."""
    run = np.array([-1029, -629, -291, -103, -40, -11, -18, -27] + [-27] * 32) * 1e-12
    model = np.array([-1015, -615, -279, -93, -14, 10, 12, 9] + [4] * 32) * 1e-12
    assert (loop.settling_cycles(run), loop.settling_cycles(model)) == (4, 3)
    t_run, t_model = loop.settling_time(run), loop.settling_time(model)
    assert abs(t_run - t_model) < 0.1
    rms = math.sqrt(np.mean((model - run) ** 2)) / math.sqrt(np.mean(run ** 2))
    assert loop.model_error_pct(model, run) == pytest.approx(
        100 * max(abs(t_model - t_run) / t_run, rms))


@pytest.mark.parametrize("bad", [[], [float("nan")] * 40, None, [[1e-9, 0.0]]])
def test_model_error_refuses_a_garbled_trace(bad):
    good = np.linspace(-1e-9, 0.0, 40)
    with pytest.raises(loop.ModelError):
        loop.model_error_pct(good, bad)
    with pytest.raises(loop.ModelError):
        loop.model_error_pct(bad, good)


def test_ring_noise_figure():
    sigma = loop.ring_noise_s(-95, 1e6, 600e6, 50e6)
    assert sigma == pytest.approx(4.19e-12, rel=0.01)


# ---------------------------------------------------------------- one gear with the RTL

RTL_TEXT = (ROOT / "rtl" / "txpll_integ.sv").read_text()


def test_model_gear_constants_are_the_rtls():
    rtl = loop.rtl_constants(RTL_TEXT)
    assert (loop.ACC_MAX, loop.G_TOP, loop.G_FLOOR) == (rtl["acc_max"], rtl["g_top"],
                                                        rtl["g_floor"])
    assert loop.START["gear"] == rtl["g_top"]
    assert loop.ACC_MAX < 2 ** rtl["acc_bits"]
    # a reversal at the floor gear keeps it
    assert loop.integ_step(800, loop.G_FLOOR, 1, True, 0)[1] == loop.G_FLOOR


@pytest.mark.parametrize("old, new, key, want", [
    ("G_TOP   = 4'd7;", "G_TOP   = 4'd9;", "g_top", 9),
    ("ACC_MAX = 15'd16376;", "ACC_MAX = 15'd16368;", "acc_max", 16368),
    ("gear != 4'd0)", "gear != 4'd2)", "g_floor", 2),
    ("logic [13:0] acc, acc_d;", "logic [14:0] acc, acc_d;", "acc_bits", 15),
])
def test_a_changed_rtl_gives_changed_constants(old, new, key, want):
    assert RTL_TEXT.count(old) == 1
    changed = loop.rtl_constants(RTL_TEXT.replace(old, new))
    assert changed[key] == want
    assert changed[key] != loop.rtl_constants(RTL_TEXT)[key]


@pytest.mark.parametrize("cut, match", [
    ("localparam logic [3:0]  G_TOP   = 4'd7;", "G_TOP"),
    ("localparam logic [14:0] ACC_MAX = 15'd16376;", "ACC_MAX"),
    ("(rev && gear != 4'd0)", "floor gear"),
])
def test_an_rtl_without_a_constant_fails_clearly(cut, match):
    assert RTL_TEXT.count(cut) == 1
    with pytest.raises(loop.ModelError, match=match):
        loop.rtl_constants(RTL_TEXT.replace(cut, ""))


# ---------------------------------------------------------------- relock after a 10 C drift

# the logic's constants as typed in here; the RTL's own are read in the cases further down
CONSTS = {"LOCK_WINDOW": 32, "LOCK_SPAN_LSB": 4, "LOCK_REVERSALS": 2, "TRACK_MARGIN_LSB": 375,
          "WAKE_MARGIN_LSB": 64, "BAND_CODE_LSB": 714, "STEP_HOLD_WINDOWS": 2,
          "FREEZE_CYCLES": 4}
TIMING = {"cycles": 4, "pen_s": -0.5 / F_REF, "release_s": 41.1e-9}


def test_start_code_is_the_tracking_margin_from_its_rail():
    assert relock.start_code(CONSTS, "high") == 2047 - 375
    assert relock.start_code(CONSTS, "low") == 375
    with pytest.raises(loop.ModelError, match="band step"):
        relock.relock(fit(measurements()), CONSTS, TIMING, 375, "low")


def test_a_relock_into_the_wake_margin_steps_the_band(params):
    # 350 LSB from 1672 would lock 25 LSB from the rail, inside the wake's band-step margin:
    # the band steps up, the code comes down by BAND_CODE_LSB and relocks on the new band's
    # lock code, the old one less the band step's 687.5 LSB
    r = relock.relock(params, CONSTS, TIMING, 350, "high", noise=False, n_cycles=500)
    assert len(r["band_steps"]) == 1 and r["band_steps"][0][1] == 1
    edge = r["band_steps"][0][0]
    trace = r["trace"]
    assert trace["code_int"][edge - 1] >= 2047 - CONSTS["WAKE_MARGIN_LSB"]
    assert trace["acc_eighths"][edge] == trace["acc_eighths"][edge - 1] - 8 * 714
    assert trace["gear"][edge] == loop.G_TOP
    assert np.mean(trace["code_int"][-50:]) == pytest.approx(2022 - 687.5, abs=1.5)
    assert r["flag_cycle"] > edge + CONSTS["LOCK_WINDOW"]
    without = relock.relock(params, CONSTS, TIMING, 250, "high", noise=False)
    assert without["band_steps"] == []


def test_wake_table_interpolates_and_holds_its_ends():
    table = [(1e-6, 1.0), (0.2e-6, 5.0)]
    assert relock.wake_lsb(table, 0.0) == 5.0
    assert relock.wake_lsb(table, 0.6e-6) == pytest.approx(3.0)
    assert relock.wake_lsb(table, 3e-6) == 1.0
    assert relock.wake_lsb([], 0.5e-6) == 0.0


@pytest.mark.parametrize("rail", ["low", "high"])
def test_relock_without_drift_locks_at_once(params, rail):
    # From its own lock code the loop still takes the entry gear's first step, 16 LSB, and
    # waits for a reversal at each halving, so the windows pass once the gear is down.
    r = relock.relock(params, CONSTS, TIMING, 0.0, rail, noise=False, phase_s=0.0,
                      n_cycles=120)
    assert np.ptp(r["trace"]["code_int"][:CONSTS["FREEZE_CYCLES"]]) == 0
    assert CONSTS["FREEZE_CYCLES"] + loop.LOCK_WINDOW <= r["lock_cycle"] <= 60
    assert r["lock_s"] == pytest.approx((TIMING["cycles"] + r["lock_cycle"]) / F_REF)
    assert r["lock_cycle"] < r["flag_cycle"] <= 80
    assert r["flag_s"] == pytest.approx((TIMING["cycles"] + r["flag_cycle"]) / F_REF)


def test_a_larger_drift_takes_longer(params):
    short = relock.relock(params, CONSTS, TIMING, 100, "high", noise=False)
    long = relock.relock(params, CONSTS, TIMING, 250, "high", noise=False)
    assert short["flag_s"] is not None and long["flag_s"] is not None
    assert long["flag_s"] > short["flag_s"] + 150 / 16 / F_REF


def test_relock_settles_on_the_drifted_code(params):
    r = relock.relock(params, CONSTS, TIMING, 250, "low", noise=False)
    assert r["code_lock"] == 375 - 250
    assert np.mean(r["trace"]["code_int"][-50:]) == pytest.approx(125, abs=1.5)


def test_relock_enters_at_the_rtls_gear(params):
    rtl = loop.rtl_constants(RTL_TEXT)
    trace = relock.relock(params, CONSTS, TIMING, 250, "high", noise=False)["trace"]
    k = CONSTS["FREEZE_CYCLES"]
    assert np.all(trace["gear"][:k + 1] == rtl["g_top"])
    assert abs(trace["acc_eighths"][k] - trace["acc_eighths"][k - 1]) == 2 ** rtl["g_top"]
    assert trace["gear"].min() >= rtl["g_floor"]


def test_wake_table_from_a_dac_log():
    text = ("wake_error_lsb = 17.3\nwake_lsb_200ns = 17.3\nwake_lsb_2us = 0.99\n"
            "wake_lsb_20ns = 678.9\nwake_lsb_1us = -1.5\n")
    table = relock.read_wake(text)
    expected = [(20e-9, 678.9), (200e-9, 17.3), (1e-6, -1.5), (2e-6, 0.99)]
    assert [t for t, _ in table] == pytest.approx([t for t, _ in expected])
    assert [e for _, e in table] == [e for _, e in expected]
    with pytest.raises(loop.ModelError):
        relock.read_wake("settle_ns = 22.4\n")
    with pytest.raises(loop.ModelError, match="cannot read"):
        relock.read_wake(text + "wake_lsb_500ns = n/a\n")


def test_relock_reads_the_model_benchs_record(tmp_path, params):
    path = tmp_path / "model_fit.json"
    wake = [[20e-9, 300.0], [200e-9, 8.0], [2e-6, 1.0]]
    path.write_text(json.dumps({"measurements": measurements(), "ring_drift_lsb": 240.0,
                                "wake": {"low": wake, "high": wake}}))
    read, record = relock.read_fit(path)
    assert read["derived"]["alpha"] == pytest.approx(fit(measurements())["derived"]["alpha"])
    assert record["ring_drift_lsb"] == 240.0
    with pytest.raises(loop.ModelError, match="T_US:LSB"):
        relock.parse_wake("0.5")
    assert relock.main([str(tmp_path / "missing.json")]) == 1
    assert relock.main([str(path), "--band-step", "727,n/a"]) == 1


# ---------------------------------------------------------------- the logic's lock flag

def flag_trace(n=80, code=1000, slip_at=None):
    """A trace that meets the flag from the first edge after the freeze: the code's
    integer part still, the sign reversing every edge, every sign valid."""
    return {"code_int": np.full(n, code), "sign": np.arange(n) % 2, "valid": np.ones(n),
            "slips": np.array([int(k == slip_at) for k in range(n)])}


def test_flag_rises_on_the_32nd_passing_edge_after_the_freeze():
    end = CONSTS["FREEZE_CYCLES"] + CONSTS["LOCK_WINDOW"] - 1
    assert relock.flag_cycle(flag_trace(), CONSTS) == end
    later = dict(CONSTS, FREEZE_CYCLES=10)
    assert relock.flag_cycle(flag_trace(), later) == end + 6


def test_a_failing_edge_starts_the_count_again():
    # a trace that turns good on edge 20: edge 21 reads the code's jump, fails, and the
    # flag rises on the 32nd edge after it
    t = flag_trace(n=120)
    t["code_int"][:20] = 900
    assert relock.flag_cycle(t, CONSTS) == 21 + CONSTS["LOCK_WINDOW"]

    # each edge reads the code its previous edge left: a jump on the count's last edge is
    # seen by the edge after the flag alone
    t = flag_trace(n=120)
    first = CONSTS["FREEZE_CYCLES"] + CONSTS["LOCK_WINDOW"] - 1
    t["code_int"][first:] = 1100
    assert relock.flag_cycle(t, CONSTS) == first

    # a jump one edge earlier fails the count's last edge, and the count starts after it
    t = flag_trace(n=120)
    t["code_int"][first - 1:] = 1100
    assert relock.flag_cycle(t, CONSTS) == first + CONSTS["LOCK_WINDOW"]


def test_flag_needs_every_condition():
    end = CONSTS["FREEZE_CYCLES"] + CONSTS["LOCK_WINDOW"] - 1

    # a slip fails the edge that reads its count two edges later
    assert relock.flag_cycle(flag_trace(slip_at=20), CONSTS) == 22 + CONSTS["LOCK_WINDOW"]
    assert relock.flag_cycle(flag_trace(slip_at=end - 2), CONSTS) == end + CONSTS["LOCK_WINDOW"]
    assert relock.flag_cycle(flag_trace(slip_at=end - 1), CONSTS) == end

    # one reversal short
    one = flag_trace()
    one["sign"] = (np.arange(80) >= 20).astype(int)
    assert relock.flag_cycle(one, CONSTS) is None
    assert relock.flag_cycle(one, dict(CONSTS, LOCK_REVERSALS=1)) == end

    # a sign without its valid bit is not a reversal
    unread = flag_trace()
    unread["valid"][:] = 0
    assert relock.flag_cycle(unread, CONSTS) is None

    # least to largest: 9 LSB fails at +-4, passes at +-5
    wide = flag_trace()
    wide["code_int"] = np.where(np.arange(80) % 8 == 0, 1009, 1000)
    assert relock.flag_cycle(wide, CONSTS) is None
    assert relock.flag_cycle(wide, dict(CONSTS, LOCK_SPAN_LSB=5)) == end

    # on either rail
    assert relock.flag_cycle(flag_trace(code=0), CONSTS) is None
    assert relock.flag_cycle(flag_trace(code=2047), CONSTS) is None


def test_reversals_are_judged_on_the_counts_last_edge():
    # Reversals only up to edge 12, then one sign: the first count of 32 passing edges ends
    # on edge 35 with its two reversals; moved so that they fall before a count error, the
    # count that follows has none, fails on its last edge and the flag waits for reversals.
    t = flag_trace(n=200)
    t["sign"][12:] = 1
    end = CONSTS["FREEZE_CYCLES"] + CONSTS["LOCK_WINDOW"] - 1
    assert relock.flag_cycle(t, CONSTS) == end
    t["slips"][13] = 1
    restart = 15
    assert relock.flag_cycle(t, CONSTS) is None
    t["sign"][restart + 2 * CONSTS["LOCK_WINDOW"] - 10:] = 0
    t["sign"][restart + 2 * CONSTS["LOCK_WINDOW"] - 5:] = 1
    assert relock.flag_cycle(t, CONSTS) == restart + 2 * CONSTS["LOCK_WINDOW"]


# ---------------------------------------------------------------- tracking's band step

def test_windows_are_judged_whole_from_their_first_edge():
    t = flag_trace(n=140)
    assert relock.window_results(t, CONSTS, 4, 4) == [True] * 4

    # a 9 LSB jump that edge 40 reads fails the second window (edges 36 to 67) alone
    t["code_int"][39:] = 1009
    assert relock.window_results(t, CONSTS, 4, 4) == [True, False, True, True]

    # a slip is read two edges later, by edge 72 of the third window
    assert relock.window_results(flag_trace(n=140, slip_at=70), CONSTS, 4, 4) == \
        [True, True, False, True]

    # one sign over the second window: no reversal in it
    one = flag_trace(n=140)
    one["sign"][35:68] = 1
    assert relock.window_results(one, CONSTS, 4, 4) == [True, False, True, True]

    # on a rail, and a window past the run's end
    assert relock.window_results(flag_trace(n=140, code=0), CONSTS, 4, 1) == [False]
    with pytest.raises(loop.ModelError, match="outside the run"):
        relock.window_results(t, CONSTS, 4, 5)


def test_a_band_step_is_carried_as_the_code_error_it_leaves(params):
    matched = relock.band_step_windows(params, CONSTS, CONSTS["BAND_CODE_LSB"], 1)
    edge, trace = matched["edge"], matched["trace"]
    assert all(matched["before"])
    assert trace["acc_eighths"][edge] == trace["acc_eighths"][edge - 1]
    assert trace["gear"][edge] == loop.G_TOP
    assert 1 <= relock.hold_needed(matched) <= 2

    # a band worth 400 LSB more leaves the code that much high after a step up and low
    # after a step down, and the gear's descent then fails more windows
    for move in (1, -1):
        off = relock.band_step_windows(params, CONSTS, CONSTS["BAND_CODE_LSB"] + 400, move)
        edge, trace = off["edge"], off["trace"]
        assert trace["acc_eighths"][edge] - trace["acc_eighths"][edge - 1] == move * 8 * 400
        assert relock.hold_needed(off) > relock.hold_needed(matched)
        assert all(off["after"][relock.hold_needed(off):])


def test_wake_timing_follows_the_start_sequence(monkeypatch):
    period = 1 / F_REF
    t = relock.wake_timing(F_REF)
    seq = relock.cosim.sequence_times(relock.T_START_NS)
    assert (t["cycles"] - 1) * period <= (seq["pen"] - seq["en"]) * 1e-9 < t["cycles"] * period
    assert t["release_s"] == pytest.approx(relock.release_time() - seq["en"] * 1e-9)

    # pen moved a cycle earlier and the release to ref's fall
    monkeypatch.setattr(relock.cosim, "sequence_times",
                        lambda start, period_ns=20.0: {"en": start, "pen": start + 2.5 * period_ns,
                                                       "div_rst_low": start + 1.5 * period_ns})
    monkeypatch.setattr(relock, "release_time", lambda: 150e-9)
    moved = relock.wake_timing(F_REF)
    assert moved["cycles"] == 3
    assert moved["pen_s"] == pytest.approx(-0.5 * period)
    assert moved["release_s"] == pytest.approx(150e-9 - relock.T_START_NS * 1e-9)


LOGIC_TEXT = """module m;
  localparam logic [2:0] FREEZE_CYCLES = 3'd4;
  localparam int LOCK_WINDOW = 32;
  localparam logic [2:0]  LOCK_SPAN_LSB   = 3'd4;
  localparam logic [1:0]  LOCK_REVERSALS  = 2'b10;
  localparam logic [10:0] TRACK_MARGIN_LSB = 11'h177;
  localparam int WAKE_MARGIN_LSB  = 64;
  localparam int BAND_CODE_LSB = 714;
  localparam logic [2:0] STEP_HOLD_WINDOWS = 3'd2;
endmodule
"""


def test_logic_constants_are_read_by_name(tmp_path):
    path = tmp_path / "logic.sv"
    path.write_text(LOGIC_TEXT)
    assert relock.logic_constants(path) == CONSTS


@pytest.mark.parametrize("name", relock.LOGIC_NAMES)
def test_a_logic_without_a_constant_fails(tmp_path, name):
    path = tmp_path / "logic.sv"
    kept = [ln for ln in LOGIC_TEXT.splitlines() if f" {name} " not in ln]
    path.write_text("\n".join(kept))
    with pytest.raises(loop.ModelError, match=name):
        relock.logic_constants(path)
    path.write_text(LOGIC_TEXT.replace("endmodule", f"  localparam int {name} = 3;\nendmodule"))
    with pytest.raises(loop.ModelError, match=f"2 localparam {name}"):
        relock.logic_constants(path)
    with pytest.raises(loop.ModelError, match="nothere.sv"):
        relock.logic_constants(tmp_path / "nothere.sv")


def test_model_logic_constants_are_the_rtls(tmp_path):
    """The constants the model reads from the logic's text are those Icarus elaborates."""
    from bench import cosim
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        pytest.fail("iverilog and vvp are needed to elaborate the logic")
    bench = tmp_path / "tb_constants.sv"
    bench.write_text("module tb_constants;\n  txpll_logic dut ();\n  initial begin\n"
                     + "".join(f'    $display("{n} %0d", dut.{n});\n' for n in relock.LOGIC_NAMES)
                     + "  end\nendmodule\n")
    srcs = [str(ROOT / "rtl" / f) for f in cosim.RTL_FILES] + [str(p) for p in cosim.kit_verilog()]
    out = tmp_path / "tb_constants.vvp"
    comp = subprocess.run([iverilog, "-g2012", *cosim.KIT_DEFINES, "-s", "tb_constants",
                           "-o", str(out), str(bench), *srcs],
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    elaborated = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" ")
        if name in relock.LOGIC_NAMES:
            elaborated[name] = int(value)
    assert elaborated == relock.logic_constants()


def lockdet_flag(tmp_path, trace, code0, consts, clears=()):
    """The edge on which the RTL's lock detector first ends a passing window, fed edge by
    edge from a model trace as the logic feeds it, with its clear on each band step's edge
    (where the logic takes no lock); -1 for none."""
    rev = relock.reversals(trace, consts["FREEZE_CYCLES"], clears)
    rows = []
    for n in range(len(rev)):
        slip = n >= 2 and trace["slips"][n - 2]
        code = int(trace["code_int"][n - 1]) if n else code0
        run = int(n >= consts["FREEZE_CYCLES"]) + 2 * int(n in clears)
        rows.append(f"{run:x} {int(rev[n]):x} {0 if slip else 1:x} {code:03x}")
    (tmp_path / "edges.txt").write_text("\n".join(rows) + "\n")
    last = len(rows) - 1
    bench = tmp_path / "tb_flag.sv"
    bench.write_text(f"""`timescale 1ns/1ps
module tb_flag;
  logic clk = 0, rst_n = 0, clear = 0, run = 0, rev = 0, locked = 0;
  logic [2:0] delta = 3'd1;
  logic [10:0] code_int = 11'd0;
  logic window_end, window_pass, lost;
  logic [3:0] f_run [0:{last}], f_rev [0:{last}], f_delta [0:{last}];
  logic [11:0] f_code [0:{last}];
  integer n, fd, flag = -1;
  txpll_lockdet #(.WINDOW({consts['LOCK_WINDOW']}), .SPAN_LSB({consts['LOCK_SPAN_LSB']}),
                  .REVERSALS({consts['LOCK_REVERSALS']})) dut (
    .clk(clk), .rst_n(rst_n), .clear(clear), .run(run), .locked(locked), .delta(delta),
    .delta_valid(1'b1),
    .rev(rev), .code_int(code_int), .window_end(window_end), .window_pass(window_pass),
    .lost(lost));
  initial begin
    fd = $fopen("{tmp_path / 'edges.txt'}", "r");
    for (n = 0; n <= {last}; n = n + 1)
      if ($fscanf(fd, "%h %h %h %h", f_run[n], f_rev[n], f_delta[n], f_code[n]) != 4) $finish;
    #5 rst_n = 1;
    clear = 1; #5 clk = 1; #5 clk = 0; clear = 0;
    for (n = 0; n <= {last}; n = n + 1) begin
      run = f_run[n][0]; clear = f_run[n][1]; rev = f_rev[n][0]; delta = f_delta[n][2:0];
      code_int = f_code[n][10:0];
      #4 if (flag < 0 && window_end && window_pass && !clear) flag = n;
      #1 clk = 1; #5 clk = 0;
    end
    $display("FLAG %0d", flag);
    $finish;
  end
endmodule
""")
    out = tmp_path / "tb_flag.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-s", "tb_flag", "-o", str(out), str(bench),
                           str(ROOT / "rtl" / "txpll_lockdet.sv")],
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=60)
    flags = [int(ln.split()[1]) for ln in run.stdout.splitlines() if ln.startswith("FLAG ")]
    assert len(flags) == 1, run.stdout + run.stderr
    return flags[0]


@pytest.mark.parametrize("drift, rail, seed", [(0.0, "low", 1), (250.0, "high", 1),
                                               (250.0, "low", 2), (100.0, "low", 3)])
def test_the_flag_is_the_lock_detectors(tmp_path, params, drift, rail, seed):
    """The model's relock traces, edge by edge, through the RTL's lock detector: its first
    passing window ends on the edge the model's flag names."""
    consts = relock.logic_constants()
    r = relock.relock(params, consts, TIMING, drift, rail, seed=seed, n_cycles=200)
    assert r["flag_cycle"] is not None
    assert lockdet_flag(tmp_path, r["trace"], r["code_start"], consts) == r["flag_cycle"]


def test_the_flag_after_a_band_step_is_the_lock_detectors(tmp_path, params):
    consts = relock.logic_constants()
    # a drift that leaves the code 25 LSB from the rail, so tracking steps the band
    drift = consts["TRACK_MARGIN_LSB"] - 25
    r = relock.relock(params, consts, TIMING, drift, "high", n_cycles=500)
    clears = [edge for edge, _ in r["band_steps"]]
    assert clears and r["flag_cycle"] is not None
    assert lockdet_flag(tmp_path, r["trace"], r["code_start"], consts, clears) == r["flag_cycle"]


def boundary_traces():
    """Traces whose pass turns on one edge at a count's ends: a code step, a reversal and a
    slip just inside or just outside the first count, and failures inside a count."""
    end = CONSTS["FREEZE_CYCLES"] + CONSTS["LOCK_WINDOW"] - 1
    out = {}
    for k in (end - 1, end):
        t = flag_trace(n=120)
        t["code_int"][k:] = 1100
        out[f"code step on edge {k}"] = t
    for k in (end - 2, end - 1):
        out[f"slip in cycle {k}"] = flag_trace(n=120, slip_at=k)
    for k in (end, end + 1):
        t = flag_trace(n=120)
        t["sign"] = (np.arange(120) >= CONSTS["FREEZE_CYCLES"] + 1).astype(int)
        t["sign"][k:] = 0
        out[f"second reversal on edge {k}"] = t
    t = flag_trace(n=120)
    t["sign"] = (np.arange(120) >= CONSTS["FREEZE_CYCLES"] + 1).astype(int)
    t["sign"][end + 1:] = 0
    t["sign"][end + 15:] = 1
    out["a reversal on the second window's first edge"] = t
    out["a slip inside the count"] = flag_trace(n=120, slip_at=20)
    t = flag_trace(n=120)
    t["code_int"][30:] = 1006
    t["code_int"][50:] = 1010
    out["the span passed inside the count"] = t
    t = flag_trace(n=200)
    t["sign"][12:] = 1
    t["slips"][13] = 1
    t["sign"][69:74] = 0
    out["a count without reversals"] = t
    return out


@pytest.mark.parametrize("name", list(boundary_traces()))
def test_the_flag_meets_the_lock_detector_at_a_windows_ends(tmp_path, name):
    consts = dict(relock.logic_constants())
    trace = boundary_traces()[name]
    flag = relock.flag_cycle(trace, consts)
    assert lockdet_flag(tmp_path, trace, 1000, consts) == (-1 if flag is None else flag)


@pytest.mark.parametrize("clear, flag", [(20, 52), (35, 67), (36, 35)])
def test_a_band_step_starts_the_windows_again(tmp_path, clear, flag):
    consts = relock.logic_constants()
    trace = flag_trace(n=120)
    assert relock.flag_cycle(trace, consts, [clear]) == flag
    assert lockdet_flag(tmp_path, trace, 1000, consts, [clear]) == flag


def logic_run(tmp_path, trace, band, code0, n_edges):
    """The whole logic in Icarus, preset to band and code0 through its register port and
    woken into tracking by a restart, with the model's fb edges at its fb pin and the
    model's resynchronised sign and valid on ref's fall before each edge. The model's edge
    0 is the logic's fourth edge after the one that takes the restart. Per model edge: the
    code's integer part (CODE), the lock pin, the band, the lock count and the state after
    it."""
    from bench import cosim
    period_ns = 20.0
    fb_ns = [t * 1e9 for t in trace["fb_edges"]]
    (tmp_path / "fb.txt").write_text("".join(f"{t:.3f}\n" for t in fb_ns))
    (tmp_path / "sign.txt").write_text("".join(
        f"{int(trace['sign'][n])} {int(trace['valid'][n])}\n" for n in range(n_edges)))
    bench = tmp_path / "tb_trace.sv"
    bench.write_text(f"""`timescale 1ns/1ps
module tb_trace;
  logic clk = 1'b0, rst_n = 1'b1, fb = 1'b0, sign = 1'b0, valid = 1'b0, cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic [15:0] cfg_rdata;
  logic en, pen, div_rst, r0, r1, lock, search_fail;
  logic [4:0] band;
  logic [10:0] code;
  real fb_at [0:{len(fb_ns) - 1}];
  integer s_at [0:{n_edges - 1}], v_at [0:{n_edges - 1}];
  integer fd, n, k, i_fb, i_sign, i_edge;
  real t0;
  txpll_logic dut (.*);
  always #{period_ns / 2} clk = ~clk;

  task automatic write_reg(input logic [1:0] addr, input logic [15:0] data);
    @(negedge clk);
    cfg_we = 1'b1; cfg_addr = addr; cfg_wdata = data;
    @(posedge clk); #1;
    cfg_we = 1'b0; cfg_wdata = 16'd0;
  endtask

  initial begin
    fd = $fopen("{tmp_path / 'fb.txt'}", "r");
    for (n = 0; n < {len(fb_ns)}; n++) k = $fscanf(fd, "%f", fb_at[n]);
    $fclose(fd);
    fd = $fopen("{tmp_path / 'sign.txt'}", "r");
    for (n = 0; n < {n_edges}; n++) k = $fscanf(fd, "%d %d", s_at[n], v_at[n]);
    $fclose(fd);
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    write_reg(2'd1, 16'd{band});
    write_reg(2'd2, 16'd{code0});
    write_reg(2'd0, 16'h000A);
    t0 = $realtime - 1 + 4 * {period_ns};
    fork
      for (i_fb = 0; i_fb < {len(fb_ns)}; i_fb++) begin
        #(t0 + fb_at[i_fb] - $realtime) fb = 1'b1;
        #0.5 fb = 1'b0;
      end
      for (i_sign = 0; i_sign < {n_edges}; i_sign++) begin
        #(t0 + (i_sign - 0.5) * {period_ns} + 0.3 - $realtime);
        sign = s_at[i_sign][0]; valid = v_at[i_sign][0];
      end
      for (i_edge = 0; i_edge < {n_edges}; i_edge++) begin
        #(t0 + i_edge * {period_ns} + 1 - $realtime);
        $display("EDGE %0d %0d %0d %0d %0d %0d", i_edge, dut.code_int, lock, band,
                 dut.u_lockdet.count, dut.state);
      end
    join
    $finish;
  end
endmodule
""")
    srcs = [str(ROOT / "rtl" / f) for f in cosim.RTL_FILES] + [str(p) for p in cosim.kit_verilog()]
    out = tmp_path / "tb_trace.vvp"
    comp = subprocess.run(["iverilog", "-g2012", *cosim.KIT_DEFINES, "-s", "tb_trace", "-o",
                           str(out), str(bench), *srcs], capture_output=True, text=True,
                          timeout=120)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=120)
    rows = [list(map(int, ln.split()[1:])) for ln in run.stdout.splitlines()
            if ln.startswith("EDGE ")]
    assert [r[0] for r in rows] == list(range(n_edges)), run.stdout + run.stderr
    return {key: np.array([r[i + 1] for r in rows])
            for i, key in enumerate(("code_int", "lock", "band", "count", "state"))}


@pytest.mark.parametrize("case", ["250 LSB", "band step"])
def test_the_logic_raises_lock_on_the_models_flag_cycle(tmp_path, params, case):
    """A noisy relock of the model, its fb edges, signs and valid bits fed to the whole
    logic: the logic's code follows the model's edge for edge, its band steps where the
    model's does, its lock count starts again at least once after counting, and its lock
    pin rises on the edge of the model's flag."""
    consts = relock.logic_constants()
    drift = 250.0 if case == "250 LSB" else consts["TRACK_MARGIN_LSB"] - 25
    r = relock.relock(params, consts, TIMING, drift, "high", n_cycles=300)
    k = r["flag_cycle"]
    assert k is not None and (case == "250 LSB") == (not r["band_steps"])
    rtl = logic_run(tmp_path, r["trace"], params["dac"]["band"], r["code_start"], k + 2)
    model = r["trace"]
    assert list(rtl["code_int"][:k + 1]) == [int(c) for c in model["code_int"][:k + 1]]
    steps = [n for n in range(1, k + 1) if rtl["band"][n] != rtl["band"][n - 1]]
    assert steps == [edge for edge, _ in r["band_steps"]]
    counted = [n for n in range(1, k) if rtl["count"][n] == 0 and rtl["count"][n - 1] > 0]
    assert counted, "the lock count never started again after counting"
    assert not np.any(rtl["state"][:k + 1] == 5), "LOST before the flag"
    assert not rtl["lock"][:k].any() and rtl["lock"][k] == 1


def test_the_benchs_figures(params):
    """The model bench's figures, each once, the row at the larger drift."""
    wake = {"low": [(20e-9, 100.0), (0.2e-6, 10.0), (2e-6, 1.0)],
            "high": [(20e-9, 120.0), (0.2e-6, 15.0), (2e-6, 2.0)]}
    lines = relock.bench_figures(params, -80.0, wake, CONSTS, TIMING)
    figures = {}
    for line in lines:
        if not line.startswith("note:"):
            name, _, value = line.partition(" = ")
            assert name not in figures
            figures[name] = float(value)
    assert set(figures) == {"relock_measured_us", "relock_plan_us", "relock_us",
                            "relock_noiseless_us", "relock_rail_lsb", "relock_phases_us",
                            "limit_cycle_rms_ps", "limit_cycle_span_lsb", "entry_gear", "alpha",
                            "f_c_mhz"}
    assert figures["relock_us"] == figures["relock_plan_us"] < 3
    assert figures["relock_phases_us"] >= figures["relock_us"]
    assert figures["entry_gear"] == loop.G_TOP
    assert 0 < figures["limit_cycle_rms_ps"] < 1.5
    assert figures["relock_rail_lsb"] > CONSTS["WAKE_MARGIN_LSB"]


def test_a_drift_past_the_rail_reads_the_run_length(params):
    """A measured drift beyond tracking's margin leaves no lock code in the band: no relock
    is run, and the row's figure reads the relock run's length, which fails the row."""
    wake = {"low": [(20e-9, 100.0), (2e-6, 1.0)], "high": [(20e-9, 120.0), (2e-6, 2.0)]}
    drift = CONSTS["TRACK_MARGIN_LSB"] + 1
    lines = relock.bench_figures(params, drift, wake, CONSTS, TIMING)
    figures = dict(ln.split(" = ") for ln in lines if not ln.startswith("note:"))
    run_us = (TIMING["cycles"] + relock.RELOCK_CYCLES) / params["f_ref"] * 1e6
    assert float(figures["relock_us"]) == pytest.approx(run_us, rel=1e-3)
    assert float(figures["relock_us"]) > 3
    assert float(figures["relock_measured_us"]) == float(figures["relock_us"])
    assert float(figures["relock_plan_us"]) < run_us
    assert {"alpha", "f_c_mhz", "entry_gear"} <= set(figures)
