# The model's sign flipped at zero skew, and its settling time was a count

Seen: in the CI run of f00a730 (loop bench, schematic) model_agreement read 35.0% at tt
against the transistor run and 25.0% at ff_cold against the settling run. A design-time loop
bench at tt (`bench/loop.py --loop --corner tt`, schematic, preset band 12 code 752) read the
same 35.0% and 9.0%. Over cycles 4 to 9 its transistor run sat at -39 to -45 ps and the
model at -3 to -14 ps. A design-time loop bench at ff_cold (preset band 14, code 1119) read
25.0% against its settling run when replayed through the model as it then was: the run read
-103 ps on the cycle where the model read -93 ps, so the run counted four cycles to settle
and the model three, a 25% term from 10 ps of phase.

## Causes

The retiming flop reads a pair as late from a skew of about -20 ps (fb leading ref), while
the model's sign flipped at zero skew. The integral path dithers about the flip, so the settling
run sits 20 to 30 ps early and the model near zero.

The settling time was a whole number of cycles, so two traces that cross the 100 ps band a
few ps apart on either side of a sample differed by a whole cycle, a third of a three-cycle
settling time.

## Fix

The loop bench runs the pump bench's deck at its own corner, band and code (the flip run, in
the fit part of bench/loop.py): bias, DAC, pump, PFD and retiming flop with their loads, the
skew bisected to the flip. The fit carries that skew (model_flip_ps), and the model decides
each ref/fb pair on its skew against it, on the edge that closes the pair. The flip run
runs beside the DAC and pump block runs.

The settling time is now read between the cycles' samples (model/loop.py settling_time): the
phase error is taken as linear between cycles, and the time is where it last enters the
band. The count is kept for the lock and relock figures.

## What the model does not carry

With the flip, the model reads 3.9% against the settling run at tt and still 34.4% against the
transistor run, whose trace over cycles 4 to 9 stays 24 to 36 ps earlier than the model's.
Over its first three cycles the run also moves fb 11 to 22 ps a cycle further than the model,
and its v_p - vref rises 19% more than the model's over the first cycle (0.70 against 0.59 mV,
after a 198 ps pulse). Read between its
ref edges with R C_p from the pump block run, the run's v_p gives a net charge about 30 ps of
I_p a pair beyond the PFD's up width less its dn width.

A pump charge of its own was tried as a second measured offset. The pump bench's charge run
reads one pair from rest, -44.7 ps of I_p at a flip of -21.7 ps at tt (band 12, code 778,
design-time). Carried as -23 ps beyond the skew, it took the model against the transistor
run from 34.4% to 58.1% and against the settling run from 3.9% to 10.0% on the same run
folder, so it was not kept. Pairs repeated every reference cycle on the pump bench's circuit
(design-time, tt, band 12, code 778, the mean of v_p - vref over the last four of eight
cycles at each skew) show that a single pair at the bench's 50 ps step cannot give that
figure. At a 50 ps maximum step the charge scatters with the skew:

| port skew (ps) | -51.5 | -47.8 | -45.3 | -43.5 | -40.6 | -24.6 | -14.4 | -3.7 |
|---|---|---|---|---|---|---|---|---|
| charge over I_p, 50 ps step (ps) | -57.7 | -69.6 | 0.3 | -2.8 | -64.2 | 5.4 | 37.4 | 9.1 |

At a 10 ps maximum step the same pairs read -60.6, -57.8 and -53.7 ps at -51.6, -48.7 and
-45.6 ps, within 1.5 ps of the up width less the dn width: on that circuit the pump adds no
charge of its own, and its charge lies about 8 ps below the port skew because the PFD's
pulses do. That 8 ps was not carried: it needs runs at the 10 ps step (about six CPU minutes
for three skews at one corner), and it would move the model away from the transistor run.

The transistor run's counted deck was run again from the same start (design-time, tt, the
run folder's own deck, one change each):

| counted deck | phase error, cycles 0 to 9 (ps) | model against it |
|---|---|---|
| as in the bench: trtol 7, 33 ps step | 198 124 45 -23 -39 -45 -39 -41 -40 -42 | 34.4% |
| trtol 1, 33 ps step | 181 113 35 -22 -48 -52 -47 -36 -33 -35 | 38.5% |
| trtol 7, 10 ps step | 181 113 37 -16 -40 -45 -42 -35 -31 -28 | 33.3% |

Neither the step nor trtol removes the difference. In the counted run vref starts 1 mV below
the value that the pre-run's snapshot gives it and climbs 0.6 mV over the ten cycles, while
the pump block run, from its operating point, holds vref within 0.4 mV even with up or dn
held for 100 ns. The pre-run is 58 ns long, and its ring runs 599.73 to 599.50 MHz over its
saved window, which suggests that the bias and DAC are not at rest when the counted run
starts. The model starts from a settled bias, and no block run gives such a transient. The
cause is open.

## Results

The table gives, for the design-time loop bench of commit a12ad1c at each corner
(`bench/loop.py --loop --corner C`, schematic), the preset, the flip run's skew and the
model's error against each run, before (the model of fbdde87, sign at zero skew and settling
counted in cycles, on the same runs) and after.

| corner | preset band, code | flip (ps) | settling run, before | after | transistor run, before | after | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt      | 12, 752  | -21.65 | 9.0%  | 3.9% | 35.0% | 34.4% | 12.6 |
| ss_hot  | 6, 598   | -12.15 | 8.4%  | 7.1% | 8.9%  | 9.2%  | 11.3 |
| ff_cold | 14, 1119 | -21.87 | 25.0% | 7.4% | 8.4%  | 8.7%  | 14.9 |

model_error_pct reads 34.4%, 9.2% and 8.7%, so the row is met at ss_hot and ff_cold and not
at tt. Reading the settling time between samples does not
favour the model: at ss_hot it raises the transistor-run figure from 8.9% to 9.2%. The flip
run took 2.8, 2.3 and 3.2 CPU minutes at tt, ss_hot and ff_cold, and the whole bench 38.8
CPU minutes over the three corners against its share of 95.

`signoff sim signoff/txpll.toml loop --corner tt` of b25abd5 (the same model and bench as
a12ad1c) read the same 3.927% and 34.41%, with the flip at -21.65 ps, in 12.8 CPU minutes.
