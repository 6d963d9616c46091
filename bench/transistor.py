#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/transistor.py: ten cycles of the transistor loop, in lock
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from bench import cosim  # noqa: E402
from model.loop import ACC_MAX, G_TOP  # noqa: E402
from bench.run import (BAND_BITS, CODE_BITS, F_REF, BenchError, XTRTOL,  # noqa: E402
                       deck_head, local_corner, ngspice)

# ---------------------------------------------------------------- timing

PERIOD = 1 / F_REF
CYCLES = 10                # counted reference cycles
FB_LATE = 200e-12          # fb after ref at the PFD on the first counted edge
LEAD = 3.5e-9              # counted run: start to the first fb edge, so that the divider's
                           # clock has an edge before the first counted ref edge
START_BEFORE_REF = LEAD - FB_LATE   # the counted run's start, before the first ref edge
PRE_SAVE = 20e-9           # pre-run: every node saved from here
PRE_KICK = 21e-9           # pre-run: the reference buffer's one pulse, for its delay
PRE_SNAP = 33e-9           # pre-run: earliest snapshot, after that pulse has ended
PRE_END = 58e-9            # pre-run: end, so that an fb edge follows PRE_SNAP + LEAD
EDGE = 100e-12             # the reference source's edges

LOCK_PHASE_S = 100e-12     # every phase error of the last LOCK_LAST counted cycles within this
LOCK_LAST = 5

# Nodes never set from the pre-run: pen and its buffer (high in the counted run), v_p (the
# settling run's value), and the PFD, which the operating point arms with pen high.
NO_IC = re.compile(r"^(pen|lga_pen|lgo_pen|vdd|vddl|ref_l|xcore\.xpump\.vp|xcore\.xpfd\..*)$")
VP_NODE = "xcore.xpump.vp"
RING_KICK = {"xcore.xosc.o1p": 1.5, "xcore.xosc.o1n": 0.3}
# Pre-run: the divider's TSPC output nodes in the reset state (count 000, prescaler 01,
# rsb high), as a fraction of vdd. With the ring still at the operating point these nodes
# hold only by leakage; at ff_cold the operating point then fails to converge and ngspice
# falls back to a transient one of more than 30 minutes (doc/notes/loop-transistor-ff-cold-runtime.md).
DIV_RESET = {"xcore.xdiv.p0": 0, "xcore.xdiv.p1b": 1, "xcore.xdiv.p2": 0,
             "xcore.xdiv.pa": 0, "xcore.xdiv.pb": 1, "xcore.xdiv.rsb": 1}

# ---------------------------------------------------------------- the logic's state

STATE_KEYS = ("time_ns", "state", "frz", "gear", "acc", "err", "code", "last", "have_last",
              "band", "ratio", "en", "pen", "div_rst", "sign", "valid")
ST_TRACK = 3
ST_LOCKED = 4


def read_states(path) -> list[dict]:
    """Every line of a state dump written by bench/txpll_logic_bench.sv, in order.

    The first line names the columns (STATE_KEYS). A missing file, a wrong header, a
    line with another count of fields or an unknown value ('x') raises BenchError.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no state dump")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or tuple(lines[0]) != STATE_KEYS:
        raise BenchError(f"{path}: header is not {' '.join(STATE_KEYS)}")
    out = []
    for i, fields in enumerate(lines[1:], 2):
        if len(fields) != len(STATE_KEYS):
            raise BenchError(f"{path}:{i}: {len(fields)} fields, expected {len(STATE_KEYS)}")
        try:
            row = {k: (float(v) if k == "time_ns" else int(v)) for k, v in zip(STATE_KEYS, fields)}
        except ValueError:
            raise BenchError(f"{path}:{i}: not a number: {' '.join(fields)}") from None
        out.append(row)
    if not out:
        raise BenchError(f"{path}: no clock edge dumped")
    return out


def read_state(path, before_ns=None) -> dict:
    """The logic's state after the last clock edge of a dump (read_states), or after the
    last edge before before_ns: the state that holds at that time."""
    states = read_states(path)
    if before_ns is None:
        return states[-1]
    held = [s for s in states if s["time_ns"] < before_ns]
    if not held:
        raise BenchError(f"{path}: no clock edge before {before_ns} ns")
    return held[-1]


def check_state(state: dict) -> None:
    """A state the transistor run can start from: TRACK or LOCKED with its freeze over, in range."""
    limits = {"gear": G_TOP, "acc": ACC_MAX, "err": 7, "code": 2 ** CODE_BITS - 1, "last": 1,
              "have_last": 1, "band": 2 ** BAND_BITS - 1, "ratio": 3}
    for k, top in limits.items():
        if k not in state:
            raise BenchError(f"state lacks {k}")
        if not 0 <= int(state[k]) <= top:
            raise BenchError(f"state {k} = {state[k]} outside 0..{top}")
    if "state" in state and int(state["state"]) not in (ST_TRACK, ST_LOCKED):
        raise BenchError(f"state {state['state']} is neither TRACK ({ST_TRACK}) nor LOCKED ({ST_LOCKED})")
    if int(state.get("frz", 0)) != 0:
        raise BenchError(f"the freeze count is {state['frz']}, not 0")


# ---------------------------------------------------------------- raw file

def read_raw(path) -> tuple[list[str], np.ndarray]:
    """Node names and values of an ngspice binary raw file (real); voltages only."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise BenchError(f"{path}: not a binary raw file")
    head = data[:mark].decode("ascii", "replace").splitlines()
    info = {ln.split(":", 1)[0].strip(): ln.split(":", 1)[1].strip() for ln in head
            if ":" in ln and not ln.startswith("\t")}
    if "complex" in info.get("Flags", ""):
        raise BenchError(f"{path}: complex data")
    nvar, npts = int(info["No. Variables"]), int(info["No. Points"])
    start = head.index("Variables:") + 1
    names, kinds = [], []
    for ln in head[start:start + nvar]:
        parts = ln.split()
        names.append(parts[1])
        kinds.append(parts[2])
    values = np.frombuffer(data[mark + 8:], dtype="<f8")
    if values.size != nvar * npts:
        raise BenchError(f"{path}: {values.size} values, expected {nvar} x {npts}")
    values = values.reshape(npts, nvar)
    keep = [i for i, k in enumerate(kinds) if k in ("time", "voltage")]
    return [names[i] for i in keep], values[:, keep]


def snapshot(names, values, t) -> dict:
    """Every node's voltage at time t, interpolated between the saved points."""
    time_s = values[:, 0]
    if not time_s[0] <= t <= time_s[-1]:
        raise BenchError(f"snapshot at {t:.4e} s outside the saved window")
    out = {}
    for j, name in enumerate(names[1:], 1):
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node:
            continue
        out[node.lower()] = float(np.interp(t, time_s, values[:, j]))
    return out


# ---------------------------------------------------------------- decks

def ref_source(edges_up, t_end, vdd_ref="{vdd}"):
    """PWL of the reference source: rising at each time in edges_up (50% point), falling
    half a period later, low before the first edge."""
    pts = [(0.0, 0)]
    for t in edges_up:
        for tt, rising in ((t, True), (t + PERIOD / 2, False)):
            if tt + EDGE / 2 >= t_end:
                break
            pts += [(tt - EDGE / 2, 0 if rising else 1), (tt + EDGE / 2, 1 if rising else 0)]
    return "PWL(" + " ".join(f"{a:.6e} {vdd_ref if b else 0}" for a, b in pts) + ")"


def core_deck(c, title, state, pen, ref_pwl, dump):
    """The whole transistor deck, the logic deposited in state; the kit buffers of the
    logic and the reference on their own supply vddl, so i(vdd) is the core's alone."""
    logic = cosim.logic_block(run_dir=c["dir"], root=ROOT, band=state["band"], code=state["code"],
                              ratio=state["ratio"], vss_net="0", vdd_net="vddl",
                              include_cells=False, deposit=state, pen=pen, dump=dump)
    return "\n".join([
        deck_head(c, title),
        f".include {ROOT}/spice/txpll_core.spice",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "* The reference: a 50 MHz source with 100 ps edges through a kit buffer.",
        f"Vrefsrc ref_l 0 {ref_pwl}",
        "xbref ref_l 0 0 vddl vddl ref sky130_fd_sc_hd__buf_2",
        logic,
        "xcore vdd 0 en pen div_rst ref r0 r1 band0 band1 band2 band3 band4",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10",
        "+ clk_out strobe fb sign valid txpll_core",
        "* The serializer's inputs (specification: 50 fF each).",
        "Cser1 clk_out 0 50f",
        "Cser2 strobe 0 50f",
    ]) + "\n"


PRE_WAVES = ["v(ref_l)", "v(ref)", "v(fb)", "v(clk_out)", "v(xcore.ckdiv)", "v(en)", "v(div_rst)"]
RUN_WAVES = (["v(ref)", "v(fb)", "v(clk_out)", "v(xcore.ckdiv)", "v(xcore.up)", "v(xcore.dn)",
              "v(en)", "v(div_rst)", "v(pen)", "v(sign)", "v(valid)", f"v({VP_NODE})", "i(vdd)"]
             + [f"v(code{k})" for k in range(CODE_BITS)])


def pre_run(c, state):
    """The pre-run: pen low (v_p at vref), the code held, the ring kicked at t = 0, one
    reference pulse at PRE_KICK for the buffer's delay. Returns its waves and the raw file.

    Its nodes shortly before an fb edge start the counted run, which then needs no start-up
    of its own: the divider's count and the ring's phase are set by those voltages. Both
    decks run at trtol 7 (XTRTOL), as the ring runs that the settling run's oscillator is
    fitted from do, for time; against trtol 1 that moves fb by up to 40 ps over the ten cycles at tt
    (doc/notes/loop-xspice-trtol.md)."""
    held = dict(state, acc=int(state["code"]) * 8, err=0)
    pwl = ref_source([PRE_KICK], PRE_KICK + PERIOD / 2 + 1e-9)  # one pulse, then low
    text = core_deck(c, "transistor run: pre-run", held, 0, pwl, None)
    text += "\n".join([
        ".ic " + " ".join(f"v({n})={v}" for n, v in RING_KICK.items()),
        "+ " + " ".join(f"v({n})={v * c['vdd']:.4g}" for n, v in DIV_RESET.items()),
        ".control",
        "set num_threads=1",
        XTRTOL,
        f"tran 5p {PRE_END:.4e} {PRE_SAVE:.4e} 33p",
        "write trun_pre.raw",
        "wrdata trun_pre.dat " + " ".join(PRE_WAVES),
        ".endc", ".end"]) + "\n"
    _, minutes = ngspice(c, "trun_pre", text, timeout_min=30)
    wave = measure.read_wrdata(c["dir"] / "trun_pre.dat", PRE_WAVES)
    return wave, c["dir"] / "trun_pre.raw", minutes


def counted_deck(c, state, snap, v_p, t_ref1, t_end, dump):
    edges = [t_ref1 + k * PERIOD for k in range(CYCLES + 1)]
    text = core_deck(c, "transistor run: ten cycles in lock", state, 1,
                     ref_source(edges, t_end), dump)
    ics = [f"v({n})={v:.6g}" for n, v in sorted(snap.items()) if not NO_IC.match(n)]
    lines = []
    for i in range(0, len(ics), 8):
        lines.append((".ic " if i == 0 else "+ ") + " ".join(ics[i:i + 8]))
    lines.append(f"+ v({VP_NODE})={v_p:.6g}")
    return text + "\n".join(lines + [
        ".control",
        "set num_threads=1",
        XTRTOL,
        f"tran 5p {t_end:.4e} 0 33p",
        "wrdata trun.dat " + " ".join(RUN_WAVES),
        ".endc", ".end"]) + "\n"


# ---------------------------------------------------------------- the fitted oscillator

def fitted_ring(ring, band, f_nom):
    """The settling run's oscillator at band as f_ring(code) (Hz): its fit f(I) (bench/loop.py
    fit_ring, about f_nom) at the tail current that the ring runs' held settings at the
    corner's temperature give at that code, on the straight line through the band's points."""
    temp = ring["temps"][0]
    pts = sorted((p["code"], p["itail"]) for p in ring["ring"]
                 if p["form"] == "held" and p["band"] == band and p["temp"] == temp)
    if len(pts) < 2 or pts[0][0] == pts[-1][0]:
        raise BenchError(f"band {band}: {len(pts)} held ring settings at {temp:g} C, "
                         "two codes needed")
    (k0, i0), (k1, i1) = pts[0], pts[-1]
    fit = ring["fit"]

    def f_ring(code):
        di = i0 + (i1 - i0) * (code - k0) / (k1 - k0) - fit["i0"]
        return f_nom + fit["a0"] + fit["a1"] * di + fit["a2"] * di * di

    return f_ring


def correction_lsb(f_pre, f_fit, gain):
    """Code change that brings the core's ring (f_pre, Hz) to the fitted oscillator's
    frequency at the same setting (f_fit), at gain Hz a code LSB."""
    if not gain > 0:
        raise BenchError(f"code gain {gain!r} Hz/LSB is not a positive number")
    if not (f_pre > 0 and f_fit > 0):
        raise BenchError(f"ring frequencies {f_pre!r} and {f_fit!r} Hz")
    return (f_fit - f_pre) / gain


def corrected(state, lsb):
    """The deposited state moved by lsb whole LSB: accumulator and registered code alike, so
    the fraction and the sigma-delta's error are kept."""
    shift = int(round(lsb))
    out = dict(state, acc=int(state["acc"]) + 8 * shift, code=int(state["code"]) + shift)
    if not (0 <= out["acc"] <= ACC_MAX and 0 <= out["code"] < 2 ** CODE_BITS):
        raise BenchError(f"a correction of {shift} LSB takes code {state['code']} off the DAC")
    return out, shift


# ---------------------------------------------------------------- analysis

def pre_analysis(wave, vdd, t_from):
    """Pre-run: clk_out frequency after t_from, fb's rising edges, the reference buffer's delay."""
    t = wave["scale"]
    vm = vdd / 2
    f_clk = measure.frequency(t, wave["v(clk_out)"], vm, t_from=t_from)
    fb = measure.crossings(t, wave["v(fb)"], vm, "rise")
    return {"f_clk_out": f_clk, "t_fb": fb}


def analyse(wave, vdd, n_div, t_ref1, states=None):
    """Figures of the counted run from its waves (RUN_WAVES) and the logic's dump.

    Per counted cycle k (ref edge k to k + 1): ring cycles (ckdiv's phase advance),
    fb - ref at edge k, the widths of up and dn pulses that begin within half a period of
    edge k, and the code on the DAC's inputs half a period after edge k.
    """
    t = wave["scale"]
    vm = vdd / 2
    t_ref = measure.crossings(t, wave["v(ref)"], vm, "rise")
    t_ref = t_ref[t_ref > t_ref1 - PERIOD / 4]
    if t_ref.size < CYCLES + 1:
        raise BenchError(f"only {t_ref.size} reference edges from {t_ref1:.4e} s, "
                         f"{CYCLES + 1} needed")
    t_ref = t_ref[:CYCLES + 1]
    t_fb = measure.crossings(t, wave["v(fb)"], vm, "rise")
    if t_fb.size < CYCLES:
        raise BenchError(f"only {t_fb.size} fb edges")
    ck = measure.crossings(t, wave["v(xcore.ckdiv)"], vm, "rise")
    if ck.size < 2 or ck[0] > t_ref[0] or ck[-1] < t_ref[-1]:
        raise BenchError("the divider's clock does not span the counted cycles")
    phase = np.interp(t_ref, ck, np.arange(ck.size))
    ring_cycles = np.diff(phase)
    pe = measure.edge_phase_error(t_ref[:CYCLES], t_fb)
    up_w, dn_w = [], []
    for name, dest in (("v(xcore.up)", up_w), ("v(xcore.dn)", dn_w)):
        rises = measure.crossings(t, wave[name], vm, "rise")
        falls = measure.crossings(t, wave[name], vm, "fall")
        for k in range(CYCLES):
            lo, hi = t_ref[k] - PERIOD / 2, t_ref[k] + PERIOD / 2
            width = 0.0
            for r in rises[(rises >= lo) & (rises < hi)]:
                f = falls[falls > r]
                if f.size == 0:
                    raise BenchError(f"{name}: a pulse at {r:.4e} s does not end")
                width += f[0] - r
            dest.append(width)
    up_w, dn_w = np.array(up_w), np.array(dn_w)
    codes = np.zeros_like(t)
    for k in range(CODE_BITS):
        codes += (wave[f"v(code{k})"] > vm) * (1 << k)
    code_cycle = np.interp(t_ref[:CYCLES] + PERIOD / 2, t, codes)
    sel = (t >= t_ref[0]) & (t <= t_ref[-1])
    power_mw = float(-np.trapezoid(wave["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
                     * vdd * 1e3)
    en_edges = (measure.crossings(t, wave["v(en)"], vm, "rise").size
                + measure.crossings(t, wave["v(en)"], vm, "fall").size)
    rst_edges = (measure.crossings(t, wave["v(div_rst)"], vm, "rise").size
                 + measure.crossings(t, wave["v(div_rst)"], vm, "fall").size)
    en_high = bool(np.all(wave["v(en)"][sel] > vm))
    rst_low = bool(np.all(wave["v(div_rst)"][sel] < vm))
    count_ok = bool(np.all(np.abs(ring_cycles - n_div) < 0.5))
    phase_ok = bool(np.all(np.abs(pe[-LOCK_LAST:]) <= LOCK_PHASE_S))
    # The correction's sign, in every cycle where fb is more than 50 ps late (early): up
    # wider than dn (dn wider), and the accumulator one step up (down) on the logic's next
    # edge, which integrates that cycle's decision. A net move against the mean error is not
    # a fault: a run that starts 200 ps late and settles past the flip point moves both ways.
    judged = np.abs(pe) > 50e-12
    sign_ok = bool(np.all(np.sign(up_w - dn_w)[judged] == np.sign(pe)[judged]))
    acc_move, acc_checked = None, 0
    if states:
        counted = [s for s in states if t_ref[0] * 1e9 < s["time_ns"] <= t_ref[-1] * 1e9 + 1]
        if not counted:
            raise BenchError("the logic's dump holds no edge of the counted cycles")
        before = [s for s in states if s["time_ns"] <= t_ref[0] * 1e9 + 1]
        acc0 = before[-1]["acc"] if before else None
        acc_move = counted[-1]["acc"] - (acc0 if acc0 is not None else counted[0]["acc"])
        edge = [next((s for s in states if t * 1e9 < s["time_ns"] <= (t + PERIOD / 2) * 1e9),
                     None) for t in t_ref]
        for k in np.nonzero(judged)[0]:
            if edge[k] is None or edge[k + 1] is None:
                continue
            acc_checked += 1
            sign_ok = sign_ok and np.sign(edge[k + 1]["acc"] - edge[k]["acc"]) == np.sign(pe[k])
        sign_ok = bool(sign_ok and acc_checked > 0)
    locked = int(count_ok and sign_ok and phase_ok and en_edges == 0 and rst_edges == 0
                 and en_high and rst_low)
    return {
        "locked_transistor": locked,
        "ring_cycles": ring_cycles.tolist(),
        "phase_error_ps": (pe * 1e12).tolist(),
        "up_ps": (up_w * 1e12).tolist(),
        "dn_ps": (dn_w * 1e12).tolist(),
        "code": code_cycle.tolist(),
        "acc_move_eighths": acc_move,
        "acc_checked": acc_checked,
        "count_ok": int(count_ok),
        "phase_ok": int(phase_ok),
        "sign_ok": int(sign_ok),
        "en_edges": en_edges,
        "div_rst_edges": rst_edges,
        "power_analog_mw": power_mw,
        "t_ref": t_ref,
    }


# ---------------------------------------------------------------- entry

def run(c, band, code, state, settle, oscillator) -> dict:
    """The transistor run at corner c from the settling run's final logic state and v_p.

    band, code: the settling run's preset (the state's band must be band); state: read_state()
    of the settling run's dump; settle: {"v_p": volts at its end}, or at design time
    {"v_p_offset": volts above the pre-run's vref}; oscillator: {"f_ring": the settling run's
    oscillator as f_ring(code) at band (fitted_ring), "gain": code gain, Hz of f_ring a LSB}.

    The pre-run holds the state's code with v_p at vref. Its ring against the fitted
    oscillator at that code is ring_error_pct, and that error over the code gain moves the
    deposited accumulator and code, so that the counted run starts at the deck's own lock
    code. Its nodes are still the snapshot's: the DAC takes the corrected code from the
    counted run's first instant.
    """
    t0 = time.time()
    check_state(state)
    if int(state["band"]) != int(band):
        raise BenchError(f"state band {state['band']} is not the run's band {band}")
    if "v_p" not in settle and "v_p_offset" not in settle:
        raise BenchError("the settling run gave no v_p")
    n_div = 10 + int(state["ratio"])
    c["dir"].mkdir(parents=True, exist_ok=True)

    # pre-run against the fitted oscillator
    wave, raw, m_pre = pre_run(c, state)
    pre = pre_analysis(wave, c["vdd"], PRE_SAVE + 5e-9)
    f_pre = pre["f_clk_out"] / 2
    f_fit = float(oscillator["f_ring"](int(state["code"])))
    ring_err = 100 * (f_pre - f_fit) / f_fit
    shift_exact = correction_lsb(f_pre, f_fit, float(oscillator["gain"]))
    deposit, shift = corrected(state, shift_exact)

    t_ref_l = measure.crossings(wave["scale"], wave["v(ref_l)"], c["vdd"] / 2, "rise")
    t_ref_b = measure.crossings(wave["scale"], wave["v(ref)"], c["vdd"] / 2, "rise")
    if t_ref_l.size != 1 or t_ref_b.size != 1:
        raise BenchError(f"pre-run: {t_ref_l.size} source and {t_ref_b.size} buffered "
                         "reference edges, expected one each")
    buf_delay = float(t_ref_b[0] - t_ref_l[0])
    fb_after = pre["t_fb"][pre["t_fb"] > PRE_SNAP + LEAD]
    if fb_after.size == 0:
        raise BenchError("pre-run: no fb edge in the saved window")
    t_snap = float(fb_after[0] - LEAD)
    names, values = read_raw(raw)
    snap = snapshot(names, values, t_snap)
    raw.unlink()
    if "v_p" in settle:
        v_p = float(settle["v_p"])
    else:
        v_p = snap["xcore.vref"] + float(settle["v_p_offset"])

    # ten counted cycles from the corrected deposit
    t_ref1 = LEAD - FB_LATE - buf_delay          # the source's edge, before the buffer
    t_end = t_ref1 + CYCLES * PERIOD + 2.5e-9   # a ring cycle past the last edge
    dump = c["dir"] / "trun_state.txt"
    text = counted_deck(c, deposit, snap, v_p, t_ref1, t_end, dump)
    _, m_run = ngspice(c, "trun", text, timeout_min=30)
    run_wave = measure.read_wrdata(c["dir"] / "trun.dat", RUN_WAVES)
    states = read_states(dump)
    res = analyse(run_wave, c["vdd"], n_div, t_ref1 + buf_delay, states)
    first = states[0]
    res.update({
        "ring_error_pct": abs(ring_err),
        "ring_error_signed_pct": ring_err,
        "correction_lsb": shift,
        "correction_exact_lsb": shift_exact,
        "code_gain_hz": float(oscillator["gain"]),
        "f_ring_pre_hz": f_pre,
        "f_ring_fit_hz": f_fit,
        "f_clk_out_pre_hz": pre["f_clk_out"],
        "state": deposit,
        "pre_code": int(state["code"]),
        "first_state": first["state"],
        "first_gear": first["gear"],
        "code_vs_deposit_lsb": float(np.max(np.abs(np.array(res["code"]) - int(deposit["code"])))),
        "minutes": (time.time() - t0) / 60,
        "pre_minutes": m_pre, "run_minutes": m_run,
    })
    return res


def report(res) -> list[str]:
    """The run's figures as 'name = number' lines; names other than the specification's
    rows carry the prefix transistor_, so each names its run."""
    out = [f"{k} = {res[k]:.6g}" for k in ("locked_transistor", "power_analog_mw",
                                           "ring_error_pct")]
    for k in ("ring_error_signed_pct", "correction_lsb", "correction_exact_lsb",
              "f_ring_pre_hz", "f_ring_fit_hz", "first_state", "first_gear",
              "code_vs_deposit_lsb", "en_edges", "div_rst_edges", "count_ok", "sign_ok",
              "phase_ok", "acc_move_eighths", "acc_checked"):
        out.append(f"transistor_{k} = {res[k]:.8g}")
    for name in ("ring_cycles", "phase_error_ps", "up_ps", "dn_ps", "code"):
        for k, v in enumerate(res[name]):
            out.append(f"transistor_{name}_{k} = {v:.6g}")
    out.append(f"minutes = {res['minutes']:.3g}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="the loop bench's transistor run, design-time form")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", default="build/trun/aid")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--frac", type=int, default=0, help="accumulator eighths above the code")
    ap.add_argument("--gear", type=int, default=0)
    ap.add_argument("--ratio", type=int, default=2)
    ap.add_argument("--v-p", type=float, help="v_p at the start (default: the pre-run's vref)")
    ap.add_argument("--state", help="a state dump to start from (its last line)")
    ap.add_argument("--cells", help="a netlist of leaf cells in place of spice/'s")
    ap.add_argument("--f-fit", type=float, required=True,
                    help="the fitted oscillator's f_ring at the state's code (Hz)")
    ap.add_argument("--gain", type=float, required=True, help="code gain (Hz of f_ring a LSB)")
    args = ap.parse_args(argv)
    try:
        c = local_corner(args.corner, (Path(args.dir) / args.corner).resolve(), [])
        if args.cells:
            c["netlist"] = str(Path(args.cells).resolve())
        if args.state:
            state = read_state(args.state)
        else:
            state = {"state": ST_TRACK, "frz": 0, "gear": args.gear, "band": args.band,
                     "ratio": args.ratio, "acc": args.code * 8 + args.frac, "err": 0,
                     "code": args.code, "last": 1, "have_last": 1}
        settle = {"v_p": args.v_p} if args.v_p is not None else {"v_p_offset": 0.0}
        oscillator = {"f_ring": lambda code: args.f_fit, "gain": args.gain}
        res = run(c, args.band, args.code, state, settle, oscillator)
        print("\n".join(report(res)))
    except (BenchError, measure.MeasureError) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
