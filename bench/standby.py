#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/standby.py: standby power of txpll, analog and logic
# ---------------------------------------------------------------------------
"""The standby bench of txpll: the analog top on transistors in standby, and the logic's
standby power from the kit's Liberty.

signoff runs it once per corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; the
design-time form takes --corner and --dir. A simulation, synthesis or timing run that fails,
or a report that lacks a section, exits non-zero with the reason and prints no figure.
"""

from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure, sizing  # noqa: E402
from bench.run import (BAND_BITS, CODE_BITS, F_REF, BenchError, corner, deck_head,  # noqa: E402
                       local_corner, ngspice)


# ---------------------------------------------------------------- constants

T_FIRST_EDGE = 10e-9             # ref's first rise after the operating point
REF_CYCLES = 4                   # reference cycles the supply current is averaged over
RATIO = 2                        # the ratio the logic holds after reset (N = 12)
BIAS_BLOCKS = ("xbias", "xdac")  # what stays on in standby; the rest leaks or sees ref

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
ROOT_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
TOOL_MINUTES = 5
STORAGE = re.compile(r"__(e?s?e?df|dl[xr])")   # kit flops and latches, not dlclkp or dly

# The logic's outputs as the logic holds them in standby.
STANDBY_LEVELS = {"en": 0, "pen": 0, "div_rst": 1, "r0": RATIO & 1, "r1": RATIO >> 1,
                  **{f"band{k}": 0 for k in range(BAND_BITS)},
                  **{f"code{k}": 0 for k in range(CODE_BITS)}}


# ---------------------------------------------------------------- analog top

def split_core():
    """txpll_core's own netlist with each block on a supply pin of its own (vdd_<instance>),
    so that each block's supply current is read from its own source. Any other use of vdd
    in the core fails, so that no current escapes the split."""
    text = (ROOT / "spice/txpll_core.spice").read_text()
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt txpll_core")),
                 None)
    if start is None:
        raise BenchError("spice/txpll_core.spice: no .subckt txpll_core")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header, body = lines[start:end], []
    blocks = []
    for ln in lines[end:]:
        if ln.lower().startswith(".ends"):
            break
        toks = ln.split()
        if ln[:1].lower() == "x" and len(toks) > 2 and toks[1] == "vdd":
            blocks.append(toks[0].lower())
            ln = ln.replace(" vdd ", f" vdd_{toks[0].lower()} ", 1)
        elif not ln.startswith("*") and re.search(r"\bvdd\b", ln.split("$")[0]):
            raise BenchError(f"txpll_core: vdd used outside a block's supply pin: {ln.strip()}")
        body.append(ln)
    else:
        raise BenchError("spice/txpll_core.spice: no .ends")
    if not blocks:
        raise BenchError("txpll_core: no block on vdd")
    header[0] = header[0].replace("txpll_core", "txpll_core_split", 1)
    header.append("+ " + " ".join(f"vdd_{b}" for b in blocks))
    return "\n".join(header + body + [".ends txpll_core_split"]) + "\n", blocks


def analog_deck(c, blocks):
    vdd = c["vdd"]
    drives = [f"xb_{net} {'hi' if level else 'lo'} 0 0 vddl vddl {net} sky130_fd_sc_hd__buf_2"
              for net, level in STANDBY_LEVELS.items()]
    period = 1 / F_REF
    t_end = T_FIRST_EDGE + REF_CYCLES * period
    saves = " ".join(f"i(vdd_{b})" for b in blocks) + " i(vddr)"
    return "\n".join([
        deck_head(c, "standby: analog top"),
        ".include core_split.spice",
        "",
        "* ---- supplies ----",
        "* One source a block of the core; the kit cells around it sit on vddl, and the",
        "* reference's buffer, which charges the core's ref input, on vddr.",
        *[f"Vdd_{b} vdd_{b} 0 {{vdd}}" for b in blocks],
        "Vddl vddl 0 {vdd}",
        "Vddr vddr 0 {vdd}",
        "Vlo  lo   0 0",
        "Vhi  hi   0 {vdd}",
        "",
        "* ---- reference, 50 MHz through a kit buffer ----",
        f"Vrefsrc ref_l 0 PULSE(0 {vdd} {T_FIRST_EDGE:.4g} 100p 100p "
        f"{period / 2 - 100e-12:.4g} {period:.4g})",
        "xbref ref_l 0 0 vddr vddr ref sky130_fd_sc_hd__buf_2",
        "",
        "* ---- logic outputs held in standby ----",
        *drives,
        "",
        "* ---- core ----",
        "xcore vdd 0 en pen div_rst ref r0 r1 band0 band1 band2 band3 band4",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10",
        "+ clk_out strobe fb sign valid",
        "+ " + " ".join(f"vdd_{b}" for b in blocks),
        "+ txpll_core_split",
        "",
        "* ---- loads ----",
        "* serializer inputs, and the logic's flops on fb (Gray count), sign and valid",
        "Cser1 clk_out 0 50f",
        "Cser2 strobe  0 50f",
        "xlfb0 fb lo 0 0 vddl vddl nc_fb0 sky130_fd_sc_hd__dfxtp_1",
        "xlfb1 fb lo 0 0 vddl vddl nc_fb1 sky130_fd_sc_hd__dfxtp_1",
        "xlfb2 fb lo 0 0 vddl vddl nc_fb2 sky130_fd_sc_hd__dfxtp_1",
        "xlsg  lo sign  0 0 vddl vddl nc_sg sky130_fd_sc_hd__dfxtp_1",
        "xlvd  lo valid 0 0 vddl vddl nc_vd sky130_fd_sc_hd__dfxtp_1",
        "",
        ".control",
        "set num_threads=1",
        # 1 ns steps read within 0.01 uW of 20 ps ones (tt), because ref's edges are
        # breakpoints; 20 ps steps cost seven times the CPU
        f"tran 1n {t_end:.4e}",
        f"wrdata standby_analog.dat {saves}",
        ".endc",
        ".end",
    ]) + "\n"


def run_analog(c):
    """Mean supply current of each block of the core, and of the reference's buffer, over
    REF_CYCLES reference cycles from ref's first rise; returns {block: uW}."""
    netlist, blocks = split_core()
    (c["dir"] / "core_split.spice").write_text(netlist)
    ngspice(c, "standby_analog", analog_deck(c, blocks), timeout_min=10)
    names = [f"i(vdd_{b})" for b in blocks] + ["i(vddr)"]
    wave = measure.read_wrdata(c["dir"] / "standby_analog.dat", names)
    t = wave["scale"]
    t_hi = T_FIRST_EDGE + REF_CYCLES / F_REF
    sel = (t >= T_FIRST_EDGE) & (t <= t_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < 10 or t[-1] < t_hi * (1 - 1e-6):
        raise BenchError(f"standby_analog: {np.count_nonzero(sel)} samples in the averaging window")
    power = {}
    for b, name in zip(blocks + ["ref_driver"], names):
        i_mean = float(np.trapezoid(wave[name][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        if not np.isfinite(i_mean):
            raise BenchError(f"standby_analog: {name} is not finite")
        power[b] = -i_mean * c["vdd"] * 1e6
    return power


# ---------------------------------------------------------------- logic

def tool(c, name, argv, env=None):
    """Run one tool in the corner's folder; its output goes to name.log, and a non-zero
    exit, an error line or a time-out fails."""
    log = c["dir"] / f"{name}.log"
    try:
        done = subprocess.run(argv, cwd=c["dir"], capture_output=True, text=True,
                              timeout=TOOL_MINUTES * 60, env={**os.environ, **(env or {})})
    except FileNotFoundError:
        raise BenchError(f"{name}: {argv[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ran past {TOOL_MINUTES} minutes") from None
    out = done.stdout + done.stderr
    log.write_text(out)
    bad = [ln for ln in out.splitlines() if re.match(r"\s*(error|fatal)\b", ln, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name} failed (exit {done.returncode}): "
                         f"{'; '.join(bad[:3]) or 'see ' + str(log)}")
    return out


def synthesise(c, env):
    """The logic mapped to the kit's cells; every cell must be a kit cell."""
    tool(c, "standby_synth", ["yosys", "-q", "-c", str(ROOT / "bench/standby_synth.tcl")], env)
    stat = (c["dir"] / "synth_stat.txt").read_text()
    listing = re.search(r"^\s+\d+\s+\S+\s+cells\n(.*?)^\s*$", stat, re.M | re.S)
    cells = {}
    for ln in (listing.group(1).splitlines() if listing else []):
        m = re.match(r"\s+(\d+)\s+\S+\s+(\S+)\s*$", ln)
        if not m:
            raise BenchError(f"standby_synth: unread line in synth_stat.txt: {ln.strip()}")
        cells[m.group(2)] = int(m.group(1))
    if not cells:
        raise BenchError("standby_synth: no cells in synth_stat.txt")
    other = [name for name in cells if not name.startswith("sky130_fd_sc_hd__")]
    if other:
        raise BenchError(f"standby_synth: cells not mapped to the kit: {', '.join(other)}")
    return cells


def top_wrapper(netlist):
    """txpll_logic_standby: the mapped logic with a kit clock buffer on ref as the root of
    its clock tree, the other ports passed through."""
    text = netlist.read_text()
    head = re.search(r"^module txpll_logic\s*\(([^)]*)\);", text, re.M)
    if not head:
        raise BenchError(f"{netlist}: no module txpll_logic")
    ports = [p.strip() for p in head.group(1).split(",")]
    decls = {m.group(3): (m.group(1), m.group(2) or "") for m in
             re.finditer(r"^\s*(input|output)\s+(\[\d+:\d+\]\s*)?(\w+)\s*;", text, re.M)}
    if "clk" not in ports or any(p not in decls for p in ports):
        raise BenchError(f"{netlist}: txpll_logic's ports are not all declared, or no clk")
    others = [p for p in ports if p != "clk"]
    lines = ["module txpll_logic_standby (" + ", ".join(["ref_clk"] + others) + ");",
             "  input ref_clk;"]
    lines += [f"  {decls[p][0]} {decls[p][1]}{p};" for p in others]
    lines += ["  wire clk_root;",
              f"  {ROOT_BUFFER} root (.A(ref_clk), .X(clk_root));",
              "  txpll_logic core (.clk(clk_root), "
              + ", ".join(f".{p}({p})" for p in others) + ");",
              "endmodule"]
    return "\n".join(lines) + "\n"


def standby_window(c):
    """The mapped logic in Icarus on the kit's cell models: reset, the standby write, and a
    dumped window in STANDBY; the outputs must be those the analog deck holds."""
    models = Path(os.environ["PDK_ROOT"]) / KIT_CELLS / "verilog"
    tool(c, "standby_iverilog",
         ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "standby_tb.vvp",
          str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"),
          "txpll_logic_mapped.v", "standby_top.v", str(ROOT / "bench/standby_tb.sv")])
    out = tool(c, "standby_vvp", ["vvp", "-n", "standby_tb.vvp"])
    state = re.search(r"^standby_state = (\d+)", out, re.M)
    outs = re.search(r"^standby_outputs (.*)$", out, re.M)
    if not state or not outs or "standby_window_ns" not in out:
        raise BenchError("standby_vvp: the testbench did not report its state and window")
    if int(state.group(1)) != 7:
        raise BenchError(f"the logic reads state {state.group(1)} after the standby write, "
                         "not STANDBY (7)")
    held = dict(kv.split("=") for kv in outs.group(1).split())
    want = {k: str(v) for k, v in STANDBY_LEVELS.items() if not k[-1].isdigit()}
    want.update({"band": "0", "code": "0"})
    differ = [f"{k}={held.get(k)} (deck {v})" for k, v in want.items() if held.get(k) != v]
    if differ:
        raise BenchError("the logic's standby outputs differ from the analog deck's: "
                         + ", ".join(differ))


def section(text, name):
    """The lines of one '== name' section of the power report; a missing one fails."""
    m = re.search(rf"^== {name}\n(.*?)(?=^== )", text, re.M | re.S)
    if not m:
        raise BenchError(f"standby_power: no '{name}' section in the report")
    return m.group(1)


def liberty(c):
    """The kit's Liberty of the corner's process at the nearest temperature, then the
    nearest supply (tt: tt_025C_1v80; 125 C takes the kit's 100 C tables)."""
    found = []
    for path in (Path(os.environ["PDK_ROOT"]) / KIT_CELLS / "lib").glob("*.lib"):
        m = re.fullmatch(r"sky130_fd_sc_hd__(\w\w)_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
        if m and m.group(1) == c["process"]:
            temp = -float(m.group(3)) if m.group(2) else float(m.group(3))
            vdd = float(f"{m.group(4)}.{m.group(5)}")
            found.append((abs(temp - c["temp"]), abs(vdd - c["vdd"]), path))
    if not found:
        raise BenchError(f"no Liberty of process {c['process']} in the kit")
    return min(found)[2]


def logic_power(c):
    """Leakage and clocked power of the logic in standby, in uW, with a split by cell kind."""
    lib = liberty(c)
    env = {"STANDBY_LIB": str(lib), "STANDBY_OUT": str(c["dir"]), "STANDBY_ROOT": str(ROOT),
           "STANDBY_PERIOD_NS": f"{1e9 / F_REF:g}"}
    cells = synthesise(c, env)
    (c["dir"] / "standby_top.v").write_text(top_wrapper(c["dir"] / "txpll_logic_mapped.v"))
    standby_window(c)
    out = tool(c, "standby_power", ["sta", "-no_init", "-exit",
                                     str(ROOT / "bench/standby_power.tcl")], env)

    # ---- annotation ----
    annotation = section(out, "annotation")
    unannotated = re.search(r"^unannotated\s+(\d+)", annotation, re.M)
    if not unannotated or not re.search(r"^vcd\s+\d+", annotation, re.M):
        raise BenchError("standby_power: no activity annotation counts")
    if int(unannotated.group(1)):
        raise BenchError(f"standby_power: {unannotated.group(1)} pins have no activity from "
                         "the standby window")

    # ---- totals ----
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", section(out, "total"), re.M)
    if not total:
        raise BenchError("standby_power: no Total line")
    internal, switching, leakage, whole = (float(x) * 1e6 for x in total.groups())

    # ---- by cell kind ----
    kinds = dict(re.findall(r"^cell (\S+) (\S+)$", section(out, "cells"), re.M))
    split = {"gates": 0.0, "flops": 0.0, "tree": 0.0, "other": 0.0}
    flops_clocked = 0
    for m in re.finditer(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$",
                         section(out, "instances"), re.M):
        name, cell = m.group(5), kinds.get(m.group(5), "")
        try:
            internal_cell, power = float(m.group(1)), float(m.group(4)) * 1e6
        except ValueError:
            continue
        if not cell.startswith("sky130_fd_sc_hd__"):
            continue
        kind = ("gates" if "dlclkp" in cell else "flops" if STORAGE.search(cell) else
                "tree" if name == "root" else "other")
        split[kind] += power
        flops_clocked += kind == "flops" and internal_cell > 0
    counted = sum(split.values())
    if abs(counted - whole) > 1e-3 * max(whole, 1e-3):
        raise BenchError(f"standby_power: cells sum to {counted:.4g} uW, the total is "
                         f"{whole:.4g} uW")
    flops = sum(n for name, n in cells.items() if STORAGE.search(name))
    gates = sum(n for name, n in cells.items() if "dlclkp" in name)
    return {"leakage": leakage, "clocked": internal + switching, "total": whole,
            "split": split, "flops": flops, "flops_clocked": flops_clocked, "gates": gates,
            "lib": lib.name}


# ---------------------------------------------------------------- the bench

def cpu_minutes():
    """CPU minutes of this process and of its ended children (ngspice, yosys, iverilog, sta)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def run_bench(c):
    analog = run_analog(c)
    ref_driver = analog.pop("ref_driver")
    for b, p in analog.items():
        print(f"analog_{b[1:]}_uw = {p:.4g}")
    bias_uw = sum(analog[b] for b in BIAS_BLOCKS if b in analog)
    rest_uw = sum(p for b, p in analog.items() if b not in BIAS_BLOCKS)
    analog_uw = sum(analog.values())
    print(f"analog_bias_dac_uw = {bias_uw:.4g}")
    print(f"analog_rest_uw = {rest_uw:.4g}")
    print(f"analog_uw = {analog_uw:.4g}")
    print(f"ref_driver_uw = {ref_driver:.4g}")
    print("note: ref_driver_uw is the reference's kit buffer, which charges the core's ref "
          "input and stands outside the IP; it is not in power_uw")
    print("note: analog_* from the analog top on transistors in standby, supply current "
          f"averaged over {REF_CYCLES} reference cycles after the operating point (schematic)")

    logic = logic_power(c)
    for kind, p in logic["split"].items():
        print(f"logic_{kind}_uw = {p:.4g}")
    print(f"logic_flops = {logic['flops']}")
    print(f"logic_flops_clocked = {logic['flops_clocked']}")
    print(f"logic_clock_gates = {logic['gates']}")
    print(f"logic_leakage_uw = {logic['leakage']:.4g}")
    print(f"logic_clocked_uw = {logic['clocked']:.4g}")
    print(f"logic_uw = {logic['total']:.4g}")
    print(f"power_uw = {analog_uw + logic['total']:.4g}")
    print(f"note: logic_* from {logic['lib']} by OpenSTA, activity from the mapped logic's "
          "standby window in Icarus, ref at 50 MHz through one kit clock buffer")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the standby bench of txpll")
    ap.add_argument("--corner", help="design-time run at this corner, outside signoff")
    ap.add_argument("--dir", default="build/standby", help="design-time run folder")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            c = local_corner(args.corner, Path(args.dir) / args.corner, [])
            c["process"] = sizing.CORNERS[args.corner][0]
        else:
            c = corner()
            c["process"] = os.environ.get("SIGNOFF_PROCESS", "")
        run_bench(c)
    except (BenchError, measure.MeasureError, OSError) as e:
        print(f"standby bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
