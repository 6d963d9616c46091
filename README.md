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
rise), so the proportional and integral paths push the same way at every skew.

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
areas and estimated wire loads, and no layout. The figures come from the `signoff run` of
this tree's benches in a clean clone of commit 9ed9411 (`.ci/run`, 2026-12-21), except where
a row names another run. A row marked pending stands on signoff/pending.

| row | limit | figure (worst corner) | source | run |
|---|---|---|---|---|
| range_low: lowest clk_out | at most 1.0 GHz | 0.861 GHz (ss_hot); 0.699 tt, 0.684 ff_cold | schematic | tune bench, `signoff sim` of 49fa2e7 |
| range_high: highest clk_out | at least 1.2 GHz | 2.322 GHz (ff_cold); 2.626 tt, 2.587 ss_hot | schematic | tune bench, `signoff sim` of 49fa2e7 |
| band_overlap | at least 30% | 42.7% (ss_hot); 61.3 tt, 71.0 ff_cold | schematic | tune bench, `signoff sim` of 49fa2e7 |
| lock_typical, lock | 1 | 1 at tt, ss_hot and ff_cold, both runs | schematic, behavioural oscillator in the settling run | loop bench, settling and transistor runs |
| static_phase_error: settled mean | at most 100 ps | 25.0 ps (ff_cold); 24.4 tt, 20.9 ss_hot | schematic, behavioural oscillator | loop bench, settling run |
| static_phase_error_mismatch: flip skew, 10 samples at tt | at most 100 ps | 41.0 ps (sample 10); samples 8.7 to 41.0 | schematic | pd bench |
| ref_spur at 1.2 GHz | at most -35 dBc | -46.3 dBc (ff_cold); -52.3 tt, -60.7 ss_hot | schematic, behavioural oscillator | loop bench, settling run |
| power at 1.2 GHz, tt | at most 14 mW | 4.54 mW analog (4.10 ss_hot, 4.99 ff_cold; pending: the logic's Liberty share is not built) | schematic | loop bench, transistor run |
| model_agreement | at most 20% | 216.7% (ss_hot, settling run); settling run 7.5 tt, 13.05 ff_cold; transistor run, the model's ring anchored at the pre-run, 23.7 tt, 14.3 ss_hot, 16.2 ff_cold (9.6 at tt with the run's decks at trtol 1, clean clone of f1a0067); causes in doc/notes/model-transistor-anchor.md and doc/notes/loop-xspice-trtol.md (pending) | model against schematic | loop bench |
| xor_pulse_min, xor_pulse_max | 45 to 55% | pending (no duty bench yet) | extracted bench | |
| standby_power | at most 100 uW | pending (no standby bench yet) | transistors and Liberty | |
| relock after 10 C | within 3 us | pending (no model bench yet) | model | |
| jitter, 10 kHz to 25 MHz (estimate) | at most 12 ps | pending (no jitter budget yet) | model, estimate | |
| logic_bench, logic_reset | 0 | pending (no cocotb bench or reset test yet) | logic | |
| setup and hold slack, route violations | 0 ns, 0 | pending (no OpenROAD flow yet) | routed logic | |

The project's own rows follow, each at tt, ss_hot and ff_cold.

| row | limit | figures tt, ss_hot, ff_cold | source | run |
|---|---|---|---|---|
| dac_settle: any code step to 1 LSB | at most 5 ns | 22.4, 22.5, 17.6 (pending) | schematic | dac bench |
| dac_toggle: 1023/1024 mean error, worst of bands 6, 10, 12, 14 | at most 2 LSB | 2.83, 14.4, 1.37 (pending at tt and ss_hot) | schematic | dac bench |
| dac_glitch: area at each toggle edge, worst of the four bands | at most 32 LSB ns | 543, 535, 189 (pending) | schematic | dac bench |
| dac_history: 20 ns after a ramp | at most 2 LSB | 0.40, 0.21, 0.08 | schematic | dac bench |
| dac_wake: 0.5 us after en | at most 30 LSB | 4.3, 1.0, 2.2 | schematic | dac bench |
| dac_band_carry: band 15 to 16 and back, 20 ns to 2 us after each edge | at most 30 LSB | 6.9, 32.8, 6.6 (pending at ss_hot) | schematic | dac bench |
| dac_band_step: each band carry against the mean band step | at most 0.5 band step | 0.034, 0.057, 0.025 | schematic | dacop bench |
| ring_start: band 0 code 0 from en | at most 20 ns | 94.7, 121.3, 93.0 (pending) | schematic | start bench, `signoff sim` of 49fa2e7 |
| sign_agreement: sign against the PFD | 0 ps | 0, 0, 0 | schematic | pdsweep bench |
| pump_charge: net charge over I_p | at most 100 ps | 36.5, 45.2, 1.8 | schematic | pd bench |

The DAC's figures come from its third recorded attempt (doc/notes/dac-d1-d3-attempts.md),
run by the dac bench at each corner with `signoff sim` on txpll_ring's own tail input
(doc/notes/dac-bench-ring-input.md). The code rows read the ring reference's current and the
band carry the stage tail's (doc/notes/dac-band-carry-ss.md). The dacop bench reads each band
bit's current from operating points at code 0 (band step 3.84, 4.10 and 3.90 uA at tt,
ss_hot and ff_cold), and the planted fault tests/faults/dac_band1_ratio.patch (band 1
mirrored at four units instead of two) reads 1.97, 1.99 and 1.96 band steps there
(design-time runs of the patched copy), so its row fails, as `signoff run` checks at every
corner. The settling run's lock transient at tt (the
CI run of b08bad4, with the same cells and settling run) is doc/plots/settle_tt.png, and the tuning curves at tt (the
tune bench's `signoff sim` run of 49fa2e7) are doc/plots/tune_tt.png.

The loop bench works in the specification's two-run form. The settling run has transistor
bias, DAC, pump, PFD and retiming flop, the logic's RTL, and a behavioural oscillator and
divider that read the tail current through the ring's own tail input
(bench/behav/txpll_ring_input.spice) and integrate the ring's f(I), fitted from that
corner's ring runs, each setting held from its own operating point. It starts from the preset
through the logic's own wake sequence, takes a 1 ns reference phase step at 0.8 us, after the
wake's slew, and ends half a lock window and a tenth of the model's relock time after the
model's lock, but not before the 40 cycles after the step that the model is compared over.
The transistor run
is ten reference cycles of the whole transistor deck, started in lock from the settling run's
final logic state with fb 200 ps late.

In the CI run both runs locked at all three corners (loop bench, schematic). Over the settling
run's last 20 cycles the phase error peaked at 30.7 ps (tt), 23.3 ps (ss_hot) and 28.5 ps
(ff_cold), no cycle slipped, and the code's integer part spanned 2 LSB. The transistor run
showed 12 ring cycles in every counted reference cycle and a correction of the right sign,
with no en or div_rst edge in the counted cycles and the logic in TRACK at the floor gear on
its first edge. Its ring with v_p at vref ran within 0.010% (tt), 0.22% (ss_hot) and 0.0002%
(ff_cold) of the tune fixture at the same band and code. The analog power in the transistor
run was 4.54 mW at tt, 4.10 mW at ss_hot and 4.99 mW at ff_cold. The bench took 43.8 minutes
at tt (ring runs 7.5, block runs 2.8, settling run 19.4, transistor run 14.1), 40.6 at ss_hot
and 51.0 at ff_cold, against the aim of 30.

Two changes made the ff_cold run finish. The whole transistor deck's operating point did not
converge at ff_cold, because the divider's TSPC nodes hold only by leakage while the ring
stands at the operating point, and ngspice fell back to a transient operating point of more
than 30 minutes; the pre-run now starts those nodes in the divider's reset state
(doc/notes/loop-transistor-ff-cold-runtime.md). And the transistor run's two decks run at
trtol 7, as the tune fixture does, which roughly halves their time. That costs accuracy: the
CI run's tt transistor run made again from the same start at trtol 1 (design-time) parts from
it by up to 40 ps of phase error over the ten cycles, and the model follows the trtol 1 run
within 9.6% against 23.7% for the trtol 7 one (doc/notes/loop-xspice-trtol.md; signoff/pending
trun-trtol).

## 4. The whole transistor lock

`make loop` runs the whole transistor loop at tt (every block on transistors, the logic's
RTL) from the preset with the 1 ns phase step, for as long as the model says the lock window
needs, and plots its lock transient to doc/plots/lock_tt.png.

The run of this tree (`make loop`, design-time corner header, schematic, 2026-12-21) chose
band 12 and code 753 from its ring runs, took 1.852 us from the model, and locked:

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
| `make tune` | the tune bench at tt and its tuning-curve plot |
| `make tables` | the sizing tables (generated, committed with their generator) |

Design-time runs outside signoff: `.venv/bin/python bench/loop.py --loop --corner tt` (the
loop bench with the corner's header from tools/sizing.py), with `--settle-only`, `--whole`,
`--table`, or `--behav ring,dac,pump,div,pfd,bbpd` (blocks replaced by bench aids in
bench/behav/, which never stand in a signoff row's deck).

CI runs the benches in parallel on the machine's cores, eight at a time, the loop bench first
since it is the longest chain. `.ci/run` of commit 42f97bc passed in 4,470 s (74.5 minutes).
`.ci/run` of commit b08bad4 in a clean clone ran 3,802 s and failed only at the loop bench's
ff_cold run, whose pre-run was stopped after 27 minutes by a kill from outside the run, meant
for a scratch copy of the same deck. `.ci/run` of commit be99223, with the loop rows at
ff_cold on signoff/pending, passed in 3,996 s (66.6 minutes). All three are over the 30
minutes aimed at and the 60 allowed; the loop bench then took 47 to 52 minutes a corner at tt
and ss_hot. `.ci/run` of commit 9ed9411 in a clean clone (HOME empty) passed, with every loop
row met at all three corners, in 4,074 s (67.9 minutes): the spec check took 3,749 s and the
planted fault 274 s after it. Its loop bench took 43.8, 40.6 and 51.0 minutes at tt, ss_hot
and ff_cold, while the pd bench's ten mismatch samples (about 100 minutes of ngspice in all)
ran beside it; pdsweep, whose row stood behind the dac rows, started 40 minutes in and ended
last. With its row and pd's now before the dac rows (signoff/txpll.toml), `.ci/run` of
commit 26242df in a clean clone (HOME empty) passed in 3,597 s (60.0 minutes, the spec check
3,272 s and the planted fault 270 s): at the 60 allowed, with no margin, and twice the 30
aimed at. Its loop bench took 41.7, 39.3 and 48.4 minutes at tt, ss_hot and ff_cold (ring
runs 9.4, block runs 2.2, settling run 21.0, transistor run 15.7 at ff_cold) and printed the
same figures as the run of 9ed9411 (section 3).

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
