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
CORNERS = band_table.CORNERS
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
    assert table["circuits_sha256"] == band_table.fingerprint(), \
        "the band table was made from other circuits: " + band_table.REGENERATE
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
    for items in (["tt"], ["tt="], ["tc=run"], ["tt=a", "tt=b"]):
        with pytest.raises(band_table.TableError):
            band_table.parse_folders("tune", items)


# ---------------------------------------------------------------- the table's circuits

NETLIST = """* ----
* cell.spice: a cell
* ----
* pair
.subckt cell vdd vss a
+ b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ gm/ID 12
XM2  b a  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

.ends cell
"""


def spice_dir(tmp_path, text=NETLIST):
    folder = tmp_path / "spice"
    folder.mkdir(exist_ok=True)
    (folder / "cell.spice").write_text(text)
    return folder


def test_fingerprint_ignores_comments_only(tmp_path):
    base = band_table.fingerprint(spice_dir(tmp_path))
    edits = [NETLIST.replace("* pair", "* the input pair"),
             NETLIST.replace("$ gm/ID 12", "$ gm/ID 14, L 0.15"),
             NETLIST.replace("XM2  b a  vss", "XM2 b a vss"),
             NETLIST.replace("a\n+ b", "a b"),
             NETLIST + "\n* a trailing note\n"]
    for text in edits:
        assert band_table.fingerprint(spice_dir(tmp_path, text)) == base, text
    for text in (NETLIST.replace("w=1 l=0.15 $", "w=2 l=0.15 $"),
                 NETLIST.replace("XM2  b a ", "XM2  a b ")):
        assert band_table.fingerprint(spice_dir(tmp_path, text)) != base, text
    (tmp_path / "spice" / "other.spice").write_text(".subckt other a\nR1 a 0 1k\n.ends\n")
    assert band_table.fingerprint(tmp_path / "spice") != base
    with pytest.raises(band_table.TableError):
        band_table.fingerprint(tmp_path / "none")


def written_table(**corner):
    """A table as the generator writes it, on the present circuits."""
    e = entry(preset_band=15, fit_gain_hz_per_lsb=3e4, table_gain_hz_per_lsb=3e4,
              dac_wake_lsb=[[t, 1.0] for t in (2e-8, 5e-8, 1e-7, 2e-7, 5e-7, 1e-6, 2e-6)])
    e.update(corner)
    runs = {"tune": "tune/C", "fit": "model: model/C", "dac": "dac/C"}
    return {"generated": "by tools/band_table.py", "command": "tools/band_table.py --spec S",
            "circuits_sha256": band_table.fingerprint(), "runs": {c: dict(runs) for c in CORNERS},
            "f_ref_hz": 50e6, "code_max": 2047, "ring_hz": "f", "corners": {
                c: json.loads(json.dumps(e)) for c in CORNERS}}


def write(tmp_path, table, name="band_table.json"):
    path = tmp_path / name
    path.write_text(json.dumps(table))
    return path


def test_table_of_the_present_circuits_is_taken(tmp_path):
    table = band_table.load_present(write(tmp_path, written_table()))
    assert set(table["corners"]) == set(CORNERS)


def test_table_of_other_circuits_is_refused(tmp_path):
    table = written_table()
    table["circuits_sha256"] = "0" * 64
    path = write(tmp_path, table)
    with pytest.raises(band_table.TableError) as err:
        band_table.load_present(path)
    text = str(err.value)
    assert str(path) in text and "0" * 64 in text and band_table.fingerprint() in text
    assert "tools/band_table.py --spec" in text and "signoff sim" in text
    # the plant's reader checks the format alone
    assert load_table(path)["circuits_sha256"] == "0" * 64


def test_table_with_a_missing_key_or_corner_is_refused(tmp_path):
    cases = []
    for key in band_table.TOP_KEYS:
        table = written_table()
        del table[key]
        cases.append(table)
    for key in band_table.ENTRY_KEYS:
        table = written_table()
        del table["corners"]["ss_hot"][key]
        cases.append(table)
    table = written_table()
    del table["corners"]["ff_cold"]
    cases.append(table)
    table = written_table()
    del table["runs"]["tt"]["dac"]
    cases.append(table)
    cases.append(written_table(bands_hz=entry()["bands_hz"][:31]))
    cases.append(written_table(alpha="0.25"))
    cases.append(written_table(dac_wake_lsb=[[2e-8, 1.0]]))
    for n, table in enumerate(cases):
        path = write(tmp_path, table, f"table_{n}.json")
        with pytest.raises(band_table.TableError):
            band_table.load_present(path)
        with pytest.raises(PlantError):
            load_table(path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corners": ')
    with pytest.raises(band_table.TableError):
        band_table.load_present(garbled)
    with pytest.raises(band_table.TableError):
        band_table.load_present(tmp_path / "none.json")


def test_bench_refuses_a_table_of_other_circuits(tmp_path, monkeypatch, capsys):
    table = written_table()
    table["circuits_sha256"] = "f" * 64
    monkeypatch.setattr(band_table, "TABLE", write(tmp_path, table))
    ran = []
    monkeypatch.setattr(logic, "run", lambda *args: ran.append(args))
    assert logic.main(["--dir", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert ran == [] and "failures =" not in captured.out
    assert "f" * 64 in captured.err and band_table.fingerprint() in captured.err
    assert "tools/band_table.py" in captured.err


def test_bench_refuses_a_table_without_a_corner(tmp_path, monkeypatch, capsys):
    table = written_table()
    del table["corners"]["tt"]
    monkeypatch.setattr(band_table, "TABLE", write(tmp_path, table))
    ran = []
    monkeypatch.setattr(logic, "run", lambda *args: ran.append(args))
    assert logic.main(["--dir", str(tmp_path / "work")]) == 1
    assert ran == [] and "corners" in capsys.readouterr().err


# ---------------------------------------------------------------- the generator's inputs

def cells_text(names):
    """The present spice/ subcircuits as a signoff run folder's cells.spice holds them."""
    tree = band_table.tree_subcircuits()
    return "* the cells\n" + "\n".join("\n".join(tree[n]) for n in names) + "\n"


def run_folder(root, bench, corner, cells=("txpll_dac_drive", "txpll_dac"), text=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells_text(cells) if text is None else text)
    return folder


def test_run_on_the_present_circuits_is_taken(tmp_path):
    tree = band_table.tree_subcircuits()
    folder = run_folder(tmp_path, "tune", "tt")
    (folder / "run.sp").write_text(f"title\n.include {ROOT}/spice/txpll_ring.spice\n"
                                   ".include cells.spice\n.end\n")
    band_table.check_run(folder, tree)


def test_run_on_other_circuits_is_refused(tmp_path):
    tree = band_table.tree_subcircuits()
    text = cells_text(["txpll_dac_drive", "txpll_dac"])
    changed = text.replace("w=1.26 l=0.15", "w=1.5 l=0.15", 1)
    assert changed != text
    folder = run_folder(tmp_path, "dac", "tt", text=changed)
    with pytest.raises(band_table.TableError) as err:
        band_table.check_run(folder, tree)
    assert "txpll_dac_drive" in str(err.value)

    # an included level that differs, or that is gone, is refused too
    folder = run_folder(tmp_path, "model", "tt")
    level = tmp_path / "old" / "spice" / "txpll_osc.spice"
    level.parent.mkdir(parents=True)
    level.write_text((ROOT / "spice" / "txpll_osc.spice").read_text().replace(" 3f", " 4f", 1))
    (folder / "model_dac.sp").write_text(f"title\n.include {level}\n.end\n")
    with pytest.raises(band_table.TableError):
        band_table.check_run(folder, tree)
    level.unlink()
    with pytest.raises(band_table.TableError):
        band_table.check_run(folder, tree)

    # a folder whose circuits cannot be read is refused
    empty = tmp_path / "spec" / "tune" / "ss_hot"
    empty.mkdir(parents=True)
    with pytest.raises(band_table.TableError):
        band_table.check_run(empty, tree)
    foreign = run_folder(tmp_path, "tune", "ff_cold", text=".subckt x a\nR1 a 0 1k\n.ends\n")
    with pytest.raises(band_table.TableError):
        band_table.check_run(foreign, tree)


def generator(tmp_path, monkeypatch):
    """Run folders of every bench at every corner, and corner_entry recording its inputs."""
    for root in ("whole", "single"):
        for bench in ("tune", "model", "loop", "dac"):
            for c in CORNERS:
                run_folder(tmp_path / root, bench, c)
    seen = {}

    def fake_entry(tune_dir, fit_dir, dac_dir):
        seen[tune_dir.name] = (tune_dir, fit_dir, dac_dir)
        return written_table()["corners"]["tt"]
    monkeypatch.setattr(band_table, "corner_entry", fake_entry)
    return seen


def test_generator_takes_single_bench_runs(tmp_path, monkeypatch):
    seen = generator(tmp_path, monkeypatch)
    single = tmp_path / "single"
    out = tmp_path / "table.json"
    argv = ["--spec", str(tmp_path / "whole" / "spec"),
            "--tune", f"tt={single}", f"ss_hot={single / 'spec' / 'tune' / 'ss_hot'}",
            "--loop", f"tt={single}", "--model", f"ff_cold={single}",
            "--dac", f"ff_cold={single}", "--run", "runs of one bench", "--out", str(out)]
    assert band_table.main(argv) == 0
    whole = tmp_path / "whole" / "spec"
    assert seen["tt"] == (single / "spec" / "tune" / "tt", single / "spec" / "loop" / "tt",
                          whole / "dac" / "tt")
    assert seen["ss_hot"] == (single / "spec" / "tune" / "ss_hot", whole / "model" / "ss_hot",
                              whole / "dac" / "ss_hot")
    assert seen["ff_cold"] == (whole / "tune" / "ff_cold", single / "spec" / "model" / "ff_cold",
                               single / "spec" / "dac" / "ff_cold")
    table = band_table.load_present(out)
    assert table["runs"]["tt"]["fit"].startswith("loop: ")
    assert table["runs"]["ss_hot"]["fit"].startswith("model: ")
    assert "'runs of one bench'" in table["command"]


def test_generator_refuses_unclear_inputs(tmp_path, monkeypatch, capsys):
    generator(tmp_path, monkeypatch)
    single = tmp_path / "single"
    out = tmp_path / "table.json"
    cases = [
        # no --spec, and ss_hot and ff_cold have no runs
        ["--tune", f"tt={single}", "--model", f"tt={single}", "--dac", f"tt={single}"],
        # two fits at one corner
        ["--spec", str(single / "spec"), "--model", f"tt={single}", "--loop", f"tt={single}"],
        # a run at another corner, or of another bench
        ["--spec", str(single / "spec"), "--tune", f"tt={single / 'spec' / 'tune' / 'ss_hot'}"],
        ["--spec", str(single / "spec"), "--dac", f"tt={single / 'spec' / 'tune' / 'tt'}"],
        ["--spec", str(tmp_path / "none")],
    ]
    for argv in cases:
        assert band_table.main(argv + ["--run", "r", "--out", str(out)]) == 1, argv
        assert "band_table:" in capsys.readouterr().err
    assert not out.exists()

    # a run on other circuits
    (single / "spec" / "dac" / "ss_hot" / "cells.spice").write_text(
        cells_text(["txpll_dac_drive", "txpll_dac"]).replace("w=1.26", "w=1.5", 1))
    assert band_table.main(["--spec", str(single / "spec"), "--run", "r",
                            "--out", str(out)]) == 1
    assert "dac/ss_hot" in capsys.readouterr().err and not out.exists()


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


def present_table(monkeypatch, tmp_path):
    monkeypatch.setattr(band_table, "TABLE", write(tmp_path, written_table()))


def test_bench_without_results_fails(tmp_path, monkeypatch, capsys):
    def broken(work, *args):
        raise logic.BenchError("no results file")
    present_table(monkeypatch, tmp_path)
    monkeypatch.setattr(logic, "run", broken)
    assert logic.main(["--dir", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_bench_counts_cases_without_result(tmp_path, monkeypatch, capsys):
    def partial(work, *args):
        return (["a", "b", "c"], {"a": True, "b": True},
                {"a": {"case": "a", "pass": True, "figure": "ok"},
                 "reset_unknown_count": {"case": "reset_unknown_count", "pass": True,
                                         "figure": "", "reset_unknown": 3}})
    present_table(monkeypatch, tmp_path)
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
