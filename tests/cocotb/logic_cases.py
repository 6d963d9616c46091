# ---------------------------------------------------------------------------
# logic_cases.py: the logic bench's cases around the plant
# ---------------------------------------------------------------------------
"""The cases of the logic bench. Each is one cocotb test, reports one line through
harness.report, and fails by raising."""

from __future__ import annotations

import functools

import cocotb

from harness import (A_BAND, A_CODE, A_CTRL, CODE_MAX, CORNERS, S, Bench, CaseError, bits,
                     localparams, report)

# The model (model/loop.py on each corner's fit of the CI run of 99e7f5c) locks a 450 LSB
# code error, more than the half band step of 317 to 412 LSB that a search can leave, within
# 68 to 80 cycles by its own 20-cycle test. The flag's 32-cycle window, the wake order and
# the frozen edges add about 44, so the flag must rise within 150 cycles.
LOCK_BOUND = 150
# The relock row allows 3 us from wake to the flag: 150 cycles at 50 MHz.
WAKE_BOUND = 150
STANDBY_CYCLES = 40
RAMP_LSB_PER_CYCLE = 1 / 12   # below the floor gear's 1/8 LSB a cycle, so tracking follows
TEMP_RANGE_C = (-40.0, 125.0)
# reset to SEARCH, at most: the RTL's wait and a few cycles of reset
BIAS_LIMIT = localparams(["BIAS_WAIT_CYCLES"])["BIAS_WAIT_CYCLES"] + 8

CASES = []


def search_bound():
    p = localparams(["SEARCH_SETTLE_CYCLES", "SEARCH_SHORT_CYCLES", "SEARCH_LONG_CYCLES"])
    settle = p["SEARCH_SETTLE_CYCLES"]
    return 5 * (settle + p["SEARCH_SHORT_CYCLES"]) + 2 * (settle + p["SEARCH_LONG_CYCLES"]) + 16


def case(name):
    """A cocotb test named `name` running fn(dut), with its line in the results."""
    def wrap(fn):
        @functools.wraps(fn)
        async def run(dut):
            try:
                figure = await fn(dut)
            except Exception as exc:
                report(name, False, f"{type(exc).__name__}: {exc}")
                raise
            report(name, True, figure)

        run.__name__ = run.__qualname__ = name
        CASES.append(name)
        globals()[name] = cocotb.test(name=name)(run)
        return fn
    return wrap


# ---------------------------------------------------------------- shared steps

def lock_point(bench, n_div, band=None, temp=None):
    """The nearest band at mid code and the code at which the ring there runs at N f_ref."""
    if band is None:
        band = bench.nearest_bands(n_div, temp=temp)[1]
    code = bench.ring.lock_code(band, n_div * bench.f_ref / bench.plant.jump, temp)
    return band, code


async def preset_lock(bench, n_div, band, code):
    """BAND and CODE written, a restart, and the lock flag."""
    if bench.ctrl["ratio"] != n_div - 10:
        await bench.write_ctrl(ratio=n_div - 10)
    await bench.write(A_BAND, band)
    await bench.write(A_CODE, int(round(min(max(code, 0), CODE_MAX))))
    await bench.write_ctrl(restart=True)
    start = len(bench.edges)
    edge = await bench.until(lambda e: e.lock == 1, LOCK_BOUND, "lock after the preset's restart")
    return edge.n - start


async def after_reset(bench, **kw):
    await bench.reset(**kw)
    await bench.cycles(1)
    ctrl = await bench.read(A_CTRL)
    if ctrl is None:
        raise CaseError("CTRL reads unknown after reset")
    bench.ctrl = {"ratio": ctrl & 3, "standby": ctrl >> 2 & 1}


def states_between(bench, first, last):
    return {e.state for e in bench.edges[first:last] if e.state is not None}


async def search_to_lock(bench, n_div, limit_to_search=BIAS_LIMIT):
    """SEARCH, its end and the lock after it; pen low and no decision through SEARCH (R1)."""
    bound = search_bound()
    entered = await bench.until(lambda e: e.state == S["SEARCH"], limit_to_search, "SEARCH")
    left = await bench.until(lambda e: e.state != S["SEARCH"], bound, "the search's end")
    window = bench.edges[entered.n:left.n]
    pen_high = [e.n - entered.n for e in window if e.pen]
    if pen_high:
        raise CaseError(f"pen high in SEARCH at cycle {pen_high[0]} of it (R1)")
    decided = [t for t, _ in bench.plant.decisions if entered.t * 1e-12 <= t <= left.t * 1e-12]
    if decided:
        raise CaseError(f"{len(decided)} detector decisions in SEARCH: the pump was not at rest")
    en_low = [e.n - entered.n for e in window[1:] if not e.en]
    if en_low:
        raise CaseError(f"en low in SEARCH at cycle {en_low[0]} of it")
    tried = next((e.band for e in window if e.en), None)
    locked = await bench.until(lambda e: e.lock == 1, LOCK_BOUND, "lock after SEARCH")
    seen = states_between(bench, left.n, locked.n + 1)
    if seen & {S["FAIL"], S["LOST"], S["SEARCH"]}:
        raise CaseError(f"states {sorted(seen)} between SEARCH and lock")
    ok, best = bench.nearest_bands(n_div)
    if locked.band not in ok:
        raise CaseError(f"locked in band {locked.band}, the nearest at mid code is {best} (R1)")
    return {"search": left.n - entered.n, "lock": locked.n - left.n, "band": locked.band,
            "best": best, "tried": tried, "bound": bound, "edge": locked}


# ---------------------------------------------------------------- cold start (R1)

def cold_start(corner, n_div):
    @case(f"cold_start_{corner}_n{n_div}")
    async def run(dut):
        bench = Bench(dut, corner)
        await after_reset(bench)
        if bench.ctrl["ratio"] != n_div - 10:
            await bench.write_ctrl(ratio=n_div - 10)
        r = await search_to_lock(bench, n_div)
        return (f"band {r['band']} (nearest {r['best']}, first tried {r['tried']}, "
                f"{abs(r['tried'] - r['best'])} bands from it), SEARCH "
                f"{r['search']} cycles (bound {r['bound']}), lock {r['lock']} cycles after it "
                f"(bound {LOCK_BOUND}), pen low through SEARCH")


for _corner in CORNERS:
    for _n in (10, 11, 12):
        cold_start(_corner, _n)


# ---------------------------------------------------------------- beyond the bands (R3)

def out_of_range(corner, side):
    @case(f"search_fail_{side}_{corner}")
    async def run(dut):
        probe = Bench(dut, corner)
        f_lo, f_hi = probe.ring.reach()
        n_div = 12

        # The ratio field reaches N = 13 at most, inside every corner's bands at 50 MHz, so
        # the plant's reference frequency is moved instead: N f_ref lies 6% beyond the table.
        f_ref = 1.06 * f_hi / n_div if side == "above" else f_lo / (1.06 * n_div)
        bench = Bench(dut, corner, f_ref=f_ref)
        target = n_div * bench.f_ref
        margin = target / f_hi - 1 if side == "above" else 1 - target / f_lo
        if not margin >= 0.05:
            raise CaseError(f"N f_ref is only {100 * margin:.2f}% beyond the table's reach")

        await after_reset(bench)
        if bench.ctrl["ratio"] != n_div - 10:
            await bench.write_ctrl(ratio=n_div - 10)
        e0 = await bench.until(lambda e: e.state == S["SEARCH"], BIAS_LIMIT, "SEARCH")
        bound = search_bound()
        e1 = await bench.until(lambda e: e.search_fail == 1 or e.lock == 1, bound,
                               "search_fail")
        if e1.lock:
            raise CaseError(f"lock in band {e1.band} with N f_ref beyond the bands")
        if e1.state != S["FAIL"]:
            raise CaseError(f"search_fail in state {bench.state_name(e1)}, not FAIL")
        await bench.cycles(64)
        held = bench.edges[e1.n:]
        if any(e.search_fail != 1 or e.lock != 0 or e.state != S["FAIL"] for e in held):
            raise CaseError("search_fail not held in FAIL for 64 cycles")
        return (f"search_fail after {e1.n - e0.n} cycles of SEARCH (bound {bound}), held 64; "
                f"plant f_ref {bench.f_ref / 1e6:.3f} MHz, N 12 x f_ref {target / 1e6:.1f} MHz, "
                f"{100 * margin:.1f}% {side} the table's ring "
                f"{(f_hi if side == 'above' else f_lo) / 1e6:.1f} MHz")


for _corner in CORNERS:
    for _side in ("above", "below"):
        out_of_range(_corner, _side)


# ---------------------------------------------------------------- wake after a drift

def wake_drift(corner, step_c):
    @case(f"wake_drift_{'warmer' if step_c > 0 else 'cooler'}_{corner}")
    async def run(dut):
        bench = Bench(dut, corner)
        await after_reset(bench)
        band, code = lock_point(bench, 12)
        await preset_lock(bench, 12, band, code)
        await bench.cycles(40)
        kept_code = await bench.read(A_CODE)

        await bench.write_ctrl(standby=1)
        await bench.until(lambda e: e.state == S["STANDBY"], 8, "STANDBY")
        await bench.cycles(STANDBY_CYCLES)
        temp = bench.ring.temp0 + step_c
        bench.plant.temp = temp
        drift = bench.ring.lock_code(band, 12 * bench.f_ref, temp) - code
        await bench.write_ctrl(standby=0)
        wake = len(bench.edges)
        edge = await bench.until(lambda e: e.lock == 1, WAKE_BOUND, "lock after wake")
        seen = states_between(bench, wake, edge.n + 1)
        if S["SEARCH"] in seen or S["LOST"] in seen:
            raise CaseError(f"SEARCH or LOST after wake (states {sorted(seen)})")
        if edge.band != band:
            raise CaseError(f"band {edge.band} at lock, {band} kept")
        return (f"lock {edge.n - wake} cycles after wake (bound {WAKE_BOUND}), no search, band "
                f"{band} and code {kept_code} kept, lock code moved {drift:+.1f} LSB by "
                f"{step_c:+g} C")


for _corner in CORNERS:
    for _step in (10.0, -10.0):
        wake_drift(_corner, _step)


# ---------------------------------------------------------------- ratio writes (V4)

@case("ratio_write_locked_tt")
async def ratio_write_locked(dut):
    bench = Bench(dut, "tt")
    await after_reset(bench)
    band, code = lock_point(bench, 12)
    await preset_lock(bench, 12, band, code)
    await bench.cycles(8)
    await bench.write_ctrl(ratio=0)
    written = len(bench.edges)
    await bench.until(lambda e: e.lock == 0, 2, "lock cleared after the ratio write")
    r = await search_to_lock(bench, 10, limit_to_search=4)
    return (f"lock cleared, SEARCH within 4 cycles, band {r['band']} (nearest {r['best']}) at "
            f"N 10, lock {r['edge'].n - written} cycles after the write")


@case("ratio_write_standby_tt")
async def ratio_write_standby(dut):
    bench = Bench(dut, "tt")
    await after_reset(bench)
    band, code = lock_point(bench, 12)
    await preset_lock(bench, 12, band, code)
    await bench.write_ctrl(standby=1)
    await bench.until(lambda e: e.state == S["STANDBY"], 8, "STANDBY")
    entered = len(bench.edges)
    await bench.write_ctrl(ratio=0)
    await bench.cycles(STANDBY_CYCLES)
    held = bench.edges[entered:]
    if any(e.en != 0 for e in held):
        raise CaseError("en high in standby after the ratio write (V4)")
    if any(e.search_fail != 0 for e in held):
        raise CaseError("search_fail in standby after the ratio write (V4)")
    if any(e.state not in (S["STANDBY"], None) for e in held):
        seen = sorted(states_between(bench, entered, len(bench.edges)))
        raise CaseError(f"left STANDBY before wake (states {seen})")
    await bench.write_ctrl(standby=0)
    woke = len(bench.edges)
    r = await search_to_lock(bench, 10, limit_to_search=16)
    return (f"en low and no search_fail through {STANDBY_CYCLES} cycles of standby, SEARCH "
            f"after wake, band {r['band']} (nearest {r['best']}) at N 10, lock "
            f"{r['edge'].n - woke} cycles after wake")


# ---------------------------------------------------------------- no step before valid (W2)

async def hold_until_valid(bench, limit=24):
    """From the exit of SEARCH or STANDBY to the first step of the accumulator's integer
    part (CODE): while valid is low, CODE holds and the DAC code stays within the dither;
    the step comes on an edge that takes a valid sign. Returns (cycles to the first valid
    sign, cycles to the step, CODE before, sign taken, CODE after)."""
    kept = await bench.read(A_CODE)
    first_dac = bench.edges[-1].code
    first_valid = None
    for i in range(limit):
        edge = await bench.cycles(1)
        now = await bench.read(A_CODE)
        if edge.valid == 1 and first_valid is None:
            first_valid = i + 1
        if now != kept:
            if edge.valid != 1:
                raise CaseError(f"CODE moved {kept} to {now} on an edge without a valid sign (W2)")
            return first_valid, i + 1, kept, edge.sign, now
        if edge.valid != 1 and (edge.code is None or abs(edge.code - first_dac) > 1):
            raise CaseError(f"DAC code {edge.code} moved from {first_dac} before a valid sign (W2)")
    raise CaseError(f"CODE did not move within {limit} cycles")


def first_fb_late(bench):
    """fb's first edge after pen reached the PFD, in ns after the ref rise before it."""
    plant = bench.plant
    if not plant.pen_rises:
        raise CaseError("pen never rose")
    t_pen = plant.pen_rises[-1]
    t_fb = next((t for t in plant.fb_edges if t > t_pen), None)
    if t_fb is None:
        raise CaseError("no fb edge after pen")
    k = int((t_fb - plant.t_ref0) // plant.period)
    return (t_fb - plant.t_ref0 - k * plant.period) * 1e9


@case("valid_after_search_tt")
async def valid_after_search(dut):
    bench = Bench(dut, "tt")
    bench.plant.first_fb_s = 9.5e-9
    await after_reset(bench)
    await bench.until(lambda e: e.state == S["SEARCH"], BIAS_LIMIT, "SEARCH")
    bench.plant.flop_sign = 0          # wrong: fb will come late
    await bench.until(lambda e: e.state != S["SEARCH"], search_bound(), "the search's end")
    if bench.edges[-1].sign != 0:
        raise CaseError("the forced sign did not reach the logic")
    valid, step, kept, sign, after = await hold_until_valid(bench)
    late = first_fb_late(bench)
    if not 9.0 <= late <= 10.0:
        raise CaseError(f"fb's first edge after pen came {late:.2f} ns after ref, not 9.5")
    if sign != 1 or after < kept:
        raise CaseError(f"first step on sign {sign}, CODE {kept} to {after}: not up (W2)")
    return (f"fb's first edge {late:.2f} ns late, sign held wrong until valid at cycle {valid} "
            f"after SEARCH, CODE {kept} held to cycle {step}, then {after}")


@case("valid_after_standby_tt")
async def valid_after_standby(dut):
    bench = Bench(dut, "tt")
    await after_reset(bench)
    band, code = lock_point(bench, 12)
    await preset_lock(bench, 12, band, code)
    await bench.write_ctrl(standby=1)
    await bench.until(lambda e: e.state == S["STANDBY"], 8, "STANDBY")
    await bench.cycles(4)
    bench.plant.flop_sign = 0          # wrong: fb will come late
    bench.plant.first_fb_s = 9.5e-9
    await bench.cycles(4)
    if bench.edges[-1].sign != 0:
        raise CaseError("the forced sign did not reach the logic")
    await bench.write_ctrl(standby=0)
    valid, step, kept, sign, after = await hold_until_valid(bench)
    late = first_fb_late(bench)
    if not 9.0 <= late <= 10.0:
        raise CaseError(f"fb's first edge after pen came {late:.2f} ns after ref, not 9.5")
    if sign != 1 or after < kept:
        raise CaseError(f"first step on sign {sign}, CODE {kept} to {after}: not up (W2)")
    return (f"fb's first edge {late:.2f} ns late, sign held wrong until valid at cycle {valid} "
            f"after wake, CODE {kept} held to cycle {step}, then {after}")


# ---------------------------------------------------------------- loss of lock

@case("lost_slip_tt")
async def lost_slip(dut):
    bench = Bench(dut, "tt")
    await after_reset(bench)
    band, code = lock_point(bench, 12)
    await preset_lock(bench, 12, band, code)
    await bench.cycles(16)
    count = localparams(["LOST_COUNT_ERROR"])["LOST_COUNT_ERROR"]
    bench.plant.upset = count
    upset = len(bench.edges)
    lost = await bench.until(lambda e: e.state == S["LOST"] or e.state == S["SEARCH"], 8,
                             "LOST after the slip")
    if lost.lock:
        raise CaseError("lock still high in LOST")
    r = await search_to_lock(bench, 12, limit_to_search=8)
    return (f"{count} extra fb edges in one cycle: {bench.state_name(lost)} after "
            f"{lost.n - upset} cycles, SEARCH, band {r['band']} (nearest {r['best']}), lock "
            f"{r['edge'].n - upset} cycles after the slip")


# ---------------------------------------------------------------- the lock count (G3, G9)

async def counted_edge(bench, record):
    """One edge on: (edge, the lock detector's count after it, lock after it)."""
    edge = await bench.cycles(1)
    count = bits(bench.dut.u_lockdet.count)
    if count is None or edge.lock is None:
        raise CaseError(f"lock count or lock unknown after edge {edge.n}")
    record.append((edge.n, count, edge.lock))
    if edge.state == S["LOST"]:
        raise CaseError(f"LOST at edge {edge.n}")
    return record[-1]


async def count_to_flag(bench, record, limit=LOCK_BOUND):
    """Edges until lock rises; returns the flag's edge and the last edge before it whose
    count is 0 (the last that failed, or the last clear)."""
    for _ in range(limit):
        n, _, lock = await counted_edge(bench, record)
        if lock == 1:
            zeros = [m for m, count, _ in record if m < n and count == 0]
            if not zeros:
                raise CaseError("no edge with the count at 0 before the flag")
            return n, zeros[-1]
    raise CaseError(f"no lock within {limit} cycles")


async def extra_fb_edge(bench, record):
    """One extra fb edge from the divider; returns the edge that reads its count error and
    how many edges after the upset that is. The error is read 100 ps after the edge, while
    the count it used still stands (the count's flops move on ref's fall)."""
    upset = len(bench.edges)
    bench.plant.upset = 1
    for _ in range(6):
        n, _, _ = await counted_edge(bench, record)
        error = bits(bench.dut.u_lockdet.error_now)
        if error is None:
            raise CaseError(f"the count error unknown at edge {n}")
        if error:
            return n, n - upset
    raise CaseError("no count error within 6 edges of the extra fb edge")


@case("lock_count_restart_tt")
async def lock_count_restart(dut):
    bench = Bench(dut, "tt")
    window = localparams(["LOCK_WINDOW"])["LOCK_WINDOW"]
    await after_reset(bench)
    band, code = lock_point(bench, 12)
    await bench.write(A_BAND, band)
    await bench.write(A_CODE, int(round(code)))
    await bench.write_ctrl(restart=True)
    woke = len(bench.edges)
    record = []
    for _ in range(LOCK_BOUND):
        n, count, lock = await counted_edge(bench, record)
        if lock:
            raise CaseError(f"lock at edge {n - woke} before the count reached half a window")
        if count >= window // 2:
            break
    else:
        raise CaseError(f"the count did not reach {window // 2} within {LOCK_BOUND} cycles")
    held = count
    failed, late = await extra_fb_edge(bench, record)
    if record[-1][1] != 0 or record[-1][2]:
        raise CaseError(f"the count error at edge {failed - woke} left the count at "
                        f"{record[-1][1]}, lock {record[-1][2]}: no restart before the flag")
    flag, last = await count_to_flag(bench, record)
    figure = (f"count {held} when fb gave one extra edge, its count error {late} edges later "
              f"(edge {failed - woke} after wake) restarted the count, lock at edge "
              f"{flag - woke}, {flag - failed} edges after it")
    if flag - last != window:
        raise CaseError(f"{figure}; the last failing edge was {last - woke}, {flag - last} "
                        f"edges before lock, not {window}")
    if flag - failed < window:
        raise CaseError(f"{figure}; fewer than {window} passing edges")
    return f"{figure}, {flag - last} after the last failing edge"


@case("lock_window_after_flag_tt")
async def lock_window_after_flag(dut):
    bench = Bench(dut, "tt")
    window = localparams(["LOCK_WINDOW"])["LOCK_WINDOW"]
    await after_reset(bench)
    band, code = lock_point(bench, 12)
    await bench.write(A_BAND, band)
    await bench.write(A_CODE, int(round(code)))
    await bench.write_ctrl(restart=True)
    record = []
    flag, _ = await count_to_flag(bench, record)
    for _ in range(5):
        await counted_edge(bench, record)
    failed, _ = await extra_fb_edge(bench, record)
    if record[-1][2] != 1:
        raise CaseError(f"lock fell at the count error ({failed - flag} edges after the flag), "
                        "not at the window's end")
    fell = None
    for _ in range(2 * window):
        n, _, lock = await counted_edge(bench, record)
        if not lock:
            fell = n
            break
    if fell is None:
        raise CaseError(f"lock held through {2 * window} edges after a failing window")
    figure = (f"a count error {failed - flag} edges after the flag, lock fell {fell - flag} "
              f"edges after it")
    if fell - flag != window:
        raise CaseError(f"{figure}, not at the first window's end ({window}) (G9)")
    again, last = await count_to_flag(bench, record)
    if again - last != window:
        raise CaseError(f"{figure}; lock again {again - last} edges after the last failing "
                        f"edge, not {window}")
    return f"{figure}, at the first window's end, lock again {again - fell} edges after the fall"


# Locked in the bottom band, the ring jumps fast, beyond what code 0 reaches there: with no
# band below, the code slews to its rail at the floor gear (1/8 LSB a cycle) and stays there
# until LOST; the new search then finds no band. The plant's reference is moved so that band
# 0 locks at RAIL_CODE, and the jump is sized from the table so that the lock code lies
# RAIL_BEYOND_LSB past the rail, as band 0's span differs from corner to corner.
RAIL_CODE = 600
RAIL_BEYOND_LSB = 100
RAIL_LIMIT = 6000


def rail_jump(ring, n_div, f_ref, counts):
    """The jump that leaves band 0's lock code RAIL_BEYOND_LSB below its rail. It must stay
    under half the proportional step, so that fb keeps its count while the code slews, and
    band 0 at mid code must then miss N f_ref by more than the search's fail count."""
    target = n_div * f_ref
    jump = target / ring.rest(0, -RAIL_BEYOND_LSB)
    if not jump - 1 < ring.alpha / 2:
        raise CaseError(f"a jump of {100 * (jump - 1):.1f}% is needed to take band 0's lock "
                        f"code {RAIL_BEYOND_LSB} LSB past its rail, over half the proportional "
                        f"step ({100 * ring.alpha:.1f}%): the case cannot be set up")
    miss = 256 * (jump * ring.rest(0, CODE_MAX // 2 + 1) / target - 1)
    if not miss > counts:
        raise CaseError(f"after a jump of {100 * (jump - 1):.1f}% band 0 at mid code misses N "
                        f"f_ref by {miss:.1f} counts of 256, within the search's {counts}: the "
                        "case cannot be set up")
    return jump


@case("lost_rail_tt")
async def lost_rail(dut):
    probe = Bench(dut, "tt")
    bench = Bench(dut, "tt", f_ref=probe.ring.rest(0, RAIL_CODE) / 12)
    counts = localparams(["SEARCH_FAIL_COUNT"])["SEARCH_FAIL_COUNT"]
    jump = rail_jump(bench.ring, 12, bench.f_ref, counts)
    await after_reset(bench)
    await preset_lock(bench, 12, 0, bench.ring.lock_code(0, 12 * bench.f_ref))
    await bench.cycles(16)
    reach = bench.ring.lock_code(0, 12 * bench.f_ref / jump)
    if not reach < 0:
        raise CaseError(f"the jump leaves a lock code of {reach:.0f}: no rail")
    bench.plant.jump = jump
    jumped = len(bench.edges)
    lost = await bench.until(lambda e: e.state in (S["LOST"], S["SEARCH"]), RAIL_LIMIT,
                             "LOST after the jump")
    before = bench.edges[lost.n - 1]
    if before.code != 0 or before.band != 0:
        raise CaseError(f"LOST at band {before.band} code {before.code}, not on the rail of band 0")
    failed = await bench.until(lambda e: e.search_fail == 1 or e.lock == 1, search_bound() + 8,
                               "search_fail after LOST")
    if failed.lock or failed.state != S["FAIL"]:
        raise CaseError(f"{bench.state_name(failed)} with lock {failed.lock} after LOST, not FAIL")
    return (f"band 0 at code {RAIL_CODE}, ring {100 * (jump - 1):.2f}% fast (lock code "
            f"{reach:.0f}): code on its rail, {bench.state_name(lost)} {lost.n - jumped} cycles "
            f"after the jump, SEARCH, search_fail {failed.n - lost.n} cycles later; plant f_ref "
            f"{bench.f_ref / 1e6:.3f} MHz")


# ---------------------------------------------------------------- tracking's band steps (F4)

# The ramp moves the lock code RAMP_LSB, over as many C as the table's drift needs for it,
# towards the end of the temperature range with more room. The lock starts RAMP_GAP_LSB short
# of tracking's margin, so the code crosses it once, and the rest of the ramp runs on for more
# lock windows than the band step's hold.
RAMP_LSB = 96
RAMP_GAP_LSB = 32


def ramp_setup(bench, margin):
    """The ramp's direction and span in C, the rail it carries the lock code towards (+1 the
    top), and the code the lock starts from. A table whose drift cannot move the code
    RAMP_LSB within the temperature range fails the case."""
    per_c = -bench.ring.lsb_per_c            # lock code per C
    temp0 = bench.ring.temp0
    room = {1.0: TEMP_RANGE_C[1] - temp0, -1.0: temp0 - TEMP_RANGE_C[0]}
    direction = max(room, key=room.get)
    if not abs(per_c) * room[direction] >= RAMP_LSB:
        raise CaseError(f"the table's drift of {per_c:+.3g} LSB per C moves the lock code "
                        f"{abs(per_c) * room[direction]:.0f} LSB over the {room[direction]:g} C "
                        f"that the range leaves from {temp0:g} C, short of the {RAMP_LSB} LSB "
                        "the case needs: it cannot be set up")
    toward = 1 if per_c * direction > 0 else -1
    start = CODE_MAX - margin - RAMP_GAP_LSB if toward > 0 else margin + RAMP_GAP_LSB
    return direction, RAMP_LSB / abs(per_c), toward, start


def band_ramp(corner):
    @case(f"band_step_ramp_{corner}")
    async def run(dut):
        probe = Bench(dut, corner)
        p = localparams(["TRACK_MARGIN_LSB", "BAND_CODE_LSB"])
        direction, span_c, toward, start_code = ramp_setup(probe, p["TRACK_MARGIN_LSB"])
        n_div = 12
        band = probe.nearest_bands(n_div)[1]
        if not 0 <= band + toward < len(probe.ring.bands):
            raise CaseError(f"band {band} has no band beyond it towards the ramp's rail")

        # the plant's reference is moved so that the band locks at the start code
        bench = Bench(dut, corner, f_ref=probe.ring.rest(band, start_code) / n_div)
        code = bench.ring.lock_code(band, n_div * bench.f_ref)
        await after_reset(bench)
        await preset_lock(bench, n_div, band, code)
        await bench.cycles(40)

        cycles = int(RAMP_LSB / RAMP_LSB_PER_CYCLE)
        t0 = bench.edges[-1].t * 1e-12
        span = cycles * bench.plant.period
        temp0 = bench.ring.temp0

        def temp_at(t):
            return temp0 + direction * span_c * min(max((t - t0) / span, 0.0), 1.0)

        bench.plant.temp_at = temp_at
        start = len(bench.edges)
        await bench.cycles(cycles + 64)
        run_edges = bench.edges[start:]
        bands = sorted({e.band for e in run_edges})
        dropped = [e.n - start for e in run_edges if e.lock != 1]
        seen = states_between(bench, start, len(bench.edges))
        figure = (f"N {n_div}, band {band}, lock code {code:.0f}, {direction * span_c:+.3g} C "
                  f"from {temp0:g} C over {cycles} cycles ({toward * RAMP_LSB:+d} LSB); plant "
                  f"f_ref {bench.f_ref / 1e6:.3f} MHz: bands {bands}")
        if S["SEARCH"] in seen or S["LOST"] in seen:
            raise CaseError(f"{figure}; SEARCH or LOST during the ramp")
        if bands != sorted({band, band + toward}):
            raise CaseError(f"{figure}; expected one step from {band} to {band + toward} (F4)")
        step_at = next(e for e in run_edges if e.band != band)
        shift = step_at.code - bench.edges[step_at.n - 1].code
        figure += f", step at cycle {step_at.n - start} with the code {shift:+d}"
        if abs(shift + toward * p["BAND_CODE_LSB"]) > 0.05 * p["BAND_CODE_LSB"]:
            raise CaseError(f"{figure}, not {-toward * p['BAND_CODE_LSB']:+d} (F4)")
        if dropped:
            raise CaseError(f"{figure}; lock low in {len(dropped)} cycles from cycle "
                            f"{dropped[0]} of the ramp (F4)")
        return f"{figure}, lock held throughout"


for _corner in CORNERS:
    band_ramp(_corner)


@case("band_step_wake_margin_tt")
async def band_step_wake_margin(dut):
    """A code between the wake margin and the tracking margin: no band step from wake to
    lock, a step once locked."""
    bench = Bench(dut, "tt")
    p = localparams(["TRACK_MARGIN_LSB", "WAKE_MARGIN_LSB"])
    await after_reset(bench)
    pick = None
    for band in range(len(bench.ring.bands)):
        code = bench.ring.lock_code(band, 12 * bench.f_ref)
        gap = min(code, CODE_MAX - code)
        if p["WAKE_MARGIN_LSB"] + 40 < gap < p["TRACK_MARGIN_LSB"] - 40:
            pick = (band, code, gap)
    if pick is None:
        raise CaseError("no band at N 12 whose lock code lies between the two margins")
    band, code, gap = pick
    await bench.write(A_BAND, band)
    await bench.write(A_CODE, int(round(code)))
    await bench.write_ctrl(restart=True)
    woke = len(bench.edges)
    lock = await bench.until(lambda e: e.lock == 1, LOCK_BOUND, "lock after the restart")
    before = {e.band for e in bench.edges[woke:lock.n + 1] if e.en}
    if before != {band}:
        raise CaseError(f"bands {sorted(before)} between wake and lock, {band} kept (F4)")
    toward = -1 if code < CODE_MAX / 2 else 1
    step = await bench.until(lambda e: e.band != band, 64, "the band step once locked")
    await bench.cycles(64)
    after = bench.edges[step.n:]
    if step.band != band + toward:
        raise CaseError(f"band stepped to {step.band}, not {band + toward}")
    dropped = [e.n - step.n for e in after if e.lock != 1]
    figure = (f"band {band}, lock code {code:.0f} ({gap:.0f} LSB from the rail): held from wake "
              f"to lock, stepped to {step.band} {step.n - lock.n} cycles after lock")
    if dropped:
        raise CaseError(f"{figure}; lock low in {len(dropped)} of the 64 cycles after the step "
                        f"(F4)")
    return f"{figure}, lock held 64 cycles"


# ---------------------------------------------------------------- standby and the wake order (R2)

@case("standby_wake_order_tt")
async def standby_wake_order(dut):
    bench = Bench(dut, "tt")
    frozen = localparams(["FREEZE_CYCLES"])["FREEZE_CYCLES"]
    await after_reset(bench)
    band, code = lock_point(bench, 12)
    await preset_lock(bench, 12, band, code)
    await bench.cycles(20)
    kept = (await bench.read(A_BAND), await bench.read(A_CODE))

    await bench.write_ctrl(standby=1)
    await bench.until(lambda e: e.state == S["STANDBY"], 8, "STANDBY")
    entered = len(bench.edges)
    await bench.cycles(STANDBY_CYCLES)
    held = bench.edges[entered:]
    bad = [e.n - entered for e in held
           if (e.en, e.pen, e.div_rst, e.lock) != (0, 0, 1, 0)]
    if bad:
        raise CaseError(f"en, pen, div_rst, lock not 0, 0, 1, 0 in standby at cycle {bad[0]}")
    now = (await bench.read(A_BAND), await bench.read(A_CODE))
    if now != kept:
        raise CaseError(f"band and code {kept} before standby, {now} in it")

    await bench.write_ctrl(standby=0)
    woke = len(bench.edges)
    track = await bench.until(lambda e: e.state == S["TRACK"], 16, "TRACK after wake")

    # the frozen edges follow TRACK's entry; a valid sign must reach one of them, else the
    # freeze is not exercised
    codes = [await bench.read(A_CODE)]
    for _ in range(frozen):
        await bench.cycles(1)
        codes.append(await bench.read(A_CODE))
    frozen_valid = [e.n - track.n for e in bench.edges[track.n + 1:] if e.valid == 1]
    if not frozen_valid:
        raise CaseError(f"no valid sign in the {frozen} frozen cycles: the freeze is not tried")
    edges = bench.edges[woke:]
    en_on = next((e.n for e in edges if e.en), None)
    release = next((e.n for e in edges if e.div_rst == 0), None)
    pen_fall = next((n for n, pen in bench.falls if n >= woke and pen), None)
    if None in (en_on, release, pen_fall):
        raise CaseError(f"en, div_rst or pen did not change after wake "
                        f"({en_on}, {release}, {pen_fall})")
    if release - en_on < 2:
        raise CaseError(f"div_rst released {release - en_on} cycles after en, not 2 (R2)")
    # pen_fall counts the rising edges before that fall: the fall after edge pen_fall - 1
    if not release <= pen_fall <= release + 1:
        raise CaseError(f"pen rose on the fall after edge {pen_fall - 1 - woke}, div_rst "
                        f"released by edge {release - woke} (R2)")
    if bench.edges[pen_fall - 1].pen != 0:
        raise CaseError(f"pen high already at rising edge {pen_fall - 1 - woke}, not on a "
                        f"fall (R2)")
    if len(set(codes)) != 1 or codes[0] != kept[1]:
        raise CaseError(f"CODE {codes} in the {frozen} frozen cycles, {kept[1]} kept (R2)")
    lock = await bench.until(lambda e: e.lock == 1, WAKE_BOUND, "lock after wake")
    return (f"band and code {kept} kept through {STANDBY_CYCLES} cycles of standby; en at edge "
            f"{en_on - woke}, div_rst released by edge {release - woke}, pen on the fall after "
            f"edge {pen_fall - 1 - woke}, TRACK at {track.n - woke}, CODE held through {frozen} "
            f"frozen cycles, valid signs from frozen cycle {frozen_valid[0]} on, lock at "
            f"{lock.n - woke}")


# ---------------------------------------------------------------- the reset test

RESET_LIMIT = 2500
RESET_CASE = "reset_unknown_tt"


@case(RESET_CASE)
async def reset_unknown(dut):
    bench = Bench(dut, "tt")
    await bench.reset(unknown_inputs=True)
    bench.sample_unknown = True
    first = len(bench.edges)
    try:
        await bench.until(lambda e: e.lock == 1, RESET_LIMIT, "lock in the reset test")
        await bench.cycles(50)
        how = "through search to lock and 50 cycles on"
    except CaseError:
        how = f"for {RESET_LIMIT} cycles without lock"
    bench.sample_unknown = False
    cycles = len(bench.edges) - first
    figure = (f"{bench.unknown} unknown output bits in {bench.samples} samples at every edge "
              f"of {cycles} cycles after reset, {how}; inputs unknown before reset, sign "
              f"unknown until the first decision")
    report("reset_unknown_count", True, "", reset_unknown=bench.unknown)
    if bench.unknown:
        raise CaseError(figure)
    return figure



__all__ = ["CASES", "RESET_CASE"]
