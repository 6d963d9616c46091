# ---------------------------------------------------------------------------------------
# bench/blocks.py: block runs of the DAC and pump for the loop model
# ---------------------------------------------------------------------------------------
"""Block runs that give the loop model's "dac" and "pump" measurements at a corner.

dac(c, band) -> {"lsb_a", "band_a", "i_code0_a", "band", "step": {"t", "i", "from_code",
                 "to_code"}}
pump(c, band, code) -> {"i_p", "r", "c_p", "g_prop", "i_standing"}

c is bench/run.py's corner dict (signoff's corner() or the design-time local_corner()).
Each is one short deck: bias, DAC and pump as in txpll_core, the tail node loaded with the
ring's input (bench/behav/txpll_ring_input.spice) and its wire, every digital input through a kit
buf_2 after a PWL source. Currents are read at the cells' pins with .probe.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.run import BAND_BITS, CODE_BITS, BenchError, deck_head, ngspice  # noqa: E402

EDGE = 100e-12             # PWL edges at the buffers' inputs
DAC_SLOT = 30e-9           # one static setting of the DAC deck
DAC_AVG = 10e-9            # each setting's current: the mean over the last 10 ns of its slot
STEP_FROM, STEP_TO = 1024, 1088   # one code unit of 64 LSB rising: the slow direction (D1)
STEP_SPAN = 30e-9          # the step's record after its edge
PUMP_HOLD = 100e-9         # a held up or dn: about 6 ripple time constants
VECTORS = ["v(xpump.vp)", "v(vref)", "i(xdac:itail)", "i(xpump:itail)", "i(xpump:ip_ref)",
           "i(xbias:ib_ring)"]


# ---------------------------------------------------------------- the deck

def _pwl(points, vdd):
    """[(t, level)] held between points -> PWL text with EDGE-wide transitions."""
    pts = [(0.0, points[0][1])]
    for t, level in points[1:]:
        if level != pts[-1][1]:
            pts += [(t - EDGE / 2, pts[-1][1]), (t + EDGE / 2, level)]
    return " ".join(f"{t:.6e} {vdd if v else 0}" for t, v in pts)


def _deck(c, title, settings, up, dn, t_end, tstep):
    """settings: [(t, band, code)] from t = 0; up, dn: [(t, level)]."""
    vdd = c["vdd"]
    lines = [deck_head(c, title), "Vdd vdd 0 {vdd}",
             "ven en_l 0 {vdd}",
             "xben en_l 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
             f"vup up_l 0 PWL({_pwl(up, vdd)})",
             "xbup up_l 0 0 vdd vdd up sky130_fd_sc_hd__buf_2",
             f"vdn dn_l 0 PWL({_pwl(dn, vdd)})",
             "xbdn dn_l 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2"]
    for name, width, pick in (("band", BAND_BITS, 1), ("code", CODE_BITS, 2)):
        for k in range(width):
            level = [(s[0], (s[pick] >> k) & 1) for s in settings]
            lines += [f"v{name}{k} {name}{k}_l 0 PWL({_pwl(level, vdd)})",
                      f"xb{name}{k} {name}{k}_l 0 0 vdd vdd {name}{k} sky130_fd_sc_hd__buf_2"]
    bands = " ".join(f"band{k}" for k in range(BAND_BITS))
    codes = " ".join(f"code{k}" for k in range(CODE_BITS))
    lines += [
        "* the blocks as in txpll_core",
        "xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias",
        f"xdac vdd 0 en ib_dac {bands} {codes} itail ip_ref txpll_dac",
        "xpump vdd 0 en ib_pump ip_ref up dn vref itail txpll_pump",
        "* ring's tail input, as txpll_ring has it",
        f".include {ROOT}/bench/behav/txpll_ring_input.spice",
        "xringin vdd 0 en itail txpll_ring_input",
        "* four duty buffers' bias diodes (txpll_dutybuf XMPB, w=2 l=1 each)",
        "XMBL ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 "
        "pd=16.58 ps=16.58",
        "Cw_itail itail 0 8f",
        "Cw_ipref ip_ref 0 5f",
        "Cw_up up 0 3f",
        "Cw_dn dn 0 3f",
        ".probe i(xdac,21) i(xpump,9) i(xpump,5) i(xbias,7)",
        ".save " + " ".join(v for v in VECTORS if v.startswith("v(")),
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        # the stop time kept off the sources' breakpoints: a stop on a PWL corner failed
        # with a time step too small
        f"tran {tstep:.3e} {t_end + 0.37e-9:.6e} 0 {tstep:.3e}",
        f"wrdata {title.replace(' ', '_')}.dat " + " ".join(VECTORS),
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read(path):
    """wrdata with vector names and one time column -> {name: array}."""
    if not path.is_file():
        raise BenchError(f"{path}: no waveform written")
    text = path.read_text().splitlines()
    if not text:
        raise BenchError(f"{path}: empty")
    names = text[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in text[1:] if ln.strip()])
    except ValueError:
        raise BenchError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape} samples against {len(names)} names")
    wave = {"t": data[:, 0]}
    for k, name in enumerate(names[1:], start=1):
        wave[name.lower()] = data[:, k]
    missing = [v for v in VECTORS if v.lower() not in wave]
    if missing:
        raise BenchError(f"{path}: no vector {missing} (names {names})")
    return wave


def _mean(wave, name, t0, t1):
    t = wave["t"]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 3:
        raise BenchError(f"{name}: no samples between {t0:g} and {t1:g} s")
    return float(np.trapezoid(wave[name][sel], t[sel]) / (t[sel][-1] - t[sel][0]))


# ---------------------------------------------------------------- DAC

def dac(c, band):
    """The DAC's tail current at band code 0, its LSB (codes 512 to 1536), its band step
    (the neighbours at code 0) and a 64 LSB rising code step."""
    if not 1 <= band <= 2 ** BAND_BITS - 2:
        raise BenchError(f"dac: band {band} has no neighbour on both sides")
    plan = [(band, 0), (band, 512), (band, 1536), (band - 1, 0), (band + 1, 0),
            (band, STEP_FROM), (band, STEP_TO)]
    settings = [(k * DAC_SLOT, b, code) for k, (b, code) in enumerate(plan)]
    t_step = settings[-1][0]
    t_end = t_step + STEP_SPAN
    ngspice(c, "model_dac", _deck(c, "model dac", settings, [(0.0, 0)], [(0.0, 0)], t_end,
                                  20e-12), timeout_min=20)
    wave = _read(c["dir"] / "model_dac.dat")
    i_dac = -wave["i(xdac:itail)"]          # sourced out of the pin
    wave["i_dac"] = i_dac
    static = [_mean(wave, "i_dac", (k + 1) * DAC_SLOT - DAC_AVG, (k + 1) * DAC_SLOT - 0.2e-9)
              for k in range(len(plan) - 1)]
    i0, i512, i1536, i_lo, i_hi, _ = static
    lsb = (i1536 - i512) / 1024
    band_a = (i_hi - i_lo) / 2
    if not (i0 > 0 and lsb > 0 and band_a > 0):
        raise BenchError(f"dac: currents out of order (code 0 {i0:g}, LSB {lsb:g}, "
                         f"band {band_a:g} A)")
    t = wave["t"]
    sel = t >= t_step - 2e-9
    return {"lsb_a": lsb, "band_a": band_a, "i_code0_a": i0, "band": band,
            "step": {"t": list(t[sel] - t_step), "i": list(i_dac[sel]),
                     "from_code": STEP_FROM, "to_code": STEP_TO}}


# ---------------------------------------------------------------- pump

def pump(c, band, code):
    """The pump at rest (standing current, with the bias's floor into the tail), then up and
    dn each held PUMP_HOLD: the full-pulse step I_p R, its time constant R C_p, and g_prop
    from i_prop against v_p - vref over both."""
    t_up, t_dn = 20e-9, 40e-9 + 2 * PUMP_HOLD
    t_end = t_dn + 2 * PUMP_HOLD
    ngspice(c, "model_pump", _deck(c, "model pump", [(0.0, band, code)],
                                   [(0.0, 0), (t_up, 1), (t_up + PUMP_HOLD, 0)],
                                   [(0.0, 0), (t_dn, 1), (t_dn + PUMP_HOLD, 0)],
                                   t_end, 50e-12), timeout_min=20)
    wave = _read(c["dir"] / "model_pump.dat")
    t = wave["t"]
    wave["x"] = wave["v(xpump.vp)"] - wave["v(vref)"]
    wave["i_prop"] = -wave["i(xpump:itail)"]
    wave["i_floor"] = -wave["i(xbias:ib_ring)"]
    x_rest = _mean(wave, "x", t_up - 10e-9, t_up - 0.5e-9)
    i_rest = _mean(wave, "i_prop", t_up - 10e-9, t_up - 0.5e-9)
    i_floor = _mean(wave, "i_floor", t_up - 10e-9, t_up - 0.5e-9)
    i_p = _mean(wave, "i(xpump:ip_ref)", t_up - 10e-9, t_up - 0.5e-9)
    if not (i_p > 0 and i_rest + i_floor > 0):
        raise BenchError(f"pump: I_p {i_p:g} A, standing {i_rest + i_floor:g} A")

    steps, taus = [], []
    for t0, sign in ((t_up, 1), (t_dn, -1)):
        x_end = _mean(wave, "x", t0 + PUMP_HOLD - 3e-9, t0 + PUMP_HOLD - 0.2e-9)
        step = sign * (x_end - x_rest)
        if not step > 0:
            raise BenchError(f"pump: held {'up' if sign > 0 else 'dn'} moved v_p the wrong way")
        # time constant from the 63% point of the rise towards the held value
        sel = (t >= t0) & (t <= t0 + PUMP_HOLD)
        frac = sign * (wave["x"][sel] - x_rest) / step
        k = int(np.argmax(frac >= 1 - np.exp(-1)))
        if k == 0:
            raise BenchError("pump: no 63% point in the held pulse")
        tk = np.interp(1 - np.exp(-1), frac[k - 1:k + 1], t[sel][k - 1:k + 1])
        steps.append(step)
        taus.append(tk - t0 - EDGE)
    r = float(np.mean(steps)) / i_p
    c_p = float(np.mean(taus)) / r

    # g_prop: i_prop against v_p - vref over both held pulses and their decays
    sel = (t >= t_up) & (t <= t_end)
    dx = wave["x"][sel] - x_rest
    di = wave["i_prop"][sel] - i_rest
    g_prop = float(np.sum(dx * di) / np.sum(dx * dx))
    if not g_prop > 0:
        raise BenchError(f"pump: i_prop falls as v_p rises ({g_prop:g} A/V)")
    return {"i_p": i_p, "r": r, "c_p": c_p, "g_prop": g_prop,
            "i_standing": i_rest + i_floor,
            "detail": {"step_up_v": steps[0], "step_dn_v": steps[1], "tau_up_s": taus[0],
                       "tau_dn_s": taus[1], "x_rest_v": x_rest, "i_prop_rest_a": i_rest,
                       "i_floor_a": i_floor}}
