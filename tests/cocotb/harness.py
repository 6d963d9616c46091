# ---------------------------------------------------------------------------
# harness.py: txpll_logic in Icarus, closed around the plant
# ---------------------------------------------------------------------------
"""The testbench around txpll_logic. The plant is advanced at every edge of ref, and
every rising edge is recorded as the logic showed it."""

from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plant import CODE_MAX, Plant, Ring  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tools.band_table import TABLE, TableError, load_present  # noqa: E402

RTL_LOGIC = ROOT / "rtl" / "txpll_logic.sv"
CORNERS = ("tt", "ss_hot", "ff_cold")
F_REF = 50e6

# register map and state codes
A_CTRL, A_BAND, A_CODE, A_STATUS = 0, 1, 2, 3
STATES = {0: "RESET", 1: "BIAS_WAIT", 2: "SEARCH", 3: "TRACK", 4: "LOCKED", 5: "LOST",
          6: "FAIL", 7: "STANDBY", 8: "WAKE"}
S = {name: code for code, name in STATES.items()}

OUTPUTS = ("en", "pen", "div_rst", "r0", "r1", "band", "code", "lock", "search_fail",
           "cfg_rdata")


class CaseError(AssertionError):
    """A case's check that failed, or a case that cannot run."""


def localparams(names, path=RTL_LOGIC):
    """The RTL's localparams by name, as plain numbers; a missing one fails the case."""
    text = Path(path).read_text()
    out = {}
    for name in names:
        hits = re.findall(rf"\blocalparam\b[^;=]*\b{name}\s*=\s*([^;]+);", text)
        if len(hits) != 1:
            raise CaseError(f"{Path(path).name}: {len(hits)} localparam {name} found, expected one")
        m = re.fullmatch(r"\s*(?:\d*'[sS]?([dhbDHB]))?\s*([0-9a-fA-F_]+)\s*", hits[0])
        if not m:
            raise CaseError(f"{Path(path).name}: {name} is not a plain number: {hits[0]!r}")
        base = {"d": 10, "h": 16, "b": 2}[(m.group(1) or "d").lower()]
        out[name] = int(m.group(2).replace("_", ""), base)
    return out


def bits(handle):
    """A signal's value as an int, or None when any bit is unknown or high impedance."""
    value = handle.value
    return int(value) if value.is_resolvable else None


def unknown_bits(handle):
    return sum(ch not in "01" for ch in str(handle.value).lower())


class Sample:
    """What the logic showed at one rising edge of ref."""

    __slots__ = ("n", "t", "state", "lock", "search_fail", "en", "pen", "div_rst", "band",
                 "code", "sign", "valid", "ratio")

    def __init__(self, **kw):
        for key in self.__slots__:
            setattr(self, key, kw.get(key))


class Bench:
    """One case's run: the clock, the plant and the record."""

    def __init__(self, dut, corner, f_ref=F_REF, temp=None):
        self.dut = dut
        self.corner = corner
        try:
            self.table = load_present(TABLE)
        except TableError as exc:
            raise CaseError(str(exc)) from None
        if corner not in self.table["corners"]:
            raise CaseError(f"no band table for corner {corner}")
        self.ring = Ring(self.table["corners"][corner])
        self.half_ps = int(round(0.5e12 / f_ref))
        self.period_ps = 2 * self.half_ps
        self.f_ref = 1e12 / self.period_ps
        self.plant = Plant(self.ring, self.period_ps * 1e-12, temp)
        self.edges = []           # one Sample a rising edge
        self.falls = []           # (n, pen) at each falling edge
        self.ctrl = {"ratio": 2, "standby": 0}
        self.sample_unknown = False
        self.unknown = 0
        self.samples = 0
        self.tick = Event()

    # ---------------------------------------------------------------- the run

    async def reset(self, unknown_inputs=False, cycles=3):
        """Inputs known (or unknown) before reset, the clock started, rst_n pulsed low."""
        dut = self.dut
        for name in ("rst_n", "sign", "valid", "fb", "cfg_we", "cfg_addr", "cfg_wdata"):
            handle = getattr(dut, name)
            if unknown_inputs:
                handle.value = "x" * len(handle)
            elif name != "rst_n":
                handle.value = 0
        if unknown_inputs:
            await Timer(self.period_ps, "ps")
        dut.rst_n.value = 0
        if not unknown_inputs:
            dut.sign.value = 0
        # the retiming flop powers up holding some decision: unknown in the reset test
        self.plant.flop_sign = None if unknown_inputs else 0
        t0 = get_sim_time("ps") + self.period_ps
        await Timer(self.period_ps, "ps")
        Clock(dut.clk, self.period_ps, unit="ps").start(start_high=True)
        self.plant.start(t0 * 1e-12)
        cocotb.start_soon(self._plant_loop())
        await Timer(cycles * self.period_ps + self.half_ps // 2, "ps")
        dut.cfg_we.value = 0
        dut.cfg_addr.value = A_STATUS
        dut.cfg_wdata.value = 0
        await Timer(self.half_ps // 2, "ps")
        dut.rst_n.value = 1

    def _outputs(self):
        dut = self.dut
        r0, r1 = bits(dut.r0), bits(dut.r1)
        out = {"en": bits(dut.en), "pen": bits(dut.pen), "div_rst": bits(dut.div_rst),
               "ratio": None if r0 is None or r1 is None else r0 + 2 * r1,
               "band": bits(dut.band), "code": bits(dut.code)}
        return out

    def _count_unknown(self):
        self.samples += 1
        self.unknown += sum(unknown_bits(getattr(self.dut, name)) for name in OUTPUTS)

    async def _plant_loop(self):
        dut = self.dut
        plant = self.plant
        while True:
            await ValueChange(dut.clk)
            await ReadOnly()
            now_ps = get_sim_time("ps")
            rising = bits(dut.clk) == 1
            outs = self._outputs()
            if self.sample_unknown:
                self._count_unknown()
            if rising:
                self._record(now_ps, outs)
            else:
                self.falls.append((len(self.edges), outs["pen"]))
            plant.logic(now_ps * 1e-12, {k: v for k, v in outs.items() if v is not None})
            for t, pin, value in plant.run_to((now_ps + self.half_ps) * 1e-12):
                t_ps = max(int(round(t * 1e12)), get_sim_time("ps") + 1)
                await Timer(t_ps - get_sim_time("ps"), "ps")
                getattr(dut, pin).value = "x" if value is None else value

    def _record(self, now_ps, outs):
        dut = self.dut
        status = bits(dut.cfg_rdata) if bits(dut.cfg_addr) == A_STATUS else None
        self.edges.append(Sample(
            n=len(self.edges), t=now_ps, state=None if status is None else status & 0xF,
            lock=bits(dut.lock), search_fail=bits(dut.search_fail), en=outs["en"],
            pen=outs["pen"], div_rst=outs["div_rst"], band=outs["band"], code=outs["code"],
            sign=bits(dut.sign), valid=bits(dut.valid), ratio=outs["ratio"]))
        self.tick.set()

    # ---------------------------------------------------------------- the register port

    async def write(self, addr, data):
        """One register write, set up on ref's fall and taken on the next rise."""
        dut = self.dut
        await FallingEdge(dut.clk)
        await Timer(1000, "ps")
        dut.cfg_addr.value = addr
        dut.cfg_wdata.value = data
        dut.cfg_we.value = 1
        await RisingEdge(dut.clk)
        await Timer(1000, "ps")
        dut.cfg_we.value = 0
        dut.cfg_addr.value = A_STATUS

    async def write_ctrl(self, ratio=None, standby=None, restart=False):
        if ratio is not None:
            self.ctrl["ratio"] = ratio
        if standby is not None:
            self.ctrl["standby"] = standby
        await self.write(A_CTRL, self.ctrl["ratio"] | self.ctrl["standby"] << 2
                         | (8 if restart else 0))

    async def read(self, addr):
        """A register's value, read between edges."""
        dut = self.dut
        dut.cfg_addr.value = addr
        await Timer(1, "ps")
        value = bits(dut.cfg_rdata)
        dut.cfg_addr.value = A_STATUS
        await Timer(1, "ps")
        return value

    # ---------------------------------------------------------------- waiting

    async def _next(self):
        self.tick.clear()
        await self.tick.wait()
        return self.edges[-1]

    async def cycles(self, n):
        """n rising edges on; returns the last one's record, 100 ps after it."""
        for _ in range(n):
            edge = await self._next()
        await Timer(100, "ps")
        return edge

    async def until(self, test, limit, what):
        """Rising edges until test(edge) holds; fails after limit edges."""
        for _ in range(limit):
            edge = await self._next()
            if test(edge):
                await Timer(100, "ps")
                return edge
        raise CaseError(f"{what}: not within {limit} cycles "
                        f"(state {self.state_name(self.edges[-1]) if self.edges else '-'})")

    @staticmethod
    def state_name(edge):
        return STATES.get(edge.state, str(edge.state))

    # ---------------------------------------------------------------- the table

    def nearest_bands(self, n_div, counts=256, temp=None):
        """Bands a search at code mid may end on: the nearest, and any whose expected count
        over `counts` cycles is within two counts of the nearest's."""
        target = n_div * self.f_ref
        errs = [abs(counts * (self.ring.rest(b, 1024, temp) * self.plant.jump / target - 1))
                for b in range(len(self.ring.bands))]
        best = min(errs)
        return {b for b, e in enumerate(errs) if e <= best + 2}, errs.index(best)


def report(case, passed, figure, **extra):
    """One line a case into the bench's results file."""
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise CaseError("LOGIC_RESULTS is not set: the case has nowhere to report")
    with open(path, "a") as f:
        f.write(json.dumps({"case": case, "pass": bool(passed), "figure": figure, **extra})
                + "\n")


__all__ = ["A_BAND", "A_CODE", "A_CTRL", "A_STATUS", "Bench", "CODE_MAX", "CORNERS",
           "CaseError", "F_REF", "S", "STATES", "localparams", "report"]
