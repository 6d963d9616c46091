# txpll

txpll is a transmit clock IP for the half-rate serial transmitter of a SKY130 1.8 V
mixed-signal chip. A hybrid PLL locks a four-stage differential latch-load ring to N x 50 MHz
(N = 10, 11, 12: 500, 550 or 600 MHz) from a 50 MHz reference; two duty-correcting buffers
take ring taps 90 degrees apart into a half adder, whose XOR gives clk_out at twice the ring
rate (1.0, 1.1 or 1.2 GHz, for 2.0 to 2.4 Gb/s) and whose AND gives a 25% strobe at the ring
rate for the serializer's parallel load. An analog proportional path (tri-state PFD, a
switched-current pump into a resistor, a gm stage into the ring's tail) acts at once; a
bang-bang integral path (retiming flop, accumulator in logic, binary current DAC) holds the
mean. Band and code are kept through standby, so a wake relocks without a search.

Every circuit is hand-written SPICE on the kit's devices (spice/), sized from gm/ID and delay
tables that tools/sizing.py sweeps from the kit's models; the logic is synthesisable
SystemVerilog (rtl/), run in the transistor loop as its own RTL under ngspice's d_cosim.

## Block diagram

```
ref 50 MHz ─┬─> PFD ──up/dn──> PUMP: I_p into R || C_p ──v_p──> gm ──> i_prop ─┐
            │    ^ pen                    ^ I_p = k · i_tail                  v
            ├─> BBPD (ref↑ decides, ref↓ resyncs) ──sign──> LOGIC ──band, code──> DAC ──> itail ──> RING
            │    ^                                          │                                  (4 stages)
            │    └── fb <── DIV ÷N (TSPC) <── dutybuf <── stage 2      stage 4 ──> dutybuf (dummy)
            └─> LOGIC clock          en, pen, div_rst, ratio           stage 1 ──> dutybuf ── s1 ─┐
BIAS (beta multiplier) ──> DAC, pump, buffers, ring floor               stage 3 ──> dutybuf ── s2 ─┤
                                                      HALF ADDER: XOR ──> OUTBUF ──> clk_out (50 fF)
                                                                  AND ──> OUTBUF ──> strobe  (50 fF)
```

Ports, current directions and polarities: docs/blocks.md. Design failures met on the way,
each with cause and fix: doc/notes/. The review findings R1 to R10 and their tests:
docs/review.md.

## Results

Every row of the specification (the locked limits), with its limit, the figure, the corner
where it is worst, the source and the run that made it. "pending" means no run makes the
figure yet; signoff/pending says why. Figures are from the CI run of this tree (`make check`,
`signoff run signoff/txpll.toml` on commit e3103a4, run on this machine on 2026-12-20); "schematic" means the transistor netlists of
spice/ with junction areas and estimated wire loads, no layout.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| range_low: lowest clk_out (lowest band, code 0) | at most 1.0 GHz | 0.966 GHz (worst) | ss_hot | schematic | tune bench, CI run of e3103a4 |
| range_high: highest clk_out (highest band, code 2047) | at least 1.2 GHz | 2.23 GHz (worst) | tt | schematic | tune bench, CI run of e3103a4 |
| band_overlap: least overlap of adjacent bands | at least 30% | 39.8% (worst) | ss_hot | schematic | tune bench, CI run of e3103a4 |
| lock_typical: the whole transistor loop locks | 1 | 0: not locked (fb 9.2 ns from ref, the code held still in the last 20 cycles; 78 minutes of loop simulation) (pending) | tt | schematic | loop bench, CI run of e3103a4 |
| lock: at every corner | 1 | 0 at ss_hot (the code ran to 2047 with fb 5 ns late, clk_out 1.1955 GHz); at ff_cold the bench's preset fell off the DAC (pending) | ss_hot, ff_cold | schematic | loop bench, CI run of e3103a4 |
| static_phase_error: settled mean at the PFD | at most 100 ps | not measured yet (pending) | | schematic | loop bench |
| static_phase_error_mismatch: retiming flop's flip skew, 10 mismatch samples | at most 100 ps | 21.2 ps (worst sample) | tt | schematic | pd bench, CI run of e3103a4 |
| ref_spur at 1.2 GHz | at most -35 dBc | not measured yet (pending) | | schematic | loop bench |
| power at 1.2 GHz | at most 14 mW | pending (the loop bench prints the transistors' share once its run finishes; the logic's Liberty share is not built) | tt | schematic | loop bench |
| model_agreement | at most 20% | pending (no loop model yet) | | model | |
| xor_pulse_min / xor_pulse_max, mismatch | 45 to 55% | pending (no duty bench yet; the oscillator's block run gave 49.8 / 50.2% at tt, schematic) | | extracted bench | |
| standby_power | at most 100 uW | pending (no standby bench yet) | tt | transistors and Liberty | |
| relock after a 10 C drift | within 3 us | pending (no loop model yet) | | model | |
| jitter, 10 kHz to 25 MHz (estimate) | at most 12 ps | pending (no loop model yet) | | model, estimate | |
| logic_bench, logic_reset | 0 | pending (no cocotb bench or reset test yet; the Icarus cases of tests/ pass) | | logic | |
| setup/hold slack, route violations | 0 ns, 0 | pending (no OpenROAD flow yet) | | routed logic | |

The pump's standing current at rest, with the tune fixture's band 0 and code 0 (R4): 8.5 uA
at tt, 9.2 uA at ss_hot, 8.4 uA at ff_cold (tune bench, CI run of e3103a4). Plot: tuning curves at tt,
doc/plots/tune_tt.png (tools/plot_tune.py on the CI run's tune log). The typical lock
transient (doc/plots/lock_tt.png, by `make loop`) is not made yet.

Run time (wall clock on this machine, 8 cores shared by the CI run's benches): the tune bench
11 to 14 minutes a corner, the pd bench about 2.5 minutes a sample, the loop bench's ring
runs about 6 minutes, and the whole transistor loop of 1.7 us 78 minutes at tt and 67 at
ss_hot
(doc/notes: the run-time note). Below the whole transistor loop, the loop was closed at tt
on behavioural bench aids and swapped to transistors block by block up to a behavioural
oscillator and DAC alone (locked, 12.8 ps static error; design-time runs, see the note on
that swap).

## Sign-off

`signoff` is a tool this project needs (installed on the machine as `signoff`; it is not part
of this repository). `signoff run signoff/txpll.toml` runs every bench at the typical, slow-hot
and fast-cold corners and holds each figure to the locked rows in signoff/txpll.limits.toml.
Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the one list of what is not met or not
built yet, which `make check` prints at its end.

## Commands

- `make loop`: the typical corner's whole transistor lock at N = 12 (an hour or
  more), with the lock transient plotted to doc/plots/lock_tt.png.
- `make check`: what CI runs (`.ci/run` installs the Python packages into .venv and calls it):
  builds the logic (Icarus, Yosys), runs pytest, then `signoff run` on each configuration in
  signoff/, and prints signoff/pending.

Design-time runs outside signoff: `make tune` (the tune bench at tt), `make tables` (the sizing
tables), and `.venv/bin/python bench/loop.py --loop --corner tt [--behav ring,dac,pump,div,pfd,bbpd]`
(the loop with any of those blocks replaced by its behavioural bench aid in bench/behav/; these
aids never stand in a signoff row's deck).

## Layout of the repository

`spice/` cells (one subcircuit a file; txpll_osc and txpll_core are the levels above);
`bench/` decks and the tune fixture, `bench/behav/` behavioural bench aids; `rtl/` logic;
`model/` the loop bench script and the logic's co-simulation block; `tools/` sizing sweeps and
waveform measurements; `signoff/` the configuration, the locked limits and the pending list;
`tests/` pytest, `cases/` own inputs, `faults/` planted faults; `docs/` notes, plots, review.
