# ---------------------------------------------------------------------------
# tests/test_logic_rtl.py: the logic's RTL cases under Icarus
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE_DIR = ROOT / "tests" / "cases" / "logic"
CASES = sorted(CASE_DIR.glob("tb_*.sv"))
RTL = sorted((ROOT / "rtl").glob("*.sv"))
# The kit's own Verilog model of its clock gate, without timing or power pins.
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]


def kit_verilog() -> list[str]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's clock gate model is needed")
    base = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [base / "primitives.v", base / "sky130_fd_sc_hd.v"]
    for f in files:
        if not f.is_file():
            pytest.fail(f"missing kit model {f}")
    return [str(f) for f in files]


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
        [iverilog, "-g2012", "-Wall", *KIT_DEFINES, "-I", str(CASE_DIR), "-s", bench.stem,
         "-o", str(out), str(bench), *map(str, RTL), *kit_verilog()],
        capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    run = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"vvp exited {run.returncode}:\n{log}"
    fails = [ln for ln in log.splitlines() if ln.startswith("FAIL")]
    assert not fails, "\n".join(fails)
    assert f"PASS {bench.stem}" in log.splitlines(), f"no PASS line:\n{log}"
