#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tools/sizing.py: gm/ID and inverter delay tables on SKY130
# ---------------------------------------------------------------------------
"""Sizing tables for txpll: MOSFET gm/ID sweeps and loaded-inverter delays on SKY130."""

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LENGTHS_UM = (0.15, 0.3, 0.5, 1.0)
# The kit's pfet_01v8_lvt starts at L 0.35 um.
DEVICE_LENGTHS_UM = {
    "nfet_01v8": LENGTHS_UM,
    "pfet_01v8": LENGTHS_UM,
    "nfet_01v8_lvt": LENGTHS_UM,
    "pfet_01v8_lvt": (0.35, 0.5, 1.0),
}
VGS_STEP_V = 0.01
INV_WN_UM = (0.5, 1.0, 2.0)
INV_P_RATIO = 2.2
INV_FANOUTS = (1, 2, 4, 8)
LOOKUP_FLOOR_UA_PER_UM = 0.1  # below this the kit's leakage, not the channel, sets gm/ID
GMID_STRONG = 10.0  # 1/V: below this (VGS-VT above about 0.2 V) a device is strongly inverted
# drain/source extent for ad/as/pd/ps, from "txpll blocks: ports, levels and currents",
# Supply and levels
JUNCTION_UM = 0.29

# corner name -> (fet section, res/cap parameter suffix, rescap file stem, temp C, vdd V)
CORNERS = {
    "tt": ("tt", "nom", "typical", 27.0, 1.80),
    "ss_hot": ("ss", "high", "high", 125.0, 1.71),
    "ff_cold": ("ff", "low", "low", -40.0, 1.89),
    # the ring's headroom case (slow, cold, low supply), outside the three sign-off corners
    "ss_cold": ("ss", "high", "high", -40.0, 1.71),
}


class SizingError(RuntimeError):
    """A sweep whose output is missing, malformed or physically impossible."""


def pdk_combined(pdk_root=None) -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set; cannot find the kit's models")
    comb = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (comb / "sky130.lib.spice").is_file():
        raise SizingError(f"{comb}/sky130.lib.spice missing; not a SKY130 kit")
    return comb


def corner_header(corner: str, pdk_root=None) -> tuple[str, float]:
    """The model include lines, .temp and .param vdd of a corner; returns (text, vdd).

    The lines follow the tt, ss and ff sections of the kit's sky130.lib.spice.
    """
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner!r}; one of {', '.join(CORNERS)}")
    fet, rc, stem, temp, vdd = CORNERS[corner]
    comb = pdk_combined(pdk_root)
    rescap = f"res_{stem}__cap_{stem}"
    files = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{rc}.spice",
        f"continuous/parameters_cap_{rc}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* corner {corner}: {fet} devices, {temp:g} C, vdd {vdd:g} V"]
    for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
              "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {p}")
    for f in files:
        path = comb / f
        if not path.is_file():
            raise SizingError(f"{path}: model file missing for corner {corner}")
        lines.append(f".include {path}")
    lines.append(f".temp {temp:g}")
    lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n", vdd


@dataclass
class Device:
    """A device to sweep: how to instantiate it and where its operating point lives.

    instance: format string with {i} (instance number) and {l} (length, um); nodes
    d g 0 0. op_path: format string with {i} naming the device inside the subcircuit,
    whose [id], [gm], [gds] and cap vectors are saved. cap_vectors: the vectors whose
    sum is cgg (empty: ft not computed, written as nan). polarity 'n' or 'p'.
    """

    name: str
    polarity: str
    instance: str
    op_path: str
    cap_vectors: tuple = ("cgg",)
    id_sign: float = 1.0


def _junction(w):
    a = w * JUNCTION_UM
    p = 2 * (w + JUNCTION_UM)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def kit_device(name: str) -> Device:
    model = f"sky130_fd_pr__{name}"
    pol = {"nfet_01v8": "n", "pfet_01v8": "p",
           "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}.get(name)
    if pol is None:
        raise SizingError(f"no sweep set up for device {name!r}")
    # ngspice reports BSIM4 [id] positive for a conducting device of either type
    # in this bias (checked on the kit at tt), so both use sign +1.
    return Device(
        name=name,
        polarity=pol,
        instance="XM{i} d g 0 0 " + model + " w=1 l={l} nf=1 " + _junction(1.0),
        op_path="m.xm{i}.m" + model,
    )


def sweep_vectors(dev: Device, n: int) -> list[list[str]]:
    out = []
    for i in range(1, n + 1):
        p = dev.op_path.format(i=i)
        names = [f"@{p}[id]", f"@{p}[gm]", f"@{p}[gds]"]
        names += [f"@{p}[{c}]" for c in dev.cap_vectors]
        out.append(names)
    return out


def sweep_deck(dev: Device, header: str, vdd: float, lengths, outfile: str,
               step: float = VGS_STEP_V) -> str:
    """A DC deck sweeping VGS 0..vdd at VDS = vdd/2 for each length, one instance each.

    The p-device sits with source and bulk at 0, drain at -vdd/2 and gate at -VGS,
    so the sweep reads |VGS| and |VDS| as for the n-device.
    """
    lines = [f"* sweep of {dev.name} at W 1 um, VDS vdd/2, generated by tools/sizing.py",
             header.rstrip("\n")]
    if dev.polarity == "n":
        lines += [f"Vd d 0 {vdd / 2:g}", "Vg g 0 0"]
    elif dev.polarity == "p":
        lines += [f"Vd 0 d {vdd / 2:g}", "Vg 0 g 0"]
    else:
        raise SizingError(f"polarity of {dev.name} must be 'n' or 'p'")
    for i, length in enumerate(lengths, start=1):
        lines.append(dev.instance.format(i=i, l=f"{length:g}"))
    vecs = [v for group in sweep_vectors(dev, len(lengths)) for v in group]
    lines.append(".save " + " ".join(vecs))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vg 0 {vdd:g} {step:g}",
        f"wrdata {outfile} " + " ".join(vecs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


_ERROR_RE = re.compile(
    r"(?i)(^\s*(error|fatal)\b|\berror\s*:|timestep too small|simulation\(s\) aborted"
    r"|no such vector|unknown subckt|could not find|can't find|cannot find)")


def check_log(log_path: Path) -> None:
    """Raise SizingError on any ngspice error line in the log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise SizingError(f"{log_path}: ngspice log missing")
    for n, line in enumerate(log_path.read_text(errors="replace").splitlines(), 1):
        if _ERROR_RE.search(line):
            raise SizingError(f"{log_path}:{n}: ngspice error: {line.strip()}")


def run_ngspice(deck: str, workdir: Path, stem: str, timeout=600) -> Path:
    """Write and run a deck in workdir (batch, one thread); return the log path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck_path = workdir / f"{stem}.spice"
    log_path = workdir / f"{stem}.log"
    deck_path.write_text(deck)
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SizingError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{deck_path}: ngspice timed out after {timeout} s") from None
    check_log(log_path)
    if proc.returncode != 0:
        raise SizingError(f"{deck_path}: ngspice exited with status {proc.returncode}")
    return log_path


def _read(path, names):
    try:
        return measure.read_wrdata(path, names)
    except measure.MeasureError as e:
        raise SizingError(str(e)) from None


def parse_sweep(path, dev: Device, lengths, vdd: float, step: float = VGS_STEP_V):
    """Read a sweep's wrdata file and return {length: dict of columns}, checked.

    Checks: the scale is the requested VGS grid (0..vdd by VGS_STEP_V); ID positive
    and rising with VGS; gm positive from gm/ID's peak on; in strong inversion (past
    the peak, gm/ID below GMID_STRONG) gm/ID does not rise with VGS by more than 1%
    a step; gds not negative; cgg positive. Any failure raises SizingError naming the
    file, the length and the check.
    """
    path = Path(path)
    groups = sweep_vectors(dev, len(lengths))
    names = [v for g in groups for v in g]
    data = _read(path, names)
    vgs = data["scale"]
    grid = np.arange(0.0, vdd + step / 2, step)
    if vgs.size != grid.size or not np.allclose(vgs, grid, atol=1e-6):
        raise SizingError(
            f"{path}: sweep column is not VGS 0..{vdd:g} V in {step:g} V steps "
            f"({vgs.size} points, {vgs[0]:.3g}..{vgs[-1]:.3g}); columns swapped?")
    out = {}
    for length, g in zip(lengths, groups):
        where = f"{path}: {dev.name} L {length:g}"
        idv = dev.id_sign * data[g[0]]
        gm = data[g[1]]
        gds = data[g[2]]
        if np.any(idv <= 0):
            k = int(np.argmax(idv <= 0))
            raise SizingError(
                f"{where}: ID {idv[k]:.3g} A at VGS {vgs[k]:.3g} V; ID must be positive "
                f"for the {dev.polarity}-device (sign error?)")
        if np.any(np.diff(idv) < -1e-6 * np.max(idv)):
            k = int(np.argmax(np.diff(idv) < -1e-6 * np.max(idv)))
            raise SizingError(f"{where}: ID falls with VGS at {vgs[k + 1]:.3g} V")
        gmid = gm / idv
        peak = int(np.argmax(gmid))
        if np.any(gm[peak:] <= 0):
            raise SizingError(f"{where}: gm not positive above threshold")
        # Strong inversion: past gm/ID's peak and below GMID_STRONG. There gm/ID must
        # fall with VGS (2/(VGS-VT) for a square-law device). Below it the kit's
        # short p-device has a hump in moderate inversion, so no check is made there.
        strong = np.nonzero((np.arange(gmid.size) >= peak) & (gmid < GMID_STRONG))[0]
        if strong.size < 2:
            raise SizingError(
                f"{where}: gm/ID never falls below {GMID_STRONG:g} /V; "
                "the sweep does not reach strong inversion")
        s0 = strong[0]
        rise = np.diff(gmid[s0:]) > 0.01 * gmid[s0:-1]
        if np.any(rise):
            k = s0 + int(np.argmax(rise)) + 1
            raise SizingError(
                f"{where}: gm/ID rises with VGS at {vgs[k]:.3g} V in strong inversion, "
                "which is impossible (columns swapped?)")
        if np.any(gds < 0):
            raise SizingError(f"{where}: gds negative")
        if dev.cap_vectors:
            cgg = sum(data[c] for c in g[3:])
            if np.any(cgg <= 0):
                raise SizingError(f"{where}: cgg not positive")
            ft = gm / (2 * math.pi * cgg)
        else:
            ft = np.full_like(gm, np.nan)
        out[length] = {
            "vgs_v": vgs,
            "id_ua_per_um": idv * 1e6,  # W = 1 um
            "gm_id_per_v": gmid,
            "ft_ghz": ft / 1e9,
            # a square-law device with no channel-length modulation has gds 0: inf
            "gm_gds": np.divide(gm, gds, out=np.full_like(gm, np.inf), where=gds > 0),
        }
    return out


def sweep_device(dev: Device, header: str, vdd: float, lengths, workdir: Path,
                 step: float = VGS_STEP_V):
    """Write, run and parse one device's sweep in workdir."""
    out = f"{dev.name}_sweep.txt"
    deck = sweep_deck(dev, header, vdd, lengths, out, step)
    run_ngspice(deck, workdir, f"{dev.name}_sweep")
    return parse_sweep(Path(workdir) / out, dev, lengths, vdd, step)


# ---------------------------------------------------------------- inverter delays

def inverter_deck(header: str, vdd: float, cases, outfile: str, period=2e-9):
    """One transient deck holding a chain per (wn, wp, fanout) case.

    Chain: ideal 20 ps ramp -> S0 -> a -> S1 -> b -> DUT -> c. S0 drives S1 and
    fanout-1 dummies, S1 drives the DUT and fanout-1 dummies, the DUT drives fanout
    copies: the DUT's input edge and output load are those of a fanout-N chain.
    """
    lines = ["* loaded inverter delays, generated by tools/sizing.py", header.rstrip("\n"),
             ".options method=trap",
             f"Vdd vdd 0 {vdd:g}",
             f"Vin in 0 pulse(0 {vdd:g} 100p 20p 20p {period / 2 - 20e-12:g} {period:g})"]
    subckts = []
    vecs = []
    for k, (wn, wp, fo) in enumerate(cases):
        cell = f"inv{k}"
        subckts += [
            f".subckt {cell} a y vdd",
            f"XMN y a 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 nf=1 {_junction(wn)}",
            f"XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 nf=1 {_junction(wp)}",
            ".ends",
        ]
        a, b, c = f"a{k}", f"b{k}", f"c{k}"
        lines.append(f"Xs0_{k} in {a} vdd {cell}")
        lines.append(f"Xs1_{k} {a} {b} vdd {cell}")
        lines.append(f"Xdut_{k} {b} {c} vdd {cell}")
        for j in range(fo - 1):
            lines.append(f"Xda_{k}_{j} {a} da_{k}_{j} vdd {cell}")
            lines.append(f"Xdb_{k}_{j} {b} db_{k}_{j} vdd {cell}")
        for j in range(fo):
            lines.append(f"Xl_{k}_{j} {c} l_{k}_{j} vdd {cell}")
        vecs += [f"v({b})", f"v({c})"]
    lines += subckts
    tstop = 2 * period
    lines += [
        f".tran 0.5p {tstop:g} 0 0.5p",
        ".save " + " ".join(vecs),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "run",
        f"wrdata {outfile} " + " ".join(vecs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vecs


def parse_inverter(path, cases, vecs, vdd: float, period=2e-9):
    """Rows (wn, wp, fanout, tpd_ps, slew_ps) from the chains' second period."""
    data = _read(path, vecs)
    t = data["scale"]
    t_from = period * 0.75
    rows = []
    for k, (wn, wp, fo) in enumerate(cases):
        vin, vout = data[vecs[2 * k]], data[vecs[2 * k + 1]]
        where = f"{path}: inverter wn {wn:g} fanout {fo}"
        sel = t >= t_from
        ts, vi, vo = t[sel], vin[sel], vout[sel]
        in_r = measure.crossings(ts, vi, vdd / 2, "rise")
        in_f = measure.crossings(ts, vi, vdd / 2, "fall")
        out_r = measure.crossings(ts, vo, vdd / 2, "rise")
        out_f = measure.crossings(ts, vo, vdd / 2, "fall")
        if min(in_r.size, in_f.size, out_r.size, out_f.size) < 1:
            raise SizingError(f"{where}: missing input or output edge in the second period")
        tphl = out_f[out_f > in_r[0]]
        tplh = out_r[out_r > in_f[0]]
        if tphl.size == 0 or tplh.size == 0:
            raise SizingError(f"{where}: output does not follow input")
        tphl = tphl[0] - in_r[0]
        tplh = tplh[0] - in_f[0]
        if not (0 < tphl < period / 4 and 0 < tplh < period / 4):
            raise SizingError(f"{where}: delays {tphl:.3g} s, {tplh:.3g} s out of range")
        lo, hi = 0.2 * vdd, 0.8 * vdd
        r20 = measure.crossings(ts, vo, lo, "rise")
        r80 = measure.crossings(ts, vo, hi, "rise")
        f80 = measure.crossings(ts, vo, hi, "fall")
        f20 = measure.crossings(ts, vo, lo, "fall")
        if min(r20.size, r80.size, f80.size, f20.size) < 1:
            raise SizingError(f"{where}: output does not swing 20-80%")
        t_rise = r80[r80 > r20[0]][0] - r20[0]
        t_fall = f20[f20 > f80[0]][0] - f80[0]
        rows.append((wn, wp, fo, 0.5 * (tphl + tplh) * 1e12, 0.5 * (t_rise + t_fall) * 1e12))
    return rows


def inverter_table(header: str, vdd: float, workdir: Path):
    cases = [(wn, round(INV_P_RATIO * wn, 3), fo) for wn in INV_WN_UM for fo in INV_FANOUTS]
    out = "inverter_tran.txt"
    deck, vecs = inverter_deck(header, vdd, cases, out)
    run_ngspice(deck, workdir, "inverter_tran")
    return parse_inverter(Path(workdir) / out, cases, vecs, vdd)


# ---------------------------------------------------------------- output

def _fmt(x):
    if not math.isfinite(x):
        raise SizingError(f"non-finite value {x} in a table row")
    return f"{x:.5g}"


def write_fet_csv(path: Path, corner: str, sweeps):
    with open(path, "w", newline="") as f:
        f.write(f"# generated by tools/sizing.py --corner {corner}; do not edit\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "ft_ghz", "gm_gds"])
        for length, cols in sweeps.items():
            for i in range(cols["vgs_v"].size):
                w.writerow([f"{length:g}", f"{cols['vgs_v'][i]:.3f}"] +
                           [_fmt(cols[c][i]) for c in
                            ("id_ua_per_um", "gm_id_per_v", "ft_ghz", "gm_gds")])


def write_inverter_csv(path: Path, corner: str, rows):
    with open(path, "w", newline="") as f:
        f.write(f"# generated by tools/sizing.py --corner {corner}; do not edit\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["wn_um", "wp_um", "fanout", "tpd_ps", "slew_ps"])
        for wn, wp, fo, tpd, slew in rows:
            w.writerow([f"{wn:g}", f"{wp:g}", fo, f"{tpd:.1f}", f"{slew:.1f}"])


def read_fet_csv(path):
    """Rows of a device table as a float array (l_um, vgs_v, id, gm/ID, ft, gm/gds)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: table missing")
    lines = [x for x in path.read_text().splitlines() if x and not x.startswith("#")]
    want = ["l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "ft_ghz", "gm_gds"]
    if not lines or lines[0].split(",") != want:
        raise SizingError(f"{path}: header is not {','.join(want)}")
    try:
        return np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    except ValueError as e:
        raise SizingError(f"{path}: non-numeric field ({e})") from None


def lookup_gm_id(path, l_um: float, gm_id: float) -> dict:
    """Interpolate a device table at one L and gm/ID on the branch that cells use:
    from the last VGS where gm/ID is at or above the target on, where gm/ID falls
    with VGS. Raises SizingError if the target is not reached there, or only at a
    current density below LOOKUP_FLOOR_UA_PER_UM."""
    a = read_fet_csv(path)
    s = a[np.isclose(a[:, 0], l_um)]
    if s.size == 0:
        raise SizingError(f"{path}: no rows at L {l_um:g}")
    g = s[:, 3]
    above = np.nonzero(g >= gm_id)[0]
    if above.size == 0 or above[-1] == len(g) - 1:
        raise SizingError(f"{path}: gm/ID {gm_id:g} not reached at L {l_um:g}")
    k = above[-1]
    f = (g[k] - gm_id) / (g[k] - g[k + 1])
    row = s[k] + f * (s[k + 1] - s[k])
    if row[2] < LOOKUP_FLOOR_UA_PER_UM:
        raise SizingError(
            f"{path}: gm/ID {gm_id:g} at L {l_um:g} is reached only at "
            f"{row[2]:.3g} uA/um (VGS {row[1]:.3g} V), below {LOOKUP_FLOOR_UA_PER_UM:g} "
            "uA/um where leakage sets gm/ID; not a design point")
    return dict(zip(["l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "ft_ghz", "gm_gds"],
                    row))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", choices=sorted(CORNERS))
    ap.add_argument("--lookup", nargs=3, metavar=("TABLE", "L_UM", "GM_ID"),
                    help="print one interpolated row of a device table and exit")
    ap.add_argument("--out", default=str(Path(__file__).resolve().parent / "tables"))
    ap.add_argument("--only", choices=("fets", "inverter"))
    ap.add_argument("--workdir", help="run folder (default: a new temporary folder)")
    args = ap.parse_args(argv)
    try:
        if args.lookup:
            row = lookup_gm_id(args.lookup[0], float(args.lookup[1]), float(args.lookup[2]))
            print(", ".join(f"{k} {v:.4g}" for k, v in row.items()))
            return 0
        if not args.corner:
            raise SizingError("--corner is required")
        header, vdd = corner_header(args.corner)
        workdir = Path(args.workdir or tempfile.mkdtemp(prefix=f"sizing_{args.corner}_"))
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        if args.only in (None, "fets"):
            for name, lengths in DEVICE_LENGTHS_UM.items():
                sweeps = sweep_device(kit_device(name), header, vdd, lengths,
                                      workdir / args.corner)
                dest = out / f"{name}_{args.corner}.csv"
                write_fet_csv(dest, args.corner, sweeps)
                print(f"wrote {dest}")
        if args.only in (None, "inverter"):
            rows = inverter_table(header, vdd, workdir / args.corner)
            dest = out / f"inverter_{args.corner}.csv"
            write_inverter_csv(dest, args.corner, rows)
            print(f"wrote {dest}")
    except SizingError as e:
        print(f"sizing.py: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
