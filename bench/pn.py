#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench/pn.py: ring phase noise at 600 MHz from its ISF
# ---------------------------------------------------------------------------
"""The pn bench of txpll: the ring's phase noise at its 600 MHz setting, an estimate from
the impulse sensitivity function and .noise (tools/phasenoise.py holds the arithmetic).

signoff runs it once per corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; the
design-time form takes --corner and --dir. Every deck, log and data file stays in the run
folder, and pn.json there holds the spectra for tools/plot_pn.py. A simulation that fails,
or a figure that cannot be formed, exits non-zero with the reason.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from tools import phasenoise as pn  # noqa: E402
from bench.run import BenchError, corner, deck_head, local_corner, ngspice, together  # noqa: E402
from bench.loop import (BAND_BITS, MID_CODE, SEARCH_BANDS, band_position, code_for,  # noqa: E402
                        cpu_minutes, step_sources)


# ---------------------------------------------------------------- constants

TAIL_GATE = "xosc.xr.vbn"        # the ring's tail gate, as the fixture's hierarchy names it
OUTPUTS = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n"]
KICKED = "o1p"
NODE = "xosc.{}"                 # a ring output in the fixture

F_TARGET = 600e6
WORKERS = 2                      # ngspice runs at once
SIDE_CODES = (512, 1536)         # the chosen band's two held codes, rising
SEARCH_STEPS = 4

Q_KICK = 1e-15
KICKS = 40
KICKS_LINEARITY = 4              # at twice the charge, at the first kicks' times, own run
KICK_EDGE = 1e-12                # trapezoid: 1 ps edges, 1 ps flat
KICK_SPACING = 2.618             # periods: the golden fraction spreads the phases
# The low-threshold ring stays at its balance from the operating point for about 16 ns
# (band 8, tt), so a start kick sets it going and the first kick follows 13.5 ns later.
Q_START, T_START = 5e-15, 0.5e-9
T_FIRST_KICK = 14e-9             # the ring has started and settled by then
T_HELD, HELD_PERIODS = 5e-9, 5   # a held run's periods, read from T_HELD
SETTLE = 2.0                     # periods from a kick to its window
MARGIN = 0.02                    # periods before a kick
LEAD = 4.0                       # periods of the windows before the first kick and after the last
DV_TAIL = 5e-3                   # the tail gate's steps for df/dvbn
KV_HOLD = 6                      # periods a step is held
KV_READ = 3                      # periods read at its end
T_MAX_STEP = 20e-12              # 33 ps moves each kick's reading by up to 0.8 ps

PHASES = 16                      # noise operating points over the cycle
TAIL_PHASES = (1,)               # the tail gate's noise moves by under 1e-6 dB over the 16 (tt)
NOISE_SWEEP = "dec 10 1e3 1e9"
F_LO, F_HI, F_LOOP = 10e3, 25e6, 2e6
OFFSETS = {"100k": 100e3, "1m": 1e6}


# ---------------------------------------------------------------- poly stand-ins

# The kit's xhigh poly body is a resistor whose value is an expression of its own voltage, and
# ngspice gives such a resistor no thermal noise (its heads are plain and noisy). The noise
# decks therefore run every xhigh instance as this bench cell: the kit's heads, its body
# equation at the corner's sheet resistance as a plain resistor, and its parasitic caps. The
# kit's voltage and substrate factors (under 0.1% here) are left out, and so is its body's tc,
# which ngspice ignores on the kit cell as well, so the operating point stays the kit's.
# The product netlist keeps the kit cells, and the kick transient runs them.
STANDIN_CELLS = """\
.subckt pn_xhigh_po r0 r1 sub mult=1 w=1 l=1
.param leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ wbody = {weff-0.0672*max(0.69-w,0)}
+ rhead = {188.2/(wbody+1.41)*sw_poly_head_res}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/wbody}
rend1 r0 t1 pnhead r = {rhead}
rend2 t2 r1 pnhead r = {rhead}
rpnbody t1 t2 r = {rbody}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
.model pnhead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends pn_xhigh_po
""" + "".join(f"""\
.subckt pn_xhigh_po{suffix} r0 r1 sub mult=1 l=1
x0 r0 r1 sub pn_xhigh_po l=l w={w} mult=mult
.ends pn_xhigh_po{suffix}
""" for suffix, w in (("_0p35", 0.35), ("_0p69", 0.69), ("_1p41", 1.41), ("_2p85", 2.85),
                      ("_5p73", 5.73))) + """\
.subckt pn_xhigh_po_w r0 r1 sub mult=1 w=1 l=1
x0 r0 r1 sub pn_xhigh_po l=l w=w mult=mult
.ends pn_xhigh_po_w
"""
XHIGH = re.compile(r"\bsky130_fd_pr__res_xhigh_po(_0p35|_0p69|_1p41|_2p85|_5p73)?\b", re.I)
STANDIN_BODY = "x0.rpnbody"      # the body's path inside a stand-in
# currents for the stand-ins' check: instance, its two nodes, from the fixture's top
CHECKED = {"xbias.xrc": ("xbias.g", "0"), "xbias.xrb": ("xbias.ns", "0")}
STANDIN_TOLERANCE = 0.005        # the kit's voltage and substrate factors are under 0.1%
KICK_DROPPED = ("xdac", "xpump")
# the nets they leave, held at their operating point (ip_ref would float)
KICK_HELD = ("itail", "ip_ref", "ib_dac", "ib_pump")


def joined_lines(text):
    """The netlist's lines with continuations joined, comments dropped and 'a = b'
    written 'a=b'."""
    out = []
    for raw in text.splitlines():
        ln = raw.split("$", 1)[0].strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not out:
                raise BenchError(f"netlist: a continuation with no line before it: {raw!r}")
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return [re.sub(r"\s*=\s*", "=", ln) for ln in out]


def standin_netlist(text):
    """text with every xhigh poly instance on the bench's stand-in, and the count."""
    count = 0

    def one(m):
        nonlocal count
        count += 1
        return "pn_xhigh_po" + (m.group(1).lower() if m.group(1) else "_w")

    lines = []
    for ln in text.splitlines():
        if ln.lstrip().lower().startswith((".subckt", ".ends", ".model")) and XHIGH.search(ln):
            raise BenchError(f"netlist defines a kit xhigh cell itself: {ln.strip()!r}")
        lines.append(XHIGH.sub(one, ln))
    return "\n".join(lines) + "\n", count


def cell_paths(texts, cell_prefix):
    """Hierarchical paths (lower case, from the deck's top) of every instance whose
    subcircuit's name starts with cell_prefix. texts: the deck's own text first, then the
    netlists it includes; lines outside any .subckt are the top. An instance of a cell
    defined nowhere (a kit or library cell) is not entered; an instance line with no
    subcircuit fails, and so does an unclosed .subckt."""
    cells, top = {}, []
    for text in texts:
        body = top
        for ln in joined_lines(text):
            word = ln.split()
            key = word[0].lower()
            if key == ".subckt":
                if len(word) < 2 or body is not top:
                    raise BenchError(f"netlist: a .subckt line with no name or inside another: {ln!r}")
                body = cells.setdefault(word[1].lower(), [])
            elif key == ".ends":
                body = top
            elif not key.startswith("."):
                body.append(ln)
        if body is not top:
            raise BenchError("netlist: a .subckt with no .ends")

    paths = []

    def walk(lines, prefix, depth):
        if depth > 20:
            raise BenchError("netlist: subcircuits nested over 20 deep")
        for ln in lines:
            word = ln.split()
            if not word[0].lower().startswith("x"):
                continue
            names = [w for w in word[1:] if "=" not in w]
            if not names:
                raise BenchError(f"netlist: an instance with no subcircuit: {ln!r}")
            path, cell = prefix + [word[0].lower()], names[-1].lower()
            if cell.startswith(cell_prefix):
                paths.append(".".join(path))
            elif cell in cells:
                walk(cells[cell], path, depth + 1)

    walk(top, [], 0)
    return paths


# ---------------------------------------------------------------- the 600 MHz setting

def held_deck(c, band, code, name):
    """The tune fixture at band and code with every block live, started by the start kick,
    to HELD_PERIODS periods after T_HELD; o1's crossings give f_ring."""
    t_end = T_HELD + HELD_PERIODS / F_TARGET * 1.2
    return "\n".join([
        deck_head(c, "pn held run"),
        f".include {ROOT}/bench/tune_fixture.spice",
        step_sources([(band, code)], c["vdd"]),
        f"Ikick 0 {NODE.format(KICKED)} PWL({kick_pwl([], [])})",
        f".save v({NODE.format('o1p')}) v({NODE.format('o1n')})",
        ".control", "set num_threads=1", f"option temp={c['temp']:g}",
        f"tran 2p {t_end:.6e} 0 {T_MAX_STEP:g}",
        "let t_last = time[length(time) - 1]", 'echo "t_last = $&t_last"',
        f"wrdata {name}.dat v({NODE.format('o1p')}) v({NODE.format('o1n')})",
        ".endc", ".end"]) + "\n", t_end


def held_runs(c, settings, name):
    """f_ring at each (band, code), one held run each, WORKERS at once."""
    def one(k, band, code):
        run = f"{name}_{k}"
        text, t_end = held_deck(c, band, code, run)
        ngspice(c, run, text, timeout_min=20)
        cols = [f"v({NODE.format('o1p')})", f"v({NODE.format('o1n')})"]
        w = measure.read_wrdata(c["dir"] / f"{run}.dat", cols)
        t = w["scale"]
        if t[-1] < t_end * (1 - 1e-6):
            raise BenchError(f"{run}: stopped at {t[-1]:g} s, before {t_end:g} s")
        rise = measure.crossings(t, w[cols[0]] - w[cols[1]], 0.0, "rise")
        rise = rise[rise >= T_HELD]
        if rise.size < HELD_PERIODS // 2 + 1:
            raise BenchError(f"{run}: band {band} code {code}: {rise.size} rising crossings "
                             f"after {T_HELD:g} s")
        return (rise.size - 1) / (rise[-1] - rise[0])

    return dict(zip(settings, together(
        [lambda k=k, s=s: one(k, *s) for k, s in enumerate(settings)], WORKERS)))


def setting(c, target=F_TARGET):
    """Band and code for target from held runs: the search bands at mid code place the
    target among the bands, then that band is held at both side codes at once and the code
    interpolated. A target outside the band's codes moves it one band that way."""
    top = 2 ** BAND_BITS - 1
    seen = held_runs(c, [(b, MID_CODE) for b in SEARCH_BANDS], "pn_search")
    mids = sorted(SEARCH_BANDS)
    x = band_position(mids, [seen[(b, MID_CODE)] for b in mids], target)
    band, tried = int(round(min(max(x, 0.0), top))), []
    for step in range(SEARCH_STEPS):
        seen.update(held_runs(c, [(band, k) for k in SIDE_CODES if (band, k) not in seen],
                              f"pn_band{step}"))
        tried.append(band)
        points = {k: (v, 0.0) for k, v in seen.items() if k[0] == band}
        f_side = [seen[(band, k)] for k in SIDE_CODES]
        if f_side[0] >= f_side[1]:
            raise BenchError(f"band {band}: {f_side[0]:g} Hz at code {SIDE_CODES[0]} and "
                             f"{f_side[1]:g} Hz at code {SIDE_CODES[1]}")
        try:
            code = code_for(points, band, target)
        except BenchError:
            code = None
        if code is not None:
            return band, code, {k[1]: v[0] for k, v in points.items()}, seen
        band += 1 if target > f_side[1] else -1
        if not 0 <= band <= top or band in tried:
            break
    raise BenchError(f"no band and code for {target:g} Hz in bands {tried}: "
                     + ", ".join(f"{k}: {v / 1e6:.5g} MHz" for k, v in sorted(seen.items())))


# ---------------------------------------------------------------- the kick transient

def kick_schedule(period, linearity=False):
    """Kick times and charges, then the tail gate's two steps. The linearity run repeats
    the first kicks at twice the charge, so that its first kick meets the ring at exactly
    the phase of the main run's first, and the others within the shifts before them."""
    n, q = (KICKS_LINEARITY, 2 * Q_KICK) if linearity else (KICKS, Q_KICK)
    times = T_FIRST_KICK + KICK_SPACING * period * np.arange(n)
    charges = np.full(n, q)
    t_up = times[-1] + LEAD * period + period
    if linearity:
        return times, charges, t_up, t_up, t_up
    t_down = t_up + KV_HOLD * period
    return times, charges, t_up, t_down, t_down + KV_HOLD * period


def kick_pwl(times, charges):
    pts = ["0 0"]
    for t, q in zip([T_START, *times], [Q_START, *charges]):
        i = q / (2 * KICK_EDGE)
        pts += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {i:.6e}",
                f"{t + 2 * KICK_EDGE:.6e} {i:.6e}", f"{t + 3 * KICK_EDGE:.6e} 0"]
    return " ".join(pts)


def fixture_without(text, names):
    """The fixture's text less the instances named (with their continuation lines)."""
    out, drop, found = [], False, set()
    for ln in text.splitlines():
        word = ln.split()
        if ln.startswith("+"):
            if not drop:
                out.append(ln)
            continue
        drop = bool(word) and word[0].lower() in names
        if drop:
            found.add(word[0].lower())
        else:
            out.append(ln)
    missing = sorted(set(names) - found)
    if missing:
        raise BenchError(f"fixture: no instance {', '.join(missing)}")
    return "\n".join(out) + "\n"


def kick_deck(c, band, code, period, name, op, linearity=False):
    """The tune fixture at band and code, the tail gate held at its operating point (the
    ring's noise group holds it too), then stepped by +-DV_TAIL. Held so, the DAC and the
    pump reach the ring no more, and they are left out, the nets they leave held at their
    own operating point: they were half the transient's devices."""
    times, charges, t_up, t_down, t_end = kick_schedule(period, linearity)
    edge = 50e-12
    step = ("0 0" if linearity else
            f"0 0 {t_up:.6e} 0 {t_up + edge:.6e} {DV_TAIL:g} {t_down:.6e} {DV_TAIL:g} "
            f"{t_down + edge:.6e} {-DV_TAIL:g}")
    nodes = [NODE.format(o) for o in OUTPUTS] + [TAIL_GATE]
    vecs = " ".join(f"v({n})" for n in nodes)
    fixture = fixture_without((ROOT / "bench/tune_fixture.spice").read_text(), KICK_DROPPED)
    (c["dir"] / "pn_kick_fixture.spice").write_text(fixture)
    return "\n".join([
        deck_head(c, "pn kick transient"),
        f".include {c['dir'] / 'pn_kick_fixture.spice'}",
        step_sources([(band, code)], c["vdd"]),
        *[f"Vheld_{n} {n} 0 dc {op[n]:.9g}" for n in KICK_HELD],
        f"Rhold {TAIL_GATE} hold 1e-3",
        f"Vhold hold hstep dc {op['vbn']:.9g}",
        f"Vstep hstep 0 PWL({step})",
        f"Ikick 0 {NODE.format(KICKED)} PWL({kick_pwl(times, charges)})",
        f".save {vecs}",
        ".control", "set num_threads=1",
        f"option temp={c['temp']:g}",
        f"tran 2p {t_end:.6e} 0 {T_MAX_STEP:g}",
        f"let t_last = time[length(time) - 1]",
        'echo "t_last = $&t_last"',
        f"wrdata {name}.dat {vecs}",
        ".endc", ".end"]) + "\n", (times, charges, t_up, t_down, t_end)


def op_deck(c, band, code, tag):
    """The whole fixture's operating point at band and code: the tail gate, itail and the
    checked instances' V/I."""
    return "\n".join([
        deck_head(c, f"pn operating point, {tag}"),
        f".include {ROOT}/bench/tune_fixture.spice",
        step_sources([(band, code)], c["vdd"]),
        ".control", "set num_threads=1", f"option temp={c['temp']:g}", "op",
        f"let vb = v({TAIL_GATE})", f'echo "pn_op {tag} vbn = $&vb"',
        *[ln for n in KICK_HELD for ln in (f"let v_{n} = v({n})",
                                             f'echo "pn_op {tag} {n} = $&v_{n}"')],
        *vi_lines(tag), ".endc", ".end"]) + "\n"


def operating_points(c, c_noise, band, code):
    """The operating point on the kit cells and on the stand-ins, side by side."""
    def one(cc, tag):
        stdout, _ = ngspice(c, f"pn_op_{tag}", op_deck(cc, band, code, tag), timeout_min=10)
        got = {}
        for ln in stdout.splitlines():
            if ln.startswith(f"pn_op {tag} ") and "=" in ln:
                key, val = ln[len(f"pn_op {tag} "):].split("=", 1)
                try:
                    got[key.strip()] = float(val)
                except ValueError:
                    raise BenchError(f"unreadable operating point line {ln!r}") from None
        missing = [k for k in ("vbn", *KICK_HELD) if k not in got]
        if missing:
            raise BenchError(f"no {tag} operating point of {', '.join(missing)}")
        got["vi"] = read_vi(stdout, tag)
        return got

    return together([lambda: one(c, "kit"), lambda: one(c_noise, "standin")], WORKERS)


def isf_samples(wave, sched, period):
    """Gamma/q_max at each kick's phase, from the crossings of the four differential
    outputs, rising and falling."""
    times, charges, t_up, _, t_end = sched
    t = wave["scale"]
    if t[-1] < t_end * (1 - 1e-6):
        raise BenchError(f"a kick transient stopped at {t[-1]:g} s, before {t_end:g} s")
    diff = {k: wave[f"v({NODE.format(k)}p)"] - wave[f"v({NODE.format(k)}n)"]
            for k in ("o1", "o2", "o3", "o4")}
    series = [measure.crossings(t, diff[k], 0.0, e) for k in diff for e in ("rise", "fall")]
    series = [s[s < t_up] for s in series]
    r = pn.kick_shifts(series, times, period, SETTLE * period, MARGIN * period, LEAD * period)
    r["g"] = -pn.TWO_PI * r["shift"] / r["period"] / charges
    r["diff"] = diff
    return r


def kick_analysis(wave, sched, wave2, sched2, period):
    times, charges, t_up, t_down, t_end = sched
    t = wave["scale"]
    r = isf_samples(wave, sched, period)
    T, g, diff = r["period"], r["g"], r["diff"]
    c0, rms = pn.isf_terms(r["phase"], g)

    # linearity: the 2 fC kicks against the 1 fC ISF at their own phases
    r2 = isf_samples(wave2, sched2, period)
    g1 = pn.periodic_interp(r["phase"], g, r2["phase"])
    scale = float(np.sum(r2["g"] * g1) / np.sum(g1 ** 2))

    # the tail gate's steps: periods over the last KV_READ of each hold
    rise = measure.crossings(t, diff["o1"], 0.0, "rise")

    def f_at(t_hi):
        e = rise[(rise > t_hi - (KV_READ + 0.5) * T) & (rise <= t_hi)]
        if e.size < KV_READ:
            raise BenchError(f"tail gate step: {e.size} periods before {t_hi:g} s")
        return (e.size - 1) / (e[-1] - e[0])

    f_up, f_down = f_at(t_down), f_at(t_end)
    kv = (f_up - f_down) / (2 * DV_TAIL)

    # one unkicked cycle before the first kick, sampled for the noise points
    ref = rise[rise < times[0] - MARGIN * T]
    if ref.size < 2:
        raise BenchError("no whole cycle before the first kick")
    t0 = ref[-2]
    fine = np.arange(256) / 256
    samples = {n: np.interp(t0 + fine * T, t, wave[f"v({n})"])
               for n in [NODE.format(o) for o in OUTPUTS] + [TAIL_GATE]}
    theta = {o: pn.fundamental_phase(pn.TWO_PI * fine, samples[NODE.format(o)]) for o in OUTPUTS}
    delta = {o: (theta[o] - theta[KICKED]) % pn.TWO_PI for o in OUTPUTS}
    phases = np.arange(PHASES) / PHASES
    held = {n: np.interp(t0 + phases * T, t, wave[f"v({n})"]) for n in samples}
    return {"period": T, "f_ring": 1 / T, "c0": c0, "rms": rms, "isf": (r["phase"], g),
            "linearity_pct": (scale - 1) * 100, "kv": kv, "f_up": f_up,
            "f_down": f_down, "phase": r["phase"], "g": g, "charge": charges,
            "phase2": r2["phase"], "g2": r2["g"], "phase_miss2": (r2["phase"][:2] - r["phase"][:2] + math.pi) % pn.TWO_PI - math.pi,
            "residual": max(r["residual"], r2["residual"]), "delta": delta,
            "held": held, "noise_phase": pn.TWO_PI * phases}


# ---------------------------------------------------------------- the noise points

def vi_lines(tag):
    """Echo each checked instance's V/I at the operating point, from its first head's
    current (a plain resistor in the kit cell and the stand-in alike)."""
    lines = []
    for inst, (a, b) in CHECKED.items():
        v = f"v({a})" if b == "0" else f"(v({a})-v({b}))"
        key = inst.replace(".", "_")
        lines += [f"let vi_{key} = {v}/@r.{inst}.x0.rend1[i]",
                  f'echo "pn_vi {tag} {inst} = $&vi_{key}"']
    return lines


def read_vi(text, tag):
    got = {}
    for ln in text.splitlines():
        if ln.startswith(f"pn_vi {tag} ") and "=" in ln:
            key, val = ln[len(f"pn_vi {tag} "):].split("=", 1)
            try:
                got[key.strip()] = float(val)
            except ValueError:
                raise BenchError(f"unreadable V/I line {ln!r}") from None
    missing = [k for k in CHECKED if k not in got]
    if missing:
        raise BenchError(f"no {tag} V/I for {', '.join(missing)}")
    return got


def noise_deck(c, band, code, held, js, name, bodies):
    """The fixture at band and code, every ring output held by a source at its value at
    each phase of js. With the tail gate held too: the gate's ac gain into each output
    (1 kHz) and the short-circuit noise current into o1p (and at the first phase into
    every output). Then the gate set free: its own noise voltage, with the stand-ins'
    bodies' shares (bodies: their paths)."""
    nodes = [NODE.format(o) for o in OUTPUTS]
    lines = [deck_head(c, "pn noise points"),
             f".include {ROOT}/bench/tune_fixture.spice",
             step_sources([(band, code)], c["vdd"]),
             "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k noisy=0",
             f"Rhold {TAIL_GATE} hold 1e-3 noisy=0", "Vhold hold 0 dc 0 ac 1"]
    for k, n in enumerate(nodes):
        lines += [f"Vh{k} {n} 0 dc 0", f"Hs{k} s{k} 0 Vh{k} 1"]
    lines += [".control", "set num_threads=1", f"option temp={c['temp']:g}"]
    count, outs = 0, {}
    for j in js:
        for k, n in enumerate(nodes):
            lines.append(f"alter vh{k} dc = {held[n][j]:.9g}")
        lines += [f"alter vhold dc = {held[TAIL_GATE][j]:.9g}", "alter vhold ac = 1",
                  "alter rhold = 1e-3", "ac lin 1 1e3 1e3"]
        for k in range(len(nodes)):
            lines += [f"let gain = real(v(s{k}))", f'echo "pn_gain {j} {k} = $&gain"']
        lines.append("alter vhold ac = 0")
        which = range(len(nodes)) if j == 0 else [OUTPUTS.index(KICKED)]
        spectra = []
        for k in which:
            lines.append(f"noise v(s{k}) vnin {NOISE_SWEEP}")
            count += 1
            spectra.append(f"noise{2 * count - 1}.onoise_spectrum")
            outs.setdefault(j, []).append(OUTPUTS[k])
        if j in TAIL_PHASES:
            lines.append("alter rhold = 1e12")
            lines.append(f"noise v({TAIL_GATE}) vnin {NOISE_SWEEP} 1")
            count += 1
            spectra.append(f"noise{2 * count - 1}.onoise_spectrum")
            spectra += [f"noise{2 * count - 1}.onoise_r.{b}.{STANDIN_BODY}" for b in bodies]
        lines.append(f"wrdata {name}_n{j}.dat " + " ".join(spectra))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outs


def read_gains(text, js, count):
    """The ac gains echoed as 'pn_gain j k = value'."""
    got = {}
    for ln in text.splitlines():
        if ln.startswith("pn_gain ") and "=" in ln:
            key, val = ln[8:].split("=", 1)
            try:
                got[tuple(int(x) for x in key.split())] = float(val)
            except ValueError:
                raise BenchError(f"unreadable gain line {ln!r}") from None
    missing = [(j, k) for j in js for k in range(count) if (j, k) not in got]
    if missing:
        raise BenchError(f"no ac gain for (phase, output) {missing[:4]}")
    return {j: np.array([got[(j, k)] for k in range(count)]) for j in js}


def standin_corner(c):
    """The noise decks' corner: the cells and the oscillator with every xhigh poly
    instance on the stand-in, and the stand-ins' body paths."""
    cells, n_cells = standin_netlist(Path(c["netlist"]).read_text())
    osc_path = Path(c.get("osc", ROOT / "spice/txpll_osc.spice"))
    osc, n_osc = standin_netlist(osc_path.read_text())
    (c["dir"] / "pn_cells.spice").write_text(cells + "\n* pn noise stand-ins\n" + STANDIN_CELLS)
    (c["dir"] / "pn_osc.spice").write_text(osc)
    fixture = (ROOT / "bench/tune_fixture.spice").read_text()
    bodies = cell_paths([fixture, cells, osc], "pn_xhigh_po")
    if len(bodies) != n_cells + n_osc:
        raise BenchError(f"{n_cells + n_osc} xhigh instances in the netlist, "
                         f"{len(bodies)} placed in the fixture")
    if not bodies:
        raise BenchError("no xhigh poly instance in the netlist")
    return dict(c, netlist=str(c["dir"] / "pn_cells.spice"),
                osc=c["dir"] / "pn_osc.spice"), bodies


def noise_points(c, c_noise, bodies, band, code, kick):
    held = kick["held"]
    groups = [list(range(PHASES))[k::WORKERS] for k in range(WORKERS)]

    def one(k, js):
        name = f"pn_noise{k}"
        text, outs = noise_deck(c_noise, band, code, held, js, name, bodies)
        stdout, _ = ngspice(c, name, text, timeout_min=40)
        gains = read_gains(stdout, js, len(OUTPUTS))
        res = {}
        for j in js:
            cols = outs[j] + (["tail_gate"] + bodies if j in TAIL_PHASES else [])
            w = measure.read_wrdata(c["dir"] / f"{name}_n{j}.dat", cols)
            res[j] = {"gain": gains[j], "f": w["scale"],
                      "spectra": {n: w[n] ** 2 for n in cols}}
        return res

    out = {}
    for r in together([lambda k=k, js=js: one(k, js) for k, js in enumerate(groups)], WORKERS):
        out.update(r)
    out["bodies"] = bodies
    return out


# ---------------------------------------------------------------- figures

def figures(kick, noise):
    f = noise[0]["f"]
    f_ring = kick["f_ring"]
    phi = kick["noise_phase"]
    isf = kick["isf"]
    s_node = np.array([noise[j]["spectra"][KICKED] for j in range(PHASES)])
    s_gate = np.array([noise[j]["spectra"]["tail_gate"] for j in TAIL_PHASES])
    if np.any(s_node <= 0) or np.any(s_gate <= 0):
        raise BenchError("a noise spectrum is not positive")

    # ring devices: o1p's noise at every phase stands for every output, each at its own
    # phase lag, so the eight nodes give eight times one node's L
    g = pn.periodic_interp(*isf, phi)
    s_white = pn.interp_loglog(f, s_node, f_ring)
    grid = np.geomspace(F_LO, F_HI, 61)
    s_low = pn.interp_loglog(f, s_node, grid).reshape(PHASES, grid.size)
    l_ring = len(OUTPUTS) * pn.node_l(g, s_low, s_white, grid)
    l_white = len(OUTPUTS) * pn.node_l(g, np.outer(s_white, np.ones(grid.size)), s_white, grid)

    # symmetry at the first phase: each output against o1p at the phase it copies
    sym = []
    for o in OUTPUTS:
        if o in noise[0]["spectra"]:
            lag = kick["delta"][o]
            j = int(round((-lag % pn.TWO_PI) / pn.TWO_PI * PHASES)) % PHASES
            a = pn.interp_loglog(f, noise[0]["spectra"][o], 1e6)
            b = pn.interp_loglog(f, s_node[j], 1e6)
            sym.append(10 * math.log10(a / b))

    # tail: the gate's noise, averaged over the phases, times Kv, with and without the
    # stand-ins' bodies (the kit cells' own noise is the latter)
    sv = np.mean(s_gate, axis=0)
    bodies = {b: np.mean([noise[j]["spectra"][b] for j in TAIL_PHASES], axis=0)
              for b in noise["bodies"]}
    sv_kit = pn.without_shares(sv, list(bodies.values()))
    l_tail = pn.tail_l(kick["kv"], pn.interp_loglog(f, sv, grid), grid)
    l_tail_kit = pn.tail_l(kick["kv"], pn.interp_loglog(f, sv_kit, grid), grid)
    g_nodes = np.array([pn.periodic_interp(*isf, phi - kick["delta"][o]) for o in OUTPUTS])
    gain = np.array([noise[j]["gain"] for j in range(PHASES)]).T
    kv_isf = pn.kv_from_isf(g_nodes, gain)

    l_total = l_ring + l_tail
    curves = {"ring": l_ring, "tail": l_tail, "total": l_total, "ring_white": l_white,
              "tail_kit": l_tail_kit, "total_kit": l_ring + l_tail_kit}
    out = dict(curves, f=grid, kv_isf=kv_isf, sv=sv, sv_kit=sv_kit, f_noise=f,
               symmetry_db=sym)
    for key, fx in OFFSETS.items():
        for name, l_lin in curves.items():
            out[f"l{key}_{name}"] = float(pn.dbc(pn.interp_loglog(grid, l_lin, fx)))
        out[f"vbn_{key}"] = float(math.sqrt(pn.interp_loglog(f, sv, fx)))
        out[f"vbn_kit_{key}"] = float(math.sqrt(pn.interp_loglog(f, sv_kit, fx)))
    out["body_nv_1m"] = {b: float(math.sqrt(np.interp(math.log(1e6), np.log(f), v)))
                         for b, v in bodies.items()}
    for key in ("ring", "tail", "total", "tail_kit", "total_kit"):
        out[f"jitter_{key}"] = pn.jitter_s(grid, curves[key], f_ring, F_LOOP, F_LO, F_HI)
    return out


# ---------------------------------------------------------------- the bench

def run_bench(c):
    t_start = time.time()
    if c.get("preset"):
        (band, code), held_f, seen = c["preset"], {}, {}
    else:
        band, code, held_f, seen = setting(c)
    period = 1 / F_TARGET
    nodes = [NODE.format(o) for o in OUTPUTS] + [TAIL_GATE]
    c_noise, bodies = standin_corner(c)
    op_kit, op_standin = operating_points(c, c_noise, band, code)
    for inst in CHECKED:
        if abs(op_standin["vi"][inst] / op_kit["vi"][inst] - 1) > STANDIN_TOLERANCE:
            raise BenchError(f"{inst}: {op_standin['vi'][inst]:.6g} ohm on the stand-in "
                             f"against {op_kit['vi'][inst]:.6g} ohm on the kit cell")
    runs = {}

    def transient(name, linearity):
        text, sched = kick_deck(c, band, code, period, name, op_kit, linearity)
        ngspice(c, name, text, timeout_min=60)
        runs[name] = (measure.read_wrdata(c["dir"] / f"{name}.dat", [f"v({n})" for n in nodes]),
                      sched)

    together([lambda: transient("pn_kick", False), lambda: transient("pn_linearity", True)],
             WORKERS)
    kick = kick_analysis(*runs["pn_kick"], *runs["pn_linearity"], period)
    noise = noise_points(c, c_noise, bodies, band, code, kick)
    fig = figures(kick, noise)

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"f_ring_mhz = {kick['f_ring'] / 1e6:.5g}")
    print("note: band and code "
          + (f"interpolated from held runs of band {band} at code "
             + " and ".join(f"{k} ({v / 1e6:.5g} MHz)" for k, v in sorted(held_f.items()))
             + f", {len(seen)} held runs in all"
             if held_f else "given (design-time)")
          + "; f_ring from the kick transient's unkicked periods, tail gate held at its "
          "operating point")
    print(f"l100k_ring_dbc = {fig['l100k_ring']:.4g}")
    print(f"l1m_ring_dbc = {fig['l1m_ring']:.4g}")
    print(f"l100k_tail_dbc = {fig['l100k_tail']:.4g}")
    print(f"l1m_tail_dbc = {fig['l1m_tail']:.4g}")
    print(f"l100k_dbc = {fig['l100k_total']:.4g}")
    print(f"l1m_dbc = {fig['l1m_total']:.4g}")
    print(f"l1m_ring_white_dbc = {fig['l1m_ring_white']:.4g}")
    print(f"l100k_tail_kit_dbc = {fig['l100k_tail_kit']:.4g}")
    print(f"l1m_tail_kit_dbc = {fig['l1m_tail_kit']:.4g}")
    print(f"l1m_kit_dbc = {fig['l1m_total_kit']:.4g}")
    print(f"jitter_tail_kit_ps = {fig['jitter_tail_kit'] * 1e12:.4g}")
    print(f"note: *_kit: the tail without the thermal noise of the xhigh poly bodies, as the "
          f"kit cells give it in ngspice; the other tail figures carry it through the noise "
          f"decks' {len(noise['bodies'])} stand-ins")
    print(f"jitter_ring_ps = {fig['jitter_ring'] * 1e12:.4g}")
    print(f"jitter_tail_ps = {fig['jitter_tail'] * 1e12:.4g}")
    print(f"jitter_ps = {fig['jitter_total'] * 1e12:.4g}")
    print(f"note: jitter at clk_out (equal to the ring's in time) behind a first-order "
          f"{F_LOOP / 1e6:g} MHz loop, {F_LO / 1e3:g} kHz to {F_HI / 1e6:g} MHz; all L and "
          "jitter figures are estimates from the ISF and .noise")
    print(f"gamma_rms_rad_per_fc = {kick['rms'] * 1e-15:.4g}")
    print(f"gamma_dc_rad_per_fc = {kick['c0'] * 1e-15:.4g}")
    print(f"gamma_dc_over_rms = {kick['c0'] / kick['rms']:.3g}")
    print(f"linearity_error_pct = {kick['linearity_pct']:.3g}")
    print(f"note: gamma_*: Gamma/q_max of {KICKED} over the cycle, {KICKS} kicks of "
          f"{Q_KICK * 1e15:g} fC, linear between them; linearity_error_pct: a run of "
          f"{KICKS_LINEARITY} kicks of {2 * Q_KICK * 1e15:g} fC at the first kicks' times "
          f"against that at their own phases (the second "
          f"{kick['phase_miss2'][1]:+.3f} rad from the 1 fC one's), least-squares scale minus one")
    print(f"vbn_nv_100k = {fig['vbn_100k'] * 1e9:.4g}")
    print(f"vbn_nv_1m = {fig['vbn_1m'] * 1e9:.4g}")
    print(f"vbn_kit_nv_1m = {fig['vbn_kit_1m'] * 1e9:.4g}")
    print("note: xhigh poly bodies on vbn at 1 MHz (nV/rtHz): " + ", ".join(
        f"{b} {v * 1e9:.3g}" for b, v in sorted(fig["body_nv_1m"].items(), key=lambda x: -x[1])))
    for inst in CHECKED:
        kit, standin = op_kit["vi"][inst], op_standin["vi"][inst]
        print(f"note: {inst} V/I at the operating point {kit / 1e3:.5g} kOhm on the kit cell "
              f"and {standin / 1e3:.5g} kOhm on the stand-in")
    worst = max(abs(op_standin["vi"][k] / op_kit["vi"][k] - 1) for k in CHECKED)
    print(f"standin_error_pct = {100 * worst:.3g}")
    print(f"note: tail gate {op_kit['vbn']:.5g} V and itail {op_kit['itail']:.5g} V at the "
          f"operating point on the kit cells, {op_standin['vbn']:.5g} V and "
          f"{op_standin['itail']:.5g} V on the stand-ins")
    print(f"dfdvbn_ghz_per_v = {kick['kv'] / 1e9:.4g}")
    print(f"dfdvbn_isf_ghz_per_v = {fig['kv_isf'] / 1e9:.4g}")
    print(f"note: dfdvbn from the tail gate held at +-{DV_TAIL * 1e3:g} mV in the kick "
          "transient; dfdvbn_isf from the ISF and each output's current per volt of the gate "
          "at the noise points, the check of the ISF's scale and sign")
    print(f"symmetry_worst_db = {pn.worst_db(fig['symmetry_db']):.3g}")
    print(f"note: symmetry_worst_db: each output's noise current at 1 MHz against {KICKED}'s at "
          f"the phase it copies, {len(fig['symmetry_db'])} outputs at one phase")
    print(f"kick_residual_fs = {kick['residual'] * 1e15:.3g}")

    record = {"run": c.get("form", "signoff"), "corner": c["name"], "band": band, "code": code,
              "f_ring": kick["f_ring"], "f": fig["f"].tolist(), "ring": fig["ring"].tolist(),
              "tail": fig["tail"].tolist(), "total": fig["total"].tolist(),
              "tail_kit": fig["tail_kit"].tolist(),
              "ring_white": fig["ring_white"].tolist(),
              "isf": {"phase": kick["phase"].tolist(), "g": kick["g"].tolist(),
                      "phase2": kick["phase2"].tolist(), "g2": kick["g2"].tolist()},
              "vbn": {"f": fig["f_noise"].tolist(), "sv": fig["sv"].tolist(),
                      "sv_kit": fig["sv_kit"].tolist()},
              "kv": kick["kv"], "kv_isf": fig["kv_isf"]}
    (c["dir"] / "pn.json").write_text(json.dumps(record, indent=1))
    print(f"bench_minutes = {(time.time() - t_start) / 60:.3g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the pn bench of txpll")
    ap.add_argument("--corner", help="design-time run at this corner, outside signoff")
    ap.add_argument("--dir", default="build/pn", help="design-time run folder")
    ap.add_argument("--band", type=int, help="design-time: band, skipping the search")
    ap.add_argument("--code", type=int, help="design-time: code, with --band")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            c = local_corner(args.corner, Path(args.dir).resolve() / args.corner, [])
            c["form"] = "design-time"
            if args.band is not None:
                c["preset"] = (args.band, args.code)
        else:
            if args.band is not None:
                raise BenchError("--band is a design-time option (with --corner)")
            c = corner()
        run_bench(c)
    except (BenchError, measure.MeasureError, pn.PhaseNoiseError) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
