"""The logic block of the transistor loop deck: rtl/txpll_logic.sv in d_cosim.

The logic runs as its own RTL under Icarus (ngspice's d_cosim, simulation
"ivlng"), compiled by iverilog into a .vvp in the run folder; for a deposited start or a
state dump the bench wrapper bench/txpll_logic_bench.sv runs in its place. Around it:

  ref  --adc_bridge-->--d_buffer (clock gate and tree estimate)--> clk
  fb, sign, valid --adc_bridge--> fb, sign, valid
  d_source (vector file in the run folder) --> rst_n, cfg_we, cfg_addr, cfg_wdata
  en pen div_rst r0 r1 band[4:0] code[10:0] --dac_bridge--> kit buf_2 --> analog nets

The register writes preset BAND and CODE and then write CTRL with restart = 1,
whose capturing ref edge is t_start_ns (see rtl/txpll_logic.sv for the sequence
that follows: en on that edge, div_rst low on the falling edge after the second edge, pen
on the next falling edge, integration from the 5th edge after pen). The BAND write keeps
the band, so the restart wakes into tracking without a search. Vectors change half a reference period
before the edge that takes them, so they tolerate a ref phase error of up to a
quarter period either way.

What the deck around logic_block() must provide:
  - the corner header (models, .param vdd), and analog nets named by ref_net, fb_net,
    sign_net, valid_net, vdd_net and vss_net (defaults ref, fb, sign, valid, vdd, vss);
  - the kit's standard-cell SPICE, unless include_cells=True (the default) lets
    the block include it;
  - a ref clock whose rising edges (50% point) fall on t_start_ns minus whole
    periods, the first of them after 1 ns (the logic's reset falls at 0.5 ns),
    and a maximum time step well below the delays given here (~20 ps).
Before 0.85 ns (reset plus the logic's output delay) the outputs are low.
It drives the analog nets band0..band4, code0..code10, en, pen, div_rst, r0, r1,
each from a sky130_fd_sc_hd__buf_2 of transistors.
"""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

RTL_FILES = ("txpll_sdm.sv", "txpll_integ.sv", "txpll_fbcount.sv", "txpll_search.sv",
             "txpll_lockdet.sv", "txpll_logic.sv")
# The kit's own Verilog model of the clock gate (sky130_fd_sc_hd__dlclkp_1), without
# timing or power pins.
KIT_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")
KIT_VERILOG = ("primitives.v", "sky130_fd_sc_hd.v")
TOP = "txpll_logic"
VVP_NAME = "txpll_logic.vvp"

# The bench wrapper (same ports as txpll_logic): deposits a state at time 0 or dumps
# the state at every clock edge; its parameters come in by iverilog -P.
WRAPPER = "txpll_logic_bench"
WRAPPER_FILE = "bench/txpll_logic_bench.sv"
DEPOSIT_KEYS = ("band", "ratio", "acc", "gear", "err", "code", "last", "have_last")

# Delays of the XSPICE parts. Each is given, none is left at XSPICE's 1 ns default.
ADC_DELAY_NS = 0.010   # adc_bridge: threshold crossing to event, small; the rest of
                       # the clock insertion delay is in the d_buffer
COSIM_DELAY_NS = 0.35  # clock to output of the logic's flops, estimate for kit flops
HOLD_NS = 0.5          # deposited start: outputs held until the logic's own arrive
OR_DELAY_NS = 0.001    # d_or of that hold, negligible against the buffers
DAC_EDGE_NS = 0.050    # dac_bridge rise/fall into the buf_2 input; buf_2 makes the
                       # real edge on the analog net

OUT_NETS = (["en", "pen", "div_rst", "r0", "r1"]
            + [f"band{i}" for i in range(4, -1, -1)]
            + [f"code{i}" for i in range(10, -1, -1)])

# Nodes written by wrdata_line() and read back by read_trace(), in this order.
TRACE_NETS = ([f"band{i}" for i in range(5)] + [f"code{i}" for i in range(11)]
              + ["en", "pen", "div_rst"])


def stdcell_spice() -> Path:
    """The kit's sky130_fd_sc_hd SPICE (needs $PDK_ROOT)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's standard cells are needed")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def kit_verilog() -> list[Path]:
    """The kit's sky130_fd_sc_hd Verilog models (needs $PDK_ROOT)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's clock gate model is needed")
    paths = [Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog" / f for f in KIT_VERILOG]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(path)
    return paths


def compile_logic(run_dir, root, deposit=None, pen=1, dump=None) -> Path:
    """Compile rtl/ with iverilog -g2012 into run_dir and return the .vvp's path.

    Without deposit and dump the top is txpll_logic itself (txpll_logic.vvp). With
    either, the top is the bench wrapper (txpll_logic_bench.vvp): deposit, a dict with
    DEPOSIT_KEYS, is the state it starts from at time 0 in TRACK with pen as given;
    dump, a file name, receives the state after every rising clock edge.
    """
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not on PATH: the logic cannot be compiled")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    srcs = [str(Path(root) / "rtl" / f) for f in RTL_FILES] + [str(p) for p in kit_verilog()]
    if deposit is None and dump is None:
        top, out, params = TOP, run_dir / VVP_NAME, []
    else:
        top, out = WRAPPER, run_dir / f"{WRAPPER}.vvp"
        srcs.append(str(Path(root) / WRAPPER_FILE))
        params = []
        if deposit is not None:
            missing = [k for k in DEPOSIT_KEYS if k not in deposit]
            if missing:
                raise ValueError(f"deposit lacks {missing}")
            names = {"have_last": "HAVE_LAST"}
            params += [f"-P{top}.DEPOSIT=1", f"-P{top}.PEN={int(pen)}"]
            params += [f"-P{top}.{names.get(k, k.upper())}={int(deposit[k])}" for k in DEPOSIT_KEYS]
        if dump is not None:
            params.append(f'-P{top}.DUMP_FILE="{Path(dump).resolve()}"')
    res = subprocess.run([iverilog, "-g2012", *KIT_DEFINES, "-s", top, "-o", str(out), *params,
                          *srcs],
                         capture_output=True, text=True)
    if res.returncode != 0 or not out.is_file():
        raise RuntimeError(f"iverilog failed ({res.returncode}):\n{res.stdout}{res.stderr}")
    return out


def write_stimulus(path, band: int, code: int, ratio: int, t_start_ns: float,
                   period_ns: float = 20.0) -> None:
    """Write the d_source vector file: reset, then BAND, CODE, CTRL(restart) writes.

    Columns: rst_n cfg_we cfg_addr[1] cfg_addr[0] cfg_wdata[15] .. cfg_wdata[0].
    The CTRL write is taken by the ref edge at t_start_ns.
    """
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0..31")
    if not 0 <= code <= 2047:
        raise ValueError(f"code {code} outside 0..2047")
    if not 0 <= ratio <= 3:
        raise ValueError(f"ratio {ratio} outside 0..3")
    T = period_ns
    if t_start_ns - 3.5 * T <= 0:
        raise ValueError(f"t_start_ns must exceed {3.5 * T} ns (reset and three writes)")

    def row(t_ns, rst_n, we, addr, wdata):
        bits = [rst_n, we, (addr >> 1) & 1, addr & 1] + [(wdata >> i) & 1 for i in range(15, -1, -1)]
        return f"{t_ns * 1e-9:.6e} " + " ".join(f"{b}s" for b in bits)

    ctrl = (1 << 3) | ratio  # restart, standby 0, ratio
    rows = [
        "* txpll_logic register writes, generated by bench/cosim.py",
        # rst_n starts high and falls 0.5 ns later, before any clock edge: a real
        # falling edge, so the asynchronous reset acts at once (a constant low
        # from time 0 reaches the logic only with its first clock edge). A d_source
        # event 0.1 ns after time 0 was lost, with every one after it; 0.2 ns and
        # later were kept (ngspice 45, .tran steps of 5 to 20 ps).
        row(0.0, 1, 0, 0, 0),
        row(0.5, 0, 0, 0, 0),
        row(t_start_ns - 3.5 * T, 1, 0, 0, 0),
        row(t_start_ns - 2.5 * T, 1, 1, 1, band),
        row(t_start_ns - 1.5 * T, 1, 1, 2, code),
        row(t_start_ns - 0.5 * T, 1, 1, 0, ctrl),
        row(t_start_ns + 0.5 * T, 1, 0, 0, 0),
    ]
    Path(path).write_text("\n".join(rows) + "\n")


def write_power_up(path, release_ns: float) -> None:
    """Write a d_source vector file for a start from the supply: rst_n low until release_ns,
    then high, and no register write (the logic runs from its reset values).

    rst_n starts high and falls at 0.5 ns, as in write_stimulus, so that the asynchronous
    reset sees a real edge.
    """
    if release_ns <= 1.0:
        raise ValueError("release_ns must come after the reset edge at 0.5 ns")
    zeros = " ".join("0s" for _ in range(19))
    rows = ["* txpll_logic reset from the supply, no register write, generated by bench/cosim.py",
            f"0.000000e+00 1s {zeros}",
            f"{0.5e-9:.6e} 0s {zeros}",
            f"{release_ns * 1e-9:.6e} 1s {zeros}"]
    Path(path).write_text("\n".join(rows) + "\n")


def write_hold(path) -> None:
    """Write a d_source vector file that holds rst_n high and writes nothing.

    For a run that starts from a deposited state: a reset would clear it.
    """
    row = "0.000000e+00 1s 0s 0s 0s " + " ".join("0s" for _ in range(16))
    Path(path).write_text("* txpll_logic held out of reset, generated by bench/cosim.py\n" + row + "\n")


def sequence_times(t_start_ns: float, period_ns: float = 20.0) -> dict:
    """Ref edges (ns) of the start sequence, from the edge that takes the restart."""
    T = period_ns
    return {"en": t_start_ns, "div_rst_low": t_start_ns + 2.5 * T, "pen": t_start_ns + 3.5 * T,
            "first_integration": t_start_ns + 8 * T}


def logic_block(run_dir, root, band: int, code: int, ratio: int = 2,
                clk_delay_ns: float = 0.6, t_start_ns: float = 100.0,
                period_ns: float = 20.0, ref_net: str = "ref", fb_net: str = "fb",
                sign_net: str = "sign", valid_net: str = "valid",
                vdd_net: str = "vdd", vss_net: str = "vss",
                include_cells: bool = True, deposit=None, pen: int = 1, dump=None,
                release_ns=None) -> str:
    """SPICE text of the logic block; compiles the RTL and writes the vector file in run_dir.

    band, code: the preset written to BAND and CODE; ratio: N = 10 + ratio.
    clk_delay_ns: the logic clock's delay after ref (clock gate and tree estimate).
    t_start_ns: the ref rising edge (50% point) that takes the CTRL restart write.
    The deck must define .param vdd (the corner headers do).
    deposit, pen, dump: the bench wrapper's (compile_logic); with deposit the logic starts
    in TRACK from that state at time 0, rst_n stays high, no register is written and
    band, code, ratio and t_start_ns are not used.
    release_ns: a start from the supply instead of the register writes: rst_n is low until
    release_ns and nothing is written (write_power_up); band, code, ratio and t_start_ns
    are not used.
    ref_net None, fb_net None: the deck drives the digital node lg_ref or lg_fb itself (a
    digital clock or oscillator, with no threshold crossing to find on an analog net).
    """
    if clk_delay_ns <= ADC_DELAY_NS:
        raise ValueError(f"clk_delay_ns must exceed the adc_bridge's {ADC_DELAY_NS} ns")
    run_dir = Path(run_dir).resolve()
    vvp = compile_logic(run_dir, root, deposit=deposit, pen=pen, dump=dump)
    stim = run_dir / "txpll_logic_writes.txt"
    if deposit is None and release_ns is not None:
        write_power_up(stim, release_ns)
    elif deposit is None:
        write_stimulus(stim, band, code, ratio, t_start_ns, period_ns)
    else:
        write_hold(stim)

    wd = " ".join(f"lg_wd{i}" for i in range(15, -1, -1))
    rd = " ".join(f"lg_rd{i}" for i in range(15, -1, -1))
    outs_d = " ".join(f"lg_{n}" for n in OUT_NETS)
    outs_a = " ".join(f"lga_{n}" for n in OUT_NETS)
    bufs = "\n".join(
        f"Xlgbuf_{n} lga_{n} {vss_net} {vss_net} {vdd_net} {vdd_net} {n} sky130_fd_sc_hd__buf_2"
        for n in OUT_NETS)
    buf_delay = clk_delay_ns - ADC_DELAY_NS
    lines = [
        "* ---- txpll_logic: rtl/txpll_logic.sv in d_cosim (Icarus), generated by bench/cosim.py ----",
    ]
    if include_cells:
        lines.append(f".include {stdcell_spice()}")
    pairs = [(ref_net, "lg_ref"), (fb_net, "lg_fb"), (sign_net, "lg_sign"),
             (valid_net, "lg_valid")]
    adc_in = [a for a, _ in pairs if a is not None]
    adc_out = [d for a, d in pairs if a is not None]
    lines += [
        "* ref, fb, sign and valid into the logic: threshold at vdd/2",
        f"Alg_adc [{' '.join(adc_in)}] [{' '.join(adc_out)}] lg_adc",
        f".model lg_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={ADC_DELAY_NS}n fall_delay={ADC_DELAY_NS}n",
        f"* logic clock: ref delayed by the clock gate and tree, {clk_delay_ns} ns in all (estimate)",
        "Alg_clk lg_ref lg_clk lg_clkdly",
        f".model lg_clkdly d_buffer rise_delay={buf_delay:.4f}n fall_delay={buf_delay:.4f}n input_load=0",
        "* register writes: reset, BAND, CODE, CTRL restart (vector file in the run folder)",
        "* The logic's files are named from the run folder, ngspice's working folder, because",
        "* ngspice lowercases a path in a .model line and a folder with capitals is then lost.",
        f"Alg_src [lg_rst_n lg_we lg_a1 lg_a0 {wd}] lg_src",
        f".model lg_src d_source input_file=\"{stim.name}\"",
        "* the logic: ports in txpll_logic's order, buses MSB first",
        f"Alg_dut [lg_clk lg_rst_n lg_fb lg_sign lg_valid lg_we lg_a1 lg_a0 {wd}]",
        f"+ [{rd} {outs_d} lg_lock lg_search_fail] lg_cosim",
        f".model lg_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp.name}\"] delay={COSIM_DELAY_NS}n",
    ]
    if deposit is not None:
        outs_d = hold_outputs(lines, run_dir, deposit, pen)
    lines += [
        "* outputs: to vss/vdd levels, then each through a kit buf_2",
        f"Alg_dac [{outs_d}] [{outs_a}] lg_dac",
        f".model lg_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" input_load=0 t_rise={DAC_EDGE_NS}n t_fall={DAC_EDGE_NS}n",
        bufs,
        "* ---- end txpll_logic ----",
    ]
    return "\n".join(lines) + "\n"


def deposit_levels(deposit, pen: int) -> dict:
    """The logic's outputs (OUT_NETS) in the deposited state: TRACK, en high, div_rst low."""
    levels = {"en": 1, "pen": int(pen), "div_rst": 0, "r0": int(deposit["ratio"]) & 1,
              "r1": (int(deposit["ratio"]) >> 1) & 1}
    levels.update({f"band{i}": (int(deposit["band"]) >> i) & 1 for i in range(5)})
    levels.update({f"code{i}": (int(deposit["code"]) >> i) & 1 for i in range(11)})
    return levels


def hold_outputs(lines, run_dir, deposit, pen) -> str:
    """Append the output hold for a deposited start and return the held nets' names.

    d_cosim starts every output at zero and sends the deposited values only after its
    delay, so the operating point would see en, band and code low. Each output is
    ORed with a vector that holds the deposited level until HOLD_NS and is zero after,
    when the logic drives the same level itself.
    """
    levels = deposit_levels(deposit, pen)
    hold = Path(run_dir) / "txpll_logic_hold.txt"
    bits = " ".join(f"{levels[n]}s" for n in OUT_NETS)
    zero = " ".join("0s" for _ in OUT_NETS)
    hold.write_text("* txpll_logic outputs held through the operating point, generated by"
                    " bench/cosim.py\n"
                    f"0.000000e+00 {bits}\n{HOLD_NS * 1e-9:.6e} {zero}\n")
    lines += [
        f"* outputs held at the deposited state until {HOLD_NS} ns (operating point)",
        f"Alg_hold [{' '.join(f'lgh_{n}' for n in OUT_NETS)}] lg_hold",
        f".model lg_hold d_source input_file=\"{hold.name}\"",
        f".model lg_or d_or rise_delay={OR_DELAY_NS}n fall_delay={OR_DELAY_NS}n input_load=0",
    ]
    lines += [f"Alg_or_{n} [lg_{n} lgh_{n}] lgo_{n} lg_or" for n in OUT_NETS]
    return " ".join(f"lgo_{n}" for n in OUT_NETS)


def wrdata_line(path) -> str:
    """The wrdata command that writes what read_trace() reads, in TRACE_NETS order."""
    return f"wrdata {path} " + " ".join(f"v({n})" for n in TRACE_NETS)


def read_trace(path, times_ns, vdd: float) -> list[dict]:
    """Read band, code, en, pen, div_rst at times_ns from a file written by wrdata_line().

    Takes both wrdata layouts (a time column per vector, or one with wr_singlescale)
    and an optional header line of names. Each level is judged against vdd/2; a
    level within 10% of vdd from vdd/2 is neither and raises ValueError, as does a
    time outside the run or a file with the wrong column count.
    """
    path = Path(path)
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    try:
        float(lines[0].split()[0])
    except ValueError:
        lines = lines[1:]  # header of names (wr_vecnames)
    data = np.array([[float(x) for x in ln.split()] for ln in lines])
    n = len(TRACE_NETS)
    if data.ndim != 2:
        raise ValueError(f"{path}: ragged rows")
    if data.shape[1] == 2 * n:
        t, vals = data[:, 0], data[:, 1::2]
    elif data.shape[1] == n + 1:
        t, vals = data[:, 0], data[:, 1:]
    else:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * n} or {n + 1}")
    out = []
    for tn in times_ns:
        ts = tn * 1e-9
        if ts < t[0] or ts > t[-1]:
            raise ValueError(f"{path}: time {tn} ns outside the run")
        bits = {}
        for j, name in enumerate(TRACE_NETS):
            v = float(np.interp(ts, t, vals[:, j]))
            if abs(v - vdd / 2) < 0.1 * vdd:
                raise ValueError(f"{path}: {name} at {tn} ns is {v:.3f} V, not a level")
            bits[name] = int(v > vdd / 2)
        out.append({
            "t_ns": tn,
            "band": sum(bits[f"band{i}"] << i for i in range(5)),
            "code": sum(bits[f"code{i}"] << i for i in range(11)),
            "en": bits["en"], "pen": bits["pen"], "div_rst": bits["div_rst"],
        })
    return out


def cycle_times(t_first_ns: float, n: int, period_ns: float = 20.0) -> list[float]:
    """Mid-cycle times after n ref edges from t_first_ns: where outputs have settled."""
    return [t_first_ns + (k + 0.5) * period_ns for k in range(n)]
