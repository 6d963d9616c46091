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
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from tools import phasenoise as pn  # noqa: E402
from bench.run import BenchError, corner, deck_head, local_corner, ngspice, together  # noqa: E402
from bench.loop import (MID_CODE, band_search, code_for, cpu_minutes, ring_runs,  # noqa: E402
                        step_sources)


# ---------------------------------------------------------------- constants

TAIL_GATE = "xosc.xr.vbn"        # the ring's tail gate, as the fixture's hierarchy names it
OUTPUTS = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n"]
KICKED = "o1p"
NODE = "xosc.{}"                 # a ring output in the fixture

F_TARGET = 600e6
WORKERS = 2                      # ngspice runs at once
SIDE_CODES = (512, 1536)         # the second held code of the chosen band

Q_KICK = 1e-15
KICKS = 28
KICKS_LINEARITY = 4              # at twice the charge, at the first kicks' times, own run
KICK_EDGE = 1e-12                # trapezoid: 1 ps edges, 1 ps flat
KICK_SPACING = 2.618             # periods: the golden fraction spreads the phases
T_FIRST_KICK = 22e-9             # the ring has started and settled by then
SETTLE = 2.0                     # periods from a kick to its window
MARGIN = 0.02                    # periods before a kick
LEAD = 4.0                       # periods of the windows before the first kick and after the last
DV_TAIL = 5e-3                   # the tail gate's steps for df/dvbn
KV_HOLD = 6                      # periods a step is held
KV_READ = 3                      # periods read at its end
T_MAX_STEP = 20e-12              # 33 ps moves each kick's reading by up to 0.8 ps

PHASES = 16                      # noise operating points over the cycle
NOISE_SWEEP = "dec 10 1e3 1e9"
F_LO, F_HI, F_LOOP = 10e3, 25e6, 2e6
OFFSETS = {"100k": 100e3, "1m": 1e6}


# ---------------------------------------------------------------- the 600 MHz setting

def setting(c, target=F_TARGET):
    """Band and code for target: the loop bench's held band search at mid code, then the
    chosen band held at a second code on the target's side, the code interpolated."""
    band, seen, _ = band_search(c, target, workers=WORKERS)
    f_mid = seen[band][0]
    side = SIDE_CODES[0] if f_mid > target else SIDE_CODES[1]
    res, _ = ring_runs(c, [(c["temp"], [(band, side)])], "pn_code", workers=WORKERS)
    points = {(band, MID_CODE): seen[band], (band, side): res[0][(band, side)]}
    code = code_for(points, band, target)
    return band, code, {k[1]: v[0] for k, v in points.items()}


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
    for t, q in zip(times, charges):
        i = q / (2 * KICK_EDGE)
        pts += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {i:.6e}",
                f"{t + 2 * KICK_EDGE:.6e} {i:.6e}", f"{t + 3 * KICK_EDGE:.6e} 0"]
    return " ".join(pts)


def kick_deck(c, band, code, period, name, linearity=False):
    """The tune fixture at band and code; the tail gate is held at its own operating point
    (the ring's noise group holds it too), then stepped by +-DV_TAIL."""
    times, charges, t_up, t_down, t_end = kick_schedule(period, linearity)
    edge = 50e-12
    step = ("0 0" if linearity else
            f"0 0 {t_up:.6e} 0 {t_up + edge:.6e} {DV_TAIL:g} {t_down:.6e} {DV_TAIL:g} "
            f"{t_down + edge:.6e} {-DV_TAIL:g}")
    nodes = [NODE.format(o) for o in OUTPUTS] + [TAIL_GATE]
    vecs = " ".join(f"v({n})" for n in nodes)
    return "\n".join([
        deck_head(c, "pn kick transient"),
        f".include {ROOT}/bench/tune_fixture.spice",
        step_sources([(band, code)], c["vdd"]),
        f"Rhold {TAIL_GATE} hold 1e12",
        "Vhold hold hstep dc 0",
        f"Vstep hstep 0 PWL({step})",
        f"Ikick 0 {NODE.format(KICKED)} PWL({kick_pwl(times, charges)})",
        f".save {vecs}",
        ".control", "set num_threads=1",
        f"option temp={c['temp']:g}",
        "op",
        f"let vb = v({TAIL_GATE})",
        'echo "tail_gate_op = $&vb"',
        "alter vhold dc = $&vb",
        "alter rhold = 1e-3",
        f"tran 2p {t_end:.6e} 0 {T_MAX_STEP:g}",
        f"let t_last = time[length(time) - 1]",
        'echo "t_last = $&t_last"',
        f"wrdata {name}.dat {vecs}",
        ".endc", ".end"]) + "\n", (times, charges, t_up, t_down, t_end)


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

def noise_deck(c, band, code, held, js, name):
    """The fixture at band and code, every ring output held by a source at its value at
    each phase of js. With the tail gate held too: the gate's ac gain into each output
    (1 kHz) and the short-circuit noise current into o1p (and at the first phase into
    every output). Then the gate set free: its own noise voltage."""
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
        lines += ["alter rhold = 1e12",
                  f"noise v({TAIL_GATE}) vnin {NOISE_SWEEP}"]
        count += 1
        spectra.append(f"noise{2 * count - 1}.onoise_spectrum")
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


def noise_points(c, band, code, kick):
    held = kick["held"]
    groups = [list(range(PHASES))[k::WORKERS] for k in range(WORKERS)]

    def one(k, js):
        name = f"pn_noise{k}"
        text, outs = noise_deck(c, band, code, held, js, name)
        stdout, _ = ngspice(c, name, text, timeout_min=20)
        gains = read_gains(stdout, js, len(OUTPUTS))
        res = {}
        for j in js:
            cols = outs[j] + ["tail_gate"]
            w = measure.read_wrdata(c["dir"] / f"{name}_n{j}.dat", cols)
            res[j] = {"gain": gains[j], "f": w["scale"],
                      "spectra": {n: w[n] ** 2 for n in cols}}
        return res

    out = {}
    for r in together([lambda k=k, js=js: one(k, js) for k, js in enumerate(groups)], WORKERS):
        out.update(r)
    return out


# ---------------------------------------------------------------- figures

def figures(kick, noise):
    f = noise[0]["f"]
    f_ring = kick["f_ring"]
    phi = kick["noise_phase"]
    isf = kick["isf"]
    s_node = np.array([noise[j]["spectra"][KICKED] for j in range(PHASES)])
    s_gate = np.array([noise[j]["spectra"]["tail_gate"] for j in range(PHASES)])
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

    # tail: the gate's noise, averaged over the phases, times Kv
    sv = np.mean(s_gate, axis=0)
    l_tail = pn.tail_l(kick["kv"], pn.interp_loglog(f, sv, grid), grid)
    g_nodes = np.array([pn.periodic_interp(*isf, phi - kick["delta"][o]) for o in OUTPUTS])
    gain = np.array([noise[j]["gain"] for j in range(PHASES)]).T
    kv_isf = pn.kv_from_isf(g_nodes, gain)

    l_total = l_ring + l_tail
    out = {"f": grid, "ring": l_ring, "tail": l_tail, "total": l_total, "ring_white": l_white,
           "kv_isf": kv_isf, "sv": sv, "f_noise": f, "symmetry_db": sym}
    for key, fx in OFFSETS.items():
        out[f"l{key}_ring"] = float(pn.dbc(pn.interp_loglog(grid, l_ring, fx)))
        out[f"l{key}_tail"] = float(pn.dbc(pn.interp_loglog(grid, l_tail, fx)))
        out[f"l{key}_total"] = float(pn.dbc(pn.interp_loglog(grid, l_total, fx)))
        out[f"l{key}_ring_white"] = float(pn.dbc(pn.interp_loglog(grid, l_white, fx)))
        out[f"vbn_{key}"] = float(math.sqrt(pn.interp_loglog(f, sv, fx)))
    for key, l_lin in (("ring", l_ring), ("tail", l_tail), ("total", l_total)):
        out[f"jitter_{key}"] = pn.jitter_s(grid, l_lin, f_ring, F_LOOP, F_LO, F_HI)
    return out


# ---------------------------------------------------------------- the bench

def run_bench(c):
    t_start = time.time()
    if c.get("preset"):
        (band, code), held_f = c["preset"], {}
    else:
        band, code, held_f = setting(c)
    period = 1 / F_TARGET
    nodes = [NODE.format(o) for o in OUTPUTS] + [TAIL_GATE]
    runs = {}

    def transient(name, linearity):
        text, sched = kick_deck(c, band, code, period, name, linearity)
        ngspice(c, name, text, timeout_min=30)
        runs[name] = (measure.read_wrdata(c["dir"] / f"{name}.dat", [f"v({n})" for n in nodes]),
                      sched)

    together([lambda: transient("pn_kick", False), lambda: transient("pn_linearity", True)],
             WORKERS)
    kick = kick_analysis(*runs["pn_kick"], *runs["pn_linearity"], period)
    noise = noise_points(c, band, code, kick)
    fig = figures(kick, noise)

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"f_ring_mhz = {kick['f_ring'] / 1e6:.5g}")
    print("note: band and code "
          + ("from held runs at mid code and at code "
             + " and ".join(f"{k} ({v / 1e6:.5g} MHz)" for k, v in sorted(held_f.items()))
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
              "ring_white": fig["ring_white"].tolist(),
              "isf": {"phase": kick["phase"].tolist(), "g": kick["g"].tolist(),
                      "phase2": kick["phase2"].tolist(), "g2": kick["g2"].tolist()},
              "vbn": {"f": fig["f_noise"].tolist(), "sv": fig["sv"].tolist()},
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
