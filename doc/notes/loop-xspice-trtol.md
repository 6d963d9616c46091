# The co-simulated decks run at a tighter time-step control than every other deck

The transistor run's ten counted cycles took about 30 minutes at tt on the loaded machine,
and `make loop` (1.85 us) was heading for four hours. A 12 ns piece of the counted deck with
`rusage all`: 1,029 accepted and 440 rejected time points, 5,766 Newton iterations, 88.7 s.

Cause: ngspice prints "Reducing trtol to 1 for xspice 'A' devices". With any XSPICE device
in a circuit (here the logic's d_cosim, its bridges and the d_source of the register
writes) it lowers the truncation-error tolerance trtol from its default 7 to 1 for the whole
circuit. The ring runs, the tune bench and every deck without the logic run at 7.

What trtol 7 does to these decks (the control variable `xtrtol=7` keeps it):
- Counted deck, the same 12 ns at tt, 33 ps maximum step: 461 accepted and 98 rejected
  points, 2,747 iterations, 37.5 s (2.4 times faster). Against the same deck with a 5 ps
  maximum step (trtol 1), the trtol 1 run's clk_out, divider and fb edges lay within 2.2 ps
  after 12 ns, and the trtol 7 run's 15 to 18 ps late: its ring ran about 0.15% slow.
- Tune fixture alone (band 12, code 753, tt, 20 clk_out periods): 1.20125 GHz at trtol 7 and
  1.20196 GHz at trtol 1 with the 33 ps step, 1.20166 GHz with a 5 ps step at either.
- Settling run, 200 ps maximum step: at tt the code dithered 751/752, and each step to 752
  (five bits changing) put 143.6 uA into the tail instead of 123.1 for the 9 ns up to ref's
  fall, the next source corner, where the step was cut and the ringing stopped. Each such
  cycle moved fb 250 ps early; the run read a peak phase error of 218 ps, a spur of -26.5 dBc
  and no lock. The transistor run at 33 ps and trtol 7 from the same code showed no such
  excursion.

Fix: the settling run keeps ngspice's trtol of 1, for the reason above. `make loop`'s whole
deck, outside CI, sets `xtrtol=7` (bench/run.py XTRTOL), so that 1.85 us fits in a session;
its ring runs about 0.15% slow, which the loop corrects as it would a ring that is 0.15% slow.

The transistor run's two decks (pre-run and ten counted cycles) now set `xtrtol=7` as well.
Two design-time runs at tt from the same start (bench/transistor.py: band 12, code 753, v_p
at vref, fb 200 ps late; schematic; the two side by side on a loaded machine):

| trtol | pre-run ring against the tune fixture | phase error, cycles 0 to 9 (ps) | power | minutes (pre-run, counted) |
|---|---|---|---|---|
| 1 | +0.061% | 198 147 85 42 16 8 7 10 12 16 | 4.533 mW | 25.4 (6.9, 18.6) |
| 7 | -0.0004% | 199 149 91 57 50 32 25 29 33 38 | 4.538 mW | 13.6 (3.1, 10.4) |

At trtol 7 the whole deck's ring agrees with the tune fixture (itself at 7, as are the ring
runs that the model and the settling run's oscillator are fitted from) to 0.0004%; at 1 it
runs 0.06% fast against it, which alone moves fb about 12 ps a cycle. Both runs show 12 ring
cycles in every reference cycle, the same codes and a correction of the right sign. The
model is anchored at the pre-run's frequency, so it follows whichever ring the deck has.

In the CI run of commit 9ed9411 (loop bench at each corner, the transistor run's decks at
trtol 7) the transistor runs locked at all three corners, the loop bench took 43.8, 40.6 and
51.0 minutes at tt, ss_hot and ff_cold, and the model against the transistor run read 23.7%
at tt (9.6% in the clean-clone run of f1a0067 at trtol 1), 14.3% at ss_hot and 16.2% at
ff_cold. At tt the run's phase error went 198, 108, 24, -38, -78, -70, -51 ps over the first
cycles and the model's 196, 120, 44, -7, -35, -47, -49: the run overshoots further than the
model. In the design-time pair above the two trtol settings also parted by tens of ps after
the first cycles, there with the run at 7 settling more slowly (25 to 38 ps against 7 to 16
ps over cycles 6 to 9).

The CI run's tt transistor run was then made again from the same start (the CI folder's
settling run and logic state, replayed; both decks at trtol 1, 33 ps maximum step, design-time,
16.6 minutes on a quiet machine). Phase error (ps), run against the model anchored at that
run's own pre-run:

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| run, trtol 1 | 200 | 106 | 10 | -51 | -83 | -90 | -91 | -81 | -71 | -72 |
| model | 199 | 107 | 21 | -36 | -67 | -79 | -81 | -80 | -76 | -74 |
| CI run, trtol 7 | 198 | 108 | 24 | -38 | -78 | -70 | -51 | -37 | -46 | -56 |

At trtol 1 the model reads 9.6% (the ring within 0.061% of the tune fixture); the run at
trtol 7 parts from it by up to 40 ps from cycle 5 on. Since trtol 1 at 33 ps agreed with a 5
ps step within 2.2 ps (above), the counted run at trtol 7 is the less accurate one: it buys
the CI's time with tens of ps of error in the loop's trajectory over ten cycles, though not
in lock, cycle count, sign or power. Open: a setting that is both fast and accurate (trtol 7
with a finer maximum step, or an intermediate trtol) is to be measured against this table.
