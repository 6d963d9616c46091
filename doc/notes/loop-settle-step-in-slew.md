# A phase step inside the wake's slew delays the settling run's lock

Seen: to shorten the settling run, its 1 ns phase step was moved from 0.8 to 0.6 us, just
after the 20 reference cycles from pen whose fb edges are counted (0.57 us). At ss_hot
(design-time run of bench/loop.py, schematic, band 6 code 598, run to 2.0 us) the run locked
only from about 1.8 us, with a code span of 38 LSB over the last 20 cycles up to 1.6 us. With
the step at 0.8 us the same cells locked from about 1.5 us, and the model's error against
the run rose from 9.5% to 26.1%.

Cause: after the wake the tail current starts high (the DAC's wake kick, D3), so the code
first falls about 130 LSB and then climbs back at the entry gear, 8 LSB a cycle, until about
0.78 us at ss_hot (0.72 us at tt). A step that lands inside that climb reverses the sign,
the gear halves as if the loop had settled, and the rest of the climb goes at 2 LSB a cycle
(534 to 607 over about 0.9 us).

Fix: the step stays at 0.8 us, after the wake's climb at tt and ss_hot. The run is shortened
at its end instead: it stops half a lock window and a tenth of the model's relock time after
the model's lock, in place of the fixed 2.4 us floor, and never before the 40 cycles after
the step over which the model's error is taken (1.62 us). A first cut without that bound
ended the tt run at 1.51 us and cut the comparison to 35 cycles. At tt the run's last 20 cycles first
read locked with an end at about 1.3 us (the model's lock 1.26 us), at ss_hot at about 1.5 us
(the model's lock 1.90 us).

With that end (signoff sim of e806431, schematic) the settling run ended at 1.62 us at tt
(the model's lock 1.26 us) and 1.73 us at ff_cold (1.46 us), locked at both, with 5.8 and
8.3 CPU minutes, where the 2.4 us run at tt took 8.75 minutes of wall time (design-time, its
CPU not recorded). Its fb count from pen's rise read one edge in each of the 20 cycles at
both corners, and at ss_hot in the design-time run.
