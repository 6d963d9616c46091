# txpll blocks: ports, levels and currents

The conventions every cell in `spice/` keeps, so that the blocks join without glue. The
block list and budgets are the architecture's (Blocks, Budgets); this page fixes what the
plan leaves open: current directions, nominal values and which tap drives what.

## Supply and levels

- vdd is 1.8 V nominal (1.71 V at ss_hot, 1.89 V at ff_cold); vss is 0 V. Every digital
  port is a CMOS level, high = vdd. Digital inputs of analog blocks are driven by a kit
  `sky130_fd_sc_hd__buf_2` standing for the logic's output (the loop deck) or for a bench's
  setting (block benches).
- Devices: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (and `_lvt` where a reason
  is given), `sky130_fd_pr__res_high_po_0p35` (or another kit poly resistor),
  `sky130_fd_pr__cap_mim_m3_1`. Every MOSFET gives `ad as pd ps` (junction areas), computed
  as ad = as = W x 0.29 um and pd = ps = 2 (W + 0.29 um) for a single finger, per finger with
  `nf`.
- Wire loads are plain capacitors (estimates of parasitics, not devices) only at the levels above (txpll_osc,
  txpll_core), named `Cw_...`, with the estimated wire length in the comment
  (0.1 fF/um on metal 1 and 2 as the estimate).

## Currents

| net | from | to | nominal at tt | meaning |
|---|---|---|---|---|
| itail | txpll_dac (i_band + i_code), txpll_pump (i_prop), txpll_bias ib_ring | txpll_ring | about 100 uA for a 600 MHz ring | sourced by PMOS outputs into the ring's diode-connected NMOS (`itail` sits about 0.6 to 1.0 V above vss: the PMOS outputs need that headroom); each stage's tail mirrors it |
| ib_dac | txpll_dac | txpll_bias | 8.8 uA | sunk by the bias's NMOS output from a PMOS diode in the DAC; stays on in standby; falls about 1.8% per 10 C against the ring's own drift |
| ib_pump | txpll_pump (its port `ib`) | txpll_bias | 10 uA | sunk by the bias from a PMOS diode in the pump; the pump's ports are therefore `vdd vss en ib ip_ref up dn vref itail`, one more than the architecture's Blocks table lists |
| ib_buf | the four txpll_dutybuf | txpll_bias | 20 uA | sunk by the bias from the four dutybufs' PMOS diodes in parallel (one net, 5 uA each) |
| ib_ring | txpll_bias | itail | 4 uA | a floor current sourced into itail, so the ring starts at any code; off in standby |
| ip_ref | txpll_dac | txpll_pump | k x (i_band + i_code), k about 1/16 | sourced by the DAC into an NMOS diode in the pump: the pump's reference, a fixed fraction of the DAC's tail current (R9) |
| vref | txpll_bias | txpll_pump | 0.62 V | the pump resistor's rest point |

## Taps of the ring

The ring's four differential outputs are o1..o4 (p and n). Every stage output carries one
txpll_dutybuf input pair, so the four stages are loaded alike (R5):

- stage 1 -> dutybuf S1 -> half adder input s1;
- stage 3 -> dutybuf S2 -> half adder input s2 (90 degrees after s1: four stages of 45 degrees);
- stage 2 -> dutybuf -> divider clock `ckdiv`;
- stage 4 -> identical dutybuf, its output loaded like `ckdiv` (the dummy).

## Digital polarity

- `en` high runs a block; low powers it down (standby). `pen` high lets the PFD run; low
  holds it in reset. `rst` (div_rst) high holds the divider in reset.
- `up` high speeds the ring (fb late), `dn` high slows it.
- `sign` high means the PFD's up led its dn in the last pair (fb late): the logic raises the
  code. `valid` high means sign holds a decision made since pen last rose; the logic moves the
  code only on a valid sign. Both change on ref's falling edge.
- band[4:0] and code[10:0] are binary, bit 0 the least; a higher value runs the ring faster.
- r1 r0 = ratio: N = 10 + ratio.

## Levels above (included by decks, never listed as cells)

- `txpll_osc vdd vss en itail ib_buf xo ao ckdiv`: ring, the four dutybufs, half adder,
  divider clock (from the stage-2 dutybuf) and the wire loads between them.
- `txpll_core vdd vss en pen div_rst ref r0 r1 band0..band4 code0..code10 clk_out strobe fb
  sign valid`: bias, DAC, pump, osc, divider, PFD, retiming flop and the two output buffers with
  50 fF each.

## Logic

The logic (`rtl/txpll_logic.sv` and the modules it instantiates) runs on ref, delayed by
its clock gates and tree, and acts on the rising edge. The flops of pen, div_rst and the fb
count's resync act on ref's falling edge, so that those events land 10 ns from the edges on
which the logic and the PFD act. Its ports are these:

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | ref through the clock tree |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | the divider's output, clocking the fb Gray counter |
| sign, valid | in | 1, 1 | the retiming flop's decision and its valid bit, changing on ref's fall |
| cfg_we, cfg_addr, cfg_wdata | in | 1, 2, 16 | register write, taken on a rising edge |
| cfg_rdata | out | 16 | register read, combinational on cfg_addr |
| en, pen, div_rst, r0, r1 | out | 1 each | block enable, PFD enable, divider reset, ratio |
| band, code | out | 5, 11 | DAC inputs, zero while en is low |
| lock, search_fail | out | 1, 1 | flags, also in STATUS |

rst_n may be released once the supply has reached its range (1.71 V or more) and ref is
running; the logic then holds en low through BIAS_WAIT, 8192 reference cycles (163.8 us)
counted from the release, before the band search. From the supply's rise the tail's
references settle within it, each to a 0.05% step of the tail: gp, the DAC's mirror gate,
whose filter capacitor comes up near vdd and charges through the filter's 1 MOhm, within
145 us (ss_cold); gc, the code units' gate, within 103 us (ss_hot); pr, the bias's floor
into itail, within 70 us (ss_cold) (powerup bench, signoff sims of e5a7b5f at the three
corners and the four crossings, schematic). A release during a slower rise starts the wait
early by the rest of the rise, so it is held until the supply is in range.

The register block holds four registers:

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [1:0] ratio (N = 10 + ratio, reset 2), [2] standby, [3] restart (reads 0) |
| 1 | BAND | [4:0] band (reset 16); a write keeps the band for the next restart or wake |
| 2 | CODE | [10:0] a write loads the accumulator, a read gives its integer part (reset 1024) |

BAND and CODE writes are dropped in SEARCH, which sets both itself.
| 3 | STATUS | [3:0] state, [4] search_fail, [5] lock |

### States

The states and their outputs are these (STATUS[3:0] gives the code):

| code | state | en | pen | div_rst | left for |
|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | 1 | BIAS_WAIT on the first edge after reset |
| 1 | BIAS_WAIT | 0 | 0 | 1 | SEARCH after 8192 cycles (163.8 us), or STANDBY if standby was written |
| 2 | SEARCH | 1 | 0 | released after 2.5 cycles | WAKE with the band found, or FAIL |
| 8 | WAKE | 1 | on the fall after k+3 | released on the fall after k+2 | TRACK on k+3 |
| 3 | TRACK | 1 | 1 | 0 | LOCKED on the 32nd passing cycle in a row, LOST |
| 4 | LOCKED | 1 | 1 | 0 | TRACK at a failing window, LOST |
| 5 | LOST | 1 | 0 | 1 | SEARCH on the next edge |
| 6 | FAIL | 0 | 0 | 1 | SEARCH on a restart or a new ratio |
| 7 | STANDBY | 0 | 0 | 1 | WAKE, or SEARCH if the band is stale, on a CTRL write with standby 0 |

A CTRL write acts in every state. Standby set enters STANDBY (in BIAS_WAIT it is kept until
the wait ends). A restart enters WAKE when a band is kept and SEARCH when none is. A band is
kept once BAND is written, a search ends on a band or lock rises, and it turns stale when
a search starts or a CTRL write changes the ratio. A write that changes the ratio also clears
lock and search_fail and enters SEARCH (outside BIAS_WAIT and STANDBY). Band and code are held
through STANDBY, whose outputs are as in the table, with lock low.

WAKE is timed from the edge k that enters it: en rises on k, div_rst falls on ref's fall
after k+2, TRACK starts on k+3 with the gear at G_TOP (16 LSB), pen rises on the fall after
k+3, code, gear and checks are frozen on k+4 to k+7 (FREEZE_CYCLES), and k+8 integrates
first. The divider's first fb edge comes 5.5 ring cycles after its release, near ref's rise
at k+3, and the next near k+4, so fb stays clear of the falls on which it is counted and the
PFD's first pair is ref k+4 with that second edge.

### Band search

SEARCH runs open loop with pen low (the PFD in reset, the pump at rest) and the code at 1024.
Each band settles for 4 cycles (the first for 8, as the divider starts), then fb's edges are
summed over the count. Five binary steps from band 16 count 64 cycles each and keep a band's
bit when it counts fewer than 64 edges (slow). The band found and the one above (30 and 31
at the top) then count 256 cycles each, and the count nearer 256 wins (the lower on a tie).
The search fails when the winner's count is more than 10 from 256 (3.9%, the code's reach
from mid at ss_hot, half its 7.8% span). A band inside the range misses by at most half a
band step and one count (6.4 counts at ff_cold), so only an end band can fail. A search takes
864 cycles (17.3 us).

### fb count

fb clocks a 3-bit Gray counter. Its value passes two flops on ref's fall, and the difference
of the last two samples gives fb's edges in one reference cycle, two cycles late. Only one
bit moves at an fb edge, so a sample taken during an edge reads either count. A difference
counts only once three samples have been taken since reset.

### Lock and LOST

The checks run in TRACK and LOCKED once the freeze is over. Before lock every cycle is judged
on its own. A cycle passes with one fb edge in it, the code's integer part off both rails (0
and 2047), and the code within 8 LSB (twice LOCK_SPAN_LSB) from its least to its largest since
the count began. A cycle that fails is not counted, and the count, the span and the reversals
start again on the next cycle. lock rises on the 32nd passing cycle in a row (LOCK_WINDOW) if
at least 2 valid sign reversals (LOCK_REVERSALS) fell in those cycles. Reversals can only be
judged over the whole count, so with fewer the count starts again after that cycle.

From the rise on, windows of 32 cycles run on from it. A window passes with all four
conditions over its cycles, and lock falls at the end of a failing one, after which the count
restarts as before lock. A single count error after the flag therefore clears lock only at
the window's end. LOST is taken when fb's edges less the cycles reach 2 either way
(LOST_COUNT_ERROR), summed since tracking began, lock's rise, the last passing window or the
last band step, or when the code's integer part stays on a rail for 32 cycles
(LOST_RAIL_CYCLES).

### Band steps in tracking

When the code's integer part comes within a margin of a rail, the band steps by one towards
it and the accumulator moves 727 LSB (BAND_CODE_LSB) the other way on the same edge, the gear
goes back to G_TOP and the count, or while locked the window, starts again. A band is worth
577 to 877 LSB of code over the corners and bands of the tune bench (CI run of eddd738,
schematic), and BAND_CODE_LSB is the middle of that range, so the integral is left up to 150
LSB. lock is held through the four windows after a step taken while locked
(STEP_HOLD_WINDOWS), because the gear's descent from G_TOP fails up to four of them in the
loop model while the lock code moves 1/12 LSB a cycle (model/relock.py --band-step on the
model bench's fits of b798d90 and 9d81cf3, schematic). The fb count and rail checks stay on,
and a failing window after the fourth clears lock. The margin is 524 LSB (TRACK_MARGIN_LSB) while locked and 64 LSB (WAKE_MARGIN_LSB)
otherwise, so after a wake the band steps only near a rail until the next lock. Band 0 and
band 31 do not step further.

### Clock gates

Every register sits behind a kit clock gate (`sky130_fd_sc_hd__dlclkp_1`). The register
block's gate opens on cfg_we alone. The core's gate is shut in STANDBY and FAIL and opens for
a write, so a wake, restart or ratio write is taken on its own edge. The flops on ref's fall
have a gate of their own on the inverted clock, shut once pen is low and div_rst high outside
the running states. In standby only the three gate latches see ref.

The constants that the model reads by name from `rtl/txpll_logic.sv` are these:

| name | value | unit |
|---|---|---|
| LOCK_WINDOW | 32 | cycles |
| LOCK_SPAN_LSB | 4 | LSB (max - min <= 8) |
| LOCK_REVERSALS | 2 | reversals |
| LOST_COUNT_ERROR | 2 | fb edges |
| LOST_RAIL_CYCLES | 32 | cycles |
| TRACK_MARGIN_LSB | 524 | LSB |
| WAKE_MARGIN_LSB | 64 | LSB |
| FREEZE_CYCLES | 4 | cycles |
| SEARCH_SETTLE_CYCLES | 4 | cycles |
| SEARCH_SHORT_CYCLES | 64 | cycles |
| SEARCH_LONG_CYCLES | 256 | cycles |
| BAND_CODE_LSB | 727 | LSB |
| STEP_HOLD_WINDOWS | 4 | windows |
