# ---------------------------------------------------------------------------
# plant.py: the loop's analog side around txpll_logic
# ---------------------------------------------------------------------------
"""The analog side of the loop, as the logic bench drives it from the RTL's outputs.

The ring runs at each corner's band table, f(b, k) = f0 (1 + r k / 2047) ** gamma, moved by
the temperature and the DAC's error after en as offsets of the code. The proportional path
makes it f = f_rest (1 + alpha y), where y = (v_p - vref) / (I_p R) relaxes towards the PFD's
state (+1 up, -1 dn, 0 at rest) with tau = R C_p, as in model/loop.py. The divider counts
the ring from its release and gives its first fb edge DIV_LEAD ring cycles later, then one
every N.
The tri-state PFD runs while pen and en are high. The retiming flop samples up at each rise
of dn, so its decision is made on the fb edge, and valid is set by a decision and cleared
while pen is low. Both are resynchronised on ref's fall.

Time is in seconds from the start of the run. run_to() advances to a time and returns the
pin changes (time, pin, value) the bench must drive before it; value None is unknown.
"""

from __future__ import annotations

import heapq
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.loop import DIV_LEAD  # noqa: E402  ring cycles from release to the first fb edge
from model.fit import T_LOGIC_S  # noqa: E402  ref to the logic's outputs at the blocks
from tools.band_table import TableError, check_table  # noqa: E402

T_SYNC_S = 0.3e-9        # ref's fall to the resynchronised sign and valid
CODE_MAX = 2047


class PlantError(ValueError):
    """A setting the plant cannot run."""


def load_table(path):
    """A band table in its generator's format; the circuits it names are not compared."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise PlantError(f"{path}: cannot read the band table: {exc}") from None
    try:
        return check_table(table, str(path))
    except TableError as exc:
        raise PlantError(str(exc)) from None


class Ring:
    """One corner's ring, DAC and proportional path, from the band table."""

    def __init__(self, entry):
        self.bands = [tuple(pair) for pair in entry["bands_hz"]]
        self.gamma = float(entry["code_exponent"])
        self.alpha = float(entry["alpha"])
        self.tau = float(entry["pump_tau_s"])
        self.dac_delay = float(entry["dac_delay_s"])
        self.flip = float(entry["flip_s"])
        self.temp0 = float(entry["temp_c"])
        self.lsb_per_c = float(entry["drift_lsb_per_c"])
        self.wake = [tuple(point) for point in entry.get("dac_wake_lsb", [])]
        self.ratio = [(f1 / f0) ** (1 / self.gamma) - 1 for f0, f1 in self.bands]

    def wake_lsb(self, age):
        """The DAC's error after en (LSB): linear between the dac bench's points, held at the
        first before it and at the last after it."""
        w = self.wake
        if not w:
            return 0.0
        if age <= w[0][0]:
            return w[0][1]
        for (t0, e0), (t1, e1) in zip(w, w[1:]):
            if age <= t1:
                return e0 + (e1 - e0) * (age - t0) / (t1 - t0)
        return w[-1][1]

    def rest(self, band, code, temp=None):
        """The ring's frequency (Hz) with the pump at rest."""
        if not 0 <= band < len(self.bands):
            raise PlantError(f"band {band} is outside the table")
        k = code + self.lsb_per_c * ((self.temp0 if temp is None else temp) - self.temp0)
        f0 = self.bands[band][0]
        return f0 * (1 + self.ratio[band] * k / CODE_MAX) ** self.gamma

    def lock_code(self, band, f_ring, temp=None):
        """The code (fractional, maybe beyond the rails) at which the ring rests at f_ring."""
        f0 = self.bands[band][0]
        k = ((f_ring / f0) ** (1 / self.gamma) - 1) * CODE_MAX / self.ratio[band]
        return k - self.lsb_per_c * ((self.temp0 if temp is None else temp) - self.temp0)

    def reach(self):
        """The table's lowest and highest ring frequency (Hz), at its own temperature."""
        return self.bands[0][0], self.bands[-1][1]


class Plant:
    """Ring, divider, pump, PFD and retiming flop between the logic's edges."""

    def __init__(self, ring, period_s, temp=None):
        self.ring = ring
        self.period = period_s
        self.temp = ring.temp0 if temp is None else temp
        self.temp_at = None       # optional function of time: a ramp
        self.jump = 1.0           # a factor on the ring's frequency (a forced jump)
        self.t = 0.0
        self.t_ref0 = 0.0         # a rising edge of ref
        self.next_rise = 0
        self.next_fall = 0
        self.events = []          # (time, order, name, value): the logic's outputs arriving
        self.order = 0
        self.pins = []            # (time, order, pin, value)

        self.applied = {"en": 0, "pen": 0, "div_rst": 1, "ratio": 0, "band": 0, "code": 0}
        self.seen = dict(self.applied)
        self.y = 0.0
        self.pfd = 0
        self.t_up = None
        self.counting = False
        self.theta = 0.0          # ring cycles since the divider's release
        self.next_fb = 0.0
        self.fb_high = False
        self.flop_sign = None     # no decision yet: unknown
        self.flop_valid = 0
        self.sync = (None, 0)
        self.first_fb_s = None    # place the first fb edge after a release this late after ref
        self.t_en = -math.inf     # en's last rise at the blocks
        self.upset = 0            # fb edges the divider is to add after its next edge
        self.inserted = []        # the ring phases of those edges
        self.fb_edges = []
        self.decisions = []       # (time, sign)
        self.pen_rises = []       # times pen reached the PFD

    # ---------------------------------------------------------------- inputs

    def start(self, t_ref0):
        """The first rise of ref; the divider starts in reset, its output low."""
        self.t = self.t_ref0 = t_ref0
        self.next_rise = 0
        self.next_fall = 0
        self._pin(t_ref0, "fb", 0)

    def n_div(self):
        return 10 + self.applied["ratio"]

    def logic(self, t_edge, outputs):
        """The logic's outputs read after its edge at t_edge; each reaches its block later."""
        for name, value in outputs.items():
            if value == self.seen.get(name):
                continue
            self.seen[name] = value
            delay = self.ring.dac_delay if name in ("band", "code") else T_LOGIC_S
            heapq.heappush(self.events, (t_edge + delay, self.order, name, value))
            self.order += 1

    # ---------------------------------------------------------------- the ring's phase

    def _f_rest(self, t):
        if self.temp_at is not None:
            self.temp = self.temp_at(t)
        a = self.applied
        code = a["code"] + self.ring.wake_lsb(t - self.t_en)
        return self.jump * self.ring.rest(a["band"], code, self.temp)

    def _drive(self):
        return self.pfd if (self.applied["pen"] and self.applied["en"]) else 0

    def _phase(self, f_r, u, dt):
        """Ring cycles over dt with y relaxing towards u: f_r (dt + alpha (u dt + (y - u) tau
        (1 - exp(-dt / tau))))."""
        tau = self.ring.tau
        return f_r * (dt + self.ring.alpha * (u * dt + (self.y - u) * tau
                                              * -math.expm1(-dt / tau)))

    def _relax(self, u, dt):
        self.y = u + (self.y - u) * math.exp(-dt / self.ring.tau)

    def _advance(self, t_end):
        """Integrate to t_end, stopping at every fb edge."""
        while self.t < t_end:
            u = self._drive()
            if not self.applied["en"]:
                self._relax(0, t_end - self.t)
                self.t = t_end
                return
            f_r = self._f_rest(self.t)
            dt = t_end - self.t
            gain = self._phase(f_r, u, dt)
            edge = min(self.next_fb, self.inserted[0]) if self.inserted else self.next_fb
            if not self.counting or self.theta + gain < edge:
                self.theta += gain
                self._relax(u, dt)
                self.t = t_end
                return

            # the fb edge inside: Newton on the phase from the linear guess
            need = edge - self.theta
            tc = need / gain * dt
            for _ in range(6):
                y_now = u + (self.y - u) * math.exp(-tc / self.ring.tau)
                tc -= (self._phase(f_r, u, tc) - need) / (f_r * (1 + self.ring.alpha * y_now))
                tc = min(max(tc, 0.0), dt)
            self._relax(u, tc)
            self.t += tc
            self.theta = edge
            self._fb_edge(f_r)

    # ---------------------------------------------------------------- events

    def _pin(self, t, pin, value):
        heapq.heappush(self.pins, (t, self.order, pin, value))
        self.order += 1

    def _fb_edge(self, f_r):
        n = self.n_div()
        high = 0.5 * n
        if self.inserted and self.theta == self.inserted[0]:
            self.inserted.pop(0)
            high = 1.0
        else:
            self.next_fb += n
            if self.upset:
                # a divider upset: extra edges two ring cycles apart after this one
                self.inserted = [self.theta + 2 * (j + 1) for j in range(self.upset)]
                self.upset = 0
                high = 1.0
        self.fb_edges.append(self.t)
        self._pin(self.t, "fb", 1)
        self._pin(self.t + high / f_r, "fb", 0)
        if not (self.applied["pen"] and self.applied["en"]):
            return

        # dn rises unless it is high already; the flop samples up on it
        if self.pfd == 1:
            self._decide(self.t - self.t_up)
            self.pfd = 0
        elif self.pfd == 0:
            t_next = self.t_ref0 + self.next_rise * self.period
            self._decide(self.t - t_next)
            self.pfd = -1

    def _decide(self, skew):
        sign = 1 if skew > self.ring.flip else 0
        self.flop_sign, self.flop_valid = sign, 1
        self.decisions.append((self.t, sign))

    def _ref_rise(self):
        if self.applied["pen"] and self.applied["en"]:
            if self.pfd == -1:
                self.pfd = 0
            elif self.pfd == 0:
                self.pfd, self.t_up = 1, self.t

    def _ref_fall(self):
        self.sync = (self.flop_sign, self.flop_valid)
        self._pin(self.t + T_SYNC_S, "sign", self.flop_sign)
        self._pin(self.t + T_SYNC_S, "valid", self.flop_valid)

    def _apply(self, name, value):
        old = self.applied[name]
        self.applied[name] = value
        if name == "pen" and not value:
            self.pfd = 0
            self.flop_valid = 0
        elif name == "pen" and value and not old:
            self.pen_rises.append(self.t)
        elif name == "div_rst" and value and not old:
            self.counting = False
            self.inserted = []
            self._pin(self.t, "fb", 0)
        elif name == "div_rst" and not value and old:
            self.counting = True
            self.theta = 0.0
            self.next_fb = DIV_LEAD
            if self.first_fb_s is not None and self.applied["en"]:
                self._place_first_fb()
        elif name == "en" and not value:
            self.pfd = 0
        elif name == "en" and value and not old:
            self.t_en = self.t

    def _place_first_fb(self):
        """The divider's count set so that its fb edge comes first_fb_s after the first rise
        of ref that follows pen, which the logic raises on the fall after the release."""
        t_fall = self.t_ref0 + (self.next_fall + 0.5) * self.period
        k = self.next_rise + (1 if t_fall > self.t_ref0 + self.next_rise * self.period else 0)
        t_rise = self.t_ref0 + k * self.period
        late = self.first_fb_s
        f = self._f_rest(self.t)
        if late > 0:
            # up runs from that rise to the edge, so the pump speeds the ring meanwhile
            tau = self.ring.tau
            self.next_fb = f * (t_rise - self.t + late
                                + self.ring.alpha * (late + tau * math.expm1(-late / tau)))
        else:
            self.next_fb = f * (t_rise + late - self.t)
        n = self.n_div()
        while self.next_fb > n + DIV_LEAD:
            self.next_fb -= n

    def run_to(self, t_end):
        """Advance to t_end; returns the pin changes before it, in time order."""
        while True:
            t_rise = self.t_ref0 + self.next_rise * self.period
            t_fall = self.t_ref0 + (self.next_fall + 0.5) * self.period
            t_event = self.events[0][0] if self.events else math.inf
            t_next = min(t_rise, t_fall, t_event)
            if t_next >= t_end:
                self._advance(t_end)
                break
            self._advance(t_next)
            if t_next == t_event:
                _, _, name, value = heapq.heappop(self.events)
                self._apply(name, value)
            elif t_next == t_rise:
                self.next_rise += 1
                self._ref_rise()
            else:
                self.next_fall += 1
                self._ref_fall()
        out = []
        while self.pins and self.pins[0][0] < t_end:
            t, _, pin, value = heapq.heappop(self.pins)
            out.append((t, pin, value))
        return out
