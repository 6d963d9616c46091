# ---------------------------------------------------------------------------
# test_cpu_report.py: CPU minutes summed from run logs
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "cpu_report.py"


def write_log(top, rel, text, name="run.log"):
    path = top / rel / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def report(top, wall="600"):
    (top / "report.json").write_text("{}")
    return subprocess.run([sys.executable, str(TOOL), str(top / "report.json"), wall],
                          capture_output=True, text=True)


def test_sums_every_run(tmp_path):
    write_log(tmp_path, "spec/tune/tt", "fout = 1\ncpu_minutes = 12.5\n")
    write_log(tmp_path, "spec/tune/ss_hot", "cpu_minutes = 2.0\ncpu_minutes = 7.25\n")
    write_log(tmp_path, "spec/pd/tt_sample_1", "cpu_minutes = 0.25\n")
    write_log(tmp_path, "spec/loop/tt", "locked = 1\ncpu_minutes = 30\n", "command.log")
    res = report(tmp_path)
    assert res.returncode == 0, res.stderr
    assert "cpu_minutes_total = 50.0" in res.stdout
    assert "wall_minutes = 10.0" in res.stdout
    lines = [l for l in res.stdout.splitlines() if l.startswith("tune ")]
    assert lines and "19.8" in lines[0]


def test_run_without_figure_fails(tmp_path):
    write_log(tmp_path, "spec/tune/tt", "cpu_minutes = 1\n")
    write_log(tmp_path, "spec/dac/tt", "settle_ns = 3\n")
    res = report(tmp_path)
    assert res.returncode == 1
    assert "dac" in res.stderr


def test_command_bench_without_figure_fails(tmp_path):
    write_log(tmp_path, "spec/tune/tt", "cpu_minutes = 1\n")
    write_log(tmp_path, "spec/loop/tt", "bench failed: no fb\n", "command.log")
    res = report(tmp_path)
    assert res.returncode == 1
    assert "loop" in res.stderr


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "spec/dac/tt", "cpu_minutes = lots\n")
    assert report(tmp_path).returncode == 1


def test_no_run_fails(tmp_path):
    assert report(tmp_path).returncode == 1
