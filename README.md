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
each with cause and fix: docs/notes/. The review findings R1 to R10 and their tests:
docs/review.md.

## Results

Every row of the specification (the locked limits), with its limit, the figure, the corner
where it is worst, the source and the run that made it. "pending" means no run makes the
figure yet; signoff/pending says why. Figures are from the CI run of this tree (`make check`,
`signoff run signoff/txpll.toml`, RESULTS_RUN); "schematic" means the transistor netlists of
spice/ with junction areas and estimated wire loads, no layout.

RESULTS_ROWS

Run time: RESULTS_TIME

## Sign-off

`signoff` is a tool this project needs (installed on the machine as `signoff`; it is not part
of this repository). `signoff run signoff/txpll.toml` runs every bench at the typical, slow-hot
and fast-cold corners and holds each figure to the locked rows in signoff/txpll.limits.toml.
Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the one list of what is not met or not
built yet, which `make check` prints at its end.

## Commands

- `make loop`: the typical corner's whole transistor lock at N = 12 (about LOOP_MINUTES
  minutes), with the lock transient plotted to docs/plots/lock_tt.png.
- `make check`: what CI runs (`.ci/run` installs the Python packages into .venv and calls it):
  builds the logic (Icarus, Yosys), runs pytest, then `signoff run` on each configuration in
  signoff/, and prints signoff/pending.

Design-time runs outside signoff: `make tune` (the tune bench at tt), `make tables` (the sizing
tables), and `.venv/bin/python model/bench.py --loop --corner tt [--behav ring,dac,pump,div,pfd,bbpd]`
(the loop with any of those blocks replaced by its behavioural bench aid in bench/behav/; these
aids never stand in a signoff row's deck).

## Layout of the repository

`spice/` cells (one subcircuit a file; txpll_osc and txpll_core are the levels above);
`bench/` decks and the tune fixture, `bench/behav/` behavioural bench aids; `rtl/` logic;
`model/` the loop bench script and the logic's co-simulation block; `tools/` sizing sweeps and
waveform measurements; `signoff/` the configuration, the locked limits and the pending list;
`tests/` pytest, `cases/` own inputs, `faults/` planted faults; `docs/` notes, plots, review.
