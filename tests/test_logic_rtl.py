# ---------------------------------------------------------------------------
# tests/test_logic_rtl.py: the logic's RTL cases under Icarus
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE_DIR = ROOT / "tests" / "cases" / "logic"
CASES = sorted(CASE_DIR.glob("tb_*.sv"))
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: the logic's RTL cases cannot run")
    return path


def test_cases_and_rtl_present():
    assert CASES, f"no tb_*.sv in {CASE_DIR}"
    assert (ROOT / "rtl" / "txpll_logic.sv") in RTL


@pytest.mark.parametrize("bench", CASES, ids=lambda p: p.stem)
def test_logic_case(bench: Path, tmp_path: Path):
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    out = tmp_path / f"{bench.stem}.vvp"
    comp = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-I", str(CASE_DIR), "-s", bench.stem, "-o", str(out),
         str(bench), *map(str, RTL)],
        capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    run = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"vvp exited {run.returncode}:\n{log}"
    fails = [ln for ln in log.splitlines() if ln.startswith("FAIL")]
    assert not fails, "\n".join(fails)
    assert f"PASS {bench.stem}" in log.splitlines(), f"no PASS line:\n{log}"
