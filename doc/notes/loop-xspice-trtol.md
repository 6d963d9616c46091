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

Fix: the two-run form keeps ngspice's trtol of 1 in its co-simulated decks (the settling run
and both decks of the transistor run), for their accuracy. Only `make loop`'s whole deck,
outside CI, sets `xtrtol=7` (bench/run.py XTRTOL), so that 1.85 us fits in a session; its
ring runs about 0.15% slow, which the loop corrects as it would a ring that is 0.15% slow.
