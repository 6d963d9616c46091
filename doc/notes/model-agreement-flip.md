# The model's sign flipped at zero skew, and its settling time was a count

Seen: in the CI run of f00a730 (loop bench, schematic) model_agreement read 35.0% at tt
against the transistor run and 25.0% at ff_cold against the settling run. A design-time loop
bench at tt (`bench/loop.py --loop --corner tt`, schematic, preset band 12 code 752) read the
same 35.0% and 9.0%. Over cycles 4 to 9 its transistor run sat at -39 to -45 ps and the
model at -3 to -14 ps. At ff_cold the settling run read -103 ps on the cycle where the model
read -93 ps, so the run counted four cycles to settle and the model three, a 25% term from
10 ps of phase.

## Causes

The retiming flop decides "late" only when fb leads ref by less than about 20 ps, while the
model's sign flipped at zero skew. The integral path dithers about the flip, so the settling
run sits 20 to 30 ps early and the model near zero.

The settling time was a whole number of cycles, so two traces that cross the 100 ps band a
few ps apart on either side of a sample differed by a whole cycle, a third of a three-cycle
settling time.

## Fix

The loop bench runs the pump bench's deck at its own corner, band and code (the flip run, in
the fit part of bench/loop.py): bias, DAC, pump, PFD and retiming flop with their loads, the
skew bisected to the flip. The fit carries that skew (model_flip_ps), and the model decides
each ref/fb pair on its skew against it, on the edge that closes the pair. The flip run
costs about 2.2 CPU minutes a corner and runs beside the DAC and pump block runs.

The settling time is now read between the cycles' samples (model/loop.py settling_time): the
phase error is taken as linear between cycles, and the time is where it last enters the
band. The count is kept for the lock and relock figures.

## What the model does not carry

A pump that puts in a charge of its own beside the skew was tried as a second measured
offset. The pump bench's charge run reads one pair from rest, -44.7 ps of I_p at a flip of
-21.7 ps at tt (band 12, code 778, design-time). Carried as -23 ps beyond the skew, it took the
model against the transistor run from 35.0% to 58.1% and against the settling run from 3.9%
to 10.0% on the same run folder. The counted transistor run itself behaves as if the pump
added about +30 ps a pair: its v_p - vref between ref edges, with R C_p from the pump block
run, gives that beyond the up and dn widths it printed.

Pairs repeated every reference cycle on the same circuit (design-time, tt, band 12, code 778,
the mean of v_p - vref over the last four of eight cycles at each skew) show why. At a 50 ps
maximum step, the step of the pump bench's charge run, the charge scatters with the skew:

| port skew (ps) | -51.5 | -47.8 | -45.3 | -43.5 | -40.6 | -24.6 | -14.4 | -3.7 |
|---|---|---|---|---|---|---|---|---|
| charge over I_p, 50 ps step (ps) | -57.7 | -69.6 | 0.3 | -2.8 | -64.2 | 5.4 | 37.4 | 9.1 |

At a 10 ps maximum step the same pairs read -60.6, -57.8 and -53.7 ps at -51.6, -48.7 and
-45.6 ps, within 1.5 ps of the PFD's up width less its dn width. The pump's charge at lock
is therefore a matter of the time step in these decks, tens of ps either way, and not an
offset a block run at the bench's steps can give. The transistor run's counted deck runs at
a 33 ps maximum step and trtol 7 (the note on XSPICE's trtol), which is where its +30 ps
comes from. The model keeps a pump that follows the skew.
