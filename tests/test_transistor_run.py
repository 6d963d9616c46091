# ---------------------------------------------------------------------------
# tests/test_transistor_run.py: the transistor run's wrapper, state and analysis
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import cosim  # noqa: E402
from bench import transistor as tr  # noqa: E402
from bench.run import BenchError  # noqa: E402

CASES = ROOT / "tests/cases/transistor"
VDD = 1.8
N = 12
BAND = 9
T = 20e-9
STATE = {"band": 9, "ratio": 2, "acc": 5603, "gear": 0, "err": 5, "code": 700, "last": 1,
         "have_last": 1}


# ---- state dump

def test_read_state_takes_the_last_edge():
    s = tr.read_state(CASES / "state_dump.txt")
    assert s["time_ns"] == pytest.approx(1920.6)
    assert (s["acc"], s["err"], s["code"], s["gear"], s["state"]) == (5603, 3, 701, 0, 3)
    assert len(tr.read_states(CASES / "state_dump.txt")) == 3


@pytest.mark.parametrize("edit", ["missing_field", "unknown", "header", "empty", "absent"])
def test_read_state_refuses_a_garbled_dump(tmp_path, edit):
    lines = (CASES / "state_dump.txt").read_text().splitlines()
    if edit == "missing_field":
        lines[2] = " ".join(lines[2].split()[:-1])
    elif edit == "unknown":
        lines[3] = lines[3].replace(" 5603 ", " x ")
    elif edit == "header":
        lines[0] = lines[0].replace("acc", "accu")
    elif edit == "empty":
        lines = lines[:1]
    path = tmp_path / "dump.txt"
    if edit != "absent":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        tr.read_state(path)


@pytest.mark.parametrize("change", [{"frz": 2}, {"state": 8}, {"gear": 10}, {"acc": 16377}])
def test_check_state_refuses_a_start_out_of_tracking(change):
    tr.check_state(dict(STATE, state=3, frz=0))
    with pytest.raises(BenchError):
        tr.check_state({**STATE, "state": 3, "frz": 0, **change})


# ---- the wrapper in Icarus

def run_wrapper(tmp_path, sign):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    dump = tmp_path / "dump.txt"
    srcs = [str(ROOT / "rtl" / f) for f in cosim.RTL_FILES] + [str(ROOT / cosim.WRAPPER_FILE),
                                                              str(CASES / "tb_deposit.sv")]
    srcs += [str(p) for p in cosim.kit_verilog()]
    top = cosim.WRAPPER
    params = [f"-P{top}.DEPOSIT=1", f"-P{top}.PEN=1", f'-P{top}.DUMP_FILE="{dump}"',
              f"-Ptb_deposit.SIGN={sign}"]
    params += [f"-P{top}.{'HAVE_LAST' if k == 'have_last' else k.upper()}={v}"
               for k, v in STATE.items()]
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", *cosim.KIT_DEFINES, "-s", top, "-s", "tb_deposit", "-o", str(vvp),
                    *params, *srcs], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    return out.stdout, tr.read_states(dump)


def test_wrapper_starts_in_track_with_the_deposited_outputs(tmp_path):
    out, states = run_wrapper(tmp_path, 1)
    assert "start en=1 pen=1 div_rst=0 band=9 code=700" in out
    assert all(s["state"] == 3 and s["frz"] == 0 and s["gear"] == 0 for s in states)
    assert all(s["en"] == 1 and s["pen"] == 1 and s["div_rst"] == 0 for s in states)


def test_wrapper_integrates_both_signs_from_the_deposit(tmp_path):
    _, late = run_wrapper(tmp_path, 1)
    assert [s["acc"] for s in late] == [5604, 5605, 5606, 5607, 5608, 5609]
    # the sigma-delta continues from err = 5: 5 + 4 = 9 carries on the first edge
    assert (late[0]["err"], late[0]["code"]) == (1, 701)
    (tmp_path / "early").mkdir()
    _, early = run_wrapper(tmp_path / "early", 0)
    assert [s["acc"] for s in early][:3] == [5602, 5601, 5600]


def test_logic_block_holds_the_deposited_levels(tmp_path):
    text = cosim.logic_block(tmp_path, ROOT, 9, 700, deposit=STATE, pen=1, include_cells=False)
    hold = (tmp_path / "txpll_logic_hold.txt").read_text().splitlines()
    first = dict(zip(cosim.OUT_NETS, (b[0] for b in hold[1].split()[1:])))
    assert first["en"] == "1" and first["pen"] == "1" and first["div_rst"] == "0"
    assert int("".join(first[f"code{i}"] for i in range(10, -1, -1)), 2) == 700
    assert int("".join(first[f"band{i}"] for i in range(4, -1, -1)), 2) == 9
    assert set(hold[2].split()[1:]) == {"0s"}
    assert "Alg_or_en [lg_en lgh_en] lgo_en lg_or" in text
    assert "txpll_logic_writes.txt" in text
    assert (tmp_path / "txpll_logic_writes.txt").read_text().count("\n") == 2


# ---- raw file and snapshot

def write_raw(path, names, rows, flags="real"):
    head = ["Title: t", "Date: d", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_snapshot_interpolates_every_node(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(a)", "xcore.b", "xlg.a_27_47#"],
              [[0.0, 0.0, 1.8, 1.0], [1e-9, 1.0, 0.8, 1.0]])
    names, values = tr.read_raw(raw)
    snap = tr.snapshot(names, values, 0.25e-9)
    assert snap == pytest.approx({"a": 0.25, "xcore.b": 1.55})
    with pytest.raises(BenchError):
        tr.snapshot(names, values, 2e-9)


def test_read_raw_refuses_a_short_or_complex_file(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(BenchError):
        tr.read_raw(raw)
    write_raw(raw, ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]], flags="complex")
    with pytest.raises(BenchError):
        tr.read_raw(raw)


# ---- the counted run's analysis

def pulses(t, starts, width, edge=20e-12):
    """0/VDD pulses rising at each time in starts (from the low level) and high for width."""
    v = np.zeros_like(t)
    for t0 in starts:
        rise = np.clip((t - t0) / edge, 0, 1)
        fall = np.clip((t - t0 - width) / edge, 0, 1)
        v = np.maximum(v, VDD * (rise - fall))
    return v


def waves(skews, ring=N, code=700, en_dip=None, reset=100e-12, n=400001):
    """A counted run's waves: ref edges every T from 2 ns, fb skews[k] after ref edge k, the
    divider's clock ring times a cycle between fb edges, the PFD's up and dn as a
    tri-state PFD with a reset pulse gives them."""
    t = np.linspace(0, 12 * T, n)
    t_ref1 = 2e-9
    skews = np.asarray(skews, dtype=float)
    t_ref = t_ref1 + T * np.arange(skews.size)
    t_fb = t_ref + skews
    w = {"scale": t, "v(ref)": pulses(t, t_ref, T / 2), "v(fb)": pulses(t, t_fb, T / 2)}
    t_fb_all = np.concatenate([[t_fb[0] - T], t_fb])
    ck = np.concatenate([np.linspace(a, b, ring, endpoint=False)
                         for a, b in zip(t_fb_all[:-1], t_fb_all[1:])] + [[t_fb[-1]]])
    w["v(xcore.ckdiv)"] = pulses(t, ck - 0.3e-9, T / ring / 2)
    w["v(clk_out)"] = pulses(t, np.arange(0, 12 * T, T / ring / 2), T / ring / 4)
    up_w = np.where(skews >= 0, skews + reset, reset)
    dn_w = np.where(skews >= 0, reset, -skews + reset)
    w["v(xcore.up)"] = np.maximum.reduce([pulses(t, [a], b) for a, b in zip(t_ref, up_w)])
    w["v(xcore.dn)"] = np.maximum.reduce([pulses(t, [a], b) for a, b in zip(t_fb, dn_w)])
    w["v(en)"] = np.full_like(t, VDD)
    if en_dip is not None:
        w["v(en)"] = np.where((t > en_dip) & (t < en_dip + 1e-9), 0.0, VDD)
    w["v(div_rst)"] = np.zeros_like(t)
    for k in ("v(pen)", "v(sign)", "v(valid)"):
        w[k] = np.full_like(t, VDD)
    w["v(xcore.xpump.vp)"] = np.full_like(t, 0.6)
    w["i(vdd)"] = np.full_like(t, -2e-3)
    for k in range(11):
        w[f"v(code{k})"] = np.where((code >> k) & 1, VDD, 0.0) + 0 * t
    return w, t_ref1


def states(acc_start, step):
    return [{"time_ns": 2.6 + 20 * k, "acc": acc_start + step * (k + 1)} for k in range(11)]


PULL_IN = np.array([200, 150, 110, 80, 60, 45, 35, 30, 25, 20, 20, 20]) * 1e-12
PLATEAU = np.array([197, 247, 267, 269, 261, 250, 240, 235, 231, 229, 229, 229]) * 1e-12


def test_analysis_of_a_run_in_lock_late():
    w, t1 = waves(PULL_IN)
    r = tr.analyse(w, VDD, N, t1, states(5603, 1))
    # fb's period changes with the skew, so a ref-to-ref cycle holds N ring cycles only nearly
    assert r["ring_cycles"] == pytest.approx([N] * 10, abs=0.05)
    assert r["phase_error_ps"] == pytest.approx(PULL_IN[:10] * 1e12, abs=2)
    assert r["up_ps"] == pytest.approx(PULL_IN[:10] * 1e12 + 100, abs=3)
    assert r["dn_ps"] == pytest.approx([100] * 10, abs=3)
    assert r["code"] == pytest.approx([700] * 10)
    assert r["power_analog_mw"] == pytest.approx(3.6, rel=1e-3)
    assert r["locked_transistor"] == 1 and r["sign_ok"] == 1 and r["phase_ok"] == 1


def test_analysis_of_a_run_in_lock_early():
    w, t1 = waves(-PULL_IN)
    # dn starts 200 ps before ref here; it is still taken as the cycle's pulse
    r = tr.analyse(w, VDD, N, t1, states(5603, -1))
    assert r["phase_error_ps"] == pytest.approx(-PULL_IN[:10] * 1e12, abs=2)
    assert r["locked_transistor"] == 1


def test_a_run_that_stays_200_ps_late_is_not_locked():
    """The ss_hot run of the design review's E1: cycle count, sign and the quiet en and
    div_rst all hold, and the phase error never comes within 100 ps."""
    w, t1 = waves(PLATEAU)
    r = tr.analyse(w, VDD, N, t1, states(5603, 1))
    assert r["count_ok"] == 1 and r["sign_ok"] == 1 and r["en_edges"] == 0
    assert r["phase_ok"] == 0 and r["locked_transistor"] == 0


OVERSHOOT = np.array([199, 133, 65, 14, -19, -26, -36, -47, -41, -40, -40, -40]) * 1e-12


def overshoot_states(wrong_edge=None):
    """The logic's dump for OVERSHOOT: each edge integrates the decision of the cycle
    before it (late: up one eighth, early: down)."""
    acc, out = 6250, [{"time_ns": 2.6, "acc": 6250}]
    for k in range(1, 11):
        step = 1 if OVERSHOOT[k - 1] > 0 else -1
        acc += -step if k == wrong_edge else step
        out.append({"time_ns": 2.6 + 20 * k, "acc": acc})
    return out


def test_a_run_that_settles_past_the_flip_point_is_locked():
    """The tt run after the deposit's correction: fb 200 ps late, then settled about 40 ps
    early, so the accumulator's net move is against the mean error while every cycle's
    correction had the right sign."""
    w, t1 = waves(OVERSHOOT, reset=120e-12)
    r = tr.analyse(w, VDD, N, t1, overshoot_states())
    assert r["acc_move_eighths"] < 0 < np.mean(r["phase_error_ps"])
    assert r["acc_checked"] == 3 and r["sign_ok"] == 1 and r["locked_transistor"] == 1


def test_a_judged_cycle_moving_the_wrong_way_is_not_locked():
    w, t1 = waves(OVERSHOOT, reset=120e-12)
    r = tr.analyse(w, VDD, N, t1, overshoot_states(wrong_edge=2))
    assert r["sign_ok"] == 0 and r["locked_transistor"] == 0


@pytest.mark.parametrize("case", ["swapped_pulses", "acc_wrong_way", "ring_n_plus_1", "en_edge"])
def test_analysis_fails_a_wrong_run(case):
    acc_step = 1
    w, t1 = waves(PULL_IN, **({"ring": N + 1} if case == "ring_n_plus_1" else {})
                  | ({"en_dip": 60e-9} if case == "en_edge" else {}))
    if case == "swapped_pulses":
        w["v(xcore.up)"], w["v(xcore.dn)"] = w["v(xcore.dn)"], w["v(xcore.up)"]
    elif case == "acc_wrong_way":
        acc_step = -1
    r = tr.analyse(w, VDD, N, t1, states(5603, acc_step))
    assert r["locked_transistor"] == 0


def test_analysis_refuses_a_short_run():
    w, t1 = waves(PULL_IN)
    cut = w["scale"] < 150e-9
    short = {k: v[cut] for k, v in w.items()}
    with pytest.raises(BenchError):
        tr.analyse(short, VDD, N, t1, states(5603, 1))
    with pytest.raises(KeyError):
        tr.analyse({k: v for k, v in w.items() if k != "v(xcore.up)"}, VDD, N, t1)


# ---- a core ring 0.2% off the fitted oscillator, through the model

def model_run(params, f_fit, gain, code, ring_off):
    """Waves and logic states of a counted run whose deck rings ring_off (a fraction) from
    the fitted oscillator at code, deposited at code with the pre-run's correction when
    gain is given: the loop model's own trace, fb 200 ps late at the start."""
    from model import loop
    core = loop.anchored(params, BAND, code, (1 + ring_off) * f_fit)
    shift = 0
    if gain is not None:
        shift = int(round(tr.correction_lsb((1 + ring_off) * f_fit, f_fit, gain)))
    acc = 8 * (code + shift) + 3
    trace = loop.simulate(core, {"band": BAND, "code": code + shift, "acc_eighths": acc,
                                 "gear": 0, "last": 1, "phase_s": 200e-12, "sign": 1,
                                 "valid": True}, 12)
    w, t1 = waves(trace["phase_s"])
    dump = [{"time_ns": (t1 + 0.6e-9 + k * T) * 1e9, "acc": a}
            for k, a in enumerate(trace["acc_eighths"])]
    dump.insert(0, {"time_ns": (t1 - T + 0.6e-9) * 1e9, "acc": acc})
    return tr.analyse(w, VDD, N, t1, dump), shift


def test_a_ring_off_by_0p2_percent_locks_only_when_corrected():
    from test_model import measurements
    from model import loop
    from model.fit import fit, lock_code
    params = fit(measurements())
    params["dac"]["i_code0_a"] += (lock_code(params) - 1200) * params["dac"]["lsb_a"]
    i_rest = loop.dac_current(params, BAND, 1200) + params["pump"]["i_standing"]
    f_fit = loop.ring_frequency(params, i_rest, params["temp"], BAND)
    gain = (loop.ring_frequency(params, i_rest + params["dac"]["lsb_a"], params["temp"], BAND)
            - f_fit)

    off, shift = model_run(params, f_fit, None, 1200, 0.002)
    assert shift == 0
    assert off["count_ok"] == 1 and off["phase_ok"] == 0 and off["locked_transistor"] == 0

    fixed, shift = model_run(params, f_fit, gain, 1200, 0.002)
    assert shift == round(-0.002 * f_fit / gain) and shift < -30
    assert fixed["phase_ok"] == 1 and fixed["locked_transistor"] == 1
    assert fixed["phase_error_ps"][0] == pytest.approx(200, abs=2)


# ---- the correction

def test_correction_moves_acc_and_code_alike():
    assert tr.correction_lsb(600.3e6, 600e6, 30e3) == pytest.approx(-10)
    state, shift = tr.corrected(STATE, -9.6)
    assert shift == -10
    assert (state["acc"], state["code"], state["err"]) == (5603 - 80, 690, 5)
    with pytest.raises(BenchError):
        tr.corrected(STATE, -800)
    for gain in (0.0, -1.0, float("nan")):
        with pytest.raises(BenchError):
            tr.correction_lsb(600.3e6, 600e6, gain)


def test_fitted_ring_reads_the_fit_at_the_codes_tail_current():
    fit = {"i0": 100e-6, "a0": 1e6, "a1": 4e12, "a2": 0.0}
    ring = {"fit": fit, "temps": (27.0, 37.0), "ring": [
        {"band": 9, "code": 512, "itail": 98e-6, "temp": 27.0, "form": "held"},
        {"band": 9, "code": 1536, "itail": 104e-6, "temp": 27.0, "form": "held"},
        {"band": 9, "code": 1024, "itail": 200e-6, "temp": 37.0, "form": "held"},
        {"band": 9, "code": 1024, "itail": 250e-6, "temp": 27.0, "form": "stepped"},
        {"band": 8, "code": 1024, "itail": 300e-6, "temp": 27.0, "form": "held"}]}
    f = tr.fitted_ring(ring, 9, 600e6)
    assert f(1024) == pytest.approx(600e6 + 1e6 + 4e12 * 1e-6)
    with pytest.raises(BenchError):
        tr.fitted_ring(ring, 8, 600e6)


def test_logic_block_dump_alone_keeps_the_register_writes(tmp_path):
    text = cosim.logic_block(tmp_path, ROOT, 9, 700, dump=tmp_path / "dump.txt",
                             include_cells=False)
    assert f"{cosim.WRAPPER}.vvp" in text and "lg_hold" not in text
    writes = (tmp_path / "txpll_logic_writes.txt").read_text().splitlines()
    assert len(writes) == 8                     # title, reset, three writes, release


def test_report_names_every_figure_once():
    w, t1 = waves(PULL_IN)
    r = tr.analyse(w, VDD, N, t1, states(5603, 1))
    r.update({"ring_error_pct": 0.2, "ring_error_signed_pct": -0.2, "first_state": 3,
              "first_gear": 0, "code_vs_deposit_lsb": 1, "minutes": 12.0,
              "correction_lsb": 42, "correction_exact_lsb": 42.1, "f_ring_pre_hz": 598.8e6,
              "f_ring_fit_hz": 600e6})
    lines = tr.report(r)
    names = [ln.split(" = ")[0] for ln in lines]
    assert len(names) == len(set(names))
    assert "ring_error_pct = 0.2" in lines and "transistor_ring_error_signed_pct = -0.2" in lines
    assert "transistor_phase_error_ps_0 = 200" in [ln[:len("transistor_phase_error_ps_0 = 200")]
                                                   for ln in lines]
    assert all(n in ("locked_transistor", "power_analog_mw", "ring_error_pct", "minutes")
               or n.startswith("transistor_") for n in names)


def test_read_state_before_a_time():
    assert tr.read_state(CASES / "state_dump.txt", before_ns=1920.0)["acc"] == 5602
    assert tr.read_state(CASES / "state_dump.txt", before_ns=1900.7)["acc"] == 5602
    assert tr.read_state(CASES / "state_dump.txt", before_ns=1900.5)["acc"] == 5603
    with pytest.raises(BenchError):
        tr.read_state(CASES / "state_dump.txt", before_ns=1800.0)
