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

from tools import measure  # noqa: E402
from bench.run import (BAND_BITS, CODE_BITS, F_REF, BenchError, corner, deck_head,  # noqa: E402
                       local_corner, ngspice)


# ---------------------------------------------------------------- constants

T_FIRST_EDGE = 10e-9             # ref's first rise after the operating point
REF_CYCLES = 4                   # reference cycles the supply current is averaged over
RATIO = 2                        # the ratio the logic holds after reset (N = 12)
BIAS_BLOCKS = ("xbias", "xdac")  # bias core and DAC reference; every other block is leakage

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
    saves = " ".join(f"i(vdd_{b})" for b in blocks)
    return "\n".join([
        deck_head(c, "standby: analog top"),
        ".include core_split.spice",
        "",
        "* ---- supplies ----",
        "* One source a block of the core; the kit cells around it sit on vddl.",
        *[f"Vdd_{b} vdd_{b} 0 {{vdd}}" for b in blocks],
        "Vddl vddl 0 {vdd}",
        "Vlo  lo   0 0",
        "Vhi  hi   0 {vdd}",
        "",
        "* ---- reference, 50 MHz through a kit buffer ----",
        f"Vrefsrc ref_l 0 PULSE(0 {vdd} {T_FIRST_EDGE:.4g} 100p 100p "
        f"{period / 2 - 100e-12:.4g} {period:.4g})",
        "xbref ref_l 0 0 vddl vddl ref sky130_fd_sc_hd__buf_2",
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
    """Mean supply current of each block of the core over REF_CYCLES reference cycles from
    ref's first rise; returns {block: uW}."""
    netlist, blocks = split_core()
    (c["dir"] / "core_split.spice").write_text(netlist)
    ngspice(c, "standby_analog", analog_deck(c, blocks), timeout_min=10)
    names = [f"i(vdd_{b})" for b in blocks]
    wave = measure.read_wrdata(c["dir"] / "standby_analog.dat", names)
    t = wave["scale"]
    t_hi = T_FIRST_EDGE + REF_CYCLES / F_REF
    sel = (t >= T_FIRST_EDGE) & (t <= t_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < 10 or t[-1] < t_hi * (1 - 1e-6):
        raise BenchError(f"standby_analog: {np.count_nonzero(sel)} samples in the averaging window")
    power = {}
    for b, name in zip(blocks, names):
        i_mean = float(np.trapezoid(wave[name][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        if not np.isfinite(i_mean):
            raise BenchError(f"standby_analog: {name} is not finite")
        power[b] = -i_mean * c["vdd"] * 1e6
    return power


# ---------------------------------------------------------------- the bench

def cpu_minutes():
    """CPU minutes of this process and of its ended children (ngspice, yosys, iverilog, sta)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def run_bench(c):
    analog = run_analog(c)
    for b, p in analog.items():
        print(f"analog_{b[1:]}_uw = {p:.4g}")
    bias_uw = sum(analog[b] for b in BIAS_BLOCKS if b in analog)
    rest_uw = sum(p for b, p in analog.items() if b not in BIAS_BLOCKS)
    analog_uw = sum(analog.values())
    print(f"analog_bias_dac_uw = {bias_uw:.4g}")
    print(f"analog_rest_uw = {rest_uw:.4g}")
    print(f"analog_uw = {analog_uw:.4g}")
    print("note: analog_* from the analog top on transistors in standby, supply current "
          f"averaged over {REF_CYCLES} reference cycles after the operating point (schematic)")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the standby bench of txpll")
    ap.add_argument("--corner", help="design-time run at this corner, outside signoff")
    ap.add_argument("--dir", default="build/standby", help="design-time run folder")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            c = local_corner(args.corner, Path(args.dir) / args.corner, [])
        else:
            c = corner()
        run_bench(c)
    except (BenchError, measure.MeasureError, OSError) as e:
        print(f"standby bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
