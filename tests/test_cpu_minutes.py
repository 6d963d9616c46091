# ---------------------------------------------------------------------------
# test_cpu_minutes.py: a deck's CPU minutes from /proc
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "cpu_minutes.py"

DECK = """cpu minutes of a deck
v1 a 0 sin(0 1 1meg)
r1 a 0 1k
.control
tran 1n 400u
shell {python} {tool}
.endc
.end
"""


def test_under_ngspice(tmp_path):
    deck = tmp_path / "cpu.sp"
    deck.write_text(DECK.format(python=sys.executable, tool=TOOL))
    t0 = time.time()
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300).stdout
    wall_min = (time.time() - t0) / 60
    found = re.findall(r"^cpu_minutes = (\S+)$", out, re.M)
    assert len(found) == 1
    # a 400 us transient at 1 ns steps costs some CPU, never more than the wall time
    assert 0 < float(found[0]) <= wall_min * 1.05


def test_no_ngspice_fails():
    res = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True)
    assert res.returncode == 1
    assert "cpu_minutes =" not in res.stdout
