# Relock after a 10 C drift, in the model at each corner

The relock row is the model bench's (`bench/loop.py --model`, `make relock` outside CI). At
its corner the bench measures the ring at the preset band, held at the corner's temperature
and 10 C inward, the DAC, the pump and the retiming flop's flip, and the DAC's wake from
standby at the two codes the relock starts from. It fits the model and runs the relock case
(model/relock.py) alone.

The loop was locked at the worst code that tracking can leave, TRACK_MARGIN_LSB (524) from a
rail, and the 10 C drift moves its lock code towards that rail. Both rails are run. The
drift is the larger of the corner's measured one (the ring at mid code, held at the two
temperatures, over the code gain) and the plan's 250 LSB, and the relock on each is printed.
The drift and the DAC's wake error are carried as tail current in LSB, the wake as the
stage tail's error against its static value read from en at the relock's start code (bias,
DAC and the ring's tail input, en, band and code low through 1 us of standby as the logic
holds them). The logic wakes as the loop bench's start sequence has it: the divider released
at release_time() on ref's fall, pen on the next fall, four frozen edges (FREEZE_CYCLES),
and the integral path enters at G_TOP (gear 7, 16 LSB a step). Ring noise is on (4.19 ps a
cycle, an estimate) with seed 1.

Relock is timed from en to the edge on which the lock flag rises, and the flag is the
logic's own (txpll_lockdet). Windows of LOCK_WINDOW (32) edges follow one another from the
first edge after the freeze, so the flag can only rise 0.78, 1.42, 2.06, 2.70 or 3.34 us
after en. A window passes with no fb count error, two reversals of the integrated sign, the
code's integer part within 8 LSB from its least to its largest (twice LOCK_SPAN_LSB), and
off both rails. Each edge reads the code as the edge before left it and the fb count of the cycle two
before. The constants are read from rtl/txpll_logic.sv by name, and tests/test_model.py
checks them against Icarus's elaboration and the model's flag edge against txpll_lockdet's
on relock traces.

After a wake the logic steps the band when the code comes within WAKE_MARGIN_LSB (64) of a
rail. The model carries that step. The band moves by one, the accumulator by BAND_CODE_LSB
the other way, the gear returns to G_TOP and the windows start again. The case is then run
on from that edge with v_p, fb's phase and the sign carried over.

## Figures

The following table gives the model bench's figures, the worse rail of each case
(`signoff sim signoff/txpll.toml model` of 8ad0a84, model fitted to schematic block runs,
seed 1). The limit cycle is the rms of the phase error about its mean over the last 100 of
400 cycles without noise, the larger of the two rails, and its code span is that of the
dithered DAC code.

| corner | drift (LSB per 10 C) | relock, measured drift (us) | relock, 250 LSB (us) | limit cycle (ps rms) | code span (LSB) | alpha | f_c (MHz) | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt      | -27.96 | 1.42 | 2.06 | 0.567 | 2 | 0.479 | 3.81 | 4.61 |
| ss_hot  | +85.56 | 2.06 | 2.06 | 0.320 | 1 | 0.356 | 2.83 | 4.34 |
| ff_cold | +124.9 | 2.06 | 2.06 | 0.647 | 2 | 0.489 | 3.89 | 5.44 |

Every corner relocks within 3 us with one window to spare, and no case slips a cycle or
steps its band. The three corners took 14.4 CPU minutes against the bench's share of 18.
The loop bench's own lock test (20 cycles, phase within 100 ps) holds from 0.9 to 1.4 us.
The flag's windows are fixed, so it rises at the end of the first window that the slew and
the gear's descent leave alone.

The relock on 250 LSB comes closest to the wake's band step at ss_hot: its code comes
within 71 LSB of the rail on the high side, 7 LSB outside WAKE_MARGIN_LSB (87 at tt and
ff_cold). The slew at 16 LSB a cycle overshoots the drifted lock code by up to 54 LSB.

## At the crossings

The model bench was run once at each crossing of signoff/crossings.toml (`signoff sim
signoff/crossings.toml model` of eb220c5, schematic, seed 1). The table gives its figures.

| crossing | drift (LSB per 10 C) | ring drift (% per 10 C) | alpha | relock (us) | band steps | limit cycle (ps rms) | CPU minutes |
|---|---|---|---|---|---|---|---|
| ss_cold     | no figure | | | | | | 0.51 |
| ff_hot_low  | -271.3 | 1.04 | 0.249 | 2.48 | one on each rail | 0.650 | 4.09 |
| ff_res_high | +138.5 | 0.62 | 0.443 | 2.06 | none | 0.359 | 4.20 |
| ss_res_low  | -307.9 | 2.73 | 0.616 | 1.84 | one on each rail | 0.774 | 4.80 |

At ss_cold the bench stops in its band search: band 31 at mid code runs at 421 MHz against
600 MHz, so no band reaches the target. This is the ss_cold failure of the DAC and the ring's
start already listed for the crossings (itail 1.16 to 1.24 V from the ring reference), and
it is left there. At ff_hot_low and ss_res_low the measured drift exceeds 250 LSB and sets
the row. Its relock comes within 64 LSB of the rail, and the band steps once and relocks
within 3 us. At ss_res_low the ring's drift of 2.73% per 10 C is over the ring_drift row's
1.2%, which the loop bench judges at the three corners only.

## Not carried

The wake table starts 20 ns after en, and the model holds its first point before that. The
ring's own start (within 17 ns, the start bench's row) and the pump's standing current
coming up with its gm stage are not in the table, since the wake run has bias, DAC and the
ring's tail input only. The divider is released 51 ns after en, so fb's first edge rests on
the table from 20 ns on. The DAC's band carry after a band step is taken as settled at once.

## The proportional path's share, studied in the model

The model bench's fits at tt and ss_hot (its design-time form, schematic) were run with the
pump's current scaled, with no change to the circuit, and the worse rail's relock is given
below (model/relock.py of ae1f93a, us, seed 1).

| I_p | alpha tt | tt, measured | tt, 250 LSB | alpha ss_hot | ss_hot, measured | ss_hot, 250 LSB |
|---|---|---|---|---|---|---|
| 1    | 0.479 | 1.42 | 2.06 | 0.356 | 2.06 | 2.06 |
| 1/2  | 0.240 | 2.06 | 2.48 | 0.178 | 2.70 | 3.12 |
| 1/4  | 0.120 | 2.70 | 5.04 | 0.089 | 5.26 | 5.68 |
| 2    | 0.959 | 1.42 | 1.42 | 0.711 | 1.42 | 1.42 |

At half the present I_p, the plan's alpha of 0.25 at tt, the 250 LSB relock at ss_hot
overshoots into the wake margin, steps its band and misses 3 us. So the present alpha, above
the plan's, is what leaves the row its margin, and a change of alpha towards 0.25 needs the
relock row run again.

The planted fault tests/faults/pump_input_ratio.patch is the quarter case made in the
circuit: the pump's input diode at four units. The model bench with that cell (design-time
form, `--cell`, schematic) reads alpha 0.124, 0.091 and 0.128 and relock_us 3.12, 5.68 and
3.76 us at tt, ss_hot and ff_cold, each after a band step, so the row fails at every corner.
Those runs took 5.2, 4.4 and 5.4 CPU minutes.

## Tracking's margin

On the low-threshold ring the model bench measured a drift of 349 LSB per 10 C at ss_hot,
where the ring's code gain is lowest (12.2 kHz a LSB; signoff sim of b798d90, schematic), so
the margin of 375 LSB left 1.07 drifts and the relock there started 26 LSB from the rail and
took a band step (2.98 us). TRACK_MARGIN_LSB is now 524 LSB, 1.5 of that drift.
model/relock.py on the same fits (schematic) reads 2.70 us at ss_hot with no band step and
2.06 us at ff_cold as before. A band step still lands inside the margins, since 524 plus
the step's 714 LSB (727 since) stays under 2047 - 524. With the planted pump fault the model bench at
ss_hot reads 6.94 us at 375 and model/relock.py on its fit 6.68 us at 524 (signoff sim of
48702ee with the patch, schematic), so the fault still fails the row. At tt the faulty
bench measures a ring drift of 20,905 LSB (83.9%) per 10 C, past the rail from any margin.
The bench stopped there with an error, and the sign-off's fault check read the row as not
run rather than failed (`.ci/run` of e0b5726, where ss_hot and ff_cold read 7.14 and 3.98
us). A drift past the rail from tracking's margin leaves no lock code in the band, so the
model bench now runs no relock for it and prints relock_us as the relock run's length, as
for a run that never raises the flag: 8.08 us on that run's fit at tt (model/relock.py,
schematic).

## Earlier design-time runs

Before the model bench, `make relock` ran the loop bench's ring and block runs and the
case alone, with a sliding 32-cycle window in place of the logic's, the worst code 1.5
drifts from a rail, and the dac bench's wake table at band 10, code 1024. On the bias whose
DAC reference falls with temperature (`make relock` on 4bb4c26, schematic, seed 1) it read
1.06, 1.46 and 1.30 us at tt, ss_hot and ff_cold on the measured drift and 1.52, 1.84 and
1.54 us on 250 LSB. On the bias before it, whose measured drift was 762 to 1,042 LSB, ss_hot
read 3.02 us, and the model was run with longer freezes and other entry gears. Six or eight
frozen edges and an entry gear of 8 each brought ss_hot under 3 us then. With the present
drift neither is needed, and the RTL keeps four frozen edges and gear 7.
