#!/usr/bin/env python3
"""The loop and model bench of txpll (architecture: Benches, the loop and model rows).

signoff runs it as a command bench once per corner, from the project's root, with
$SIGNOFF_HEADER (models, corner, temperature, vdd), $SIGNOFF_NETLIST (the listed leaf cells)
and $SIGNOFF_DIR (this corner's run folder). Every deck it writes and every log stays there.

--loop, the steps:
 1. ring per band at the corner: oscillator core, DAC, pump at rest and bias, in the tune
    fixture (bench/tune_fixture.spice): every band at mid code, then the chosen band at two
    codes (R4: the pump's standing current is in);
 2. the preset: the band whose mid code lies nearest the target (clk_out 1.2 GHz), and the
    code interpolated to it;
 3. the whole transistor deck: txpll_core, the logic's RTL under d_cosim (Icarus) behind kit
    buffers, preset through the register port, a 50 MHz reference through a kit buffer with a
    1 ns phase step at 0.3 us (the second integration edge after the freeze), run to 1.7 us;
 4. the figures, from the waveforms at the PFD's inputs, the DAC's code inputs and clk_out.

Printed figures (name = number): locked, phase_error_ps, spur_dbc, power_analog_mw, with
preset_band, preset_code, ring_khz_per_lsb and the run's minutes. A simulation that fails,
or a waveform that cannot be measured, exits non-zero with the reason: never a figure.
The loop model and its comparison (model_error_pct), and the logic's Liberty power, are not
built yet: the loop bench does not print model_error_pct or power_mw.
"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from bench import cosim  # noqa: E402

from bench.run import (BAND_BITS, CODE_BITS, F_REF, N_DIV, BEHAVIOURAL,  # noqa: E402
                       BenchError, corner, deck_head, local_corner, ngspice, values)


# ---------------------------------------------------------------- ring per band

T_PHASE_STEP = 0.3e-6  # the 1 ns phase step: on the second integration edge after the freeze
T_END = 1.7e-6         # the lock window is the last 20 reference cycles
T0_STEP, T_STEP = 10e-9, 12e-9  # first step (ring start-up), then one setting every 12 ns


def step_sources(settings, vdd, edge=100e-12):
    """PWL sources on the buffers' inputs band*_l and code*_l: settings[i] from
    T0_STEP + i T_STEP (the first from t = 0), with 100 ps edges."""
    out = []
    for name, width, pick in (("band", BAND_BITS, 0), ("code", CODE_BITS, 1)):
        for k in range(width):
            level = [(s[pick] >> k) & 1 for s in settings]
            pts = [(0.0, level[0])]
            for i in range(1, len(settings)):
                if level[i] != level[i - 1]:
                    t = T0_STEP + (i - 1) * T_STEP + T_STEP
                    pts += [(t - edge / 2, level[i - 1]), (t + edge / 2, level[i])]
            pwl = " ".join(f"{t:.5e} {vdd if v else 0}" for t, v in pts)
            out.append(f"v{name}{k} {name}{k}_l 0 PWL({pwl})")
    return "\n".join(out)


def ring_points(c, settings, name):
    """clk_out frequency (Hz) at each (band, code), pump at rest, from the tune fixture, in
    one transient: a setting every T_STEP, five clk_out periods from 2 ns after its edge."""
    t_end = T0_STEP + len(settings) * T_STEP
    lines = [deck_head(c, "ring per band"),
             f".include {ROOT}/bench/tune_fixture.spice",
             step_sources(settings, c["vdd"]),
             ".save v(clk_out)",
             ".control", "set num_threads=1", f"tran 5p {t_end:.5e} 0 33p"]
    vm = c["vdd"] / 2
    for i, (band, code) in enumerate(settings):
        tw = T0_STEP + i * T_STEP + 2e-9
        lines += [f"meas tran ta when v(clk_out)={vm} rise=1 td={tw:.5e}",
                  f"meas tran tb when v(clk_out)={vm} rise=6 td={tw:.5e}",
                  f"if tb > {tw - 2e-9 + T_STEP - 1e-10:.5e}",
                  f"  echo \"error: five periods of band {band} code {code} ran past its step\"",
                  "end",
                  "let f = 5/(tb - ta)",
                  f"echo \"fclk {band} {code} = $&f\""]
    lines += [".endc", ".end"]
    out, minutes = ngspice(c, name, "\n".join(lines) + "\n", timeout_min=20)
    bad = [ln for ln in out.splitlines() if ln.startswith("error:")]
    if bad:
        raise BenchError(f"{name}: {bad[0]}")
    f = values(out, "fclk ")
    missing = [s for s in settings if s not in f or not f[s] > 0]
    if missing:
        raise BenchError(f"{name}: no frequency at (band, code) {missing}")
    return {s: f[s] for s in settings}, minutes


def preset(c, target_hz):
    """The band whose mid code lies nearest the target clk_out, from one pass over every band
    at mid code; then that band at codes 512 and 1536 for the local gain, and the code
    interpolated to the target."""
    mid = 2 ** (CODE_BITS - 1)
    f, minutes = ring_points(c, [(b, mid) for b in range(2 ** BAND_BITS)], "ring_bands")
    fb = [f[(b, mid)] for b in range(2 ** BAND_BITS)]
    if any(b >= a for a, b in zip(fb[1:], fb[:-1])):
        raise BenchError(f"the frequency does not rise with the band: {fb}")
    band = min(range(len(fb)), key=lambda b: abs(fb[b] - target_hz))
    c0, c1 = 512, 1536
    f2, m2 = ring_points(c, [(band, c0), (band, c1)], "ring_codes")
    slope = (f2[(band, c1)] - f2[(band, c0)]) / (c1 - c0)     # Hz of clk_out per LSB
    if not slope > 0:
        raise BenchError(f"band {band}: clk_out does not rise with the code ({slope:g} Hz/LSB)")
    code = int(round(mid + (target_hz - fb[band]) / slope))
    if not 0 <= code < 2 ** CODE_BITS:
        raise BenchError(f"band {band}: the target needs code {code}, off the DAC")
    return band, code, slope, minutes + m2


# ---------------------------------------------------------------- the whole loop

def ref_pwl(t_end, t_step, step_s, edge=100e-12):
    """A 50 MHz square wave, rising (50% point) at whole periods from 20 ns, falling half a
    period later; from t_step on every edge comes step_s later (the phase step)."""
    half = 0.5 / F_REF
    pts, k = [(0.0, 0)], 2
    while k * half < t_end:
        t = k * half + (step_s if k * half >= t_step else 0.0)
        rising = k % 2 == 0
        pts.append((t - edge / 2, 0 if rising else 1))
        pts.append((t + edge / 2, 1 if rising else 0))
        k += 1
    return " ".join(f"{a:.6e} {'{vdd}' if b else 0}" for a, b in pts)


def loop_deck(c, band, code, t_end, t_step, step_s):
    logic = cosim.logic_block(run_dir=c["dir"], root=ROOT, band=band, code=code,
                              ratio=N_DIV - 10, t_start_ns=100.0, vss_net="0",
                              include_cells=False)
    return "\n".join([
        deck_head(c, "whole transistor loop"),
        f".include {ROOT}/spice/txpll_core.spice",
        "Vdd vdd 0 {vdd}",
        "* The reference: a 50 MHz source with 100 ps edges through a kit buffer.",
        f"Vrefsrc ref_l 0 PWL({ref_pwl(t_end, t_step, step_s)})",
        "xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        logic,
        "xcore vdd 0 en pen div_rst ref r0 r1 band0 band1 band2 band3 band4",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10",
        "+ clk_out strobe fb sign valid txpll_core",
        "* The serializer's inputs (specification: 50 fF each).",
        "Cser1 clk_out 0 50f",
        "Cser2 strobe 0 50f",
        ".save v(ref) v(fb) v(clk_out) i(vdd) " + " ".join(f"v(code{k})" for k in range(CODE_BITS)),
        ".control",
        "set num_threads=1",
        f"tran 5p {t_end:.4e} 0 33p",
        "wrdata loop.dat v(ref) v(fb) v(clk_out) i(vdd) "
        + " ".join(f"v(code{k})" for k in range(CODE_BITS)),
        ".endc",
        ".end",
    ]) + "\n"


def analyse(c, wave, t_end, vdd):
    t = wave["scale"]
    vm = vdd / 2
    t_ref = measure.crossings(t, wave["v(ref)"], vm, "rise")
    t_fb = measure.crossings(t, wave["v(fb)"], vm, "rise")
    window = 20 / F_REF
    t_lo = t_end - window
    ref_w = t_ref[t_ref > t_lo]
    if ref_w.size < 19:
        raise BenchError(f"only {ref_w.size} reference edges in the last 20 cycles")
    pe = measure.edge_phase_error(ref_w, t_fb)
    # no slip: exactly one fb edge in each reference period of the window, the periods
    # taken from half a period before each ref edge (so fb may lead or lag by up to T/2)
    half = 0.5 / F_REF
    bounds = np.append(ref_w - half, ref_w[-1] + half)
    per_cycle = np.histogram(t_fb, bins=bounds)[0]
    slips = int(np.sum(per_cycle != 1))
    codes = np.zeros_like(t)
    for k in range(CODE_BITS):
        codes += (wave[f"v(code{k})"] > vm) * (1 << k)
    # the code at each ref edge of the window (sampled mid-cycle, away from the bits' edges)
    code_w = np.interp(ref_w + 0.25 / F_REF, t, codes)
    span = float(code_w.max() - code_w.min())
    locked = int(np.all(np.abs(pe) <= 100e-12) and slips == 0 and span <= 8)
    sel = t > t_lo
    power_mw = float(-np.trapezoid(wave["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd * 1e3)
    spur = measure.spur_dbc(t, wave["v(clk_out)"], N_DIV * 2 * F_REF, F_REF, t_from=t_lo)
    return {
        "locked": locked,
        "phase_error_ps": abs(float(np.mean(pe))) * 1e12,
        "phase_error_peak_ps": float(np.max(np.abs(pe))) * 1e12,
        "slips": slips,
        "code_span_lsb": span,
        "spur_dbc": spur,
        "power_analog_mw": power_mw,
        "t_ref": t_ref, "t_fb": t_fb, "codes": codes,
    }


def plot(c, wave, res, t_step, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = wave["scale"]
    pe = measure.edge_phase_error(res["t_ref"], res["t_fb"])
    run = c.get("form", "transistors (schematic)")
    t0 = 0.15e-6                      # from the divider's release on
    sel_e = res["t_ref"] > t0
    sel_t = t > t0
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(res["t_ref"][sel_e] * 1e6, pe[sel_e] * 1e12, ".-", ms=3)
    for y in (100, -100):
        ax[0].axhline(y, color="gray", lw=0.5)
    ax[0].axvline(t_step * 1e6, color="red", lw=0.5)
    ax[0].set_ylabel("fb - ref at the PFD (ps)")
    ax[0].set_title(f"txpll lock at {c['name']}, N = {N_DIV}: {run}")
    ax[1].plot(t[sel_t] * 1e6, res["codes"][sel_t], lw=0.8)
    ax[1].set_ylabel("DAC code (buffer outputs)")
    ax[1].set_xlabel("time (us); red: 1 ns reference phase step")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def run_loop(c):
    t_start = time.time()
    target = N_DIV * F_REF * 2               # clk_out
    if c.get("preset"):
        (band, code), slope, m_ring = c["preset"], float("nan"), 0.0
    else:
        band, code, slope, m_ring = preset(c, target)
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"ring_khz_per_lsb = {slope / 2 / 1e3:.4g}")
    t_step, t_end = c.get("t_step", T_PHASE_STEP), c.get("t_end", T_END)
    text = loop_deck(c, band, code, t_end, t_step, 1e-9)
    _, m_loop = ngspice(c, "loop", text, timeout_min=80)
    names = ["v(ref)", "v(fb)", "v(clk_out)", "i(vdd)"] + [f"v(code{k})" for k in range(CODE_BITS)]
    wave = measure.read_wrdata(c["dir"] / "loop.dat", names)
    res = analyse(c, wave, t_end, c["vdd"])
    plot(c, wave, res, t_step, c["dir"] / "lock.png")
    for k in ["locked", "phase_error_ps", "phase_error_peak_ps", "slips", "code_span_lsb",
              "spur_dbc", "power_analog_mw"]:
        print(f"{k} = {res[k]:.6g}")
    print(f"ring_minutes = {m_ring:.3g}")
    print(f"loop_minutes = {m_loop:.3g}")
    print(f"bench_minutes = {(time.time() - t_start) / 60:.3g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--loop", action="store_true", help="run the whole transistor loop")
    ap.add_argument("--corner", help="design-time run at this corner, outside signoff")
    ap.add_argument("--dir", default="build/aid", help="design-time run folder")
    ap.add_argument("--behav", default="", help="design-time: comma list of blocks to run "
                    "behavioural (bench aids): " + ",".join(b[6:] for b in BEHAVIOURAL))
    ap.add_argument("--band", type=int, help="design-time: preset band (skips the search)")
    ap.add_argument("--code", type=int, help="design-time: preset code (with --band)")
    ap.add_argument("--t-step", type=float, help="design-time: phase step time (s)")
    ap.add_argument("--t-end", type=float, help="design-time: end of the run (s)")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            behav = ["txpll_" + b for b in args.behav.split(",") if b]
            unknown = [b for b in behav if b not in BEHAVIOURAL]
            if unknown:
                raise BenchError(f"no behavioural form of {unknown}")
            c = local_corner(args.corner, Path(args.dir) / args.corner, behav)
            if behav:
                c["form"] = "behavioural " + ", ".join(b[6:] for b in behav) + " (bench aids)"
            c["preset"] = (args.band, args.code) if args.band is not None else None
            if args.t_step:
                c["t_step"] = args.t_step
            if args.t_end:
                c["t_end"] = args.t_end
        else:
            if args.behav or args.band is not None:
                raise BenchError("--behav and --band are design-time options (with --corner)")
            c = corner()
        if not args.loop:
            raise BenchError("the model alone (bench model) is not built yet")
        run_loop(c)
    except (BenchError, measure.MeasureError) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
