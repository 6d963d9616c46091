# txpll

txpll is a transmit clock IP for the half-rate serial transmitter of a SKY130 1.8 V
mixed-signal chip. A hybrid PLL locks a four-stage differential latch-load ring to N x 50 MHz
(N = 10, 11 or 12, so 500, 550 or 600 MHz) from a 50 MHz reference. Two duty-correcting
buffers take ring taps 90 degrees apart into a half adder, whose XOR gives clk_out at twice
the ring rate (1.0, 1.1 or 1.2 GHz, for 2.0 to 2.4 Gb/s) and whose AND gives a 25% strobe at
the ring rate for the serializer's parallel load. An analog proportional path (tri-state PFD,
a steered current pump into a resistor, a gm stage into the ring's tail) acts at once, and a
bang-bang integral path (a retiming flop, an accumulator in logic, a binary current DAC)
holds the mean. Band and code are kept through standby, so a wake relocks without a search.

Every circuit is hand-written SPICE on the kit's devices (spice/), sized from gm/ID and delay
tables that tools/sizing.py sweeps from the kit's models. The logic is synthesisable
SystemVerilog (rtl/), run in the transistor decks as its own RTL under ngspice's d_cosim. The
sampled loop model (model/) is fitted at each corner to the loop bench's own block runs.

## 1. Block diagram

The retiming flop takes the integral's sign from the PFD's own decision (up sampled at dn's
rise). Its sampling clock is a one-shot that dn's rise sets through a single o21a arc, so a
decision is taken on every reference pair, also when fb is late and dn lasts only the PFD's
reset pulse, and the proportional and integral paths push the same way at every skew.

```
ref 50 MHz ─┬─> PFD ──up/dn──> PUMP: I_p steered into R || C_p ──v_p──> gm ──> i_prop ─┐
            │    ^ pen  │                  ^ I_p = k · i_tail                          v
            │    │      └──up/dn──> BBPD (up at dn↑, resync on ref↓) ──sign, valid──> LOGIC
            │    │                                                                   │ band, code
            │    │                                      DAC ──> i_base + i_band + i_code ──> itail
            │    └── fb <── DIV ÷N (TSPC) <── dutybuf <── stage 2 ─ RING (4 stages, replica tail)
            └─> LOGIC clock                stage 4 ──> dutybuf (dummy)
BIAS (beta multiplier) ──> DAC, pump, buffers, ring floor   stage 1 ──> dutybuf ── s1 ─┐
                                                            stage 3 ──> dutybuf ── s2 ─┤
                                                HALF ADDER: XOR ──> OUTBUF ──> clk_out (50 fF)
                                                            AND ──> OUTBUF ──> strobe  (50 fF)
```

Ports, current directions and polarities are in doc/blocks.md. Each design failure met on the
way has a note with its cause and fix in doc/notes/, and the review's cases with their tests
and states are in doc/design_review.rst.

## 2. Sign-off

`signoff` is a tool this project needs; it is installed on the machine and is not part of
this repository. `signoff run signoff/txpll.toml` runs every bench at the typical, slow-hot
and fast-cold corners and holds each figure to the specification's locked rows
(signoff/txpll.limits.toml) and to the project's own rows (signoff/txpll.toml). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands on signoff/pending, the one list of what is not met or not built yet,
which `make check` prints at its end.

## 3. Results

The table below gives every row with its limit, the figure at its worst corner, the source
and the run that made it. "Schematic" means the transistor netlists of spice/ with junction
areas and estimated wire loads, and no layout. Unless a row names another run, its figures
come from the `.ci/run` of commit e0b5726 in a clean clone (schematic), the first whole run on
the low-threshold ring; the commit after it changes only how the model bench reports a drift
past the rail, which no row of the design reaches. A row marked pending stands on
signoff/pending.

| row | limit | figure (worst corner) | source | run |
|---|---|---|---|---|
| range_low: lowest clk_out | at most 1.0 GHz | 0.758 GHz (ff_cold); 0.627 tt, 0.565 ss_hot | schematic | tune bench |
| range_high: highest clk_out | at least 1.2 GHz | 1.364 GHz (ss_hot); 1.747 tt, 2.261 ff_cold | schematic | tune bench |
| range_low_temp: lowest clk_out at -40 and 125 C | at most 1.0 GHz | 0.956 GHz (ff_cold's process and supply, 125 C) | schematic | reach bench |
| range_high_temp: highest clk_out at -40 and 125 C | at least 1.2 GHz | 1.366 GHz (ss_hot's process and supply, 125 C) | schematic | reach bench |
| band_overlap | at least 30% | 57.3% (ss_hot); 65.2 tt, 67.4 ff_cold | schematic | tune bench |
| lock_typical, lock | 1 | 1 at tt, ss_hot and ff_cold, both runs | schematic, behavioural oscillator in the settling run | loop bench, settling and transistor runs, signoff run of the `.ci/run` of b41104d |
| static_phase_error: settled mean | at most 100 ps | 30.9 ps (ff_cold); 24.3 tt, 12.2 ss_hot | schematic, behavioural oscillator | loop bench, settling run, signoff run of the `.ci/run` of b41104d |
| static_phase_error_mismatch: flip skew, 10 mismatch samples at tt | at most 100 ps | 20.0 ps (sample 8); samples 0.72 to 20.0 | schematic | pd bench, signoff run of the `.ci/run` of b41104d |
| ref_spur at 1.2 GHz | at most -35 dBc | -45.0 dBc (ff_cold); -52.0 tt, -58.4 ss_hot | schematic, behavioural oscillator | loop bench, settling run, signoff run of the `.ci/run` of b41104d |
| power at 1.2 GHz, tt | at most 14 mW | 6.19 mW analog (6.50 ss_hot, 6.31 ff_cold; pending: the logic's Liberty share is not built) | schematic | loop bench, transistor run |
| model_agreement | at most 20% | 15.6% (tt); 12.6 ss_hot, 11.4 ff_cold | model against schematic | loop bench, signoff run of the `.ci/run` of b41104d |
| xor_pulse_min, xor_pulse_max: every XOR pulse at clk_out, ten mismatch samples | 45 to 55% | 42.69 to 56.55% (ff_cold, pending); 43.91 to 55.10 tt, 44.03 to 54.99 ss_hot: the duty buffers' delay mismatch on the new ring's swing (doc/notes/duty-buffer-lvt-ring.md) | schematic (the extracted bench waits for the layout) | duty bench |
| standby_power at tt | at most 100 uW | 88.32 uW | transistors and the kit's Liberty | standby bench |
| relock after 10 C | within 3 us | 2.28 us (ss_hot, on its measured drift, tracking's margin 524 LSB, the lock count restarting before the flag); 1.86 tt, 1.56 ff_cold | model, fitted to schematic block runs | model bench, `.ci/run` of 943098a |
| jitter, 10 kHz to 25 MHz (estimate) | at most 12 ps | 38.77 ps (ff_cold, pending); 29.25 tt, 22.59 ss_hot: the pn bench's jitter_ps, the ring devices and the tail alone behind a first-order 2 MHz loop, which already miss 12 ps before the pump, the bias and the reference are added; the model's budget by source is not built | schematic, estimate | pn bench, `.ci/run` of 4680233 |
| logic_bench, logic_reset | 0 | 0 failed cases of 35, 0 unknown output bits | logic RTL around the model, on the band table of the present circuits | logic bench, `signoff sim` on e5a7b5f, on the table regenerated on b41104d, whose circuits these are |
| loop_bandwidth | 1.6 to 2.4 MHz | 3.659 MHz (ff_cold, pending); 2.677 tt, 1.741 ss_hot: the resistor ratio is not in this tree (doc/notes/loop-alpha-resistor-ratio.md) | model, fitted to schematic block runs | model bench, `.ci/run` of 943098a |
| setup and hold slack, route violations | 0 ns, 0 | pending (no OpenROAD flow yet) | routed logic | |

The project's own rows follow, each at tt, ss_hot and ff_cold.

| row | limit | figures tt, ss_hot, ff_cold | source | run |
|---|---|---|---|---|
| dac_settle: any code step to 1 LSB | at most 5 ns | 15.9, 20.6, 18.8 (pending) | schematic | dac bench, signoff sim of f900a5c |
| dac_toggle: 1023/1024 mean error, worst of bands 6, 10, 12, 14, 15, 19 | at most 2 LSB | 7.0, 13.3, 2.6 (pending) | schematic | dac bench, as above |
| dac_glitch: area at each toggle edge, worst of the six bands | at most 32 LSB ns | 317, 607, 204 (pending) | schematic | dac bench, as above |
| dac_history: 20 ns after a ramp | at most 2 LSB | 0.23, 0.30, 0.24 | schematic | dac bench, as above |
| dac_wake: worst from 0.2 to 2 us after en | at most 30 LSB | 5.1, 10.1, 1.7 (XKW at L 14) | schematic | dac bench, as above |
| dac_band_carry: band 15 to 16 and back, 20 ns to 2 us after each edge | at most 30 LSB | 0.30, 0.65, 0.22 | schematic | dac bench, as above |
| dac_band_step: each band carry against the mean band step | at most 0.5 band step | 0.030, 0.031, 0.028 | schematic | dacop bench |
| ring_start: band 0 code 0 from standby | at most 20 ns | 17.2, 30.1, 48.1 (pending) | schematic | start bench, signoff sim of f900a5c |
| reach_headroom: least VDS - VDSAT at band 31 code 2047, -40 and 125 C | at least 100 mV | 128 (ss_hot's process and supply, -40 C) | schematic | reach bench |
| pn_l1mhz: L(1 MHz) at 600 MHz, ring devices and tail (estimate) | at most -95 dBc/Hz | -81.9, -84.1, -79.6 (pending; ring devices -93.7, -93.4, -93.9 in the signoff sim of e35f857) | schematic, estimate | pn bench |
| pn_jitter: the ring's jitter term behind a 2 MHz loop (estimate) | at most 6 ps | 6.27, 6.22, 6.26 (pending) | schematic, estimate | pn bench |
| sign_agreement: sign against the PFD | 0 ps | 0, 0, 0 | schematic | pdsweep bench, signoff run of the `.ci/run` of b41104d |
| bbpd_decisions: single pairs 10 to 300 ps either way without a sampling-clock edge | 0 | 0, 0, 0; 0 at the four crossings and in ten mismatch samples at tt | schematic, the detectors' kit cells extracted | pdlate bench, signoff sims of 5202779 |
| bbpd_sign_beyond: those pairs at 100 ps or more with the wrong sign | 0 | 0, 0, 0; the sign reads right from 10 to 40 ps either way at every corner, crossing and sample | schematic, the detectors' kit cells extracted | pdlate bench, as above |
| powerup_search: the band search from a 20 ns supply rise, rst_n released at its end, no write | 0 (no FAIL) | 0, 0, 0; 0 at the four crossings | schematic, ring and divider behavioural | powerup bench, signoff sims of e5a7b5f |
| powerup_band: the long count's error at the band left, less the least of any band, at settled currents | at most 1 count | 0, 0, 0; 0 at the four crossings | schematic, ring and divider behavioural | powerup bench, as above |
| powerup_tail: the tail over each of the search's counts against settled | at most 0.4% | 0.007, 0.023, 0.027; 0.004 to 0.014 at the crossings | schematic | powerup bench, as above |
| ring_error: the core's ring against the settling run's fitted oscillator | at most 0.3% | 0.007, 0.001, 0.042 | schematic | loop bench, transistor run's pre-run |
| ring_drift: per 10 C at a fixed band and code, held | at most 1.2% | 0.52, 0.68, 0.08 | schematic | loop bench |
| settle_fb_count: cycles from pen to 20 after it without exactly one fb edge | 0 | 0, 0, 0 | schematic, behavioural oscillator | loop bench, settling run |
| wake_slips: the reduced deck woken from standby in the logic's order, cycles from pen to 5 after it without exactly one fb edge, three ring phases | 0 | 0, 0, 0 | schematic | wake bench (doc/notes/wake-reduced-deck.md) |
| pump_charge: net charge over I_p | at most 100 ps | 13.0, 4.6, 23.6 | schematic | pump bench, signoff sims of 5202779 |
| duty_fout_error: clk_out against 1.2 GHz, ten mismatch samples | at most 0.5% | 0.28, 0.30, 0.25 | schematic | duty bench, signoff sims of e0dcd9e |

The DAC's figures come from its fourth recorded attempt (doc/notes/dac-d1-d3-attempts.md),
PMOS switch pairs that make before they break, run by the dac bench at each corner on
txpll_ring's own tail input (doc/notes/dac-bench-ring-input.md). The code rows read the ring
reference's current and the band carry and wake the stage tail's. The bias feeds the DAC
from a VGS-over-R reference plus an hvt copy of its core, so ib_dac rises 0.8 to 1.2% per
10 C against the low-threshold ring's own slowing when hot (doc/notes/bias-drift-lvt-ring.md). The dacop bench reads each
band bit's current from operating points at code 0, and the planted fault
tests/faults/dac_band1_ratio.patch (band 1 mirrored at four units instead of two) makes its
row fail at every corner, as `signoff run` checks. The model-row fault
tests/faults/pump_input_ratio.patch (the pump's input diode at four units, so its sources
carry a quarter of ip_ref) makes the model bench's relock read 6.94 us at ss_hot against the
row's 3 us (signoff sim of 48702ee with the patch; model/relock.py on that fit reads 6.68 us
with tracking's margin at 524 LSB; 7.14 us at ss_hot and 3.98 at ff_cold in the fault check of
`.ci/run` of e0b5726), and at tt the faulty bench measures a ring drift of 20,905 LSB per
10 C, past the rail from tracking's margin, where relock_us reads the relock run's length
(8.08 us, model/relock.py on that run's fit). The logic fault
tests/faults/logic_gear_wake.patch (the gear not re-armed on entering tracking) fails 9 of
the logic bench's 35 cases: the six wakes after a drift, the two ratio writes and the loss of
lock, each missing its lock bound (a design-time run of bench/logic.py with the patch on the
band table of a0d8772's circuits).
The settling run's lock transient at tt (the CI run of f00a730) is doc/plots/settle_tt.png, the tuning curves at tt (the tune
bench's `signoff sim` run of 49fa2e7) doc/plots/tune_tt.png, both of earlier blocks, and the
model's relock at ss_hot on the present blocks (the model bench's fit and wake runs,
`signoff sim` of 8ad0a84) doc/plots/relock_ss_hot.png.

The loop bench works in the specification's two-run form. The settling run has transistor
bias, DAC, pump, PFD and retiming flop, the logic's RTL, and a behavioural oscillator and
divider that read the tail current through the ring's own tail input
(bench/behav/txpll_ring_input.spice) and integrate the ring's f(I), fitted from that
corner's ring runs, each setting held from its own operating point. It starts from the preset
through the logic's own wake sequence, takes a 1 ns reference phase step at 0.8 us, after the
wake's slew, and ends half a lock window and a tenth of the model's relock time after the
model's lock, but not before the 40 cycles after the step that the model is compared over.
The transistor run is ten reference cycles of the whole transistor deck, started in lock from
the settling run's final logic state with fb 200 ps late. Its pre-run measures the core's
ring with v_p at vref at the deposited band and code; the deposited accumulator is then
moved by that ring's error against the settling run's fitted oscillator over the ring runs'
code gain, so the counted deck starts at its own lock code. Its lock needs 12 ring cycles in
every counted reference cycle, each cycle more than 50 ps off moving the accumulator one step
its way on the next edge, no en or div_rst edge, and every phase error of the last five
cycles within 100 ps.

The loop figures of the CI run of a533ca4, on the first ring, are given below, by corner (loop
bench, schematic). On the low-threshold ring the loop bench locked in both runs at tt and
ss_hot (preset band 13 code 1106 and band 24 code 787; static phase error 25.9 and 20.8 ps,
spur -56.4 and -56.1 dBc, settle_fb_count 0, ring_error 0.020 and 0.0001%; signoff sim of
9d81cf3 at tt and e3dc844 at ss_hot), and the model read 7.7% against the transistor run at
tt and 168.3% against the settling run at ss_hot.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset band, code | 15, 860 | 19, 648 | 10, 1179 |
| settling run: locked, peak phase error over the last 20 cycles | 1, 32.7 ps | 1, 25.8 ps | 1, 38.1 ps |
| settling run: cycle slips, code span | 0, 2 LSB | 0, 3 LSB | 0, 2 LSB |
| settling run: end, the model's lock | 1.62, 1.26 us | 1.62, 1.28 us | 1.62, 1.26 us |
| retiming flop's flip in the model | -21.7 ps | -12.2 ps | -26.2 ps |
| transistor run: ring against the fitted oscillator | -0.0001% | +0.010% | -0.033% |
| transistor run: correction | 0 LSB | -3 LSB | +5 LSB |
| transistor run: phase error, cycles 0 to 9 (ps) | 196 133 62 -1 -42 -46 -40 -25 -22 -8 | 198 161 101 50 15 -9 -14 -13 -16 -14 | 206 99 3 -21 -34 -42 -32 -21 -29 -42 |
| transistor run: analog power | 4.90 mW | 4.40 mW | 5.45 mW |
| model against the settling run, the transistor run | 4.1%, 14.5% | 3.6%, 6.0% | 4.1%, 28.4% |
| bench CPU minutes (ring runs, block runs, settling run, transistor run) | 13.5 (3.5, 3.8, 3.2, 3.0) | 12.7 (3.3, 3.9, 3.0, 2.5) | 17.0 (4.5, 4.6, 3.3, 4.5) |

The logic releases the divider on ref's fall, so its first fb edges land near ref's rise and
pen's rise on the fall between them finds no fb edge beside it (doc/notes/logic-wake-release.md);
the settling run's fb count reads one edge in each of the 20 cycles at every corner. At
ff_cold the transistor run's phase error turns from -21 to -42 ps over cycles 3 to 9 where
the model settles, so the model read 28.4% against it there in that run
(doc/notes/model-agreement-flip.md). The ring runs hold each setting from its own operating point and read an even number of clk_out
periods (doc/notes/loop-ring-held.md). The transistor run's two decks run at trtol 7, as the
tune fixture does, which roughly halves their time; a run made again at trtol 1 in an
earlier revision parted from the trtol 7 one by up to 40 ps of phase error over the ten
cycles (doc/notes/loop-xspice-trtol.md; signoff/pending trun-trtol). The pre-run starts the
divider's TSPC nodes in their reset state, so the whole deck's operating point converges at
ff_cold (doc/notes/loop-transistor-ff-cold-runtime.md).

## 4. The whole transistor lock

`make loop` runs the whole transistor loop at tt (every block on transistors, the logic's
RTL) from the preset with the 1 ns phase step, for as long as the model says the lock window
needs, and plots its lock transient to doc/plots/lock_tt.png.

The run recorded here (`make loop` of an earlier revision, before the one-shot's delay cells
and the held ring runs, design-time corner header, schematic, 2026-12-21) chose band 12 and
code 753 from its ring runs, took 1.852 us from the model, and locked. That length came from
the model's entry gear of 64 LSB; with the logic's own gear of 16 LSB, which the model now
reads from the RTL, the loop bench's model gives 1.204 us at tt (model_whole_end_us, CI run of
f00a730). `make loop` was not run again on this revision.

| figure, last 20 cycles | whole transistor loop at tt |
|---|---|
| locked | 1 |
| mean phase error | 9.3 ps |
| peak phase error | 23.4 ps |
| cycle slips | 0 |
| code span | 2 LSB |
| reference spur at clk_out | -58.6 dBc |
| analog power | 4.55 mW |

The deck ran 78.4 minutes of one ngspice thread (about 93 minutes with its ring and block
runs) while other simulations shared the machine. The 1 ns step at 0.3 us came while the loop was
still pulling in from the preset (fb 1.8 ns early at 0.24 us), so the transient shows the
pull-in and the step together; the phase error stayed within 100 ps from 0.54 us on and the code
ended between 758 and 760. This deck runs at ngspice's default trtol of 7 instead of the 1 that
XSPICE devices impose. On a 12 ns piece of the transistor run's counted deck (not on this
deck) trtol 7 ran 2.4 times faster and left the ring about 0.15% slow against a 5 ps step,
an offset the loop corrects like any other (doc/notes/loop-xspice-trtol.md); this deck was
not timed at both settings.
The lock transient is doc/plots/lock_tt.png.

## 5. Commands

The README's test command is `make check`, which `.ci/run` calls after installing the
Python packages into .venv. It builds the logic (Icarus, Yosys), runs pytest, then `signoff
run` on each configuration in signoff/, and prints signoff/pending.

| command | what it runs |
|---|---|
| `make check` | what CI runs |
| `make loop` | the whole transistor lock at tt, with its plot (outside CI) |
| `make ring-table` | the ring over every band at three codes and two temperatures, each corner (outside CI) |
| `make relock` | the model bench at each corner in its design-time form, and the relock plot at ss_hot (outside CI) |
| `make drift` | the ring's drift per 10 C at held settings at each corner, with its slope against tail current (outside CI) |
| `signoff sim signoff/crossings.toml BENCH --corner ss_cold` | a bench at a crossing of the corners: ss_cold, ff_hot_low, ff_res_high, ss_res_low (outside CI) |
| `make tune` | the tune bench at tt and its tuning-curve plot |
| `make tune-held` | bands held from their own operating points, against the tune bench's windows (outside CI) |
| `make tables` | the sizing tables (generated, committed with their generator) |

Design-time runs outside signoff: `.venv/bin/python bench/loop.py --loop --corner tt` (the
loop bench with the corner's header from tools/sizing.py), with `--settle-only`, `--whole`,
`--table`, or `--behav ring,dac,pump,div,pfd,bbpd` (blocks replaced by bench aids in
bench/behav/, which never stand in a signoff row's deck).

The logic bench's plant runs on tests/cases/logic/band_table.json, which tools/band_table.py
generates from the tune, model and dac benches at tt, ss_hot and ff_cold. The table holds
circuits_sha256, a hash of the statements of spice/*.spice with comments left out, and the
run folders it was read from. The generator refuses a run whose subcircuits differ from
spice/, and the logic bench refuses, before any case, a table whose hash differs from
spice/ or that lacks a key or a corner. After a circuit changes, the table is made again
from runs on the new circuits by the line below. The sim exits non-zero when a row is missed,
so the two commands are joined by a semicolon, and the generator refuses a run that is
missing or incomplete. Separate `signoff sim` folders serve too, with `--tune`, `--model`,
`--loop` or `--dac CORNER=DIR`.

    signoff sim signoff/txpll.toml tune model dac --corner tt,ss_hot,ff_cold -j 2 --out build/table; .venv/bin/python tools/band_table.py --spec build/table/spec --run 'the signoff sim of COMMIT'

The committed table comes from the CI run of eddd738 (schematic, the circuits of spice/ as
they stand). On it the bench read 3 failed cases of 33 (`signoff sim` of b21d758;
doc/notes/logic-table-present-circuits.md) until the ramp and rail cases were sized from the
table they run on and tracking's band step was designed again in the model (BAND_CODE_LSB
727, lock held through four windows after a step; doc/notes/logic-band-code-lsb.md and
logic-cases-sized-from-table.md), and it now reads 0 failed cases of 35 (`signoff sim` of
943098a).

`signoff run` starts the benches in the order of the rows that need them, as many at once as
the machine has cores, so its time is about the sum of the benches' CPU minutes over the
cores. Every bench prints its CPU minutes (`cpu_minutes`: a deck's ngspice process, read from
/proc by tools/cpu_minutes.py; the loop bench's own process and its ngspice and Icarus
children), and `make check` prints their sum by bench beside the run's wall time
(tools/cpu_report.py). CI's limit is 120 minutes of wall time; the specification aims at 30
minutes, 240 CPU minutes on 8 cores.

`.ci/run` of commit e0b5726 in a clean clone (HOME empty, the locked files beside it) took
88.3 minutes: the sign-off run took 86.5 minutes of wall time and 580.2 CPU minutes, with
SIGNOFF FAIL, since the planted pump fault's bench stopped at tt without a relock figure
(mended in the next commit, doc/notes/model-relock.md) and every other failed row was on
signoff/pending. The table below gives its CPU minutes by bench against each bench's share
in the plan's CI budget, beside those of the `.ci/run` of a533ca4 (212.2 in all, 37.3 minutes).

| bench | tt | ss_hot | ff_cold | total | share | a533ca4 |
|---|---|---|---|---|---|---|
| loop | 49.1 | 50.3 | 62.0 | 161.4 | 95 | 43.1 |
| duty (ten samples a corner) | | | | 84.2 | 30 | 24.3 |
| tune | 24.4 | 26.2 | 29.9 | 80.5 | 45 | 22.4 |
| model | 15.7 | 16.2 | 19.0 | 51.0 | 18 | 13.5 |
| wake (reduced deck, three ring phases of five cycles) | 9.4 | 9.1 | 12.3 | 30.8 | 8 | 60.5 (whole deck) |
| dac, dacop | 9.7, 0.1 | 9.8, 0.2 | 10.3, 0.3 | 30.4 | 12 | 10.4 |
| pump | 9.0 | 8.1 | 9.6 | 26.7 | 15 | 4.6 (tt) |
| pn | 5.2 | 7.0 | 10.4 | 22.5 | 20 | |
| pd (ten samples at tt) | 20.8 | | | 20.8 | 40 with pdsweep and pdlate | 7.0 |
| pdsweep | 4.9 | 5.1 | 6.8 | 16.9 | with pd | 5.5 |
| reach (-40 and 125 C a corner) | 5.0 | 4.6 | 4.8 | 14.4 | 15 | |
| start | 1.9 | 1.8 | 2.5 | 6.3 | 13 with standby, logic and flow | 1.1 |
| standby, logic | 0.4, 0.9 | | | 1.3 | with start | 0.2 |
| planted faults (model, dacop, logic) | 10.4 | 10.9 | 11.3 | 33.1 | 25 | 14.0 |
| all | | | | 580.2 | 240 aim | 212.2 |

The unchanged duty deck read 0.66 to 1.17 CPU minutes a run in the signoff sim of 2db3f86
and 2.2 to 4.1 in this run, so the machine gives about a third of the speed that the
budget was set on, and each ngspice run spends about 25 s expanding the kit's device
subcircuits before it starts. The wake bench is now the reduced deck, about half its
earlier cost on the slower machine, still over its share (pending: wake-cpu-share), and
the run as a whole is far over the 240 aimed at (pending: ci-cpu). The benches' time
limits were doubled for the loaded machine. The logic bench and its planted gear fault were merged after this run. `.ci/run`
of commit c58849e, which has them, passed in 40.6 minutes with SIGNOFF OPEN and 212.1 CPU
minutes: the logic bench read 0 failed cases and 0 unknown bits (0.3 CPU minutes), the three
planted faults failed their rows, and every other figure above read as in a533ca4. The CPU minutes of one tree differ by up to a quarter
between two runs on this machine, so a share is judged with that margin. `.ci/run` of f6c4bd2, with the pdlate
bench and the o21a one-shot, passed with SIGNOFF OPEN in 37.6 minutes of sign-off wall time
and 248.0 CPU minutes: loop 61.4, duty 36.5, tune 26.6, model 22.6, the planted faults 17.1,
pump 15.6, wake 15.5, dac 15.0, pn 9.8, pd 8.0, pdsweep 7.5, reach 4.4, pdlate 4.0, start 3.3
and the rest under 1 each. The detector benches together (pd, pdsweep, pdlate) use 19.5 of
their share of 40; pump, at a 10 ps step in its charge run, is 0.6 over its 15. The powerup bench, added
since, read 1.4, 1.2 and 2.3 CPU minutes at tt, ss_hot and ff_cold (4.9 in all) in the
`.ci/run` of 4680233; the plan's budget holds no share for it, so it adds to the excess
listed under ci-cpu.

## 6. Repository

The repository is laid out as follows.

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; txpll_osc and txpll_core are the levels above |
| bench/ | decks, the tune fixture, the loop bench's scripts and the logic's co-simulation block; bench/behav/ bench aids |
| rtl/ | the logic |
| model/ | the sampled loop model and its fit |
| tools/ | sizing sweeps and waveform measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, own inputs in cases/, planted faults in faults/ |
| doc/ | design notes, plots, the review table, the blocks page |
