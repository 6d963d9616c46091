#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model/relock.py: relock after a 10 C drift in standby
# ---------------------------------------------------------------------------
"""Relock after a 10 C drift in standby, run on the loop model at one corner.

The loop was locked at the worst code tracking can keep, 1.5 drifts from a rail, and the
drift of 10 C moves its lock code one drift towards that rail. The drift is carried as the
tail current of that many LSB, so the lock code moves by exactly that much, and the DAC's
wake error is carried the same way, as a table of its error in LSB against the time from
en. The logic wakes as the RTL's WAKE does: en at edge k, the divider released after edge
k+2, pen on the fall after k+3, and the model's edge 0 is k+4, with four frozen edges and
the entry gear and floor read from the RTL. Relock is timed from en to the last cycle of
the first lasting lock window of the model's lock test.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.loop import DIV_LEAD, FREEZE_CYCLES, T_START_NS, release_time  # noqa: E402
from model import loop  # noqa: E402
from model.fit import fit  # noqa: E402

CODE_MAX = 2047
TRACK_MARGIN = 1.5         # tracking steps the band 1.5 drifts from a rail
WAKE_CYCLES = 4            # en (edge k) to the model's edge 0 (k+4)
RELEASE_S = release_time() - T_START_NS * 1e-9   # en's edge to the divider's release
RELOCK_CYCLES = 400
LIMIT_CYCLES = 100         # the last cycles of a noiseless run, for the limit cycle
PHASE_STEPS = 8            # start phases of the sweep, a period apart by eighths

# the logic's lock flag
FLAG_WINDOW = 32
FLAG_SPAN_LSB = 4
FLAG_REVERSALS = 2

DEFAULT_DRIFTS = (250.0,)  # about 1.2% per 10 C, where the bias is to bring the drift


# ---------------------------------------------------------------- the case

def worst_code(drift_lsb, rail):
    """The worst code tracking can keep for a drift: 1.5 drifts from the rail."""
    margin = TRACK_MARGIN * abs(drift_lsb)
    if margin > CODE_MAX:
        raise loop.ModelError(f"1.5 drifts of {drift_lsb:g} LSB exceed the code's span")
    return int(round(CODE_MAX - margin)) if rail == "high" else int(round(margin))


def wake_lsb(table, t):
    """The DAC's wake error (LSB, positive for more current) t seconds after en: linear
    between the table's points, held at the first before it and at the last after it."""
    if not table:
        return 0.0
    ts, errs = zip(*sorted(table))
    return float(np.interp(t, ts, errs))


def start_phase(params, band, code, i_extra, period):
    """fb's first edge after pen (s from edge 0): the ring counted from the divider's
    release, DIV_LEAD ring cycles to the first fb edge and N a cycle after it."""
    t_rel = -WAKE_CYCLES * period + RELEASE_S
    i_static = loop.dac_current(params, band, code) + params["pump"]["i_standing"]
    dt = period / 2000
    t, cycles, edge = t_rel, 0.0, DIV_LEAD
    while True:
        f = loop.ring_frequency(params, i_static + i_extra(t + dt / 2), params["temp"], band)
        if cycles + f * dt >= edge:
            t_edge = t + (edge - cycles) / f
            if t_edge > -period / 2:
                break
            edge += params["n_div"]
        cycles += f * dt
        t += dt
    # an edge on the half period itself would leave edge 0 without a side
    return min(t_edge, 0.499 * period)


def relock(params, drift_lsb, rail, wake=(), noise=True, seed=1, n_cycles=RELOCK_CYCLES,
           phase_s=None):
    """The relock case at one rail; returns the figures and the model's trace. phase_s
    puts fb's first edge after pen elsewhere than the divider's release gives it."""
    period = 1 / params["f_ref"]
    band = params["dac"]["band"]
    code = worst_code(drift_lsb, rail)
    toward = 1 if rail == "high" else -1
    p = loop.anchored(params, band, code, params["n_div"] * params["f_ref"])
    lsb = params["dac"]["lsb_a"]
    t_en = -WAKE_CYCLES * period

    def i_extra(t):
        return (-toward * abs(drift_lsb) + wake_lsb(wake, t - t_en)) * lsb

    if phase_s is None:
        phase_s = start_phase(p, band, code, i_extra, period)
    start = {"band": band, "code": code, "gear": loop.G_TOP, "freeze": FREEZE_CYCLES,
             "pen_s": -period / 2, "phase_s": phase_s}
    trace = loop.simulate(p, start, n_cycles, noise=noise, seed=seed, i_extra=i_extra)
    m = loop.lock_cycle(trace)
    k = flag_cycle(trace)
    return {"rail": rail, "drift_lsb": abs(drift_lsb), "code_start": code,
            "code_lock": code + toward * abs(drift_lsb), "phase_start_s": start["phase_s"],
            "lock_cycle": m, "relock_s": None if m is None else (WAKE_CYCLES + m) * period,
            "flag_cycle": k, "flag_s": None if k is None else (WAKE_CYCLES + k) * period,
            "slips": int(trace["slips"].sum()), "trace": trace}


def flag_cycle(trace):
    """The first cycle that ends a window of the logic's lock flag: no slip, two sign
    reversals, the code's integer part within 4 LSB of its mean and off both rails."""
    code = trace["code_int"]
    signs = np.where(trace["valid"] > 0, trace["sign"], -1)
    for end in range(FLAG_WINDOW - 1, len(code)):
        sel = slice(end - FLAG_WINDOW + 1, end + 1)
        window = code[sel]
        taken = signs[sel][signs[sel] >= 0]
        reversals = int(np.count_nonzero(np.diff(taken)))
        if (not np.any(trace["slips"][sel]) and reversals >= FLAG_REVERSALS
                and np.max(np.abs(window - window.mean())) <= FLAG_SPAN_LSB
                and window.min() > 0 and window.max() < CODE_MAX):
            return end
    return None


def limit_cycle(result):
    """Mean and rms about it of the phase error over the run's last LIMIT_CYCLES cycles,
    which must lie after the lock."""
    trace, m = result["trace"], result["lock_cycle"]
    n = len(trace["phase_s"])
    if m is None or m > n - LIMIT_CYCLES:
        raise loop.ModelError("the run is not locked over its last cycles")
    e = trace["phase_s"][-LIMIT_CYCLES:]
    return float(e.mean()), float(e.std())


def read_fit(path):
    """The model's parameters and the ring's drift from a loop bench's model_fit.json."""
    record = json.loads(Path(path).read_text())
    return fit(record["measurements"]), record


def parse_wake(text):
    """A wake table from "T_US:LSB,T_US:LSB" (time after en in us, error in LSB)."""
    table = []
    for item in filter(None, (text or "").split(",")):
        try:
            t_us, err = item.split(":")
            table.append((float(t_us) * 1e-6, float(err)))
        except ValueError:
            raise loop.ModelError(f"wake table: cannot read {item!r} as T_US:LSB") from None
    return table


def phase_sweep(params, drift_lsb, rail, wake, seed, nominal_s, steps=PHASE_STEPS):
    """The noisy relock with fb's first edge after pen moved by whole eighths of a period
    from nominal_s; returns (worst relock_s or None, its phase)."""
    period = 1 / params["f_ref"]
    worst = (0.0, nominal_s)
    for k in range(steps):
        phase = (nominal_s + k * period / steps + period / 2) % period - period / 2
        r = relock(params, drift_lsb, rail, wake, seed=seed, phase_s=phase)
        if r["relock_s"] is None:
            return None, phase
        worst = max(worst, (r["relock_s"], phase))
    return worst


def us(seconds):
    return math.inf if seconds is None else seconds * 1e6


def read_wake(log_text):
    """A wake table from a dac bench's log: its wake_lsb_<T>ns and wake_lsb_<T>us figures,
    the tail's error against its static value T after en, signed, in LSB. A wake_lsb line
    that does not read as one of these fails."""
    table = {}
    for line in log_text.splitlines():
        if not line.strip().startswith("wake_lsb_"):
            continue
        m = re.fullmatch(r"\s*wake_lsb_(\d+)(ns|us)\s*=\s*"
                         r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*", line)
        if not m:
            raise loop.ModelError(f"dac log: cannot read {line.strip()!r}")
        t = float(m.group(1)) * (1e-9 if m.group(2) == "ns" else 1e-6)
        table[t] = float(m.group(3))
    if not table:
        raise loop.ModelError("no wake_lsb figure in the dac bench's log")
    return sorted(table.items())


def report(params, record, drifts, wake, seed):
    """The relock case at both rails for each drift; the worse rail's figures printed."""
    print(f"note: model at {params['corner']}, band {params['dac']['band']}, entry gear "
          f"{loop.G_TOP}, floor {loop.G_FLOOR} (rtl/txpll_integ.sv), ring noise "
          f"{params['noise_s'] * 1e12:.2f} ps a cycle (estimate), seed {seed}")
    print("note: wake table " + (", ".join(f"{t * 1e6:g} us {e:+g} LSB" for t, e in wake)
                                 or "none"))
    print(f"ring_drift_lsb = {record['ring_drift_lsb']:.4g}")
    results = {}
    for drift in drifts:
        tag = f"drift{int(round(abs(drift)))}"
        worst, rms_max = None, 0.0
        for rail in ("low", "high"):
            r = relock(params, drift, rail, wake, noise=True, seed=seed)
            quiet = relock(params, drift, rail, wake, noise=False)
            mean, rms = limit_cycle(quiet)
            swept, phase = phase_sweep(params, drift, rail, wake, seed, r["phase_start_s"])
            row = {"relock_us": us(r["relock_s"]), "flag_us": us(r["flag_s"]),
                   "quiet_us": us(quiet["relock_s"]), "swept_us": us(swept),
                   "swept_phase_ns": phase * 1e9, "mean_ps": mean * 1e12, "rms_ps": rms * 1e12,
                   "rail": rail, "result": r}
            print(f"{tag}_{rail}: code {r['code_start']} to {r['code_lock']:g}, fb "
                  f"{r['phase_start_s'] * 1e9:+.2f} ns at edge 0, relock_us "
                  f"{row['relock_us']:.3g}, flag_us {row['flag_us']:.3g}, slips {r['slips']}, "
                  f"noiseless {row['quiet_us']:.3g} us, worst of {PHASE_STEPS} start phases "
                  f"{row['swept_us']:.3g} us (fb {row['swept_phase_ns']:+.2f} ns), limit cycle "
                  f"mean {row['mean_ps']:+.2f} ps rms {row['rms_ps']:.2f} ps")
            if worst is None or row["relock_us"] > worst["relock_us"]:
                worst = row
            rms_max = max(rms_max, row["rms_ps"])
        results[tag] = worst
        print(f"relock_us_{tag} = {worst['relock_us']:.4g}")
        print(f"relock_flag_us_{tag} = {worst['flag_us']:.4g}")
        print(f"relock_phases_us_{tag} = {worst['swept_us']:.4g}")
        print(f"limit_cycle_rms_ps_{tag} = {rms_max:.3g}")
        print(f"note: {tag}: relock figures of the worse rail ({worst['rail']}), "
              f"relock_phases_us the worst over {PHASE_STEPS} start phases at that rail; "
              f"limit_cycle_rms_ps the larger of the two rails' noiseless runs")
    return results


def plot(result, path, title):
    """Phase error and code against the time from en, the lock marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    period = trace["t_ref"][1] - trace["t_ref"][0]
    t_us = (trace["t_ref"] + WAKE_CYCLES * period) * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    ax[0].plot(t_us, trace["phase_s"] * 1e9, lw=0.8)
    ax[0].set_ylabel("fb - ref (ns)")
    ax[0].set_title(title, fontsize=9)
    ax[1].step(t_us, trace["code_int"], where="post", lw=0.8)
    ax[1].set_ylabel("code (integer part)")
    ax[1].set_xlabel("time from en (us)")
    if result["relock_s"] is not None:
        for a in ax:
            a.axvline(result["relock_s"] * 1e6, color="red", lw=0.6)
        ax[1].set_xlim(0, min(t_us[-1], result["relock_s"] * 1e6 + 1.0))
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


# ---------------------------------------------------------------- the fit's runs

def measure(corner, run_dir):
    """The loop bench's ring runs and block runs at corner (design-time header), one
    ngspice run at a time; the bench writes model_fit.json in the corner's folder."""
    from bench import loop as bench_loop
    from bench import run as bench_run

    def one_at_a_time(calls):
        return bench_run.together(calls, workers=1)

    bench_loop.together = one_at_a_time
    c = bench_run.local_corner(corner, Path(run_dir).resolve() / corner, [])
    ring = bench_loop.ring_step(c, bench_run.N_DIV * bench_run.F_REF)
    bench_loop.fit_model(c, ring, ring["band"], ring["code"])
    print(f"preset_band = {ring['band']}")
    print(f"preset_code = {ring['code']}")
    print(f"ring_drift_lsb = {ring['drift_lsb']:.4g}")
    print(f"fit = {c['dir'] / 'model_fit.json'}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="relock after a 10 C drift, on the loop model")
    ap.add_argument("--measure", metavar="CORNER", help="run the fit's ring and block runs")
    ap.add_argument("--dir", default="build/relock", help="run folder of --measure")
    ap.add_argument("--fit", help="a loop bench's model_fit.json")
    ap.add_argument("--drift", type=float, action="append",
                    help="drift in LSB per 10 C (repeatable); the fit's measured one and 250 "
                         "by default")
    ap.add_argument("--wake", default="", help="the DAC's wake error, T_US:LSB,...")
    ap.add_argument("--dac-log", help="a dac bench's log to read the wake table from")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--plot", help="PNG of the first drift's worse rail")
    args = ap.parse_args(argv)
    if args.measure:
        measure(args.measure, args.dir)
        return 0
    if not args.fit:
        ap.error("give --measure or --fit")
    try:
        params, record = read_fit(args.fit)
        drifts = args.drift or [record["ring_drift_lsb"], *DEFAULT_DRIFTS]
        wake = read_wake(Path(args.dac_log).read_text()) if args.dac_log else parse_wake(args.wake)
        results = report(params, record, drifts, wake, args.seed)
    except (ValueError, KeyError, OSError) as e:
        print(f"relock failed: {e!r}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1
    if args.plot:
        tag, worst = next(iter(results.items()))
        plot(worst["result"], args.plot,
             f"txpll relock at {params['corner']} (model): {worst['result']['drift_lsb']:.0f} LSB "
             f"from {worst['result']['code_start']}, {worst['rail']} rail; red: lock")
    print(f"cpu_minutes = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
