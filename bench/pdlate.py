#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/pdlate.py: retiming flop decisions on single ref/fb pairs
# ---------------------------------------------------------------------------
"""PFD and retiming flop as in the pd bench, with the kit cells of the retiming flop and its
loads from their extracted layouts, fed one ref/fb pair at a time. Each tested pair follows
a pair of the opposite order (fb 300 ps late or early), so the flop holds the other sign
when the tested pair arrives. The figures count the tested pairs on which the sampling clock
never rose, and those at 100 ps or more from zero skew whose sign came out wrong.

signoff runs it once per corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR;
the netlist carries the kit cells that the bench's entry lists, extracted, ahead of the
kit's plain netlists.
"""

from __future__ import annotations

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.run import STDCELLS, BenchError, corner, ngspice  # noqa: E402

# ---------------------------------------------------------------- the pairs

SKEWS_PS = [10, 20, 40, 60, 100, 150, 200, 300]   # fb against ref at the sources, each sign
SET_PS = 300                                      # the pair before, of the opposite order
FLIP_BOUND_PS = 100                               # from here on the sign must be right
T_FIRST = 2e-9                                    # ref's first rise
PERIOD = 20e-9                                    # ref's period
HIGH = 10e-9                                      # ref and fb high time
EDGE = 0.1e-9                                     # source edges
READ_AFTER_FALL = 1.5e-9                          # sign read after ref's fall (the resync)
TIMEOUT_MIN = 20


def sequence():
    """(skew in s, tested) for every pair in order: each tested skew after its opposite."""
    pairs = []
    for s in SKEWS_PS:
        pairs += [(-SET_PS * 1e-12, False), (s * 1e-12, True),
                  (SET_PS * 1e-12, False), (-s * 1e-12, True)]
    return pairs


def pwl(starts):
    """A 0/vdd pulse train, one HIGH pulse from each start time."""
    points = ["0 0"]
    for t in starts:
        points += [f"{t:.5e} 0", f"{t + EDGE:.5e} {{vdd}}",
                   f"{t + HIGH:.5e} {{vdd}}", f"{t + HIGH + EDGE:.5e} 0"]
    return "PWL(" + " ".join(points) + ")"


def deck(c, pairs):
    refs = [T_FIRST + i * PERIOD for i in range(len(pairs))]
    fbs = [t + s for t, (s, _) in zip(refs, pairs)]
    stop = T_FIRST + len(pairs) * PERIOD
    lines = [
        f"txpll pdlate: retiming flop decisions on single pairs at {c['name']}",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f".include {STDCELLS.replace('$PDK_ROOT', c['pdk'])}",
        ".options method=trap",
        "Vdd vdd 0 {vdd}",

        "* ---- reference and divider output through the logic's and divider's kit buffers",
        f"Vrefl ref_l 0 {pwl(refs)}",
        f"Vfbl  fb_l  0 {pwl(fbs)}",
        "xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xbfb  fb_l  0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2",
        "Ven  en_l  0 {vdd}",
        "Vpen pen_l 0 {vdd}",
        "xben  en_l  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2",
        "xbpen pen_l 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2",

        "* ---- the detectors, loaded as in the pd bench",
        "xpfd  vdd 0 pen ref fb up dn txpll_pfd",
        "xbbpd vdd 0 pen ref up dn sign valid txpll_bbpd",
        "xpgu  up en 0 0 vdd vdd pupx sky130_fd_sc_hd__nand2_1",
        "xpiu1 pupx 0 0 vdd vdd pupd sky130_fd_sc_hd__inv_1",
        "xpiu2 pupd 0 0 vdd vdd pupb sky130_fd_sc_hd__inv_1",
        "xpgd  dn en 0 0 vdd vdd pdnb sky130_fd_sc_hd__nand2_1",
        "xpid1 pdnb 0 0 vdd vdd pdnon sky130_fd_sc_hd__inv_1",
        "xlff ref sign  0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1",
        "xlfv ref valid 0 0 vdd vdd lv sky130_fd_sc_hd__dfxtp_1",
        "Cw_fb  fb  0 10f",
        "Cw_ref ref 0 6f",
        "Cw_up  up  0 3f",
        "Cw_dn  dn  0 3f",
        ".save v(sign) v(xbbpd.ck) v(ref) v(fb) v(up) v(dn)",

        ".control",
        "set num_threads=1",
        # max step 20 ps, as the pd bench's search
        f"tran 5p {stop:.5e} 0 20p",
        f"meas tran tend find time at={stop:.5e}",
    ]
    for i, (t, (s, tested)) in enumerate(zip(refs, pairs)):
        if not tested:
            continue
        first = min(t, t + s) - 1e-9
        lines += [f"meas tran ck{i} max v(xbbpd.ck) from={first:.5e} to={first + 4e-9:.5e}",
                  f"meas tran sg{i} find v(sign) at={t + HIGH + READ_AFTER_FALL:.5e}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def measured(text, name):
    """One measure's value; a measure that failed or is missing fails the bench."""
    m = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not m or re.search(rf"(?mi)^{name}\b.*fail", text):
        raise BenchError(f"measure {name} gave no value")
    return float(m.group(1))


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def judge(out, pairs, vdd):
    """Per tested pair: did the sampling clock rise, and is the sign right. Returns the
    report's lines, the missed and wrong skews (ps) and, per side, the least tested skew
    from which every larger one of that side reads right (None where none does)."""
    vmid = vdd / 2
    lines, missed, wrong, right = [], [], [], {}
    for i, (s, tested) in enumerate(pairs):
        if not tested:
            continue
        skew_ps = round(s * 1e12)
        fired = measured(out, f"ck{i}") > vmid
        late = measured(out, f"sg{i}") > vmid
        lines.append(f"pair {skew_ps:+d} ps: sampling clock {'rose' if fired else 'never rose'}, "
                     f"sign {'late' if late else 'early'}")
        if not fired:
            missed.append(skew_ps)
        right[skew_ps] = late == (skew_ps > 0)
        if abs(skew_ps) >= FLIP_BOUND_PS and not right[skew_ps]:
            wrong.append(skew_ps)
    reads_from = {}
    for side, sign in (("late", 1), ("early", -1)):
        reads_from[side] = None
        for s in sorted({abs(k) for k in right if k * sign > 0}, reverse=True):
            if not right[sign * s]:
                break
            reads_from[side] = s
    return lines, missed, wrong, reads_from


def run_bench(c):
    c["pdk"] = os.environ.get("PDK_ROOT", "")
    if not c["pdk"]:
        raise BenchError("PDK_ROOT is unset")
    pairs = sequence()
    text, stop = deck(c, pairs)
    out, _ = ngspice(c, "pdlate", text, TIMEOUT_MIN)
    if measured(out, "tend") < stop * (1 - 1e-6):
        raise BenchError("the transient stopped before its end")

    lines, missed, wrong, reads_from = judge(out, pairs, c["vdd"])
    print("\n".join(lines))
    for side, from_ps in reads_from.items():
        if from_ps is None:
            print(f"note: no tested skew up to {max(SKEWS_PS)} ps reads {side}")
        else:
            print(f"{side}_from_ps = {from_ps}")
    print(f"missed = {len(missed)}")
    print(f"wrong_beyond = {len(wrong)}")
    print(f"note: {len(SKEWS_PS) * 2} tested pairs at +-{SKEWS_PS} ps (sources), each after "
          f"a pair {SET_PS} ps the other way; missed: {missed or 'none'}; wrong at "
          f"{FLIP_BOUND_PS} ps or more: {wrong or 'none'} (schematic, the detectors' kit cells extracted)")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def main():
    try:
        run_bench(corner())
    except (BenchError, OSError, ValueError) as e:
        print(f"pdlate bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
