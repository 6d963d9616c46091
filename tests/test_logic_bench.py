# ---------------------------------------------------------------------------
# tests/test_logic_bench.py: the logic bench's plant, table and results
# ---------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
sys.path.insert(0, str(ROOT))

from bench import logic  # noqa: E402
from model.loop import integ_step, sdm_step  # noqa: E402
from plant import DIV_LEAD, Plant, PlantError, Ring, load_table  # noqa: E402
from tools import band_table  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "logic" / "band_table.json"
T = 20e-9


def entry(**kw):
    """A made-up corner: bands 540 to 602 MHz at code 0, each 12% wide."""
    bands = [[540e6 + 2e6 * b, 1.12 * (540e6 + 2e6 * b)] for b in range(32)]
    e = {"temp_c": 27.0, "bands_hz": bands,
         "code_exponent": 1.3, "alpha": 0.4, "pump_tau_s": 20e-9, "dac_delay_s": 1.2e-9,
         "flip_s": -15e-12, "drift_lsb_per_c": -3.0}
    e.update(kw)
    return e


def drive(plant, outs, cycles, start=0, pen=None):
    """The logic's outputs held over whole cycles from each rising edge, pen (when given)
    changed at the first falling edge."""
    for n in range(start, start + cycles):
        plant.logic(n * T, outs)
        plant.run_to(n * T + T / 2)
        if pen is not None:
            outs["pen"] = pen
        plant.logic(n * T + T / 2, outs)
        plant.run_to((n + 1) * T)


# ---------------------------------------------------------------- the ring

def test_ring_ends_and_lock_code():
    ring = Ring(entry())
    assert ring.rest(3, 0) == pytest.approx(546e6)
    assert ring.rest(3, 2047) == pytest.approx(1.12 * 546e6)
    mid = ring.rest(3, 1024)
    assert 546e6 < mid < 1.12 * 546e6
    assert ring.lock_code(3, mid) == pytest.approx(1024, abs=1e-6)
    assert ring.reach() == (540e6, pytest.approx(1.12 * 602e6))


def test_ring_drift_sign():
    # -3 LSB a C: 10 C warmer, the ring runs 30 LSB slower, so its lock code is 30 higher
    ring = Ring(entry())
    f = ring.rest(5, 1000)
    assert ring.rest(5, 1000, temp=37.0) < f
    assert ring.lock_code(5, f, temp=37.0) == pytest.approx(1030, abs=1e-6)
    with pytest.raises(PlantError):
        ring.rest(32, 0)


def test_dac_wake_error():
    ring = Ring(entry(dac_wake_lsb=[[20e-9, 100.0], [100e-9, 20.0], [2e-6, 1.0]]))
    assert ring.wake_lsb(0.0) == 100.0
    assert ring.wake_lsb(60e-9) == pytest.approx(60.0)
    assert ring.wake_lsb(1e-3) == 1.0
    assert Ring(entry()).wake_lsb(0.0) == 0.0


def test_table_file_reads():
    table = load_table(TABLE)
    assert "generated" in table and set(table["corners"]) == {"tt", "ss_hot", "ff_cold"}
    for e in table["corners"].values():
        ring = Ring(e)
        lo, hi = ring.reach()
        assert lo < 600e6 < hi


# ---------------------------------------------------------------- divider and detector

def locked_plant(code_offset=0.0, **kw):
    ring = Ring(entry(**kw))
    band = 5
    code = ring.lock_code(band, 12 * 50e6) + code_offset
    plant = Plant(ring, T)
    plant.start(0.0)
    return plant, band, code


def test_divider_first_edge_and_period():
    plant, band, code = locked_plant()
    outs = {"en": 1, "pen": 0, "div_rst": 1, "ratio": 2, "band": band, "code": code}
    drive(plant, outs, 3)
    assert plant.fb_edges == []
    outs["div_rst"] = 0
    drive(plant, outs, 20, start=3)
    f = plant.ring.rest(band, code)
    release = 3 * T + 0.95e-9
    assert plant.fb_edges[0] == pytest.approx(release + DIV_LEAD / f, abs=1e-13)
    gaps = [b - a for a, b in zip(plant.fb_edges, plant.fb_edges[1:])]
    assert gaps == pytest.approx([12 / f] * len(gaps), abs=1e-13)
    assert plant.decisions == []


def test_detector_sign_late_and_early():
    # fb 2 ns after the first ref rise that pen lets through, or 2 ns before it
    for lead_s, want in ((2e-9, 1), (-2e-9, 0)):
        plant, band, code = locked_plant()
        plant.first_fb_s = lead_s
        outs = {"en": 1, "pen": 0, "div_rst": 1, "ratio": 2, "band": band, "code": code}
        drive(plant, outs, 2)
        outs["div_rst"] = 0
        drive(plant, outs, 1, start=2, pen=1)
        drive(plant, outs, 3, start=3)
        assert plant.decisions, "no decision with pen high"
        assert plant.decisions[0][1] == want
        assert plant.sync == (want, 1)


def test_valid_cleared_while_pen_low():
    plant, band, code = locked_plant()
    outs = {"en": 1, "pen": 0, "div_rst": 0, "ratio": 2, "band": band, "code": code}
    drive(plant, outs, 3)
    outs["pen"] = 1
    drive(plant, outs, 4, start=3)
    assert plant.sync[1] == 1
    outs["pen"] = 0
    drive(plant, outs, 2, start=7)
    assert plant.sync[1] == 0
    n = len(plant.decisions)
    drive(plant, outs, 4, start=9)
    assert len(plant.decisions) == n


def test_first_edge_placed_late():
    plant, band, code = locked_plant()
    plant.first_fb_s = 9.5e-9
    outs = {"en": 1, "pen": 0, "div_rst": 1, "ratio": 2, "band": band, "code": code}
    drive(plant, outs, 2)
    outs["div_rst"] = 0
    drive(plant, outs, 1, start=2, pen=1)
    drive(plant, outs, 2, start=3)
    t_pen = plant.pen_rises[0]
    t_fb = next(t for t in plant.fb_edges if t > t_pen)
    assert (t_fb % T) == pytest.approx(9.5e-9, abs=1e-12)


def test_upset_adds_edges_in_one_cycle():
    plant, band, code = locked_plant()
    outs = {"en": 1, "pen": 0, "div_rst": 0, "ratio": 2, "band": band, "code": code}
    pins = []
    for n in range(9):
        if n == 6:
            plant.upset = 2
        plant.logic(n * T, outs)
        pins += plant.run_to(n * T + T / 2)
        plant.logic(n * T + T / 2, outs)
        pins += plant.run_to((n + 1) * T)
    edges = plant.fb_edges
    counts = [sum(n * T - T / 2 <= t < n * T + T / 2 for t in edges) for n in range(2, 9)]
    assert counts == [1, 1, 1, 1, 1, 3, 1]

    # every edge is a rise of the fb pin, so the RTL's counter sees each one
    level, rises = 0, []
    for t, pin, value in pins:
        if pin == "fb":
            if value and not level:
                rises.append(t)
            level = value
    assert rises == pytest.approx(edges)


def test_closed_loop_settles_at_the_flip():
    # the RTL's integral path, bit-exact in model.loop, closed around the plant
    plant, band, _ = locked_plant(flip_s=-15e-12)
    acc, gear, last, err, code = 700 * 8, 7, None, 0, 700
    outs = {"en": 1, "pen": 0, "div_rst": 1, "ratio": 2, "band": band, "code": code}
    sync = (0, 0)
    for n in range(400):
        outs["div_rst"] = 0 if n >= 2 else 1
        if n >= 8 and sync[1]:
            acc, gear, last = integ_step(acc, gear, last, True, sync[0])
        code, err = sdm_step(acc, err)
        outs["code"] = code
        plant.logic(n * T, outs)
        plant.run_to(n * T + T / 2)
        outs["pen"] = 1 if n >= 3 else 0
        plant.logic(n * T + T / 2, outs)
        plant.run_to((n + 1) * T)
        sync = plant.sync
    phase = [((t + T / 2) % T) - T / 2 for t in plant.fb_edges[-20:]]
    assert max(abs(p + 15e-12) for p in phase) < 5e-12
    assert gear == 0


# ---------------------------------------------------------------- band table

def tune_log(tmp_path, drop=None, garble=None):
    lines = []
    for p in (0, 1):
        for b in range(32):
            if (b, p) == drop:
                continue
            ghz = 2 * (500 + b) * (1.12 if p else 1.0) / 1000
            value = "nan?" if (b, p) == garble else f"{ghz:.6f}"
            lines.append(f"band {b} code_pass {p} ghz = {value}")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_band_table_reads_half_of_clk_out(tmp_path):
    bands = band_table.read_tune(tune_log(tmp_path))
    assert bands[0] == pytest.approx([500e6, 560e6])
    assert bands[31][0] == pytest.approx(531e6)


def test_band_table_wake(tmp_path):
    log = tmp_path / "dac.log"
    names = ["20ns", "50ns", "100ns", "200ns", "500ns", "1us", "2us"]
    log.write_text("\n".join(f"wake_lsb_{n} = {10 - i}" for i, n in enumerate(names)) + "\n")
    wake = band_table.read_wake(log)
    assert wake[0] == [20e-9, 10.0] and wake[-1] == [2e-6, 4.0]
    log.write_text("wake_lsb_20ns = 1\nwake_lsb_2us = x\n")
    with pytest.raises(band_table.TableError):
        band_table.read_wake(log)
    log.write_text("wake_lsb_20ns = 1\n")
    with pytest.raises(band_table.TableError):
        band_table.read_wake(log)


def test_band_table_missing_or_garbled(tmp_path):
    with pytest.raises(band_table.TableError):
        band_table.read_tune(tune_log(tmp_path, drop=(7, 1)))
    with pytest.raises(band_table.TableError):
        band_table.read_tune(tune_log(tmp_path, garble=(3, 0)))
    with pytest.raises(band_table.TableError):
        band_table.parse_drift(["tt=-31.2", "ss_hot=85.5"])


# ---------------------------------------------------------------- the bench's results

def test_results_read(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite tests="2" failures="1">'
                   '<testcase name="a"/><testcase name="b"><failure message="x"/></testcase>'
                   '</testsuite></testsuites>')
    assert logic.read_xml(xml) == {"a": True, "b": False}
    lines = tmp_path / "cases.jsonl"
    lines.write_text(json.dumps({"case": "a", "pass": True, "figure": "f"}) + "\n")
    assert logic.read_lines(lines)["a"]["figure"] == "f"
    assert logic.read_lines(tmp_path / "none.jsonl") == {}


def test_bench_without_results_fails(tmp_path, monkeypatch, capsys):
    def broken(work, *args):
        raise logic.BenchError("no results file")
    monkeypatch.setattr(logic, "run", broken)
    assert logic.main(["--dir", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_bench_counts_cases_without_result(tmp_path, monkeypatch, capsys):
    def partial(work, *args):
        return (["a", "b", "c"], {"a": True, "b": True},
                {"a": {"case": "a", "pass": True, "figure": "ok"},
                 "reset_unknown_count": {"case": "reset_unknown_count", "pass": True,
                                         "figure": "", "reset_unknown": 3}})
    monkeypatch.setattr(logic, "run", partial)
    assert logic.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 2" in out and "reset_unknown = 3" in out


# ---------------------------------------------------------------- the reset test, planted

def test_reset_test_counts_an_unreset_flop(tmp_path):
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch is not on PATH: the planted reset case cannot run")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run([patch, "-p1", "-d", str(tmp_path), "-i",
                              str(ROOT / "tests" / "faults" / "logic_lock_unreset.patch")],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), "--dir",
                          str(tmp_path / "work"), "--rtl", str(tmp_path / "rtl"),
                          "--case", "reset_unknown_tt"],
                         capture_output=True, text=True, timeout=600)
    counts = [int(line.split("=")[1]) for line in run.stdout.splitlines()
              if line.startswith("reset_unknown =")]
    assert counts and counts[0] > 0, run.stdout + run.stderr
    assert "failures = 1" in run.stdout
