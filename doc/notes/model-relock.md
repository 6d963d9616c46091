# Relock after a 10 C drift, in the model at each corner

The case (model/relock.py, `make relock`) starts the loop locked at the worst code that
tracking can keep, 1.5 drifts from a rail, and moves its lock code one drift towards that
rail. The drift is carried as the tail current of that many LSB, and both rails are run.
The logic wakes as the RTL's WAKE does, with en on edge k, the divider released after edge
k+2, pen on the fall after k+3 and four frozen edges, and the integral path enters at the
RTL's G_TOP (gear 7, 16 LSB a cycle) with its floor read from the RTL. Ring noise is on
(4.19 ps a cycle, an estimate) with seed 1. The DAC's wake error is a table of LSB against
the time from en. Today it holds the dac bench's one figure, 4.3, 1.0 and 2.2 LSB at 0.5 us
at tt, ss_hot and ff_cold, taken as current above the static value and held before and
after that point. Relock is timed from en to the last cycle of the first lasting window of
the model's lock test (the loop bench's, 20 cycles). The lock flag as the plan has it (32
cycles, two sign reversals, the code within 4 LSB of the window's mean) is printed beside
it, since the logic's lock detection is not in the RTL yet.

The fits come from the loop bench's ring runs and block runs at each corner, run by
`model/relock.py --measure` with the corner's header from tools/sizing.py, one ngspice run at
a time (schematic, bench/loop.py of commit 4a632b7), and the figures below are
`make relock`'s at commit c480db5. The fits read preset band 12, 6 and 14 and a drift of
+885.6, -761.5 and +1,042 LSB per 10 C at tt, ss_hot and ff_cold, the CI figures of the
loop bench. The loop bench's fit_model writes the same record (model_fit.json) in the run
folder of either form, and these fits come from its design-time form. The ring and block runs
took 3.6, 3.5 and 4.0 CPU minutes and the case 0.3 to 0.4 a corner, 12.2 in all against the
model bench's share of 18 for three corners.

The relock figures of the model are given below, the worse rail of each case, with the worst
of seeds 1 to 8 beside them. The limit cycle is the rms of the phase error about its mean
over the last 100 of 400 cycles without noise, the larger of the two rails.

| corner | drift (LSB per 10 C) | relock (us) | lock flag (us) | seeds 1 to 8, worst (us) | limit cycle (ps rms) |
|---|---|---|---|---|---|
| tt      | 885.6 | 2.02 | 2.28 | 2.16 | 0.61 |
| ss_hot  | 761.5 | 3.02 | 3.30 | 3.16 | 0.57 |
| ff_cold | 1,042 | 2.22 | 2.58 | 2.32 | 0.54 |
| tt      | 250   | 1.46 | 1.80 | 1.62 | 0.38 |
| ss_hot  | 250   | 1.84 | 2.10 | 1.88 | 0.94 |
| ff_cold | 250   | 1.50 | 1.78 | 1.52 | 0.54 |

On today's drift ss_hot misses the 3 us limit, and no corner meets the plan's 2 us. On
250 LSB every corner relocks within 1.9 us and the flag comes within 2.1 us. No case of
seed 1 slips a cycle. Note that 1.5 drifts of 762 to 1,042 LSB exceed half the code's span,
so on today's drift every code lies within 1.5 drifts of a rail and the tracking rule of the
design review (F4) has no code to keep. Those rows bound the model and describe no state that tracking can
leave.

## Why it takes that long

The slew itself takes most of it. At 16 LSB a cycle, 886 LSB is 55 cycles (1.1 us).

The wake's start costs a gear. The divider's first fb edge comes 5.5 ring cycles after its
release, so an fb edge lies within 0.4 to 2.6 ns of pen's rise and the PFD's first pair
reads 7.4 to 9.6 ns between fb and ref. The proportional path (alpha 0.475, 0.319 and 0.518
at tt, ss_hot and ff_cold in these fits) pulls that in over about four cycles, with an
overshoot of 1 to 3 ns. The first decisions after the freeze still carry the start's error,
and where they oppose the drift the next one reverses and halves the gear to 8 LSB a cycle
before the slew starts. On 886 and 1,042 LSB at tt and ff_cold the drift's own error wins by
the first decision and the gear holds. At ss_hot, where alpha is lowest, it does not, so
761.5 LSB is slewed at 8 LSB a cycle. Started with fb on ref at pen, the same cases read 2.22 us at ss_hot
on its drift and 1.24 to 1.60 us on 250 LSB.

After the slew each halving of the gear waits for a reversal, about ten cycles a gear at
ss_hot, and the window then runs its 20 cycles.

The wake error of the dac bench's size hardly moves the figures. At tt, 30 LSB of either
sign (the plan's wake allowance) gives 2.00 to 2.02 us on the drift and 1.54 to 1.60 us on
250 LSB.

## A longer freeze, studied in the model

The RTL freezes four edges (FREEZE_CYCLES). The model was run with other freeze counts and
seed 1, with no change to the RTL, and the worse rail's relock in us is given below.

| frozen edges | tt, 886 | tt, 250 | ss_hot, 762 | ss_hot, 250 | ff_cold, 1,042 | ff_cold, 250 |
|---|---|---|---|---|---|---|
| 4  | 2.02 | 1.46 | 3.02 | 1.84 | 2.22 | 1.50 |
| 6  | 2.18 | 1.30 | 2.22 | 1.70 | 2.28 | 1.24 |
| 8  | 2.22 | 1.38 | 2.14 | 1.60 | 2.24 | 1.32 |
| 10 | 2.12 | 1.50 | 2.38 | 1.70 | 2.42 | 1.38 |

Six or eight frozen edges let the start's overshoot pass before the first decision and
bring ss_hot under 3 us on today's drift. The figures are not monotonic in the count, so a
choice is to be made on several seeds once the logic's lock and tracking are built.

## The entry gear, studied in the model

The RTL enters tracking at gear 7 (G_TOP). The model was run with other entry gears, with no
change to the RTL, and the worst relock in us over seeds 1 to 3 and both rails is given
below.

| entry gear | tt, 885.6 | tt, 250 | ss_hot, 761.5 | ss_hot, 250 | ff_cold, 1,042 | ff_cold, 250 |
|---|---|---|---|---|---|---|
| 6 (8 LSB)   | 3.14 | 2.02 | 4.76 | 2.26 | 3.50 | 1.98 |
| 7 (16 LSB)  | 2.14 | 1.58 | 3.14 | 1.88 | 2.24 | 1.50 |
| 8 (32 LSB)  | 1.64 | 1.50 | 2.26 | 1.72 | 1.76 | 1.38 |
| 9 (64 LSB)  | 1.56 | 1.40 | 2.12 | 1.84 | 1.68 | 1.46 |

Gear 8 brings every corner under 3 us on today's drift and under 1.8 us on 250 LSB. A
higher entry gear overshoots more when the wake finds the code near its lock code (the note
on the model's gear), so the choice is to be made together with the freeze and the loop
bench's settling run.

## Not carried

The first 0.2 us of the DAC's wake (the ring runs 30 to 40% fast for its first tens of ns,
the start bench's row) is held at the table's first point. The start phase is swept over a
whole period in eighths instead, and the nominal phase was the worst at every corner. The
DAC helper's figures at 0.2, 0.5, 1 and 2 us go in through `--dac-log` once the dac bench
prints them. Tracking's band step is not in the case, since the start needs none. The relock
row stays pending until the model bench prints it in CI.

## On the bias whose DAC reference falls with temperature

With ib_dac falling about 1.8% per 10 C, the loop bench reads a drift of -31.2, +85.5 and
+143.3 LSB per 10 C at the preset bands 15, 19 and 10 (tt, ss_hot, ff_cold). The fits at
ss_hot and ff_cold are those of `signoff sim signoff/txpll.toml loop` on the merged tree of
90bbb28 (its model_fit.json), the fit at tt that of `model/relock.py --measure tt` on 2da2c1f,
both schematic with the same blocks. The wake tables are the dac bench's wake_lsb figures from
20 ns to 2 us after en with XKW at L 15.5 (signoff sim, schematic), as the Makefile's
RELOCK_WAKE holds them. The figures below are `make relock` on 4bb4c26, the worse rail of each
case, seed 1, with the worst of eight start phases beside them.

| corner | drift (LSB per 10 C) | relock (us) | lock flag (us) | eight phases, worst (us) | limit cycle (ps rms) |
|---|---|---|---|---|---|
| tt      | 31.2  | 1.06 | 1.34 | 1.06 | 0.47 |
| ss_hot  | 85.5  | 1.46 | 1.72 | 1.46 | 0.58 |
| ff_cold | 143.3 | 1.30 | 1.68 | 1.30 | 0.49 |
| tt      | 250   | 1.52 | 1.80 | 1.52 | 0.35 |
| ss_hot  | 250   | 1.84 | 2.10 | 1.84 | 0.61 |
| ff_cold | 250   | 1.54 | 1.80 | 1.54 | 0.83 |

Every case relocks within the plan's 2 us and the limit of 3 us, with no slip, and 1.5 drifts
from a rail (47 to 215 LSB) now leaves tracking most of the code's span. The relock row itself
stays with the model bench, which is not built yet.
