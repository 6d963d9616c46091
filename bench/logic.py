#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/logic.py: the logic bench, cocotb around the plant
# ---------------------------------------------------------------------------
"""txpll_logic in Icarus under cocotb, closed around the plant of tests/cocotb/plant.py.

signoff runs it once in $SIGNOFF_DIR; the design-time form takes --dir. A case without a
result counts as failed, and a run that leaves no results file exits non-zero.
"""

from __future__ import annotations

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
COCOTB_DIR = ROOT / "tests" / "cocotb"
sys.path.insert(0, str(COCOTB_DIR))
sys.path.insert(0, str(ROOT))

import logic_cases  # noqa: E402
from tools import band_table  # noqa: E402

TOPLEVEL = "txpll_logic"
MODULE = "logic_cases"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" \
    / "sky130_fd_sc_hd" / "verilog"


class BenchError(RuntimeError):
    """The bench cannot give its figures."""


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def sources(rtl_dir=ROOT / "rtl"):
    """The RTL, and the kit's cell models when the RTL places kit cells."""
    rtl = sorted(Path(rtl_dir).glob("*.sv"))
    if not rtl:
        raise BenchError(f"no *.sv in {rtl_dir}")
    text = "\n".join(p.read_text() for p in rtl)
    args = ["-g2012"]
    if re.search(r"\bsky130_fd_sc_hd__\w+", text):
        kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
        for path in kit:
            if not path.is_file():
                raise BenchError(f"the RTL places kit cells and {path} is missing")
        rtl = rtl + kit
        # the kit's functional models without unit delays, as `make build` compiles them
        args += ["-DFUNCTIONAL", "-DUNIT_DELAY="]
    return rtl, args


def read_xml(path):
    """Test name -> passed, from the simulator's results file."""
    out = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        out[case.get("name")] = not failed
    return out


def read_lines(path):
    out = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip():
                record = json.loads(line)
                out[record["case"]] = record
    return out


def run(work, rtl_dir=ROOT / "rtl", only=None):
    from cocotb_tools.runner import get_runner

    names = list(logic_cases.CASES)
    if only:
        unknown = set(only) - set(names)
        if unknown:
            raise BenchError(f"no case named {', '.join(sorted(unknown))}")
        names = [n for n in names if n in only]
    verilog, build_args = sources(rtl_dir)
    lines = work / "cases.jsonl"

    # The reset test runs in a simulator of its own, so that every flop starts unknown
    # rather than as the case before it left it.
    runs = [("reset", [n for n in names if n == logic_cases.RESET_CASE]),
            ("cases", [n for n in names if n != logic_cases.RESET_CASE])]
    runs = [(run, cases) for run, cases in runs if cases]
    for path in [lines] + [work / f"{run}.xml" for run, _ in runs]:
        if path.exists():
            path.unlink()

    runner = get_runner("icarus")
    passed = {}
    try:
        runner.build(sources=verilog, hdl_toplevel=TOPLEVEL, build_dir=work / "sim_build",
                     build_args=build_args, timescale=("1ns", "1ps"),
                     always=True, log_file=work / "build.log")
    except (SystemExit, Exception) as exc:  # the runner exits on a failed build
        raise BenchError(f"the build failed: {exc!r} (see build.log)") from None
    for run, cases in runs:
        results = work / f"{run}.xml"
        try:
            runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=work / "sim_build",
                        test_dir=work, results_xml=str(results), seed=1, testcase=cases,
                        extra_env={"LOGIC_RESULTS": str(lines)}, log_file=work / f"{run}.log")
        except (SystemExit, Exception) as exc:  # the runner exits on a failed run
            print(f"note: the simulator run of the {run} stopped: {exc!r} (see {run}.log)")
        if not results.is_file():
            raise BenchError(f"no results file {results}: the simulator failed")
        passed.update(read_xml(results))
    return names, passed, read_lines(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic bench")
    ap.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="the RTL's folder (design time)")
    ap.add_argument("--case", action="append", help="run only this case (design time)")
    args = ap.parse_args(argv)
    work = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "")
    if not str(work):
        print("logic: no --dir and no $SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # the plant's table must come from the present circuits, so it is read before any case
    try:
        table = band_table.load_present(band_table.TABLE)
    except band_table.TableError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1

    try:
        names, passed, lines = run(work, args.rtl, args.case)
    except BenchError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1

    failures = 0
    reset_unknown = None
    for name in names:
        record = lines.get(name)
        ok = passed.get(name) is True and record is not None and record["pass"]
        failures += not ok
        if record is None:
            why = "did not run" if name not in passed else "no result line"
            print(f"case {name}: FAIL, {why}")
        else:
            print(f"case {name}: {'pass' if ok else 'FAIL'}, {record['figure']}")
    count = lines.get("reset_unknown_count")
    if count is not None:
        reset_unknown = count["reset_unknown"]
    print(f"failures = {failures}")
    print(f"note: failures counts the {len(names)} cases of tests/cocotb/logic_cases.py; the "
          f"plant runs on tests/cases/logic/band_table.json, circuits_sha256 "
          f"{table['circuits_sha256'][:12]} as spice/ gives now, made by {table['command']}")
    if reset_unknown is not None:
        print(f"reset_unknown = {reset_unknown}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")
    if reset_unknown is None and (not args.case or logic_cases.RESET_CASE in args.case):
        print("logic: the reset test gave no count of unknown bits", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
