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
    top = cosim.WRAPPER
    params = [f"-P{top}.DEPOSIT=1", f"-P{top}.PEN=1", f'-P{top}.DUMP_FILE="{dump}"',
              f"-Ptb_deposit.SIGN={sign}"]
    params += [f"-P{top}.{'HAVE_LAST' if k == 'have_last' else k.upper()}={v}"
               for k, v in STATE.items()]
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-s", "tb_deposit", "-o", str(vvp),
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

def square(t, period, delay, width=None, edge=20e-12):
    """0/VDD pulses rising at delay + k period, high for width (half a period by default)."""
    width = period / 2 if width is None else width
    d = (t - delay) % period
    v = np.where(d < width, VDD, 0.0)
    v = np.where(d < edge, VDD * d / edge, v)
    v = np.where((d >= width) & (d < width + edge), VDD * (1 - (d - width) / edge), v)
    return np.where(t < delay, 0.0, v)


def waves(skew=200e-12, up_w=300e-12, dn_w=100e-12, ring=N, code=700, en_dip=None, n=400001):
    t = np.linspace(0, 12 * T, n)
    t_ref1 = 2e-9
    w = {"scale": t, "v(ref)": square(t, T, t_ref1), "v(fb)": square(t, T, t_ref1 + skew)}
    w["v(xcore.ckdiv)"] = square(t, T / ring, t_ref1 - 0.3e-9 - 4 * T / ring)
    w["v(clk_out)"] = square(t, T / ring / 2, 0.0)
    w["v(xcore.up)"] = square(t, T, t_ref1, up_w)
    w["v(xcore.dn)"] = square(t, T, t_ref1 + skew, dn_w)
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


def test_analysis_of_a_run_in_lock_late():
    w, t1 = waves()
    r = tr.analyse(w, VDD, N, t1, states(5603, 1))
    assert r["ring_cycles"] == pytest.approx([N] * 10, abs=1e-3)
    assert r["phase_error_ps"] == pytest.approx([200] * 10, abs=2)
    assert r["up_ps"] == pytest.approx([300] * 10, abs=3)       # a factor of 2 fails
    assert r["dn_ps"] == pytest.approx([100] * 10, abs=3)
    assert r["code"] == pytest.approx([700] * 10)
    assert r["power_analog_mw"] == pytest.approx(3.6, rel=1e-3)
    assert r["locked_transistor"] == 1 and r["sign_ok"] == 1


def test_analysis_of_a_run_in_lock_early():
    w, t1 = waves(skew=-200e-12, up_w=100e-12, dn_w=300e-12)
    # dn starts 200 ps before ref here; it is still taken as the cycle's pulse
    r = tr.analyse(w, VDD, N, t1, states(5603, -1))
    assert r["phase_error_ps"] == pytest.approx([-200] * 10, abs=2)
    assert r["locked_transistor"] == 1


@pytest.mark.parametrize("case", ["swapped_pulses", "acc_wrong_way", "ring_n_plus_1", "en_edge"])
def test_analysis_fails_a_wrong_run(case):
    kw, acc_step = {}, 1
    if case == "swapped_pulses":
        kw = {"up_w": 100e-12, "dn_w": 300e-12}
    elif case == "acc_wrong_way":
        acc_step = -1
    elif case == "ring_n_plus_1":
        kw = {"ring": N + 1}
    elif case == "en_edge":
        kw = {"en_dip": 60e-9}
    w, t1 = waves(**kw)
    r = tr.analyse(w, VDD, N, t1, states(5603, acc_step))
    assert r["locked_transistor"] == 0


def test_analysis_refuses_a_short_run():
    w, t1 = waves()
    cut = w["scale"] < 150e-9
    short = {k: v[cut] for k, v in w.items()}
    with pytest.raises(BenchError):
        tr.analyse(short, VDD, N, t1, states(5603, 1))
    with pytest.raises(KeyError):
        tr.analyse({k: v for k, v in w.items() if k != "v(xcore.up)"}, VDD, N, t1)


def test_logic_block_dump_alone_keeps_the_register_writes(tmp_path):
    text = cosim.logic_block(tmp_path, ROOT, 9, 700, dump=tmp_path / "dump.txt",
                             include_cells=False)
    assert f"{cosim.WRAPPER}.vvp" in text and "lg_hold" not in text
    writes = (tmp_path / "txpll_logic_writes.txt").read_text().splitlines()
    assert len(writes) == 8                     # title, reset, three writes, release


def test_report_names_every_figure_once():
    w, t1 = waves()
    r = tr.analyse(w, VDD, N, t1, states(5603, 1))
    r.update({"ring_error_pct": 0.2, "ring_error_signed_pct": -0.2, "first_state": 3,
              "first_gear": 0, "code_vs_settle_lsb": 1, "minutes": 12.0})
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
